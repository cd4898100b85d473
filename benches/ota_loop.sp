* ota_loop: charge-transfer loops of the OTA, differential and common mode, both broken at the outputs
.param vcm=0.56 boost=0.8

* supply, bias and the held charge-transfer phase
VDDA vdda 0 {vdd}
IBIAS ibias 0 dc 20u
RBIAS ibias 0 1meg
VCM vcm_source 0 {vcm}
RCM vcm_source vcm 100
VPHI1 phi1 0 0
VPHI1B phi1_b 0 {vdig}
VPHI2 phi2 0 {vdig}
VPHI2B phi2_b 0 0

* The sensing ports sit on the load side of the probes, so both loops break at
* the outputs. The sensed line is reached through the opened copy, joined to its
* own gates, only to hang the DC hold below from it.
XDUT vdda 0 ibias vxp vxn otap otan outp outn vcm phi1 phi1_b phi2 phi2_b cmfb cmfb tusra_ota_open

* Tian probes, one at each output
VPROBEP outp otap dc 0 ac 0
IPROBEP 0 outp dc 0 ac 0
VPROBEN outn otan dc 0 ac 0
IPROBEN 0 outn dc 0 ac 0

* feedback network: C2 of four units per side, and four more on each vx for
* the bootstrapped C1, the array's plates and the wiring (beta near 0.39 with
* the OTA's own input)
XC2P1 vxp outp cap_cmim w=6.27u l=6.27u
XC2P2 vxp outp cap_cmim w=6.27u l=6.27u
XC2P3 vxp outp cap_cmim w=6.27u l=6.27u
XC2P4 vxp outp cap_cmim w=6.27u l=6.27u
XC2N1 vxn outn cap_cmim w=6.27u l=6.27u
XC2N2 vxn outn cap_cmim w=6.27u l=6.27u
XC2N3 vxn outn cap_cmim w=6.27u l=6.27u
XC2N4 vxn outn cap_cmim w=6.27u l=6.27u
XCXP1 vxp 0 cap_cmim w=6.27u l=6.27u
XCXP2 vxp 0 cap_cmim w=6.27u l=6.27u
XCXP3 vxp 0 cap_cmim w=6.27u l=6.27u
XCXP4 vxp 0 cap_cmim w=6.27u l=6.27u
XCXN1 vxn 0 cap_cmim w=6.27u l=6.27u
XCXN2 vxn 0 cap_cmim w=6.27u l=6.27u
XCXN3 vxn 0 cap_cmim w=6.27u l=6.27u
XCXN4 vxn 0 cap_cmim w=6.27u l=6.27u

* next stage: eight units behind its sampling switch, and 60 fF on each output
VBOOST boosted 0 {vcm+boost*vdig}
XSWP outp boosted loadp 0 sg13_lv_nmos w=8u l=0.13u
XSWN outn boosted loadn 0 sg13_lv_nmos w=8u l=0.13u
XLP1 loadp 0 cap_cmim w=6.27u l=6.27u
XLP2 loadp 0 cap_cmim w=6.27u l=6.27u
XLP3 loadp 0 cap_cmim w=6.27u l=6.27u
XLP4 loadp 0 cap_cmim w=6.27u l=6.27u
XLP5 loadp 0 cap_cmim w=6.27u l=6.27u
XLP6 loadp 0 cap_cmim w=6.27u l=6.27u
XLP7 loadp 0 cap_cmim w=6.27u l=6.27u
XLP8 loadp 0 cap_cmim w=6.27u l=6.27u
XLN1 loadn 0 cap_cmim w=6.27u l=6.27u
XLN2 loadn 0 cap_cmim w=6.27u l=6.27u
XLN3 loadn 0 cap_cmim w=6.27u l=6.27u
XLN4 loadn 0 cap_cmim w=6.27u l=6.27u
XLN5 loadn 0 cap_cmim w=6.27u l=6.27u
XLN6 loadn 0 cap_cmim w=6.27u l=6.27u
XLN7 loadn 0 cap_cmim w=6.27u l=6.27u
XLN8 loadn 0 cap_cmim w=6.27u l=6.27u
XWP outp 0 cap_cmim w=6.27u l=6.27u
XWN outn 0 cap_cmim w=6.27u l=6.27u

* Charge held on capacitors. vx gets a slow DC path, and the sensed line is
* held at the output common mode, as the refresh leaves it. The hold acts
* through an inductor: a resistor large enough to stay out of the loop above
* 100 kHz lets the switches' leakage pull the line off.
RHVXP vxp vcm 100meg
RHVXN vxn vcm 100meg
BCMHOLD cmhold 0 v = (v(outp) + v(outn))/2
LHCMFB cmfb cmhold 1meg

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let common = (v(outp) + v(outn))/2
let line = v(cmfb)
echo "out_cm_v = $&common"
echo "cmfb_v = $&line"
destroy all

* Differential, from the half differences: the drawn cell is not exactly
* symmetric, and one side alone also carries the common mode this excites.
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
alter @vproben[acphase] = 180
ac dec 20 100k 30g
let vb1 = (v(outp) - v(outn))/2
let i1 = -(i(vprobep) - i(vproben))/2
let beta = mag(v(vxp) - v(vxn))/mag(v(outp) - v(outn))
set first = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 20 100k 30g
let vb2 = (v(outp) - v(outn))/2
let lg = ({$first}.vb1 - {$first}.vb1*{$first}.vb1 - vb2*{$first}.i1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.i1)
let gain_db = db(lg)
let phase_deg = cph(lg)*180/pi
wrdata loop_differential.dat gain_db phase_deg
echo "written loop_differential.dat"
let feedback = {$first}.beta[40]
echo "beta = $&feedback"
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* common mode, both probes in phase: the sensing capacitors, the error
* amplifier and the controlled loads are all inside this loop
alter @vproben[acphase] = 0
alter @iproben[acphase] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec 20 100k 30g
let vb1 = (v(outp) + v(outn))/2
let i1 = -(i(vprobep) + i(vproben))/2
set first = $curplot
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 20 100k 30g
let vb2 = (v(outp) + v(outn))/2
let lg = ({$first}.vb1 - {$first}.vb1*{$first}.vb1 - vb2*{$first}.i1)/({$first}.vb1*{$first}.vb1 + vb2*{$first}.i1)
let gain_db = db(lg)
let phase_deg = cph(lg)*180/pi
wrdata loop_cm.dat gain_db phase_deg
echo "written loop_cm.dat"
.endc

.end
