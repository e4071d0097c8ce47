* Deliberate test case: out3 is among the ports and has no capacitor, as in a netlist that was not extracted
.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS
X0 out3 out0 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.3
Cw1 VDD in0 8e-16
Cw2 VDD in1 8e-16
Cw3 VDD in2 8e-16
Cw4 VDD in3 8e-16
Cw5 VDD out0 5.6e-15
Cw6 VDD out1 5.6e-15
Cw7 VDD out2 5.6e-15
.ends tp_quad_corrector
