* LUCEM macro in its bench: supplies, pins and output loads

.include $ROOT/spice/lucem_decoder.sp
.include $ROOT/spice/lucem_select.sp
.include $ROOT/spice/lucem_io.sp
.include $ROOT/spice/lucem.sp

* SUPPLIES
* the kit drivers and loads have a supply of their own, so i(vdd) is the macro alone
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* MACRO
xdut a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ we wclk re
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 lucem

* OUTPUT LOADS
cload0 dout0 0 5f
xload0 load0 dout0 vdrive 0 sg13g2_inv_1
cload1 dout1 0 5f
xload1 load1 dout1 vdrive 0 sg13g2_inv_1
cload2 dout2 0 5f
xload2 load2 dout2 vdrive 0 sg13g2_inv_1
cload3 dout3 0 5f
xload3 load3 dout3 vdrive 0 sg13g2_inv_1
cload4 dout4 0 5f
xload4 load4 dout4 vdrive 0 sg13g2_inv_1
cload5 dout5 0 5f
xload5 load5 dout5 vdrive 0 sg13g2_inv_1
cload6 dout6 0 5f
xload6 load6 dout6 vdrive 0 sg13g2_inv_1
cload7 dout7 0 5f
xload7 load7 dout7 vdrive 0 sg13g2_inv_1
cload8 dout8 0 5f
xload8 load8 dout8 vdrive 0 sg13g2_inv_1
cload9 dout9 0 5f
xload9 load9 dout9 vdrive 0 sg13g2_inv_1
cload10 dout10 0 5f
xload10 load10 dout10 vdrive 0 sg13g2_inv_1
cload11 dout11 0 5f
xload11 load11 dout11 vdrive 0 sg13g2_inv_1
cload12 dout12 0 5f
xload12 load12 dout12 vdrive 0 sg13g2_inv_1
cload13 dout13 0 5f
xload13 load13 dout13 vdrive 0 sg13g2_inv_1
cload14 dout14 0 5f
xload14 load14 dout14 vdrive 0 sg13g2_inv_1
cload15 dout15 0 5f
xload15 load15 dout15 vdrive 0 sg13g2_inv_1
