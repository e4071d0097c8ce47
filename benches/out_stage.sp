Output-stage bench of four tp_out_stage: PWL corrector phases in exact quadrature, mixer-quad load
* Phases 0 and 2 run at duty percent and phases 1 and 3 at duty - split percent, every pulse
* centred on its quarter of the period. The phases rise after nfree periods, and the window is
* nwindow periods after nsettle more. held = 1 starts every output high with its keeper, pulse
* and reset nodes the wrong way. The frequency f and the supply vdd come from the run.
* The stage's output falls in about 40 ps, so the step is half the phase bench's. At
* 100 points a period the step lands differently on the edges of split pairs and misreads them.
.param npp = 400
.param nfree = 1
.param nsettle = 16
.param nwindow = 8
.param duty = 50
.param split = 0
.param held = 0
.param tedge = 300p
.csparam freq = {f}
.csparam vsupply = {vdd}
.csparam nfree = {nfree}
.csparam nsettle = {nsettle}
.csparam nwindow = {nwindow}
.csparam split = {split}
.csparam flat = {(duty - split)/100/f - tedge}

* stages
Vdd vdd 0 {vdd}
Xo0 ph0 ph1 pulse0 pulse2 lo0 vdd 0 tp_out_stage
Xo1 ph1 ph2 pulse1 pulse3 lo90 vdd 0 tp_out_stage
Xo2 ph2 ph3 pulse2 pulse0 lo180 vdd 0 tp_out_stage
Xo3 ph3 ph0 pulse3 pulse1 lo270 vdd 0 tp_out_stage

* phases, pulse centres at (m + 0.5 + k/4)/f. The 300 ps ramp is the last corrector's slope
* into these stages at tt, 860 MHz (250 ps from 10 to 90 percent).
Vph0 ph0 0 PULSE(0 {vdd} {(nfree + 0.5 - duty/200)/f - tedge/2} {tedge} {tedge} {duty/100/f - tedge} {1/f})
Vph1 ph1 0 PULSE(0 {vdd} {(nfree + 0.75 - (duty - split)/200)/f - tedge/2} {tedge} {tedge} {(duty - split)/100/f - tedge} {1/f})
Vph2 ph2 0 PULSE(0 {vdd} {(nfree + 1.0 - duty/200)/f - tedge/2} {tedge} {tedge} {duty/100/f - tedge} {1/f})
Vph3 ph3 0 PULSE(0 {vdd} {(nfree + 1.25 - (duty - split)/200)/f - tedge/2} {tedge} {tedge} {(duty - split)/100/f - tedge} {1/f})

* mixer quad
.include $ROOT/benches/mixer_quad.inc

* start state
.ic v(lo0)={held*vdd} v(lo90)={held*vdd} v(lo180)={held*vdd} v(lo270)={held*vdd}
.ic v(xo0.sense)={(1 - held)*vdd} v(xo1.sense)={(1 - held)*vdd} v(xo2.sense)={(1 - held)*vdd} v(xo3.sense)={(1 - held)*vdd}
.ic v(pulse0)={(1 - held)*vdd} v(pulse1)={(1 - held)*vdd} v(pulse2)={(1 - held)*vdd} v(pulse3)={(1 - held)*vdd}
.ic v(xo0.clear)={held*vdd} v(xo1.clear)={held*vdd} v(xo2.clear)={held*vdd} v(xo3.clear)={held*vdd}

.tran {1/f/npp} {(nfree + nsettle + nwindow + 1)/f} 0 {1/f/npp} uic

.control
if flat le 0
  echo "Error: output-stage bench: phases 1 and 3 are too short for their ramps"
  quit 1
end
.endc

.include $ROOT/benches/crossings.inc

* The stages keep the rising-edge phase of their inputs, so lo90 and lo270 lag
* by half the duty split of a period, and lo180 sits at 180 degrees.
.control
let edge_err_deg = split/200*360
let gaps = vector(3)
let gaps[0] = abs(err_90_deg - edge_err_deg)
let gaps[1] = abs(err_180_deg)
let gaps[2] = abs(err_270_deg - edge_err_deg)
let edge_gap_deg = vecmax(gaps)
print edge_err_deg
print edge_gap_deg
.endc
.end
