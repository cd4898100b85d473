* Tusra bench fixture: stage, references, bias and next-stage load
.param vcm=0.56 vrefp=0.96 vrefm=0.16

* grounds; each deck brings its own vdda and vddd
Vssa vssa 0 0
Vssd vssd 0 0

* references and common mode through 100 ohm
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Vrefm vrefm_source 0 {vrefm}
Rrefm vrefm_source vrefm 100

* bias current sunk from the pin
Ibias ibias 0 20u
Rbias ibias 0 1meg

* clock and inputs through 50 ohm
Rclk clk_source clk 50
Rinp inp_source inp 50
Rinn inn_source inn 50

Xstage vdda vssa vddd vssd inp inn clk vcm vrefp vrefm ibias outp outn d0 d1 d2 d3 d4 d5 phi2e phi2e_b tusra_stage

* next stage: eight units a side behind a switch opened by phi2e, 60 fF on each output
Xloadbootp vddd vssd phi2e phi2e_b outp gloadp tusra_bootstrap
Xloadbootn vddd vssd phi2e phi2e_b outn gloadn tusra_bootstrap
XMloadp loadp gloadp outp vssd sg13_lv_nmos w=8u l=0.13u
XMloadn loadn gloadn outn vssd sg13_lv_nmos w=8u l=0.13u
XCloadp0 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp1 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp2 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp3 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp4 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp5 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp6 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadp7 loadp vssa cap_cmim w=6.27u l=6.27u
XCloadn0 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn1 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn2 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn3 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn4 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn5 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn6 loadn vssa cap_cmim w=6.27u l=6.27u
XCloadn7 loadn vssa cap_cmim w=6.27u l=6.27u
XWoutp outp vssa cparasitic c=60f
XWoutn outn vssa cparasitic c=60f

* encoder inputs
XWd0 d0 vssd cparasitic c=10f
XWd1 d1 vssd cparasitic c=10f
XWd2 d2 vssd cparasitic c=10f
XWd3 d3 vssd cparasitic c=10f
XWd4 d4 vssd cparasitic c=10f
XWd5 d5 vssd cparasitic c=10f
