* tusra_ota: NMOS-input telescopic cascode OTA with switched-capacitor CMFB

* Amplifier core, bias and the common-mode error amplifier. cmfb is the sensed
* output common mode, held on the switched capacitors.
* The kit's MOS model gives a current per micron that depends on finger width,
* so devices that are ratioed against each other share one finger width and
* scale by ng only.
.subckt tusra_ota_core vdda vssa ibias vxp vxn outp outn cmfb vcm

* bias diode and mirrors
XMB0 ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
XMB1 vbn ibias vdda vdda sg13_lv_pmos w=4u l=1u
XMB2 vcasn ibias vdda vdda sg13_lv_pmos w=2u l=1u

* NMOS cascode bias rides on the tail node: the replica's Vgs plus 10 uA in
* the resistor leave the input pair 0.18 to 0.21 V wherever vx sits. A
* smaller drop gave the cascode more room at the low end of the output, but
* cost 3 dB of gain at the centre and nothing at ss_hot, where the PMOS side
* sets the ends.
XMB6 vcasn vcasn nshift vssa sg13_lv_nmos w=1u l=0.5u
XRB1 nshift tail vssa rppd w=0.5u l=10u

* Tail reference. XMB11 copies XMB6, so XMB3 sits at about the tail's own
* drain voltage and the mirror holds its ratio even when the tail drops into
* triode. The same tracking lowers vbn as the tail rises, which keeps the
* common-mode output resistance up while vx follows the outputs.
XMB3 vbnr vbn vssa vssa sg13_lv_nmos w=20u l=0.5u ng=2
XMB11 vbn vcasn vbnr vssa sg13_lv_nmos w=2u l=0.5u ng=2

* PMOS cascode bias, 0.19 V across each load
XMB4 vcaspn vbn vssa vssa sg13_lv_nmos w=10u l=0.5u
XMB13 vcasp vcasn vcaspn vssa sg13_lv_nmos w=1u l=0.5u
XRB2 vdda pshift vssa rppd w=0.5u l=37u
XMB7 vcasp vcasp pshift vdda sg13_lv_pmos w=8u l=0.5u

* load replica, 20 uA at the fixed loads' current density, sets their gates
XMB5 cmrefn vbn vssa vssa sg13_lv_nmos w=20u l=0.5u ng=2
XMB10 cmref vcasn cmrefn vssa sg13_lv_nmos w=2u l=0.5u ng=2
XMB8 cmrefs cmref vdda vdda sg13_lv_pmos w=80u l=1u ng=8
XMB9 cmref vcasp cmrefs vdda sg13_lv_pmos w=16u l=0.5u ng=2

* tail, 340 uA; wide so that its drain may sit low
XM0 tail vbn vssa vssa sg13_lv_nmos w=340u l=0.5u ng=34

* input pair
XM1 drainp vxp tail vssa sg13_lv_nmos w=30u l=0.4u ng=6
XM2 drainn vxn tail vssa sg13_lv_nmos w=30u l=0.4u ng=6

* Neutralising capacitors, gate to the opposite drain with source and drain
* tied: their two overlaps match the input device's Cgd (14.5 against 15.7 fF
* at tt), and at 0.13 um the channel stays depleted.
XMNP drainn vxp drainn vssa sg13_lv_nmos w=15u l=0.13u ng=3
XMNN drainp vxn drainp vssa sg13_lv_nmos w=15u l=0.13u ng=3

* NMOS cascodes
XM3 outp vcasn drainp vssa sg13_lv_nmos w=100u l=1u ng=20
XM4 outn vcasn drainn vssa sg13_lv_nmos w=100u l=1u ng=20

* PMOS cascodes
XM5 outp vcasp loadp vdda sg13_lv_pmos w=96u l=0.5u ng=12
XM6 outn vcasp loadn vdda sg13_lv_pmos w=96u l=0.5u ng=12

* Split loads. The fixed part at the replica's density carries 75 uA a side,
* less than half the tail, so the controlled part always has work to do. It
* is twice as long as the controlled part for output resistance. The
* controlled part stays short, because its gate capacitance sets the second
* pole of the common-mode loop.
XM7 loadp cmref vdda vdda sg13_lv_pmos w=300u l=1u ng=30
XM8 loadn cmref vdda vdda sg13_lv_pmos w=300u l=1u ng=30
XM7C loadp cmctl vdda vdda sg13_lv_pmos w=60u l=0.5u ng=6
XM8C loadn cmctl vdda vdda sg13_lv_pmos w=60u l=0.5u ng=6

* Common-mode error amplifier, 60 uA. A rise of cmfb steals current from
* XME4, whose diode lifts cmctl and throttles the controlled loads three
* times over. Short input devices keep their gate capacitance small against
* the sensing capacitors.
XME0 etail vbn vssa vssa sg13_lv_nmos w=60u l=0.5u ng=6
XME1 ediode cmfb etail vssa sg13_lv_nmos w=20u l=0.25u ng=4
XME2 cmctl vcm etail vssa sg13_lv_nmos w=20u l=0.25u ng=4
XME3 ediode ediode vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2
XME4 cmctl cmctl vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2
.ends tusra_ota_core

* Switched-capacitor sensing of the output common mode, and the phi1 output
* short. The refreshed capacitors are emptied at vcm in tracking, so cmfb
* settles at the sensed common mode itself; each refresh removes two thirds of
* a charge error on the line.
.subckt tusra_ota_cmfb vdda vssa outp outn cmsensep cmsensen cmfb vcm phi1 phi1_b phi2 phi2_b

* sensing capacitors, 100 fF
XCCP cmfb cmsensep cap_cmim w=8.2u l=8.2u
XCCN cmfb cmsensen cap_cmim w=8.2u l=8.2u

* refreshed capacitors, 200 fF
XCSP topp botp cap_cmim w=11.5u l=11.5u
XCSN topn botn cap_cmim w=11.5u l=11.5u

* charge transfer: refreshed capacitors across the sensing ones
XS1N botp phi2 cmsensep vssa sg13_lv_nmos w=1u l=0.13u
XS1P botp phi2_b cmsensep vdda sg13_lv_pmos w=2u l=0.13u
XS2N topp phi2 cmfb vssa sg13_lv_nmos w=1u l=0.13u
XS2P topp phi2_b cmfb vdda sg13_lv_pmos w=2u l=0.13u
XS3N botn phi2 cmsensen vssa sg13_lv_nmos w=1u l=0.13u
XS3P botn phi2_b cmsensen vdda sg13_lv_pmos w=2u l=0.13u
XS4N topn phi2 cmfb vssa sg13_lv_nmos w=1u l=0.13u
XS4P topn phi2_b cmfb vdda sg13_lv_pmos w=2u l=0.13u

* tracking: both plates to vcm
XS5N botp phi1 vcm vssa sg13_lv_nmos w=1u l=0.13u
XS5P botp phi1_b vcm vdda sg13_lv_pmos w=2u l=0.13u
XS6N topp phi1 vcm vssa sg13_lv_nmos w=1u l=0.13u
XS6P topp phi1_b vcm vdda sg13_lv_pmos w=2u l=0.13u
XS7N botn phi1 vcm vssa sg13_lv_nmos w=1u l=0.13u
XS7P botn phi1_b vcm vdda sg13_lv_pmos w=2u l=0.13u
XS8N topn phi1 vcm vssa sg13_lv_nmos w=1u l=0.13u
XS8P topn phi1_b vcm vdda sg13_lv_pmos w=2u l=0.13u

* output short in tracking
XS9N outp phi1 outn vssa sg13_lv_nmos w=4u l=0.13u
XS9P outp phi1_b outn vdda sg13_lv_pmos w=8u l=0.13u
.ends tusra_ota_cmfb

* cmsensep and cmsensen are wired to outp and outn at the level above; kept apart,
* they let a bench break the common-mode loop.
.subckt tusra_ota vdda vssa ibias vxp vxn outp outn cmsensep cmsensen vcm phi1 phi1_b phi2 phi2_b
XCORE vdda vssa ibias vxp vxn outp outn cmfb vcm tusra_ota_core
XCMFB vdda vssa outp outn cmsensep cmsensen cmfb vcm phi1 phi1_b phi2 phi2_b tusra_ota_cmfb
.ends tusra_ota
