# gain: static residue gain, a least-squares slope over three inputs in each code, slow clock
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# 75 ns cycles leave about 47 ns for charge transfer, more than twice the 21 ns in which
# the residue settles to 0.05 % FS; at tt 100 and 250 ns cycles gave the same figure
stage::clocking {75e-9}

# three inputs over +-40 mV of each code centre (160 mV of residue)
set warmup 14
set vins [concat [stage::warmup $warmup] [stage::gain_inputs {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}]]
set log [spice::run gain [stage::conversion_deck "gain, three inputs in each code" $vins $warmup]]
puts "warmup_cycles = [stage::warmup_cycles gain $log $warmup]"
set rows [lrange [stage::results $log $vins] $warmup end]
puts [format "error_pct = %.5f" [stage::gain_error_pct $rows]]
foreach {name value} [stage::level_figures $log] { puts "$name = $value" }
