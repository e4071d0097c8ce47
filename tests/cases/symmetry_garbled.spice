* Deliberate test case: the second node and the value of Cw6 are run together
.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS
Cw1 VDD in0 8e-16
Cw2 VDD in1 8e-16
Cw3 VDD in2 8e-16
Cw4 VDD in3 8e-16
Cw5 VDD out0 5.6e-15
Cw6 VDD out15.6e-15
Cw7 VDD out2 5.6e-15
Cw8 VDD out3 5.6e-15
.ends tp_quad_corrector
