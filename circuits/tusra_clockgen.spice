* tusra_clockgen
.subckt tusra_clockgen vddd vssd clk phi1e phi1e_b phi1 phi1_b strobe strobe_b phi2 phi2_b phi2e phi2e_b

* clock input
X1 clock_buf clk vddd vssd sg13g2_buf_2
X2 clock_inv clock_buf vddd vssd sg13g2_inv_2

* Phase 1 ends a fixed delay after clk falls, so that phase 2 can end on the
* next rising edge about 23.5 ns after the sample instant.
X3 clock_late1 clock_buf vddd vssd sg13g2_dlygate4sd3_1
X4 clock_late2 clock_late1 vddd vssd sg13g2_dlygate4sd3_1
X5 clock_late clock_late2 vddd vssd sg13g2_dlygate4sd3_1

* phase 1 waits for phi2 and phi2e at the pins
X6 phase2_low phi2 phi2e vddd vssd sg13g2_nor2_1
X7 phase2_low_late phase2_low vddd vssd sg13g2_dlygate4sd3_1
X8 phase1 clock_late phase2_low_late vddd vssd sg13g2_and2_1
X9 phase1_n clock_late phase2_low_late vddd vssd sg13g2_nand2_1

X10 phi1e phase1 vddd vssd sg13g2_buf_8
X11 phi1e_b phase1_n vddd vssd sg13g2_buf_2

* phi1 opens after phi1e and closes with it
X12 phase1_late phase1 vddd vssd sg13g2_dlygate4sd2_1
X13 phase1_wide phase1 phase1_late vddd vssd sg13g2_or2_2
X14 phase1_wide_n phase1 phase1_late vddd vssd sg13g2_nor2_2
X15 phi1 phase1_wide vddd vssd sg13g2_buf_16
X16 phi1_b phase1_wide_n vddd vssd sg13g2_buf_16

* phase 2 waits for phi1 and phi1e at the pins
X17 phase1_low phi1 phi1e vddd vssd sg13g2_nor2_1
X18 phase1_low_late1 phase1_low vddd vssd sg13g2_dlygate4sd3_1
X19 phase1_low_late2 phase1_low_late1 vddd vssd sg13g2_dlygate4sd3_1
X20 phase1_low_late3 phase1_low_late2 vddd vssd sg13g2_dlygate4sd3_1
X21 phase1_low_late phase1_low_late3 vddd vssd sg13g2_dlygate4sd3_1
X22 phase2 clock_inv phase1_low_late vddd vssd sg13g2_and2_1
X23 phase2_n clock_inv phase1_low_late vddd vssd sg13g2_nand2_1

* phi2e
X24 phi2e phase2 vddd vssd sg13g2_buf_4
X25 phi2e_b phase2_n vddd vssd sg13g2_buf_4

* phi2 ends after phi2e and starts with it
X26 phase2_late phase2 vddd vssd sg13g2_dlygate4sd3_1
X27 phase2_wide phase2 phase2_late vddd vssd sg13g2_or2_2
X28 phase2_wide_n phase2 phase2_late vddd vssd sg13g2_nor2_2
X29 phi2 phase2_wide vddd vssd sg13g2_buf_8
X30 phi2_b phase2_wide_n vddd vssd sg13g2_buf_8

* Strobe waits a further gate delay after phi1 so that the comparators'
* tap switches have closed before the latches fire, even at ff_hot. It is
* released on the rising clk edge.
X31 phase1_low_strobe phase1_low vddd vssd sg13g2_dlygate4sd2_1
X32 strobe_int clock_inv phase1_low_strobe vddd vssd sg13g2_and2_1
X33 strobe_int_n clock_inv phase1_low_strobe vddd vssd sg13g2_nand2_1
X34 strobe strobe_int vddd vssd sg13g2_buf_4
X35 strobe_b strobe_int_n vddd vssd sg13g2_buf_4
.ends
