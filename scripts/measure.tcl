# Figures from ngspice wrdata tables

namespace eval measure {
    namespace export *
}

# Table reading

# Reads a wrdata table (written with wr_singlescale) of exactly $columns
# numbers a row. Anything else is an error, because a figure taken from a
# half-written or garbled table would look plausible.
proc measure::read_table {path columns} {
    if {![file exists $path]} {
        error "missing table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path line $number: [llength $fields] fields, expected $columns"
        }
        set row {}
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "$path line $number: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }

    # ngspice repeats a time point at some breakpoints, so equal is allowed
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] < $previous} {
            error "$path: first column falls at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# Waveforms

# Times at which values cross level, rising or falling, by linear
# interpolation between samples.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not $edge"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$crossed} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Trapezoidal integral of values over [from, to], with the ends interpolated.
proc measure::integral {times values from to} {
    if {$to <= $from} {
        error "empty integration window $from to $to"
    }
    set total 0.0
    set tp $from
    set vp [value_at $times $values $from]
    foreach t $times v $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set total [expr {$total + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    set vend [value_at $times $values $to]
    return [expr {$total + 0.5 * ($vend + $vp) * ($to - $tp)}]
}

proc measure::minimum {values} {
    return [tcl::mathfunc::min {*}$values]
}

proc measure::maximum {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Modulator

# Counted decisions start at the first rising clk edge after rst falls. Each
# bit is read at the falling clk edge that follows its decision, where it is
# stable. Returns the fraction of ones, the first counted rising edge and the
# rising edge that closes the last counted cycle.
proc measure::ones_fraction {times clk rst bit threshold cycles} {
    set releases [crossings $times $rst $threshold fall]
    if {[llength $releases] == 0} {
        error "rst never falls"
    }
    set release [lindex $releases 0]

    set rises {}
    foreach t [crossings $times $clk $threshold rise] {
        if {$t > $release} {
            lappend rises $t
        }
    }
    if {[llength $rises] < $cycles + 1} {
        error "only [llength $rises] rising clk edges after reset, need [expr {$cycles + 1}]"
    }
    set falls [crossings $times $clk $threshold fall]

    set ones 0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [lindex $rises $cycle]
        set stop [lindex $rises [expr {$cycle + 1}]]
        set sample ""
        foreach t $falls {
            if {$t > $start && $t < $stop} {
                set sample $t
                break
            }
        }
        if {$sample eq ""} {
            error "no falling clk edge in cycle $cycle"
        }
        if {[value_at $times $bit $sample] > $threshold} {
            incr ones
        }
    }
    return [list [expr {double($ones) / $cycles}] [lindex $rises 0] [lindex $rises $cycles]]
}

# A latch flip is a change of the bit outside the decision window that
# follows each rising clk edge. Only changes after $from are counted.
proc measure::latch_flips {times clk bit threshold from window} {
    set rises [crossings $times $clk $threshold rise]
    set flips 0
    foreach edge {rise fall} {
        foreach t [crossings $times $bit $threshold $edge] {
            if {$t <= $from} {
                continue
            }
            set inside 0
            foreach rise $rises {
                if {$t >= $rise && $t <= $rise + $window} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                incr flips
            }
        }
    }
    return $flips
}

# Smallest and largest common mode of two columns over [from, to]
proc measure::common_mode_range {times positive negative from to} {
    set levels {}
    foreach t $times p $positive n $negative {
        if {$t >= $from && $t <= $to} {
            lappend levels [expr {($p + $n) / 2.0}]
        }
    }
    if {[llength $levels] == 0} {
        error "no samples between $from and $to"
    }
    return [list [minimum $levels] [maximum $levels]]
}

# Average power delivered by a supply source over [from, to]. ngspice gives
# a source's branch current flowing into its positive terminal, so a source
# that delivers power carries a negative current.
proc measure::supply_power {times volts amperes from to} {
    set power {}
    foreach v $volts i $amperes {
        lappend power [expr {-$v * $i}]
    }
    return [expr {[integral $times $power $from $to] / ($to - $from)}]
}

# Loop gain

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

# Return ratio by Tian's two-injection method. The probe is a voltage
# source Vi from the amplifier-side node x (positive) to the feedback side,
# and a current source driving current into x. Run 1 has Vi = 1, run 2 has
# the unit current. v and i are the complex v(x) and i(Vi) of each run.
proc measure::tian_gain {v1 i1 v2 i2} {
    set cross [complex_multiply $i1 $v2]
    set other [complex_multiply $v1 $i2]
    set d [list \
        [expr {2 * ([lindex $cross 0] - [lindex $other 0]) + [lindex $v1 0] + [lindex $i2 0]}] \
        [expr {2 * ([lindex $cross 1] - [lindex $other 1]) + [lindex $v1 1] + [lindex $i2 1]}]]
    set inverse [complex_divide {1.0 0.0} $d]
    set denominator [list [expr {1.0 - [lindex $inverse 0]}] [expr {-[lindex $inverse 1]}]]
    set gain [complex_divide {1.0 0.0} $denominator]
    return [list [expr {-[lindex $gain 0]}] [expr {-[lindex $gain 1]}]]
}

# Phase margin of a return ratio T (a list of complex values against
# frequency, T near positive real at the lowest frequency). The margin is
# read at the last crossing of unity magnitude, interpolated in log
# frequency, as 180 deg plus the unwrapped phase there.
proc measure::phase_margin {freqs gains} {
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous ""
    set turns 0
    foreach gain $gains {
        lassign $gain re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + 360.0 * $turns - $previous > 180.0} {
                incr turns -1
            }
            while {$phase + 360.0 * $turns - $previous < -180.0} {
                incr turns
            }
        }
        set phase [expr {$phase + 360.0 * $turns}]
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "loop gain is below one at the lowest frequency"
    }
    if {abs([lindex $phases 0]) > 90.0} {
        error "loop gain is not near positive real at the lowest frequency: phase [lindex $phases 0]"
    }

    set crossing ""
    for {set k 1} {$k < [llength $freqs]} {incr k} {
        set m0 [lindex $magnitudes [expr {$k - 1}]]
        set m1 [lindex $magnitudes $k]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            set crossing $k
        }
    }
    if {$crossing eq ""} {
        error "loop gain never falls through one"
    }
    set k $crossing
    set f0 [expr {log([lindex $freqs [expr {$k - 1}]])}]
    set f1 [expr {log([lindex $freqs $k])}]
    set m0 [expr {log([lindex $magnitudes [expr {$k - 1}]])}]
    set m1 [expr {log([lindex $magnitudes $k])}]
    set share [expr {$m0 / ($m0 - $m1)}]
    set p0 [lindex $phases [expr {$k - 1}]]
    set p1 [lindex $phases $k]
    set unity [expr {exp($f0 + $share * ($f1 - $f0))}]
    set phase [expr {$p0 + $share * ($p1 - $p0)}]
    return [list [expr {180.0 + $phase}] $unity]
}

# Leakage

# Differential charge that two holding sources deliver over one record,
# without dummies over with them.
proc measure::leak_ratio {times bare_p bare_n full_p full_n} {
    set from [lindex $times 0]
    set to [lindex $times end]
    set bare [expr {[integral $times $bare_p $from $to] - [integral $times $bare_n $from $to]}]
    set full [expr {[integral $times $full_p $from $to] - [integral $times $full_n $from $to]}]
    if {$full == 0} {
        error "differential charge with dummies is exactly zero"
    }
    return [list [expr {abs($bare) / abs($full)}] $bare $full]
}

# Second integrator coefficients

# Least-squares fit of the change of y2 per cycle against y1 and the bit,
# y2[n+1] - y2[n] = c2 y1[n] - d2 v[n] (all in volts, v = +-1 as vdd), over
# samples taken once a cycle.
proc measure::integrator_coefficients {y1 bitsign y2 vdd} {
    set count [expr {[llength $y2] - 1}]
    if {$count < 2 || [llength $y1] < $count || [llength $bitsign] < $count} {
        error "too few cycles to fit"
    }
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0
    for {set n 0} {$n < $count} {incr n} {
        set a [lindex $y1 $n]
        set b [expr {-[lindex $bitsign $n] * $vdd}]
        set step [expr {[lindex $y2 [expr {$n + 1}]] - [lindex $y2 $n]}]
        set s11 [expr {$s11 + $a * $a}]
        set s12 [expr {$s12 + $a * $b}]
        set s22 [expr {$s22 + $b * $b}]
        set r1 [expr {$r1 + $a * $step}]
        set r2 [expr {$r2 + $b * $step}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($determinant) < 1e-12 * ($s11 * $s22 + 1e-30)} {
        error "y1 and the bit do not vary independently"
    }
    set c2 [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set d2 [expr {($s11 * $r2 - $s12 * $r1) / $determinant}]
    return [list $c2 $d2]
}

# Run cost

# Accepted points from the run's rusage lines, CPU seconds from the shell's
# times (user and system of its children, the second line)
proc measure::run_cost {folder} {
    set text [log_text $folder]
    if {![regexp {Transient timepoints = ([0-9]+)} $text -> points]} {
        error "$folder/run.log: no rusage lines"
    }
    return [list [cpu_seconds $folder] $points]
}

# A run's ngspice log, refused where ngspice reports an error or a stop
proc measure::log_text {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "$path missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach pattern {{Timestep too small} {[Ee]rror}} {
        if {[regexp $pattern $text]} {
            error "$path: ngspice reports $pattern"
        }
    }
    return $text
}

# Whether a log's operating point came from ngspice's transient fallback
# (gmin and source stepping failed), whose end state is no DC solution
proc measure::op_fallback {log} {
    return [string match "*Transient op started*" $log]
}

proc measure::cpu_seconds {folder} {
    set path [file join $folder cpu.txt]
    if {![file exists $path]} {
        error "$path missing"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set pattern {^([0-9]+)m([0-9.]+)s ([0-9]+)m([0-9.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 1] -> um us sm ss]} {
        error "$path: unread times line"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# Figure output

proc measure::figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}
