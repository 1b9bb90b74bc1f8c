set rulesDeck [file join $::harness::root layout rules.drc]
set drawScript [file join $::harness::root tests rules_draw.rb]
set ruleNames {LU.b M1.wide M2.wide M3.wide M4.wide M5.wide big.wide TM2.wide}

# Cases that the deck refuses, kept out of the batch of geometry cases
set refusedCases {two-tops empty}

# KLAYOUT RUNS

# Runs a KLayout script in batch mode with -rd settings.
proc run_klayout {script settings} {
    set arguments {}
    dict for {name value} $settings {
        lappend arguments -rd $name=$value
    }
    run_program klayout [list klayout -b -r $script {*}$arguments]
}

# KLayout takes a few seconds to start, so every case is drawn in one run and the geometry
# cases are checked in one batch run. Both runs are made on first use and shared.
proc drawn {name} {
    if {![info exists ::drawing]} {
        set folder [scratch]
        set ::drawing [run_klayout $::drawScript [list cases [case_file rules] out $folder]]
        dict set ::drawing folder $folder
    }
    if {[dict get $::drawing code] != 0} {
        error "drawing the cases failed: [dict get $::drawing err]"
    }
    set path [file join [dict get $::drawing folder] $name.gds]
    if {![file isfile $path]} {
        error "case $name was not drawn"
    }
    return $path
}

# Splits batch output into a list of input path and result text.
proc split_blocks {text} {
    set blocks {}
    set input {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^input (.*)$} $line -> path]} {
            if {$input ne ""} {
                lappend blocks $input [join $lines \n]
            }
            set input $path
            set lines {}
        } elseif {$input eq ""} {
            error "batch output starts with \"$line\", not an input line"
        } else {
            lappend lines $line
        }
    }
    if {$input ne ""} {
        lappend blocks $input [join $lines \n]
    }
    return $blocks
}

# Writes a batch list of GDS file, report and top cell lines into a new scratch folder and
# runs the deck on it. The reports are written next to the list.
proc run_batch {entries} {
    set folder [scratch]
    set lines {}
    foreach entry $entries {
        lassign $entry path report top
        lappend lines [string trim "$path [file join $folder $report] $top"]
    }
    set list [write_file [file join $folder batch.txt] "[join $lines \n]\n"]
    set run [run_klayout $::rulesDeck [list batch $list]]
    dict set run folder $folder
    dict set run blocks [split_blocks [dict get $run out]]
    return $run
}

proc geometry_batch {} {
    if {![info exists ::batch]} {
        set entries {}
        foreach path [lsort [glob -directory [case_file rules] *.txt]] {
            set name [file rootname [file tail $path]]
            if {$name ni $::refusedCases} {
                lappend entries [list [drawn $name] $name.lyrdb]
            }
        }
        set ::batch [run_batch $entries]
    }
    return $::batch
}

proc batch_result {name} {
    set blocks [dict get [geometry_batch] blocks]
    set path [drawn $name]
    if {![dict exists $blocks $path]} {
        error "no result for $name in the batch output, stderr: [dict get $::batch err]"
    }
    dict get $blocks $path
}

# Marker values in the batch report of a case
proc batch_markers {name} {
    batch_result $name
    set text [read_text [file join [dict get $::batch folder] $name.lyrdb]]
    lmap {match value} [regexp -all -inline {<value>([^<]*)</value>} $text] {set value}
}

# CHECKS

# The result text for the given violation counts, every other rule at zero
proc result_text {violations} {
    set lines {}
    set total 0
    foreach rule $::ruleNames {
        set count [expr {[dict exists $violations $rule] ? [dict get $violations $rule] : 0}]
        lappend lines "rule $rule violations $count"
        incr total $count
    }
    lappend lines "rules: total $total"
    join $lines \n
}

proc expect_violations {name violations} {
    expect_equal [batch_result $name] [result_text $violations] "result of $name"
}

proc item_count {report} {
    llength [regexp -all -inline {<item>} [read_text $report]]
}

# METAL1

case rules.m1_neighbour_at_0.215_fails {
    expect_violations m1-wide-fail {M1.wide 1}
}

case rules.m1_neighbour_at_0.225_passes {
    expect_violations m1-wide-pass {}
}

case rules.m1_line_0.29_wide_passes {
    expect_violations m1-narrow {}
}

case rules.m1_line_exactly_0.3_wide_passes {
    expect_violations m1-width-at-limit {}
}

case rules.m1_run_0.99_passes {
    expect_violations m1-run-short {}
}

case rules.m1_run_exactly_1_passes {
    expect_violations m1-run-at-limit {}
}

case rules.m1_run_1.01_fails {
    expect_violations m1-run-long {M1.wide 1}
}

case rules.m1_short_wide_line_passes {
    expect_violations m1-wide-short {}
}

case rules.m1_two_wide_lines_count_once {
    expect_violations m1-both-wide {M1.wide 1}
}

case rules.m1_placed_cell_flattened {
    expect_violations m1-hierarchy {M1.wide 2}
}

# METAL2 TO METAL5

case rules.mx_neighbours_at_0.235_fail {
    expect_violations mx-wide-fail {M2.wide 1 M3.wide 1 M4.wide 1 M5.wide 1}
}

case rules.mx_neighbours_at_0.245_pass {
    expect_violations mx-wide-pass {}
}

case rules.mx_lines_exactly_0.39_wide_pass {
    expect_violations mx-narrow {}
}

case rules.mx_metal1_width_not_applied {
    expect_violations mx-between-limits {}
}

case rules.mx_run_0.99_passes {
    expect_violations mx-run-short {}
}

case rules.mx_run_1.01_fails {
    expect_violations mx-run-long {M3.wide 1}
}

# WIDE PLATES

case rules.big_neighbours_at_0.595_fail {
    expect_violations big-fail {big.wide 5}
}

case rules.big_stacked_layers_count_apart {
    expect_violations big-stacked {big.wide 2}
}

case rules.big_neighbours_at_0.605_pass {
    expect_violations big-pass {}
}

case rules.big_plate_9.99_wide_passes {
    expect_violations big-narrow {}
}

case rules.big_run_9.99_passes {
    expect_violations big-run-short {}
}

case rules.big_run_10.01_fails {
    expect_violations big-run-long {big.wide 1}
}

# TOPMETAL2

case rules.tm2_neighbour_at_4.99_fails {
    expect_violations tm2-fail {TM2.wide 1}
}

case rules.tm2_neighbour_at_5_passes {
    expect_violations tm2-pass {}
}

case rules.tm2_line_exactly_5_wide_passes {
    expect_violations tm2-narrow {}
}

case rules.tm2_run_49.99_passes {
    expect_violations tm2-run-short {}
}

case rules.tm2_run_50.01_fails {
    expect_violations tm2-run-long {TM2.wide 1}
}

# SUBSTRATE TIES

case rules.lu_nplus_at_19.99_passes {
    expect_violations lu-near {}
}

case rules.lu_nplus_at_20.01_flags_the_far_part {
    expect_violations lu-far {LU.b 1}
    expect_equal [batch_markers lu-far] {{polygon: (21,0;21,1;21.01,1;21.01,0)}} marker
}

case rules.lu_no_tie_flags_every_nplus {
    expect_violations lu-no-tie {LU.b 2}
}

case rules.lu_nplus_in_nwell_ignored {
    expect_violations lu-nwell {}
}

case rules.lu_tie_in_nwell_not_counted {
    expect_violations lu-tie-in-nwell {LU.b 1}
}

case rules.lu_diagonal_19.94_passes {
    expect_violations lu-diagonal-near {}
}

case rules.lu_diagonal_20.08_fails {
    expect_violations lu-diagonal-far {LU.b 1}
}

case rules.lu_psd_splits_activ {
    expect_violations lu-split {LU.b 1}
    expect_equal [batch_markers lu-split] {{polygon: (25,0;25,1;30,1;30,0)}} marker
}

case rules.batch_with_violations_exits_1 {
    set run [geometry_batch]
    expect_equal [dict get $run code] 1 "exit code"
    expect_equal [dict get $run err] "" stderr
}

# REFUSED INPUT

case rules.refused_cases_in_a_batch {
    set garbageFile [write_file [file join [scratch] garbage.gds] "not a layout\n"]
    set missingFile [file join [scratch] missing.gds]
    set run [run_batch [list \
        [list [drawn two-tops] tops.lyrdb] \
        [list [drawn two-tops] first.lyrdb FIRST] \
        [list [drawn two-tops] second.lyrdb SECOND] \
        [list [drawn two-tops] unknown.lyrdb NOPE] \
        [list [drawn empty] empty.lyrdb] \
        [list $garbageFile garbage.lyrdb] \
        [list $missingFile missing.lyrdb] \
        [list [drawn m1-wide-fail] last.lyrdb]]]
    expect_equal [dict get $run code] 2 "exit code"

    set results [lmap {input text} [dict get $run blocks] {set text}]
    expect_equal [llength $results] 8 "results"
    lassign $results tops first second unknown empty garbage missing last
    expect_true {[string match "error 2 top cells*" $tops]} "two top cells: $tops"
    expect_equal $first [result_text {M1.wide 1}] "top cell FIRST"
    expect_equal $second [result_text {}] "top cell SECOND"
    expect_equal $unknown "error no cell NOPE" "unknown top cell"
    expect_equal $empty "error top cell TOP holds no shapes" "empty top cell"
    expect_true {[string match "error *" $garbage]} "unreadable file: $garbage"
    expect_equal $missing "error no file $missingFile" "missing file"
    expect_equal $last [result_text {M1.wide 1}] "case after the refused ones"
}

case rules.missing_input_exits_2 {
    set folder [scratch]
    set missing [file join $folder missing.gds]
    set report [file join $folder missing.lyrdb]
    set run [run_klayout $::rulesDeck [list input $missing report $report]]
    expect_equal [dict get $run code] 2 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_equal [dict get $run err] "rules: no file $missing" stderr
    expect_true {![file exists $report]} "report written for a missing input"
}

case rules.no_input_exits_2 {
    set run [run_klayout $::rulesDeck {}]
    expect_equal [dict get $run code] 2 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_true {[string match "*input=FILE*" [dict get $run err]]} "stderr: [dict get $run err]"
}

case rules.unreadable_input_exits_2 {
    set folder [scratch]
    set garbage [write_file [file join $folder garbage.gds] "not a layout\n"]
    set run [run_klayout $::rulesDeck [list input $garbage report [file join $folder garbage.lyrdb]]]
    expect_equal [dict get $run code] 2 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_true {[string match "*$garbage*" [dict get $run err]]} "stderr: [dict get $run err]"
}

case rules.unknown_top_cell_exits_2 {
    set run [run_klayout $::rulesDeck [list input [drawn m1-wide-fail] report [file join [scratch] top.lyrdb] top NOPE]]
    expect_equal [dict get $run code] 2 "exit code"
    expect_equal [dict get $run out] "" stdout
    expect_equal [dict get $run err] "rules: no cell NOPE" stderr
}

case rules.missing_batch_list_exits_2 {
    set run [run_klayout $::rulesDeck [list batch [file join [scratch] batch.txt]]]
    expect_equal [dict get $run code] 2 "exit code"
    expect_equal [dict get $run out] "" stdout
}

# SINGLE RUNS

case rules.single_run_with_violation_exits_1 {
    set report [file join [scratch] fail.lyrdb]
    set run [run_klayout $::rulesDeck [list input [drawn m1-wide-fail] report $report]]
    expect_equal [dict get $run code] 1 "exit code"
    expect_equal [dict get $run out] "[result_text {M1.wide 1}]\n" stdout
    expect_equal [item_count $report] 1 "report items"
    expect_true {[string match "*<category>'M1.wide'</category>*" [read_text $report]]} "report item is not under M1.wide"
}

case rules.single_run_clean_exits_0 {
    set report [file join [scratch] pass.lyrdb]
    set run [run_klayout $::rulesDeck [list input [drawn m1-wide-pass] report $report]]
    expect_equal [dict get $run code] 0 "exit code"
    expect_equal [dict get $run out] "[result_text {}]\n" stdout
    expect_equal [item_count $report] 0 "report items"
}
