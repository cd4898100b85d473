# settling: full-scale residue steps at 20 MS/s against the same inputs converted with twice and four times the charge-transfer time
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

set plus $stage::full_scale_input
set minus [expr {-$plus}]

# One block: a warm-up alternating the full-scale codes, the two fast steps, then
# the same two inputs with clk low for 50 and 100 ns instead of 25. Each step
# follows a conversion of the other code, so fast and reference conversions sit at
# the same place in the code sequence.
set steps [list $plus $minus $plus $minus $plus $minus]
set step_periods {50e-9 50e-9 75e-9 75e-9 125e-9 125e-9}
set vins {}
set periods {}
set offsets {}
set blocks {}
proc block {name warmup offset} {
    global vins periods offsets blocks steps step_periods
    lappend blocks $name [llength $vins] $warmup
    foreach vin [concat [stage::warmup $warmup] $steps] period [concat [lrepeat $warmup 50e-9] $step_periods] {
        lappend vins $vin
        lappend periods $period
        lappend offsets $offset
    }
}

# Input common mode at vcm, then the code memory: a code-centre input after a
# positive and after a negative full-scale conversion. Then the input common mode
# 20 mV above and below vcm (vx near 0.48 and 0.64 V), each after six conversions
# for the common-mode loop to take up the new level.
block vcm 12 0.0
set memory [llength $vins]
foreach vin [list $plus 0.0 $minus 0.0] {
    lappend vins $vin
    lappend periods 50e-9
    lappend offsets 0.0
}
block cm_high 6 0.02
block cm_low 6 -0.02

stage::clocking $periods
stage::input_offsets $offsets
set log [spice::run settling [stage::conversion_deck "settling, residue +-0.3975 V" $vins 12 \
    "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdig}" steady [expr {$memory - 1}]]]
set rows [stage::results $log $vins]

# Every block's warm-up must repeat. Its references must agree within 0.005 % FS, or
# the longer one is not settled either and the block prints no settling figure.
foreach {name first warmup} $blocks {
    set cycles [stage::warmup_cycles settling_$name $log $warmup $first]
    set values {}
    foreach row [lrange $rows [expr {$first + $warmup}] [expr {$first + $warmup + 5}]] { lappend values [lindex $row 1] }
    lassign $values fast_plus fast_minus double_plus double_minus quadruple_plus quadruple_minus
    foreach value [list $quadruple_plus $quadruple_minus] {
        if {abs($value) < 0.3} { error "$name: settled residue $value V is not a full-scale step" }
    }
    set prefix [expr {$name eq "vcm" ? "" : "${name}_"}]
    set apart [measure::reference_difference_pct [list $double_plus $double_minus] [list $quadruple_plus $quadruple_minus]]
    puts "${prefix}warmup_cycles = $cycles"
    puts [format "${prefix}reference_difference_pct = %.5f" $apart]
    if {$apart > 0.005} {
        puts [format "$name: references %.5f %% FS apart, more than 0.005, so no settling figure" $apart]
        continue
    }
    puts [format "${prefix}error_pct = %.5f" [measure::settling_error_pct [list $fast_plus $fast_minus] [list $quadruple_plus $quadruple_minus]]]
}

# code memory: the same input after either full-scale code
set after_plus [lindex $rows [expr {$memory + 1}] 1]
set after_minus [lindex $rows [expr {$memory + 3}] 1]
foreach row [list [lindex $rows [expr {$memory + 1}]] [lindex $rows [expr {$memory + 3}]]] {
    if {[lindex $row 2] != 3} { error "memory: input 0 V fell in code [lindex $row 2]" }
}
puts [format "memory_after_plus_mv = %.4f" [expr {1000 * $after_plus}]]
puts [format "memory_after_minus_mv = %.4f" [expr {1000 * $after_minus}]]
puts [format "memory_pct = %.5f" [measure::memory_pct $after_plus $after_minus]]
foreach {name value} [stage::level_figures $log] { puts "$name = $value" }
