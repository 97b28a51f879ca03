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

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach {name value} [leak_figures $env(SIGNOFF_DIR)] {
        measure::figure $name $value
    }
}
