* Crossing figures of lo0, lo90, lo180 and lo270 over the window, with the waveforms for the sine fit
.control
let period = 1/freq
let vth = vsupply/2
let tw0 = (nfree + nsettle)*period
let tw1 = tw0 + nwindow*period
let tstop = tw1 + period
run
let tlast = time[length(time) - 1]
if tlast lt tstop*0.999999
  echo "Error: phase bench: the run stopped at $&tlast s, before $&tstop s"
  quit 1
end

* crossings at VDD/2, rising edges counted from the start of the window
let nmax = 4*nwindow
let rises = vector(4*nmax)
let falls = vector(4*nmax)
let counts = vector(4)
let swings = vector(4)
let before = time lt tw0
let inside = (time ge tw0)*(time lt tw1)
let k = 0
foreach out lo0 lo90 lo180 lo270
  let high = v($out) gt vth
  let last = length(high) - 1
  let edges = (high[1,last] - high[0,last - 1]) gt 0
  let skipped = floor(mean(edges*before[1,last])*last + 0.5)
  * A rise with no fall after it before the end (an output at half rate) is left out.
  let drops = (high[0,last - 1] - high[1,last]) gt 0
  let lastfall = vecmax(drops*time[1,last])
  let closed = time[1,last] lt lastfall
  let count = floor(mean(edges*inside[1,last]*closed)*last + 0.5)
  if count lt 2
    echo "Error: phase bench: $out has $&count rising crossings at VDD/2 in the window"
    quit 1
  end
  if count gt nmax
    let count = nmax
  end
  let counts[k] = count

  * Swing is taken between the settled levels, so that overshoot after an
  * edge does not count: the lowest voltage over the middle half of every
  * high interval, less the highest over the middle half of every low one.
  let lowest_high = 10*vsupply
  let highest_low = -10*vsupply
  let p = 1
  while p le count
    let n = skipped + p
    meas tran edge when v($out)=$&vth rise=$&n
    let rises[k*nmax + p - 1] = edge
    if p gt 1
      let t1 = (3*falls[k*nmax + p - 2] + edge)/4
      let t2 = (falls[k*nmax + p - 2] + 3*edge)/4
      meas tran level max v($out) from=$&t1 to=$&t2
      if level gt highest_low
        let highest_low = level
      end
    end
    meas tran edge when v($out)=$&vth fall=1 td=$&edge
    let falls[k*nmax + p - 1] = edge
    let t1 = (3*rises[k*nmax + p - 1] + edge)/4
    let t2 = (rises[k*nmax + p - 1] + 3*edge)/4
    meas tran level min v($out) from=$&t1 to=$&t2
    if level lt lowest_high
      let lowest_high = level
    end
    let p = p + 1
  end
  let swings[k] = (lowest_high - highest_low)/vsupply*100
  let k = k + 1
end
meas tran supply avg i(vdd) from=$&tw0 to=$&tw1

* periods and duty of each output
* An output that stops or skips inside the window can keep an even edge spacing,
* so its period is also taken from the count of rising edges in the window.
let periods = vector(4)
let counted = vector(4)
let duties = vector(4)
let k = 0
while k lt 4
  let n = counts[k]
  let base = k*nmax
  let periods[k] = (rises[base + n - 1] - rises[base])/(n - 1)
  let counted[k] = (tw1 - tw0)/n
  let hightime = 0
  let p = 0
  while p lt n
    let hightime = hightime + falls[base + p] - rises[base + p]
    let p = p + 1
  end
  let duties[k] = hightime/n/periods[k]*100
  let k = k + 1
end

* signed errors from pulse centres, period by period against lo0
let pairs = vecmin(counts)
let half = floor(pairs/2)
let errors = vector(3)
let spreads = vector(3)
let changes = vector(3)
let k = 1
while k lt 4
  let p = 0
  let total = 0
  let early = 0
  let late = 0
  while p lt pairs
    let centre = (rises[k*nmax + p] + falls[k*nmax + p])/2
    let reference = (rises[p] + falls[p])/2
    let offset = (centre - reference)/period*360 - 90*k
    if p eq 0
      let lowest = offset
      let highest = offset
    end
    if offset lt lowest
      let lowest = offset
    end
    if offset gt highest
      let highest = offset
    end
    let total = total + offset
    if p lt half
      let early = early + offset
    end
    if p ge pairs - half
      let late = late + offset
    end
    let p = p + 1
  end
  let average = total/pairs
  let errors[k - 1] = average - 360*ceil((average - 180)/360)
  let spreads[k - 1] = highest - lowest
  let changes[k - 1] = abs(late - early)/half
  let k = k + 1
end

* figures
let err_90_deg = errors[0]
let err_180_deg = errors[1]
let err_270_deg = errors[2]
let err_max_deg = vecmax(abs(errors))
let duty_min_pct = vecmin(duties)
let duty_max_pct = vecmax(duties)
let swing_min_pct = vecmin(swings)
let power_mw = -supply*vsupply*1000
let drift = vecmax(abs(periods - period))
let skip = vecmax(abs(counted - period))
if skip gt drift
  let drift = skip
end
let period_err_ppm = drift/period*1e6
let settle_deg = vecmax(changes)
let spread_deg = vecmax(spreads)
print err_90_deg
print err_180_deg
print err_270_deg
print err_max_deg
print duty_min_pct
print duty_max_pct
print swing_min_pct
print power_mw
print period_err_ppm
print settle_deg
print spread_deg

* what the sine fit reads: the window, and the gate voltages on the step grid
print freq > phase_window.txt
print tw0 >> phase_window.txt
print tw1 >> phase_window.txt
print vsupply >> phase_window.txt
print err_90_deg >> phase_window.txt
print err_180_deg >> phase_window.txt
print err_270_deg >> phase_window.txt
set measured = $curplot
linearize v(lo0) v(lo90) v(lo180) v(lo270)
set wr_singlescale
set wr_vecnames
wrdata phase_waves.txt v(lo0) v(lo90) v(lo180) v(lo270)

* back to the run's plot, where a later block finds the figures
setplot $measured
.endc
