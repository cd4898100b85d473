# loopgain: feedback factor of the charge-transfer loop against the same OTA and array as a conventional flip-around MDAC
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]

# Feedback factor vx/vout at 1 MHz from a differential voltage injected at the OTA
# outputs, every code. The same sweep's 100 kHz point is the voltage half of the loop
# gain A0 beta there, above the holding resistors and below the OTA's pole. Each ac
# line solves the held loop's operating point again, so a code costs two.
proc feedback_factors {name title fixtures {loop 1}} {
    set lines [list "* $title" [spice::preamble $fixtures] ".option method=gear" ".control" "set num_threads=1"]
    foreach code {0 1 2 3 4 5 6} {
        lappend lines "alterparam code = $code" "reset" \
            "alter @vprobep\[acmag\] = 1" "alter @vproben\[acmag\] = 1" "alter @vproben\[acphase\] = 180" \
            "ac dec 1 100k 1meg" \
            "let beta = mag(v(vxp)\[1\] - v(vxn)\[1\]) / mag(v(outp)\[1\] - v(outn)\[1\])" \
            "echo \"feedback code$code \$&beta\"" \
            "alter @vprobep\[acmag\] = 0" "alter @vproben\[acmag\] = 0"
        if {!$loop} { continue }
        lappend lines "let voltage_side = v(outp)\[0\]" "let probe_current = -i(vprobep)\[0\]" "set first = \$curplot" \
            "alter @iprobep\[acmag\] = 1" "alter @iproben\[acmag\] = 1" "alter @iproben\[acphase\] = 180" \
            "ac lin 1 100k 100k" "let current_side = v(outp)" \
            "let loop_gain = ({\$first}.voltage_side - {\$first}.voltage_side*{\$first}.voltage_side - current_side*{\$first}.probe_current)/({\$first}.voltage_side*{\$first}.voltage_side + current_side*{\$first}.probe_current)" \
            "let loop = mag(loop_gain)" "echo \"loopgain code$code \$&loop\"" \
            "alter @iprobep\[acmag\] = 0" "alter @iproben\[acmag\] = 0"
    }
    lappend lines ".endc" ".end"
    set log [spice::run $name [join $lines \n]]
    set betas {}
    set loops {}
    foreach code {0 1 2 3 4 5 6} {
        lappend betas [lindex [measure::fields $log feedback code$code 1] 0]
        if {$loop} { lappend loops [lindex [measure::fields $log loopgain code$code 1] 0] }
    }
    return [list $betas $loops]
}

set common {benches/frozen_fixture.spice}
lassign [feedback_factors loopgain_vgrb "loopgain, virtual-ground reference followers" [concat $common benches/frozen_followers.spice benches/frozen_levels.spice]] vgrb loops
lassign [feedback_factors loopgain_conventional "loopgain, conventional flip-around" [concat $common benches/frozen_conventional.spice] 0] conventional
foreach code {0 1 2 3 4 5 6} a $vgrb b $conventional loop $loops {
    puts [format "code %d feedback %.4f against %.4f, loop gain %.1f" $code $a $b $loop]
}
lassign [measure::worst_ratio $vgrb $conventional] ratio code
puts [format "beta_vgrb = %.4f" [lindex $vgrb $code]]
puts [format "beta_conv = %.4f" [lindex $conventional $code]]
puts [format "beta_ratio = %.4f" $ratio]
puts [format "a0_beta = %.2f" [tcl::mathfunc::min {*}$loops]]
