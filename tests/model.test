# Tests of the model's block figures and runs

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts model_blocks.tcl]
source [file join $scripts model_run.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $scratch

# A linear OTA of gain 1000 in a sweep table: columns unit, out1, sum1,
# out2, sum2, cm1, cm2, gate1, inputs rising so the outputs fall.
proc gain_table {folder gain1 gain2 {bend 0}} {
    file mkdir [file join $folder static]
    set handle [open [file join $folder static gain.txt] w]
    for {set k -100} {$k <= 100} {incr k} {
        set s [expr {1e-5 * $k}]
        set out1 [expr {-$gain1 * $s}]
        if {$bend && $k == 3} {
            set out1 [expr {-$gain1 * 1e-5}]
        }
        puts $handle [format "%.9e %.9e %.9e %.9e %.9e 0 0 0" $s $out1 $s [expr {-$gain2 * $s}] $s]
    }
    close $handle
}

# Summing-node tables

test summing-linear {a linear OTA gives error -y/A at each row} -body {
    set folder [file join $scratch linear]
    gain_table $folder 1000.0 700.0
    lassign [model_blocks::summing_tables $folder 1.2] first second
    list [llength $first] [near [model_blocks::lookup $first 0.25] -2.5e-4 1e-9] \
        [near [model_blocks::lookup $second -0.5] [expr {0.5 / 700.0}] 1e-9]
} -result {82 1 1}

test summing-not-monotonic {an output that turns back fails} -body {
    set folder [file join $scratch bent]
    gain_table $folder 1000.0 700.0 1
    model_blocks::summing_tables $folder 1.2
} -returnCodes error -match glob -result {*not monotonic*}

test summing-short-span {an OTA that cannot reach 0.5 FS fails} -body {
    set folder [file join $scratch short]
    gain_table $folder 400.0 700.0
    model_blocks::summing_tables $folder 1.2
} -returnCodes error -match glob -result {*not +-0.5*}

test summing-missing {a missing sweep fails} -body {
    model_blocks::summing_tables [file join $scratch nowhere] 1.2
} -returnCodes error -match glob -result {missing table*}

# Leakage of the operating states

test leakage-known {charge per period and its sign} -body {
    set figures [model_blocks::leakage [file join $cases model_leak_good] 1.0]
    # y1 = 0.5: (3 + (2 + 8)/2) pA over half a period; y1 = 0: (1 + 3) pA
    set half [expr {1.0 / 150e3 / 2.0}]
    set charge [expr {8e-12 * $half}]
    set leak1 [expr {-(8e-12 - 4e-12) * $half / 10e-12 / 0.5}]
    list [near [dict get $figures leak_charge_fc] [expr {1e15 * $charge}] 1e-9] \
        [near [dict get $figures leak1] $leak1 1e-12] \
        [near [dict get $figures leak_sample_uv] -3.0 1e-9]
} -result {1 1 1}

test leakage-garbled {an unread line fails} -body {
    model_blocks::leakage [file join $cases model_leak_garbled] 1.0
} -returnCodes error -match glob -result {*unread line*}

test leakage-missing {a missing file fails} -body {
    model_blocks::leakage [file join $scratch nowhere] 1.0
} -returnCodes error -match glob -result {missing*}

test logs-error {an ngspice error in a block run fails its figures} -body {
    model_blocks::check_logs [file join $cases model_log_error]
} -returnCodes error -match glob -result {*static/run.log: ngspice reports*}

test logs-missing {a block run without a log fails} -body {
    model_blocks::check_logs [file join $scratch nowhere]
} -returnCodes error -match glob -result {*run.log missing}

# Fits

test fit-exact {known coefficients come back, in both orders of size} -body {
    set rows {}
    set targets {}
    foreach u {-0.5 -0.25 0 0.25 0.5 0.1} v {1 -1 1 -1 -1 1} {
        lappend rows [list 1.0 $u [expr {-$v}]]
        lappend targets [expr {2e-5 + 0.15 * $u - 0.16 * $v}]
    }
    lassign [model_blocks::fit $rows $targets] coefficients residual errors
    lassign $coefficients t0 t1 d0
    list [near $t0 2e-5 1e-12] [near $t1 0.15 1e-12] [near $d0 0.16 1e-12] [expr {$residual < 1e-12}]
} -result {1 1 1 1}

test fit-error {the standard error grows with the scatter} -body {
    set rows {}
    set targets {}
    set k 0
    foreach u {-0.5 -0.25 0 0.25 0.5 0.1 -0.1 0.3} {
        lappend rows [list 1.0 $u]
        lappend targets [expr {0.15 * $u + ($k % 2 ? 1e-4 : -1e-4)}]
        incr k
    }
    lassign [model_blocks::fit $rows $targets] coefficients residual errors
    list [near $residual 1e-4 2e-5] [expr {[lindex $errors 1] > 1e-5 && [lindex $errors 1] < 1e-3}]
} -result {1 1}

test fit-too-few {fewer samples than coefficients fails} -body {
    model_blocks::fit {{1.0 0.1} {1.0 0.2}} {0.1 0.2}
} -returnCodes error -match glob -result {*samples for*}

# Charge run plan

test plan-reset-bit {the plan starts with the bit held at 0 and has every level} -body {
    set plan [model_blocks::plan]
    set levels {}
    foreach {u v} $plan {
        dict set levels $u 1
    }
    list [expr {[llength $plan] / 2}] [lindex $plan 1] [lsort -real [dict keys $levels]]
} -result {48 -1.0 {-0.5 -0.25 0 0.25 0.5}}

test plan-repeatable {the plan is the same on every call} -body {
    expr {[model_blocks::plan] eq [model_blocks::plan]}
} -result 1

# Model runs

test ones-known {ones over a bits file} -body {
    model_run::ones_fraction [file join $cases model_bits_four.txt] 4
} -result 0.75

test ones-count {a short bits file fails} -body {
    model_run::ones_fraction [file join $cases model_bits_four.txt] 128
} -returnCodes error -match glob -result {*4 bits, expected 128}

test ones-garbled {a line that is not a bit fails} -body {
    model_run::ones_fraction [file join $cases model_bits_garbled.txt] 4
} -returnCodes error -match glob -result {*not a bit*}

test model-ideal {the ideal loop at +0.25 FS from reset gives 81 ones in 128} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    set program [model_run::compile $folder]
    set bits [file join $folder bits.txt]
    model_run::simulate $program $bits +samples=128 +offset=0.25
    model_run::ones_fraction $bits 128
} -result 0.6328125

set failed [expr {$::tcltest::numTests(Failed) > 0}]
file delete -force $scratch
cleanupTests
exit $failed
