# Tests of the model's block figures and runs

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts model_blocks.tcl]
source [file join $scripts model_run.tcl]
source [file join $scripts hd3_mend.tcl]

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

# Chopped mode

proc constant_noise {path ota1 ktc count} {
    set handle [open $path w]
    for {set n 0} {$n < $count} {incr n} {
        puts $handle "$ota1 $ktc"
    }
    close $handle
}

proc chop_signs {program folder args} {
    set signs [file join $folder signs.txt]
    model_run::simulate $program [file join $folder bits.txt] +samples=6 +signs=$signs {*}$args
    set handle [open $signs r]
    set values [string trim [read $handle]]
    close $handle
    return [split $values \n]
}

test chop-signs {the chopper alternates from the straight state in the first counted cycle} -body {
    set folder [file join $scratch signs]
    file mkdir $folder
    set program [model_run::compile $folder]
    list [chop_signs $program $folder +chop=1] [chop_signs $program $folder +chop=1 +settle=3] \
        [chop_signs $program $folder]
} -result {{1 -1 1 -1 1 -1} {-1 1 -1 1 -1 1} {1 1 1 1 1 1}}

test chop-first-swapped {CHOP_FIRST -1 starts the counted cycles swapped} -body {
    set folder [file join $scratch swapped]
    file mkdir $folder
    chop_signs [model_run::compile $folder -1] $folder +chop=1
} -result {-1 1 -1 1 -1 1}

test chop-first-garbled {a chopper start other than 1 or -1 fails} -body {
    model_run::compile [file join $scratch signs] 0
} -returnCodes error -match glob -result {*must be 1 or -1*}

# An offset term of 0.0375 per period is the step of a +0.25 FS input, so the
# plain loop gives the 81 ones of +0.25 FS, and the chopped loop, whose offset
# alternates in sign, stays within one bit of half.
test chop-offset {the offset term is chopped in the chopped mode only} -body {
    set folder [file join $scratch offset]
    file mkdir $folder
    set params [file join $folder parameters.txt]
    set handle [open $params w]
    puts $handle "t0 0.0375\noffset_straight 0.0375\noffset_swapped 0.0375"
    close $handle
    set program [model_run::compile $folder]
    set bits [file join $folder bits.txt]
    set fractions {}
    foreach chop {0 1} {
        model_run::simulate $program $bits +samples=128 +params=$params +chop=$chop
        lappend fractions [model_run::ones_fraction $bits 128]
    }
    list [lindex $fractions 0] [expr {abs([lindex $fractions 1] - 0.5) <= 1.0 / 128}]
} -result {0.6328125 1}

# The swapped state takes its term with the opposite sign, so a term in one
# state alone moves the mean input by half of it, up or down.
test chop-offset-polarity {each chopper state takes its own offset term and sign} -body {
    set folder [file join $scratch polarity]
    file mkdir $folder
    set params [file join $folder parameters.txt]
    set program [model_run::compile $folder]
    set bits [file join $folder bits.txt]
    set fractions {}
    foreach {straight swapped} {0.075 0.0 0.0 0.075} {
        set handle [open $params w]
        puts $handle "offset_straight $straight\noffset_swapped $swapped"
        close $handle
        model_run::simulate $program $bits +samples=128 +params=$params +chop=1
        lappend fractions [model_run::ones_fraction $bits 128]
    }
    lassign $fractions up down
    list [expr {abs($up - 0.625) <= 1.0 / 128}] [expr {abs($down - 0.375) <= 1.0 / 128}]
} -result {1 1}

test chop-noise {OTA1's noise column is chopped, the kT/C column is not} -body {
    set folder [file join $scratch noise]
    file mkdir $folder
    set program [model_run::compile $folder]
    set bits [file join $folder bits.txt]
    set fractions {}
    foreach {ota1 ktc chop} {0.25 0 0 0.25 0 1 0 0.25 1} {
        set noise [file join $folder noise.txt]
        constant_noise $noise $ota1 $ktc 128
        model_run::simulate $program $bits +samples=128 +noise=$noise +chop=$chop
        lappend fractions [model_run::ones_fraction $bits 128]
    }
    list [lindex $fractions 0] [expr {abs([lindex $fractions 1] - 0.5) <= 1.0 / 128}] [lindex $fractions 2]
} -result {0.6328125 1 0.6328125}

test noise-one-column {a noise sequence of one column fails} -body {
    set folder [file join $scratch one_column]
    file mkdir $folder
    set program [model_run::compile $folder]
    model_run::simulate $program [file join $folder bits.txt] +samples=4 \
        +noise=[file join $cases model_noise_one_column.txt]
} -returnCodes error -match glob -result {*not two numbers*}

test noise-short {a noise sequence shorter than the run fails} -body {
    set folder [file join $scratch short_noise]
    file mkdir $folder
    set program [model_run::compile $folder]
    set noise [file join $folder noise.txt]
    constant_noise $noise 0 0 3
    model_run::simulate $program [file join $folder bits.txt] +samples=4 +noise=$noise
} -returnCodes error -match glob -result {*shorter than the run*}

test y1-peak {the run returns the peak of abs(y1)} -body {
    set folder [file join $scratch peak]
    file mkdir $folder
    set program [model_run::compile $folder]
    # the first update from reset is 0.15 (0.25 + 1), and y1 stays below it
    set peak [model_run::simulate $program [file join $folder bits.txt] +samples=128 +offset=0.25]
    near $peak 0.2625 1e-9
} -result 1

# Third-harmonic mends

set mend_rows {{t0 1e-4} {t1 0.15} {d0 0.152} {b3 2e-5} {c2 0.15} {d2 0.045} {offset_straight 1e-4}
    {offset_swapped 1e-4} {gain1 {0.25 -1e-4}} {gain2 {0.25 -3e-4}}}

test mend-swing {a smaller swing scales the first integrator's charges by k and c2 by 1/k} -body {
    set scaled [dict create {*}[join [hd3_mend::scale_swing $mend_rows 0.5]]]
    list [near [dict get $scaled t1] 0.075 1e-12] [near [dict get $scaled d0] 0.076 1e-12] \
        [near [dict get $scaled b3] 1e-5 1e-15] [near [dict get $scaled offset_swapped] 5e-5 1e-15] \
        [near [dict get $scaled c2] 0.3 1e-12] [dict get $scaled d2] [dict get $scaled gain1]
} -result {1 1 1 1 1 0.045 {0.25 -1e-4}}

test mend-gain {a wider gain stretches OTA1's table only, both columns} -body {
    set stretched [dict create {*}[join [hd3_mend::stretch_gain $mend_rows 2.0]]]
    lassign [dict get $stretched gain1] y error
    list [near $y 0.5 1e-12] [near $error -2e-4 1e-15] [dict get $stretched gain2] [dict get $stretched t1]
} -result {1 1 {0.25 -3e-4} 0.15}

test mend-without {b3 set to zero, or OTA1's table left out, one at a time} -body {
    set no_b3 [dict create {*}[join [hd3_mend::without $mend_rows b3]]]
    set flat [hd3_mend::without $mend_rows e1]
    list [dict get $no_b3 b3] [dict get $no_b3 gain1] [llength $flat] \
        [dict get [dict create {*}[join $flat]] b3] [dict exists [dict create {*}[join $flat]] gain1]
} -result {0.0 {0.25 -1e-4} 9 2e-5 0}

test mend-read {a parameter file reads back as it was written} -body {
    set path [file join $scratch mend_parameters.txt]
    hd3_mend::write_parameters $path $mend_rows
    set rows [hd3_mend::read_parameters $path]
    list [llength $rows] [near [lindex $rows 8 1 1] -1e-4 1e-15]
} -result {10 1}

test mend-garbled {a garbled parameter line fails} -body {
    set path [file join $scratch mend_garbled.txt]
    set handle [open $path w]
    puts $handle "t1 0.15\nd0 zero"
    close $handle
    hd3_mend::read_parameters $path
} -returnCodes error -match glob -result {*unread line: d0 zero}

test mend-missing {a missing parameter file fails} -body {
    hd3_mend::read_parameters [file join $scratch nowhere parameters.txt]
} -returnCodes error -match glob -result {missing*}

test mend-supply {the supply comes from the run's header} -body {
    set folder [file join $scratch header]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle "* corner\n.temp 125\n.param vdd=1.08"
    close $handle
    hd3_mend::supply $folder
} -result 1.08

test mend-supply-missing {a header without the supply fails} -body {
    set folder [file join $scratch header_bad]
    file mkdir $folder
    set handle [open [file join $folder header.spice] w]
    puts $handle "* corner\n.temp 125"
    close $handle
    hd3_mend::supply $folder
} -returnCodes error -match glob -result {*no supply voltage}

test mend-ktc {the kT/C column alone is scaled} -body {
    set from [file join $scratch ktc_in.txt]
    set to [file join $scratch ktc_out.txt]
    constant_noise $from 2e-6 3e-6 2
    hd3_mend::scale_ktc $from $to 2.0
    set handle [open $to r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    lassign [lindex $lines 1] ota1 ktc
    list [llength $lines] [near $ota1 2e-6 1e-15] [near $ktc 6e-6 1e-15]
} -result {2 1 1}

test mend-ktc-garbled {a noise sequence of one column fails the scaling} -body {
    hd3_mend::scale_ktc [file join $cases model_noise_one_column.txt] [file join $scratch ktc_bad.txt] 2.0
} -returnCodes error -match glob -result {*unread line*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
file delete -force $scratch
cleanupTests
exit $failed
