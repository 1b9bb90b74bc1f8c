source [measure_file header.tcl]

proc lines_matching {text pattern} {
    lsearch -all -inline -regexp -nocase [split $text \n] $pattern
}

set models /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models

# REWRITE

case header.slow_example {
    set before [read_text [case_file header-slow.spice]]
    set after [header::mismatch $before 42]
    set expected [list \
        "* slow" \
        ".lib $::models/cornerMOSlv.lib mos_ss_mismatch" \
        ".lib $::models/cornerMOShv.lib mos_ss_mismatch" \
        ".lib $::models/cornerRES.lib res_wcs_mismatch" \
        ".lib $::models/cornerCAP.lib cap_wcs_mismatch" \
        ".lib $::models/cornerHBT.lib hbt_wcs_mismatch" \
        ".lib $::models/cornerDIO.lib dio_ss" \
        ".include $::models/sg13g2_bondpad.lib" \
        ".option seed=42" \
        ".temp 0" \
        ".param vdd=0.55" \
        ""]
    expect_equal $after [join $expected \n] "rewritten header"
}

case header.two_seed_lines {
    set after [header::mismatch [read_text [case_file header-two-seeds.spice]] 7]
    expect_equal [lines_matching $after {seed}] [list ".option seed=7"] "seed lines"
    expect_equal [lsearch -exact [split $after \n] .option\ seed=7] 8 "position of the seed line"
}

case header.no_seed_line {
    set after [header::mismatch [read_text [case_file header-no-seed.spice]] 200]
    set lines [split $after \n]
    expect_equal [lines_matching $after {seed}] [list ".option seed=200"] "seed lines"
    expect_equal [lindex $lines [expr {[lsearch -exact $lines .option\ seed=200] + 1}]] ".temp 0" "line after the seed"

    set after [header::mismatch [join [lrange [split [read_text [case_file header-no-seed.spice]] \n] 0 7] \n] 5]
    expect_equal [lindex [split $after \n] end] ".option seed=5" "seed at the end without .temp"
}

case header.loose_spelling {
    set after [header::mismatch [read_text [case_file header-loose.spice]] 9]
    set lines [split $after \n]
    expect_equal [lindex $lines 1] ".LIB   \"$::models/cornerMOSlv.lib\"   mos_tt_mismatch  " "quoted upper-case line"
    expect_equal [lindex $lines 2] ".lib $::models/cornerMOShv.lib mos_tt_mismatch" "section already twinned"
    expect_equal [lindex $lines 3] ".Lib $::models/cornerRES.lib\tres_typ_mismatch" "tab-separated line"
    expect_equal [lindex $lines 6] ".lib $::models/cornerDIO.lib dio_tt" "diode section"
    expect_equal [lrange $lines 7 8] {{.option seed=9} {.option reltol=1e-4}} "seed and the options beside it"
}

# An idempotent rewrite lets a bench apply it to a header that already holds twins.
case header.rewrite_twice {
    set once [header::mismatch [read_text [case_file header-slow.spice]] 3]
    expect_equal [header::mismatch $once 3] $once "second rewrite"
}

# FAULTS

case header.missing_hbt_fails {
    expect_error {*cornerHBT.lib*} {header::mismatch [read_text [case_file header-no-hbt.spice]] 1}
}

case header.missing_everything_fails {
    set message [expect_error {*no .lib line*} {header::mismatch "* nothing\n.temp 0\n" 1}]
    foreach file {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib} {
        expect_true {[string match *$file* $message]} "message does not name $file"
    }
}

case header.bad_seed_fails {
    set text [read_text [case_file header-slow.spice]]
    expect_error {*seed "0"*} {header::mismatch $text 0}
    expect_error {*seed "x"*} {header::mismatch $text x}
    expect_error {*seed "-3"*} {header::mismatch $text -3}
    expect_error {*seed "1.5"*} {header::mismatch $text 1.5}
    expect_error {*seed ""*} {header::mismatch $text ""}
    expect_error {*seed "99999999999"*} {header::mismatch $text 99999999999}
}

case header.empty_fails {
    expect_error {*empty*} {header::mismatch "" 1}
    expect_error {*empty*} {header::mismatch "\n  \n" 1}
}
