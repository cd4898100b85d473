# settling: full-scale residue steps at 20 MS/s against the same inputs with a 500 ns charge transfer
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]
if {[llength $argv]} { stage::input_offset [lindex $argv 0] }

# five 50 ns cycles, then two with 525 ns of charge transfer
stage::clocking {50e-9 50e-9 50e-9 50e-9 50e-9 550e-9 550e-9}
set vins {0.0 0.3975 -0.3975 0.3975 -0.3975 0.3975 -0.3975}
set log [spice::run settling [stage::conversion_deck "settling, residue +-0.39 V" $vins 1]]
set rows [stage::results $log $vins]

set fast [list [lindex $rows 3 1] [lindex $rows 4 1]]
set settled [list [lindex $rows 5 1] [lindex $rows 6 1]]
foreach value $settled {
    if {abs($value) < 0.3} { error "settled residue $value V is not a full-scale step" }
}
puts [format "error_pct = %.5f" [measure::settling_error_pct $fast $settled]]
