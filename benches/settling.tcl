# settling: full-scale residue steps at 20 MS/s against the same inputs converted with twice and four times the charge-transfer time
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]
if {[llength $argv]} { stage::input_offset [lindex $argv 0] }

# Warm-up on the positive full-scale residue (eleven conversions, nine needed at
# ff_hot), one step down, the two fast steps, then the same two inputs with clk low
# for 50 and 100 ns instead of 25.
set warmup 11
set plus 0.3975
set minus -0.3975
stage::clocking [concat [lrepeat [expr {$warmup + 3}] 50e-9] {75e-9 75e-9 125e-9 125e-9}]
set vins [concat [stage::warmup $warmup $plus] [list $minus $plus $minus $plus $minus $plus $minus]]
set log [spice::run settling [stage::conversion_deck "settling, residue +-0.39 V" $vins $warmup]]
set cycles [stage::warmup_cycles settling $log $warmup]
set rows [lrange [stage::results $log $vins] $warmup end]

set fast [list [lindex $rows 1 1] [lindex $rows 2 1]]
set double [list [lindex $rows 3 1] [lindex $rows 4 1]]
set quadruple [list [lindex $rows 5 1] [lindex $rows 6 1]]
foreach value $quadruple {
    if {abs($value) < 0.3} { error "settled residue $value V is not a full-scale step" }
}

# the references must agree within 0.005 % FS, or the longer one is not settled either
set apart [measure::reference_difference_pct $double $quadruple]
puts "warmup_cycles = $cycles"
puts [format "reference_difference_pct = %.5f" $apart]
if {$apart > 0.005} { error [format "references %.5f %% FS apart, more than 0.005" $apart] }
puts [format "error_pct = %.5f" [measure::settling_error_pct $fast $quadruple]]
