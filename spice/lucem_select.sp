* LUCEM read select latches and select-line drivers

.subckt lucem_select RE ADDR0 ADDR1 ADDR2 ADDR3 ADDRN1 ADDRN3 PB0 PB1 PB2 PB3
+ S1_0 S1_1 S1_2 S1_3 S1_4 S1_5 S1_6 S1_7 S1B_0 S1B_1 S1B_2 S1B_3 S1B_4 S1B_5 S1B_6 S1B_7
+ S2_0 S2_1 S2_2 S2_3 S2B_0 S2B_1 S2B_2 S2B_3 S3_0 S3_1 S3B_0 S3B_1 S4 S4B VDD VSS

* READ ENABLE BUFFER
* SPICE names ignore case, so a net called re is the RE pin itself. Keep the buffered enable
* under another name, or the buffer closes a loop that holds the pin against its driver.
xinvre RE ren VDD VSS lucem_inv
xbufre ren read_enable VDD VSS lucem_inv_x4

* LEVEL 1 ENABLES
* mux k opens on RE, pb(k div 2) and a1 = k mod 2
xen1_0 read_enable PB0 ADDRN1 enb1_0 VDD VSS lucem_nand3
xen1_1 read_enable PB0 ADDR1 enb1_1 VDD VSS lucem_nand3
xen1_2 read_enable PB1 ADDRN1 enb1_2 VDD VSS lucem_nand3
xen1_3 read_enable PB1 ADDR1 enb1_3 VDD VSS lucem_nand3
xen1_4 read_enable PB2 ADDRN1 enb1_4 VDD VSS lucem_nand3
xen1_5 read_enable PB2 ADDR1 enb1_5 VDD VSS lucem_nand3
xen1_6 read_enable PB3 ADDRN1 enb1_6 VDD VSS lucem_nand3
xen1_7 read_enable PB3 ADDR1 enb1_7 VDD VSS lucem_nand3
xeni1_0 enb1_0 en1_0 VDD VSS lucem_inv
xeni1_1 enb1_1 en1_1 VDD VSS lucem_inv
xeni1_2 enb1_2 en1_2 VDD VSS lucem_inv
xeni1_3 enb1_3 en1_3 VDD VSS lucem_inv
xeni1_4 enb1_4 en1_4 VDD VSS lucem_inv
xeni1_5 enb1_5 en1_5 VDD VSS lucem_inv
xeni1_6 enb1_6 en1_6 VDD VSS lucem_inv
xeni1_7 enb1_7 en1_7 VDD VSS lucem_inv

* LEVEL 2 AND 3 ENABLES
xen2_0 read_enable PB0 enb2_0 VDD VSS lucem_nand2
xen2_1 read_enable PB1 enb2_1 VDD VSS lucem_nand2
xen2_2 read_enable PB2 enb2_2 VDD VSS lucem_nand2
xen2_3 read_enable PB3 enb2_3 VDD VSS lucem_nand2
xeni2_0 enb2_0 en2_0 VDD VSS lucem_inv
xeni2_1 enb2_1 en2_1 VDD VSS lucem_inv
xeni2_2 enb2_2 en2_2 VDD VSS lucem_inv
xeni2_3 enb2_3 en2_3 VDD VSS lucem_inv
xen3_0 read_enable ADDRN3 enb3_0 VDD VSS lucem_nand2
xen3_1 read_enable ADDR3 enb3_1 VDD VSS lucem_nand2
xeni3_0 enb3_0 en3_0 VDD VSS lucem_inv
xeni3_1 enb3_1 en3_1 VDD VSS lucem_inv

* SELECT LATCHES
xlat1_0 ADDR0 en1_0 enb1_0 q1_0 qb1_0 VDD VSS lucem_latch
xlat1_1 ADDR0 en1_1 enb1_1 q1_1 qb1_1 VDD VSS lucem_latch
xlat1_2 ADDR0 en1_2 enb1_2 q1_2 qb1_2 VDD VSS lucem_latch
xlat1_3 ADDR0 en1_3 enb1_3 q1_3 qb1_3 VDD VSS lucem_latch
xlat1_4 ADDR0 en1_4 enb1_4 q1_4 qb1_4 VDD VSS lucem_latch
xlat1_5 ADDR0 en1_5 enb1_5 q1_5 qb1_5 VDD VSS lucem_latch
xlat1_6 ADDR0 en1_6 enb1_6 q1_6 qb1_6 VDD VSS lucem_latch
xlat1_7 ADDR0 en1_7 enb1_7 q1_7 qb1_7 VDD VSS lucem_latch
xlat2_0 ADDR1 en2_0 enb2_0 q2_0 qb2_0 VDD VSS lucem_latch
xlat2_1 ADDR1 en2_1 enb2_1 q2_1 qb2_1 VDD VSS lucem_latch
xlat2_2 ADDR1 en2_2 enb2_2 q2_2 qb2_2 VDD VSS lucem_latch
xlat2_3 ADDR1 en2_3 enb2_3 q2_3 qb2_3 VDD VSS lucem_latch
xlat3_0 ADDR2 en3_0 enb3_0 q3_0 qb3_0 VDD VSS lucem_latch
xlat3_1 ADDR2 en3_1 enb3_1 q3_1 qb3_1 VDD VSS lucem_latch
xlat4 ADDR3 read_enable ren q4 qb4 VDD VSS lucem_latch

* SELECT-LINE DRIVERS
xdrv1_0 qb1_0 S1_0 VDD VSS lucem_inv_x4
xdrv1_1 qb1_1 S1_1 VDD VSS lucem_inv_x4
xdrv1_2 qb1_2 S1_2 VDD VSS lucem_inv_x4
xdrv1_3 qb1_3 S1_3 VDD VSS lucem_inv_x4
xdrv1_4 qb1_4 S1_4 VDD VSS lucem_inv_x4
xdrv1_5 qb1_5 S1_5 VDD VSS lucem_inv_x4
xdrv1_6 qb1_6 S1_6 VDD VSS lucem_inv_x4
xdrv1_7 qb1_7 S1_7 VDD VSS lucem_inv_x4
xdrvb1_0 q1_0 S1B_0 VDD VSS lucem_inv_x4
xdrvb1_1 q1_1 S1B_1 VDD VSS lucem_inv_x4
xdrvb1_2 q1_2 S1B_2 VDD VSS lucem_inv_x4
xdrvb1_3 q1_3 S1B_3 VDD VSS lucem_inv_x4
xdrvb1_4 q1_4 S1B_4 VDD VSS lucem_inv_x4
xdrvb1_5 q1_5 S1B_5 VDD VSS lucem_inv_x4
xdrvb1_6 q1_6 S1B_6 VDD VSS lucem_inv_x4
xdrvb1_7 q1_7 S1B_7 VDD VSS lucem_inv_x4
xdrv2_0 qb2_0 S2_0 VDD VSS lucem_inv_x4
xdrv2_1 qb2_1 S2_1 VDD VSS lucem_inv_x4
xdrv2_2 qb2_2 S2_2 VDD VSS lucem_inv_x4
xdrv2_3 qb2_3 S2_3 VDD VSS lucem_inv_x4
xdrvb2_0 q2_0 S2B_0 VDD VSS lucem_inv_x4
xdrvb2_1 q2_1 S2B_1 VDD VSS lucem_inv_x4
xdrvb2_2 q2_2 S2B_2 VDD VSS lucem_inv_x4
xdrvb2_3 q2_3 S2B_3 VDD VSS lucem_inv_x4
xdrv3_0 qb3_0 S3_0 VDD VSS lucem_inv_x4
xdrv3_1 qb3_1 S3_1 VDD VSS lucem_inv_x4
xdrvb3_0 q3_0 S3B_0 VDD VSS lucem_inv_x4
xdrvb3_1 q3_1 S3B_1 VDD VSS lucem_inv_x4
xdrv4 qb4 S4 VDD VSS lucem_inv_x4
xdrvb4 q4 S4B VDD VSS lucem_inv_x4

* ESTIMATED WIRE LOADS
* 0.1 fF/um: each select line crosses 16 columns at 19.7 um, of which the
* drawn column holds 3.45 um and the rest, 16.25 um a column, is lumped here
cs1_0 S1_0 VSS 26f
cs1_1 S1_1 VSS 26f
cs1_2 S1_2 VSS 26f
cs1_3 S1_3 VSS 26f
cs1_4 S1_4 VSS 26f
cs1_5 S1_5 VSS 26f
cs1_6 S1_6 VSS 26f
cs1_7 S1_7 VSS 26f
csb1_0 S1B_0 VSS 26f
csb1_1 S1B_1 VSS 26f
csb1_2 S1B_2 VSS 26f
csb1_3 S1B_3 VSS 26f
csb1_4 S1B_4 VSS 26f
csb1_5 S1B_5 VSS 26f
csb1_6 S1B_6 VSS 26f
csb1_7 S1B_7 VSS 26f
cs2_0 S2_0 VSS 26f
cs2_1 S2_1 VSS 26f
cs2_2 S2_2 VSS 26f
cs2_3 S2_3 VSS 26f
csb2_0 S2B_0 VSS 26f
csb2_1 S2B_1 VSS 26f
csb2_2 S2B_2 VSS 26f
csb2_3 S2B_3 VSS 26f
cs3_0 S3_0 VSS 26f
cs3_1 S3_1 VSS 26f
csb3_0 S3B_0 VSS 26f
csb3_1 S3B_1 VSS 26f
cs4 S4 VSS 26f
csb4 S4B VSS 26f

.ends lucem_select
