* tusra_comparator
.subckt tusra_comparator vddd vssd inp inn refp refn phi1e phi1e_b phi1 phi1_b strobe strobe_b d

* top-plate bias, about 0.6 of vddd
XR1 vddd top_bias vssd rhigh w=0.5u l=58u
XR2 top_bias vssd vssd rhigh w=0.5u l=88u
XC1 top_bias vssd cap_cmim w=14u l=14u

* sampling capacitors, top plates on the latch inputs
XC2 bottom_p top_p cap_cmim w=6.27u l=6.27u
XC3 bottom_n top_n cap_cmim w=6.27u l=6.27u

* top-plate switches: the sample is taken when phi1e falls
XM1 top_p phi1e top_bias vssd sg13_lv_nmos w=1u l=0.13u
XM2 top_p phi1e_b top_bias vddd sg13_lv_pmos w=2u l=0.13u
XM3 top_n phi1e top_bias vssd sg13_lv_nmos w=1u l=0.13u
XM4 top_n phi1e_b top_bias vddd sg13_lv_pmos w=2u l=0.13u

* Input gates are wide because inp and inn sit at mid-rail, where both
* devices are close to threshold at ss_cold and 1.08 V.
XM5 bottom_p phi1 inp vssd sg13_lv_nmos w=24u l=0.13u ng=6
XM6 bottom_p phi1_b inp vddd sg13_lv_pmos w=24u l=0.13u ng=6
XM7 bottom_n phi1 inn vssd sg13_lv_nmos w=24u l=0.13u ng=6
XM8 bottom_n phi1_b inn vddd sg13_lv_pmos w=24u l=0.13u ng=6

* Local copies of the taps. The taps are shared with the comparator of the
* opposite threshold, whose bottom plates land far from their sampled level
* at the same instant; the RC keeps that charge off this comparator until
* after its decision (about 4 ns against 0.5 ns).
XR3 refp local_refp vssd rppd w=0.5u l=7u
XR4 refn local_refn vssd rppd w=0.5u l=7u
XC4 local_refp vssd cap_cmim w=25.77u l=25.77u
XC5 local_refn vssd cap_cmim w=25.77u l=25.77u

* Tap gates are the same size as the input gates and switch on the same
* edge, so near a threshold the charge released by one is taken up by the
* other. Smaller tap gates leave the bottom plates settling during the
* decision and move the outer thresholds by tens of mV.
XM9 bottom_p phi1_b local_refp vssd sg13_lv_nmos w=24u l=0.13u ng=6
XM10 bottom_p phi1 local_refp vddd sg13_lv_pmos w=24u l=0.13u ng=6
XM11 bottom_n phi1_b local_refn vssd sg13_lv_nmos w=24u l=0.13u ng=6
XM12 bottom_n phi1 local_refn vddd sg13_lv_pmos w=24u l=0.13u ng=6

* When strobe rises the tail drops by about 0.6 V and pulls both top plates
* down through the input pair. The bottom plates see that step through tap
* gates of unequal resistance at the outer taps, which compresses the outer
* thresholds by about 6 %. A small capacitor from strobe to each top plate
* cancels most of the step.
XC6 strobe top_p cap_cmim w=2.3u l=2.3u
XC7 strobe top_n cap_cmim w=2.3u l=2.3u

* StrongARM latch
XM13 tail strobe vssd vssd sg13_lv_nmos w=4u l=0.13u
XM14 drain_p top_p tail vssd sg13_lv_nmos w=6u l=0.3u
XM15 drain_n top_n tail vssd sg13_lv_nmos w=6u l=0.3u
XM16 out_p out_n drain_p vssd sg13_lv_nmos w=2u l=0.13u
XM17 out_n out_p drain_n vssd sg13_lv_nmos w=2u l=0.13u
XM18 out_p out_n vddd vddd sg13_lv_pmos w=2u l=0.13u
XM19 out_n out_p vddd vddd sg13_lv_pmos w=2u l=0.13u
XM20 out_p strobe vddd vddd sg13_lv_pmos w=1u l=0.13u
XM21 out_n strobe vddd vddd sg13_lv_pmos w=1u l=0.13u
XM22 drain_p strobe vddd vddd sg13_lv_pmos w=1u l=0.13u
XM23 drain_n strobe vddd vddd sg13_lv_pmos w=1u l=0.13u

* Equal inverters on both latch outputs: a gate input's capacitance depends
* on the state of its cell, so a latch hung directly on out_p and out_n
* would load them unequally and add an offset.
X1 out_p_inv out_p vddd vssd sg13g2_inv_1
X2 out_n_inv out_n vddd vssd sg13g2_inv_1

* SR latch, forced to d = 0 while phi1 is high
X3 decision out_p_inv decision_n phi1 vddd vssd sg13g2_nor3_1
X4 decision_n out_n_inv decision vddd vssd sg13g2_nor2_1
X5 d decision_n vddd vssd sg13g2_inv_2
.ends
