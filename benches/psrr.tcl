# psrr: 10 mVpp, 1.25 MHz on vdda, codes 0 and 6 alternating, rejection referred to the input
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# Twelve warm-up conversions (nine needed at ff_hot), alternating the full-scale
# codes with a quiet supply. The tone starts as the first counted conversion
# tracks, and 64 conversions span four of its periods, so it lands in bin 4 of
# each code's 32.
set warmup 12
set vins [stage::warmup $warmup]
for {set index 0} {$index < 64} {incr index} {
    lappend vins [expr {$index % 2 ? 0.3 : -0.3}]
}
set tone [stage::ns [expr {[stage::sample_time $warmup] - $stage::tracking}]]
set supplies "Vdda vdda 0 dc {vdd} sin({vdd} 5m 1.25meg $tone)\nVddd vddd 0 {vdig}"
set log [spice::run psrr [stage::conversion_deck "psrr, codes 0 and 6 with a tone on vdda" $vins $warmup $supplies]]
set cycles [stage::warmup_cycles psrr $log $warmup]
set residues {}
foreach row [lrange [stage::results $log $vins] $warmup end] {
    lassign $row vin residue code
    if {$code != [measure::ideal_code $vin]} { error "code $code for input $vin" }
    lappend residues $residue
}
puts "warmup_cycles = $cycles"
puts [format "rejection_db = %.3f" [measure::rejection_db 0.005 $residues 4]]
