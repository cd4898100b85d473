* tusra_ladder
.subckt tusra_ladder vdda vssa ibias vrefp vrefm tap_h1 tap_l1 tap_h3 tap_l3 tap_h5 tap_l5

* bias, 10 uA each
XM1 bias_n ibias vdda vdda sg13_lv_pmos w=2u l=1u
XM2 bias_n bias_n vssa vssa sg13_lv_nmos w=2u l=1u
XM3 tail_low ibias vdda vdda sg13_lv_pmos w=2u l=1u

* Top buffer. The input pair is narrow and long so that its tail sits low
* enough for the PMOS loads at 1.08 V. The PMOS source runs at the load
* diode's current density, so the OTA output rests at the diode voltage and
* the buffer has no systematic offset at any corner.
XM4 tail_high bias_n vssa vssa sg13_lv_nmos w=2u l=1u
XM5 load_high top tail_high vssa sg13_lv_nmos w=1u l=2u
XM6 gate_high vrefp tail_high vssa sg13_lv_nmos w=1u l=2u
XM7 load_high load_high vdda vdda sg13_lv_pmos w=8u l=1u
XM8 gate_high load_high vdda vdda sg13_lv_pmos w=8u l=1u
XM9 top gate_high vdda vdda sg13_lv_pmos w=192u l=1u ng=24
XC1 gate_high top cap_cmim w=18u l=18u

* bottom buffer, NMOS sink matched to the load diodes in the same way
XM10 gate_low vrefm tail_low vdda sg13_lv_pmos w=8u l=0.5u
XM11 load_low bottom tail_low vdda sg13_lv_pmos w=8u l=0.5u
XM12 load_low load_low vssa vssa sg13_lv_nmos w=4u l=1u
XM13 gate_low load_low vssa vssa sg13_lv_nmos w=4u l=1u
XM14 bottom gate_low vssa vssa sg13_lv_nmos w=96u l=1u ng=16
XC2 gate_low bottom cap_cmim w=18u l=18u

* string, 32 equal segments from bottom (node 0) to top (node 32)
XR1 bottom node1 vssa rppd w=2u l=1.6u
XR2 node1 node2 vssa rppd w=2u l=1.6u
XR3 node2 node3 vssa rppd w=2u l=1.6u
XR4 node3 node4 vssa rppd w=2u l=1.6u
XR5 node4 node5 vssa rppd w=2u l=1.6u
XR6 node5 node6 vssa rppd w=2u l=1.6u
XR7 node6 node7 vssa rppd w=2u l=1.6u
XR8 node7 node8 vssa rppd w=2u l=1.6u
XR9 node8 node9 vssa rppd w=2u l=1.6u
XR10 node9 node10 vssa rppd w=2u l=1.6u
XR11 node10 tap_l5 vssa rppd w=2u l=1.6u
XR12 tap_l5 node12 vssa rppd w=2u l=1.6u
XR13 node12 tap_l3 vssa rppd w=2u l=1.6u
XR14 tap_l3 node14 vssa rppd w=2u l=1.6u
XR15 node14 tap_l1 vssa rppd w=2u l=1.6u
XR16 tap_l1 node16 vssa rppd w=2u l=1.6u
XR17 node16 tap_h1 vssa rppd w=2u l=1.6u
XR18 tap_h1 node18 vssa rppd w=2u l=1.6u
XR19 node18 tap_h3 vssa rppd w=2u l=1.6u
XR20 tap_h3 node20 vssa rppd w=2u l=1.6u
XR21 node20 tap_h5 vssa rppd w=2u l=1.6u
XR22 tap_h5 node22 vssa rppd w=2u l=1.6u
XR23 node22 node23 vssa rppd w=2u l=1.6u
XR24 node23 node24 vssa rppd w=2u l=1.6u
XR25 node24 node25 vssa rppd w=2u l=1.6u
XR26 node25 node26 vssa rppd w=2u l=1.6u
XR27 node26 node27 vssa rppd w=2u l=1.6u
XR28 node27 node28 vssa rppd w=2u l=1.6u
XR29 node28 node29 vssa rppd w=2u l=1.6u
XR30 node29 node30 vssa rppd w=2u l=1.6u
XR31 node30 node31 vssa rppd w=2u l=1.6u
XR32 node31 top vssa rppd w=2u l=1.6u

* tap decoupling
XC3 tap_h1 vssa cap_cmim w=36u l=36u
XC4 tap_l1 vssa cap_cmim w=36u l=36u
XC5 tap_h3 vssa cap_cmim w=36u l=36u
XC6 tap_l3 vssa cap_cmim w=36u l=36u
XC7 tap_h5 vssa cap_cmim w=36u l=36u
XC8 tap_l5 vssa cap_cmim w=36u l=36u
.ends
