* Reference followers: current, shift, gain, input capacitance, supply rejection, gate reset and noise

* supplies and bias
VDDA vdda 0 dc {vdd} sin({vdd} 5m 1.25meg 0.8u)
VSUPP vdda vdda_p dc 0
VSUPN vdda vdda_n dc 0
XMDIODE ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
IBIAS ibias 0 dc 20u
RBIAS ibias 0 1meg

* clocks, 50 ns period
VPHI1 phi1_s 0 pulse({vdig} 0 50.35n 0.1n 0.1n 24.5n 50n)
VPHI1B phi1_b_s 0 pulse(0 {vdig} 50.35n 0.1n 0.1n 24.5n 50n)
VPHI2 phi2_s 0 pulse(0 {vdig} 52.35n 0.1n 0.1n 21.5n 50n)
VPHI2B phi2_b_s 0 pulse({vdig} 0 52.35n 0.1n 0.1n 21.5n 50n)
RPHI1 phi1_s phi1 50
RPHI1B phi1_b_s phi1_b 50
RPHI2 phi2_s phi2 50
RPHI2B phi2_b_s phi2_b 50

* virtual ground: vcm in phi1, stepped to 0.64 V and 0.48 V in the phi2 of cycles 12 and 13
* The 20 mV steps as tracking starts in cycles 80 and 81 kick the gates about
* three times as far as a full-scale conversion does in the stage.
VX vx_s 0 ac 1 pwl(0 0.56 602.35n 0.56 602.45n 0.64 623.95n 0.64 624.05n 0.56 652.35n 0.56 652.45n 0.48 673.95n 0.48 674.05n 0.56
+ 4025n 0.56 4025.1n 0.54 4075n 0.54 4075.1n 0.56)
RX vx_s vx 50
VXP vx vx_p dc 0
VXN vx vx_n dc 0

* gate levels, trimmed below to a 0.4 V shift
VGP vgp_s 0 dc 0.30
VGN vgn_s 0 dc 0.62
RGP vgp_s vgp 100
RGN vgn_s vgn 100

* powered up: the bypass switches of the bias filters held open
XP vdda_p 0 ibias vx_p outp vgp phi1 phi1_b 0 vdda_p tusra_follower_p
XN vdda_n 0 ibias vx_n outn vgn phi1 phi1_b 0 vdda_n tusra_follower_n

* noise load: the multiplexer's on-resistance into nine C1 units, the gates
* held on the battery capacitors as in phi2, and the plates held at their
* precharge level, because with every switch open their operating point fails.
* All stay open until the noise run.
RHOLDP xp.gate vgp 1e15 noisy=0
RHOLDN xn.gate vgn 1e15 noisy=0
RLOADP outp loadp 1e15
CLOADP loadp 0 540f
RLOADN outn loadn 1e15
CLOADN loadn 0 540f
RPLATEP platep prep 1e15 noisy=0
RPLATEN platen pren 1e15 noisy=0

* nine C1 units per follower behind a multiplexer switch, precharged in phi1
VPREP prep 0 dc 0.36
VPREN pren 0 dc 0.76
XSWP1 outp phi2 platep 0 sg13_lv_nmos w=4u l=0.13u
XSWP2 outp phi2_b platep vdda sg13_lv_pmos w=12u l=0.13u
XPRP1 prep phi1 platep 0 sg13_lv_nmos w=4u l=0.13u
XPRP2 prep phi1_b platep vdda sg13_lv_pmos w=12u l=0.13u
XSWN1 outn phi2 platen 0 sg13_lv_nmos w=4u l=0.13u
XSWN2 outn phi2_b platen vdda sg13_lv_pmos w=12u l=0.13u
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

.control
set num_threads=1

op
let level = v(phi1_s)
set digital = "$&level"
let current = i(vsupp)*1e6
set current_p = "$&current"
let current = i(vsupn)*1e6
set current_n = "$&current"

* trim each gate level until the shift at the end of phi2 is 0.4 V
set gate_p = 0.30
set gate_n = 0.62
repeat 2
  tran 50p 580n 0 1n
  let shp = v(outp)-v(vx_p)
  let shn = v(vx_n)-v(outn)
  meas tran sp find shp at=573.5n
  meas tran sn find shn at=573.5n
  let gate = $gate_p - (sp - 0.4)
  set gate_p = "$&gate"
  let gate = $gate_n + (sn - 0.4)
  set gate_n = "$&gate"
  alter vgp dc = $gate_p
  alter vgn dc = $gate_n
  destroy all
end

tran 50p 4.1u 0 1n
let shp = v(outp)-v(vx_p)
let shn = v(vx_n)-v(outn)
meas tran shift_p find shp at=573.5n
meas tran shift_n find shn at=573.5n

* settling after the load is connected in cycle 11
meas tran endp find v(outp) at=573.5n
meas tran endn find v(outn) at=573.5n
let errp = abs(v(outp)-endp)
let errn = abs(v(outn)-endn)
meas tran tsp when errp=1m fall=last from=552.4n to=573.5n
meas tran tsn when errn=1m fall=last from=552.4n to=573.5n
let settle_p = (tsp - 552.4n)*1e9
let settle_n = (tsn - 552.4n)*1e9

* gain between vx = 0.64 V and 0.48 V
meas tran ohp find v(outp) at=623.5n
meas tran olp find v(outp) at=673.5n
meas tran ohn find v(outn) at=623.5n
meas tran oln find v(outn) at=673.5n
meas tran xh find v(vx_p) at=623.5n
meas tran xl find v(vx_p) at=673.5n
meas tran xb find v(vx_p) at=573.5n
let gain_p = (ohp - olp)/(xh - xl)
let gain_n = (ohn - oln)/(xh - xl)

* charge drawn from vx by the step, less the same window without a step
meas tran qp1 integ i(vxp) from=601n to=623.5n
meas tran qp0 integ i(vxp) from=551n to=573.5n
meas tran qn1 integ i(vxn) from=601n to=623.5n
meas tran qn0 integ i(vxn) from=551n to=573.5n
let cin_p = (qp1 - qp0)/(xh - xb)*1e15
let cin_n = (qn1 - qn0)/(xh - xb)*1e15

* shift at the end of each phi2 over 64 cycles, tone in bin 4
* The bias filters still drift by up to 0.13 mV over the record, and a ramp
* of that size leaks into bin 4 about as much as the tone does, so the
* least-squares line through the samples is taken out of the sums.
let k = 0
let rp = 0
let ip = 0
let rn = 0
let in = 0
let ksp = 0
let ksn = 0
let kc = 0
let ks = 0
while k < 64
  let tk = (16 + k)*50n + 23.5n
  meas tran skp find shp at=$&tk
  meas tran skn find shn at=$&tk
  let ph = 2*pi*4*k/64
  let rp = rp + skp*cos(ph)
  let ip = ip + skp*sin(ph)
  let rn = rn + skn*cos(ph)
  let in = in + skn*sin(ph)
  let ksp = ksp + (k - 31.5)*skp
  let ksn = ksn + (k - 31.5)*skn
  let kc = kc + (k - 31.5)*cos(ph)
  let ks = ks + (k - 31.5)*sin(ph)
  let k = k + 1
end
let slope_p = ksp/21840
let slope_n = ksn/21840
let rp = rp - slope_p*kc
let ip = ip - slope_p*ks
let rn = rn - slope_n*kc
let in = in - slope_n*ks
let drift_p = slope_p*63*1e6
let drift_n = slope_n*63*1e6
let ap = 2/64*sqrt(rp*rp + ip*ip)
let an = 2/64*sqrt(rn*rn + in*in)
let psr_p = 20*log10(5m/ap)
let psr_n = 20*log10(5m/an)

* gates 20 ns into the tracking after each kick, against the quiet cycle 79
let gate_error_p = v(xp.gate) - v(vgp)
let gate_error_n = v(xn.gate) - v(vgn)
meas tran quiet_p find gate_error_p at=3995n
meas tran quiet_n find gate_error_n at=3995n
meas tran kick_p find gate_error_p at=4025.2n
meas tran kick_n find gate_error_n at=4025.2n
meas tran down_p find gate_error_p at=4045n
meas tran down_n find gate_error_n at=4045n
meas tran up_p find gate_error_p at=4095n
meas tran up_n find gate_error_n at=4095n
let reset_p = abs(down_p - quiet_p)
if abs(up_p - quiet_p) > reset_p
  let reset_p = abs(up_p - quiet_p)
end
let reset_n = abs(down_n - quiet_n)
if abs(up_n - quiet_n) > reset_n
  let reset_n = abs(up_n - quiet_n)
end
let reset_p = reset_p*1e6
let reset_n = reset_n*1e6
let kick_p = (kick_p - quiet_p)*1e3
let kick_n = (kick_n - quiet_n)*1e3

echo "current_ua_p = $current_p"
echo "shift_v_p = $&shift_p"
echo "vg_v_p = $gate_p"
echo "gain_p = $&gain_p"
echo "cin_ff_p = $&cin_p"
echo "psr_db_p = $&psr_p"
echo "drift_uv_p = $&drift_p"
echo "settle_ns_p = $&settle_p"
echo "kick_mv_p = $&kick_p"
echo "reset_uv_p = $&reset_p"
echo "current_ua_n = $current_n"
echo "shift_v_n = $&shift_n"
echo "vg_v_n = $gate_n"
echo "gain_n = $&gain_n"
echo "cin_ff_n = $&cin_n"
echo "psr_db_n = $&psr_n"
echo "drift_uv_n = $&drift_n"
echo "settle_ns_n = $&settle_n"
echo "kick_mv_n = $&kick_n"
echo "reset_uv_n = $&reset_n"

* output noise with the gates and multiplexers open and the noise load on,
* 100 kHz to 300 MHz; 10 MHz is point 40
alter @vphi1[pulse] = [ 0 0 0 0.1n 0.1n 1n 2n ]
alter @vphi1b[pulse] = [ $digital $digital 0 0.1n 0.1n 1n 2n ]
alter @vphi2[pulse] = [ 0 0 0 0.1n 0.1n 1n 2n ]
alter @vphi2b[pulse] = [ $digital $digital 0 0.1n 0.1n 1n 2n ]
alter rholdp = 100meg
alter rholdn = 100meg
alter rloadp = 200
alter rloadn = 200
alter rplatep = 1g
alter rplaten = 1g
noise v(outp) vx dec 20 100k 300meg
let total = onoise_total*1e6
echo "noise_uvrms_p = $&total"
setplot previous
let density = onoise_spectrum[40]*1e9
echo "noise_nv_p = $&density"
noise v(outn) vx dec 20 100k 300meg
let total = onoise_total*1e6
echo "noise_uvrms_n = $&total"
setplot previous
let density = onoise_spectrum[40]*1e9
echo "noise_nv_n = $&density"
.endc

.end
