# Sinc3 decimator through the stock OpenROAD flow, with its routing and timing figures

source [file join [file dirname [info script]] measure.tcl]

namespace eval decimator_flow {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable run [file join $root build decimator_flow]
    variable stage_folder ihp-sg13g2/sinc3_decimator/base
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc decimator_flow::read_file {path what} {
    if {![file isfile $path]} {
        error "missing $what: $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Report parsing

# Last count in a log. Every line with the tag must match the pattern, so a
# garbled last line can't hand over an earlier count.
proc decimator_flow::last_count {text tag pattern what} {
    set counts {}
    foreach line [split $text \n] {
        if {[string first $tag $line] < 0} {
            continue
        }
        if {![regexp $pattern $line -> count]} {
            error "unparsed $what line: [string trim $line]"
        }
        lappend counts $count
    }
    if {[llength $counts] == 0} {
        error "no $what in the log"
    }
    return [lindex $counts end]
}

# The report is empty when routing is clean, so its count must agree with the
# router's own last count in the log.
proc decimator_flow::drc_count {report log} {
    set listed [regexp -all -line {^violation type: \S} [read_file $report "routing DRC report"]]
    set logged [last_count [read_file $log "routing log"] DRT-0199 \
        {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.\s*$} "routing violation count"]
    if {$listed != $logged} {
        error "$report lists $listed violations, the routing log $logged"
    }
    return $listed
}

proc decimator_flow::antenna_count {report log} {
    set listed [regexp -all -line {^Net: \S} [read_file $report "antenna report"]]
    set logged [last_count [read_file $log "routing log"] ANT-0002 \
        {\[INFO ANT-0002\] Found ([0-9]+) net violations\.\s*$} "antenna net count"]
    if {$listed != $logged} {
        error "$report lists $listed nets, the routing log $logged"
    }
    return $listed
}

# Lines "name = number" of a timing run, each name given exactly once
proc decimator_flow::timing_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {[dict exists $figures $name]} {
                error "timing run gives $name twice"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "timing run gives no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "timing run gives $name = $value"
        }
    }
    return $figures
}

# worst of setup and hold at one corner
proc decimator_flow::corner_slack {figures} {
    expr {min([dict get $figures setup_ns], [dict get $figures hold_ns])}
}

# Wall, user and system seconds from /usr/bin/time -f "%e %U %S"
proc decimator_flow::run_time {path} {
    set lines [split [string trim [read_file $path "run time"]] \n]
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)$} [lindex $lines end] -> wall user system]} {
        error "$path: unread time line"
    }
    return [list $wall [expr {$user + $system}]]
}

# Timing run (inside openroad, one corner)

proc decimator_flow::quiet {command} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $command} message]
    set text [string trim [sta::redirect_string_end]]
    if {$failed} {
        error $message
    }
    return $text
}

proc decimator_flow::corner_timing {corner} {
    variable root
    variable run
    variable stage_folder
    variable libraries
    set results [file join $run results $stage_folder]

    read_liberty [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $libraries $corner]]
    read_db [file join $results 6_final.odb]
    set sdc [file join $root flow sinc3_decimator.sdc]
    set text [quiet [list read_sdc $sdc]]
    if {$text ne ""} {
        error "$sdc: $text"
    }

    # The SDC carries the same derate for the flow's repairs. We set it again
    # so that the figures keep it whatever the SDC says.
    set_timing_derate -early -cell_delay 0.95
    set_timing_derate -early -net_delay 0.95
    set_timing_derate -late -cell_delay 1.05
    set_timing_derate -late -net_delay 1.05
    set ::sta_recovery_removal_checks_enabled 1
    set_propagated_clock [all_clocks]

    set spef [file join $results 6_final.spef]
    set text [quiet [list read_spef $spef]]
    if {$text ne ""} {
        error "$spef: $text"
    }

    # CTS dummy loads drive no net, so only they may lack parasitics
    set block [ord::get_db_block]
    foreach line [split [quiet {report_parasitic_annotation -report_unannotated}] \n] {
        set pin [string trim $line]
        if {![string match */* $pin]} {
            continue
        }
        set iterm [$block findITerm $pin]
        if {$iterm eq "NULL" || [$iterm getNet] ne "NULL"} {
            error "no parasitics on the driver $pin"
        }
    }

    set text [quiet {check_setup -verbose}]
    if {$text ne ""} {
        error "check_setup: $text"
    }

    # cells and their area, fillers left out
    set cells 0
    set area 0.0
    set micron [$block getDbUnitsPerMicron]
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master isFiller]} {
            continue
        }
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }

    # setup with recovery, hold with removal
    puts "setup_ns = [worst_slack -max]"
    puts "hold_ns = [worst_slack -min]"
    puts "cells = $cells"
    puts "area_um2 = $area"
}

# Flow and figures

proc decimator_flow::run_flow {} {
    variable root
    variable run
    file delete -force $run
    file mkdir $run
    set here [pwd]
    cd $run
    set failed [catch {
        exec /usr/bin/time -f "%e %U %S" -o time.txt \
            make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] >flow.log 2>@1
    } message]
    cd $here
    if {$failed} {
        error "flow failed ($message), see $run/flow.log"
    }
    return [run_time [file join $run time.txt]]
}

proc decimator_flow::timing {corner} {
    variable script
    set ::env(DECIMATOR_FLOW_CORNER) $corner
    set failed [catch {
        exec openroad -exit -no_init -threads 1 $script 2>@1
    } output]
    unset ::env(DECIMATOR_FLOW_CORNER)
    if {$failed} {
        error "$corner timing run failed: $output"
    }
    return [timing_figures $output {setup_ns hold_ns cells area_um2}]
}

proc decimator_flow::main {} {
    variable run
    variable stage_folder
    lassign [run_flow] wall cpu
    set reports [file join $run reports $stage_folder]
    set log [file join $run logs $stage_folder 5_2_route.log]
    set drc [drc_count [file join $reports 5_route_drc.rpt] $log]
    set antenna [antenna_count [file join $reports drt_antennas.log] $log]

    set slow [timing slow]
    set fast [timing fast]

    measure::figure violations [expr {$drc + $antenna}]
    foreach corner {slow fast} {
        set figures [set $corner]
        measure::figure slack_${corner}_ns [corner_slack $figures]
        measure::figure slack_${corner}_setup_ns [dict get $figures setup_ns]
        measure::figure slack_${corner}_hold_ns [dict get $figures hold_ns]
    }
    measure::figure drc_violations $drc
    measure::figure antenna_nets $antenna
    measure::figure cells [dict get $slow cells]
    measure::figure area_um2 [dict get $slow area_um2]
    measure::figure flow_wall_s $wall
    measure::figure flow_cpu_s $cpu
}

if {[info exists ::env(DECIMATOR_FLOW_CORNER)] && [info commands read_db] ne ""} {
    decimator_flow::corner_timing $::env(DECIMATOR_FLOW_CORNER)
} elseif {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch decimator_flow::main message]} {
        puts stderr "decimator_flow: $message"
        exit 1
    }
}
