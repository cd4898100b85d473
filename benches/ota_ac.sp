Tusra OTA: gain, unity-gain frequency and loop stability in charge transfer

.param vxcm=0.56
.option method=gear reltol=1e-4

* supplies, bias and common mode
Vdda vdda 0 {vdd}
Vdda2 vdda2 0 {vdd}
Vssa vssa 0 0
Ibias ibias vssa 20u
Rbias ibias vssa 1meg
Ibias2 ibias2 vssa 20u
Rbias2 ibias2 vssa 1meg
Vcm vcmsource 0 0.56
Rcm vcmsource vcm 100

* clocks held in charge transfer
Vphi1 phi1source 0 0
Rphi1 phi1source phi1 50
Vphi1b phi1bsource 0 {vdig}
Rphi1b phi1bsource phi1_b 50
Vphi2 phi2source 0 {vdig}
Rphi2 phi2source phi2 50
Vphi2b phi2bsource 0 0
Rphi2b phi2bsource phi2_b 50

* differential loop, broken at the OTA inputs
XOTA vdda vssa ibias gatep gaten outp outn vcm phi1 phi1_b phi2 phi2_b tusra_ota
Vsensep forwardp gatep 0
Vsensen forwardn gaten 0
Vinjp forwardp vxp dc 0 ac 0.5
Vinjn forwardn vxn dc 0 ac 0.5 180
Iinjp 0 forwardp dc 0 ac 0
Iinjn 0 forwardn dc 0 ac 0

* charge-transfer load: C2, the rest of vx, next stage
XC2P outp vxp cap_cmim w=12.6u l=12.6u
XC2N outn vxn cap_cmim w=12.6u l=12.6u
XCXP vxp vssa cap_cmim w=13.1u l=13.1u
XCXN vxn vssa cap_cmim w=13.1u l=13.1u
XCLP outp vssa cap_cmim w=18.9u l=18.9u
XCLN outn vssa cap_cmim w=18.9u l=18.9u

* DC paths for the floating nodes
* The CMFB line only holds charge. For the operating point it is tied through
* 10 Mohm, about the refresh rate of the switched capacitors, to the level
* they would give it.
RFP outp vxp 100meg
RFN outn vxn 100meg
RXP vxp vxref 100meg
RXN vxn vxref 100meg
Vxref vxref 0 {2*vxcm-0.56}
Bcmfb cmfbhold 0 v = v(xota.cmref) + 0.5*(v(outp)+v(outn)) - v(vcm)
Rcmfb cmfbhold xota.cmfb 10meg

* common-mode loop, broken at the load gates of a second copy
XCORE vdda2 vssa ibias2 vxcp vxcn outcp outcn cmfbgate cmref tusra_ota_core
XCMFB vdda2 vssa outcp outcn cmfbreturn cmref vcm phi1 phi1_b phi2 phi2_b tusra_ota_cmfb
Vsensec cmfbforward cmfbgate 0
Vinjc cmfbforward cmfbreturn dc 0 ac 1
Iinjc 0 cmfbforward dc 0 ac 0
XC2CP outcp vxcp cap_cmim w=12.6u l=12.6u
XC2CN outcn vxcn cap_cmim w=12.6u l=12.6u
XCXCP vxcp vssa cap_cmim w=13.1u l=13.1u
XCXCN vxcn vssa cap_cmim w=13.1u l=13.1u
XCLCP outcp vssa cap_cmim w=18.9u l=18.9u
XCLCN outcn vssa cap_cmim w=18.9u l=18.9u
RFCP outcp vxcp 100meg
RFCN outcn vxcn 100meg
RXCP vxcp vxref 100meg
RXCN vxcn vxref 100meg
Bcmfbc cmfbholdc 0 v = v(cmref) + 0.5*(v(outcp)+v(outcn)) - v(vcm)
Rcmfbc cmfbholdc cmfbreturn 10meg

.control
set num_threads=1

* operating point
op
let vdd_now = v(vdda)
let power_mw = -i(vdda)*vdd_now*1000
let vgs_in_v = v(gatep) - v(xota.xcore.tail)
let vds_tail_v = v(xota.xcore.tail)
let vds_in_v = v(xota.xcore.drainp) - v(xota.xcore.tail)
let vds_cascode_v = v(outp) - v(xota.xcore.drainp)
let vsd_load_v = vdd_now - v(xota.xcore.loadp)
let vsd_pcascode_v = v(xota.xcore.loadp) - v(outp)
let outcm_v = 0.5*(v(outp)+v(outn))
let vx_v = v(vxp)
let cmfb_v = v(xota.cmfb)
echo "power_mw = $&power_mw"
echo "vgs_in_v = $&vgs_in_v"
echo "vds_tail_v = $&vds_tail_v"
echo "vds_in_v = $&vds_in_v"
echo "vds_cascode_v = $&vds_cascode_v"
echo "vsd_pcascode_v = $&vsd_pcascode_v"
echo "vsd_load_v = $&vsd_load_v"
echo "vx_v = $&vx_v"
echo "outcm_v = $&outcm_v"
echo "cmfb_v = $&cmfb_v"

* voltage injection
ac dec 40 100 20g
* current injection
alter vinjp acmag=0
alter vinjn acmag=0
alter vinjc acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=0.5
alter iinjn acphase=180
alter iinjc acmag=1
ac dec 40 100 20g

* Loop gain from both injections (Middlebrook), times the follower pole.
let tv = -(ac1.vxp - ac1.vxn)/(ac1.forwardp - ac1.forwardn)
let ti = (vinjp#branch - vinjn#branch)/(vsensep#branch - vsensen#branch)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loopf = loop/(1 + j(frequency/1e9))
let loopdb = db(loopf)
let loopph = 180/pi*cph(loopf)
let gain = (ac1.outp - ac1.outn)/(ac1.forwardp - ac1.forwardn)
let gaindb = db(gain)
let betaest = mag(loop)/mag(gain)
meas ac a0_db find gaindb at=100
meas ac fu_hz when gaindb=0
meas ac fc_hz when loopdb=0
meas ac phase_c find loopph when loopdb=0
* Feedback factor and input capacitance at 100 kHz, below the dominant pole,
* where the Miller part of the input capacitance is still whole.
meas ac beta find betaest at=1e5
let cinvec = imag(ac1.vsensep#branch/ac1.gatep)/(2*pi*frequency)
meas ac cin_f find cinvec at=1e5
let fu_mhz = fu_hz/1e6
let loop_fc_mhz = fc_hz/1e6
let pm_deg = 180 + phase_c
echo "a0_db = $&a0_db"
echo "fu_mhz = $&fu_mhz"
echo "beta = $&beta"
let input_cap_ff = cin_f*1e15
let a0_beta = 10^(a0_db/20)*beta
echo "input_cap_ff = $&input_cap_ff"
echo "a0_beta = $&a0_beta"
echo "loop_fc_mhz = $&loop_fc_mhz"
echo "pm_deg = $&pm_deg"

* common-mode loop
let tvc = -ac1.cmfbreturn/ac1.cmfbforward
let tic = vinjc#branch/vsensec#branch
let loopc = (tvc*tic - 1)/(tvc + tic + 2)
let loopcdb = db(loopc)
let loopcph = 180/pi*cph(loopc)
meas ac cmfb_dc_db find loopcdb at=1e3
meas ac fcc_hz when loopcdb=0
meas ac phase_cc find loopcph when loopcdb=0
let cmfb_fc_mhz = fcc_hz/1e6
let cmfb_pm_deg = 180 + phase_cc
echo "cmfb_dc_db = $&cmfb_dc_db"
echo "cmfb_fc_mhz = $&cmfb_fc_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* swing: gain at the ends of the residue range plus margin, loop closed at DC
dc vinjp -0.25 0.25 0.005
let outd = outp - outn
let ind = forwardp - forwardn
let gaininc = abs(deriv(outd)/deriv(ind))
let gainincdb = db(gaininc)
let outpdev = outp - 0.56
meas dc a0_hi_db find gainincdb when outpdev=0.12
meas dc a0_lo_db find gainincdb when outpdev=-0.12
let a0_swing_db = 0.5*(a0_hi_db + a0_lo_db) - 0.5*abs(a0_hi_db - a0_lo_db)
echo "a0_hi_db = $&a0_hi_db"
echo "a0_lo_db = $&a0_lo_db"
echo "a0_swing_db = $&a0_swing_db"
.endc

.end
