# Model SNDR at one corner: block simulations, then the loop model with noise and a spectrum

source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] model_run.tcl]

# 2^17 samples after 1024 settling cycles, a -6 dBFS sine in bin 29 (33.2 Hz)
set samples 131072
set settle 1024
set tone_bin 29
set amplitude 0.5
set noise_seed 20261222

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

set figures [model_blocks::simulate $folder $vdd]

set noise [model_run::python scripts/noise_sequence.py [file join $folder static noise.txt] $vdd \
    $env(SIGNOFF_TEMP) [expr {$samples + $settle}] $noise_seed [file join $folder noise_sequence.txt]]

set program [model_run::compile $folder]
set spectrum {}
foreach chop {0 1} suffix {"" _chop} {
    set bits [file join $folder bits$suffix.txt]
    model_run::simulate $program $bits \
        +params=[file join $folder parameters.txt] +noise=[file join $folder noise_sequence.txt] \
        +samples=$samples +settle=$settle +amplitude=$amplitude +bin=$tone_bin +chop=$chop
    dict for {name value} [model_run::python scripts/spectrum.py $bits $tone_bin] {
        dict set spectrum $name$suffix $value
    }
}

foreach {name value} [concat $spectrum $noise] {
    measure::figure $name $value
}
puts "note: the noise_* figures are estimates from .noise plus kT/C, since the devices are silent in a transient"
puts "note: hd3_dbc holds the noise in its nine bins, so a figure within a few dB of hd3_floor_dbc is not resolved"
puts "note: the chopped mode takes both chopper states' offset terms from the plain charge run"
foreach name {t0 t1 d0 b3 b3_error state1 state1_error c2 d2 offset2 state2 residual1 residual2
              y1_min y1_max leak_charge_fc leak_sample_uv cpu_seconds_static cpu_seconds_charge} {
    measure::figure $name [dict get $figures $name]
}
