# Sinc3 decimator testbench and reset test in Icarus, each in its own folder

source [file join [file dirname [info script]] measure.tcl]

namespace eval decimator {
    variable compiler iverilog
    variable simulator vvp

    # mismatches that the decimator testbench shows
    variable mismatches {
        {^word [0-9]+: data [0-9a-fxz]+, reference [0-9a-f]+$}
        {^word [0-9]+: valid [01xz] after bit -?[0-9]+$}
    }
}

# Compiles sources with top as the root and runs it in folder. The compiler
# must stay silent, because a warning in a testbench is a bug in it.
proc decimator::simulate {folder top sources} {
    variable compiler
    variable simulator
    foreach tool [list $compiler $simulator] {
        if {[auto_execok $tool] eq ""} {
            error "$top: $tool not found"
        }
    }
    file delete -force $folder
    file mkdir $folder
    set image [file join $folder $top.vvp]
    set compile_log [file join $folder compile.log]

    set sources [lmap source $sources {file normalize $source}]
    if {[catch {exec $compiler -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources \
                    >& $compile_log}]} {
        error "$top: compile failed, see $compile_log"
    }
    if {[file size $compile_log] > 0} {
        error "$top: compiler messages in $compile_log"
    }

    set here [pwd]
    cd $folder
    set failed [catch {exec $simulator -n $top.vvp >& run.log}]
    cd $here
    if {$failed} {
        error "$top: simulation failed, see [file join $folder run.log]"
    }
    return [file join $folder run.log]
}

# Reads a testbench log. Every line must be one of the figures in names, as
# "name = count", or match one of the patterns in notes. Returns the figures
# as a dict and the other lines.
proc decimator::read_log {path names {notes {}}} {
    if {![file exists $path]} {
        error "missing log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set figures [dict create]
    set shown {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$line eq ""} {
            continue
        }
        if {[regexp {^([a-z_]+) = ([0-9]+)$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "$path line $number: $name repeated"
            }
            dict set figures $name [expr {$value}]
            continue
        }
        set known 0
        foreach pattern $notes {
            if {[regexp $pattern $line]} {
                set known 1
            }
        }
        if {!$known} {
            error "$path line $number: not read: $line"
        }
        lappend shown $line
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: no $name line"
        }
    }
    return [list $figures $shown]
}

proc decimator::bench {directory} {
    variable mismatches
    set log [simulate [file join $directory decimator] decimator_tb \
                 {benches/decimator_tb.sv model/modulator_model.sv rtl/sinc3_decimator.sv}]
    lassign [read_log $log {failures words_compared} $mismatches] figures shown
    foreach line $shown {
        puts $line
    }
    if {[dict get $figures words_compared] < 300} {
        error "$log: only [dict get $figures words_compared] words compared"
    }

    set log [simulate [file join $directory reset] decimator_reset_tb \
                 {benches/decimator_reset_tb.sv rtl/sinc3_decimator.sv}]
    lassign [read_log $log {unknown_outputs}] reset_figures
    return [dict merge $figures $reset_figures]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {decimator::bench $env(SIGNOFF_DIR)} figures]} {
        puts $figures
        exit 1
    }
    foreach name {failures words_compared unknown_outputs} {
        measure::figure $name [dict get $figures $name]
    }
}
