# Leakage ratio of the first integrator's sampling plates

source [file join [file dirname [info script]] measure.tcl]

# Columns of leak.txt: time, then the currents of the sources holding the
# plates of sc1 (p, n) and sc1_bare (p, n), over exactly one hold phase.
proc leak_figures {directory} {
    set rows [measure::read_table [file join $directory leak.txt] 5]
    lassign [measure::leak_ratio [measure::column $rows 0] \
        [measure::column $rows 3] [measure::column $rows 4] \
        [measure::column $rows 1] [measure::column $rows 2]] ratio bare full
    set hold [expr {[lindex $rows end 0] - [lindex $rows 0 0]}]
    return [list leak_ratio $ratio charge_bare_fc [expr {$bare * 1e15}] \
        charge_dummies_fc [expr {$full * 1e15}] hold_us [expr {$hold * 1e6}]]
}

# A note when the operating point came from ngspice's transient fallback,
# whose end state is no DC solution, so that the twin figures are not settled
proc leak_note {directory} {
    if {[measure::op_fallback [measure::log_text $directory]]} {
        return "note: the operating point did not converge and ngspice fell back to a transient one, so the twin nodes start unsettled at this corner"
    }
    return ""
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach {name value} [leak_figures $env(SIGNOFF_DIR)] {
        measure::figure $name $value
    }
    set note [leak_note $env(SIGNOFF_DIR)]
    if {$note ne ""} {
        puts $note
    }
}
