* tusra_follower_p
.subckt tusra_follower_p vdda vssa ibias vx out vg phi1 phi1_b

* battery capacitor and gate switch
XCB gate vx cap_cmim w=25.77u l=25.77u
XMSN gate phi1 vg vssa sg13_lv_nmos w=0.5u l=0.13u
XMSP gate phi1_b vg vdda sg13_lv_pmos w=0.5u l=0.13u

* input device, n-well tied to out
XM1 fold gate out out sg13_lv_pmos w=32u l=0.3u ng=8

* shunt device and its damping zero
XM2 out shunt vdda vdda sg13_lv_pmos w=20u l=0.13u ng=5
XRZ shunt zero vssa rppd w=1u l=20u
XCZ zero vdda cap_cmim w=8u l=8u

* folded cascode: 140 uA sink less 30 uA shunt bias leaves 110 uA in XM1
* The fold keeps the drain of XM1 near 0.3 V at every supply, so its Vds
* no longer shrinks to nothing at 1.32 V as in a plain flipped follower.
XMSINK fold nbias vssa vssa sg13_lv_nmos w=56u l=2u ng=14
XMCAS shunt vcas fold vssa sg13_lv_nmos w=4u l=0.3u
XMSRC shunt ibf vdda vdda sg13_lv_pmos w=6u l=1u

* bias branches, 5 uA each
XMB1 nbias ibf vdda vdda sg13_lv_pmos w=1u l=1u
XMB1D nbias nbias vssa vssa sg13_lv_nmos w=2u l=2u
XMB2 pcas nbias vssa vssa sg13_lv_nmos w=2u l=2u
XMB2D pcas pcas vdda vdda sg13_lv_pmos w=1u l=3u
XMB3 vcas ibf vdda vdda sg13_lv_pmos w=1u l=1u
XMB3D vcas vcas vssa vssa sg13_lv_nmos w=0.5u l=4u

* ibias filter referred to vdda
* The mirrors see ibias through about 1 us of RC, so current ripple from the
* source's own resistance does not reach the shift at 1.25 MHz. XMSU
* bypasses the resistor at power-up.
XRF ibias ibf vssa rhigh w=0.5u l=92u
XMCF vdda ibf vdda vdda sg13_lv_pmos w=16u l=16u
XMSU ibias ibias ibf vdda sg13_lv_pmos w=1u l=0.5u
.ends
