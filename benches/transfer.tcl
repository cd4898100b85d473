# transfer: residue at every code centre, largest residue over 95% of the range, power
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# a 20 mV limit leaves room for the coarser tolerance and 1 ns steps
stage::precision 1e-3 1e-9 gear

set centres {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}
# While the output common mode and the bias loops settle, the held residue first repeats within
# 0.01 % FS after nine to twelve conversions, and at ss_hot fourteen were not enough.
set warmup 20
set first_pass [concat [stage::warmup $warmup] $centres {-0.38 0.38}]

# Solver comparison, outside sign-off: the code centres under both solvers, which
# must agree within 0.2 mV, and nothing else.
if {[info exists ::env(TUSRA_SOLVERS)]} {
    foreach solver {klu sparse} {
        stage::solver $solver
        set log [spice::run_tight_on_failure transfer_$solver [stage::conversion_deck "transfer, code centres" $first_pass $warmup]]
        stage::warmup_cycles transfer_$solver $log $warmup
        set residues($solver) {}
        foreach row [lrange [stage::results $log $first_pass] $warmup [expr {$warmup + 6}]] { lappend residues($solver) [lindex $row 1] }
        puts [format "residue_error_mv_$solver = %.4f" [measure::residue_error_mv $centres $residues($solver)]]
    }
    foreach klu $residues(klu) sparse $residues(sparse) vin $centres {
        puts [format "centre %+.1f V: %+.4f mV (klu), %+.4f mV (sparse)" $vin [expr {1000 * $klu}] [expr {1000 * $sparse}]]
    }
    set apart [expr {1000 * [measure::worst_difference solvers $residues(klu) $residues(sparse)]}]
    if {$apart > 0.2} { error [format "solvers: code centres %.4f mV apart, more than 0.2" $apart] }
    puts [format "solver_difference_mv = %.4f" $apart]
    exit
}

# Edge search in the same transient: four bisection steps on each of the six code
# edges, one edge a conversion, each starting between its neighbouring centres. At
# each pause, 10 ns into a charge transfer while the input switches are open, the
# bit of the conversion just decided narrows its edge's bracket and the next
# conversion's input is set. Four steps leave each edge inside a 6.25 mV bracket.
set steps 4
set edges [llength $measure::thresholds]
set searched [expr {$steps * $edges}]
set count [expr {[llength $first_pass] + $searched}]
set half_supply [expr {$::env(SIGNOFF_VDIG) / 2.0}]
set setup {}
foreach threshold $measure::thresholds edge {0 1 2 3 4 5} {
    lappend setup "let low$edge = [expr {$threshold - 0.05}]" "let high$edge = [expr {$threshold + 0.05}]" \
        "let mid$edge = $threshold"
}
set pauses {}
for {set index [llength $first_pass]} {$index <= $count} {incr index} {
    set lines $setup
    set setup {}
    set search [expr {$index - [llength $first_pass]}]
    if {$search > 0} {
        set edge [expr {($search - 1) % $edges}]
        lappend lines "let level = v(d$edge)\[length(v(d$edge)) - 1\]" \
            "if level > $half_supply" "let high$edge = mid$edge" "else" "let low$edge = mid$edge" "end" \
            "let mid$edge = (low$edge + high$edge) / 2"
    }
    if {$index < $count} {
        set edge [expr {$search % $edges}]
        lappend lines "alter vsearchp dc = mid$edge / 2" "alter vsearchn dc = -mid$edge / 2" \
            "echo \"search $index \$&mid$edge\""
    }
    lappend pauses [expr {[stage::sample_time [expr {$index - 1}]] + 10e-9}] $lines
}
stage::pause_at $pauses
set deck [stage::conversion_deck "transfer, code centres and edge search" \
    [concat $first_pass [lrepeat $searched 0.0]] $warmup "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdig}" steady \
    [expr {[llength $first_pass] - 1}]]
stage::pause_at {}
set log [spice::run_tight_on_failure transfer $deck]
set cycles [stage::warmup_cycles transfer $log $warmup]

# the searched inputs as the deck chose them, each checked against the bisection
# of the codes that came before it
set vins $first_pass
foreach row [measure::rows $log search 2] {
    lassign $row index vin
    if {$index != [llength $vins]} { error "search: input of conversion $index out of order" }
    lappend vins $vin
}
if {[llength $vins] != $count} { error "search: [expr {[llength $vins] - [llength $first_pass]}] of $searched inputs in the log" }
set rows [stage::results $log $vins]
set brackets {}
foreach threshold $measure::thresholds {
    lappend brackets [list [expr {$threshold - 0.05}] [expr {$threshold + 0.05}]]
}
set search 0
foreach row [lrange $rows [llength $first_pass] end] {
    lassign $row vin residue code
    set edge [expr {$search % $edges}]
    lassign [lindex $brackets $edge] below above
    if {abs($vin - ($below + $above) / 2.0) > 1e-6} { error "search: conversion input $vin is not the midpoint of edge $edge" }
    lset brackets $edge [measure::bisect $below $above $vin $code $edge]
    incr search
}
foreach bracket $brackets edge {0 1 2 3 4 5} {
    puts [format "edge %d found between %.4f and %.4f V" $edge {*}$bracket]
}

set centre_residues {}
set residues {}
foreach row [lrange $rows $warmup end] {
    lassign $row vin residue code
    if {[llength $residues] < [llength $centres]} {
        if {$code != [measure::ideal_code $vin]} { puts "note: code $code at the centre $vin" }
        lappend centre_residues $residue
    }
    lappend residues $residue
}

puts "warmup_cycles = $cycles"
puts [format "residue_error_mv = %.4f" [measure::residue_error_mv $centres $centre_residues]]
puts [format "residue_peak_mv = %.4f" [measure::peak_residue_mv $residues]]
puts [format "power_mw = %.4f" [stage::power_mw $log]]
foreach {name value} [stage::level_figures $log] { puts "$name = $value" }
