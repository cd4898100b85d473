* tusra_vtop: top-plate level from a replica of the OTA input device
.subckt tusra_vtop vdda vssa ibias vtop

* One finger of the OTA's input pair at its current, 165 uA / 6 = 27.5 uA, with
* its cascode and the cascode bias that rides on the tail, whose 10 uA returns
* through the tail as in the OTA. vtop is the gate that leaves the tail 0.125 V.
* A resistor sets the tail, not a copy of XM0: the OTA's tail mirror holds its
* current into triode, so the tail voltage is a headroom choice, not a bias point.
XMSRC vtop ibias vdda vdda sg13_lv_pmos w=5.5u l=1u
XMCAS vtop vcasn drain vssa sg13_lv_nmos w=15u l=1u ng=3
XMIN drain vtop tail vssa sg13_lv_nmos w=5u l=0.4u

* cascode bias, as XMB2, XMB6 and XRB1 in the OTA
XMBC vcasn ibias vdda vdda sg13_lv_pmos w=2u l=1u
XMB6 vcasn vcasn nshift vssa sg13_lv_nmos w=1u l=0.5u
XRB1 nshift tail vssa rppd w=0.5u l=10u

* tail, 37.5 uA in 3.3 kohm
XRT tail vssa vssa rppd w=2u l=25u

* decoupling against the top plates' charge
XCT vtop vssa cap_cmim w=44.7u l=44.7u

.ends tusra_vtop
