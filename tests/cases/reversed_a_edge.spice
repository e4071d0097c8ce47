* Deliberate test case: all four units of set A edge out3->out2 are reversed to out2->out3.
.subckt tp_quad_corrector in0 in1 in2 in3 out0 out1 out2 out3 VDD VSS
* set A
xa_1_0_1 out1 out0 VDD VSS tp_inv_l
xa_1_0_2 out1 out0 VDD VSS tp_inv_l
xa_1_0_3 out1 out0 VDD VSS tp_inv_l
xa_1_0_4 out1 out0 VDD VSS tp_inv_l
xa_2_0_1 out2 out0 VDD VSS tp_inv_l
xa_2_0_2 out2 out0 VDD VSS tp_inv_l
xa_2_0_3 out2 out0 VDD VSS tp_inv_l
xa_2_0_4 out2 out0 VDD VSS tp_inv_l
xa_2_1_1 out2 out1 VDD VSS tp_inv_l
xa_2_1_2 out2 out1 VDD VSS tp_inv_l
xa_2_1_3 out2 out1 VDD VSS tp_inv_l
xa_2_1_4 out2 out1 VDD VSS tp_inv_l
xa_3_1_1 out3 out1 VDD VSS tp_inv_l
xa_3_1_2 out3 out1 VDD VSS tp_inv_l
xa_3_1_3 out3 out1 VDD VSS tp_inv_l
xa_3_1_4 out3 out1 VDD VSS tp_inv_l
xa_0_2_1 out0 out2 VDD VSS tp_inv_l
xa_0_2_2 out0 out2 VDD VSS tp_inv_l
xa_0_2_3 out0 out2 VDD VSS tp_inv_l
xa_0_2_4 out0 out2 VDD VSS tp_inv_l
xa_3_2_1 out2 out3 VDD VSS tp_inv_l
xa_3_2_2 out2 out3 VDD VSS tp_inv_l
xa_3_2_3 out2 out3 VDD VSS tp_inv_l
xa_3_2_4 out2 out3 VDD VSS tp_inv_l
xa_0_3_1 out0 out3 VDD VSS tp_inv_l
xa_0_3_2 out0 out3 VDD VSS tp_inv_l
xa_0_3_3 out0 out3 VDD VSS tp_inv_l
xa_0_3_4 out0 out3 VDD VSS tp_inv_l
xa_1_3_1 out1 out3 VDD VSS tp_inv_l
xa_1_3_2 out1 out3 VDD VSS tp_inv_l
xa_1_3_3 out1 out3 VDD VSS tp_inv_l
xa_1_3_4 out1 out3 VDD VSS tp_inv_l
* set B
xb_3_0_1 out3 out0 VDD VSS tp_inv_s
xb_0_1_1 out0 out1 VDD VSS tp_inv_s
xb_1_2_1 out1 out2 VDD VSS tp_inv_s
xb_2_3_1 out2 out3 VDD VSS tp_inv_s
* set C
xc_in0_0_1 in0 out0 VDD VSS tp_inv_c
xc_in0_0_2 in0 out0 VDD VSS tp_inv_c
xc_in0_0_3 in0 out0 VDD VSS tp_inv_c
xc_in1_1_1 in1 out1 VDD VSS tp_inv_c
xc_in1_1_2 in1 out1 VDD VSS tp_inv_c
xc_in1_1_3 in1 out1 VDD VSS tp_inv_c
xc_in2_2_1 in2 out2 VDD VSS tp_inv_c
xc_in2_2_2 in2 out2 VDD VSS tp_inv_c
xc_in2_2_3 in2 out2 VDD VSS tp_inv_c
xc_in3_3_1 in3 out3 VDD VSS tp_inv_c
xc_in3_3_2 in3 out3 VDD VSS tp_inv_c
xc_in3_3_3 in3 out3 VDD VSS tp_inv_c
.ends
