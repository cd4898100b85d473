# gain: static residue gain from two inputs in each code, slow clock
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]
if {[llength $argv]} { stage::input_offset [lindex $argv 0] }

# 100 ns cycles leave about 72 ns for charge transfer; at tt 250 ns cycles gave the same figure
stage::clocking {100e-9}

# warm-up on the positive full-scale residue, eleven conversions (eight needed at ff_hot)
set warmup 11
set vins [stage::warmup $warmup 0.3975]
foreach centre {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3} {
    lappend vins [expr {$centre - 0.01}] [expr {$centre + 0.01}]
}
set log [spice::run gain [stage::conversion_deck "gain, two inputs in each code" $vins $warmup]]
set cycles [stage::warmup_cycles gain $log $warmup]

# both inputs of a pair must land in one code, whichever the comparators chose
set pairs_vin {}
set pairs_residue {}
foreach {first second} [lrange [stage::results $log $vins] $warmup end] {
    lassign $first vin1 residue1 code1
    lassign $second vin2 residue2 code2
    if {$code1 != $code2} { error "inputs $vin1 and $vin2 fell in codes $code1 and $code2" }
    lappend pairs_vin $vin1 $vin2
    lappend pairs_residue $residue1 $residue2
}
puts "warmup_cycles = $cycles"
puts [format "error_pct = %.5f" [measure::gain_error_pct $pairs_vin $pairs_residue]]
foreach {name value} [stage::level_figures $log] { puts "$name = $value" }
