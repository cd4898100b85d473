# loopgain: feedback factor of the charge-transfer loop against the same OTA and array as a conventional flip-around MDAC
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts spice.tcl]

# feedback factor vx/vout at 1 MHz from a differential voltage injected at the OTA outputs, every code
proc feedback_factors {name title fixtures} {
    set lines [list "* $title" [spice::preamble $fixtures] ".option method=gear" ".control" "set num_threads=1"]
    foreach code {0 1 2 3 4 5 6} {
        lappend lines "alterparam code = $code" "reset" \
            "alter @vprobep\[acmag\] = 1" "alter @vproben\[acmag\] = 1" "alter @vproben\[acphase\] = 180" \
            "ac lin 1 1meg 1meg" \
            "let beta = mag(v(vxp) - v(vxn)) / mag(v(outp) - v(outn))" \
            "echo \"feedback code$code \$&beta\""
        # loop gain A0 beta at 100 kHz, above the holding resistors and below the OTA's pole
        lappend lines "ac lin 1 100k 100k" "let vb1 = v(outp)" "let i1 = -i(vprobep)" "set first = \$curplot" \
            "alter @vprobep\[acmag\] = 0" "alter @vproben\[acmag\] = 0" \
            "alter @iprobep\[acmag\] = 1" "alter @iproben\[acmag\] = 1" "alter @iproben\[acphase\] = 180" \
            "ac lin 1 100k 100k" "let vb2 = v(outp)" \
            "let lg = ({\$first}.vb1 - {\$first}.vb1*{\$first}.vb1 - vb2*{\$first}.i1)/({\$first}.vb1*{\$first}.vb1 + vb2*{\$first}.i1)" \
            "let loop = mag(lg)" "echo \"loopgain code$code \$&loop\"" \
            "alter @iprobep\[acmag\] = 0" "alter @iproben\[acmag\] = 0"
    }
    lappend lines ".endc" ".end"
    set log [spice::run $name [join $lines \n]]
    set betas {}
    set loops {}
    foreach code {0 1 2 3 4 5 6} {
        lappend betas [lindex [measure::fields $log feedback code$code 1] 0]
        lappend loops [lindex [measure::fields $log loopgain code$code 1] 0]
    }
    return [list $betas $loops]
}

set common {benches/frozen_fixture.spice}
lassign [feedback_factors loopgain_vgrb "loopgain, virtual-ground reference followers" [concat $common benches/frozen_followers.spice benches/frozen_levels.spice]] vgrb loops
lassign [feedback_factors loopgain_conventional "loopgain, conventional flip-around" [concat $common benches/frozen_conventional.spice]] conventional
foreach code {0 1 2 3 4 5 6} a $vgrb b $conventional loop $loops {
    puts [format "code %d feedback %.4f against %.4f, loop gain %.1f" $code $a $b $loop]
}
lassign [measure::worst_ratio $vgrb $conventional] ratio code
puts [format "beta_vgrb = %.4f" [lindex $vgrb $code]]
puts [format "beta_conv = %.4f" [lindex $conventional $code]]
puts [format "beta_ratio = %.4f" $ratio]
puts [format "a0_beta = %.2f" [tcl::mathfunc::min {*}$loops]]
