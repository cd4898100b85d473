# thresholds: each comparator's trip point by bisection over clock cycles, in one transient
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]

# +-64 mV in seven steps of the bisection, 1 mV at the end; a threshold that ends at
# the edge of the search fails the bench
set steps 7
set window 0.064
set vcm 0.56
set half_supply [expr {$::env(SIGNOFF_VDIG) / 2.0}]

# At ss_cold the first Newton iteration from zero diverges, and after it the default
# solver (Sparse) ends gmin and source stepping with NaN on every node in most samples.
# KLU converges from the same start through gmin stepping.
set lines [list "* thresholds, bisection of all six comparators at once" \
    [spice::preamble {benches/subadc_fixture.spice}] ".option method=gear reltol=1e-3" ".option klu"]

# clk falls at 25 ns and every 50 ns after; the first sample warms up, then each
# sample is one bisection step, read 15 ns after clk falls while the inputs are open
lappend lines ".control" "set num_threads=1"
for {set step 0} {$step < $steps} {incr step} {
    lappend lines "stop when time = [expr {90 + 50 * $step}]n"
}
foreach ideal $measure::thresholds k {0 1 2 3 4 5} {
    lappend lines "let low$k = [expr {$ideal - $window}]" "let high$k = [expr {$ideal + $window}]" "let mid$k = $ideal"
}
set run "tran 20p [expr {95 + 50 * $steps}]n 0 200p"
for {set step 0} {$step < $steps} {incr step} {
    foreach k {0 1 2 3 4 5} {
        lappend lines "let plus = $vcm + mid$k / 2" "let minus = $vcm - mid$k / 2" \
            "alter vinp$k dc = \$&plus" "alter vinn$k dc = \$&minus"
    }
    lappend lines $run
    set run "resume"
    foreach k {0 1 2 3 4 5} {
        lappend lines "let level = v(d$k)\[length(v(d$k)) - 1\]" \
            "if level > $half_supply" "let high$k = mid$k" "else" "let low$k = mid$k" "end" \
            "let mid$k = (low$k + high$k) / 2"
    }
}
foreach k {0 1 2 3 4 5} {
    lappend lines "echo \"threshold $k \$&mid$k\""
}
lappend lines ".endc" ".end"

set log [spice::run_tight_on_failure thresholds [join $lines \n]]
set measured {}
foreach k {0 1 2 3 4 5} {
    lappend measured [lindex [measure::fields $log threshold $k 1] 0]
}
puts "thresholds found: $measured"
measure::thresholds_inside $measured $window $steps
puts [format "error_mv = %.3f" [measure::threshold_error_mv $measured]]
