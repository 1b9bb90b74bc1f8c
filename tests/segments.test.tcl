source [measure_file segments.tcl]
source [file join $::harness::root benches sequence.tcl]

# A short sequence: two writes, a read on RE alone, a read on an address edge
proc short_sequence {} {
    sequence::start
    sequence::preset [lrepeat 16 0x0000] 0x0000
    sequence::idle 1000
    sequence::write 3 0x1234
    sequence::write 12 0xF00F
    sequence::read 12 0xF00F prep
    sequence::read 3 0x1234 timed
    sequence::park
    sequence::idle 1000
    set stem [file join [scratch] short]
    sequence::save $stem
    return $stem
}

# PWL pairs of one source line, in ns
proc pwl_points {line} {
    regexp {pwl\((.*)\)} $line -> body
    set points {}
    foreach {t value} $body {
        lappend points [expr {[string trimright $t n] + 0.0}] [expr {$value eq "0" ? 0 : 1}]
    }
    return $points
}

# CUTTING AND JOINING

case segments.cut_and_joined_gives_the_same_pins {
    set sequence [segments::read_sequence [short_sequence].sequence]
    set quiet [dict get $sequence quiet]
    expect_equal [llength $quiet] 7 "quiet moments"

    dict for {pin points} [dict get $sequence pins] {
        set joined {}
        foreach start [lrange $quiet 0 end-1] stop [lrange $quiet 1 end] {
            set lines [segments::pwl_lines $sequence $start $stop]
            set line [lsearch -inline $lines "vsource_[string tolower $pin] *"]
            foreach {t level} [pwl_points $line] {
                lappend joined [expr {$t + $start}] $level
            }
        }
        foreach t [lsort -real -unique [concat {*}[lmap {t v} $points {set t}] $quiet 505 1517]] {
            expect_near [pwl_value $joined $t] [pwl_value $points $t] 1e-12 "$pin at $t ns"
        }
    }
}

proc reads_of {path} {
    set reads {}
    foreach line [split [read_text $path] \n] {
        if {[lindex $line 0] eq "read"} {
            lappend reads [lrange $line 1 2]
        }
    }
    return $reads
}

case segments.every_read_lies_in_one_cycle {
    set stem [short_sequence]
    set sequence [segments::read_sequence $stem.sequence]
    set quiet [dict get $sequence quiet]
    set reads [reads_of $stem.reads]
    expect_equal [llength $reads] 2 reads
    foreach read $reads {
        lassign $read time sample
        set inside 0
        foreach start [lrange $quiet 0 end-1] stop [lrange $quiet 1 end] {
            if {$time >= $start && $sample <= $stop} {
                incr inside
            }
        }
        expect_equal $inside 1 "cycles holding the read at $time ns"
    }
}

case segments.shifted_source_starts_at_its_level {
    set sequence [segments::read_sequence [short_sequence].sequence]
    # address 12 is set by the second write, which starts at 3000 ns
    set line [lsearch -inline [segments::pwl_lines $sequence 5000.0 6000.0] "vsource_a2 *"]
    expect_equal [lrange [pwl_points $line] 0 1] {0.0 1} "a2 at the segment start"
    set line [lsearch -inline [segments::pwl_lines $sequence 6000.0 7000.0] "vsource_a0 *"]
    expect_equal [pwl_points $line] {0.0 0 20.0 1} "a0 moves at the segment start"
}

case segments.edge_across_quiet_moment_fails {
    set path [write_file [file join [scratch] bad.sequence] "pin A0 0 0 990 0 1010 1\nquiet 0\nquiet 1000\npreset 0 [lrepeat 16 0x0000] 0x0000\nend 1000\n"]
    expect_error {*A0 moves across the quiet moment at 1000.0*} {segments::read_sequence $path}
}

case segments.no_preset_at_start_fails {
    set path [write_file [file join [scratch] bad.sequence] "pin A0 0 0\nquiet 0\nquiet 1000\nend 1000\n"]
    expect_error {*no preset at time 0*} {segments::read_sequence $path}
}

case segments.garbled_sequence_fails {
    set path [write_file [file join [scratch] bad.sequence] "pin A0 0 0 1O0 1\nquiet 0\nend 100\n"]
    expect_error {*line 1*\"1O0\" is not a number*} {segments::read_sequence $path}
}

# STEP BOUND

case segments.breakpoints_follow_edges {
    set sequence [segments::read_sequence [short_sequence].sequence]
    set lines [segments::step_lines $sequence 1000.0 3000.0 {other 5} 20]
    set times [lmap {t v} [pwl_points [lindex $lines 0]] {set t}]
    # edges from 1000 ns (the segment start), 1500 and 2500 ns
    expect_equal [lrange $times 0 10] {0.0 5.0 10.0 15.0 20.0 25.0 30.0 35.0 40.0 500.0 505.0} breakpoints
}

case segments.clock_edges_take_their_own_spacing {
    set sequence [segments::read_sequence [short_sequence].sequence]
    set lines [segments::step_lines $sequence 1000.0 3000.0 {WCLK 3 other 5} 10]
    set times [lmap {t v} [pwl_points [lindex $lines 0]] {set t}]
    # one grid a ramp: address and data from 1000 ns, WCLK from 1500 ns, each
    # to 10 ns past the ramp's end
    expect_equal [lrange $times 0 18] {0.0 5.0 10.0 15.0 20.0 25.0 30.0 500.0 503.0 506.0 509.0 512.0 515.0 518.0 521.0 524.0 527.0 530.0 1500.0} breakpoints
}

case segments.clock_edges_take_their_own_window {
    set sequence [segments::read_sequence [short_sequence].sequence]
    set lines [segments::step_lines $sequence 1000.0 3000.0 {other 5} {WCLK 20 other 5}]
    set times [lmap {t v} [pwl_points [lindex $lines 0]] {set t}]
    # address and data to 5 ns past their ramp, WCLK to 20 ns past its own
    expect_equal [lrange $times 0 13] {0.0 5.0 10.0 15.0 20.0 25.0 500.0 505.0 510.0 515.0 520.0 525.0 530.0 535.0} breakpoints
    expect_equal [lindex $times 14] 540.0 "WCLK window end"
}

case segments.window_without_other_fails {
    set sequence [segments::read_sequence [short_sequence].sequence]
    expect_error {*other*} {segments::step_lines $sequence 1000.0 3000.0 {other 5} {WCLK 20}}
}

case segments.spacing_without_other_fails {
    set sequence [segments::read_sequence [short_sequence].sequence]
    expect_error {*other*} {segments::step_lines $sequence 1000.0 3000.0 {WCLK 3} 10}
}

# STATE

case segments.state_file_round_trip {
    set state [segments::preset_state [dict create words [lrepeat 16 0x8001] selects 0x4001] 0.6]
    expect_equal [dict get $state xdut.xcolumn15.xbit3.s] 0.6 "bit 15 of word 3"
    expect_equal [dict get $state xdut.xcolumn1.xbit3.s] 0.0 "bit 1 of word 3"
    expect_equal [dict get $state xdut.xselect.q1_0] 0.6 "level 1 mux 0"
    expect_equal [dict get $state xdut.xselect.q1_1] 0.0 "level 1 mux 1"
    expect_equal [dict get $state xdut.xselect.q4] 0.6 "level 4"
    set path [file join [scratch] state.txt]
    segments::write_state $path $state
    set back [segments::read_state $path 0.6]
    expect_equal [dict size $back] 271 nodes
    expect_near [dict get $back xdut.xcolumn15.xbit3.s] 0.6 1e-9 "bit 15 of word 3 read back"
}

case segments.storage_names_follow_netlist {
    segments::name_storage "xbit0_s xbit1_s VDD sg13_lv_pmos"
    set extracted [lindex [segments::state_nodes] 17]
    segments::name_storage "xbit0 D WWL0 WWLB0 q0 VDD VSS lucem_bit"
    set schematic [lindex [segments::state_nodes] 17]
    expect_equal $extracted xdut.xcolumn1.xbit1_s "extracted name"
    expect_equal $schematic xdut.xcolumn1.xbit1.s "schematic name"
}

case segments.state_file_missing_node_fails {
    set state [segments::preset_state [dict create words [lrepeat 16 0] selects 0] 0.6]
    set path [file join [scratch] state.txt]
    segments::write_state $path $state
    set lines [lsearch -all -inline -not [split [read_text $path] \n] "xdut.xselect.q2_3 *"]
    write_file $path [join $lines \n]
    expect_error {*no voltage for node xdut.xselect.q2_3*} {segments::read_state $path 0.6}
}

case segments.state_file_garbled_fails {
    set path [file join [scratch] state.txt]
    segments::write_state $path [segments::preset_state [dict create words [lrepeat 16 0] selects 0] 0.6]
    write_file $path [string map {"xdut.xcolumn0.xbit7.s 0.000000000e+00" "xdut.xcolumn0.xbit7.s 0.0O0"} [read_text $path]]
    expect_error {*line 8*expected a node and a voltage*} {segments::read_state $path 0.6}
}

case segments.state_file_outside_supply_fails {
    set path [file join [scratch] state.txt]
    segments::write_state $path [segments::preset_state [dict create words [lrepeat 16 0] selects 0] 0.6]
    write_file $path [string map {"xdut.xselect.q4 0.000000000e+00" "xdut.xselect.q4 nan"} [read_text $path]]
    expect_error {*xdut.xselect.q4*} {segments::read_state $path 0.6}
}

case segments.hold_lines_hold_every_node {
    set lines [segments::hold_lines [segments::preset_state [dict create words [lrepeat 16 0xFFFF] selects 0] 0.55]]
    expect_equal [llength $lines] 271 "nodes held"
    expect_true {[lsearch -exact $lines "bhold0 xdut.xcolumn0.xbit0.s 0 i=(time <= 0) ? (v(xdut.xcolumn0.xbit0.s) - 0.55) : 0"] == 0} "storage node at the supply"
    expect_equal [llength [lsort -unique [lmap line $lines {lindex $line 0}]]] 271 "source names"
}

# ATTEMPT LOGS

case segments.clean_log_completes {
    expect_equal [segments::classify_log "Transient iterations = 12\nNo. of Data Rows : 30\n"] completed status
}

case segments.stop_log_stops {
    set text "doAnalyses: TRAN:  Timestep too small; time = 2.075e-06, timestep = 1.25e-20: trouble with node \"c\"\nrun simulation(s) aborted\nError: incomplete or empty netlist\n"
    expect_equal [segments::classify_log $text] stopped status
}

case segments.accepted_attempt_with_error_fails {
    expect_error {*Error: unknown subckt*} {segments::classify_log "Error: unknown subckt: xdut lucem\nTransient iterations = 12\n"}
}

case segments.stopped_attempt_with_other_error_fails {
    expect_error {*could not find a valid modelname*} {
        segments::classify_log "Error: could not find a valid modelname\nTimestep too small; time = 1e-6\n"
    }
}

case segments.singular_start_solved_by_stepping_completes {
    set text "Warning: singular matrix:  check node n.x1.xmpb.nsg13_lv_pmos#NOI\n\nNote: Starting dynamic gmin stepping\n"
    append text "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n\nTransient iterations = 12\n"
    expect_equal [segments::classify_log $text] completed status
}

case segments.singular_start_not_solved_fails {
    set text "Warning: singular matrix:  check node n.x1.xmpb.nsg13_lv_pmos#NOI\nNote: Starting dynamic gmin stepping\n"
    append text "Warning: Dynamic gmin stepping failed\nInitial Transient Solution\nTransient iterations = 12\n"
    expect_error {*singular matrix*} {segments::classify_log $text}
}

case segments.singular_matrix_in_the_transient_fails {
    set text "Note: Dynamic gmin stepping completed\nInitial Transient Solution\n"
    append text "Warning: singular matrix:  check node n.x1.xmpb.nsg13_lv_pmos#NOI\nTransient iterations = 12\n"
    expect_error {*singular matrix*} {segments::classify_log $text}
}

case segments.singular_start_solved_by_source_stepping_completes {
    set text "Warning: singular matrix:  check node n.x1.xmpb.nsg13_lv_pmos#NOI\nNote: Starting source stepping\n"
    append text "Note: Source stepping completed\nInitial Transient Solution\nTransient iterations = 12\n"
    expect_equal [segments::classify_log $text] completed status
}

# CHAIN

# Cycles of 1000 ns from 0 to 4000 ns with one preset at 0
proc four_cycles {} {
    dict create pins [dict create A0 {0 0}] quiet {0.0 1000.0 2000.0 3000.0 4000.0} \
        presets [dict create 0.0 [dict create words [lrepeat 16 0] selects 0]] marks {} end 4000.0
}

# A stand-in for ngspice: the scripted outcome of each attempt in turn, and a
# wave column that names the attempt
proc scripted {outcomes request} {
    global attempts
    set index [llength $attempts]
    lappend attempts $request
    lassign [lindex $outcomes $index] status reached
    set start [dict get $request start]
    if {$status eq "completed"} {
        set reached [dict get $request stop]
    }
    set times {}
    set marks {}
    for {set t $start} {$t <= $reached} {set t [expr {$t + 250.0}]} {
        lappend times [expr {($t - $start) * 1e-9}]
        lappend marks $index
    }
    return [dict create status $status reached $reached iterations 10 \
        wave [dict create time $times v(attempt) $marks] state [list apply {{local} {dict create}}]]
}

proc nearest {times t} {
    set index 0
    foreach time $times {
        if {abs($time - $t) < 1e-15} {
            return $index
        }
        incr index
    }
    return -1
}

proc settings {count} {
    lmap index [lsort -integer [lrepeat $count 0]] {dict create name setting}
}

case segments.stopped_cycle_takes_the_passing_retry {
    set ::attempts {}
    set outcomes {{stopped 2600.0} {completed} {completed}}
    set chain [segments::chain [four_cycles] [settings 3] 0.6 [list scripted $outcomes]]

    expect_equal [lmap request $::attempts {list [dict get $request start] [dict get $request stop] [dict get $request setting]}] \
        {{0.0 4000.0 0} {2000.0 3000.0 1} {3000.0 4000.0 0}} attempts
    expect_equal [dict get $chain cycles] {3 1 0} "cycles a setting"
    expect_equal [dict get $chain stopped] 1 "stopped attempts"
    expect_equal [dict get $chain iterations] 30 iterations

    # the cycle from 2000 to 3000 ns comes from the retry alone
    set pieces {}
    foreach span [dict get $chain accepted] {
        set start [dict get $span start]
        lappend pieces [segments::clip [dict get $span result wave] [expr {$start * 1e-9}] [expr {$start * 1e-9}] [expr {[dict get $span stop] * 1e-9}]]
    }
    set merged [segments::merge $pieces]
    set times [dict get $merged time]
    set marks [dict get $merged v(attempt)]
    foreach t {2250 2500 2750 3000} {
        set index [nearest $times [expr {$t * 1e-9}]]
        expect_true {$index >= 0} "a point at $t ns"
        expect_equal [lindex $marks $index] 1 "attempt at $t ns"
    }
    expect_equal [lindex $marks [nearest $times 1.75e-6]] 0 "attempt at 1750 ns"
    expect_equal [lindex $marks end] 2 "attempt at the end"
    expect_equal [llength [lmap t $times {expr {abs($t - 2e-6) < 1e-15 ? $t : [continue]}}]] 1 "points at 2000 ns"
}

case segments.first_cycle_stop_goes_to_next_setting {
    set ::attempts {}
    set outcomes {{stopped 400.0} {stopped 300.0} {completed} {completed}}
    set chain [segments::chain [four_cycles] [settings 3] 0.6 [list scripted $outcomes]]
    expect_equal [lmap request $::attempts {dict get $request setting}] {0 1 2 0} settings
    expect_equal [dict get $chain cycles] {3 0 1} "cycles a setting"
}

case segments.second_stop_keeps_the_passing_setting {
    set ::attempts {}
    set outcomes {{stopped 1500.0} {completed} {stopped 2500.0} {completed} {completed}}
    set chain [segments::chain [four_cycles] [settings 3] 0.6 [list scripted $outcomes]]
    expect_equal [lmap request $::attempts {list [dict get $request start] [dict get $request stop] [dict get $request setting]}] \
        {{0.0 4000.0 0} {1000.0 2000.0 1} {2000.0 4000.0 0} {2000.0 3000.0 1} {3000.0 4000.0 1}} attempts
    expect_equal [dict get $chain cycles] {1 3 0} "cycles a setting"
    expect_equal [dict get $chain stopped] 2 "stopped attempts"
}

case segments.cycle_stopping_on_every_setting_fails {
    set ::attempts {}
    set outcomes {{stopped 1500.0} {stopped 1200.0} {stopped 1100.0}}
    expect_error {*cycle from 1000.0 ns to 2000.0 ns stopped on every one of the 3 settings*} {
        segments::chain [four_cycles] [settings 3] 0.6 [list scripted $outcomes]
    }
}

# WINDOWS

case segments.integral_of_a_ramp {
    set table [dict create time {0 1e-6 2e-6 3e-6} i(vdd) {0 1e-6 2e-6 3e-6}]
    expect_near [segments::integral $table i(vdd) 0 2e-6] 2e-12 1e-20 "integral 0 to 2 us"
    expect_near [segments::integral $table i(vdd) 0.5e-6 1.5e-6] 1e-12 1e-20 "integral between points"
    expect_near [segments::window_average $table i(vdd) 2e-6 3e-6] 2.5e-6 1e-15 "average 2 to 3 us"
    expect_near [segments::integral $table i(vdd) 2e-6 [expr {3e-6 * (1 + 1e-15)}]] 2.5e-12 1e-20 "end rounded past the last point"
    expect_error {*no i(vdd) data over the whole interval*} {segments::integral $table i(vdd) 1e-6 4e-6}
}

# FIGURES OF PASSES

case segments.passes_join_in_both_orders {
    set first [segments::read_figures [case_file figures-first-pass.txt]]
    set second [segments::read_figures [case_file figures-second-pass.txt]]
    foreach {order passes} [list "first, second" [list $first $second] "second, first" [list $second $first]] {
        set joined [segments::combine_figures $passes]
        expect_equal [dict get $joined errors] 3.0 "errors, $order"
        expect_equal [dict get $joined access_ns] 43.25 "worst access, $order"
        expect_equal [dict get $joined flip_access_ns] 44.9 "worst flip access, $order"
        expect_equal [dict get $joined iterations] 121000.0 "iterations, $order"
        expect_equal [dict get $joined stopped_attempts] 3.0 "stopped attempts, $order"
        expect_equal [dict get $joined cycles_edge3] 3.0 "cycles at edge3, $order"
    }
    set joined [segments::combine_figures [list $first $second]]
    expect_equal [lmap name {flip1_access_ns flip2_access_ns flip3_access_ns flip4_access_ns} {dict get $joined $name}] \
        {40.1 38.0 44.9 39.0} "flip reads numbered on"
    set order {errors access_ns flip_access_ns timed_reads flip1_access_ns flip2_access_ns flip3_access_ns flip4_access_ns}
    lappend order cycles_edge5 cycles_edge3 stopped_attempts attempts iterations
    expect_equal [dict keys $joined] $order "cost figures last"
}

case segments.figure_with_no_rule_fails {
    set energy [segments::read_figures [case_file figures-energy.txt]]
    expect_error {*no rule joins the figure read_energy_fj*} {segments::combine_figures [list $energy $energy]}
}

case segments.bad_figure_files_fail {
    expect_error {*figures-garbled.txt: access_ns "4O.1" is not a number*} {segments::read_figures [case_file figures-garbled.txt]}
    expect_error {*figures-empty.txt holds no figures*} {segments::read_figures [case_file figures-empty.txt]}
    expect_error {*none.txt: no such figures file*} {segments::read_figures [file join [scratch] none.txt]}
}
