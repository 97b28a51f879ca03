# Ones fraction, analog power, latch flips and OTA1 output common mode of a modulator transient

source [file join [file dirname [info script]] measure.tcl]

# The comparator must decide within 200 ns of phi1, which follows clk by the
# clock generator's delay (under 20 ns at every corner).
set decision_window 300e-9

# Columns of modulator.txt: time, clk, rst, bit, supply source voltage,
# supply source current, y1p, y1n.
proc modulator_figures {directory {cycles 128} {window {}}} {
    if {$window eq ""} {
        set window $::decision_window
    }
    set rows [measure::read_table [file join $directory modulator.txt] 8]
    set times [measure::column $rows 0]
    set clk [measure::column $rows 1]
    set bit [measure::column $rows 3]
    set supply [measure::column $rows 4]
    set threshold [expr {[lindex $supply end] / 2.0}]

    lassign [measure::ones_fraction $times $clk [measure::column $rows 2] $bit $threshold $cycles] \
        fraction first last
    set power [measure::supply_power $times $supply [measure::column $rows 5] $first $last]
    set flips [measure::latch_flips $times $clk $bit $threshold $first $window]
    lassign [measure::common_mode_range $times [measure::column $rows 6] [measure::column $rows 7] \
        $first $last] low high
    return [list ones_fraction $fraction analog_power_uw [expr {$power * 1e6}] latch_flips $flips \
        ota1_cm_min_v $low ota1_cm_max_v $high \
        counted_from_us [expr {$first * 1e6}] counted_to_us [expr {$last * 1e6}]]
}
