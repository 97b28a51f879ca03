# Third harmonic of the loop model with y1's swing scaled down, or with OTA1's gain held to a wider swing

source [file join [file dirname [info script]] model_run.tcl]

namespace eval hd3_mend {
    # the model bench's record
    variable samples 131072
    variable settle 1024
    variable tone_bin 29
    variable amplitude 0.5

    variable swing_factors {1.0 0.85 0.7 0.6 0.5}
    variable gain_factors {1.25 1.5 2.0}
}

# Parameter file as a list of {name values}
proc hd3_mend::read_parameters {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "$path: unread line: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "$path: unread line: $line"
            }
        }
        lappend rows [list [lindex $fields 0] [lrange $fields 1 end]]
    }
    if {[llength $rows] == 0} {
        error "$path: no parameters"
    }
    return $rows
}

# y1's swing scaled by k: every charge of the first integrator scales with
# a1 = Cs1 / Ci1, and c2 rises by 1 / k so that c2 a1, and with it the
# loop's noise transfer, stays as it is.
proc hd3_mend::scale_swing {rows k} {
    set scaled {}
    foreach row $rows {
        lassign $row name values
        switch -- $name {
            t0 - t1 - d0 - b3 - offset_straight - offset_swapped {
                set values [list [expr {[lindex $values 0] * $k}]]
            }
            c2 {
                set values [list [expr {[lindex $values 0] / $k}]]
            }
        }
        lappend scaled [list $name $values]
    }
    return $scaled
}

# The loop's two cubic terms one at a time: b3 set to zero leaves e1 alone,
# and a flat e1 table leaves b3 alone.
proc hd3_mend::without {rows names} {
    set kept {}
    foreach row $rows {
        lassign $row name values
        if {$name eq "b3" && "b3" in $names} {
            set values 0.0
        } elseif {$name eq "gain1" && "e1" in $names} {
            continue
        }
        lappend kept [list $name $values]
    }
    return $kept
}

# OTA1's gain curve stretched along its output by s: e1(y) becomes
# s e1(y / s), the same gain at the centre held s times further out.
proc hd3_mend::stretch_gain {rows s} {
    set stretched {}
    foreach row $rows {
        lassign $row name values
        if {$name eq "gain1"} {
            lassign $values y error
            set values [list [expr {$y * $s}] [expr {$error * $s}]]
        }
        lappend stretched [list $name $values]
    }
    return $stretched
}

proc hd3_mend::write_parameters {path rows} {
    set handle [open $path w]
    foreach row $rows {
        lassign $row name values
        puts $handle [join [concat $name [lmap value $values {format %.9e $value}]] " "]
    }
    close $handle
}

# the noise sequence with its kT/C column scaled
proc hd3_mend::scale_ktc {from to factor} {
    set input [open $from r]
    set output [open $to w]
    set count 0
    while {[gets $input line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            close $input
            close $output
            error "$from: unread line: $line"
        }
        lassign $fields ota1 ktc
        puts $output [format "%s %.6e" $ota1 [expr {$ktc * $factor}]]
        incr count
    }
    close $input
    close $output
    if {$count == 0} {
        error "$from: no noise"
    }
}

# Noise-free runs for the harmonic, which the noise would hide near
# -100 dBc, with the fitted b3 and with e1 alone, and one run with noise for
# the SNDR.
proc hd3_mend::measure {program work rows noise} {
    variable samples
    variable settle
    variable tone_bin
    variable amplitude
    set params [file join $work parameters.txt]
    set bits [file join $work bits.txt]
    set common [list +params=$params +samples=$samples +settle=$settle +amplitude=$amplitude +bin=$tone_bin]

    write_parameters $params [without $rows b3]
    model_run::simulate $program $bits {*}$common
    set alone [model_run::python scripts/spectrum.py $bits $tone_bin]

    write_parameters $params $rows
    set peak [model_run::simulate $program $bits {*}$common]
    set quiet [model_run::python scripts/spectrum.py $bits $tone_bin]
    model_run::simulate $program $bits {*}$common +noise=$noise
    set noisy [model_run::python scripts/spectrum.py $bits $tone_bin]
    return [dict create y1_peak $peak hd3_noise_free [dict get $quiet hd3_dbc] \
        hd3_e1_alone [dict get $alone hd3_dbc] hd3 [dict get $noisy hd3_dbc] \
        floor [dict get $noisy hd3_floor_dbc] sndr [dict get $noisy sndr_db]]
}

# The corner's supply, from the header that the bench ran with
proc hd3_mend::supply {folder} {
    set path [file join $folder header.spice]
    if {![file exists $path]} {
        error "missing $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "$path: no supply voltage"
    }
    return $vdd
}

proc hd3_mend::run {folder output} {
    variable swing_factors
    variable gain_factors
    set vdd [supply $folder]
    set base [read_parameters [file join $folder parameters.txt]]
    set noise [file join $folder noise_sequence.txt]
    if {![file exists $noise]} {
        error "missing $noise"
    }
    set work [file join $folder mend]
    file mkdir $work
    set program [model_run::compile $work]

    set rows [list "# written by scripts/hd3_mend.tcl from $folder, plain mode" \
        "mend,factor,y1_peak_fs,swing_per_output_v,hd3_dbc_noise_free,hd3_dbc_e1_alone,hd3_dbc,hd3_floor_dbc,sndr_db,sndr_db_smaller_cs1"]
    set cases {}
    foreach factor $swing_factors {
        lappend cases swing $factor [scale_swing $base $factor]
    }
    foreach factor $gain_factors {
        lappend cases gain $factor [stretch_gain $base $factor]
    }
    lappend cases b3_alone 1.0 [without $base e1] neither 1.0 [without $base {b3 e1}]
    foreach {mend factor case} $cases {
        set figures [measure $program $work $case $noise]

        # Cs1 scaled down by k raises the kT/C power by 1 / k, while Ci1
        # scaled up by 1 / k leaves it as it is.
        set smaller_cs1 ""
        if {$mend eq "swing"} {
            set scaled_noise [file join $work noise_ktc.txt]
            scale_ktc $noise $scaled_noise [expr {1.0 / sqrt($factor)}]
            set smaller_cs1 [format %.2f [dict get [measure $program $work $case $scaled_noise] sndr]]
        }
        set peak [dict get $figures y1_peak]
        set line [format "%s,%.2f,%.4f,%.4f,%.2f,%.2f,%.2f,%.2f,%.2f,%s" $mend $factor $peak \
            [expr {$peak * $vdd / 2.0}] [dict get $figures hd3_noise_free] [dict get $figures hd3_e1_alone] \
            [dict get $figures hd3] [dict get $figures floor] [dict get $figures sndr] $smaller_cs1]
        lappend rows $line
        puts $line
    }
    set handle [open $output w]
    puts $handle [join $rows \n]
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/hd3_mend.tcl MODEL_RUN_FOLDER OUTPUT_CSV"
        exit 2
    }
    if {[catch {hd3_mend::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
