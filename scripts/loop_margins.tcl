# An integrator's loop margins from its loop bench, without the transient copy

source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] loop_figures.tcl]

# The bench's control block ends with the transient copy, from the comment
# that says the loop copy goes dark up to .endc. Only the AC runs are kept.
proc margins_deck {template path} {
    set handle [open [file join $model_blocks::root $template] r]
    set lines [split [read $handle] \n]
    close $handle
    set deck [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    set cutting 0
    set cut 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\* The loop copy goes dark for the transient} $line]} {
            set cutting 1
            set cut 1
        } elseif {$line eq ".endc"} {
            set cutting 0
        }
        if {!$cutting} {
            lappend deck $line
        }
    }
    if {!$cut} {
        error "$template: no transient copy to leave out"
    }
    model_blocks::write_lines $path $deck
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder $env(SIGNOFF_DIR)
    set template [lindex $argv 0]
    margins_deck $template [file join $folder margins.sp]
    model_blocks::finish [model_blocks::start $folder margins.sp] [file rootname [file tail $template]]
    measure::log_text $folder
    foreach {name value} [loop_figures $folder none $env(SIGNOFF_VDD)] {
        measure::figure $name $value
    }
    measure::figure cpu_seconds [measure::cpu_seconds $folder]
}
