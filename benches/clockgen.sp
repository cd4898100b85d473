Tusra clock generator: edges and non-overlap into the phase loads

* supplies
Vddd vddd 0 {vdig}
Vssd vssd 0 0

* 20 MHz clock through 50 ohm, falling at 5 ns
Vclock clock_source 0 pulse({vdig} 0 5n 100p 100p 24.9n 50n)
Rclock clock_source clk 50

X1 vddd vssd clk phi1e phi1e_b phi1 phi1_b strobe strobe_b phi2 phi2_b phi2e phi2e_b tusra_clockgen

* phase loads
XC1 phi1 vssd cap_cmim w=25.77u l=25.77u
XC2 phi1_b vssd cap_cmim w=25.77u l=25.77u
XC3 phi2 vssd cap_cmim w=18.2u l=18.2u
XC4 phi2_b vssd cap_cmim w=18.2u l=18.2u
XC5 phi1e vssd cap_cmim w=18.2u l=18.2u
XC6 phi1e_b vssd cap_cmim w=11.5u l=11.5u
XC7 strobe vssd cap_cmim w=11.5u l=11.5u
XC8 strobe_b vssd cap_cmim w=11.5u l=11.5u
XC9 phi2e vssd cap_cmim w=11.5u l=11.5u
XC10 phi2e_b vssd cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4 noopiter

.control
set num_threads=1
tran 5p 110n 0 5p

* second cycle: clk falls at 55 ns
let vlevel = mean(v(vddd))
let half = vlevel/2
let low = 0.1*vlevel
let high = 0.9*vlevel
let start = 52n

meas tran clock_fall when v(clk)=$&half fall=1 td=$&start
meas tran sample when v(phi1e)=$&half fall=1 td=$&start
let clock_to_sample_ns = (sample - clock_fall)*1e9
echo "clock_to_sample_ns = $&clock_to_sample_ns"

* edges after the sample instant
foreach name phi1 phi2e_b phi2_b strobe_b phi1e_b phi1_b
  meas tran edge when v($name)=$&half fall=1 td=$&start
  let value = (edge - sample)*1e9
  echo "{$name}_fall_ns = $&value"
end
foreach name phi1_b phi1e_b strobe phi2e phi2 phi2_b phi2e_b strobe_b phi1e phi1
  meas tran edge when v($name)=$&half rise=1 td=$&start
  let value = (edge - sample)*1e9
  echo "{$name}_rise_ns = $&value"
end
foreach name strobe phi2e phi2
  meas tran edge when v($name)=$&half fall=1 td=$&start
  let value = (edge - sample)*1e9
  echo "{$name}_fall_ns = $&value"
end

meas tran phase2_start when v(phi2)=$&half rise=1 td=$&start
meas tran phase2_end when v(phi2)=$&half fall=1 td=$&start
let phi2_width_ns = (phase2_end - phase2_start)*1e9
echo "phi2_width_ns = $&phi2_width_ns"
meas tran strobe_end when v(strobe)=$&half fall=1 td=$&start
meas tran phase1_start when v(phi1e)=$&half rise=1 td=$&start
let strobe_margin_ns = (phase1_start - strobe_end)*1e9
echo "strobe_margin_ns = $&strobe_margin_ns"

* Non-overlap, from 10 % of the swing for the true phases and 90 % for the
* complements, since those drive PMOS gates.
let gap_min_ns = 1e3
foreach first phi1 phi1e
  foreach second phi2 phi2e
    meas tran off when v($first)=$&low fall=1 td=$&start
    meas tran on when v($second)=$&low rise=1 td=$&start
    let value = (on - off)*1e9
    echo "gap_{$first}_{$second}_ns = $&value"
    if value < gap_min_ns
      let gap_min_ns = value
    end
    meas tran off when v({$first}_b)=$&high rise=1 td=$&start
    meas tran on when v({$second}_b)=$&high fall=1 td=$&start
    let value = (on - off)*1e9
    echo "gap_{$first}_b_{$second}_b_ns = $&value"
    if value < gap_min_ns
      let gap_min_ns = value
    end
    meas tran off when v($second)=$&low fall=1 td=$&start
    meas tran on when v($first)=$&low rise=1 td=off
    let value = (on - off)*1e9
    echo "gap_{$second}_{$first}_ns = $&value"
    if value < gap_min_ns
      let gap_min_ns = value
    end
    meas tran off when v({$second}_b)=$&high rise=1 td=$&start
    meas tran on when v({$first}_b)=$&high fall=1 td=off
    let value = (on - off)*1e9
    echo "gap_{$second}_b_{$first}_b_ns = $&value"
    if value < gap_min_ns
      let gap_min_ns = value
    end
  end
end
echo "gap_min_ns = $&gap_min_ns"

meas tran supply_current avg i(Vddd) from=55n to=105n
let power_uw = -supply_current*vlevel*1e6
echo "power_uw = $&power_uw"
.endc

.end
