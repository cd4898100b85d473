* tusra_refbias
.subckt tusra_refbias vdda vssa ibias vcm vrefp vrefm sensep sensen vgp vgn phi1 phi1_b pup pup_b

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
* Output mirrors at 1 : 2, so that the loop, which integrates only while the
* replica tracks, still settles a gate level within a few conversions. At 1 : 4
* the loop kept 38 deg at tt, through the followers' and the mirror's poles.
XMOP1 op1 dp1 vdda vdda sg13_lv_pmos w=32u l=4u ng=4
XMOP1C drivep pcas op1 vdda sg13_lv_pmos w=8u l=1u
XMOP2 op2 dp2 vdda vdda sg13_lv_pmos w=32u l=4u ng=4
XMOP2C mp pcas op2 vdda sg13_lv_pmos w=8u l=1u
XMOP3 op3 mp vssa vssa sg13_lv_nmos w=4u l=4u
XMOP3C mp ncas op3 vssa sg13_lv_nmos w=4u l=1u
XMOP4 op4 mp vssa vssa sg13_lv_nmos w=4u l=4u
XMOP4C drivep ncas op4 vssa sg13_lv_nmos w=4u l=1u
XCP vgp vssa cap_cmim w=44.7u l=44.7u

* P output steering
* The loop integrates only while the replica tracks (phi1), so vgp holds in
* charge transfer. Meanwhile the output current goes to parkp, which a buffer
* holds at vgp, so the cascodes stay in saturation and drivep returns to vgp
* with no charge of its own.
XMSTP1 drivep phi1 vgp vssa sg13_lv_nmos w=0.5u l=0.13u
XMSTP2 drivep phi1_b vgp vdda sg13_lv_pmos w=0.5u l=0.13u
XMSTP3 drivep phi1_b parkp vssa sg13_lv_nmos w=0.5u l=0.13u
XMSTP4 drivep phi1 parkp vdda sg13_lv_pmos w=0.5u l=0.13u

* P park buffer, PMOS pair at vgp (0.3 to 0.45 V), 2.5 uA
* parkp is its output and its inverting input. XCBP keeps the output pole
* below the mirror's. An offset of a few mV costs under 0.1 fC at each change.
XMBPT tailbp ibias vdda vdda sg13_lv_pmos w=0.5u l=1u
XMBP1 dbp vgp tailbp vdda sg13_lv_pmos w=4u l=1u
XMBP2 parkp parkp tailbp vdda sg13_lv_pmos w=4u l=1u
XMBPL1 dbp dbp vssa vssa sg13_lv_nmos w=2u l=2u
XMBPL2 parkp dbp vssa vssa sg13_lv_nmos w=2u l=2u
XCBP parkp vssa cap_cmim w=12u l=12u

* N loop amplifier, PMOS pair at vrefm
* vgn falls while sensen is above vrefm.
XMTN tailn ibias vdda vdda sg13_lv_pmos w=0.5u l=1u
XMN1 dn1 vrefm tailn vdda sg13_lv_pmos w=8u l=2u ng=2
XMN2 dn2 sensen tailn vdda sg13_lv_pmos w=8u l=2u ng=2
XMLN1 dn1 dn1 vssa vssa sg13_lv_nmos w=2u l=4u
XMLN2 dn2 dn2 vssa vssa sg13_lv_nmos w=2u l=4u
* output mirrors at 1 : 4, which leaves this loop 73 deg at tt
XMON1 on1 dn1 vssa vssa sg13_lv_nmos w=8u l=4u ng=2
XMON1C driven ncas on1 vssa sg13_lv_nmos w=8u l=1u ng=2
XMON2 on2 dn2 vssa vssa sg13_lv_nmos w=8u l=4u ng=2
XMON2C mn ncas on2 vssa sg13_lv_nmos w=8u l=1u ng=2
XMON3 on3 mn vdda vdda sg13_lv_pmos w=16u l=4u ng=2
XMON3C mn pcas on3 vdda sg13_lv_pmos w=16u l=1u ng=2
XMON4 on4 mn vdda vdda sg13_lv_pmos w=16u l=4u ng=2
XMON4C driven pcas on4 vdda sg13_lv_pmos w=16u l=1u ng=2
XCN vgn vssa cap_cmim w=44.7u l=44.7u

* N output steering, as on the P side
XMSTN1 driven phi1 vgn vssa sg13_lv_nmos w=0.5u l=0.13u
XMSTN2 driven phi1_b vgn vdda sg13_lv_pmos w=0.5u l=0.13u
XMSTN3 driven phi1_b parkn vssa sg13_lv_nmos w=0.5u l=0.13u
XMSTN4 driven phi1 parkn vdda sg13_lv_pmos w=0.5u l=0.13u

* N park buffer, NMOS pair at vgn (0.45 to 0.65 V), 2.5 uA
XMBNT tailbn nb vssa vssa sg13_lv_nmos w=2u l=2u
XMBN1 dbn vgn tailbn vssa sg13_lv_nmos w=4u l=1u
XMBN2 parkn parkn tailbn vssa sg13_lv_nmos w=4u l=1u
XMBNL1 dbn dbn vdda vdda sg13_lv_pmos w=4u l=2u
XMBNL2 parkn dbn vdda vdda sg13_lv_pmos w=4u l=2u
XCBN parkn vssa cap_cmim w=12u l=12u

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

* start-up clamps, held by hold for a while after the detector lets go
* vgp is parked at vrefm, below its level at every corner, and vgn at vcm.
XMCPN vgp hold vrefm vssa sg13_lv_nmos w=1u l=0.13u
XMCPP vgp hold_b vrefm vdda sg13_lv_pmos w=1u l=0.13u
XMCNN vgn hold vcm vssa sg13_lv_nmos w=1u l=0.13u
XMCNP vgn hold_b vcm vdda sg13_lv_pmos w=1u l=0.13u

* power-up sequence, two timers in a chain
* A free loop winds up while the supply rises and the replicas are starved (at
* ss_cold vgn ran to ground and took 2 us to come back), and the followers' bias
* filters, once their input has moved, need microseconds. So the loops stay
* parked (hold) until ibias and the mirrors are up, and the filters stay bypassed
* (pup) until ibias, loaded by the six filter capacitors, has settled to about a
* millivolt. After a 1 us ramp of the whole stage hold falls at 1.3 to 1.4 us and
* pup at 2.5 to 2.8 us over the four corners. Each timer is a long, weak copy of
* ibias charging a MIM capacitor up to the threshold of an inverter whose long
* devices limit its crowbar current while the ramp is slow; each is emptied while
* the stage before it is active, so the chain restarts if the supply dips.
XMTSA tmra ibias vdda vdda sg13_lv_pmos w=0.5u l=8u
XMTRA tmra clamp vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XCTA tmra vssa cap_cmim w=14u l=14u
XMTA1P hold_w tmra vdda vdda sg13_lv_pmos w=0.5u l=1u
XMTA1N hold_w tmra vssa vssa sg13_lv_nmos w=0.5u l=1u
XMTA2P hold_b hold_w vdda vdda sg13_lv_pmos w=1u l=0.13u
XMTA2N hold_b hold_w vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XMTA3P hold hold_b vdda vdda sg13_lv_pmos w=1u l=0.13u
XMTA3N hold hold_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XMTSB tmrb ibias vdda vdda sg13_lv_pmos w=0.5u l=14u
XMTRB tmrb hold vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XCTB tmrb vssa cap_cmim w=20u l=20u
XMTB1P pup_w tmrb vdda vdda sg13_lv_pmos w=0.5u l=1u
XMTB1N pup_w tmrb vssa vssa sg13_lv_nmos w=0.5u l=1u
XMTB2P pup_b pup_w vdda vdda sg13_lv_pmos w=1u l=0.13u
XMTB2N pup_b pup_w vssa vssa sg13_lv_nmos w=0.5u l=0.13u
XMTB3P pup pup_b vdda vdda sg13_lv_pmos w=1u l=0.13u
XMTB3N pup pup_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends
