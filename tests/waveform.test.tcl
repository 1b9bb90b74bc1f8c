source [measure_file waveform.tcl]

# READING

case waveform.read_columns {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    expect_equal [dict keys $table] {time v(x) v(y)} columns
    expect_equal [llength [dict get $table time]] 6 rows
    expect_near [lindex [dict get $table v(x)] 2] 1.0 1e-12 "x at 6 ns"
}

case waveform.repeated_time_accepted {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    set times [dict get $table time]
    expect_equal [lindex $times 3] [lindex $times 4] "repeated time point"
}

case waveform.column_both_spellings {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    expect_equal [waveform::column $table x] [dict get $table v(x)] "column x"
    expect_equal [waveform::column $table v(x)] [dict get $table v(x)] "column v(x)"
    expect_equal [waveform::column $table V(Y)] [dict get $table v(y)] "column V(Y)"
    expect_error {*no column dout0*} {waveform::column $table dout0}
}

case waveform.garbled_fails {
    expect_error {*wave-garbled.txt line 3*0.4O000000e+00*not a number*} {waveform::read_table [case_file wave-garbled.txt]}
}

case waveform.empty_fails {
    expect_error {*wave-empty.txt*empty file*} {waveform::read_table [case_file wave-empty.txt]}
}

case waveform.header_only_fails {
    expect_error {*wave-header-only.txt*no data rows*} {waveform::read_table [case_file wave-header-only.txt]}
}

case waveform.ragged_fails {
    expect_error {*wave-ragged.txt line 3*2 values*names 3*} {waveform::read_table [case_file wave-ragged.txt]}
}

case waveform.missing_file_fails {
    expect_error {*wave-nothing-here.txt*no such file*} {waveform::read_table [case_file wave-nothing-here.txt]}
}

case waveform.decreasing_time_fails {
    expect_error {*wave-decreasing.txt line 4*goes back*} {waveform::read_table [case_file wave-decreasing.txt]}
}

case waveform.missing_header_fails {
    expect_error {*wave-no-header.txt line 1*must start with time*} {waveform::read_table [case_file wave-no-header.txt]}
}

# CROSSINGS

case waveform.ramp_crossing {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    set times [dict get $table time]
    set x [dict get $table v(x)]
    set rise [waveform::crossings $times $x 0.5 rise]
    expect_equal [llength $rise] 1 "rising crossings"
    expect_near [lindex $rise 0] 4e-9 1e-18 "rise at 0.5"
    expect_near [lindex [waveform::crossings $times $x 0.9 rise] 0] 5.6e-9 1e-18 "rise at 0.9"
}

case waveform.rise_versus_fall {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    set times [dict get $table time]
    set x [dict get $table v(x)]
    set fall [waveform::crossings $times $x 0.5 fall]
    expect_equal [llength $fall] 1 "falling crossings"
    expect_near [lindex $fall 0] 9e-9 1e-18 "fall at 0.5"
    set either [waveform::crossings $times $x 0.5]
    expect_equal [llength $either] 2 "crossings either way"
    expect_near [lindex $either 0] 4e-9 1e-18 "first crossing"
    expect_near [lindex $either 1] 9e-9 1e-18 "second crossing"
    expect_error {*rise, fall or either*} {waveform::crossings $times $x 0.5 up}
}

case waveform.window {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    set times [dict get $table time]
    set x [dict get $table v(x)]
    expect_equal [waveform::crossings $times $x 0.5 either 5e-9 1e-8] [lindex [waveform::crossings $times $x 0.5 fall] 0] "crossings after 5 ns"
    expect_equal [waveform::crossings $times $x 0.5 either 0 3.9e-9] {} "crossings before 3.9 ns"
    expect_equal [waveform::crossings {0 1 2 3} {0 0.5 1 1} 0.5 rise 1 1] 1 "window bounds are inclusive"
}

# A signal that settles exactly on the level crosses only once it leaves on the other side.
case waveform.exact_level {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    set times [dict get $table time]
    set y [dict get $table v(y)]
    set fall [waveform::crossings $times $y 0.5 fall]
    expect_equal [llength $fall] 1 "crossings of y"
    expect_near [lindex $fall 0] 6e-9 1e-18 "y reaches 0.5"
    expect_equal [waveform::crossings {0 1 2 3} {0 0.5 0.5 0.2} 0.5] {} "touch without crossing"
    expect_near [lindex [waveform::crossings $times $y 0.6 fall] 0] 5.2e-9 1e-18 "y at 0.6"
}

case waveform.value_at {
    set table [waveform::read_table [case_file wave-ramp.txt]]
    set times [dict get $table time]
    set x [dict get $table v(x)]
    expect_near [waveform::value_at $times $x 3e-9] 0.25 1e-12 "x at 3 ns"
    expect_near [waveform::value_at $times $x 0] 0.0 1e-12 "x at 0 ns"
    expect_near [waveform::value_at $times $x 1e-8] 0.0 1e-12 "x at 10 ns"
    expect_near [waveform::value_at $times $x 9.5e-9] 0.25 1e-12 "x at 9.5 ns"
    expect_error {*outside the waveform*} {waveform::value_at $times $x 2e-8}
}
