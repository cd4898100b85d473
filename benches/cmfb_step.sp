Tusra CMFB: a 50 mV common-mode step on the outputs at the start of charge transfer

.option method=gear reltol=1e-4

* supplies, bias and common mode
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Ibias ibias vssa 20u
Rbias ibias vssa 1meg
Vcm vcmsource 0 0.56
Rcm vcmsource vcm 100

* clocks: tracking from 25 ns, charge transfer 2.4 ns to 24 ns, phi2e at 23.5 ns
Vphi1 phi1source 0 pulse(0 {vdig} 25n 100p 100p 25.3n 50n)
Rphi1 phi1source phi1 50
Vphi1b phi1bsource 0 pulse({vdig} 0 25n 100p 100p 25.3n 50n)
Rphi1b phi1bsource phi1_b 50
Vphi2 phi2source 0 pulse(0 {vdig} 2.4n 100p 100p 21.5n 50n)
Rphi2 phi2source phi2 50
Vphi2b phi2bsource 0 pulse({vdig} 0 2.4n 100p 100p 21.5n 50n)
Rphi2b phi2bsource phi2_b 50

XOTA vdda vssa ibias vxp vxn outp outn outp outn vcm phi1 phi1_b phi2 phi2_b tusra_ota

* charge-transfer load: C2, the rest of vx, next stage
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

* 50 fC into each output 0.6 ns after phi2 rises in the 61st cycle, a step of about 50 mV
Ikickp 0 outp pwl(0 0 3003n 0 3003.05n 100u 3003.5n 100u 3003.55n 0)
Ikickn 0 outn pwl(0 0 3003n 0 3003.05n 100u 3003.5n 100u 3003.55n 0)

.control
set num_threads=1
save outp outn
* From 0 V everywhere (uic), an exact state: the OTA alone finds no operating point
* of its own at tt and ss_cold, and ngspice's transient fallback would leave nodes
* unsettled. Sixty cycles, and a common mode that repeats within 0.01 % FS a cycle
* before the step, make the warm-up.
tran 20p 3.05u 0 1n uic
let outcm = 0.5*(outp + outn)
meas tran earlier find outcm at=2.9235u
meas tran before find outcm at=2.9735u
meas tran after find outcm at=3.0235u
meas tran peak max outcm from=3.003u to=3.01u
let step_mv = (peak - before)*1000
let error_mv = abs(after - before)*1000
let offset_mv = (before - 0.56)*1000
let warmup_drift_mv = abs(before - earlier)*1000
echo "step_mv = $&step_mv"
echo "offset_mv = $&offset_mv"
echo "warmup_drift_mv = $&warmup_drift_mv"
* a common mode still moving by more than 0.01 % FS a cycle before the step gives no figure
if warmup_drift_mv < 0.08
  echo "error_mv = $&error_mv"
else
  echo "warm-up not settled"
end
.endc

.end
