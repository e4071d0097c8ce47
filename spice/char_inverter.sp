Inverter characterisation: .op and .ac of tp_char_inverter at its trip point into a load capacitor
* The supply vdd and the load cload (farads) come from the run. With cload at 0 the load
* is the gates of four copies and the drains of three, from the kit's .op capacitances
* of a copy biased at the trip point.
.param cload = 0
.csparam cload_given = {cload}

Vdd vdd 0 {vdd}

* a self-biased copy sits at the trip point
Xcopy trip trip vdd 0 tp_char_inverter

* the inverter under test, its input held at the trip point
Xdut in out vdd 0 tp_char_inverter
Vin in 0 dc {vdd/2} ac 1
Cload out 0 1f

.control
op
let trip_v = v(trip)

* gate and drain capacitance of the copy, overlaps and junctions included
let cgate = @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[cgg] + @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[cgso] + @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[cgdo] + @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[cgbo]
let cgate = cgate + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[cgg] + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[cgso] + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[cgbo]
let cdrain = @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[cdd] + @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[cgdo] + @m.xcopy.xmn.msky130_fd_pr__nfet_01v8[capbd]
let cdrain = cdrain + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[cdd] + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[cgdo] + @m.xcopy.xmp.msky130_fd_pr__pfet_01v8[capbd]
if cload_given gt 0
  let c_load = cload_given
else
  let c_load = 4*cgate + 3*cdrain
end

let cgate_ff = cgate*1e15
let cdrain_ff = cdrain*1e15
let cload_ff = c_load*1e15
print trip_v cgate_ff cdrain_ff cload_ff

* The second op starts a new plot, so the trip point and load are carried as variables.
set trip = "$&trip_v"
set load = "$&c_load"
alter vin dc = $trip
alter cload = $load
op
let out_v = v(out)

* small-signal values of the inverter under test, for the hand calculation
let gm_n = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gm]
let gds_n = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[gds]
let gds_p = @m.xdut.xmp.msky130_fd_pr__pfet_01v8[gds]
let cout = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xmn.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xmn.msky130_fd_pr__nfet_01v8[capbd]
let cout = cout + @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cdd] + @m.xdut.xmp.msky130_fd_pr__pfet_01v8[cgdo] + @m.xdut.xmp.msky130_fd_pr__pfet_01v8[capbd]
let cout_ff = cout*1e15
print out_v cout_ff gm_n gm_p gds_n gds_p

ac dec 100 1k 100G
meas ac gain find vm(out) at=1e3
let half = gain/sqrt(2)
meas ac fc_hz when vm(out)=half fall=1
.endc
.end
