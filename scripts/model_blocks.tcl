# Block simulations that give the loop model its figures at one corner

source [file join [file dirname [info script]] measure.tcl]
package require math::linearalgebra

namespace eval model_blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable clock_period [expr {1.0 / 150e3}]
    variable clock_start 10e-6

    # nominal capacitors of the first integrator, each half
    variable ci1 10e-12
    variable cs1 1.5e-12

    # The charge run holds 48 cycles after the one in which rst falls, each
    # at one of five input levels drawn by a fixed-seed generator, so that
    # the state y1 does not follow the input as it would with long runs of
    # one level. benches/model_charge.sp stops at the end of phase 1 of the
    # cycle after the last.
    variable first_cycle 3
    variable cycles 48
    variable levels {-0.5 -0.25 0 0.25 0.5}
    variable seed 12345
}

# A deck from a template whose marker line takes the corner's header and
# netlist, or another netlist in its place
proc model_blocks::write_deck {template path {netlist ""}} {
    variable root
    set handle [open [file join $root $template] r]
    set lines [split [read $handle] \n]
    close $handle
    set deck {}
    set found 0
    foreach line $lines {
        if {$line eq "* corner header and netlist"} {
            if {$netlist eq ""} {
                set netlist $::env(SIGNOFF_NETLIST)
            }
            lappend deck ".include $::env(SIGNOFF_HEADER)" ".include $netlist"
            set found 1
        } else {
            lappend deck $line
        }
    }
    if {!$found} {
        error "$template: no line for the corner's header and netlist"
    }
    write_lines $path $deck
}

proc model_blocks::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Input level and bit of each cycle from first_cycle on. The bit is the ideal
# loop's for that input, from the same reset state as the circuit. The levels
# come from a linear congruential generator, the same on every machine.
proc model_blocks::plan {} {
    variable cycles
    variable levels
    variable seed
    set state $seed
    set y1 0.0
    set y2 0.0
    set v -1.0
    set plan {}
    for {set n 0} {$n < $cycles} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set u [lindex $levels [expr {($state >> 16) % [llength $levels]}]]
        if {$n > 0} {
            set v [expr {$y2 >= 0.0 ? 1.0 : -1.0}]
        }
        lappend plan $u $v
        set y2 [expr {$y2 + 0.15 * $y1 - 0.045 * $v}]
        set y1 [expr {$y1 + 0.15 * ($u - $v)}]
    }
    return $plan
}

# PWL sources for the plan: each input level is set in mid phase 2 of the
# cycle before, each bit 100 ns after its cycle's rising edge, once phi2d is
# down. Edges take 5 ns.
proc model_blocks::write_sequence {path plan vdd} {
    variable clock_period
    variable clock_start
    variable first_cycle
    set edge 5e-9
    set inp [list 0 0 5e-6 [expr {$vdd * (0.5 + [lindex $plan 0] / 2.0)}]]
    set inn [list 0 0 5e-6 [expr {$vdd * (0.5 - [lindex $plan 0] / 2.0)}]]
    set bit [list 0 0]
    set bitb [list 0 0 5e-6 $vdd]
    set cycle $first_cycle
    set last_u [lindex $plan 0]
    set last_v -1.0
    foreach {u v} $plan {
        set rise [expr {$clock_start + $cycle * $clock_period}]
        if {$u != $last_u} {
            set t [expr {$rise - $clock_period / 4.0}]
            lappend inp $t [expr {$vdd * (0.5 + $last_u / 2.0)}] [expr {$t + $edge}] [expr {$vdd * (0.5 + $u / 2.0)}]
            lappend inn $t [expr {$vdd * (0.5 - $last_u / 2.0)}] [expr {$t + $edge}] [expr {$vdd * (0.5 - $u / 2.0)}]
        }
        if {$v != $last_v} {
            set t [expr {$rise + 100e-9}]
            set high [expr {$v > 0 ? $vdd : 0}]
            set low [expr {$v > 0 ? 0 : $vdd}]
            lappend bit $t $low [expr {$t + $edge}] $high
            lappend bitb $t $high [expr {$t + $edge}] $low
        }
        set last_u $u
        set last_v $v
        incr cycle
    }
    set lines [list "* input and bit plan of the charge run, written by scripts/model_blocks.tcl"]
    foreach {name nodes values} [list Vinp "inpsrc 0" $inp Vinn "innsrc 0" $inn Vbit "bitsrc 0" $bit Vbitb "bitbsrc 0" $bitb] {
        set text "$name $nodes pwl("
        foreach {t value} $values {
            append text [format "\n+ %.6e %.6f" $t $value]
        }
        lappend lines "$text)"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs

# Starts one ngspice run in its folder and returns the pipe. ngspice's rusage
# gives elapsed time here, so the shell's times gives the CPU.
proc model_blocks::start {folder deck} {
    set here [pwd]
    cd $folder
    set pipe [open [list | bash -c "ngspice -b -o run.log $deck && times > cpu.txt" 2>@1] r]
    cd $here
    return $pipe
}

proc model_blocks::finish {pipe what} {
    read $pipe
    if {[catch {close $pipe} message]} {
        error "$what: ngspice failed: $message"
    }
}

# Writes both decks in folder/static and folder/charge and starts them.
proc model_blocks::start_runs {folder vdd} {
    set pipes {}
    foreach name {static charge} {
        set run [file join $folder $name]
        file delete -force $run
        file mkdir $run
        write_deck benches/model_$name.sp [file join $run model_$name.sp]
        if {$name eq "charge"} {
            write_sequence [file join $run sequence.sp] [plan] $vdd
        }
        lappend pipes $name [start $run model_$name.sp]
    }
    return $pipes
}

proc model_blocks::finish_runs {pipes} {
    foreach {name pipe} $pipes {
        finish $pipe "model_$name"
    }
}

# The logs of both runs, which must hold no ngspice error
proc model_blocks::check_logs {folder} {
    foreach name {static charge} {
        measure::log_text [file join $folder $name]
    }
}

# Figures

# Summing-node error against output of each OTA, in fractions of full scale,
# as rows {output error} from -0.5 to 0.5 FS in steps of 0.025. In
# operation y1 stays within +-0.41 FS and y2 within +-0.1 FS. The error
# at zero output is taken off, because the charge run holds the static offset.
proc model_blocks::summing_tables {folder vdd} {
    set rows [measure::read_table [file join $folder static gain.txt] 8]
    set tables {}
    foreach {output error} {1 2 3 4} {
        set outputs [measure::column $rows $output]
        set errors [measure::column $rows $error]
        # the sweep runs from negative to positive input, so the output falls
        set points {}
        foreach y $outputs s $errors {
            set points [linsert $points 0 [expr {$y / $vdd}] [expr {$s / $vdd}]]
        }
        set xs {}
        set ys {}
        foreach {y s} $points {
            lappend xs $y
            lappend ys $s
        }
        for {set i 1} {$i < [llength $xs]} {incr i} {
            if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
                error "gain.txt: OTA output not monotonic against its input"
            }
        }
        if {[lindex $xs 0] > -0.5 || [lindex $xs end] < 0.5} {
            error [format "gain.txt: OTA output spans %.3f to %.3f FS, not +-0.5" [lindex $xs 0] [lindex $xs end]]
        }
        set zero [measure::value_at $xs $ys 0.0]
        set table {}
        for {set k -20} {$k <= 20} {incr k} {
            set y [expr {0.025 * $k}]
            lappend table $y [expr {[measure::value_at $xs $ys $y] - $zero}]
        }
        lappend tables $table
    }
    return $tables
}

# Leakage of the operating states. leak.txt holds the differential current
# into the summing nodes with y1 at 0 and 0.5 FS in phase 1 and in phase 2
# with each bit, and the error of the voltage sampled on Cs1 at +-0.5 FS.
proc model_blocks::leakage {folder vdd} {
    variable clock_period
    variable ci1
    set path [file join $folder static leak.txt]
    if {![file exists $path]} {
        error "missing $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set currents {}
    set samples {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set value [lindex $fields end]
        if {![string is double -strict $value]} {
            error "$path: unread line: $line"
        }
        switch -- [lindex $fields 0] {
            leak {
                if {[llength $fields] != 4} { error "$path: unread line: $line" }
                dict set currents [lindex $fields 1],[lindex $fields 2] $value
            }
            sample {
                if {[llength $fields] != 3} { error "$path: unread line: $line" }
                dict set samples [lindex $fields 1] $value
            }
            default { error "$path: unread line: $line" }
        }
    }
    foreach key {0,1 0,2 0,3 0.5,1 0.5,2 0.5,3} {
        if {![dict exists $currents $key]} { error "$path: no current for $key" }
    }
    foreach key {0.5 -0.5} {
        if {![dict exists $samples $key]} { error "$path: no sampled error at $key FS" }
    }

    # Charge per period: phase 1, then phase 2 as the mean of both bits.
    # Charge into a summing node lowers its half of y1 by Q / Ci1.
    set charge {}
    foreach y1 {0 0.5} {
        dict set charge $y1 [expr {$clock_period / 2.0 * ([dict get $currents $y1,1]
            + ([dict get $currents $y1,2] + [dict get $currents $y1,3]) / 2.0)}]
    }
    set difference [expr {[dict get $charge 0.5] - [dict get $charge 0]}]
    set leak1 [expr {-$difference / ($ci1 * $vdd) / 0.5}]
    set sampled [expr {([dict get $samples 0.5] - [dict get $samples -0.5]) / 2.0}]
    return [list leak1 $leak1 leak_charge_fc [expr {1e15 * [dict get $charge 0.5]}] \
        leak_sample_uv [expr {1e6 * $sampled}]]
}

# Least-squares fit: returns the coefficients, the rms residual and each
# coefficient's standard error from the residual.
proc model_blocks::fit {regressors targets} {
    set coefficients [math::linearalgebra::leastSquaresSVD $regressors $targets]
    set sum 0.0
    foreach row $regressors target $targets {
        set model 0.0
        foreach x $row c $coefficients {
            set model [expr {$model + $x * $c}]
        }
        set sum [expr {$sum + ($target - $model) ** 2}]
    }
    set count [llength $targets]
    set unknowns [llength $coefficients]
    if {$count <= $unknowns} {
        error "fit: $count samples for $unknowns coefficients"
    }
    set normal [math::linearalgebra::matmul [math::linearalgebra::transpose $regressors] $regressors]
    set inverse [math::linearalgebra::solveGauss $normal [math::linearalgebra::mkIdentity $unknowns]]
    set variance [expr {$sum / ($count - $unknowns)}]
    set errors {}
    for {set i 0} {$i < $unknowns} {incr i} {
        lappend errors [expr {sqrt($variance * [lindex $inverse $i $i])}]
    }
    return [list $coefficients [expr {sqrt($sum / $count)}] $errors]
}

# Linear interpolation in a table of rows {x y}, held beyond its ends
proc model_blocks::lookup {table x} {
    set xs {}
    set ys {}
    foreach {a b} $table {
        lappend xs $a
        lappend ys $b
    }
    set x [expr {max([lindex $xs 0], min([lindex $xs end], $x))}]
    return [measure::value_at $xs $ys $x]
}

# States at the end of each phase 1 of the charge run, and the fits of each
# integrator's step against input, bit and state. The first integrator's step
# is t0 + t1 u - d0 v + b3 (u - v)^3 + state1 y1: its charge is linear in the
# input and the bit, and settling bends it against the DAC step u - v. Free
# terms in u^2 and u^3 came out within one standard error of zero here (at
# ss_hot, -7e-4 +- 7e-4 for u^3), so they would only replay the fit's noise. The summing-node error of
# each OTA (from the DC sweeps) is taken off each step first, since the model
# adds it from its own table; what is left in the state terms is leakage and
# the part of the finite gain that the DC sweep misses.
proc model_blocks::charge_figures {folder tables} {
    variable clock_period
    variable clock_start
    variable first_cycle
    variable cycles
    set rows [measure::read_table [file join $folder charge charge.txt] 5]
    set times [measure::column $rows 0]
    set y1s [measure::column $rows 2]
    set y2s [measure::column $rows 3]
    set supplies [measure::column $rows 4]

    set y1 {}
    set y2 {}
    for {set k $first_cycle} {$k <= $first_cycle + $cycles} {incr k} {
        set t [expr {$clock_start + ($k + 0.5) * $clock_period - 100e-9}]
        set supply [measure::value_at $times $supplies $t]
        lappend y1 [expr {[measure::value_at $times $y1s $t] / $supply}]
        lappend y2 [expr {[measure::value_at $times $y2s $t] / $supply}]
    }

    lassign $tables table1 table2
    set rows1 {}
    set steps1 {}
    set rows2 {}
    set steps2 {}
    # An input step in mid phase 2 couples into the summing nodes through
    # the plates' wiring, so the fit takes a term in the step as
    # well. The model leaves it out, since its input moves by far less than
    # a level from one cycle to the next.
    set plan [plan]
    lappend plan [lindex $plan end-1] 0
    set n 0
    foreach {u v} [lrange $plan 0 end-2] {
        set a [lindex $y1 $n]
        set b [lindex $y2 $n]
        set step [expr {[lindex $plan [expr {2 * $n + 2}]] - $u}]
        lappend rows1 [list 1.0 $u [expr {-$v}] [expr {($u - $v) ** 3}] $a $step]
        lappend steps1 [expr {[lindex $y1 [expr {$n + 1}]] - $a - 0.15 * [lookup $table1 $a]}]
        lappend rows2 [list $a [expr {-$v}] 1.0 $b $step]
        lappend steps2 [expr {[lindex $y2 [expr {$n + 1}]] - $b - 0.195 * [lookup $table2 $b]}]
        incr n
    }
    lassign [fit $rows1 $steps1] first residual1 errors1
    lassign [fit $rows2 $steps2] second residual2
    set figures {}
    foreach name {t0 t1 d0 b3 state1 input_step1} value $first error $errors1 {
        lappend figures $name $value ${name}_error $error
    }
    foreach name {c2 d2 offset2 state2 input_step2} value $second {
        lappend figures $name $value
    }
    set low Inf
    set high -Inf
    foreach a $y1 {
        set low [expr {min($low, $a)}]
        set high [expr {max($high, $a)}]
    }
    lappend figures residual1 $residual1 residual2 $residual2 y1_min $low y1_max $high
    return $figures
}

# Parameter file of the model: one name and value a line, table rows as
# "gain1 output error".
proc model_blocks::write_parameters {path figures tables} {
    set lines [list]
    foreach name {t0 t1 d0 b3 state1 c2 d2 offset2 state2} {
        lappend lines [format "%s %.9e" $name [dict get $figures $name]]
    }

    # No charge run in the chopped mode exists yet, so both chopper states
    # take the plain run's offset term.
    foreach name {offset_straight offset_swapped} {
        lappend lines [format "%s %.9e" $name [dict get $figures t0]]
    }
    foreach name {gain1 gain2} table $tables {
        foreach {y s} $table {
            lappend lines [format "%s %.4f %.9e" $name $y $s]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Every block figure of the corner, and the model's parameter file in folder.
proc model_blocks::simulate {folder vdd} {
    finish_runs [start_runs $folder $vdd]
    return [figures $folder $vdd]
}

proc model_blocks::figures {folder vdd} {
    check_logs $folder
    set tables [summing_tables $folder $vdd]
    set figures [leakage $folder $vdd]
    lappend figures {*}[charge_figures $folder $tables]
    write_parameters [file join $folder parameters.txt] $figures $tables
    foreach name {static charge} {
        dict set figures cpu_seconds_$name [measure::cpu_seconds [file join $folder $name]]
    }
    return $figures
}
