* Deliberate test case: in0 and out0 each 0.3 fF heavier to ground, so the node of phase 0 is 0.6 fF heavier
.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS
X0 out0 out1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.3
X1 out0 out1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
X2 out2 in2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1392 pd=1.54 as=0.1392 ps=1.54 w=0.48 l=0.4
Cw0 VDD VSS 2.5e-14
Cw1 VDD in0 8e-16
Cw2 VDD in1 8e-16
Cw3 VDD in2 8e-16
Cw4 VDD in3 8e-16
Cw5 VDD out0 5.6e-15
Cw6 VDD out1 5.6e-15
Cw7 VDD out2 5.6e-15
Cw8 VDD out3 5.6e-15
Cw9 VSS in0 1.4e-15
Cw10 VSS in1 1.1e-15
Cw11 VSS in2 1.1e-15
Cw12 VSS in3 1.1e-15
Cw13 VSS out0 1.37e-14
Cw14 VSS out1 1.34e-14
Cw15 VSS out2 1.34e-14
Cw16 VSS out3 1.34e-14
Cw17 in0 in1 4.7e-17
Cw18 in0 in2 2.5e-17
Cw19 in0 in3 4.7e-17
Cw20 in0 out0 5.8e-16
Cw21 in0 out1 1.4e-16
Cw22 in1 in2 4.7e-17
Cw23 in1 in3 2.5e-17
Cw24 in1 out1 5.8e-16
Cw25 in1 out2 1.4e-16
Cw26 in2 in3 4.7e-17
Cw27 in2 out2 5.8e-16
Cw28 in2 out3 1.4e-16
Cw29 in3 out0 1.4e-16
Cw30 in3 out3 5.8e-16
Cw31 out0 out1 1.9e-15
Cw32 out0 out2 3.5e-15
Cw33 out0 out3 1.9e-15
Cw34 out1 out2 1.9e-15
Cw35 out1 out3 3.5e-15
Cw36 out2 out3 1.9e-15
.ends tp_quad_corrector
