# Tests of the report parsing in the decimator flow script

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts decimator_flow.tcl]

proc case {folder name} {
    file join $::cases $folder $name
}

# The routing reports of flow_good are the first three entries of a one-pass
# detailed route of this design, and two nets of check_antennas on it with
# the Metal2 gate ratio lowered to 20. Its log says 3 and then 2 nets, after
# earlier counts of 513, 180 and 7, so taking the first line or the pin
# count gives a different answer.

# Routing DRC

test drc-1 {three listed violations agree with the log's last count} -body {
    decimator_flow::drc_count [case flow_good 5_route_drc.rpt] [case flow_good 5_2_route.log]
} -result 3

test drc-2 {a clean route gives an empty report and zero} -body {
    decimator_flow::drc_count [case flow_clean 5_route_drc.rpt] [case flow_clean 5_2_route.log]
} -result 0

test drc-3 {a missing report fails} -body {
    decimator_flow::drc_count [case flow_good no_such.rpt] [case flow_good 5_2_route.log]
} -returnCodes error -match glob -result {missing routing DRC report*}

test drc-4 {a missing log fails} -body {
    decimator_flow::drc_count [case flow_good 5_route_drc.rpt] [case flow_good no_such.log]
} -returnCodes error -match glob -result {missing routing log*}

test drc-5 {a garbled last count fails, not the count before it} -body {
    decimator_flow::drc_count [case flow_garbled 5_route_drc.rpt] [case flow_garbled 5_2_route.log]
} -returnCodes error -match glob -result {unparsed routing violation count line*3l.}

test drc-6 {an empty report against a log with violations fails} -body {
    decimator_flow::drc_count [case flow_clean 5_route_drc.rpt] [case flow_good 5_2_route.log]
} -returnCodes error -match glob -result {*lists 0 violations, the routing log 3}

test drc-7 {a log with no router count fails} -body {
    decimator_flow::drc_count [case flow_clean 5_route_drc.rpt] [file join $cases empty.txt]
} -returnCodes error -match glob -result {no routing violation count*}

# Antennas

test antenna-1 {two listed nets agree with the log's last net count} -body {
    decimator_flow::antenna_count [case flow_good drt_antennas.log] [case flow_good 5_2_route.log]
} -result 2

test antenna-2 {a clean route gives zero} -body {
    decimator_flow::antenna_count [case flow_clean drt_antennas.log] [case flow_clean 5_2_route.log]
} -result 0

test antenna-3 {a missing report fails} -body {
    decimator_flow::antenna_count [case flow_clean no_such.log] [case flow_clean 5_2_route.log]
} -returnCodes error -match glob -result {missing antenna report*}

test antenna-4 {a garbled net count fails} -body {
    decimator_flow::antenna_count [case flow_garbled drt_antennas.log] [case flow_garbled 5_2_route.log]
} -returnCodes error -match glob -result {unparsed antenna net count line*two net violations.}

test antenna-5 {listed nets against a clean log fail} -body {
    decimator_flow::antenna_count [case flow_good drt_antennas.log] [case flow_clean 5_2_route.log]
} -returnCodes error -match glob -result {*lists 2 nets, the routing log 0}

# Timing run output

set timing_text {[INFO ORD-0030] Using 1 thread(s).
setup_ns = 3328.0099
hold_ns = 0.3630
cells = 1972
area_um2 = 29413.2}

test timing-1 {each figure is read under its own name} -body {
    set figures [decimator_flow::timing_figures $timing_text {setup_ns hold_ns cells area_um2}]
    list [dict get $figures setup_ns] [dict get $figures hold_ns] [dict get $figures cells]
} -result {3328.0099 0.3630 1972}

test timing-2 {a missing figure fails} -body {
    decimator_flow::timing_figures [string map {"hold_ns = 0.3630\n" ""} $timing_text] {setup_ns hold_ns}
} -returnCodes error -result {timing run gives no hold_ns}

test timing-3 {an unconstrained design's infinite slack fails} -body {
    decimator_flow::timing_figures [string map {3328.0099 1e+30} $timing_text] {setup_ns hold_ns}
} -returnCodes error -result {timing run gives setup_ns = 1e+30}

test timing-4 {a word for a slack fails} -body {
    decimator_flow::timing_figures [string map {0.3630 INF} $timing_text] {setup_ns hold_ns}
} -returnCodes error -result {timing run gives hold_ns = INF}

test timing-5 {a figure given twice fails} -body {
    decimator_flow::timing_figures "$timing_text\nhold_ns = 0.5" {setup_ns hold_ns}
} -returnCodes error -result {timing run gives hold_ns twice}

test timing-6 {a negative hold slack is the corner's slack, sign kept} -body {
    set figures [decimator_flow::timing_figures [string map {0.3630 -0.0420} $timing_text] {setup_ns hold_ns}]
    decimator_flow::corner_slack $figures
} -result -0.042

test timing-7 {a setup slack below the hold slack is the corner's slack} -body {
    decimator_flow::corner_slack {setup_ns 0.25 hold_ns 0.5}
} -result 0.25

test timing-8 {an empty timing run fails} -body {
    decimator_flow::timing_figures "" {setup_ns hold_ns}
} -returnCodes error -result {timing run gives no setup_ns}

# Run time

test time-1 {wall time, and CPU as user plus system} -body {
    decimator_flow::run_time [file join $cases flow_time_good.txt]
} -result {246.09 373.02}

test time-2 {a line without the system time fails} -body {
    decimator_flow::run_time [file join $cases flow_time_short.txt]
} -returnCodes error -match glob -result {*unread time line}

test time-3 {a missing time file fails} -body {
    decimator_flow::run_time [file join $cases no_such_time.txt]
} -returnCodes error -match glob -result {missing run time*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
