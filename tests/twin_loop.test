# Tests of the leakage twin loop bench's netlist cut and figures

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts twin_loop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# the device line of the cut text whose first field is name
proc device_line {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] twin_loop_test_[pid]]
file mkdir $scratch

proc fresh_directory {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Netlist cut

test cut-1 {each OTA input beside a twin node gets its own gate node, in the schematic} -body {
    set text [twin_loop::cut [read_case twin_sc1_schematic.spice]]
    list [lindex [device_line $text xtwin_down_in_twin_p] 2] \
        [lindex [device_line $text xtwin_up_in_twin_p] 2] \
        [lindex [device_line $text xtwin_down_in_twin_n] 2] \
        [lindex [device_line $text xtwin_up_in_twin_n] 2]
} -result {twin_sense_down_p twin_sense_up_p twin_sense_down_n twin_sense_up_n}

test cut-2 {the other devices on a twin node keep it} -body {
    set text [twin_loop::cut [read_case twin_sc1_schematic.spice]]
    list [lindex [device_line $text xdac_down_dummy_p] 1] \
        [lindex [device_line $text xtwin_down_in_ref_p] 2] \
        [lindex [device_line $text xtwin_down_cap_p] 1]
} -result {twin_down_p twin_ref_p twin_down_p}

test cut-3 {only the sc1 subcircuit is cut} -body {
    lindex [device_line [twin_loop::cut [read_case twin_sc1_schematic.spice]] xcopy] 2
} -result twin_down_p

test cut-4 {an extracted netlist with source and drain in either order is cut} -body {
    set text [twin_loop::cut [read_case twin_sc1_extracted.spice]]
    list [lindex [device_line $text X1] 2] [lindex [device_line $text X2] 2] \
        [lindex [device_line $text X3] 2] [lindex [device_line $text X4] 2] \
        [lindex [device_line $text X5] 3]
} -result {twin_sense_down_p twin_sense_up_p twin_sense_down_n twin_sense_up_n twin_up_n}

test cut-5 {a netlist without one of the four inputs fails} -body {
    twin_loop::cut [read_case twin_sc1_missing.spice]
} -returnCodes error -result {sc1 has no OTA input beside the twin node of up_n}

test cut-6 {a netlist without sc1 fails} -body {
    twin_loop::cut ".subckt ota1 a b\n.ends\n"
} -returnCodes error -match glob -result {sc1 has no OTA input*}

# Deck log

test tails-1 {tail voltages from the log} -body {
    twin_loop::tails [read_case twin_log_good/run.log]
} -result {tail_down_p_v 0.85809 tail_up_p_v 1.2297e-01 tail_down_n_v 0.285920 tail_up_n_v 0.68275 twin_supply_ua 0.1523}

test tails-2 {a log without one tail voltage fails} -body {
    twin_loop::tails [read_case twin_log_short/run.log]
} -returnCodes error -result {run.log has no tail_up_p_v}

test settled-1 {an operating point from the transient fallback fails} -body {
    twin_loop::settled [read_case leak_fallback/run.log]
} -returnCodes error -match glob -result {the operating point did not converge*}

test settled-2 {a settled operating point passes} -body {
    string length [twin_loop::settled [read_case leak_settled/run.log]]
} -result [string length [read_case leak_settled/run.log]]

# Margins

# Return ratio a0 / ((1 + jf/p1)(1 + jf/p2)) from 1 uHz to 100 MHz, 20 points a decade
proc write_two_pole {directory follower a0 p1 p2} {
    set handle [open [file join $directory loop_$follower.txt] w]
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {1e-6 * pow(10, $k / 20.0)}]
        set d [measure::complex_multiply [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
        lassign [measure::complex_divide [list $a0 0.0] $d] re im
        puts $handle [format "%.12e %.12e %.12e" $f $re $im]
    }
    close $handle
}

# independent: the margin of the same loop by bisection on |T| = 1
proc two_pole_margin {a0 p1 p2} {
    set low 1e-6
    set high 1e8
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / (hypot(1, $f / $p1) * hypot(1, $f / $p2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}]
}

proc write_four {directory loops} {
    foreach follower {down_p up_p down_n up_n} loop $loops {
        write_two_pole $directory $follower {*}$loop
    }
}

test margins-1 {the lowest margin of the four, worst first} -body {
    set directory [fresh_directory margins1]
    write_four $directory {{500.0 1e3 1e5} {500.0 1e3 1e7} {500.0 1e3 1e6} {500.0 1e3 1e7}}
    lassign [twin_loop::margins $directory] figures idle
    list [near [dict get $figures phase_margin_deg] [two_pole_margin 500.0 1e3 1e5] 0.5] \
        [near [dict get $figures margin_up_p_deg] [two_pole_margin 500.0 1e3 1e7] 0.5] \
        [near [dict get $figures dc_gain_down_n_db] [expr {20 * log10(500.0)}] 0.01] \
        [dict get $figures followers_without_crossover] $idle
} -result {1 1 1 0 {}}

test margins-2 {the lowest margin of the four, worst last} -body {
    set directory [fresh_directory margins2]
    write_four $directory {{500.0 1e3 1e7} {500.0 1e3 1e6} {500.0 1e3 1e7} {500.0 1e3 1e5}}
    lassign [twin_loop::margins $directory] figures idle
    near [dict get $figures phase_margin_deg] [dict get $figures margin_up_n_deg] 1e-9
} -result 1

test margins-3 {a follower whose loop gain stays below one is named and left out} -body {
    set directory [fresh_directory margins3]
    write_four $directory {{500.0 1e3 1e7} {0.3 1e3 1e5} {500.0 1e3 1e6} {500.0 1e3 1e7}}
    lassign [twin_loop::margins $directory] figures idle
    list [near [dict get $figures phase_margin_deg] [two_pole_margin 500.0 1e3 1e6] 0.5] \
        [dict exists $figures margin_up_p_deg] [dict get $figures followers_without_crossover] $idle
} -result {1 0 1 up_p}

test margins-4 {no follower crossing unity fails} -body {
    set directory [fresh_directory margins4]
    write_four $directory {{0.5 1e3 1e7} {0.3 1e3 1e5} {0.9 1e3 1e6} {0.2 1e3 1e7}}
    twin_loop::margins $directory
} -returnCodes error -result {no twin follower loop crosses unity gain}

test margins-5 {a missing loop file fails} -body {
    set directory [fresh_directory margins5]
    write_two_pole $directory down_p 500.0 1e3 1e6
    twin_loop::margins $directory
} -returnCodes error -match glob -result {missing table*loop_up_p.txt}

test margins-6 {a garbled loop file fails} -body {
    twin_loop::margins [file join $cases twin_loop_garbled]
} -returnCodes error -match glob -result {*not a number*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
file delete -force $scratch
cleanupTests
exit $failed
