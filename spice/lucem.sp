* LUCEM 16-word by 16-bit register memory

.subckt lucem A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ WE WCLK RE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS

* DECODER
xdecoder A0 A1 A2 A3 WE WCLK
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ addr0 addr1 addr2 addr3 addrn1 addrn3 pb0 pb1 pb2 pb3 VDD VSS lucem_decoder

* READ SELECT
xselect RE addr0 addr1 addr2 addr3 addrn1 addrn3 pb0 pb1 pb2 pb3
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b VDD VSS lucem_select

* WRITE DRIVERS AND OUTPUT BUFFERS
xio DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS lucem_io

* COLUMNS
xcolumn0 d0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y0 VDD VSS lucem_column
xcolumn1 d1
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y1 VDD VSS lucem_column
xcolumn2 d2
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y2 VDD VSS lucem_column
xcolumn3 d3
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y3 VDD VSS lucem_column
xcolumn4 d4
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y4 VDD VSS lucem_column
xcolumn5 d5
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y5 VDD VSS lucem_column
xcolumn6 d6
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y6 VDD VSS lucem_column
xcolumn7 d7
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y7 VDD VSS lucem_column
xcolumn8 d8
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y8 VDD VSS lucem_column
xcolumn9 d9
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y9 VDD VSS lucem_column
xcolumn10 d10
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y10 VDD VSS lucem_column
xcolumn11 d11
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y11 VDD VSS lucem_column
xcolumn12 d12
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y12 VDD VSS lucem_column
xcolumn13 d13
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y13 VDD VSS lucem_column
xcolumn14 d14
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y14 VDD VSS lucem_column
xcolumn15 d15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b
+ y15 VDD VSS lucem_column

.ends lucem
