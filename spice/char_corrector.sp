Free-running corrector: tp_quad_corrector with its inputs at VDD/2, loaded by a second corrector
* The outputs start from a quadrature state and the ring runs on its own. Its frequency
* is taken over ncount periods of out0 after nskip, and the run is long enough for that
* down to ffloor. The supply vdd comes from the run.
.param nskip = 10
.param ncount = 10
.param ffloor = 200e6
.param tstep = 10p
.csparam vsupply = {vdd}
.csparam nskip = {nskip}
.csparam ncount = {ncount}

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Xfree mid mid mid mid out0 out1 out2 out3 vdd 0 tp_quad_corrector
Xload out0 out1 out2 out3 load0 load1 load2 load3 vdd 0 tp_quad_corrector
.ic v(out0)=0 v(out1)={vdd} v(out2)={vdd} v(out3)=0

.tran {tstep} {(nskip + ncount + 2)/ffloor} 0 {tstep}

.control
run
let vth = vsupply/2
let first = nskip + 1
let last = nskip + ncount + 1
meas tran tfirst when v(out0)=$&vth rise=$&first
meas tran tlast when v(out0)=$&vth rise=$&last
let free_run_mhz = ncount/(tlast - tfirst)/1e6
print free_run_mhz
.endc
.end
