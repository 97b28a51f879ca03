# Tests of the measurement scripts

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $here] scripts]
set cases [file join $here cases]
source [file join $scripts measure.tcl]
source [file join $scripts modulator_figures.tcl]
source [file join $scripts leak_figures.tcl]
source [file join $scripts loop_figures.tcl]

set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_table {directory name rows} {
    file mkdir $directory
    set handle [open [file join $directory $name] w]
    foreach row $rows {
        puts $handle [join [lmap value $row {format %.12e $value}] " "]
    }
    close $handle
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test_[pid]]
file mkdir $scratch

proc fresh_directory {name} {
    set directory [file join $::scratch $name]
    file delete -force $directory
    file mkdir $directory
    return $directory
}

# Table reading

test table-1 {a missing table fails} -body {
    measure::read_table [file join $cases no_such_file.txt] 3
} -returnCodes error -match glob -result {missing table*}

test table-2 {a row with a field missing fails} -body {
    measure::read_table [file join $cases short_row.txt] 3
} -returnCodes error -match glob -result {*2 fields, expected 3}

test table-3 {a word where a number belongs fails} -body {
    measure::read_table [file join $cases garbled_number.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test table-4 {nan fails} -body {
    measure::read_table [file join $cases nan_value.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test table-5 {time running backwards fails} -body {
    measure::read_table [file join $cases time_backwards.txt] 3
} -returnCodes error -match glob -result {*first column falls*}

test table-7 {a repeated time point is read, and a crossing on it is found once} -body {
    set rows [measure::read_table [file join $cases repeated_time.txt] 3]
    list [llength $rows] [measure::crossings [measure::column $rows 0] [measure::column $rows 1] 0.5 rise]
} -result {4 1.0}

test table-6 {an empty table fails} -body {
    measure::read_table [file join $cases empty.txt] 3
} -returnCodes error -match glob -result {*fewer than two rows}

# Waveforms

test crossing-1 {rising and falling crossings of a sine are not swapped} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend times $t
        lappend values [expr {sin(2 * $pi * 1e6 * $t)}]
    }
    set rises [measure::crossings $times $values 0.5 rise]
    set falls [measure::crossings $times $values 0.5 fall]
    # sin = 0.5 rising at 1/12 us and falling at 5/12 us
    list [llength $rises] [near [lindex $rises 0] [expr {1e-6 / 12}] 2e-11] \
        [near [lindex $falls 0] [expr {5e-6 / 12}] 2e-11]
} -result {4 1 1}

test integral-1 {integral of a ramp over an inner window} -body {
    set times {0 1 2 3 4}
    set values {0 2 4 6 8}
    # 2t from 0.5 to 3.5 is 12
    measure::integral $times $values 0.5 3.5
} -result 12.0

test integral-2 {an empty window fails} -body {
    measure::integral {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {empty integration window*}

test value-1 {interpolation outside the record fails} -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside the record}

# Modulator figures

# A clock of period 1 with 2 % edges, rst falling at 3.25 (clk high), and a
# bit that changes 0.1 after each rising edge, so that the bit read at the
# falling edge is the new decision and the one read at the rising edge is
# the previous one. The OTA1 outputs hold a common mode of 0.55 +- 0.01.
proc modulator_record {pattern {vdd 1.2} {current -1e-5}} {
    set rows {}
    set cycles [expr {[llength $pattern] + 6}]
    set step 0.01
    set count [expr {int($cycles / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {$t - floor($t)}]
        if {$phase < 0.02} {
            set clk [expr {$vdd * $phase / 0.02}]
        } elseif {$phase < 0.5} {
            set clk $vdd
        } elseif {$phase < 0.52} {
            set clk [expr {$vdd * (0.52 - $phase) / 0.02}]
        } else {
            set clk 0.0
        }
        set rst [expr {$t < 3.25 ? $vdd : 0.0}]
        set decision [expr {int(floor($t - 0.1)) - 4}]
        if {$decision >= 0 && $decision < [llength $pattern]} {
            set bit [expr {[lindex $pattern $decision] * $vdd}]
        } else {
            set bit 0.0
        }
        set y1p [expr {0.60 + 0.02 * sin(2.0 * $::pi * $t / 7.0)}]
        lappend rows [list $t $clk $rst $bit $vdd $current $y1p 0.50]
    }
    return $rows
}

# 80 ones in 128, in an order where each one is followed by a zero at most
# every other cycle (as 0.625 gives), so a reading that slips one cycle
# changes the count.
proc ones_pattern {} {
    set pattern {}
    for {set k 0} {$k < 128} {incr k} {
        lappend pattern [expr {($k * 5) % 8 < 5 ? 1 : 0}]
    }
    lappend pattern 1 1 1 1 1
    return $pattern
}

test modulator-1 {ones fraction of a known pattern} -body {
    set pattern [ones_pattern]
    set ones 0
    foreach bit [lrange $pattern 0 127] {
        incr ones $bit
    }
    set directory [fresh_directory modulator1]
    write_table $directory modulator.txt [modulator_record $pattern]
    set figures [modulator_figures $directory 128 0.2]
    list $ones [dict get $figures ones_fraction] [near [dict get $figures counted_from_us] 4.01e6 1e-3]
} -result {80 0.625 1}

test modulator-2 {the count starts at the first rising edge after reset} -body {
    # a pattern whose first bit is 1 and last counted bit 0: a count that
    # starts one cycle late sees 79 or 81 ones, not 80
    set pattern [ones_pattern]
    set directory [fresh_directory modulator2]
    write_table $directory modulator.txt [modulator_record $pattern]
    set all [dict get [modulator_figures $directory 128 0.2] ones_fraction]
    set late [lindex [measure::ones_fraction {*}[apply {{rows} {
        list [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 2] \
            [measure::column $rows 3]
    }} [modulator_record [linsert $pattern 0 0]]] 0.6 128] 0]
    expr {$all != $late}
} -result 1

test modulator-3 {power of a 10 uA draw at 1.2 V is 12 uW, and the sign counts} -body {
    set directory [fresh_directory modulator3]
    write_table $directory modulator.txt [modulator_record [ones_pattern] 1.2 -1e-5]
    set delivered [dict get [modulator_figures $directory 128 0.2] analog_power_uw]
    write_table $directory modulator.txt [modulator_record [ones_pattern] 1.2 1e-5]
    set absorbed [dict get [modulator_figures $directory 128 0.2] analog_power_uw]
    list [near $delivered 12.0 1e-9] [near $absorbed -12.0 1e-9]
} -result {1 1}

test modulator-4 {too few cycles after reset fails} -body {
    set directory [fresh_directory modulator4]
    write_table $directory modulator.txt [modulator_record [lrange [ones_pattern] 0 99]]
    modulator_figures $directory 128 0.2
} -returnCodes error -match glob -result {only * rising clk edges after reset*}

test modulator-5 {a record where rst never falls fails} -body {
    set rows {}
    foreach row [modulator_record [ones_pattern]] {
        lappend rows [lreplace $row 2 2 1.2]
    }
    set directory [fresh_directory modulator5]
    write_table $directory modulator.txt $rows
    modulator_figures $directory 128 0.2
} -returnCodes error -result {rst never falls}

test modulator-6 {a record with a column missing fails} -body {
    modulator_figures [file join $cases modulator_five_columns]
} -returnCodes error -match glob -result {*5 fields, expected 8}

test modulator-7 {a clean record has no latch flips} -body {
    set directory [fresh_directory modulator7]
    write_table $directory modulator.txt [modulator_record [ones_pattern]]
    dict get [modulator_figures $directory 128 0.2] latch_flips
} -result 0

test modulator-8 {a glitch of the bit in the middle of a cycle is two flips} -body {
    # the bit goes high for 0.05 at t = 37.6, in phase 2 of a counted cycle
    # whose decision was 0
    set rows {}
    foreach row [modulator_record [ones_pattern]] {
        set t [lindex $row 0]
        if {$t > 37.58 && $t < 37.64} {
            set row [lreplace $row 3 3 1.2]
        }
        lappend rows $row
    }
    set directory [fresh_directory modulator8]
    write_table $directory modulator.txt $rows
    set figures [modulator_figures $directory 128 0.2]
    list [lindex [ones_pattern] 33] [dict get $figures latch_flips] [dict get $figures ones_fraction]
} -result {0 2 0.625}

test modulator-9 {a decision later than the window is counted as flips} -body {
    # the same clean record read with a window shorter than the bit's 0.1 delay
    set directory [fresh_directory modulator9]
    write_table $directory modulator.txt [modulator_record [ones_pattern]]
    expr {[dict get [modulator_figures $directory 128 0.05] latch_flips] > 0}
} -result 1

test modulator-10 {OTA1 output common mode over the counted cycles} -body {
    set directory [fresh_directory modulator10]
    write_table $directory modulator.txt [modulator_record [ones_pattern]]
    set figures [modulator_figures $directory 128 0.2]
    list [near [dict get $figures ota1_cm_min_v] 0.54 1e-4] [near [dict get $figures ota1_cm_max_v] 0.56 1e-4]
} -result {1 1}

# Run cost

test cost-1 {CPU seconds from the shell's times and points from rusage} -body {
    lassign [measure::run_cost [file join $cases run_good]] seconds points
    list [near $seconds 412.0 1e-9] $points
} -result {1 72440}

test cost-2 {a run that stopped with timestep too small fails} -body {
    measure::run_cost [file join $cases run_stopped]
} -returnCodes error -match glob -result {*Timestep too small*}

test cost-3 {a times line that is not read fails} -body {
    measure::run_cost [file join $cases run_garbled_times]
} -returnCodes error -match glob -result {*unread times line}

test cost-4 {a run without its times file fails} -body {
    measure::run_cost [file join $cases run_no_times]
} -returnCodes error -match glob -result {*cpu.txt missing}

# Loop gain

# Tian's quantities for a single loop: a Thevenin source -A v(x) behind Zy
# drives the feedback side y, node x has Zx to ground. The return ratio is
# A Zx / (Zx + Zy).
proc tian_runs {gain zx zy} {
    lassign $gain ar ai
    set a [list $ar $ai]
    set one {1.0 0.0}
    set onea [list [expr {1.0 + $ar}] $ai]
    set ratio [measure::complex_divide $zy $zx]
    set d1 [list [expr {[lindex $onea 0] + [lindex $ratio 0]}] [expr {[lindex $onea 1] + [lindex $ratio 1]}]]
    set v1 [measure::complex_divide $one $d1]
    set i1 [measure::complex_divide $v1 $zx]
    set i1 [list [expr {-[lindex $i1 0]}] [expr {-[lindex $i1 1]}]]
    set yx [measure::complex_divide $one $zx]
    set yy [measure::complex_divide $onea $zy]
    set v2 [measure::complex_divide $one [list [expr {[lindex $yx 0] + [lindex $yy 0]}] [expr {[lindex $yx 1] + [lindex $yy 1]}]]]
    set i2 [measure::complex_multiply $v2 $yy]
    return [list $v1 $i1 $v2 $i2]
}

test tian-1 {Tian's method returns the known return ratio} -body {
    set gain {300.0 -40.0}
    set zx {1e5 -2e4}
    set zy {5e3 1e3}
    lassign [tian_runs $gain $zx $zy] v1 i1 v2 i2
    set t [measure::tian_gain $v1 $i1 $v2 $i2]
    set expected [measure::complex_multiply $gain [measure::complex_divide $zx \
        [list [expr {[lindex $zx 0] + [lindex $zy 0]}] [expr {[lindex $zx 1] + [lindex $zy 1]}]]]]
    list [near [lindex $t 0] [lindex $expected 0] 1e-6] [near [lindex $t 1] [lindex $expected 1] 1e-6]
} -result {1 1}

test tian-2 {an ideal unilateral loop: v1 = 1/(1+T), i1 = 0, v2 = 0, i2 = 1} -body {
    set t {-3.0 4.0}
    set v1 [measure::complex_divide {1.0 0.0} [list [expr {1.0 + [lindex $t 0]}] [lindex $t 1]]]
    set result [measure::tian_gain $v1 {0.0 0.0} {0.0 0.0} {1.0 0.0}]
    list [near [lindex $result 0] -3.0 1e-9] [near [lindex $result 1] 4.0 1e-9]
} -result {1 1}

# Two real poles: T = a0 / ((1 + jf/p1)(1 + jf/p2)), sampled at 100 points a decade.
proc two_pole_loop {a0 p1 p2 {from 1.0} {to 1e9}} {
    set freqs {}
    set gains {}
    set decades [expr {log10($to / $from)}]
    for {set k 0} {$k <= int(100 * $decades)} {incr k} {
        set f [expr {$from * pow(10, $k / 100.0)}]
        set d [measure::complex_multiply [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
        lappend freqs $f
        lappend gains [measure::complex_divide [list $a0 0.0] $d]
    }
    return [list $freqs $gains]
}

proc two_pole_margin {a0 p1 p2} {
    # independent: bisection on |T| = 1 in log frequency
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / (hypot(1, $f / $p1) * hypot(1, $f / $p2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [list [expr {180.0 - (atan($f / $p1) + atan($f / $p2)) * 180.0 / acos(-1)}] $f]
}

test margin-1 {margin of a two-pole loop} -body {
    lassign [two_pole_loop 1000.0 1e3 1e6] freqs gains
    lassign [measure::phase_margin $freqs $gains] margin unity
    lassign [two_pole_margin 1000.0 1e3 1e6] expected expected_unity
    list [near $margin $expected 0.2] [near [expr {$unity / $expected_unity}] 1.0 0.01] [near $expected 51.8 0.5]
} -result {1 1 1}

test margin-2 {a loop that never reaches unity gain fails} -body {
    lassign [two_pole_loop 1000.0 1e3 1e6 1.0 1e4] freqs gains
    measure::phase_margin $freqs $gains
} -returnCodes error -result {loop gain never falls through one}

test margin-3 {an inverted loop (positive feedback) fails} -body {
    lassign [two_pole_loop -1000.0 1e3 1e6] freqs gains
    measure::phase_margin $freqs $gains
} -returnCodes error -match glob -result {*not near positive real*}

test margin-4 {the last unity crossing counts} -body {
    # gain dips below one near 1 kHz and rises again through a bump
    set freqs {}
    set gains {}
    lassign [two_pole_loop 1000.0 1e3 1e6] base_freqs base_gains
    foreach f $base_freqs gain $base_gains {
        set dip [expr {($f > 5e2 && $f < 2e3) ? 1e-3 : 1.0}]
        lappend freqs $f
        lappend gains [list [expr {[lindex $gain 0] * $dip}] [expr {[lindex $gain 1] * $dip}]]
    }
    lassign [measure::phase_margin $freqs $gains] margin unity
    expr {$unity > 1e5}
} -result 1

proc write_loop {directory mode phase a0 p1 p2} {
    set voltage {}
    set current {}
    lassign [two_pole_loop $a0 $p1 $p2] freqs gains
    foreach f $freqs t $gains {
        set v1 [measure::complex_divide {1.0 0.0} [list [expr {1.0 + [lindex $t 0]}] [lindex $t 1]]]
        lappend voltage [list $f {*}$v1 0.0 0.0]
        lappend current [list $f 0.0 0.0 1.0 0.0]
    }
    write_table $directory loop_${mode}_${phase}_v.txt $voltage
    write_table $directory loop_${mode}_${phase}_i.txt $current
}

# rst falls at 1.5 us; the dip to 0.05 V before it is start-up and must not count
proc write_swing {directory} {
    write_table $directory swing.txt {{0 0.05 0.48 1.2} {1e-6 0.48 0.48 1.2} {2e-6 0.21 0.75 0.0}
        {3e-6 0.48 0.44 0.0}}
}

test loops-1 {the lower margin of the two phases is taken, phase 1 worse} -body {
    set directory [fresh_directory loops1]
    write_loop $directory diff phase1 1000.0 1e3 3e5
    write_loop $directory diff phase2 1000.0 1e3 3e6
    write_loop $directory cm phase1 100.0 1e3 3e6
    write_loop $directory cm phase2 100.0 1e3 3e5
    write_swing $directory
    set figures [loop_figures $directory summing 1.2]
    list [expr {[dict get $figures phase_margin_deg] == [dict get $figures diff_phase1_margin_deg]}] \
        [expr {[dict get $figures cm_phase_margin_deg] == [dict get $figures cm_phase2_margin_deg]}] \
        [expr {[dict get $figures diff_phase1_margin_deg] < [dict get $figures diff_phase2_margin_deg]}]
} -result {1 1 1}

test loops-2 {the lower margin of the two phases is taken, phase 2 worse} -body {
    set directory [fresh_directory loops2]
    write_loop $directory diff phase1 1000.0 1e3 3e6
    write_loop $directory diff phase2 1000.0 1e3 3e5
    write_loop $directory cm phase1 100.0 1e3 3e5
    write_loop $directory cm phase2 100.0 1e3 3e6
    write_swing $directory
    set figures [loop_figures $directory summing 1.2]
    list [expr {[dict get $figures phase_margin_deg] == [dict get $figures diff_phase2_margin_deg]}] \
        [expr {[dict get $figures cm_phase_margin_deg] == [dict get $figures cm_phase1_margin_deg]}]
} -result {1 1}

test loops-3 {summing-node extremes over both nodes} -body {
    set directory [fresh_directory loops3]
    foreach mode {diff cm} {
        foreach phase {phase1 phase2} {
            write_loop $directory $mode $phase 1000.0 1e3 1e6
        }
    }
    write_swing $directory
    set figures [loop_figures $directory summing 1.2]
    list [dict get $figures summing_min_v] [dict get $figures summing_max_v]
} -result {0.21 0.75}

test loops-4 {a missing loop file fails} -body {
    set directory [fresh_directory loops4]
    write_loop $directory diff phase1 1000.0 1e3 1e6
    write_swing $directory
    loop_figures $directory summing 1.2
} -returnCodes error -match glob -result {missing table*}

test loops-5 {runs with different frequency points fail} -body {
    set directory [fresh_directory loops5]
    write_loop $directory diff phase1 1000.0 1e3 1e6
    file copy -force [file join $cases loop_short_i.txt] [file join $directory loop_diff_phase1_i.txt]
    loop_margin $directory diff phase1
} -returnCodes error -match glob -result {*different frequency points}

test loops-7 {a record where rst never falls fails} -body {
    set directory [fresh_directory loops7]
    write_table $directory swing.txt {{0 0.05 0.48 1.2} {1e-6 0.48 0.48 1.2}}
    summing_figures $directory 1.2
} -returnCodes error -result {rst never falls in swing.txt}

test loops-6 {an unknown transient figure set fails} -body {
    set directory [fresh_directory loops6]
    foreach mode {diff cm} {
        foreach phase {phase1 phase2} {
            write_loop $directory $mode $phase 1000.0 1e3 1e6
        }
    }
    loop_figures $directory nothing 1.2
} -returnCodes error -result {unknown transient figures: nothing}

test loops-7 {the margins alone, with no transient figures} -body {
    set directory [fresh_directory loops7]
    foreach mode {diff cm} {
        foreach phase {phase1 phase2} {
            write_loop $directory $mode $phase 1000.0 1e3 1e6
        }
    }
    dict keys [loop_figures $directory none 1.2]
} -result {diff_phase1_margin_deg diff_phase1_unity_hz diff_phase2_margin_deg diff_phase2_unity_hz phase_margin_deg cm_phase1_margin_deg cm_phase1_unity_hz cm_phase2_margin_deg cm_phase2_unity_hz cm_phase_margin_deg}

# Second integrator coefficients

# y2 follows y2 += c2 y1 - d2 v vdd with a bench y1 and bit, sampled at the
# falling clk edges (clk period 1, high in the first half). Two cycles of
# reset come first, with y2 moving in a way that the fit must not see.
proc charge_record {c2 d2 vdd} {
    set y1s {0.0 0.0 0.1 0.1 -0.2 -0.2 0.05 0.0 0.0 0.3}
    set bits {1 0 1 0 0 1 1 0 1 0}
    set rows {}
    set values {{0.3 1 0.5 1} {0.3 1 -0.4 1}}
    set y2 0.0
    foreach y1 $y1s bit $bits {
        lappend values [list $y1 $bit $y2 0]
        set v [expr {$bit ? 1.0 : -1.0}]
        set y2 [expr {$y2 + $c2 * $y1 - $d2 * $v * $vdd}]
    }
    lappend values [list 0.0 0 $y2 0]
    set n 0
    foreach value $values {
        lassign $value y1 bit y2 rst
        foreach {offset clk} {0.0 0 0.02 1 0.49 1 0.51 0 0.99 0} {
            set t [expr {$n + $offset}]
            set reset [expr {($rst || ($n == 2 && $offset < 0.3)) ? $vdd : 0.0}]
            lappend rows [list $t [expr {$clk * $vdd}] $y1 [expr {$bit * $vdd}] $y2 $reset]
        }
        incr n
    }
    return $rows
}

test coefficients-1 {c2 and d2 of a known record} -body {
    set directory [fresh_directory coefficients1]
    write_table $directory charge.txt [charge_record 0.15 0.045 1.2]
    set figures [coefficient_figures $directory 1.2]
    list [near [dict get $figures c2_measured] 0.15 1e-9] [near [dict get $figures d2_measured] 0.045 1e-9]
} -result {1 1}

test coefficients-2 {the sign of d2 follows the record} -body {
    set directory [fresh_directory coefficients2]
    write_table $directory charge.txt [charge_record 0.15 -0.045 1.2]
    near [dict get [coefficient_figures $directory 1.2] d2_measured] -0.045 1e-9
} -result 1

test coefficients-3 {cycles before the release of rst are left out} -body {
    set directory [fresh_directory coefficients3]
    write_table $directory charge.txt [charge_record 0.15 0.045 1.2]
    dict get [coefficient_figures $directory 1.2] fitted_cycles
} -result 10

# Leakage

proc leak_record {bare_p bare_n full_p full_n} {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend rows [list [expr {$k * 3.3333e-6 / 100}] $full_p $full_n $bare_p $bare_n]
    }
    return $rows
}

test leak-1 {ratio and charges of constant currents} -body {
    set directory [fresh_directory leak1]
    write_table $directory leak.txt [leak_record 2e-9 -1e-9 2e-10 1e-10]
    set figures [leak_figures $directory]
    # bare 3 nA and dummies 0.1 nA differential over 3.3333 us
    list [near [dict get $figures leak_ratio] 30.0 1e-6] \
        [near [dict get $figures charge_bare_fc] 9.9999 1e-3] \
        [near [dict get $figures charge_dummies_fc] 0.33333 1e-4]
} -result {1 1 1}

test leak-2 {bare and compensated are not swapped} -body {
    set directory [fresh_directory leak2]
    write_table $directory leak.txt [leak_record 2e-10 1e-10 2e-9 -1e-9]
    near [dict get [leak_figures $directory] leak_ratio] [expr {1 / 30.0}] 1e-9
} -result 1

test leak-3 {a zero compensated charge fails} -body {
    set directory [fresh_directory leak3]
    write_table $directory leak.txt [leak_record 2e-9 -1e-9 1e-10 1e-10]
    leak_figures $directory
} -returnCodes error -match glob -result {*exactly zero}

test leak-4 {a garbled table fails} -body {
    leak_figures [file join $cases leak_garbled]
} -returnCodes error -match glob -result {*not a number*}

test leak-5 {an operating point from the transient fallback is noted} -body {
    leak_note [file join $cases leak_fallback]
} -match glob -result {note: the operating point did not converge*}

test leak-6 {a settled operating point gives no note} -body {
    leak_note [file join $cases leak_settled]
} -result {}

test figure-1 {a figure that is not a number fails} -body {
    measure::figure ones_fraction ""
} -returnCodes error -match glob -result {*not a number*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
file delete -force $scratch
cleanupTests
exit $failed
