Tusra sub-ADC: six comparators on the ladder with the clock generator

* supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vddd vddd 0 {vdig}
Vssd vssd 0 0

* bias: the OTA's diode, fed by the off-chip 20 uA sink
XMbias ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
Ibias ibias vssa 20u
Rbias ibias vssa 1meg

* references through 100 ohm
Vrefp refp_source vssa 0.96
Vrefm refm_source vssa 0.16
Rrefp refp_source vrefp 100
Rrefm refm_source vrefm 100

* clock through 50 ohm, falling at 5 ns
Vclock clock_source vssd pulse({vdig} 0 5n 100p 100p 24.9n 50n)
Rclock clock_source clk 50

* Differential input through 50 ohm per side. The control block rewrites the
* steps, one comparator per clock cycle.
Vinp inp_source vssa pwl(0 0.56 1n 0.56)
Vinn inn_source vssa pwl(0 0.56 1n 0.56)
Rinp inp_source inp 50
Rinn inn_source inn 50

Xclock vddd vssd clk phi1e phi1e_b phi1 phi1_b strobe strobe_b phi2 phi2_b phi2e phi2e_b tusra_clockgen
Xladder vdda vssa ibias vrefp vrefm tap_h1 tap_l1 tap_h3 tap_l3 tap_h5 tap_l5 tusra_ladder

* thresholds -250, -150, -50, +50, +150, +250 mV
Xcomp0 vddd vssd inp inn tap_l5 tap_h5 phi1e phi1e_b phi1 phi1_b strobe strobe_b d0 tusra_comparator
Xcomp1 vddd vssd inp inn tap_l3 tap_h3 phi1e phi1e_b phi1 phi1_b strobe strobe_b d1 tusra_comparator
Xcomp2 vddd vssd inp inn tap_l1 tap_h1 phi1e phi1e_b phi1 phi1_b strobe strobe_b d2 tusra_comparator
Xcomp3 vddd vssd inp inn tap_h1 tap_l1 phi1e phi1e_b phi1 phi1_b strobe strobe_b d3 tusra_comparator
Xcomp4 vddd vssd inp inn tap_h3 tap_l3 phi1e phi1e_b phi1 phi1_b strobe strobe_b d4 tusra_comparator
Xcomp5 vddd vssd inp inn tap_h5 tap_l5 phi1e phi1e_b phi1 phi1_b strobe strobe_b d5 tusra_comparator

* MUX logic on each d
XCd0 d0 vssd cap_cmim w=2.5u l=2.5u
XCd1 d1 vssd cap_cmim w=2.5u l=2.5u
XCd2 d2 vssd cap_cmim w=2.5u l=2.5u
XCd3 d3 vssd cap_cmim w=2.5u l=2.5u
XCd4 d4 vssd cap_cmim w=2.5u l=2.5u
XCd5 d5 vssd cap_cmim w=2.5u l=2.5u

* the rest of the stage on the phases
XC1 phi1 vssd cap_cmim w=25.77u l=25.77u
XC2 phi1_b vssd cap_cmim w=25.77u l=25.77u
XC3 phi2 vssd cap_cmim w=18.2u l=18.2u
XC4 phi2_b vssd cap_cmim w=18.2u l=18.2u
XC5 phi1e vssd cap_cmim w=18.2u l=18.2u
XC6 phi1e_b vssd cap_cmim w=11.5u l=11.5u
XC7 strobe_b vssd cap_cmim w=11.5u l=11.5u
XC8 phi2e vssd cap_cmim w=11.5u l=11.5u
XC9 phi2e_b vssd cap_cmim w=11.5u l=11.5u

* A relative tolerance of 1e-3 keeps a corner to a few minutes. Against
* 1e-4 it moved a single comparator's threshold by 1 mV at most.
.option method=gear reltol=1e-3 noopiter

.control
set num_threads=1

* Each run holds six test conversions, the k-th one placed on comparator
* k's current guess. Six halving rounds start from +-32 mV around each nominal
* threshold (coarse steps first, 1 mV at the end); a seventh run sits 2 mV
* above each found threshold and times the decisions.
let nominal = 0.1*vector(6) - 0.25
let low = nominal - 0.032
let high = nominal + 0.032
let delay = 0*vector(6)
let round = 0
while round < 7
  let test = (low + high)/2
  if round = 6
    let test = test + 0.002
  end

  * Conversion 0 sits at 0 V and only settles the history; conversion k+1
  * takes comparator k's guess, stepped in at 35 ns + 50 ns*k, in the
  * tracking phase before its sample.
  let plus = 0*vector(26)
  let minus = 0*vector(26)
  let plus[1] = 0.56
  let minus[1] = 0.56
  let k = 0
  while k < 6
    let hold_time = 2 + 4*k
    let hold_level = hold_time + 1
    let step_time = hold_time + 2
    let step_level = hold_time + 3
    let plus[hold_time] = 35e-9 + 50e-9*k
    let minus[hold_time] = 35e-9 + 50e-9*k
    let plus[hold_level] = plus[hold_level - 2]
    let minus[hold_level] = minus[hold_level - 2]
    let plus[step_time] = 35.1e-9 + 50e-9*k
    let minus[step_time] = 35.1e-9 + 50e-9*k
    let plus[step_level] = 0.56 + test[k]/2
    let minus[step_level] = 0.56 - test[k]/2
    let k = k + 1
  end
  alter @Vinp[pwl] = [ $&plus ]
  alter @Vinn[pwl] = [ $&minus ]

  tran 1n 350n 0 1n

  let half = mean(v(vddd))/2
  let levels = 0*vector(6)
  let times = 0*vector(6)
  meas tran decision_edge when v(clk)=$&half fall=1
  let k = 0
  foreach name d0 d1 d2 d3 d4 d5
    let at = 75e-9 + 50e-9*k
    meas tran level find v($name) at=$&at
    let levels[k] = level
    let from = 53e-9 + 50e-9*k
    meas tran strobe_edge when v(strobe)=$&half rise=1 td=$&from
    meas tran decision_edge when v($name)=$&half rise=1 td=$&from
    if (decision_edge > strobe_edge) & (decision_edge < strobe_edge + 10e-9)
      let times[k] = decision_edge - strobe_edge
    end
    let k = k + 1
  end
  meas tran analog_current avg i(Vdda) from=50n to=350n
  meas tran digital_current avg i(Vddd) from=50n to=350n
  let supply_power = -analog_current*mean(v(vdda)) - digital_current*mean(v(vddd))
  set levels_list = ( $&levels )
  set times_list = ( $&times )
  set power_value = $&supply_power
  set half_value = $&half
  set run = $curplot
  setplot const
  destroy $run

  compose levels values $levels_list
  if round < 6
    let k = 0
    while k < 6
      if levels[k] > $half_value
        let high[k] = test[k]
      else
        let low[k] = test[k]
      end
      let k = k + 1
    end
  else
    compose delay values $times_list
  end
  let round = round + 1
end

* thresholds resolved to the last bracket, errors in mV
let found = (low + high)/2
let error = (found - nominal)*1000
let k = 0
foreach name m250 m150 m50 p50 p150 p250
  let value = error[k]
  echo "threshold_error_{$name}_mv = $&value"
  let k = k + 1
end
let worst_error = vecmax(abs(error))
echo "threshold_error_mv = $&worst_error"

* A comparator that stayed low 2 mV above its threshold reports 50 ns.
let k = 0
while k < 6
  if delay[k] <= 0
    let delay[k] = 50e-9
  end
  let k = k + 1
end
let decision_ns = vecmax(delay)*1e9
echo "decision_ns = $&decision_ns"

let power_mw = $power_value*1e3
echo "power_mw = $&power_mw"
.endc

.end
