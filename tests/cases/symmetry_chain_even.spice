* Deliberate test case: a two-inverter pre-delay cell whose chains mirror each other
.subckt tp_pre_delay clkp clkn in1 in3 VDD VSS
X0 d1_1 clkp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3591 pd=3.09 as=0.3591 ps=3.09 w=1.26 l=0.18
X1 d1_1 clkp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.18
X2 in1 d1_1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84 l=0.18
X3 in1 d1_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.18
X4 d3_1 clkn VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3591 pd=3.09 as=0.3591 ps=3.09 w=1.26 l=0.18
X5 d3_1 clkn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.18
X6 in3 d3_1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2394 pd=2.25 as=0.1176 ps=1.12 w=0.84 l=0.18
X7 in3 d3_1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.18
Cw0 VDD VSS 4.85e-15
Cw1 VDD clkp 1.6e-16
Cw2 VDD clkn 1.6e-16
Cw3 VDD d1_1 3.2e-16
Cw4 VDD d3_1 3.2e-16
Cw5 VDD in1 1.2e-16
Cw6 VDD in3 1.2e-16
Cw7 VSS clkp 1.28e-15
Cw8 VSS clkn 1.28e-15
Cw9 VSS d1_1 4.4e-16
Cw10 VSS d3_1 4.4e-16
Cw11 VSS in1 5.3e-16
Cw12 VSS in3 5.3e-16
Cw13 a_412_96# clkp 2e-17
Cw14 a_412_n96# clkn 2e-17
Cw15 clkn clkp 1.1e-17
Cw16 clkp d1_1 7.8e-17
Cw17 clkn d3_1 7.8e-17
Cw18 clkp in1 3.1e-17
Cw19 clkn in3 3.1e-17
Cw20 d1_1 in1 1.3e-16
Cw21 d3_1 in3 1.3e-16
Cw22 d1_1 d3_1 4.3e-18
Cw23 in1 in3 2.8e-18
.ends tp_pre_delay
