# gain: static residue gain, a least-squares slope over five inputs in each code, slow clock
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]
if {[llength $argv]} { stage::input_offset [lindex $argv 0] }

# 100 ns cycles leave about 72 ns for charge transfer; at tt 250 ns cycles gave the same figure
stage::clocking {100e-9}

# warm-up on the positive full-scale residue, eleven conversions (eight needed at ff_hot)
set warmup 11
set vins [stage::warmup $warmup 0.3975]
# five inputs over +-40 mV of each code centre (160 mV of residue), so that one
# reading's error weighs less than in a slope from two inputs 20 mV apart
set group {-0.04 -0.02 0.0 0.02 0.04}
foreach centre {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3} {
    foreach offset $group { lappend vins [expr {$centre + $offset}] }
}
set log [spice::run gain [stage::conversion_deck "gain, five inputs in each code" $vins $warmup]]
set cycles [stage::warmup_cycles gain $log $warmup]

# the inputs of a group must land in one code, whichever the comparators chose
set counted_vin {}
set counted_residue {}
set results [lrange [stage::results $log $vins] $warmup end]
for {set first 0} {$first < [llength $results]} {incr first [llength $group]} {
    set code [lindex $results $first 2]
    foreach result [lrange $results $first [expr {$first + [llength $group] - 1}]] {
        lassign $result vin residue chosen
        if {$chosen != $code} { error "inputs [lindex $results $first 0] and $vin fell in codes $code and $chosen" }
        lappend counted_vin $vin
        lappend counted_residue $residue
    }
}
puts "warmup_cycles = $cycles"
puts [format "error_pct = %.5f" [measure::gain_error_pct $counted_vin $counted_residue [llength $group]]]
foreach {name value} [stage::level_figures $log] { puts "$name = $value" }
