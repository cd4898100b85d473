# transfer: residue at every code centre, largest residue over 95% of the range, power
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# a 20 mV limit leaves room for the coarser tolerance and 1 ns steps
stage::precision 1e-3 1e-9

set centres {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}
# Fourteen warm-up conversions. While the output common mode settles, the held residue
# first repeats within 0.01 % FS after three conversions at tt and nine at ff_hot, and at
# reltol 1e-3 single steps at ff_hot still jitter by about 0.04 mV around the drift.
set warmup 14
set warmups {}

# Every pass warms up on the positive full-scale residue: a zero residue repeats
# within microvolts while the output common mode is still moving.
set warm 0.3975

# first pass: code centres and the ends of the range
proc first_pass {name} {
    global centres warmup warmups warm
    set vins [concat [stage::warmup $warmup $warm] $centres {-0.38 0.38}]
    set log [spice::run_tight_on_failure $name [stage::conversion_deck "transfer, code centres" $vins $warmup]]
    lappend warmups [stage::warmup_cycles $name $log $warmup]
    return [list $log [lrange [stage::results $log $vins] $warmup end]]
}

# Solver comparison, outside sign-off: the code centres under both solvers, which
# must agree within 0.2 mV, and nothing else.
if {[info exists ::env(TUSRA_SOLVERS)]} {
    foreach solver {klu sparse} {
        stage::solver $solver
        lassign [first_pass transfer_$solver] log rows
        set residues($solver) {}
        foreach row [lrange $rows 0 6] { lappend residues($solver) [lindex $row 1] }
        puts [format "residue_error_mv_$solver = %.4f" [measure::residue_error_mv $centres $residues($solver)]]
    }
    foreach klu $residues(klu) sparse $residues(sparse) vin $centres {
        puts [format "centre %+.1f V: %+.4f mV (klu), %+.4f mV (sparse)" $vin [expr {1000 * $klu}] [expr {1000 * $sparse}]]
    }
    puts "warmup_cycles = [tcl::mathfunc::max {*}$warmups]"
    set apart [expr {1000 * [measure::worst_difference solvers $residues(klu) $residues(sparse)]}]
    if {$apart > 0.2} { error [format "solvers: code centres %.4f mV apart, more than 0.2" $apart] }
    puts [format "solver_difference_mv = %.4f" $apart]
    exit
}

lassign [first_pass transfer_pass1] log rows
set power [stage::power_mw $log]
set levels [stage::level_figures $log]

set centre_residues {}
foreach row [lrange $rows 0 6] {
    lassign $row vin residue code
    if {$code != [measure::ideal_code $vin]} { puts "note: code $code at the centre $vin" }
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
    set vins [concat [stage::warmup $warmup $warm] $midpoints]
    set log [spice::run_tight_on_failure transfer_edge$step [stage::conversion_deck "transfer, edge search $step" $vins $warmup]]
    lappend warmups [stage::warmup_cycles transfer_edge$step $log $warmup]
    set next {}
    foreach row [lrange [stage::results $log $vins] $warmup end] bracket $brackets edge {0 1 2 3 4 5} {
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

puts "warmup_cycles = [tcl::mathfunc::max {*}$warmups]"
puts [format "residue_error_mv = %.4f" [measure::residue_error_mv $centres $centre_residues]]
puts [format "residue_peak_mv = %.4f" [measure::peak_residue_mv $residues]]
puts [format "power_mw = %.4f" $power]
foreach {name value} $levels { puts "$name = $value" }
