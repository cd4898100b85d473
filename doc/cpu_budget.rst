CPU budget
==========

The whole sign-off, the four configurations with their fault reruns, must fit 240 CPU-minutes, so that a machine with two cores still finishes within CI's two hours. Every row of the limits is judged in CI at every corner it names. Supply rejection is the one row left out for its cost: ten samples of 65 conversions take about six CPU-hours on transistors (``make psrr``), and its record in CI waits for the real-number model.

Cost of a conversion
--------------------

Device evaluation takes about 90 % of a stage transient, so its cost follows the number of MOS instances times the Newton iterations, and the time points come from the clock edges and the tolerance. Magic extracts every finger of a drawn PCell as a device of its own (the OTA 256, the followers 79 and 83), so the stage benches simulate the drawn cells from netlists in which ``scripts/merge_fingers.tcl`` has merged parallel fingers into one instance with m copies (52, 18 and 14 instances), keeping every capacitance and the junction totals on each net. m copies share one mismatch draw, so these netlists serve only runs without samples, which is every bench in CI that holds the drawn cells; ``make psrr`` sets ``cell_netlists`` back to Magic's own.

A four-conversion stage deck at tt (inputs +-0.3975 V, operating point included, ngspice's own time on one core, residues against a reltol 1e-5 run on the same netlist):

.. list-table::
   :header-rows: 1

   * - Setting
     - Netlist
     - CPU-s a conversion
     - Worst residue error
   * - gear, reltol 1e-4, 200 ps
     - Magic's
     - 35.9
     - 19.7 uV
   * - gear, reltol 1e-4, 200 ps
     - merged
     - 20.4
     - 11.7 uV
   * - trap, reltol 1e-4, 1 ns
     - Magic's
     - 27.4
     - 28.7 uV
   * - trap, reltol 1e-4, 1 ns
     - merged
     - 14.0
     - 29.7 uV
   * - trap, reltol 1e-5, 1 ns
     - merged
     - 31.2
     - 1.4 uV

At reltol 1e-5 the merged and Magic's netlists agree within 0.8 uV, and under trap at 1e-4 within 0.2 uV. Trap at reltol 1e-4 reads every residue 17 to 30 uV small, whatever the step, and gear at 1e-4 scatters by up to 20 uV, so settling, gain and the code memory, which compare conversions of one run with each other, run trap at reltol 1e-4 with 1 ns steps. Transfer and start-up, whose limits are far coarser, run gear at reltol 1e-3 with 1 ns steps; transfer's whole run (fourteen warm-up conversions, nine counted, 24 of the edge search) took 373 CPU-s at tt, against 259 under trap at the same tolerance, which read the code centres up to 0.5 mV apart from gear.

Other measured savings: the follower bench with a 1 ns largest step and its noise analysis on the main cells takes 61 to 68 CPU-s against 637 (tt), and the loop-gain bench solves the held loop twice a code instead of three times and runs at tt only, where its rows are judged (471 CPU-s, Magic's netlists).

The full sign-off
-----------------

``.ci/run`` on a clean clone of commit 3c440d7 with an empty HOME, on 8 cores, took 1,966 s of wall time (33 minutes) and 13,693 CPU-s (228 CPU-minutes) by the shell's own accounting of the whole run: the tests, the drawing and extraction, the three cells' sign-offs, the stage's sign-off and its fault rerun. Each stage bench's runs, read from the first and last file of each run's folder:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated
     - Minutes in all
     - Longest run
   * - input_cm
     - 4 corners
     - two blocks of 12 warm-up conversions, 6 of gain on 75 ns cycles and 6 settling steps
     - 45.5
     - 12.1
   * - startup
     - 4 corners
     - a 1 us ramp, then 56 cycles (gear, reltol 1e-3, 1 ns)
     - 36.3
     - 9.8
   * - gain
     - 4 corners
     - 14 warm-up conversions, 21 on 75 ns cycles (trap, reltol 1e-4)
     - 34.7
     - 9.1
   * - transfer
     - 4 corners
     - 20 warm-up conversions, 9 counted, 24 of the edge search (gear, reltol 1e-3)
     - 33.7
     - 8.7
   * - settling
     - 4 corners
     - 14 warm-up conversions, 6 steps, 4 of the code memory
     - 24.6
     - 6.4
   * - thresholds
     - 4 corners x 10 samples
     - the sub-ADC alone, seven bisection steps
     - 24.1
     - 1.0
   * - stability
     - 4 corners
     - the gate levels by DC sweeps, then ten loops of two AC sweeps each
     - 16.0
     - 5.8
   * - loopgain
     - tt
     - fourteen operating points of the held loop and seven of the conventional one
     - 5.2
     - 5.2
   * - noise, follower, cmfb_step, ladder
     - 4 corners each
     - .noise, short transients, an operating point
     - 6.4
     - 1.2

The three cells' sign-offs (DRC, LVS, extraction and each cell's own loop at four corners) took under a minute each, and the two fault reruns (the OTA's pair order through ``make layout`` and LVS, the ladder slip through the ladder bench at four corners) a few seconds each. The benches sum to 226 minutes, within the 240 that a two-core machine can run in CI's two hours. The longest single run, input_cm at tt, took 12 minutes.

A second ``.ci/run``, on a clean clone of commit 5be64f1, ran the same benches (cmfb_step now from 0 V, a few seconds either way) with the same figures and took 2,065 s and 14,390 CPU-s, 240 CPU-minutes; its benches' folders sum to 238 minutes, 4 to 11 % more a bench than in the first run. So the sign-off sits at its budget with no margin. The next saving is input_cm, whose two warm-ups of twelve conversions cost about a fifth of the whole.
