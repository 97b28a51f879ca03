# Phase margins of an integrator's loops, and its transient figures

source [file join [file dirname [info script]] measure.tcl]

# Each loop_MODE_PHASE_v.txt (voltage injection) and _i.txt (current
# injection) holds frequency, then v(x) and i(Vi) as real and imaginary parts.
proc loop_margin {directory mode phase} {
    set base [file join $directory loop_${mode}_${phase}]
    set voltage [measure::read_table ${base}_v.txt 5]
    set current [measure::read_table ${base}_i.txt 5]
    if {[llength $voltage] != [llength $current]} {
        error "$base: the two runs have different frequency points"
    }

    set freqs {}
    set gains {}
    foreach a $voltage b $current {
        if {[lindex $a 0] != [lindex $b 0]} {
            error "$base: the two runs have different frequency points"
        }
        lappend freqs [lindex $a 0]
        lappend gains [measure::tian_gain [lrange $a 1 2] [lrange $a 3 4] [lrange $b 1 2] [lrange $b 3 4]]
    }
    return [measure::phase_margin $freqs $gains]
}

# Summing-node excursion after reset: swing.txt holds time, v(sump),
# v(sumn), rst. Samples count from the first fall of rst.
proc summing_figures {directory vdd} {
    set rows [measure::read_table [file join $directory swing.txt] 4]
    set times [measure::column $rows 0]
    set releases [measure::crossings $times [measure::column $rows 3] [expr {$vdd / 2.0}] fall]
    if {[llength $releases] == 0} {
        error "rst never falls in swing.txt"
    }
    set release [lindex $releases 0]
    set nodes {}
    foreach row $rows {
        if {[lindex $row 0] > $release} {
            lappend nodes [lindex $row 1] [lindex $row 2]
        }
    }
    if {[llength $nodes] == 0} {
        error "swing.txt ends at the release of rst"
    }
    return [list summing_min_v [measure::minimum $nodes] summing_max_v [measure::maximum $nodes]]
}

# Second integrator coefficients: charge.txt holds time, clk, y1 (p - n),
# bit, y2 (p - n), rst. Each is read at the falling clk edges after rst
# falls, where y1, y2 and the bit that the next phase 2 applies are held.
proc coefficient_figures {directory vdd} {
    set rows [measure::read_table [file join $directory charge.txt] 6]
    set times [measure::column $rows 0]
    set threshold [expr {$vdd / 2.0}]
    set releases [measure::crossings $times [measure::column $rows 5] $threshold fall]
    if {[llength $releases] == 0} {
        error "rst never falls in charge.txt"
    }
    set y1 {}
    set sign {}
    set y2 {}
    foreach t [measure::crossings $times [measure::column $rows 1] $threshold fall] {
        if {$t < [lindex $releases 0]} {
            continue
        }
        lappend y1 [measure::value_at $times [measure::column $rows 2] $t]
        lappend sign [expr {[measure::value_at $times [measure::column $rows 3] $t] > $threshold ? 1 : -1}]
        lappend y2 [measure::value_at $times [measure::column $rows 4] $t]
    }
    lassign [measure::integrator_coefficients $y1 $sign $y2 $vdd] c2 d2
    return [list c2_measured $c2 d2_measured $d2 fitted_cycles [expr {[llength $y2] - 1}]]
}

proc loop_figures {directory extra vdd} {
    set figures {}
    foreach mode {diff cm} {
        set worst ""
        foreach phase {phase1 phase2} {
            lassign [loop_margin $directory $mode $phase] margin unity
            lappend figures ${mode}_${phase}_margin_deg $margin ${mode}_${phase}_unity_hz $unity
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
        lappend figures [dict get {diff phase_margin_deg cm cm_phase_margin_deg} $mode] $worst
    }
    switch -- $extra {
        summing { lappend figures {*}[summing_figures $directory $vdd] }
        coefficients { lappend figures {*}[coefficient_figures $directory $vdd] }
        none {}
        default { error "unknown transient figures: $extra" }
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach {name value} [loop_figures $env(SIGNOFF_DIR) [lindex $argv 0] $env(SIGNOFF_VDD)] {
        measure::figure $name $value
    }
}
