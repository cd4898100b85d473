* Tusra settling: full-scale residue steps at 20 MS/s against the same conversions with a 500 ns charge transfer
.include benches/stage_fixture.spice
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdig}

* clock: six 50 ns cycles, then two with a 525 ns low phase
Vclk clk_source 0 pwl(0 {vdig} 25n {vdig} 25.1n 0 50n 0 50.1n {vdig} 75n {vdig} 75.1n 0 100n 0 100.1n {vdig}
+ 125n {vdig} 125.1n 0 150n 0 150.1n {vdig} 175n {vdig} 175.1n 0 200n 0 200.1n {vdig}
+ 225n {vdig} 225.1n 0 250n 0 250.1n {vdig} 275n {vdig} 275.1n 0 300n 0 300.1n {vdig}
+ 325n {vdig} 325.1n 0 850n 0 850.1n {vdig} 875n {vdig} 875.1n 0 1400n 0 1400.1n {vdig})

* inputs: two idle conversions, then +-0.3975 V alternating, residue +-0.39 V
Vinp inp_source 0 pwl(0 0.56 85n 0.56 85.1n 0.758750 135n 0.758750 135.1n 0.361250 185n 0.361250 185.1n 0.758750
+ 235n 0.758750 235.1n 0.361250 285n 0.361250 285.1n 0.758750 400n 0.758750 400.1n 0.361250)
Vinn inn_source 0 pwl(0 0.56 85n 0.56 85.1n 0.361250 135n 0.361250 135.1n 0.758750 185n 0.758750 185.1n 0.361250
+ 235n 0.361250 235.1n 0.758750 285n 0.758750 285.1n 0.361250 400n 0.361250 400.1n 0.758750)

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(loadp) v(loadn)
tran 20p 1430n 0 200p

* fast conversions 4 and 5, slow conversions 6 and 7 of the same inputs
meas tran fast_plus find v(loadp,loadn) at=260n
meas tran fast_minus find v(loadp,loadn) at=310n
meas tran slow_plus find v(loadp,loadn) at=860n
meas tran slow_minus find v(loadp,loadn) at=1410n
echo "settling plus $&fast_plus $&slow_plus"
echo "settling minus $&fast_minus $&slow_minus"
.endc
.end
