# input_cm: static gain and settling with the input common mode 20 mV above and below vcm
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]
source [file join [file dirname [info script]] .. scripts stage.tcl]

# The input common mode moves S by a few mV (the follower targets do not follow it),
# which the bias loops take up over about ten conversions, so each block warms up for
# twelve. Then three inputs in each end code on 75 ns cycles, and the six settling steps
# of the settling bench.
set warmup 12
set plus $stage::full_scale_input
set minus [expr {-$plus}]
set vins {}
set periods {}
set offsets {}
set blocks {}
foreach {name offset} {cm_high 0.02 cm_low -0.02} {
    set gain [stage::gain_inputs {-0.3 0.3}]
    lappend blocks $name [llength $vins] [llength $gain]
    lappend vins {*}[stage::warmup $warmup] {*}$gain $plus $minus $plus $minus $plus $minus
    lappend periods {*}[lrepeat $warmup 50e-9] {*}[lrepeat [llength $gain] 75e-9] 50e-9 50e-9 75e-9 75e-9 125e-9 125e-9
    lappend offsets {*}[lrepeat [expr {$warmup + [llength $gain] + 6}] $offset]
}
stage::clocking $periods
stage::input_offsets $offsets
set log [spice::run input_cm [stage::conversion_deck "input common mode at vcm +- 20 mV" $vins $warmup \
    "Vdda vdda 0 {vdd}\nVddd vddd 0 {vdig}" steady [expr {$warmup - 1}]]]
set rows [stage::results $log $vins]
foreach {name first count} $blocks {
    puts "${name}_warmup_cycles = [stage::warmup_cycles input_cm_$name $log $warmup $first]"
    set start [expr {$first + $warmup}]
    puts [format "${name}_gain_error_pct = %.5f" [stage::gain_error_pct [lrange $rows $start [expr {$start + $count - 1}]]]]
    foreach {figure value} [stage::settling_figures $rows [expr {$start + $count}]] { puts "${name}_$figure = $value" }
}
