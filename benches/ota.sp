Tusra OTA: open-loop gain with the outputs at vcm and at vcm +- 0.2 V, and the input capacitance

.option method=gear reltol=1e-4

* supplies, bias and common mode
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Ibias ibias vssa 20u
Rbias ibias vssa 1meg
Vcm vcmsource 0 0.56
Rcm vcmsource vcm 100

* clocks held in charge transfer
Vphi1 phi1 0 0
Vphi1b phi1_b 0 {vdig}
Vphi2 phi2 0 {vdig}
Vphi2b phi2_b 0 0

* the top-plate level of the stage, from its own replica
Xvtop vdda vssa ibias vtop tusra_vtop

* DC loop through 100 Mohm: vx at vtop with the outputs at vcm. Vdrive moves
* both inputs, opposite, so the gates keep their common mode.
XOTA vdda vssa ibias gatep gaten outp outn outp outn vcm phi1 phi1_b phi2 phi2_b tusra_ota
Vdrivep gatep vxp dc 0 ac 0.5
Edriven gaten vxn gatep vxp -1
RFP outp vxp 100meg
RFN outn vxn 100meg
RXP vxp vxref 100meg
RXN vxn vxref 100meg
Bxref vxref 0 v = 2*v(vtop) - v(vcm)

* charge-transfer load: C2, the rest of vx, next stage
XC2P outp vxp cap_cmim w=12.6u l=12.6u
XC2N outn vxn cap_cmim w=12.6u l=12.6u
XCXP vxp vssa cap_cmim w=13.1u l=13.1u
XCXN vxn vssa cap_cmim w=13.1u l=13.1u
XCLP outp vssa cap_cmim w=18.9u l=18.9u
XCLN outn vssa cap_cmim w=18.9u l=18.9u

* the CMFB line holds the output common mode through its refresh
Bcmfb cmfbhold 0 v = 0.5*(v(outp)+v(outn))
Rcmfb cmfbhold xota.cmfb 10meg

.control
set num_threads=1

* operating point
op
let vtop_v = v(vtop)
* inner nets as the extracted cell names them
let tail_v = v(xota.xcore_tail)
let vds_in_v = v(xota.xcore_drainp) - v(xota.xcore_tail)
let vds_cascode_v = v(outp) - v(xota.xcore_drainp)
let vsd_load_v = v(vdda) - v(xota.xcore_loadp)
let outcm_v = 0.5*(v(outp) + v(outn))
echo "vtop_v = $&vtop_v"
echo "tail_v = $&tail_v"
echo "vds_in_v = $&vds_in_v"
echo "vds_cascode_v = $&vds_cascode_v"
echo "vsd_load_v = $&vsd_load_v"
echo "outcm_v = $&outcm_v"

* input capacitance at 100 kHz, below the OTA's pole, where the Miller part is whole
ac dec 10 1e5 1e6
let cin = imag(vdrivep#branch/v(gatep))/(2*pi*frequency)
meas ac cin_at_100k find cin at=1e5
let input_cap_ff = -cin_at_100k*1e15
echo "input_cap_ff = $&input_cap_ff"

* incremental gain over the output range, with the DC loop closed
dc vdrivep -0.4 0.4 0.002
let outd = v(outp) - v(outn)
let ind = v(gatep) - v(gaten)
let gain = abs(deriv(outd)/deriv(ind))
let gain_db = db(gain)
let outpdev = v(outp) - v(vcm)
meas dc gain_centre find gain_db when outpdev=0
meas dc gain_high find gain_db when outpdev=0.2
meas dc gain_low find gain_db when outpdev=-0.2
echo "a0_db = $&gain_centre"
echo "a0_hi_db = $&gain_high"
echo "a0_lo_db = $&gain_low"
.endc

.end
