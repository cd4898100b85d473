# startup: cycles from the end of a 1 us supply ramp until a code-6 residue settles
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

set ramp 1e-6
set after 40
set tolerance [expr {0.0005 * $measure::full_scale}]

# conversions run through the ramp; count those sampled after it
set vins {}
set first 0
for {set index 0} {[stage::sample_time $index] < $ramp} {incr index} {
    lappend vins 0.3
    incr first
}
for {set index 0} {$index < $after} {incr index} { lappend vins 0.3 }
set supplies "Vdda vdda 0 pwl(0 0 1u {vdd})\nVddd vddd 0 pwl(0 0 1u {vdig})"
set log [spice::run startup [stage::conversion_deck "startup, 1 us supply ramp, code 6" $vins $first $supplies]]

set residues {}
foreach row [lrange [spice::conversions $log] $first end] { lappend residues [lindex $row 1] }
set cycles [measure::settled_after $residues $tolerance]
if {$cycles > $after - 8} { error "residue not settled within $after cycles of the ramp (last $cycles)" }
puts "cycles = $cycles"
