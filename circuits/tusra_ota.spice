* tusra_ota: NMOS-input telescopic cascode OTA with switched-capacitor CMFB

* Amplifier core and bias. cmfb is the load gate line, cmref its replica level.
* The kit's MOS model gives a current per micron that depends on finger width,
* so devices that are ratioed against each other share one finger width and
* scale by ng only.
.subckt tusra_ota_core vdda vssa ibias vxp vxn outp outn cmfb cmref

* bias diode and mirrors
XMB0 ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
XMB1 vbn ibias vdda vdda sg13_lv_pmos w=4u l=1u
XMB2 vcasn ibias vdda vdda sg13_lv_pmos w=2u l=1u

* NMOS cascode bias rides on the tail node: the replica's Vgs plus 10 uA in
* the resistor leave the input pair 0.18 to 0.21 V wherever vx sits.
XMB6 vcasn vcasn nshift vssa sg13_lv_nmos w=1u l=0.5u
XRB1 nshift tail vssa rppd w=0.5u l=10u

* Tail reference. XMB11 copies XMB6, so XMB3 sits at about the tail's own
* drain voltage and the mirror holds its ratio even when the tail drops into
* triode (0.03 V at ss_cold with vx at 0.48 V).
XMB3 vbnr vbn vssa vssa sg13_lv_nmos w=20u l=0.5u ng=2
XMB11 vbn vcasn vbnr vssa sg13_lv_nmos w=2u l=0.5u ng=2

* PMOS cascode bias, 0.19 V across each load
XMB4 vcaspn vbn vssa vssa sg13_lv_nmos w=10u l=0.5u
XMB13 vcasp vcasn vcaspn vssa sg13_lv_nmos w=1u l=0.5u
XRB2 vdda pshift vssa rppd w=0.5u l=37u
XMB7 vcasp vcasp pshift vdda sg13_lv_pmos w=8u l=0.5u

* load replica for the CMFB reference level, at the loads' current density
XMB5 cmrefn vbn vssa vssa sg13_lv_nmos w=20u l=0.5u ng=2
XMB10 cmref vcasn cmrefn vssa sg13_lv_nmos w=2u l=0.5u ng=2
XMB8 cmrefs cmref vdda vdda sg13_lv_pmos w=40u l=0.5u ng=4
XMB9 cmref vcasp cmrefs vdda sg13_lv_pmos w=16u l=0.5u ng=2

* tail, 340 uA; wide so that its drain may sit low
XM0 tail vbn vssa vssa sg13_lv_nmos w=340u l=0.5u ng=34

* Input pair, kept narrow: its drain follows the output through the
* cascode's finite gain, so Cgd appears about ten times over at vx.
XM1 drainp vxp tail vssa sg13_lv_nmos w=30u l=0.4u ng=6
XM2 drainn vxn tail vssa sg13_lv_nmos w=30u l=0.4u ng=6

* NMOS cascodes. Longer ones gain little more and pull the pole at the
* input pair's drain down into the loop's phase margin.
XM3 outp vcasn drainp vssa sg13_lv_nmos w=100u l=1u ng=20
XM4 outn vcasn drainn vssa sg13_lv_nmos w=100u l=1u ng=20

* PMOS cascodes
XM5 outp vcasp loadp vdda sg13_lv_pmos w=96u l=0.5u ng=12
XM6 outn vcasp loadn vdda sg13_lv_pmos w=96u l=0.5u ng=12

* loads in weak inversion, gates driven by the CMFB
XM7 loadp cmfb vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30
XM8 loadn cmfb vdda vdda sg13_lv_pmos w=300u l=0.5u ng=30
.ends tusra_ota_core

* Switched-capacitor CMFB and the phi1 output short
.subckt tusra_ota_cmfb vdda vssa outp outn cmfb cmref vcm phi1 phi1_b phi2 phi2_b

* sensing capacitors
XCCP cmfb outp cap_cmim w=8u l=8u
XCCN cmfb outn cap_cmim w=8u l=8u

* refreshed capacitors
XCSP topp botp cap_cmim w=5.7u l=5.7u
XCSN topn botn cap_cmim w=5.7u l=5.7u

* charge transfer: refreshed capacitors across the sensing ones
XS1N botp phi2 outp vssa sg13_lv_nmos w=2u l=0.13u
XS1P botp phi2_b outp vdda sg13_lv_pmos w=4u l=0.13u
XS2N topp phi2 cmfb vssa sg13_lv_nmos w=2u l=0.13u
XS2P topp phi2_b cmfb vdda sg13_lv_pmos w=4u l=0.13u
XS3N botn phi2 outn vssa sg13_lv_nmos w=2u l=0.13u
XS3P botn phi2_b outn vdda sg13_lv_pmos w=4u l=0.13u
XS4N topn phi2 cmfb vssa sg13_lv_nmos w=2u l=0.13u
XS4P topn phi2_b cmfb vdda sg13_lv_pmos w=4u l=0.13u

* tracking: refresh to vcm and the replica level
XS5N botp phi1 vcm vssa sg13_lv_nmos w=2u l=0.13u
XS5P botp phi1_b vcm vdda sg13_lv_pmos w=4u l=0.13u
XS6N topp phi1 cmref vssa sg13_lv_nmos w=2u l=0.13u
XS6P topp phi1_b cmref vdda sg13_lv_pmos w=4u l=0.13u
XS7N botn phi1 vcm vssa sg13_lv_nmos w=2u l=0.13u
XS7P botn phi1_b vcm vdda sg13_lv_pmos w=4u l=0.13u
XS8N topn phi1 cmref vssa sg13_lv_nmos w=2u l=0.13u
XS8P topn phi1_b cmref vdda sg13_lv_pmos w=4u l=0.13u

* output short in tracking
XS9N outp phi1 outn vssa sg13_lv_nmos w=4u l=0.13u
XS9P outp phi1_b outn vdda sg13_lv_pmos w=8u l=0.13u
.ends tusra_ota_cmfb

.subckt tusra_ota vdda vssa ibias vxp vxn outp outn vcm phi1 phi1_b phi2 phi2_b
XCORE vdda vssa ibias vxp vxn outp outn cmfb cmref tusra_ota_core
XCMFB vdda vssa outp outn cmfb cmref vcm phi1 phi1_b phi2 phi2_b tusra_ota_cmfb
.ends tusra_ota
