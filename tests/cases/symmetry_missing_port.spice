* Deliberate test case: the ports leave out out3, a net that is still wired inside
.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 VDD VSS
Cw1 VDD in0 8e-16
Cw2 VDD in1 8e-16
Cw3 VDD in2 8e-16
Cw4 VDD in3 8e-16
Cw5 VDD out0 5.6e-15
Cw6 VDD out1 5.6e-15
Cw7 VDD out2 5.6e-15
Cw8 VDD out3 5.6e-15
.ends tp_quad_corrector
