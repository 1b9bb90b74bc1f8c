source [measure_file swings.tcl]

set vdd 0.55

# Every select line low from 0 to 500 ns except those that SPEC gives as
# breakpoints in ns and fractions of VDD.
proc select_wave {spec} {
    set signals [dict create]
    foreach entry [swings::select_lines] {
        dict set signals [lindex $entry 0] {0 0 500 0}
    }
    dict for {name points} $spec {
        set volts {}
        foreach {t fraction} $points {
            lappend volts $t [expr {$fraction * $::vdd}]
        }
        dict set signals $name $volts
    }
    pwl_wave [file join [scratch] selects.txt] $signals
}

proc judge {wave schedule} {
    swings::judge [waveform::read_table $wave] [swings::read_schedule [case_file $schedule]] $::vdd
}

# A read from word 0 to word 15 moves the whole path: s1_7, s2_3, s3_1 and s4.
set path15 {
    s1_7 {0 0 150 0 160 1 500 1}
    s2_3 {0 0 150 0 160 1 500 1}
    s3_1 {0 0 150 0 160 1 500 1}
    s4 {0 0 150 0 160 1 500 1}
}

# TREE

case swings.select_lines {
    set names [lmap entry [swings::select_lines] {lindex $entry 0}]
    expect_equal [llength $names] 15 "select line count"
    expect_equal [lindex $names 0] s1_0 "first line"
    expect_equal [lindex $names 7] s1_7 "last level-1 line"
    expect_equal [lindex $names 11] s2_3 "last level-2 line"
    expect_equal [lindex $names end] s4 "level-4 line"
}

# KNOWN COUNTS

case swings.path_of_new_word {
    set results [judge [select_wave $::path15] swings-two.sched]
    expect_equal [dict get [lindex $results 0] swung] {} "first read"
    expect_equal [dict get [lindex $results 1] swung] {s1_7 s2_3 s3_1 s4} "second read"
    expect_equal [dict get [lindex $results 1] off] {} "second read off the path"
    expect_equal [swings::report $results] \
        {{swings = 0} {off_path_swings = 0} {swings = 4} {off_path_swings = 0}} report
}

# The same edges judged against word 0 are all off its path but s4.
case swings.path_of_old_word {
    set results [judge [select_wave $::path15] swings-flip.sched]
    expect_equal [dict get [lindex $results 0] off] {s1_7 s2_3 s3_1} "read of word 0"
    expect_equal [swings::report $results] \
        {{swings = 4} {off_path_swings = 3} {swings = 0} {off_path_swings = 0}} report
}

# Unequal counts in both orders, so neither read takes the other's figure.
case swings.more_in_second_read {
    set spec {s1_0 {0 0 150 0 160 1 500 1} s4 {0 0 350 0 360 1 500 1} s1_7 {0 0 350 0 360 1 500 1}}
    expect_equal [swings::report [judge [select_wave $spec] swings-flip.sched]] \
        {{swings = 1} {off_path_swings = 0} {swings = 2} {off_path_swings = 0}} report
}

case swings.more_in_first_read {
    set spec {s1_0 {0 0 150 0 160 1 500 1} s2_1 {0 0 150 0 160 1 500 1} s4 {0 0 350 0 360 1 500 1}}
    expect_equal [swings::report [judge [select_wave $spec] swings-flip.sched]] \
        {{swings = 2} {off_path_swings = 1} {swings = 1} {off_path_swings = 0}} report
}

# A stale bit passed and then replaced is two swings of one pair.
case swings.there_and_back_counts_twice {
    set spec {s1_1 {0 0 150 0 160 1 200 1 210 0 500 0}}
    set results [judge [select_wave $spec] swings-flip.sched]
    expect_equal [dict get [lindex $results 0] swung] {s1_1 s1_1} "read of word 0"
    expect_equal [dict get [lindex $results 0] off] {s1_1 s1_1} "read of word 0 off the path"
}

# A pair swings when it crosses VDD/2, not at the rail or halfway to VDD/2.
case swings.half_supply_threshold {
    set spec {s1_0 {0 0 150 0 160 0.55 200 0.55 210 0 500 0} s1_1 {0 0 150 0 160 0.45 200 0.45 210 0 500 0}}
    set results [judge [select_wave $spec] swings-flip.sched]
    expect_equal [dict get [lindex $results 0] swung] {s1_0 s1_0} "read of word 0"
}

case swings.edges_outside_windows_ignored {
    set spec {s1_7 {0 0 50 0 60 1 500 1}}
    set results [judge [select_wave $spec] swings-flip.sched]
    expect_equal [swings::report $results] \
        {{swings = 0} {off_path_swings = 0} {swings = 0} {off_path_swings = 0}} report
}

case swings.exponent_times {
    set results [judge [select_wave $::path15] swings-exponent.sched]
    expect_equal [dict get [lindex $results 0] off] {s1_7 s2_3 s3_1} "read of word 0"
}

# FAULTS

case swings.schedule_faults {
    expect_error {*line 1*word "16"*} {swings::read_schedule [case_file swings-word-range.sched]}
    expect_error {*line 1*word "07"*} {swings::read_schedule [case_file swings-word-zero.sched]}
    expect_error {*line 1*3 fields*found 2*} {swings::read_schedule [case_file swings-field-count.sched]}
    expect_error {*line 1*not after*} {swings::read_schedule [case_file swings-window.sched]}
    expect_error {*line 2*inside the one before*} {swings::read_schedule [case_file swings-overlap.sched]}
    expect_error {*line 1*expected a read line*} {swings::read_schedule [case_file swings-garbled.sched]}
    expect_error {*no reads*} {swings::read_schedule [case_file swings-empty.sched]}
}

case swings.window_past_wave_fails {
    expect_error {*line 1*outside the waveform*} {judge [select_wave {}] swings-late.sched}
}

case swings.missing_line_fails {
    set wave [pwl_wave [file join [scratch] selects.txt] {s1_0 {0 0 500 0}}]
    expect_error {*no column s1_1*} {judge $wave swings-two.sched}
}

case swings.bad_supply_fails {
    set table [waveform::read_table [select_wave {}]]
    set reads [swings::read_schedule [case_file swings-two.sched]]
    expect_error {*supply "0"*} {swings::judge $table $reads 0}
}

# COMMAND LINE

case swings.command_line {
    set wave [select_wave $::path15]
    set run [run_script swings.tcl [case_file swings-two.sched] --wave $wave --vdd 0.55]
    expect_equal [dict get $run code] 0 "exit code"
    expect_equal [dict get $run out] "swings = 0\noff_path_swings = 0\nswings = 4\noff_path_swings = 0\n" stdout
    expect_true {[string match "*word 15*s1_7 s2_3 s3_1 s4*" [dict get $run err]]} "stderr: [dict get $run err]"

    with_env [list SIGNOFF_DIR [file dirname $wave] SIGNOFF_VDD 0.55] {
        set run [run_script swings.tcl [case_file swings-two.sched]]
    }
    expect_equal [dict get $run out] "swings = 0\noff_path_swings = 0\nswings = 4\noff_path_swings = 0\n" "stdout from the environment"
}

case swings.command_line_missing_wave_fails {
    set missing [file join [scratch] selects.txt]
    set run [run_script swings.tcl [case_file swings-two.sched] --wave $missing --vdd 0.55]
    expect_equal [dict get $run code] 1 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_true {[string match "*$missing*" [dict get $run err]]} "stderr: [dict get $run err]"
}
