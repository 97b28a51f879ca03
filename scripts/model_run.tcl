# Runs of the loop model in Icarus, and of the Python spectrum scripts

namespace eval model_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Compiles the model and its testbench into folder/model.vvp. chop_first is
# the chopper state of the first counted cycle, 1 straight or -1 swapped.
proc model_run::compile {folder {chop_first 1}} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    set program [file join $folder model.vvp]
    if {$chop_first ni {1 -1}} {
        error "chopper state of the first cycle must be 1 or -1, not $chop_first"
    }
    exec iverilog -g2012 -Pmodel_tb.CHOP_FIRST=$chop_first -o $program \
        [file join $root model model_tb.sv] [file join $root model modulator_model.sv] 2>@1
    return $program
}

# One model run. Its bits go to the given file, one a line, and the run's
# peak of abs(y1) is returned.
proc model_run::simulate {program bits args} {
    file delete -force $bits
    if {[catch {exec vvp -n $program +bits=$bits {*}$args} output]} {
        error "model run failed: $output"
    }
    if {[regexp -nocase {fatal|error} $output]} {
        error "model run failed: $output"
    }
    if {![file exists $bits]} {
        error "model run wrote no bits"
    }
    if {![regexp -line {^y1_peak = (\S+)$} $output -> peak] || ![string is double -strict $peak]} {
        error "model run printed no y1 peak: $output"
    }
    return $peak
}

# Fraction of ones in a bits file
proc model_run::ones_fraction {bits count} {
    set handle [open $bits r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] != $count} {
        error "$bits: [llength $lines] bits, expected $count"
    }
    set ones 0
    foreach line $lines {
        switch -- $line {
            0 {}
            1 { incr ones }
            default { error "$bits: not a bit: $line" }
        }
    }
    return [expr {double($ones) / $count}]
}

# Runs a Python script of the project and returns its "name = number" lines
# as a dict. Any other line, or none, is an error.
proc model_run::python {script args} {
    variable root
    if {[catch {exec python3 [file join $root $script] {*}$args 2>@1} output]} {
        error "$script failed: $output"
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$script: unread line: $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$script printed no figures"
    }
    return $figures
}
