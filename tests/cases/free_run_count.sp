Free-running corrector, counted: rising crossings of all four outputs over a fixed window
* A second way to the free-running frequency of tenphasor char -corrector: the same pair of
* correctors and start, with the frequency taken from the count of rising crossings at VDD/2
* of out0 to out3 between tw0 and tw1.
.param tw0 = 20n
.param tw1 = 80n
.csparam vsupply = {vdd}
.csparam tw0 = {tw0}
.csparam tw1 = {tw1}

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Xfree mid mid mid mid out0 out1 out2 out3 vdd 0 tp_quad_corrector
Xload out0 out1 out2 out3 load0 load1 load2 load3 vdd 0 tp_quad_corrector
.ic v(out0)=0 v(out1)={vdd} v(out2)={vdd} v(out3)=0

.tran 10p {tw1} 0 10p

.control
run
let inside = (time ge tw0)*(time le tw1)
let total = 0
foreach out out0 out1 out2 out3
  let high = v($out) gt vsupply/2
  let last = length(high) - 1
  let rises = (high[1,last] - high[0,last - 1]) gt 0
  let total = total + floor(mean(rises*inside[1,last])*last + 0.5)
end
let counted_mhz = total/4/(tw1 - tw0)/1e6
print total counted_mhz
.endc
.end
