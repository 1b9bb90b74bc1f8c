* LUCEM bit column: 16 latches and the 15-mux read tree

.subckt lucem_column D
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1B_0 S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7
+ S2_0 S2_1 S2_2 S2_3 S2B_0 S2B_1 S2B_2 S2B_3 S3_0 S3_1 S3B_0 S3B_1 S4 S4B
+ Y VDD VSS

* UNIT ARRAY
xbit0 D WWL0 WWLB0 q0 VDD VSS lucem_bit
xbit1 D WWL1 WWLB1 q1 VDD VSS lucem_bit
xbit2 D WWL2 WWLB2 q2 VDD VSS lucem_bit
xbit3 D WWL3 WWLB3 q3 VDD VSS lucem_bit
xbit4 D WWL4 WWLB4 q4 VDD VSS lucem_bit
xbit5 D WWL5 WWLB5 q5 VDD VSS lucem_bit
xbit6 D WWL6 WWLB6 q6 VDD VSS lucem_bit
xbit7 D WWL7 WWLB7 q7 VDD VSS lucem_bit
xbit8 D WWL8 WWLB8 q8 VDD VSS lucem_bit
xbit9 D WWL9 WWLB9 q9 VDD VSS lucem_bit
xbit10 D WWL10 WWLB10 q10 VDD VSS lucem_bit
xbit11 D WWL11 WWLB11 q11 VDD VSS lucem_bit
xbit12 D WWL12 WWLB12 q12 VDD VSS lucem_bit
xbit13 D WWL13 WWLB13 q13 VDD VSS lucem_bit
xbit14 D WWL14 WWLB14 q14 VDD VSS lucem_bit
xbit15 D WWL15 WWLB15 q15 VDD VSS lucem_bit

* TREE LEVEL 1
xmux1_0 q0 q1 S1_0 S1B_0 y1_0 VDD VSS lucem_mux2
xmux1_1 q2 q3 S1_1 S1B_1 y1_1 VDD VSS lucem_mux2
xmux1_2 q4 q5 S1_2 S1B_2 y1_2 VDD VSS lucem_mux2
xmux1_3 q6 q7 S1_3 S1B_3 y1_3 VDD VSS lucem_mux2
xmux1_4 q8 q9 S1_4 S1B_4 y1_4 VDD VSS lucem_mux2
xmux1_5 q10 q11 S1_5 S1B_5 y1_5 VDD VSS lucem_mux2
xmux1_6 q12 q13 S1_6 S1B_6 y1_6 VDD VSS lucem_mux2
xmux1_7 q14 q15 S1_7 S1B_7 y1_7 VDD VSS lucem_mux2

* TREE LEVEL 2
xmux2_0 y1_0 y1_1 S2_0 S2B_0 y2_0 VDD VSS lucem_mux2
xmux2_1 y1_2 y1_3 S2_1 S2B_1 y2_1 VDD VSS lucem_mux2
xmux2_2 y1_4 y1_5 S2_2 S2B_2 y2_2 VDD VSS lucem_mux2
xmux2_3 y1_6 y1_7 S2_3 S2B_3 y2_3 VDD VSS lucem_mux2

* TREE LEVELS 3 AND 4
xmux3_0 y2_0 y2_1 S3_0 S3B_0 y3_0 VDD VSS lucem_mux2
xmux3_1 y2_2 y2_3 S3_1 S3B_1 y3_1 VDD VSS lucem_mux2
xmux4 y3_0 y3_1 S4 S4B Y VDD VSS lucem_mux2

.ends lucem_column
