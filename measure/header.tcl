namespace eval ::header {
    namespace export mismatch
    variable twinned {cornerMOSlv.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib cornerHBT.lib}
}

# MISMATCH HEADER

# The DIO library has no _mismatch section, so its line is left alone. Options that
# share a line with the old seed are kept on a line of their own.
proc ::header::mismatch {text seed} {
    variable twinned

    if {[string trim $text] eq ""} {
        error "model header is empty"
    }
    if {![regexp {^[1-9][0-9]*$} $seed] || [string length $seed] > 10 || $seed > 2147483647} {
        error "seed \"$seed\" is not a positive integer (1 to 2147483647)"
    }

    set found [dict create]
    set lines {}
    set seedWritten 0
    foreach line [split $text \n] {

        # Model sections
        if {[regexp -nocase {^(\s*\.lib\s+)("[^"]*"|'[^']*'|\S+)(\s+)(\S+)(\s*)$} $line -> lead path gap section tail]} {
            set file [file tail [string trim $path {"'}]]
            set twin [lsearch -exact -nocase -inline $twinned $file]
            if {$twin ne ""} {
                dict set found $twin 1
                if {![string match -nocase *_mismatch $section]} {
                    append section _mismatch
                }
                set line "$lead$path$gap$section$tail"
            }
            lappend lines $line
            continue
        }

        # Seed lines
        if {[regexp -nocase {^\s*\.options?\s} $line] && [regexp -nocase {(^|\s)seed\s*=\s*\S+} $line]} {
            if {!$seedWritten} {
                lappend lines ".option seed=$seed"
                set seedWritten 1
            }
            set rest [string trim [regsub -nocase {^\s*\.options?\s+} [regsub -all -nocase {(^|\s)seed\s*=\s*\S+} $line " "] ""]]
            if {$rest ne ""} {
                lappend lines ".option $rest"
            }
            continue
        }

        lappend lines $line
    }

    set missing {}
    foreach file $twinned {
        if {![dict exists $found $file]} {
            lappend missing $file
        }
    }
    if {[llength $missing] > 0} {
        error "model header has no .lib line for [join $missing {, }], so its mismatch sections can't be set"
    }

    # Seed line where none was given
    if {!$seedWritten} {
        set index [lsearch -regexp -nocase $lines {^\s*\.temp\M}]
        if {$index < 0} {
            set index [llength $lines]
            if {[lindex $lines end] eq ""} {
                incr index -1
            }
        }
        set lines [linsert $lines $index ".option seed=$seed"]
    }
    return [join $lines \n]
}
