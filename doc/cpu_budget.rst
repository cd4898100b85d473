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

The transfer and psrr benches therefore run at reltol 1e-3 with 1 ns steps, because their figures are far coarser than 0.1 mV (20 mV for the residue at the code centres, a 1.25 MHz tone in 64 conversions for rejection). Settling, gain and start-up resolve 0.05 % of full scale (0.4 mV) and stay at 1e-4 and 200 ps.

BENCH_TABLE
