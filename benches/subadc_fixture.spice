* Tusra sub-ADC fixture: ladder, six comparators and the clock generator, each comparator on its own input pair
.param vcm=0.56 vrefp=0.96 vrefm=0.16

Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vddd vddd 0 {vdig}
Vssd vssd 0 0

* the OTA's bias diode, fed by the off-chip 20 uA sink
XMbias ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
Ibias ibias 0 20u
Rbias ibias 0 1meg

* references through 100 ohm
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Vrefm vrefm_source 0 {vrefm}
Rrefm vrefm_source vrefm 100

* clock through 50 ohm, falling at 25 ns and every 50 ns after
Vclk clk_source 0 pulse({vdig} 0 25n 100p 100p 24.9n 50n)
Rclk clk_source clk 50

* inputs through 50 ohm; the deck moves them between decisions
Vinp0 inp0_source 0 {vcm}
Vinn0 inn0_source 0 {vcm}
Vinp1 inp1_source 0 {vcm}
Vinn1 inn1_source 0 {vcm}
Vinp2 inp2_source 0 {vcm}
Vinn2 inn2_source 0 {vcm}
Vinp3 inp3_source 0 {vcm}
Vinn3 inn3_source 0 {vcm}
Vinp4 inp4_source 0 {vcm}
Vinn4 inn4_source 0 {vcm}
Vinp5 inp5_source 0 {vcm}
Vinn5 inn5_source 0 {vcm}
Rinp0 inp0_source inp0 50
Rinn0 inn0_source inn0 50
Rinp1 inp1_source inp1 50
Rinn1 inn1_source inn1 50
Rinp2 inp2_source inp2 50
Rinn2 inn2_source inn2 50
Rinp3 inp3_source inp3 50
Rinn3 inn3_source inn3 50
Rinp4 inp4_source inp4 50
Rinn4 inn4_source inn4 50
Rinp5 inp5_source inp5 50
Rinn5 inn5_source inn5 50

Xclock vddd vssd clk phi1e phi1e_b phi1 phi1_b strobe strobe_b phi2 phi2_b phi2e phi2e_b tusra_clockgen
Xladder vdda vssa ibias vrefp vrefm tap_h1 tap_l1 tap_h3 tap_l3 tap_h5 tap_l5 tusra_ladder

* thresholds -250, -150, -50, +50, +150, +250 mV, wired as in tusra_stage
Xcmp0 vddd vssd inp0 inn0 tap_l5 tap_h5 phi1e phi1e_b phi1 phi1_b strobe strobe_b d0 tusra_comparator
Xcmp1 vddd vssd inp1 inn1 tap_l3 tap_h3 phi1e phi1e_b phi1 phi1_b strobe strobe_b d1 tusra_comparator
Xcmp2 vddd vssd inp2 inn2 tap_l1 tap_h1 phi1e phi1e_b phi1 phi1_b strobe strobe_b d2 tusra_comparator
Xcmp3 vddd vssd inp3 inn3 tap_h1 tap_l1 phi1e phi1e_b phi1 phi1_b strobe strobe_b d3 tusra_comparator
Xcmp4 vddd vssd inp4 inn4 tap_h3 tap_l3 phi1e phi1e_b phi1 phi1_b strobe strobe_b d4 tusra_comparator
Xcmp5 vddd vssd inp5 inn5 tap_h5 tap_l5 phi1e phi1e_b phi1 phi1_b strobe strobe_b d5 tusra_comparator

* loads: MUX logic on each decision, the rest of the stage on the phases
XWd0 d0 vssd cparasitic c=10f
XWd1 d1 vssd cparasitic c=10f
XWd2 d2 vssd cparasitic c=10f
XWd3 d3 vssd cparasitic c=10f
XWd4 d4 vssd cparasitic c=10f
XWd5 d5 vssd cparasitic c=10f
XWphi1 phi1 vssd cparasitic c=1p
XWphi1b phi1_b vssd cparasitic c=1p
XWphi2 phi2 vssd cparasitic c=0.5p
XWphi2b phi2_b vssd cparasitic c=0.5p
XWphi1e phi1e vssd cparasitic c=0.5p
XWphi1eb phi1e_b vssd cparasitic c=0.2p
XWstrobeb strobe_b vssd cparasitic c=0.2p
XWphi2e phi2e vssd cparasitic c=0.2p
XWphi2eb phi2e_b vssd cparasitic c=0.2p
