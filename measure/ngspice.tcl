# ngspice start-up in the current folder: the kit's .spiceinit with one
# thread a run, and the kit named for its model paths

namespace eval ::ngspice {
    namespace export environment enter start_up
}

# The supply of a command bench, once the variables that signoff sets for it
# are checked
proc ::ngspice::environment {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD \"$vdd\" is not a positive voltage"
    }
    return $vdd
}

# Into the run folder, started up there
proc ::ngspice::enter {folder pdkRoot} {
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    cd $folder
    start_up $pdkRoot
}

proc ::ngspice::start_up {pdkRoot} {
    set init [file join $pdkRoot ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "can't read the kit's ngspice start-up file $init"
    }
    file copy -force $init .spiceinit
    set handle [open .spiceinit a]
    puts $handle "set num_threads=1"
    close $handle
    set ::env(PDK) ihp-sg13g2
}
