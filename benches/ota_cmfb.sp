Tusra OTA: switched-capacitor CMFB start-up and common-mode step, clocks running

.option method=gear reltol=1e-4

* supplies, bias and common mode
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Ibias ibias vssa 20u
Rbias ibias vssa 1meg
Vcm vcmsource 0 0.56
Rcm vcmsource vcm 100

* clocks: tracking from 25 ns, charge transfer 2.4 ns to 24 ns
Vphi1 phi1source 0 pulse(0 {vdig} 25n 100p 100p 25.3n 50n)
Rphi1 phi1source phi1 50
Vphi1b phi1bsource 0 pulse({vdig} 0 25n 100p 100p 25.3n 50n)
Rphi1b phi1bsource phi1_b 50
Vphi2 phi2source 0 pulse(0 {vdig} 2.4n 100p 100p 21.5n 50n)
Rphi2 phi2source phi2 50
Vphi2b phi2bsource 0 pulse({vdig} 0 2.4n 100p 100p 21.5n 50n)
Rphi2b phi2bsource phi2_b 50

XOTA vdda vssa ibias vxp vxn outp outn vcm phi1 phi1_b phi2 phi2_b tusra_ota

* charge-transfer load
XC2P outp vxp cap_cmim w=12.6u l=12.6u
XC2N outn vxn cap_cmim w=12.6u l=12.6u
XCXP vxp vssa cap_cmim w=13.1u l=13.1u
XCXN vxn vssa cap_cmim w=13.1u l=13.1u
XCLP outp vssa cap_cmim w=18.9u l=18.9u
XCLN outn vssa cap_cmim w=18.9u l=18.9u

* top-plate reset of the array in tracking
XTPN vxp phi1 vcm vssa sg13_lv_nmos w=2u l=0.13u
XTPP vxp phi1_b vcm vdda sg13_lv_pmos w=4u l=0.13u
XTNN vxn phi1 vcm vssa sg13_lv_nmos w=2u l=0.13u
XTNP vxn phi1_b vcm vdda sg13_lv_pmos w=4u l=0.13u

* common-mode kick: 40 fC into each output early in a charge-transfer phase
Ikickp 0 outp pwl(0 0 1003n 0 1003.1n 20u 1005n 20u 1005.1n 0)
Ikickn 0 outn pwl(0 0 1003n 0 1003.1n 20u 1005n 20u 1005.1n 0)

.control
set num_threads=1
save outp outn vcm xota.cmfb
tran 20p 1.05u 0 uic
let outcm = 0.5*(outp + outn)
let outcmerr = outcm - v(vcm)
meas tran outcm_v find outcm at=0.9235u
meas tran kick_mv max outcmerr from=1.003u to=1.02u
let kick_mv = kick_mv*1000
meas tran settle_ns when outcmerr=1m fall=last from=1.005u to=1.0235u
let cmfb_settle_ns = (settle_ns - 1.005u)*1e9
let outcm_error_mv = (outcm_v - 0.56)*1000
echo "outcm_error_mv = $&outcm_error_mv"
echo "kick_mv = $&kick_mv"
echo "cmfb_settle_ns = $&cmfb_settle_ns"
.endc

.end
