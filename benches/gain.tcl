# gain: static residue gain, a least-squares slope over three inputs in each code, slow clock
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# 75 ns cycles leave about 47 ns for charge transfer, more than twice the 21 ns in which
# the residue settles to 0.05 % FS; at tt 100 and 250 ns cycles gave the same figure
stage::clocking {75e-9}

# Three inputs over +-40 mV of each code centre (160 mV of residue). At the input
# common-mode limits the end codes and the middle one, after six conversions of
# warm-up for the common-mode loop to take up the new level.
set group {-0.04 0.0 0.04}
set vins {}
set offsets {}
set blocks {}
proc block {name warmup offset centres} {
    global vins offsets blocks group
    set inputs [stage::warmup $warmup]
    foreach centre $centres {
        foreach step $group { lappend inputs [expr {$centre + $step}] }
    }
    lappend blocks $name [llength $vins] $warmup [llength $inputs]
    foreach vin $inputs {
        lappend vins $vin
        lappend offsets $offset
    }
}
block vcm 12 0.0 {-0.3 -0.2 -0.1 0.0 0.1 0.2 0.3}
block cm_high 6 0.02 {-0.3 0.0 0.3}
block cm_low 6 -0.02 {-0.3 0.0 0.3}

stage::input_offsets $offsets
set last [expr {[lindex $blocks 5] - 1}]
set log [spice::run gain [stage::conversion_deck "gain, three inputs in each code" $vins 12 \
    "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdig}" steady $last]]
set results [stage::results $log $vins]

# the inputs of a group must land in one code, whichever the comparators chose
foreach {name first warmup count} $blocks {
    set cycles [stage::warmup_cycles gain_$name $log $warmup $first]
    set counted_vin {}
    set counted_residue {}
    set counted [lrange $results [expr {$first + $warmup}] [expr {$first + $count - 1}]]
    for {set start 0} {$start < [llength $counted]} {incr start [llength $group]} {
        set code [lindex $counted $start 2]
        foreach result [lrange $counted $start [expr {$start + [llength $group] - 1}]] {
            lassign $result vin residue chosen
            if {$chosen != $code} { error "$name: inputs [lindex $counted $start 0] and $vin fell in codes $code and $chosen" }
            lappend counted_vin $vin
            lappend counted_residue $residue
        }
    }
    set prefix [expr {$name eq "vcm" ? "" : "${name}_"}]
    puts "${prefix}warmup_cycles = $cycles"
    puts [format "${prefix}error_pct = %.5f" [measure::gain_error_pct $counted_vin $counted_residue [llength $group]]]
}
foreach {name value} [stage::level_figures $log] { puts "$name = $value" }
