# Ones fraction and analog power of the modulator transient

source [file join [file dirname [info script]] measure.tcl]

# Columns of modulator.txt: time, clk, rst, bit, supply source voltage,
# supply source current.
proc modulator_figures {directory {cycles 128}} {
    set rows [measure::read_table [file join $directory modulator.txt] 6]
    set times [measure::column $rows 0]
    set supply [measure::column $rows 4]
    set threshold [expr {[lindex $supply end] / 2.0}]

    lassign [measure::ones_fraction $times [measure::column $rows 1] [measure::column $rows 2] \
        [measure::column $rows 3] $threshold $cycles] fraction first last
    set power [measure::supply_power $times $supply [measure::column $rows 5] $first $last]
    return [list ones_fraction $fraction analog_power_uw [expr {$power * 1e6}] \
        counted_from_us [expr {$first * 1e6}] counted_to_us [expr {$last * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    foreach {name value} [modulator_figures $env(SIGNOFF_DIR)] {
        measure::figure $name $value
    }
}
