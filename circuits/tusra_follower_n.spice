* tusra_follower_n
.subckt tusra_follower_n vdda vssa ibias vx out vg phi1 phi1_b pup pup_b

* battery capacitor and gate switch
* vgn sits at 0.46 to 0.63 V, too high for an NMOS at 1.08 V, so the switch is a
* PMOS alone, in an n-well on vg to take away its body effect. At 8 um it resets
* Cb with a time constant of about 2.5 ns at ss_cold and ss_hot. phi1 is not
* used in this cell.
XCB gate vx cap_cmim w=25.77u l=25.77u
XMSP gate phi1_b vg vg sg13_lv_pmos w=8u l=0.13u ng=4

* input device
* XM1 sits in an isolated p-well (nBuLay) tied to out. With its body on vssa
* the body effect alone holds the gain near 0.87.
XM1 shunt gate out out sg13_lv_nmos w=24u l=0.3u ng=6

* shunt device
XM2 out shunt vssa vssa sg13_lv_nmos w=24u l=0.13u ng=8

* cascoded source, 100 uA
XMSRC src ibf vdda vdda sg13_lv_pmos w=20u l=1u ng=4
XMSRCC shunt pcas src vdda sg13_lv_pmos w=40u l=0.3u ng=8

* cascode bias
* XMB1D and XMB2 are wide so that XMB2 stays out of triode with pcas near
* 0.11 V at ss_hot. XMCP holds pcas to vdda at the ripple frequency.
XMB1 nbias ibf vdda vdda sg13_lv_pmos w=1u l=1u
XMB1D nbias nbias vssa vssa sg13_lv_nmos w=4u l=1u
XMB2 pcas nbias vssa vssa sg13_lv_nmos w=4u l=1u
XMB2D pcas pcas vdda vdda sg13_lv_pmos w=1u l=3u
XMCP vdda pcas vdda vdda sg13_lv_pmos w=96u l=4u ng=24

* ibias filter referred to vdda; XMBFN and XMBFP short XRF while pup is high
* (ibias sits at 0.35 V at ss, too low for the PMOS alone). The cascode bias
* has no filter of its own.
XRF ibias ibf vssa rhigh w=0.5u l=92u
XMCF vdda ibf vdda vdda sg13_lv_pmos w=96u l=4u ng=24
XMSU ibias ibias ibf vdda sg13_lv_pmos w=1u l=0.5u
XMBFN ibias pup ibf vssa sg13_lv_nmos w=1u l=0.13u
XMBFP ibias pup_b ibf vdda sg13_lv_pmos w=1u l=0.13u
.ends
