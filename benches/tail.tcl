set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure lognormal.tcl]
source [file join $root measure header.tcl]
source [file join $root measure ngspice.tcl]
source [file join $root measure segments.tcl]

proc fail {message} {
    puts stderr "tail: $message"
    exit 1
}

# OPTIONS
set seeds 200
foreach {option value} $argv {
    switch -- $option {
        --seeds {
            if {![regexp {^[1-9][0-9]*$} $value]} {
                fail "--seeds needs a positive whole number, got \"$value\""
            }
            set seeds $value
        }
        default {
            fail "unknown argument \"$option\" (usage: tclsh benches/tail.tcl ?--seeds N?)"
        }
    }
}

# ENVIRONMENT
if {[catch {ngspice::environment} vdd]} {
    fail $vdd
}
set netlist [file normalize $env(SIGNOFF_NETLIST)]
foreach path [list $env(SIGNOFF_HEADER) $netlist] {
    if {![file readable $path]} {
        fail "can't read $path"
    }
}
if {[catch {cli::read_text $env(SIGNOFF_HEADER) header} header]} {
    fail $header
}
if {[catch {cli::read_text $netlist netlist} text]} {
    fail $text
}
segments::name_storage $text

# NGSPICE START-UP
set folder $env(SIGNOFF_DIR)
if {[catch {ngspice::enter $folder $env(PDK_ROOT)} message]} {
    fail $message
}

# TIMING
set rise_ns 50
set edge_ns 20
set hold_ns 1000
set fall_ns [expr {$rise_ns + $hold_ns}]
set stop_ns [expr {$fall_ns + $hold_ns}]

# DECK
proc rail {high} {
    return [expr {$high ? "VDD" : "VSS"}]
}

set half [expr {$vdd / 2.0}]
set lines [list \
    "* LUCEM tail: level-1 select edge to column output, words 14 and 15" \
    ".include tail_header.spice" \
    ".include $netlist" \
    "" \
    "* SUPPLIES" \
    "vdd VDD 0 $vdd" \
    "vss VSS 0 0" \
    "" \
    "* ADDRESS BIT" \
    "va a0 0 PWL(0 0 ${rise_ns}n 0 [expr {$rise_ns + $edge_ns}]n $vdd ${fall_ns}n $vdd [expr {$fall_ns + $edge_ns}]n 0)" \
    "xa0b a0b a0 VDD VSS sg13g2_inv_1" \
    "xaddr0 addr0 a0b VDD VSS sg13g2_inv_2" \
    "" \
    "* LEVEL 1 SELECT OF MUX 7" \
    "xlat1_7 addr0 VDD VSS q1_7 qb1_7 VDD VSS lucem_latch" \
    "xdrv1_7 qb1_7 S1_7 VDD VSS lucem_inv_x4" \
    "xdrvb1_7 q1_7 S1B_7 VDD VSS lucem_inv_x4" \
    "cs1_7 S1_7 VSS 26f" \
    "csb1_7 S1B_7 VSS 26f" \
    "" \
    "* MUX 7 OF THE OTHER 15 COLUMNS"]
for {set index 1} {$index <= 15} {incr index} {
    lappend lines "xload$index VSS VDD S1_7 S1B_7 yload$index VDD VSS lucem_mux2"
}

# Only S1_7 and S1B_7 move; every other select holds the path of words 14 and 15.
set ports [list VSS]
for {set word 0} {$word < 16} {incr word} {
    lappend ports VSS
}
for {set word 0} {$word < 16} {incr word} {
    lappend ports VDD
}
for {set mux 0} {$mux < 7} {incr mux} {
    lappend ports VSS
}
lappend ports S1_7
for {set mux 0} {$mux < 7} {incr mux} {
    lappend ports VDD
}
lappend ports S1B_7
foreach {count on} {4 3 2 1 1 0} {
    for {set mux 0} {$mux < $count} {incr mux} {
        lappend ports [rail [expr {$mux == $on}]]
    }
    for {set mux 0} {$mux < $count} {incr mux} {
        lappend ports [rail [expr {$mux != $on}]]
    }
}
lappend ports Y VDD VSS

lappend lines "" "* COLUMN AND OUTPUT BUFFER INPUT" \
    "xcolumn [join $ports]" \
    "+ lucem_column" \
    "xout Y yb VDD VSS lucem_inv"

# Word 14 holds 0 and word 15 holds 1, so Y follows S1_7.
set presets [list "v(q1_7)=0" "v(qb1_7)=$vdd"]
for {set word 0} {$word < 16} {incr word} {
    lappend presets "v([segments::storage_node xcolumn $word])=[expr {$word % 2 ? $vdd : 0}]"
}
lappend lines "" "* PRESET" ".ic [join $presets]"

# chgtol 1e-15 over the configuration's 1e-16: delays within 0.2% of a
# 0.1 ns step bound, at 40% fewer iterations. Trapezoidal integration:
# delays within 0.3% of gear, at 18% fewer iterations (doc/failures.rst)
lappend lines "" "* ANALYSIS" \
    ".option acct chgtol=1e-15 method=trap" \
    ".save v(S1_7) v(Y)" \
    ".tran 50n ${stop_ns}n" \
    ".meas tran rise_delay trig v(S1_7) val=$half rise=1 targ v(Y) val=$half rise=1" \
    ".meas tran fall_delay trig v(S1_7) val=$half fall=1 targ v(Y) val=$half fall=1" \
    ".meas tran y_start find v(Y) at=${rise_ns}n" \
    ".meas tran y_high find v(Y) at=${fall_ns}n" \
    ".meas tran y_end find v(Y) at=${stop_ns}n" \
    ".end"

cli::write_text tail.sp [join $lines \n]

# RUNS
proc measure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        return ""
    }
    return $value
}

set delays(rise) {}
set delays(fall) {}
set iterations 0
set started [clock milliseconds]
for {set seed 1} {$seed <= $seeds} {incr seed} {
    if {[catch {header::mismatch $header $seed} text]} {
        fail "header: $text"
    }
    cli::write_text tail_header.spice $text

    set log [format tail_%03d.log $seed]
    set where "seed $seed ([file join $folder $log])"
    set failed [catch {exec -ignorestderr -- ngspice -b tail.sp -o $log > tail_ngspice.out} message]
    if {[catch {cli::read_text $log log} text]} {
        fail "ngspice left no log at $where: $message"
    }

    if {[regexp -nocase -line {^.*(error|non-existent|too small|aborted).*$} $text line]} {
        fail "ngspice reported \"[string trim $line]\" at $where"
    }
    if {$failed} {
        fail "ngspice failed at $where: $message"
    }
    foreach polarity {rise fall} {
        set delay [measure $text ${polarity}_delay]
        if {$delay eq ""} {
            fail "no $polarity delay at $where"
        }
        if {$delay <= 0} {
            fail "$polarity delay $delay s is not positive at $where"
        }
        lappend delays($polarity) [expr {$delay * 1e9}]
    }

    # Each edge must start from a settled Y, or the next delay is timed from a moving output.
    foreach {name high} {y_start 0 y_high 1 y_end 0} {
        set level [measure $text $name]
        if {$level eq ""} {
            fail "no $name level at $where"
        }
        if {$high ? $level < 0.9 * $vdd : $level > 0.1 * $vdd} {
            fail "Y is at $level V for $name, not settled within 10% of its rail, at $where"
        }
    }

    if {![regexp -line {^Transient iterations\s*=\s*(\d+)} $text -> count]} {
        fail "no transient iteration count at $where"
    }
    incr iterations $count
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

# FIT
set worst_tail 0.0
set worst_gap 0.0
foreach polarity {rise fall} {
    set count [llength $delays($polarity)]
    if {$count != $seeds} {
        fail "$count $polarity delays for $seeds seeds"
    }
    if {[catch {
        set fit($polarity) [lognormal::fit $delays($polarity)]
        set gap [lognormal::quantile_gap $delays($polarity) $fit($polarity)]
        set tail [lognormal::at_sigma $fit($polarity) 5]
    } message]} {
        fail "$polarity fit: $message"
    }
    set worst_tail [expr {max($worst_tail, $tail)}]
    set worst_gap [expr {max($worst_gap, $gap)}]
}

# FIGURES
puts [format "access_5sigma_ns = %.3f" $worst_tail]
puts [format "fit_gap_sigma = %.4f" $worst_gap]
foreach polarity {rise fall} {
    puts [format "median_%s_ns = %.3f" $polarity [dict get $fit($polarity) median]]
    puts [format "sigma_%s = %.4f" $polarity [dict get $fit($polarity) sigma]]
}
puts "iterations = $iterations"
puts stderr [format "tail: %d seeds in %.1f s, %.2f s a seed" $seeds $seconds [expr {$seconds / $seeds}]]
