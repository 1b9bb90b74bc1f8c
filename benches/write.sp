* LUCEM write bench: write strobe, one word line and one full data line at the 2 us cycle

* SUPPLIES
* the kit drivers have a supply of their own, so i(vdd) is the macro cells alone
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* PINS
* DIN is high from the start, 500 ns before the first WCLK rise
vsource_wclk source_wclk 0 pwl(0 0 500n 0 520n {vdd} 1500n {vdd} 1520n 0 2500n 0 2520n {vdd})
xdrive1_wclk drive_wclk source_wclk vdrive 0 sg13g2_inv_1
xdrive2_wclk wclk drive_wclk vdrive 0 sg13g2_inv_2
vsource_we source_we 0 {vdd}
xdrive1_we drive_we source_we vdrive 0 sg13g2_inv_1
xdrive2_we we drive_we vdrive 0 sg13g2_inv_2
vsource_din0 source_din0 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din0 drive_din0 source_din0 vdrive 0 sg13g2_inv_1
xdrive2_din0 din0 drive_din0 vdrive 0 sg13g2_inv_2
vsource_din1 source_din1 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din1 drive_din1 source_din1 vdrive 0 sg13g2_inv_1
xdrive2_din1 din1 drive_din1 vdrive 0 sg13g2_inv_2
vsource_din2 source_din2 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din2 drive_din2 source_din2 vdrive 0 sg13g2_inv_1
xdrive2_din2 din2 drive_din2 vdrive 0 sg13g2_inv_2
vsource_din3 source_din3 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din3 drive_din3 source_din3 vdrive 0 sg13g2_inv_1
xdrive2_din3 din3 drive_din3 vdrive 0 sg13g2_inv_2
vsource_din4 source_din4 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din4 drive_din4 source_din4 vdrive 0 sg13g2_inv_1
xdrive2_din4 din4 drive_din4 vdrive 0 sg13g2_inv_2
vsource_din5 source_din5 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din5 drive_din5 source_din5 vdrive 0 sg13g2_inv_1
xdrive2_din5 din5 drive_din5 vdrive 0 sg13g2_inv_2
vsource_din6 source_din6 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din6 drive_din6 source_din6 vdrive 0 sg13g2_inv_1
xdrive2_din6 din6 drive_din6 vdrive 0 sg13g2_inv_2
vsource_din7 source_din7 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din7 drive_din7 source_din7 vdrive 0 sg13g2_inv_1
xdrive2_din7 din7 drive_din7 vdrive 0 sg13g2_inv_2
vsource_din8 source_din8 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din8 drive_din8 source_din8 vdrive 0 sg13g2_inv_1
xdrive2_din8 din8 drive_din8 vdrive 0 sg13g2_inv_2
vsource_din9 source_din9 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din9 drive_din9 source_din9 vdrive 0 sg13g2_inv_1
xdrive2_din9 din9 drive_din9 vdrive 0 sg13g2_inv_2
vsource_din10 source_din10 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din10 drive_din10 source_din10 vdrive 0 sg13g2_inv_1
xdrive2_din10 din10 drive_din10 vdrive 0 sg13g2_inv_2
vsource_din11 source_din11 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din11 drive_din11 source_din11 vdrive 0 sg13g2_inv_1
xdrive2_din11 din11 drive_din11 vdrive 0 sg13g2_inv_2
vsource_din12 source_din12 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din12 drive_din12 source_din12 vdrive 0 sg13g2_inv_1
xdrive2_din12 din12 drive_din12 vdrive 0 sg13g2_inv_2
vsource_din13 source_din13 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din13 drive_din13 source_din13 vdrive 0 sg13g2_inv_1
xdrive2_din13 din13 drive_din13 vdrive 0 sg13g2_inv_2
vsource_din14 source_din14 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din14 drive_din14 source_din14 vdrive 0 sg13g2_inv_1
xdrive2_din14 din14 drive_din14 vdrive 0 sg13g2_inv_2
vsource_din15 source_din15 0 pwl(0 {vdd} 2000n {vdd} 2020n 0)
xdrive1_din15 drive_din15 source_din15 vdrive 0 sg13g2_inv_1
xdrive2_din15 din15 drive_din15 vdrive 0 sg13g2_inv_2

* WRITE STROBE
xinvclk wclk wclk_n vdd 0 lucem_inv
xbufclk wclk_n write_clock vdd 0 lucem_inv
xinvwe we we_n vdd 0 lucem_inv
xbufwe we_n write_enable vdd 0 lucem_inv
xstrobe write_clock write_enable strobe_n vdd 0 lucem_nand2
xbufstrobe strobe_n strobe vdd 0 lucem_inv_x4

* WORD GATES
* word 0 is selected, and the other 15 gates load the strobe with their word input low
xgate0 vdd strobe wwlb0 vdd 0 lucem_nand2
xgate1 0 strobe wwlb1 vdd 0 lucem_nand2
xgate2 0 strobe wwlb2 vdd 0 lucem_nand2
xgate3 0 strobe wwlb3 vdd 0 lucem_nand2
xgate4 0 strobe wwlb4 vdd 0 lucem_nand2
xgate5 0 strobe wwlb5 vdd 0 lucem_nand2
xgate6 0 strobe wwlb6 vdd 0 lucem_nand2
xgate7 0 strobe wwlb7 vdd 0 lucem_nand2
xgate8 0 strobe wwlb8 vdd 0 lucem_nand2
xgate9 0 strobe wwlb9 vdd 0 lucem_nand2
xgate10 0 strobe wwlb10 vdd 0 lucem_nand2
xgate11 0 strobe wwlb11 vdd 0 lucem_nand2
xgate12 0 strobe wwlb12 vdd 0 lucem_nand2
xgate13 0 strobe wwlb13 vdd 0 lucem_nand2
xgate14 0 strobe wwlb14 vdd 0 lucem_nand2
xgate15 0 strobe wwlb15 vdd 0 lucem_nand2
xwl0 wwlb0 wwl0 vdd 0 lucem_inv_x4

* WRITE DRIVERS
xinvd0 din0 dn0 vdd 0 lucem_inv
xinvd1 din1 dn1 vdd 0 lucem_inv
xinvd2 din2 dn2 vdd 0 lucem_inv
xinvd3 din3 dn3 vdd 0 lucem_inv
xinvd4 din4 dn4 vdd 0 lucem_inv
xinvd5 din5 dn5 vdd 0 lucem_inv
xinvd6 din6 dn6 vdd 0 lucem_inv
xinvd7 din7 dn7 vdd 0 lucem_inv
xinvd8 din8 dn8 vdd 0 lucem_inv
xinvd9 din9 dn9 vdd 0 lucem_inv
xinvd10 din10 dn10 vdd 0 lucem_inv
xinvd11 din11 dn11 vdd 0 lucem_inv
xinvd12 din12 dn12 vdd 0 lucem_inv
xinvd13 din13 dn13 vdd 0 lucem_inv
xinvd14 din14 dn14 vdd 0 lucem_inv
xinvd15 din15 dn15 vdd 0 lucem_inv
xdrvd0 dn0 d0 vdd 0 lucem_inv
xdrvd1 dn1 d1 vdd 0 lucem_inv
xdrvd2 dn2 d2 vdd 0 lucem_inv
xdrvd3 dn3 d3 vdd 0 lucem_inv
xdrvd4 dn4 d4 vdd 0 lucem_inv
xdrvd5 dn5 d5 vdd 0 lucem_inv
xdrvd6 dn6 d6 vdd 0 lucem_inv
xdrvd7 dn7 d7 vdd 0 lucem_inv
xdrvd8 dn8 d8 vdd 0 lucem_inv
xdrvd9 dn9 d9 vdd 0 lucem_inv
xdrvd10 dn10 d10 vdd 0 lucem_inv
xdrvd11 dn11 d11 vdd 0 lucem_inv
xdrvd12 dn12 d12 vdd 0 lucem_inv
xdrvd13 dn13 d13 vdd 0 lucem_inv
xdrvd14 dn14 d14 vdd 0 lucem_inv
xdrvd15 dn15 d15 vdd 0 lucem_inv

* SELECTED WORD
xcell0_0 d0 wwl0 wwlb0 q0_0 vdd 0 lucem_bit
xcell0_1 d1 wwl0 wwlb0 q0_1 vdd 0 lucem_bit
xcell0_2 d2 wwl0 wwlb0 q0_2 vdd 0 lucem_bit
xcell0_3 d3 wwl0 wwlb0 q0_3 vdd 0 lucem_bit
xcell0_4 d4 wwl0 wwlb0 q0_4 vdd 0 lucem_bit
xcell0_5 d5 wwl0 wwlb0 q0_5 vdd 0 lucem_bit
xcell0_6 d6 wwl0 wwlb0 q0_6 vdd 0 lucem_bit
xcell0_7 d7 wwl0 wwlb0 q0_7 vdd 0 lucem_bit
xcell0_8 d8 wwl0 wwlb0 q0_8 vdd 0 lucem_bit
xcell0_9 d9 wwl0 wwlb0 q0_9 vdd 0 lucem_bit
xcell0_10 d10 wwl0 wwlb0 q0_10 vdd 0 lucem_bit
xcell0_11 d11 wwl0 wwlb0 q0_11 vdd 0 lucem_bit
xcell0_12 d12 wwl0 wwlb0 q0_12 vdd 0 lucem_bit
xcell0_13 d13 wwl0 wwlb0 q0_13 vdd 0 lucem_bit
xcell0_14 d14 wwl0 wwlb0 q0_14 vdd 0 lucem_bit
xcell0_15 d15 wwl0 wwlb0 q0_15 vdd 0 lucem_bit

* REST OF COLUMN 0
vwwl_off wwl_off 0 0
vwwlb_off wwlb_off 0 {vdd}
xcell1_0 d0 wwl_off wwlb_off q1_0 vdd 0 lucem_bit
xcell2_0 d0 wwl_off wwlb_off q2_0 vdd 0 lucem_bit
xcell3_0 d0 wwl_off wwlb_off q3_0 vdd 0 lucem_bit
xcell4_0 d0 wwl_off wwlb_off q4_0 vdd 0 lucem_bit
xcell5_0 d0 wwl_off wwlb_off q5_0 vdd 0 lucem_bit
xcell6_0 d0 wwl_off wwlb_off q6_0 vdd 0 lucem_bit
xcell7_0 d0 wwl_off wwlb_off q7_0 vdd 0 lucem_bit
xcell8_0 d0 wwl_off wwlb_off q8_0 vdd 0 lucem_bit
xcell9_0 d0 wwl_off wwlb_off q9_0 vdd 0 lucem_bit
xcell10_0 d0 wwl_off wwlb_off q10_0 vdd 0 lucem_bit
xcell11_0 d0 wwl_off wwlb_off q11_0 vdd 0 lucem_bit
xcell12_0 d0 wwl_off wwlb_off q12_0 vdd 0 lucem_bit
xcell13_0 d0 wwl_off wwlb_off q13_0 vdd 0 lucem_bit
xcell14_0 d0 wwl_off wwlb_off q14_0 vdd 0 lucem_bit
xcell15_0 d0 wwl_off wwlb_off q15_0 vdd 0 lucem_bit

* WIRE LOADS
* Word and data lines from the extracted column (16 columns of 1.5 fF on
* WWL, 2.4 fF on WWLB and one data line of 20.9 fF), with the 22 fF of word
* line between the columns' drawn tracks as in the decoder
cstrobe strobe 0 6f
cwl0 wwl0 0 46f
cwlb0 wwlb0 0 60f
cd0 d0 0 21f
cd1 d1 0 21f
cd2 d2 0 21f
cd3 d3 0 21f
cd4 d4 0 21f
cd5 d5 0 21f
cd6 d6 0 21f
cd7 d7 0 21f
cd8 d8 0 21f
cd9 d9 0 21f
cd10 d10 0 21f
cd11 d11 0 21f
cd12 d12 0 21f
cd13 d13 0 21f
cd14 d14 0 21f
cd15 d15 0 21f

* PRESET
.ic v(xcell0_0.s)=0 v(xcell0_1.s)=0 v(xcell0_2.s)=0 v(xcell0_3.s)=0 v(xcell0_4.s)=0 v(xcell0_5.s)=0 v(xcell0_6.s)=0 v(xcell0_7.s)=0
.ic v(xcell0_8.s)=0 v(xcell0_9.s)=0 v(xcell0_10.s)=0 v(xcell0_11.s)=0 v(xcell0_12.s)=0 v(xcell0_13.s)=0 v(xcell0_14.s)=0 v(xcell0_15.s)=0
.ic v(xcell1_0.s)=0 v(xcell2_0.s)=0 v(xcell3_0.s)=0 v(xcell4_0.s)=0 v(xcell5_0.s)=0 v(xcell6_0.s)=0 v(xcell7_0.s)=0
.ic v(xcell8_0.s)=0 v(xcell9_0.s)=0 v(xcell10_0.s)=0 v(xcell11_0.s)=0 v(xcell12_0.s)=0 v(xcell13_0.s)=0 v(xcell14_0.s)=0 v(xcell15_0.s)=0

* Trapezoidal integration at the configuration's chgtol of 1e-16. With the
* extracted word and data line loads, 3e-16 stopped 2 of 200 samples after
* the first WCLK rise, and gear took 5% more iterations with every slowest
* write within 0.2 ns (doc/failures.rst).
* The run ends 500 ns after the second WCLK rise, past the 400 ns limit.
.option method=trap
.tran 20n 3u

.control
save v(wclk) v(xcell0_0.s) v(xcell0_1.s) v(xcell0_2.s) v(xcell0_3.s) v(xcell0_4.s) v(xcell0_5.s) v(xcell0_6.s) v(xcell0_7.s) v(xcell0_8.s) v(xcell0_9.s) v(xcell0_10.s) v(xcell0_11.s) v(xcell0_12.s) v(xcell0_13.s) v(xcell0_14.s) v(xcell0_15.s)
run
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata writes.txt v(wclk) v(xcell0_0.s) v(xcell0_1.s) v(xcell0_2.s) v(xcell0_3.s) v(xcell0_4.s) v(xcell0_5.s) v(xcell0_6.s) v(xcell0_7.s) v(xcell0_8.s) v(xcell0_9.s) v(xcell0_10.s) v(xcell0_11.s) v(xcell0_12.s) v(xcell0_13.s) v(xcell0_14.s) v(xcell0_15.s)
.endc

.end
