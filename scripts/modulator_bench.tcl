# Modulator transients at five DC inputs, each its own ngspice run in its own folder, and the model at the same inputs

source [file join [file dirname [info script]] modulator_figures.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] model_run.tcl]

# Each transient takes about 9 CPU minutes, over twice the plan's 4, so CI
# runs the five inputs at tt and +0.25 FS alone at the other corners. All
# twenty transients would take CI past its CPU budget.
if {$env(SIGNOFF_CORNER) eq "tt"} {
    set inputs {-0.5 -0.25 0 0.25 0.5}
} else {
    set inputs {0.25}
}
set template benches/modulator.sp
set cells cells/modulator.spice

proc input_name {u} {
    set magnitude [string map {. p} [format %.2f [expr {abs($u)}]]]
    return [expr {$u < 0 ? "n$magnitude" : "p$magnitude"}]
}

# The template is a plain deck that includes the modulator and sets u. Each
# run replaces those two lines and includes the corner's header and netlist.
proc write_deck {path u} {
    global env template cells
    set handle [open $template r]
    set lines [split [read $handle] \n]
    close $handle

    set include_done 0
    set param_done 0
    set deck [list "* Modulator at u = $u FS, $env(SIGNOFF_CORNER)"]
    foreach line [lrange $lines 1 end] {
        if {[string match ".include cells/modulator.spice" $line]} {
            lappend deck ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
                ".include [file normalize $cells]"
            set include_done 1
        } elseif {[regexp {^\.param u=} $line]} {
            lappend deck ".param u=$u"
            set param_done 1
        } else {
            lappend deck $line
        }
    }
    if {!$include_done || !$param_done} {
        error "$template: no modulator include or no u parameter"
    }
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
}

# start every run, then wait for each
set runs {}
foreach u $inputs {
    set folder [file join $env(SIGNOFF_DIR) [input_name $u]]
    file delete -force $folder
    file mkdir $folder
    write_deck [file join $folder modulator.sp] $u
    lappend runs $u $folder [model_blocks::start $folder modulator.sp]
}

# the model's block simulations beside the transients
set blocks [file join $env(SIGNOFF_DIR) blocks]
file mkdir $blocks
set block_runs [model_blocks::start_runs $blocks $env(SIGNOFF_VDD)]

set failed 0
foreach {u folder pipe} $runs {
    read $pipe
    if {[catch {close $pipe} message]} {
        puts "input $u: ngspice failed: $message"
        set failed 1
    }
}

# The model without noise at the same inputs, from the same reset state,
# with the parameters of its own block simulations
set model_fractions {}
if {[catch {
    model_blocks::finish_runs $block_runs
    set block_figures [model_blocks::figures $blocks $env(SIGNOFF_VDD)]
    set program [model_run::compile $blocks]
    foreach u $inputs {
        set bits [file join $blocks bits_[input_name $u].txt]
        model_run::simulate $program $bits +params=[file join $blocks parameters.txt] \
            +samples=128 +offset=$u
        dict set model_fractions $u [model_run::ones_fraction $bits 128]
    }
} message]} {
    puts "model: $message"
    set failed 1
}

# figures of each run
set flips 0
set low Inf
set high -Inf
set slowest 0
set worst_error -1
foreach {u folder pipe} $runs {
    if {[catch {
        lassign [measure::run_cost $folder] seconds points
        set figures [modulator_figures $folder]
    } message]} {
        puts "input $u: $message"
        set failed 1
        continue
    }
    set name [input_name $u]
    measure::figure ones_fraction_$name [dict get $figures ones_fraction]
    measure::figure latch_flips_$name [dict get $figures latch_flips]
    measure::figure cpu_minutes_$name [expr {$seconds / 60.0}]
    measure::figure points_per_cycle_$name [expr {$points / 132.0}]
    measure::figure ms_per_point_$name [expr {1e3 * $seconds / $points}]
    if {[dict exists $model_fractions $u]} {
        set model_fraction [dict get $model_fractions $u]
        measure::figure model_ones_fraction_$name $model_fraction
        set error [expr {abs($model_fraction - [dict get $figures ones_fraction])}]
        set worst_error [expr {max($worst_error, $error)}]
    }
    if {$u == 0.25} {
        measure::figure ones_fraction [dict get $figures ones_fraction]
        measure::figure analog_power_uw [dict get $figures analog_power_uw]
    }
    incr flips [dict get $figures latch_flips]
    set low [expr {min($low, [dict get $figures ota1_cm_min_v])}]
    set high [expr {max($high, [dict get $figures ota1_cm_max_v])}]
    set slowest [expr {max($slowest, $seconds / 60.0)}]
}
if {$failed} {
    exit 1
}
measure::figure latch_flips $flips
measure::figure ota1_cm_min_v $low
measure::figure ota1_cm_max_v $high
measure::figure cpu_minutes_max $slowest
if {$worst_error < 0} {
    puts "model: no input compared"
    exit 1
}
measure::figure model_ones_error $worst_error
foreach name {cpu_seconds_static cpu_seconds_charge} {
    measure::figure model_$name [dict get $block_figures $name]
}
