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

Settling against a drifting reference
-------------------------------------

The settling bench compares a 20 MS/s conversion with the same input converted with a 525 ns charge transfer. In a first run at tt (``make sim BENCH=settling``, before the comparator and follower updates) the two differed by +0.70 mV (residue +0.39 V) and +0.92 mV (residue -0.39 V), 0.115 % of full scale; the full sign-off run of commit 50a58d3 gives 0.25 % at tt and 2.30 % at ss_hot. Both differences have the same sign, so the fast conversions are not simply short of their final value: the long conversions move by about 0.8 mV in the same direction whatever the code. The likely causes are charge leaking from the floating nodes over the long phase (battery capacitors, virtual grounds, CMFB line) and the bias loop acting on the replicas while their gates float. Open, and listed in signoff/pending.

Noise above its budget
----------------------

With the first follower sizing the noise bench gave 208 uVrms at tt and 85 C against 170 (``make sim BENCH=noise``). The held charge-transfer loop alone gave 688 uVrms at the output, 172 uVrms at the input, where the plan budgets about 67 (OTA and followers). The feedback factor is 0.39 rather than 0.49, which raises the OTA's share, and the followers' noise reaches the output multiplied by up to 2.25 (nine units against C2). The followers' second sizing took the P follower from 21 to 5.7 nV/rtHz (follower bench, tt), and the full sign-off run of commit 50a58d3 gives 190 uVrms at tt, 171 at ss and 200 at ff_hot. Still open, and listed.

Compressed sub-ADC thresholds
-----------------------------

In a first run of ten mismatch samples at tt (``make sim BENCH=thresholds``) the thresholds bench found the +-250 mV comparators at about -0.21 and +0.22 V and the +-150 mV ones at about +-0.12 to 0.14 V, a systematic compression of 10 to 15 % on top of a mismatch sigma of about 3 mV. The charge-domain subtraction scales input and tap alike, so the compression pointed at a difference between the input and tap paths. Cause: the StrongARM's tail kicks the top plates when strobe rises, which alone compressed the outer thresholds by about 6 % (14.5 mV at tt in the subadc bench). Fix: an 8 fF capacitor from strobe to each top plate cancels it, the latch outputs are loaded equally, and the ladder's pass devices are doubled. The full sign-off run of commit 50a58d3 then gives 29 mV at tt, 27 at ss_hot and 37 at ff_hot over ten samples each.

Common-mode loop held in one phase
----------------------------------

Held in charge transfer, the switched-capacitor CMFB's loop gain peaks at -3 dB: the sensing and refreshed capacitors (about 150 fF) drive load gates of about 3 pF. Such a loop cannot ring, and the stability bench reports it without a margin, but it also corrects little of a common-mode step within one phase; the output common mode relies on the cycle-by-cycle charge exchange.

Time step collapse at a loose tolerance
---------------------------------------

At reltol 1e-3 one transfer run stopped with "timestep too small" on vcm during the edge search. The transfer and thresholds benches now run such a deck once more at reltol 1e-4 and say so in their log; every other transient bench runs at 1e-4 from the start.

No operating point at ss_cold
-----------------------------

At ss_cold (-40 C, 1.08 V) ngspice finds no operating point for the whole stage: plain iteration, gmin stepping and source stepping all fail, and the transient stops at its first point with "timestep too small" on vcm. Starting the CMFB line without its initial condition and skipping the first iteration (noopiter) changed nothing. The blocks converge alone at that corner (OTA, followers with their bias loop, sub-ADC with noopiter), so the trouble comes from their combination, possibly a second stable state of the bias loop or a latch. Every transient bench of the stage therefore fails at ss_cold. Open, and listed; the start-up bench, which begins with the supplies at zero, is the way round to try first.

Residue collapse at ff_hot
--------------------------

At ff_hot (1.32 V, 85 C) the gain bench measures a slope 85 % off and the settling bench sees no full-scale residue: the OTA's stack leaves the output no room below vcm there (the input pair's Vgs is only 0.28 V, so the tail and the cascodes sit high), and the residue is clipped. The transfer bench's largest residue, 59 mV, meets its 400 mV limit only because the residue is compressed, not because the stage works. Open: the OTA's headroom at ff_hot is tied to the virtual-ground common mode (see the first note).

Slow start-up after the follower rework
---------------------------------------

The second sizing of the followers filters their bias lines through about 1 Mohm and 2 pF, against vdda ripple. After a 1 us supply ramp with the clock held low, the code-6 residue is still moving 23 cycles into the run at every corner, and the start-up bench reports it unsettled. The follower bench alone showed the same slow recovery of the bias loop (S still 1 % off 3.5 us after the ramp). Open: the filters need a bypass at power-up, as the ibias filter already has.
