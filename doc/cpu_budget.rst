CPU budget
==========

A clock cycle of the whole stage holds about 1,100 PSP transistors, 60 % of them in the comparators, the clock generator and the switch drivers, and most of its time points fall at the two clock edges. Its cost was measured on the stage's own conversion deck at tt, over four and a half cycles (inputs 0, +0.3, -0.3 and +0.3 V, the deck's operating point included), on one core each:

.. list-table::
   :header-rows: 1

   * - Solver and tolerance
     - CPU for 4.5 cycles
     - Per cycle
     - Residues against the first row
   * - KLU, reltol 1e-4, 200 ps largest step
     - 157 s
     - 35 s
     -
   * - KLU, reltol 1e-3, 200 ps
     - 83 s
     - 18 s
     - within 0.11 mV
   * - KLU, reltol 1e-3, 1 ns
     - 69 s
     - 15 s
     - within 0.11 mV
   * - KLU, reltol 1e-4, 1 ns
     - 147 s
     - 33 s
     - within 0.01 mV

The same deck at ss_hot, ss_cold and ff_hot (reltol 1e-4, 200 ps) took 105 to 118 s. Before the operating point converged, the first typical runs cost 39 s a cycle at reltol 1e-3 and about 55 s at 1e-4 under the default solver.

The transfer bench therefore runs at reltol 1e-3 with 1 ns steps, because its limit of 20 mV at the code centres is far coarser than 0.1 mV. Settling and gain resolve 0.05 % of full scale (0.4 mV) against another run and stay at 1e-4 and 200 ps. Start-up compares the conversions of one run with each other, and runs at 1e-3 with 1 ns steps: with the power-up timers of the second attempt in the design notes (slow start-up), two runs of its deck at tt over 44 cycles counted 33 cycles at 1e-4 with 200 ps and 32 at 1e-3 with 1 ns, with final residues of -0.645 and -0.637 mV. So does psrr: on one sample at tt, 65 conversions gave 52.4 dB of rejection at reltol 1e-3 with 1 ns steps (766 CPU-s) against 50.6 dB at 1e-4 with 200 ps (1,756 CPU-s), because the tone reaches the residue with only about 0.1 mV, no more than the looser tolerance's own error. Both runs predate the bootstrap fix of the design notes.

Each bench's cost in the full sign-off run of commit f5f2cf6 (``.ci/run`` on a clean clone, 8 cores), read from the first and last file of each run's folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - CPU in all
     - Longest run
   * - transfer
     - 4 corners
     - 10 conversions, then 4 bisection passes of 7 (reltol 1e-3, 1 ns; one ss_cold pass again at 1e-4)
     - 40 min
     - 13.1 min
   * - settling
     - 4 corners
     - 5 cycles of 50 ns and 2 of 550 ns
     - 22 min
     - 5.8 min
   * - gain
     - 4 corners
     - 15 cycles of 250 ns
     - 41 min
     - 10.8 min
   * - startup
     - 4 corners
     - a 1 us ramp, then 56 cycles (reltol 1e-3, 1 ns)
     - 46 min
     - 11.7 min
   * - settling and gain at the input common-mode limits
     - ss_cold, 2 each
     - as settling and gain
     - 31 min
     - 11.1 min
   * - thresholds
     - 4 corners x 10 samples
     - 7 cycles of the sub-ADC
     - 26 min
     - 0.9 min
   * - stability, loopgain, noise, follower
     - 13
     - AC sweeps and short transients
     - 31 min
     - 5.5 min
   * - the planted fault
     - 1
     - loopgain at tt, rerun on the patched copy
     - 1.6 min
     - 1.6 min

That is about 240 CPU-minutes, and the whole run took 2261 s (38 minutes) on 8 cores. The run before the power-up sequence (commit f119f36) took 1930 s, with start-up at 24 cycles and reltol 1e-4 costing 49 CPU-minutes. The supply-rejection bench adds ten samples of 65 conversions at reltol 1e-4 (32 to 35 minutes each with eight samples running at a time, in ``make psrr`` on commit f5f2cf6), about 5.7 CPU-hours, so it runs outside CI as ``make psrr``.

With the drawn cells extracted, the whole sign-off no longer fits in CI. The CI run of commit 82cc78c, with every bench at every corner, had not ended when CI's two hours ran out. Settling, static gain, start-up, their input common-mode variants and supply rejection now run in ``make sweep`` only (sweeps/tusra.toml). The CI run of commit ef6f285 (``.ci/run`` on a clean clone) took 104 minutes from 17:02 to 18:46, on a machine that was also running up to seven other simulations of ``make sweep`` and ``make crossings``, so its times are upper bounds. The three cells' runs took under a minute each. The stage's benches, read from the first and last file of each run's folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes in all
     - Longest run
   * - transfer
     - 4 corners
     - 227, with ss_cold and ff_hot stopped at their 60-minute time-out
     - 59
   * - thresholds (nine-step search)
     - 4 corners x 10 samples
     - 90
     - 6.4
   * - stability
     - 4 corners
     - 83, with ss_cold stopped at its 30-minute time-out
     - 23
   * - follower
     - 4 corners
     - 93
     - 25
   * - loopgain
     - 4 corners
     - 38 where its files show it; at tt and ss_cold it ran into its 30-minute time-out
     - 30
   * - cmfb_step, noise
     - 4 corners each
     - 29
     - 6
   * - the planted ladder fault: thresholds on a patched copy
     - 4 corners x 10 samples
     - 71
     - 2.3

The transfer bench's time-out is now 100 minutes and the loop-gain bench's 60. In separate ``signoff sim`` runs beside other runs, a stage transient of ``make sweep`` took 17 minutes (settling), 54 to 66 (gain, 46 conversions of 100 ns at reltol 1e-4) and 25 to 67 (start-up, the longest where it ran again at 1e-4), each with the extraction of the three cells, and transfer at ss_cold took 44.
