# ngspice start-up in the current folder: the kit's .spiceinit with one
# thread a run, and the kit named for its model paths

namespace eval ::ngspice {
    namespace export start_up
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
