Design notes
============

Each note records a failure met while designing Tusra, with its cause and what was done about it. No block is drawn yet, so every figure here comes from the schematic.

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

The settling bench compares a 20 MS/s conversion with the same input converted with a 525 ns charge transfer. In a first run at tt (``make sim BENCH=settling``, before the comparator and follower updates) the two differed by +0.70 mV (residue +0.39 V) and +0.92 mV (residue -0.39 V), 0.115 % of full scale; the full sign-off run of commit 50a58d3 gives 0.25 % at tt and 2.30 % at ss_hot. Both differences have the same sign, so the fast conversions are not simply short of their final value: the long conversions move by about 0.8 mV in the same direction whatever the code. The likely causes are charge leaking from the floating nodes over the long phase (battery capacitors, virtual grounds, CMFB line) and the bias loop acting on the replicas while their gates float. With a converged start and the bootstrap fix, the full sign-off run of commit f119f36 gives 0.081 % at tt, 0.40 at ss_cold, 0.18 at ss_hot and 0.13 at ff_hot. Open, and listed in signoff/pending.

Noise above its budget
----------------------

With the first follower sizing the noise bench gave 208 uVrms at tt and 85 C against 170 (``make sim BENCH=noise``). The held charge-transfer loop alone gave 688 uVrms at the output, 172 uVrms at the input, where the plan budgets about 67 (OTA and followers). The feedback factor is 0.39 rather than 0.49, which raises the OTA's share, and the followers' noise reaches the output multiplied by up to 2.25 (nine units against C2). The followers' second sizing took the P follower from 21 to 5.7 nV/rtHz (follower bench, tt), and the full sign-off run of commit 50a58d3 gives 190 uVrms at tt, 171 at ss and 200 at ff_hot. Still open, and listed.

Compressed sub-ADC thresholds
-----------------------------

In a first run of ten mismatch samples at tt (``make sim BENCH=thresholds``) the thresholds bench found the +-250 mV comparators at about -0.21 and +0.22 V and the +-150 mV ones at about +-0.12 to 0.14 V, a systematic compression of 10 to 15 % on top of a mismatch sigma of about 3 mV. The charge-domain subtraction scales input and tap alike, so the compression pointed at a difference between the input and tap paths. Cause: the StrongARM's tail kicks the top plates when strobe rises, which alone compressed the outer thresholds by about 6 % (14.5 mV at tt in the subadc bench). Fix: an 8 fF capacitor from strobe to each top plate cancels it, the latch outputs are loaded equally, and the ladder's pass devices are doubled. The full sign-off run of commit 50a58d3 then gives 29 mV at tt, 27 at ss_hot and 37 at ff_hot over ten samples each.

Common-mode loop held in one phase
----------------------------------

Held in charge transfer, the switched-capacitor CMFB's loop gain stays below 0 dB at tt, ss_hot and ff_hot (peaks of -3.1, -2.3 and -4.3 dB): the sensing and refreshed capacitors (about 150 fF) drive load gates of about 3 pF. At ss_cold it peaks at +0.7 dB near 35 MHz and crosses 0 dB at 25.7 and 47.2 MHz with 173 and 149 deg of margin (``make sim BENCH=stability CORNER=ss_cold``). The stability bench takes such a band-limited loop's margin at each crossing, against the phase at its peak, because below 0 dB the phase says nothing about the loop's sense. Such a loop cannot ring, but it corrects little of a common-mode step within one phase, and the output common mode relies on the cycle-by-cycle charge exchange.

Time step collapse at a loose tolerance
---------------------------------------

At reltol 1e-3 one transfer run stopped with "timestep too small" on vcm during the edge search. The transfer and thresholds benches now run such a deck once more at reltol 1e-4 and say so in their log; every other transient bench runs at 1e-4 from the start.

No operating point at ss_cold
-----------------------------

At ss_cold (-40 C, 1.08 V) ngspice found no operating point for the whole stage: plain iteration, gmin stepping and source stepping all failed, and the transient stopped at its first point with "timestep too small" on vcm. At tt the same search failed too, and ngspice went on silently from a transient operating point, which left the output common mode at 0.19 V and the boosted gates at 1.08 V instead of 1.76 V.

Cause. In tracking, several nodes hold charge only: the boost capacitors of the input and top-plate switches (on, so nothing ties them to a rail), the next stage's capacitors behind their open switch, and the CMFB line, which sits on capacitors in every phase. With the switches' gates still low in the first iterations the matrix is singular at the bottom plates, and at ss_cold the default sparse solver produced NaN at every node during gmin stepping.

Fix. Every stage deck states the level each of those nodes holds in steady tracking: the boost tops and gates at the input plus vddd, the next stage's capacitors and the shorted outputs at vcm, and the CMFB line at the OTA's replica level cmref, which a short operating point of the OTA's bias branch gives at the corner under test. Stage transients use KLU. A run whose log shows "Transient op started" now fails. With both, four-conversion runs of the stage deck (inputs 0, +0.3, -0.3 and +0.3 V) start from a converged operating point at all four corners. The start-up bench is the exception. With every supply at zero Newton finds no solution at all among the unbiased devices (gmin and source stepping fail even there), so that deck starts the transient from 0 V on every node (uic), which is the exact state of an unpowered stage, and its 20 uA bias sink ramps with the supplies instead of pulling an unpowered ibias 20 V below ground.

The power-up timers of the reference bias loop (slow start-up, below) brought the failure back at ss_cold: with their capacitors held only by a weak, long PMOS, gmin and source stepping failed again at reltol 1e-3 (``make sim BENCH=transfer CORNER=ss_cold``, whose decks then fell back to reltol 1e-4). Their capacitors are charge-holding nodes too, run out to vdda in steady state, and the decks now state that level; the stage deck then converges at all four corners at reltol 1e-3 and 1e-4 (operating point and 2 ns of transient, inputs 0 and +0.3 V).

Sub-ADC operating point at ss_cold
----------------------------------

In the full sign-off run of commit 50a58d3 six of the ten ss_cold samples of the thresholds bench found no operating point. Nothing there floats, because ibias has its diode and 1 Mohm. The first Newton iteration from zero diverges in every ss_cold sample (the kit's resistors warn of voltages beyond their rating), and after it the default sparse solver ends gmin and source stepping with NaN on every node. Skipping that first iteration, or KLU, converges from the same start in all ten samples. The bench now uses KLU. At tt the six thresholds of two samples are the same to the last printed digit under both solvers, and at ss_cold one threshold moved by 4 mV, which a rerun at reltol 1e-4 shows to be tolerance noise of the last bisection steps (``make sim BENCH=thresholds CORNER=ss_cold``, ten samples: 11 to 43 mV).

Bootstrap stuck after its first off edge
----------------------------------------

With the operating point found, the stage converted codes 0 and 3 at ss_cold but not code 6. In four-conversion runs of the stage deck (inputs 0, +0.3, -0.3 and +0.3 V) each code-6 conversion ended near -0.55 to -0.77 V instead of 0, and code 0 read +24.5 mV. About 2.5 ns into charge transfer both virtual grounds fell (vx- to 0.17 V), the OTA's tail dropped to 0.01 V and the minus-side N follower's output reached ground. At tt, ss_hot and ff_hot the same conversions worked.

Cause. The virtual grounds were never reset, because the bootstrapped switches hardly closed from the second conversion on. When a bootstrap turned off, its falling gate kicked the control node ctl below ground (to -0.49 V), which left the series device XMS on, so the gate pull-down drained the boost capacitor through it. Only XMX2 could lift ctl again, and with top near 0.48 V and the gate at 0.17 V it stayed below the PMOS threshold at -40 C. The capacitor held about 0.5 V instead of vddd, the top-plate switch got 0.4 to 0.5 V of drive, the input switches stayed off, and the array carried the previous charge-transfer state into the next conversion. At tt the same drain happened, but XMX2 recovered within about 2.5 ns.

Fix. A small PMOS (XMR) pulls ctl to vddd whenever the bootstrap's clock is low, so XMS turns off as soon as the capacitor is recharged. Every bootstrap of the stage and of the next stage's load uses the same cell. The same four conversions then read 0.0, 1.6, -2.2 and 0.4 mV at ss_cold and 0.0, 1.6, -2.4 and 2.1 mV at tt, and in tracking at ss_cold the top-plate gate holds 1.53 V. A 1 um wide XMR left the ss_cold operating point without a solution, so the search there is still fragile.

Margin still thin. Even with the fix, the array's common mode drops by 110 to 130 mV when phi1 opens the input switches, and just after phi2 rises vx dips to about 0.2 V for a few nanoseconds: the tail falls to 5 mV at ss_cold and 25 mV at tt before the loop recovers.

Output common mode still moving after eight conversions
--------------------------------------------------------

From the converged start at tt, the output common mode read on phi2e was 0.555, 0.572, 0.587, 0.598, 0.605, 0.610, 0.614 and 0.617 V over the first eight conversions (inputs alternating between +0.3 and -0.3 V). The CMFB line moved by only 2 mV in that time. The switched-capacitor CMFB removes a few percent of an error each cycle (see the common-mode loop note above), so the warm-up conversion of each bench does not reach a settled common mode. The differential residue is affected far less, but a common-mode error amplifier is needed before the figures count as settled.

Residue collapse at ff_hot
--------------------------

In the full sign-off run of commit 50a58d3, at ff_hot (1.32 V, 85 C), the gain bench measured a slope 85 % off and the settling bench saw no full-scale residue: the OTA's stack leaves the output no room below vcm there (the input pair's Vgs is only 0.28 V, so the tail and the cascodes sit high), and the residue is clipped. The transfer bench's largest residue, 59 mV, meets its 400 mV limit only because the residue is compressed, not because the stage works. Open: the OTA's headroom at ff_hot is tied to the virtual-ground common mode (see the first note).

Later. In the full sign-off run of commit f119f36, which starts from a converged operating point and has the bootstrap fix, ff_hot gives 1.74 % of gain error and a largest residue of 311 mV, so the collapse is gone. The two changes were not run apart at ff_hot, so which of them removed it is not known. The OTA's headroom at ff_hot is still thin, and the OTA bench has not yet been run with its outputs held at the ends of the residue range.

Slow start-up after the follower rework
---------------------------------------

The second sizing of the followers filters their bias lines through about 1 Mohm and 2 pF, against vdda ripple. After a 1 us supply ramp with the clock held low, the code-6 residue is still moving 23 cycles into the run at every corner, and the start-up bench reports it unsettled.

A run of the start-up deck at tt with the bias nodes saved (after the bootstrap fix, reltol 1e-4) shows why. Twenty-one cycles after the ramp the P follower's sink gate (nsink) has reached only 0.115 V and its cascode bias 0.30 V, and the filtered mirror gates (ibf) sit at 0.63 V against 0.52 V on ibias, so the followers are still starved. The N followers' outputs sit at ground, the P replica's output at 0.83 V instead of vrefp, the bias loop's vgp is still moving, and the code-6 residue reads +0.32 V and rises by about 10 mV a cycle. The filters' time constants (about 1.3 to 1.6 us) alone need some 12 us to settle to 0.05 % FS, against the 3.2 us that 64 cycles allow.

Fix, in three attempts, each a run of the start-up deck at all four corners with the bias nodes saved (40 to 56 cycles after the ramp):

1. Each follower's filters got bypass switches, driven by a signal pup from a timer in the reference bias loop that starts when its supply detector lets go. The residue then moved toward its final value, but at ss_cold the N loop, free during the ramp while its replica was starved, had run vgn to ground, and it took 2 us to come back; the code-6 residue still read -4 mV after 40 cycles. The PMOS switch across the ibias filter also stayed off at the ss corners, where ibias sits only 0.35 V above ground.
2. A second timer now holds both loops at their parking levels (hold) until ibias and the mirrors are up, and pup follows hold. The bypass across the ibias and cascode-bias filters became a transmission gate. Start-up then took 32 to 37 cycles (reltol 1e-4, 44 cycles), but at every corner the residue still drifted by 1 to 2 mV after pup fell: ibias, loaded by the six filter capacitors (about 30 pF), had not settled when the filters were let go, and the filters carried the rest of its error away with their own 1.1 to 1.6 us.
3. The second timer is about 1.6 times longer: after a 1 us ramp hold falls at 1.3 to 1.4 us and pup at 2.5 to 2.8 us.

With the third setting the start-up deck counts 37 cycles at tt, 34 at ss_cold, 43 at ss_hot and 30 at ff_hot (reltol 1e-3, 1 ns steps, 56 cycles), against the limit of 64. What remains after pup falls is a drift of about 1 mV over a microsecond: the ibias filter's capacitor is a MOS device whose gate current (2.5 nA at tt and 10 nA at ff_hot at 0.65 V, from an operating point of the device alone) puts the filtered node 0.6 to 2.4 mV off ibias through the filter's resistor in steady state, and when the bypass opens the node moves there with the filter's time constant. The bias loop takes the drift out, since the replicas drift alike.
