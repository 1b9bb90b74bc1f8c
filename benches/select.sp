* LUCEM select bench: decoder and select latches, reads that move the predecoder and the held bits together

.include $ROOT/spice/lucem_decoder.sp
.include $ROOT/spice/lucem_select.sp

* SUPPLIES
* the kit drivers have a supply of their own, so i(vdd) is the two blocks alone
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* PINS
* reads of 0, 15, 0, 15, 1, 14, 1, 6, 9, 6, 5, 10, 5, 12, 3, 12, one every 500 ns;
* RE rises at 100 ns on word 0, and WE and WCLK stay low
vsource_a0 source_a0 0 pwl(0 0 500n 0 520n {vdd} 1000n {vdd} 1020n 0 1500n 0 1520n {vdd} 2500n {vdd} 2520n 0 3000n 0 3020n {vdd} 3500n {vdd} 3520n 0 4000n 0 4020n {vdd} 4500n {vdd} 4520n 0 5000n 0 5020n {vdd} 5500n {vdd} 5520n 0 6000n 0 6020n {vdd} 6500n {vdd} 6520n 0 7000n 0 7020n {vdd} 7500n {vdd} 7520n 0)
vsource_a1 source_a1 0 pwl(0 0 500n 0 520n {vdd} 1000n {vdd} 1020n 0 1500n 0 1520n {vdd} 2000n {vdd} 2020n 0 2500n 0 2520n {vdd} 3000n {vdd} 3020n 0 3500n 0 3520n {vdd} 4000n {vdd} 4020n 0 4500n 0 4520n {vdd} 5000n {vdd} 5020n 0 5500n 0 5520n {vdd} 6000n {vdd} 6020n 0 7000n 0 7020n {vdd} 7500n {vdd} 7520n 0)
vsource_a2 source_a2 0 pwl(0 0 500n 0 520n {vdd} 1000n {vdd} 1020n 0 1500n 0 1520n {vdd} 2000n {vdd} 2020n 0 2500n 0 2520n {vdd} 3000n {vdd} 3020n 0 3500n 0 3520n {vdd} 4000n {vdd} 4020n 0 4500n 0 4520n {vdd} 5500n {vdd} 5520n 0 6000n 0 6020n {vdd} 7000n {vdd} 7020n 0 7500n 0 7520n {vdd})
vsource_a3 source_a3 0 pwl(0 0 500n 0 520n {vdd} 1000n {vdd} 1020n 0 1500n 0 1520n {vdd} 2000n {vdd} 2020n 0 2500n 0 2520n {vdd} 3000n {vdd} 3020n 0 4000n 0 4020n {vdd} 4500n {vdd} 4520n 0 5500n 0 5520n {vdd} 6000n {vdd} 6020n 0 6500n 0 6520n {vdd} 7000n {vdd} 7020n 0 7500n 0 7520n {vdd})
vsource_re source_re 0 pwl(0 0 100n 0 120n {vdd})
vsource_we source_we 0 0
vsource_wclk source_wclk 0 0

xdrive1_a0 drive_a0 source_a0 vdrive 0 sg13g2_inv_1
xdrive2_a0 a0 drive_a0 vdrive 0 sg13g2_inv_2
xdrive1_a1 drive_a1 source_a1 vdrive 0 sg13g2_inv_1
xdrive2_a1 a1 drive_a1 vdrive 0 sg13g2_inv_2
xdrive1_a2 drive_a2 source_a2 vdrive 0 sg13g2_inv_1
xdrive2_a2 a2 drive_a2 vdrive 0 sg13g2_inv_2
xdrive1_a3 drive_a3 source_a3 vdrive 0 sg13g2_inv_1
xdrive2_a3 a3 drive_a3 vdrive 0 sg13g2_inv_2
xdrive1_re drive_re source_re vdrive 0 sg13g2_inv_1
xdrive2_re re drive_re vdrive 0 sg13g2_inv_2
xdrive1_we drive_we source_we vdrive 0 sg13g2_inv_1
xdrive2_we we drive_we vdrive 0 sg13g2_inv_2
xdrive1_wclk drive_wclk source_wclk vdrive 0 sg13g2_inv_1
xdrive2_wclk wclk drive_wclk vdrive 0 sg13g2_inv_2

* DECODER AND SELECT, WIRED AS IN THE MACRO
xdecoder a0 a1 a2 a3 we wclk
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ addr0 addr1 addr2 addr3 addrn1 addrn3 pb0 pb1 pb2 pb3 vdd 0 lucem_decoder

xselect re addr0 addr1 addr2 addr3 addrn1 addrn3 pb0 pb1 pb2 pb3
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s1b_0 s1b_1 s1b_2 s1b_3 s1b_4 s1b_5 s1b_6 s1b_7
+ s2_0 s2_1 s2_2 s2_3 s2b_0 s2b_1 s2b_2 s2b_3 s3_0 s3_1 s3b_0 s3b_1 s4 s4b vdd 0 lucem_select

* SELECT-LINE LOADS OF THE 16 COLUMNS
* Each line drives one NMOS and one PMOS TG gate of its mux in every column, here as one
* 16-finger device of each with the channel at a rail, and the drawn column's wiring
* (1.6 fF on a select line, 1.15 fF on its inverse, from the extracted column).
xn_s1_0 0 s1_0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_0 vdd s1_0 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_1 0 s1_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_1 vdd s1_1 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_2 0 s1_2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_2 vdd s1_2 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_3 0 s1_3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_3 vdd s1_3 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_4 0 s1_4 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_4 vdd s1_4 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_5 0 s1_5 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_5 vdd s1_5 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_6 0 s1_6 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_6 vdd s1_6 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1_7 0 s1_7 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1_7 vdd s1_7 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_0 0 s1b_0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_0 vdd s1b_0 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_1 0 s1b_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_1 vdd s1b_1 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_2 0 s1b_2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_2 vdd s1b_2 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_3 0 s1b_3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_3 vdd s1b_3 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_4 0 s1b_4 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_4 vdd s1b_4 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_5 0 s1b_5 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_5 vdd s1b_5 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_6 0 s1b_6 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_6 vdd s1b_6 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s1b_7 0 s1b_7 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s1b_7 vdd s1b_7 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2_0 0 s2_0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2_0 vdd s2_0 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2_1 0 s2_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2_1 vdd s2_1 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2_2 0 s2_2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2_2 vdd s2_2 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2_3 0 s2_3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2_3 vdd s2_3 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2b_0 0 s2b_0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2b_0 vdd s2b_0 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2b_1 0 s2b_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2b_1 vdd s2b_1 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2b_2 0 s2b_2 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2b_2 vdd s2b_2 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s2b_3 0 s2b_3 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s2b_3 vdd s2b_3 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s3_0 0 s3_0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s3_0 vdd s3_0 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s3_1 0 s3_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s3_1 vdd s3_1 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s3b_0 0 s3b_0 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s3b_0 vdd s3b_0 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s3b_1 0 s3b_1 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s3b_1 vdd s3b_1 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s4 0 s4 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s4 vdd s4 vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xn_s4b 0 s4b 0 0 sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xp_s4b vdd s4b vdd vdd sg13_lv_pmos w=4.8u l=0.18u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u

cw_s1_0 s1_0 0 26f
cw_s1_1 s1_1 0 26f
cw_s1_2 s1_2 0 26f
cw_s1_3 s1_3 0 26f
cw_s1_4 s1_4 0 26f
cw_s1_5 s1_5 0 26f
cw_s1_6 s1_6 0 26f
cw_s1_7 s1_7 0 26f
cw_s1b_0 s1b_0 0 18f
cw_s1b_1 s1b_1 0 18f
cw_s1b_2 s1b_2 0 18f
cw_s1b_3 s1b_3 0 18f
cw_s1b_4 s1b_4 0 18f
cw_s1b_5 s1b_5 0 18f
cw_s1b_6 s1b_6 0 18f
cw_s1b_7 s1b_7 0 18f
cw_s2_0 s2_0 0 26f
cw_s2_1 s2_1 0 26f
cw_s2_2 s2_2 0 26f
cw_s2_3 s2_3 0 26f
cw_s2b_0 s2b_0 0 18f
cw_s2b_1 s2b_1 0 18f
cw_s2b_2 s2b_2 0 18f
cw_s2b_3 s2b_3 0 18f
cw_s3_0 s3_0 0 26f
cw_s3_1 s3_1 0 26f
cw_s3b_0 s3b_0 0 18f
cw_s3b_1 s3b_1 0 18f
cw_s4 s4 0 26f
cw_s4b s4b 0 18f

* PRESET
* every held select at 0, the path of word 0, so the first read moves nothing
.ic v(xselect.q1_0)=0 v(xselect.q1_1)=0 v(xselect.q1_2)=0 v(xselect.q1_3)=0 v(xselect.q1_4)=0 v(xselect.q1_5)=0 v(xselect.q1_6)=0 v(xselect.q1_7)=0
.ic v(xselect.q2_0)=0 v(xselect.q2_1)=0 v(xselect.q2_2)=0 v(xselect.q2_3)=0 v(xselect.q3_0)=0 v(xselect.q3_1)=0 v(xselect.q4)=0

* chgtol 1e-15 over the configuration's 1e-16, on gear: every corner runs through, where
* trapezoidal integration stopped on "timestep too small" at fast or fs (doc/failures.rst)
.option chgtol=1e-15
.tran 50n 8u

.control
save v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s1_7) v(s2_0) v(s2_1) v(s2_2) v(s2_3) v(s3_0) v(s3_1) v(s4)
run
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata selects.txt v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s1_7) v(s2_0) v(s2_1) v(s2_2) v(s2_3) v(s3_0) v(s3_1) v(s4)
.endc

.end
