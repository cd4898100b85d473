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

The transfer bench therefore runs at reltol 1e-3 with 1 ns steps, because its limit of 20 mV at the code centres is far coarser than 0.1 mV. Settling, gain and start-up resolve 0.05 % of full scale (0.4 mV) and stay at 1e-4 and 200 ps. So does psrr: on one sample at tt, 65 conversions gave 52.4 dB of rejection at reltol 1e-3 with 1 ns steps (766 CPU-s) against 50.6 dB at 1e-4 with 200 ps (1,756 CPU-s), because the tone reaches the residue with only about 0.1 mV, no more than the looser tolerance's own error. Both runs predate the bootstrap fix of the design notes.

BENCH_TABLE
