# noise: input-referred estimate from the charge-transfer .noise run and the sampled kT/C terms
source [file join [file dirname [info script]] .. scripts measure.tcl]
measure::enter_run_folder

set output_rms [lindex [measure::fields [measure::read_log run.log] noise output_rms 1] 0]
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
puts [format "input_uvrms = %.3f" [expr {1e6 * [measure::input_noise $output_rms $kelvin]}]]
