# transfer: residue at every code centre, largest residue over 95% of the range, power
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# a 20 mV limit leaves room for the coarser tolerance and 1 ns steps
stage::precision 1e-3 1e-9

set centres {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}
set warmup {0.0}

# first pass: code centres and the ends of the range
set vins [concat $warmup $centres {-0.38 0.38}]
set log [spice::run_tight_on_failure transfer_pass1 [stage::conversion_deck "transfer, code centres" $vins 1]]
set rows [lrange [stage::results $log $vins] 1 end]
set power [stage::power_mw $log]

set centre_vins {}
set centre_residues {}
foreach row [lrange $rows 0 6] {
    lassign $row vin residue code
    if {$code != [measure::ideal_code $vin]} { puts "note: code $code at the centre $vin" }
    lappend centre_vins $vin
    lappend centre_residues $residue
}
set residues {}
foreach row $rows { lappend residues [lindex $row 1] }

# second pass: bisect every code edge between its neighbouring centres, all six at once;
# four steps leave each edge inside a 6.25 mV bracket
set brackets {}
foreach threshold $measure::thresholds {
    lappend brackets [list [expr {$threshold - 0.05}] [expr {$threshold + 0.05}]]
}
for {set step 0} {$step < 4} {incr step} {
    set midpoints {}
    foreach bracket $brackets {
        lappend midpoints [expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}]
    }
    set vins [concat {0.0} $midpoints]
    set log [spice::run_tight_on_failure transfer_edge$step [stage::conversion_deck "transfer, edge search $step" $vins 1]]
    set next {}
    foreach row [lrange [stage::results $log $vins] 1 end] bracket $brackets edge {0 1 2 3 4 5} {
        lassign $row vin residue code
        lappend residues $residue
        lassign $bracket below above
        lappend next [measure::bisect $below $above $vin $code $edge]
    }
    set brackets $next
}
foreach bracket $brackets edge {0 1 2 3 4 5} {
    puts [format "edge %d found between %.4f and %.4f V" $edge {*}$bracket]
}

puts [format "residue_error_mv = %.4f" [measure::residue_error_mv $centre_vins $centre_residues]]
puts [format "residue_peak_mv = %.4f" [measure::peak_residue_mv $residues]]
puts [format "power_mw = %.4f" $power]
