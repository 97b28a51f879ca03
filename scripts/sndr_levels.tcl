# SNDR of the loop model against input level, from one model bench run's folder

source [file join [file dirname [info script]] model_run.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/sndr_levels.tcl MODEL_RUN_FOLDER OUTPUT_CSV"
    exit 2
}
lassign $argv folder output
foreach name {parameters.txt noise_sequence.txt} {
    if {![file exists [file join $folder $name]]} {
        puts stderr "$folder has no $name: run the model bench at that corner first"
        exit 1
    }
}

set levels {-80 -70 -60 -50 -40 -30 -20 -12 -9 -6 -4 -3 -2 -1 0}
set program [model_run::compile $folder]
set rows [list "# written by scripts/sndr_levels.tcl from $folder" "level_dbfs,sndr_db"]
foreach level $levels {
    set bits [file join $folder levels_bits.txt]
    model_run::simulate $program $bits +params=[file join $folder parameters.txt] \
        +noise=[file join $folder noise_sequence.txt] +samples=131072 +settle=1024 \
        +amplitude=[expr {10 ** ($level / 20.0)}] +bin=29
    set figures [model_run::python scripts/spectrum.py $bits 29]
    lappend rows [format "%d,%.2f" $level [dict get $figures sndr_db]]
    puts "$level dBFS: [dict get $figures sndr_db] dB"
}
set handle [open $output w]
puts $handle [join $rows \n]
close $handle
