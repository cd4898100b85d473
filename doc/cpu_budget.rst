CPU budget
==========

The plan's CPU table assumed a clock cycle of the whole stage would cost a few seconds. The first typical runs measured it instead:

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU
     - Per cycle
   * - transfer, first pass, tt, reltol 1e-3 (``make sim BENCH=transfer``)
     - 10 conversions of 50 ns
     - 6.5 min
     - 39 s
   * - settling, tt, reltol 1e-4
     - 5 cycles of 50 ns and 2 of 550 ns
     - 10 min
     - 85 s (50 ns cycles about 55 s)
   * - stability, tt, ten AC sweeps of the held loop
     - 10 sweeps of 100 kHz to 10 GHz
     - 2.5 min
     - 
   * - thresholds, tt, ten mismatch samples
     - 7 cycles of the sub-ADC each
     - about 3 min a sample
     - 25 s

The stage holds about 1,100 PSP transistors, 60 % of them in the comparators, the clock generator and the switch drivers, and a cycle takes about 730 time points at reltol 1e-4, most of them at the two clock edges. Removing the six comparators cut a cycle's time by a third, replacing the clock generator by ideal phases by 40 % (both only as measurements; no bench does either).

From these costs the benches are set as follows:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Cycles a run
     - CPU a run
   * - transfer
     - 4 corners
     - 10 in the first pass, then 4 bisection steps of 7 (edges within 6.25 mV)
     - about 25 min
   * - settling
     - 4 corners
     - 5 at 50 ns and 2 at 550 ns
     - about 10 min
   * - gain
     - 4 corners
     - 15 at 250 ns
     - about 20 min
   * - startup
     - 4 corners
     - a 1 us ramp, then 24
     - about 25 min
   * - psrr
     - 10 samples at tt
     - 65
     - about 60 min; CI stops each sample at 4 min, ``make psrr`` runs it whole
   * - thresholds
     - 4 corners x 10 samples
     - 7 of the sub-ADC
     - about 3 min
   * - settling and gain at the input common-mode limits
     - ss_cold, 2 each
     - as settling and gain
     - 10 and 20 min
   * - loopgain, stability, noise, follower
     - AC and short transients
     - 
     - 1 to 3 min each

That is about 550 CPU-minutes. The full sign-off run of commit 50a58d3 took 4013 s (67 minutes) on 8 cores, against the plan's 30; the runs that stopped early at ss_cold shortened it. The 64-cycle supply-rejection run alone needs about 600 CPU-minutes for its ten samples, so CI cannot hold it; the result of its full run is recorded with the results.
