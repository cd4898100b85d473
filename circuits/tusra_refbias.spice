* tusra_refbias
.subckt tusra_refbias vdda vssa ibias vcm vrefp vrefm sensep sensen vgp vgn

* bias, 2.5 uA branches
XMB1 nb ibias vdda vdda sg13_lv_pmos w=0.5u l=1u
XMB1D nb nb vssa vssa sg13_lv_nmos w=2u l=2u
XMB2 ncas ibias vdda vdda sg13_lv_pmos w=0.5u l=1u
XMB2D ncas ncas vssa vssa sg13_lv_nmos w=0.5u l=2u
XMB3 pcas nb vssa vssa sg13_lv_nmos w=2u l=2u
XMB3D pcas pcas vdda vdda sg13_lv_pmos w=0.5u l=2u

* P loop amplifier, NMOS pair behind matched source followers
* vgp rises while sensep is below vrefp. The followers move the pair down to
* about 0.6 V so that it still works with sensep at vdda. Both mirror outputs
* are cascoded, the diode sides too, so Vds mismatch leaves no offset.
XMSF1 vdda vrefp lp1 vssa sg13_lv_nmos w=8u l=1u ng=2
XMSF2 vdda sensep lp2 vssa sg13_lv_nmos w=8u l=1u ng=2
XMSS1 lp1 nb vssa vssa sg13_lv_nmos w=2u l=2u
XMSS2 lp2 nb vssa vssa sg13_lv_nmos w=2u l=2u
XMTP tailp nb vssa vssa sg13_lv_nmos w=2u l=2u
XMP1 dp1 lp1 tailp vssa sg13_lv_nmos w=8u l=2u ng=2
XMP2 dp2 lp2 tailp vssa sg13_lv_nmos w=8u l=2u ng=2
XMLP1 dp1 dp1 vdda vdda sg13_lv_pmos w=16u l=4u ng=2
XMLP2 dp2 dp2 vdda vdda sg13_lv_pmos w=16u l=4u ng=2
XMOP1 op1 dp1 vdda vdda sg13_lv_pmos w=16u l=4u ng=2
XMOP1C vgp pcas op1 vdda sg13_lv_pmos w=4u l=1u
XMOP2 op2 dp2 vdda vdda sg13_lv_pmos w=16u l=4u ng=2
XMOP2C mp pcas op2 vdda sg13_lv_pmos w=4u l=1u
XMOP3 op3 mp vssa vssa sg13_lv_nmos w=2u l=4u
XMOP3C mp ncas op3 vssa sg13_lv_nmos w=2u l=1u
XMOP4 op4 mp vssa vssa sg13_lv_nmos w=2u l=4u
XMOP4C vgp ncas op4 vssa sg13_lv_nmos w=2u l=1u
XCP vgp vssa cap_cmim w=44.7u l=44.7u

* N loop amplifier, PMOS pair at vrefm
* vgn falls while sensen is above vrefm.
XMTN tailn ibias vdda vdda sg13_lv_pmos w=0.5u l=1u
XMN1 dn1 vrefm tailn vdda sg13_lv_pmos w=8u l=2u ng=2
XMN2 dn2 sensen tailn vdda sg13_lv_pmos w=8u l=2u ng=2
XMLN1 dn1 dn1 vssa vssa sg13_lv_nmos w=2u l=4u
XMLN2 dn2 dn2 vssa vssa sg13_lv_nmos w=2u l=4u
XMON1 on1 dn1 vssa vssa sg13_lv_nmos w=2u l=4u
XMON1C vgn ncas on1 vssa sg13_lv_nmos w=2u l=1u
XMON2 on2 dn2 vssa vssa sg13_lv_nmos w=2u l=4u
XMON2C mn ncas on2 vssa sg13_lv_nmos w=2u l=1u
XMON3 on3 mn vdda vdda sg13_lv_pmos w=4u l=4u
XMON3C mn pcas on3 vdda sg13_lv_pmos w=4u l=1u
XMON4 on4 mn vdda vdda sg13_lv_pmos w=4u l=4u
XMON4C vgn pcas on4 vdda sg13_lv_pmos w=4u l=1u
XCN vgn vssa cap_cmim w=44.7u l=44.7u

* supply detector
* A copy of ibias is compared with a current that grows with vdda; det
* falls once vdda passes about 0.9 V.
XMDP det ibias vdda vdda sg13_lv_pmos w=0.5u l=1u
XRD vdda rd vssa rhigh w=0.5u l=40u
XMDR rd rd vssa vssa sg13_lv_nmos w=1u l=1u
XMDN det rd vssa vssa sg13_lv_nmos w=1u l=1u
XMI1P clamp_b det vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMI1N clamp_b det vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XMI2P clamp clamp_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u
XMI2N clamp clamp_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* start-up clamps
* vgp is parked at vrefm, not vcm: from vcm the P replica would rise to vdda
* at ss_cold, pinch the pair and hold the loop in a second stable state.
XMCPN vgp clamp vrefm vssa sg13_lv_nmos w=1u l=0.13u
XMCPP vgp clamp_b vrefm vdda sg13_lv_pmos w=1u l=0.13u
XMCNN vgn clamp vcm vssa sg13_lv_nmos w=1u l=0.13u
XMCNP vgn clamp_b vcm vdda sg13_lv_pmos w=1u l=0.13u
.ends
