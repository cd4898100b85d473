Design notes
============

Each note records a failure met while designing Tusra, with its cause and what was done about it.

OTA open-loop gain below the plan
---------------------------------

The plan asks the telescopic OTA for at least 60 dB of open-loop gain at every corner, so that 1/(A0 beta) stays near 0.2 % of gain error. Two sizings were tried on ``ota_ac``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - A0 at tt / ss_cold / ss_hot / ff_hot (dB)
     - A0 x beta, same corners
   * - 1: input pair 56u/0.5u, cascodes 108u/0.8u, 210 uA tail
     - 48.2 / 52.1 / 44.9 / 40.6
     - about 30 to 110
   * - 2: input pair 30u/0.4u, cascodes 100u/1u, 340 uA tail, cascode bias riding on the tail
     - 48.2 / 51.1 / 46.1 / 42.0
     - 81 / 115 / 68 / 40

Cause. The kit's sg13_lv NMOS gives a gm/gds of only 14 to 21 at 0.15 to 0.2 V of Vds and L of 0.5 to 1 um (against 60 to 100 for the PMOS), and the telescopic stack has only out - vx + Vgs, about 0.36 V at ff_hot, for the input pair and the NMOS cascode together. The input pair's Cgd, multiplied by the cascode's gain, adds about 250 fF at vx, which holds beta near 0.32. Wider, longer or faster devices moved A0 x beta by about 10 %.

Effect. The static gain error, 1/(A0 beta), is 0.9 to 2.5 % against the specification's 0.5 %. The low side of the output loses most of its gain at ff_hot (20 dB at vcm - 0.12 V), so the residue is compressed there.

Status. Open, and listed in signoff/pending. The specification fixes a telescopic OTA without gain boosting; a lower virtual-ground common mode (about 0.50 V) helps ff_hot by 2 to 3 dB and is the next attempt.
