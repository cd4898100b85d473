* tusra_ota: NMOS-input telescopic cascode OTA with switched-capacitor CMFB

* Amplifier core and bias. cmfb is the load gate line, cmref its replica level.
.subckt tusra_ota_core vdda vssa ibias vxp vxn outp outn cmfb cmref

* bias diode and mirrors
XMB0 ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
XMB1 vbn ibias vdda vdda sg13_lv_pmos w=4u l=1u
XMB2 vcasn ibias vdda vdda sg13_lv_pmos w=2u l=1u
XMB3 vbn vbn vssa vssa sg13_lv_nmos w=8u l=0.8u ng=2
XMB4 vcasp vbn vssa vssa sg13_lv_nmos w=4u l=0.8u ng=1
XMB5 cmref vbn vssa vssa sg13_lv_nmos w=8u l=0.8u ng=2

* NMOS cascode bias rides on the tail node, so the input pair keeps its
* drain-source voltage (10 uA through the resistor) wherever vx sits.
XMB6 vcasn vcasn nshift vssa sg13_lv_nmos w=4u l=0.3u
XRB1 nshift tail vssa rppd w=0.5u l=21u

* PMOS cascode bias, 0.16 V across each load
XRB2 vdda pshift vssa rppd w=0.5u l=30u
XMB7 vcasp vcasp pshift vdda sg13_lv_pmos w=8u l=0.4u

* load replica for the CMFB reference level
XMB8 cmrefs cmref vdda vdda sg13_lv_pmos w=16u l=0.5u ng=2
XMB9 cmref vcasp cmrefs vdda sg13_lv_pmos w=16u l=0.4u ng=2

* tail, 190 uA
XM0 tail vbn vssa vssa sg13_lv_nmos w=76u l=0.8u ng=19

* input pair, wide for Vgs below 0.4 V at ss_cold
XM1 drainp vxp tail vssa sg13_lv_nmos w=100u l=0.4u ng=10
XM2 drainn vxn tail vssa sg13_lv_nmos w=100u l=0.4u ng=10

* NMOS cascodes
XM3 outp vcasn drainp vssa sg13_lv_nmos w=36u l=0.3u ng=9
XM4 outn vcasn drainn vssa sg13_lv_nmos w=36u l=0.3u ng=9

* PMOS cascodes
XM5 outp vcasp loadp vdda sg13_lv_pmos w=72u l=0.4u ng=9
XM6 outn vcasp loadn vdda sg13_lv_pmos w=72u l=0.4u ng=9

* loads, gates driven by the CMFB
XM7 loadp cmfb vdda vdda sg13_lv_pmos w=72u l=0.5u ng=9
XM8 loadn cmfb vdda vdda sg13_lv_pmos w=72u l=0.5u ng=9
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
