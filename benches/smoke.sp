* LUCEM smoke bench: a distinct value in each of the 16 words, read back

.include $ROOT/benches/macro.sp
.include $ROOT/build/benches/smoke.stim

.tran 50n {tstop}

.control
save v(a0) v(a1) v(a2) v(a3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
run
rusage traniter
set wr_singlescale
set wr_vecnames
wrdata reads.txt v(a0) v(a1) v(a2) v(a3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.endc

.end
