# Tests of the decimator bench script

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts decimator_bench.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] decimator_test_[pid]]
file mkdir $scratch

set mismatches $decimator::mismatches

# Log reading

test log-1 {figures and mismatch lines of a known log} -body {
    decimator::read_log [file join $cases decimator_good run.log] {failures words_compared} $mismatches
} -result {{failures 2 words_compared 509} {{word 17: data 4000001, reference 4000000} {word 230: valid 0 after bit 118271}}}

test log-2 {a missing log fails} -body {
    decimator::read_log [file join $cases decimator_none run.log] {failures words_compared} $mismatches
} -returnCodes error -match glob -result {missing log*}

test log-3 {a garbled count fails} -body {
    decimator::read_log [file join $cases decimator_garbled run.log] {failures words_compared} $mismatches
} -returnCodes error -match glob -result {*line 2: not read: words_compared = 5O9}

test log-4 {a log without its words_compared line fails} -body {
    decimator::read_log [file join $cases decimator_short run.log] {failures words_compared} $mismatches
} -returnCodes error -match glob -result {*no words_compared line}

test log-5 {a repeated figure fails} -body {
    decimator::read_log [file join $cases decimator_repeated run.log] {failures words_compared} $mismatches
} -returnCodes error -match glob -result {*line 3: failures repeated}

test log-6 {mismatch lines fail where no notes are expected} -body {
    decimator::read_log [file join $cases decimator_good run.log] {failures words_compared}
} -returnCodes error -match glob -result {*line 1: not read: word 17*}

test log-7 {a figure under another name fails} -body {
    decimator::read_log [file join $cases decimator_good run.log] {unknown_outputs} $mismatches
} -returnCodes error -match glob -result {*line 3: not read: failures = 2}

# Icarus runs

test run-1 {a clean testbench is compiled, run and read} -body {
    set log [decimator::simulate [file join $scratch clean] decimator_clean \
                 [list [file join $cases decimator_clean.sv]]]
    lindex [decimator::read_log $log {unknown_outputs}] 0
} -result {unknown_outputs 3}

test run-2 {a missing compiler fails} -body {
    set decimator::compiler no_such_iverilog
    decimator::simulate [file join $scratch missing] decimator_clean \
        [list [file join $cases decimator_clean.sv]]
} -cleanup {
    set decimator::compiler iverilog
} -returnCodes error -match glob -result {*no_such_iverilog not found}

test run-3 {a syntax error fails} -body {
    decimator::simulate [file join $scratch syntax] decimator_syntax_error \
        [list [file join $cases decimator_syntax_error.sv]]
} -returnCodes error -match glob -result {*compile failed*}

test run-4 {a compiler warning fails} -body {
    decimator::simulate [file join $scratch warning] decimator_warning \
        [list [file join $cases decimator_warning.sv]]
} -returnCodes error -match glob -result {*compiler messages*}

test run-5 {a testbench that stops on fatal fails, though it printed a figure} -body {
    decimator::simulate [file join $scratch fatal] decimator_fatal \
        [list [file join $cases decimator_fatal.sv]]
} -returnCodes error -match glob -result {*simulation failed*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
file delete -force $scratch
cleanupTests
exit $failed
