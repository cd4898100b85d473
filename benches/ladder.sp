Tusra ladder: the sub-ADC's differential taps against their ideal thresholds

* supplies and bias: the OTA's diode, fed by the off-chip 20 uA sink
Vdda vdda 0 {vdd}
Vssa vssa 0 0
XMbias ibias ibias vdda vdda sg13_lv_pmos w=4u l=1u
Ibias ibias vssa 20u
Rbias ibias vssa 1meg

* references through 100 ohm
Vrefp refp_source vssa 0.96
Vrefm refm_source vssa 0.16
Rrefp refp_source vrefp 100
Rrefm refm_source vrefm 100

Xladder vdda vssa ibias vrefp vrefm tap_h1 tap_l1 tap_h3 tap_l3 tap_h5 tap_l5 tusra_ladder

* comparator input pairs' gates, about 20 fF each, add no DC load
.control
set num_threads=1
op
let error1 = abs(v(tap_h1) - v(tap_l1) - 0.05)
let error3 = abs(v(tap_h3) - v(tap_l3) - 0.15)
let error5 = abs(v(tap_h5) - v(tap_l5) - 0.25)
let worst = error1
if error3 > worst
  let worst = error3
end
if error5 > worst
  let worst = error5
end
let tap1_mv = (v(tap_h1) - v(tap_l1))*1000
let tap3_mv = (v(tap_h3) - v(tap_l3))*1000
let tap5_mv = (v(tap_h5) - v(tap_l5))*1000
let tap_error_mv = worst*1000
echo "tap1_mv = $&tap1_mv"
echo "tap3_mv = $&tap3_mv"
echo "tap5_mv = $&tap5_mv"
echo "tap_error_mv = $&tap_error_mv"
.endc

.end
