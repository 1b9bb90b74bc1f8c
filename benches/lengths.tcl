set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure ngspice.tcl]

proc fail {message} {
    puts stderr "lengths: $message"
    exit 1
}

# Off-current at fast and on-current at slow of single sg13_lv devices over
# length, for the length of each device of the cells. Run outside CI by
# make lengths.
set widths {0.15 0.3 0.5}
set lengths {0.13 0.15 0.18 0.22 0.26 0.35}
set conditions {
    fast ff 0.70 70
    slow ss 0.55 0
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/lengths.tcl FOLDER"
}
set folder [lindex $argv 0]
file mkdir $folder
cd $folder
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {[catch {ngspice::start_up $env(PDK_ROOT)} message]} {
    fail $message
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]

# DECK PER CONDITION
# Each device has its own ammeter. Off: gate at its source, drain at the
# other rail. On: gate and drain at the other rail.
set results [dict create]
foreach {corner process vdd temp} $conditions {
    set lines [list "* LUCEM device lengths, $corner" ".lib $models mos_$process" ".temp $temp" \
        "vhigh high 0 $vdd" "vlow low 0 0"]
    set probes {}
    set index 0
    foreach width $widths {
        foreach length $lengths {
            set area [format %.4gp [expr {$width * 0.34}]]
            set perimeter [format %.4gu [expr {2 * $width + 0.68}]]
            set size "w=${width}u l=${length}u as=$area ad=$area ps=$perimeter pd=$perimeter"
            lappend lines \
                "vnoff$index high dnoff$index 0" "xnoff$index dnoff$index low low low sg13_lv_nmos $size" \
                "vnon$index high dnon$index 0" "xnon$index dnon$index high low low sg13_lv_nmos $size" \
                "vpoff$index dpoff$index low 0" "xpoff$index dpoff$index high high high sg13_lv_pmos $size" \
                "vpon$index dpon$index low 0" "xpon$index dpon$index low high high sg13_lv_pmos $size"
            lappend probes $index $width $length
            incr index
        }
    }
    lappend lines ".control" "op"
    foreach {index width length} $probes {
        lappend lines "echo device $width $length \$&i(vnoff$index) \$&i(vnon$index) \$&i(vpoff$index) \$&i(vpon$index)"
    }
    lappend lines ".endc" ".end"
    set handle [open $corner.sp w]
    puts $handle [join $lines \n]
    close $handle

    if {[catch {exec -ignorestderr -- ngspice -b $corner.sp 2>@1} text]} {
        fail "ngspice failed at $corner: $text"
    }
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^device (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> width length noff non poff pon]} {
            dict set results $corner $width $length [list $noff $non $poff $pon]
            incr count
        }
    }
    if {$count != [llength $probes] / 3} {
        fail "$corner: $count device lines for [expr {[llength $probes] / 3}] devices"
    }
}

# TABLE
puts [format "%-6s %-7s %-14s %-14s %-14s %-14s" width length "NMOS off nA" "NMOS on uA" "PMOS off nA" "PMOS on uA"]
puts [format "%-6s %-7s %-14s %-14s %-14s %-14s" um um fast slow fast slow]
foreach width $widths {
    foreach length $lengths {
        lassign [dict get $results fast $width $length] noff - poff -
        lassign [dict get $results slow $width $length] - non - pon
        puts [format "%-6s %-7s %-14.3f %-14.3f %-14.3f %-14.3f" $width $length \
            [expr {$noff * 1e9}] [expr {$non * 1e6}] [expr {$poff * 1e9}] [expr {$pon * 1e6}]]
    }
}
