* Deliberate test case: a corrector-like netlist with uneven ground capacitance, out0 in pieces and an inner net on in0
.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS
X0 out0 out1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.3
X1 out0 out1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
R0 out0__0 out0__1 12.6
Cw0 VDD VSS 2.5e-14
Cw1 VDD in0 8.213e-16
Cw2 VDD in1 7.988e-16
Cw3 VDD in2 8.104e-16
Cw4 VDD in3 7.951e-16
Cw5 VDD out0__0 3.1187e-15
Cw6 VDD out0__1 2.4615e-15
Cw7 VDD out1 5.5402e-15
Cw8 VDD out2 5.6311e-15
Cw9 VDD out3 5.5876e-15
Cw10 VSS in0 1.1342e-15
Cw11 VSS in1 1.0917e-15
Cw12 VSS in2 1.1205e-15
Cw13 VSS in3 1.0876e-15
Cw14 VSS out0 1.34211e-14
Cw15 VSS out1 1.32987e-14
Cw16 VSS out2 1.34924e-14
Cw17 VSS out3 1.33518e-14
Cw18 a_25_112# in0 4.12e-17
Cw19 in0 out0__1 5.83e-16
Cw20 in0 out1 1.38e-16
Cw21 in1 out1 5.79e-16
Cw22 in1 out2 1.41e-16
Cw23 in2 out2 5.81e-16
Cw24 in2 out3 1.39e-16
Cw25 in3 out3 5.78e-16
Cw26 in3 out0__0 1.42e-16
Cw27 out0__0 out1 1.91e-15
Cw28 out0__1 out2 3.52e-15
Cw29 out0__0 out3 1.89e-15
Cw30 out1 out2 1.9e-15
Cw31 out1 out3 3.49e-15
Cw32 out2 out3 1.92e-15
Cw33 out0__0 out0__1 2.2e-17
.ends tp_quad_corrector
