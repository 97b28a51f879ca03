# Tests of the loop bench deck without its transient copy

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts loop_margins.tcl]

set env(SIGNOFF_HEADER) /nonexistent/header.spice
set env(SIGNOFF_NETLIST) /nonexistent/cells.spice
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_margins_test_[pid]]
file mkdir $scratch

proc deck_lines {template} {
    set path [file join $::scratch deck.sp]
    margins_deck $template $path
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

test int2_keeps_ac {the second integrator's AC runs stay} -body {
    llength [lsearch -all -regexp [deck_lines benches/int2_loop.sp] {^\s*ac dec }]
} -result 4

test int2_drops_tran {no tran line is left} -body {
    lsearch -regexp [deck_lines benches/int2_loop.sp] {^\s*tran }
} -result -1

test int2_keeps_endc {the control block still ends} -body {
    expr {".endc" in [deck_lines benches/int2_loop.sp]}
} -result 1

test int2_header_first {the corner's header and netlist follow the title} -body {
    lrange [deck_lines benches/int2_loop.sp] 1 2
} -result [list ".include /nonexistent/header.spice" ".include /nonexistent/cells.spice"]

test int1_same_form {the first integrator's bench has the same form} -body {
    list [lsearch -regexp [deck_lines benches/int1_loop.sp] {^\s*tran }] \
        [llength [lsearch -all -regexp [deck_lines benches/int1_loop.sp] {^\s*ac dec }]]
} -result {-1 4}

test no_transient {a deck without a transient copy is refused} -body {
    deck_lines tests/cases/loop_margins/no_transient.sp
} -returnCodes error -match glob -result "*no transient copy to leave out"

set failed [expr {$::tcltest::numTests(Failed) > 0}]
file delete -force $scratch
cleanupTests
exit $failed
