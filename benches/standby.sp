* LUCEM standby bench: supply current of the idle macro in two stored states

.include $ROOT/benches/macro.sp
.include $ROOT/build/benches/standby.stim

.tran 50n {tstop}

.control
save v(vdd) i(vdd) v(a0) v(a1) v(a2) v(a3)
run
rusage traniter

* the source current is negative while the macro draws from it
let first = -1e6 * standby_first_current
let second = -1e6 * standby_second_current
let worst = first
if second > first
  let worst = second
end
echo "standby_first_ua = $&first"
echo "standby_second_ua = $&second"
echo "standby_ua = $&worst"
.endc

.end
