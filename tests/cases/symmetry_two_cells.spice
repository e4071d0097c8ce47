* Deliberate test case: two subckts, an output stage without phase nets and a generator named by degrees
.subckt tp_out_stage phase next pulse reset out VDD VSS
Cw0 VDD out 1.57339e-15
Cw1 VSS out 1.4293e-15
Cw2 VDD phase 3.1893e-16
.ends tp_out_stage
.subckt tp_quad_gen inp inn lo0 lo90 lo180 lo270 VDD VSS
X0 lo0 a_12_340# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 VDD lo0 2.1e-15
Cw1 VDD lo90 2.1e-15
Cw2 VDD lo180 2.1e-15
Cw3 VDD lo270 2.1e-15
Cw4 VSS lo0 6.4e-15
Cw5 VSS lo90 6.4e-15
Cw6 VSS lo180 6.4e-15
Cw7 VSS lo270 6.4e-15
Cw8 lo0 a_12_340# 3e-16
Cw9 inp lo90 1.2e-16
Cw10 lo0 lo90 8e-16
Cw11 lo90 lo180 8e-16
Cw12 lo180 lo270 8e-16
Cw13 lo270 lo0 8e-16
Cw14 lo0 lo180 1.1e-15
Cw15 lo90 lo270 1.1e-15
.ends tp_quad_gen
