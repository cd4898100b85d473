* tusra_follower_p
.subckt tusra_follower_p vdda vssa ibias vx out vg phi1 phi1_b pup pup_b

* battery capacitor and gate switch
* vgp sits at 0.31 to 0.44 V, where a PMOS hardly conducts, so the switch is an
* NMOS alone. At 2 um it resets Cb with a time constant of about 2 ns at ss_hot
* and 1.08 V. phi1_b is not used in this cell.
XCB gate vx cap_cmim w=25.77u l=25.77u
XMSN gate phi1 vg vssa sg13_lv_nmos w=2u l=0.13u ng=2

* input device, n-well tied to out
XM1 fold gate out out sg13_lv_pmos w=36u l=0.3u ng=9

* shunt device and its damping zero
* XM2 is wide so that its gate, and with it the cascode drain, stays high
* enough for the cascode at ss_hot and 1.08 V.
XM2 out shunt vdda vdda sg13_lv_pmos w=40u l=0.13u ng=10
* XCZ makes the shunt node dominant, and XRZ keeps the gain above the zero
* (about gm2 x XRZ) low enough that the loop crosses at 0.35 to 0.65 GHz, below
* the output and fold poles. A larger XCZ costs supply rejection at ss_cold,
* where XM2 runs in triode and the shunt node moves further than vdda. A
* smaller one costs noise at ff_hot.
XRZ shunt zero vssa rppd w=1u l=6u
XCZ zero vdda cap_cmim w=20u l=20u

* folded cascode: 260 uA sink less the 20 uA shunt bias and the 10 uA from
* XRC leaves about 230 uA in XM1
XMSINK fold nsink sdeg vssa sg13_lv_nmos w=156u l=2u ng=13
XRS sdeg vssa vssa rppd w=13u l=10u
XMCAS shunt vcas fold vssa sg13_lv_nmos w=8u l=0.5u ng=2
XMSRC shunt ibf vdda vdda sg13_lv_pmos w=4u l=1u

* supply feed-forward into the fold
* The cascode drain follows vdda, so the fold node still moves some 50 mV
* per volt, and the sink and XM1 turn that into current. XRC injects the
* opposite current from vdda. The cancellation is best at tt and weakest at
* the slow corners; resizing XMSINK, XMCAS or XM1 means retuning XRC.
XRC vdda fold vssa rhigh w=0.5u l=30u

* sink bias, 20 uA, filtered to vssa
XMB1 nbias ibf vdda vdda sg13_lv_pmos w=4u l=1u
XMB1D nbias nbias bdeg vssa sg13_lv_nmos w=12u l=2u
XRB bdeg vssa vssa rppd w=1u l=10u
XRN nbias nsink vssa rhigh w=0.5u l=300u
XCN nsink vssa cap_cmim w=36u l=36u
* power-up bypass of XRN while pup is high; nbias sits at 0.33 to 0.45 V over
* the corners, low enough for an NMOS alone
XMBN nbias pup nsink vssa sg13_lv_nmos w=1u l=0.13u

* cascode bias, 10 uA replica of the fold near 0.3 V, filtered to vssa
XMB3 vgen ibf vdda vdda sg13_lv_pmos w=2u l=1u
XMB3D vgen vgen rep vssa sg13_lv_nmos w=4u l=0.5u
XRR rep vssa vssa rppd w=0.5u l=52u
XRV vgen vcas vssa rhigh w=0.5u l=300u
XMCV vssa vcas vssa vssa sg13_lv_nmos w=32u l=4u ng=8
* power-up bypass of XRV, a transmission gate: vgen sits at 0.55 to 0.75 V over
* the corners, too high for the NMOS alone at ss_cold and 1.08 V
XMBVN vgen pup vcas vssa sg13_lv_nmos w=1u l=0.13u
XMBVP vgen pup_b vcas vdda sg13_lv_pmos w=1u l=0.13u

* ibias filter referred to vdda
* The mirrors see ibias through RC, so current ripple from the source's own
* resistance is cut at 1.25 MHz. Short fingers keep the MOS capacitor's
* channel resistance, and its noise, low. XMSU pulls ibf down from vdda as the
* supply rises. XMBFN and XMBFP short XRF while pup is high: ibias sits 0.73 V
* below vdda at ss (0.35 V), too low for the PMOS alone.
XRF ibias ibf vssa rhigh w=0.5u l=92u
XMCF vdda ibf vdda vdda sg13_lv_pmos w=96u l=4u ng=24
XMSU ibias ibias ibf vdda sg13_lv_pmos w=1u l=0.5u
XMBFN ibias pup ibf vssa sg13_lv_nmos w=1u l=0.13u
XMBFP ibias pup_b ibf vdda sg13_lv_pmos w=1u l=0.13u
.ends
