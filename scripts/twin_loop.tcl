# Leakage twin follower loops: sc1 with each loop cut at its twin node, an AC run, and the margins

source [file join [file dirname [info script]] model_blocks.tcl]

namespace eval twin_loop {
    variable followers {down_p up_p down_n up_n}
}

# The sc1 subcircuit of a netlist with the gate of each OTA input beside a
# twin node moved to a node of its own. That input is the device whose gate
# is the twin node and whose drain or source is the OTA's mirror node, in the
# schematic and in an extracted netlist alike.
proc twin_loop::cut {text} {
    variable followers
    set lines {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        lappend lines $line
    }
    set found [dict create]
    set inside 0
    set result {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "sc1"}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [regexp {^[xm]} $first] && [llength $fields] >= 6
                  && [regexp {^sg13_lv_[np]mos$} [lindex $fields 5]]} {
            lassign [lrange $fields 1 4] drain gate source
            foreach follower $followers {
                lassign [split $follower _] side half
                if {$gate eq "twin_${side}_$half"
                        && "twin_${side}_mirror_$half" in [list $drain $source]} {
                    set fields [lreplace $fields 2 2 twin_sense_$follower]
                    dict incr found $follower
                    set line [join $fields " "]
                }
            }
        }
        lappend result $line
    }
    foreach follower $followers {
        if {![dict exists $found $follower]} {
            error "sc1 has no OTA input beside the twin node of $follower"
        }
    }
    return [join $result \n]
}

proc twin_loop::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc twin_loop::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Writes the cut netlist and the deck into folder, runs ngspice there and
# returns the log.
proc twin_loop::simulate {folder} {
    write_file [file join $folder cut.spice] [cut [read_file $::env(SIGNOFF_NETLIST)]]
    model_blocks::write_deck benches/twin_loop.sp [file join $folder twin_loop.sp] cut.spice
    model_blocks::finish [model_blocks::start $folder twin_loop.sp] twin_loop
    return [settled [measure::log_text $folder]]
}

# The log, unless its operating point came from ngspice's transient fallback,
# which is no DC solution for an AC run
proc twin_loop::settled {log} {
    if {[measure::op_fallback $log]} {
        error "the operating point did not converge and ngspice fell back to a transient one, which is no DC solution"
    }
    return $log
}

# The tail headroom and supply current lines that the deck echoes
proc twin_loop::tails {log} {
    variable followers
    set figures {}
    foreach name [concat [lmap follower $followers {string cat tail_ $follower _v}] twin_supply_ua] {
        if {![regexp "\n$name = (\\S+)" $log -> value]} {
            error "run.log has no $name"
        }
        lappend figures $name $value
    }
    return $figures
}

# Margins from loop_FOLLOWER.txt, each frequency and the return ratio as real
# and imaginary parts. A follower whose return ratio stays below one at every
# frequency has no crossover and no margin: it is stable and does not track,
# and it is named. The lowest margin is taken over the others, and with none
# left the run fails.
proc twin_loop::margins {folder} {
    variable followers
    set figures {}
    set lowest ""
    set idle {}
    foreach follower $followers {
        set rows [measure::read_table [file join $folder loop_$follower.txt] 3]
        set freqs [measure::column $rows 0]
        set gains {}
        set peak 0.0
        foreach row $rows {
            lassign $row frequency re im
            lappend gains [list $re $im]
            set peak [expr {max($peak, hypot($re, $im))}]
        }
        lassign [lindex $gains 0] re im
        lappend figures dc_gain_${follower}_db [expr {20.0 * log10(hypot($re, $im))}]
        if {$peak <= 1.0} {
            lappend idle $follower
            continue
        }
        lassign [measure::phase_margin $freqs $gains] margin unity
        lappend figures margin_${follower}_deg $margin unity_${follower}_hz $unity
        if {$lowest eq "" || $margin < $lowest} {
            set lowest $margin
        }
    }
    if {$lowest eq ""} {
        error "no twin follower loop crosses unity gain"
    }
    lappend figures phase_margin_deg $lowest followers_without_crossover [llength $idle]
    return [list $figures $idle]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder $env(SIGNOFF_DIR)
    set figures [twin_loop::tails [twin_loop::simulate $folder]]
    lassign [twin_loop::margins $folder] margins idle
    foreach {name value} [concat $figures $margins] {
        measure::figure $name $value
    }
    if {[llength $idle] > 0} {
        puts "note: no unity-gain crossover, so no phase margin, for the followers [join $idle {, }]; their loop gain is below one at every frequency"
    }
    measure::figure cpu_seconds [measure::cpu_seconds $folder]
}
