# gain: static residue gain from two inputs in each code, slow clock
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]
if {[llength $argv]} { stage::input_offset [lindex $argv 0] }

# 250 ns cycles leave 220 ns for charge transfer
stage::clocking {250e-9}

set vins {0.0 0.0}
foreach centre {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3} {
    lappend vins [expr {$centre - 0.02}] [expr {$centre + 0.02}]
}
set log [spice::run gain [stage::conversion_deck "gain, two inputs in each code" $vins 2]]
set pairs_vin {}
set pairs_residue {}
foreach row [lrange [stage::results $log $vins] 2 end] {
    lassign $row vin residue code
    if {$code != [measure::ideal_code $vin]} { error "code $code for input $vin" }
    lappend pairs_vin $vin
    lappend pairs_residue $residue
}
puts [format "error_pct = %.5f" [measure::gain_error_pct $pairs_vin $pairs_residue]]
