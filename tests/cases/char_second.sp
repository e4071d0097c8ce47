Second way to the trip point and the node load of tenphasor char
* The trip point from a DC sweep of one inverter, and the load from the AC current into the
* gates of four copies and the drains of three, every other terminal held at the trip point.
* The supply vdd comes from the run.
.csparam vsupply = {vdd}

Vdd vdd 0 {vdd}

* transfer curve
Vsweep swept_in 0 0
Xswept swept_in swept_out vdd 0 tp_char_inverter

* four gates and three drains on one node
Vnode node 0 dc {vdd/2} ac 1
Vhold hold 0 {vdd/2}
Xgate1 node hold vdd 0 tp_char_inverter
Xgate2 node hold vdd 0 tp_char_inverter
Xgate3 node hold vdd 0 tp_char_inverter
Xgate4 node hold vdd 0 tp_char_inverter
Xdrain1 hold node vdd 0 tp_char_inverter
Xdrain2 hold node vdd 0 tp_char_inverter
Xdrain3 hold node vdd 0 tp_char_inverter

.control
dc vsweep 0 $&vsupply 0.1m
meas dc trip_dc when v(swept_out)=v(swept_in)
set trip = "$&trip_dc"
alter vnode dc = $trip
alter vhold dc = $trip
ac lin 1 1e6 1e6
let load_ff = -imag(i(vnode))/(2*pi*1e6)*1e15
print load_ff
.endc
.end
