# startup: cycles from the end of a 1 us supply ramp until a code-6 residue settles
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# The power-up sequence of the reference bias loop lets its filters go 1.5 to 1.8 us
# after the ramp at the four corners (tusra_refbias), so 56 cycles leave room for the
# residue to settle after that and for the eight cycles that show it stays settled.
set after 56
set tolerance [expr {0.0005 * $measure::full_scale}]

# Both supplies ramp over 1 us with clk held low, so the bias loops, the CMFB
# and every boost capacitor start from nothing when the first conversion runs.
stage::clocking [concat {1e-6} [lrepeat $after 50e-9]] 25e-9
# The figure compares conversions of one run with each other; at tt reltol 1e-3 with
# 1 ns steps gave the same count as 1e-4 with 200 ps within one cycle (doc/cpu_budget.rst).
stage::precision 1e-3 1e-9 gear
set vins [lrepeat [expr {$after + 1}] 0.3]
# The bias sink ramps with them: a current fed back into the pin cancels the fixture's
# 20 uA at zero, because a full sink on an unpowered chip drives ibias 20 V below ground.
set supplies "Vdda vdda 0 pwl(0 0 1u {vdd})\nVddd vddd 0 pwl(0 0 1u {vdig})\nIbiasramp 0 ibias pwl(0 20u 1u 0)"
# At tt and ss_hot the step collapsed at reltol 1e-3 on vcm near 1.8 us, as the bias
# loops' clamps let go, in runs of commits 82cc78c and c5bcac2; such a run goes again at 1e-4.
set log [spice::run_tight_on_failure startup [stage::conversion_deck "startup, 1 us supply ramp, code 6" $vins 1 $supplies unpowered]]

set residues {}
foreach row [lrange [spice::conversions $log] 1 end] { lappend residues [lindex $row 1] }
set cycles [measure::settled_after $residues $tolerance]
if {$cycles > $after - 8} { error "residue not settled within $after cycles of the ramp (last out at $cycles)" }

# the run is its own warm-up: the residue must repeat within 0.01 % FS by its end
set repeat [measure::warmup_cycles $residues [expr {1e-4 * $measure::full_scale}]]
puts "warmup_cycles = $repeat"
puts "cycles = $cycles"
