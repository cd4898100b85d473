# settling: full-scale residue steps at 20 MS/s against the same inputs converted with twice and four times the charge-transfer time
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# A warm-up alternating the full-scale codes, the two fast steps, then the same two
# inputs with clk low for 50 and 100 ns instead of 25. Each step follows a conversion
# of the other code, so fast and reference conversions sit at the same place in the
# code sequence. Then the code memory: a code-centre input after a positive and after
# a negative full-scale conversion.
set warmup 14
set plus $stage::full_scale_input
set minus [expr {-$plus}]
set vins [concat [stage::warmup $warmup] [list $plus $minus $plus $minus $plus $minus] [list $plus 0.0 $minus 0.0]]
stage::clocking [concat [lrepeat $warmup 50e-9] {50e-9 50e-9 75e-9 75e-9 125e-9 125e-9} {50e-9}]
set memory [expr {$warmup + 6}]
set log [spice::run settling [stage::conversion_deck "settling, residue +-0.3975 V" $vins $warmup \
    "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdig}" steady [expr {$memory - 1}]]]
set cycles [stage::warmup_cycles settling $log $warmup]
set rows [stage::results $log $vins]
puts "warmup_cycles = $cycles"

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

# The references must agree within 0.005 % FS, or the longer one is not settled
# either and there is no settling figure.
foreach {name value} [stage::settling_figures $rows $warmup] { puts "$name = $value" }
