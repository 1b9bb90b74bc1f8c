* LUCEM power bench: 16 reads of random words at the 2 us cycle

.include $ROOT/benches/macro.sp
.include $ROOT/build/benches/power.stim

.tran 50n {tstop}

.control
save v(vdd) i(vdd) v(a0) v(a1) v(a2) v(a3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
rusage traniter

* READ ENERGY
* supply energy of the read cycles less the standby current over the same span
let drawn = -reads_charge * reads_supply
let standby = -quiet_current * reads_supply * reads_span
let read_energy = 1e15 * (drawn - standby) / 16
let average = 1e6 * drawn / reads_span
echo "read_energy_fj = $&read_energy"
echo "average_uw = $&average"

set wr_singlescale
set wr_vecnames
wrdata reads.txt v(a0) v(a1) v(a2) v(a3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
