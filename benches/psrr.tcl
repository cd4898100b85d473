# psrr: 10 mVpp, 1.25 MHz on vdda, codes 0 and 6 alternating, rejection referred to the input
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# 64 conversions span four periods of the tone, so it lands in bin 4 of each code's 32
set vins {0.0}
for {set index 0} {$index < 64} {incr index} {
    lappend vins [expr {$index % 2 ? 0.3 : -0.3}]
}
set supplies "Vdda vdda 0 dc {vdd} sin({vdd} 5m 1.25meg 50n)\nVddd vddd 0 {vdig}"
set log [spice::run psrr [stage::conversion_deck "psrr, codes 0 and 6 with a tone on vdda" $vins 1 $supplies]]
set residues {}
foreach row [lrange [stage::results $log $vins] 1 end] {
    lassign $row vin residue code
    if {$code != [measure::ideal_code $vin]} { error "code $code for input $vin" }
    lappend residues $residue
}
puts [format "rejection_db = %.3f" [measure::rejection_db 0.005 $residues 4]]
