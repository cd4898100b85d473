* tusra_bootstrap: constant-Vgs gate driver for one group of switches
.subckt tusra_bootstrap vddd vssd clk clk_b in gate

* boost capacitor, 0.4 pF against up to 80 fF of switch gates
XCB top bottom cap_cmim w=16.27u l=16.27u

* off phase: recharge the capacitor to vddd
XMC  top gate vddd top sg13_lv_pmos w=2u l=0.13u
XMB  bottom clk_b vssd vssd sg13_lv_nmos w=2u l=0.13u

* off phase: pull the gate down; the upper device keeps Vds of the lower below vddd
XMG2 gate vddd mid vssd sg13_lv_nmos w=2u l=0.13u
XMG1 mid clk_b vssd vssd sg13_lv_nmos w=2u l=0.13u

* on phase: capacitor across gate and input
XMS  gate ctl top top sg13_lv_pmos w=4u l=0.13u
XMI  bottom gate in vssd sg13_lv_nmos w=2u l=0.13u

* control of the series device: low through the bottom plate in the on phase,
* at the top plate in the off phase; no DC path from the input to ground
XMX1 ctl clk bottom vssd sg13_lv_nmos w=1u l=0.13u
XMX2 ctl gate top top sg13_lv_pmos w=1u l=0.13u

* off phase: control to vddd from the clock
* The falling gate kicks ctl below ground, so XMS stays on and the gate
* pull-down drains the capacitor through it. At ss_cold top then settles near
* 0.5 V, too close to the gate for XMX2 to turn on, and the switches hardly
* close in the next on phase. XMR lifts ctl without waiting for the gate.
XMR ctl clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u
.ends tusra_bootstrap
