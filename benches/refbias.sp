* Reference bias loop: S accuracy, loop phase margins and start-up

* supplies and bias, vdda ramped over the first microsecond
VDDA vdda 0 dc {vdd} pwl(0 0 1u {vdd})
XMDIODE ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
IBIAS ibias 0 dc 20u pwl(0 0 1u 20u)
RBIAS ibias 0 1meg

* references through their source impedance
VCM vcm_s 0 dc 0.56
VREFP vrefp_s 0 dc 0.96
VREFM vrefm_s 0 dc 0.16
RCM vcm_s vcm 100
RREFP vrefp_s vrefp 100
RREFM vrefm_s vrefm 100

* clocks, 50 ns period
VPHI1 phi1_s 0 pulse({vdig} 0 50.35n 0.1n 0.1n 24.5n 50n)
VPHI1B phi1_b_s 0 pulse(0 {vdig} 50.35n 0.1n 0.1n 24.5n 50n)
VPHI2 phi2_s 0 pulse(0 {vdig} 52.35n 0.1n 0.1n 21.5n 50n)
VPHI2B phi2_b_s 0 pulse({vdig} 0 52.35n 0.1n 0.1n 21.5n 50n)
RPHI1 phi1_s phi1 50
RPHI1B phi1_b_s phi1_b 50
RPHI2 phi2_s phi2 50
RPHI2B phi2_b_s phi2_b 50

* loop and replicas; the series sources open each loop for the ac analysis
XREF vdda 0 ibias vcm vrefp vrefm sensep sensen vgp vgn phi1 phi1_b pup pup_b tusra_refbias
XREPP vdda 0 ibias vcm sensep_rep vgp phi1 phi1_b pup pup_b tusra_follower_p
XREPN vdda 0 ibias vcm sensen_rep vgn phi1 phi1_b pup pup_b tusra_follower_n
VBRKP sensep_rep sensep dc 0 ac 0
VBRKN sensen_rep sensen dc 0 ac 0

* main followers of both sides, virtual grounds at vcm
VX vx_s 0 dc 0.56
RX vx_s vx 50
XMAINP1 vdda 0 ibias vx outp1 vgp phi1 phi1_b pup pup_b tusra_follower_p
XMAINN1 vdda 0 ibias vx outn1 vgn phi1 phi1_b pup pup_b tusra_follower_n
XMAINP2 vdda 0 ibias vx outp2 vgp phi1 phi1_b pup pup_b tusra_follower_p
XMAINN2 vdda 0 ibias vx outn2 vgn phi1 phi1_b pup pup_b tusra_follower_n

* nine C1 units on one P and one N follower, precharged in phi1
VPREP prep 0 dc 0.36
VPREN pren 0 dc 0.76
XSWP1 outp1 phi2 platep 0 sg13_lv_nmos w=4u l=0.13u
XSWP2 outp1 phi2_b platep vdda sg13_lv_pmos w=12u l=0.13u
XPRP1 prep phi1 platep 0 sg13_lv_nmos w=4u l=0.13u
XPRP2 prep phi1_b platep vdda sg13_lv_pmos w=12u l=0.13u
XSWN1 outn1 phi2 platen 0 sg13_lv_nmos w=4u l=0.13u
XSWN2 outn1 phi2_b platen vdda sg13_lv_pmos w=12u l=0.13u
XPRN1 pren phi1 platen 0 sg13_lv_nmos w=4u l=0.13u
XPRN2 pren phi1_b platen vdda sg13_lv_pmos w=12u l=0.13u
XCP1 platep 0 cap_cmim w=6.27u l=6.27u
XCP2 platep 0 cap_cmim w=6.27u l=6.27u
XCP3 platep 0 cap_cmim w=6.27u l=6.27u
XCP4 platep 0 cap_cmim w=6.27u l=6.27u
XCP5 platep 0 cap_cmim w=6.27u l=6.27u
XCP6 platep 0 cap_cmim w=6.27u l=6.27u
XCP7 platep 0 cap_cmim w=6.27u l=6.27u
XCP8 platep 0 cap_cmim w=6.27u l=6.27u
XCP9 platep 0 cap_cmim w=6.27u l=6.27u
XCN1 platen 0 cap_cmim w=6.27u l=6.27u
XCN2 platen 0 cap_cmim w=6.27u l=6.27u
XCN3 platen 0 cap_cmim w=6.27u l=6.27u
XCN4 platen 0 cap_cmim w=6.27u l=6.27u
XCN5 platen 0 cap_cmim w=6.27u l=6.27u
XCN6 platen 0 cap_cmim w=6.27u l=6.27u
XCN7 platen 0 cap_cmim w=6.27u l=6.27u
XCN8 platen 0 cap_cmim w=6.27u l=6.27u
XCN9 platen 0 cap_cmim w=6.27u l=6.27u

.option method=gear reltol=1e-4

* gates at DC
* Newton finds no operating point with the loops closed at ss_cold, so each gate
* is held through an inductor, a short at DC only, at the level where its
* amplifier's output current crosses zero; the search below finds both levels.
.param vgp_level=0.35 vgn_level=0.55
VLEVELP levelp 0 {vgp_level}
LLEVELP levelp vgp 1e12
VLEVELN leveln 0 {vgn_level}
LLEVELN leveln vgn 1e12

.control
set num_threads=1

* gate levels by bisection, then a linear step between the two closest points
set lowp = 0.1
set highp = 0.8
set lown = 0.2
set highn = 0.9
set currentlowp = 1
set currenthighp = -1
set currentlown = 1
set currenthighn = -1
repeat 8
  let middle = ($lowp + $highp)/2
  set middlep = "$&middle"
  let middle = ($lown + $highn)/2
  set middlen = "$&middle"
  alterparam vgp_level = $middlep
  alterparam vgn_level = $middlen
  reset
  op
  let charging = i(vlevelp)
  set value = "$&charging"
  if charging > 0
    set lowp = $middlep
    set currentlowp = $value
  else
    set highp = $middlep
    set currenthighp = $value
  end
  let charging = i(vleveln)
  set value = "$&charging"
  if charging > 0
    set lown = $middlen
    set currentlown = $value
  else
    set highn = $middlen
    set currenthighn = $value
  end
end
let level = $lowp + ($highp - $lowp)*$currentlowp/($currentlowp - $currenthighp)
set levelp = "$&level"
let level = $lown + ($highn - $lown)*$currentlown/($currentlown - $currenthighn)
set leveln = "$&level"
alterparam vgp_level = $levelp
alterparam vgn_level = $leveln
reset

* loop gain with the gate switches closed, one loop at a time
alter vbrkp acmag = 1
ac dec 20 1e3 1e9
let tp = -v(sensep_rep)/v(sensep)
let magp = mag(tp)
let php = 180/pi*cph(tp)
meas ac fu_p when magp=1 fall=1
meas ac phase_p find php at=fu_p
let pm = 180 + phase_p
set pm_p = "$&pm"
let fu = fu_p/1e6
set fu_p = "$&fu"
alter vbrkp acmag = 0
alter vbrkn acmag = 1
ac dec 20 1e3 1e9
let tn = -v(sensen_rep)/v(sensen)
let magn = mag(tn)
let phn = 180/pi*cph(tn)
meas ac fu_n when magn=1 fall=1
meas ac phase_n find phn at=fu_n
let pm = 180 + phase_n
set pm_n = "$&pm"
let fu = fu_n/1e6
set fu_n = "$&fu"

* start-up: S at the end of every phi2 after the ramp
* The transient starts from 0 V on every node (uic), the exact state before the
* ramp, and the bias sink ramps with vdda.
tran 50p 4.51u 0 1n uic
let s = v(outp1) - v(outn1)
let ds = v(vrefp) - v(vrefm)
let k = 20
let last = 20
while k < 90
  let tk = k*50n + 23.5n
  meas tran sk find s at=$&tk
  meas tran dk find ds at=$&tk
  if abs(sk/dk - 1) > 3m
    let last = k
  end
  let k = k + 1
end
let settle_us = ((last + 1)*50n + 23.5n - 1u)*1e6
let s_error_pct = (sk/dk - 1)*100
meas tran vgp_final find v(vgp) at=4.4735u
meas tran vgn_final find v(vgn) at=4.4735u
meas tran sp_final find v(outp2) at=4.4735u
meas tran sn_final find v(outn2) at=4.4735u
meas tran icm avg i(vcm) from=4.0u to=4.5u
meas tran irefp avg i(vrefp) from=4.0u to=4.5u
meas tran irefm avg i(vrefm) from=4.0u to=4.5u
meas tran idd avg i(vdda) from=4.0u to=4.5u
let s_unloaded_pct = ((sp_final - sn_final)/dk - 1)*100
meas tran vdd_final find v(vdda) at=4.4735u
let power_mw = -idd*vdd_final*1e3
meas tran hold_fall when v(xref.hold)=0.5 fall=1
meas tran pup_fall when v(pup)=0.5 fall=1
let hold_us = hold_fall*1e6
let pup_us = pup_fall*1e6

echo "s_error_pct = $&s_error_pct"
echo "s_unloaded_error_pct = $&s_unloaded_pct"
echo "pm_p_deg = $pm_p"
echo "pm_n_deg = $pm_n"
echo "fu_p_mhz = $fu_p"
echo "fu_n_mhz = $fu_n"
echo "settle_us = $&settle_us"
echo "vgp_v = $&vgp_final"
echo "vgn_v = $&vgn_final"
echo "i_vcm_ua = $&icm"
echo "i_vrefp_ua = $&irefp"
echo "i_vrefm_ua = $&irefm"
echo "power_mw = $&power_mw"
echo "hold_release_us = $&hold_us"
echo "pup_release_us = $&pup_us"
.endc

.end
