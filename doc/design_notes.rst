Design notes
============

Each note records a failure met while designing Tusra, with its cause and what was done about it. The OTA and the two followers are drawn; a figure from a bench of the stage comes from those cells extracted unless the note says schematic.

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
   * - 3: attempt 2 with the input pair's Cgd neutralised, vx at the replica level vtop, split loads under a common-mode error amplifier (schematic, ``ota`` bench)
     - 48.5 / see below / 45.5 / see below
     - 131 at tt (``loopgain``, schematic)

Cause. The kit's sg13_lv NMOS gives a gm/gds of only 14 to 21 at 0.15 to 0.2 V of Vds and L of 0.5 to 1 um (against 60 to 100 for the PMOS), and the telescopic stack has only out - vx + Vgs, about 0.36 V at ff_hot, for the input pair and the NMOS cascode together. The input pair's Cgd, multiplied by the cascode's gain, adds about 250 fF at vx, which holds beta near 0.32. Wider, longer or faster devices moved A0 x beta by about 10 %.

Effect. The static gain error, 1/(A0 beta), is 0.9 to 2.5 % against the specification's 0.5 %. The low side of the output loses most of its gain at ff_hot (20 dB at vcm - 0.12 V), so the residue is compressed there.

Third attempt. Two cross-coupled MOS capacitors, each gate on one input and source and drain on the other side's input-pair drain, cancel the Miller part of Cgd: the OTA's input capacitance at 100 kHz fell from 261 to 118 fF (schematic, tt, OTA with the stage's load), and the loop-gain bench's feedback factor rose from 0.388 to 0.499 at tt. The top plates now sample vtop from a replica of the input device, so the tail sits at 0.11 to 0.14 V at every corner and ff_hot no longer runs its stack high. With the outputs held at vcm + 0.2 V and vcm - 0.2 V per side (``make sim BENCH=ota``, schematic), A0 is 48.5 dB at the centre and 35.9 and 33.6 dB at the ends at tt, and 45.5, 28.2 and 26.9 dB at ss_hot. A smaller drop in the cascode bias's resistor (2 um instead of 10) gave the NMOS cascode more room at the low end: the low end at tt rose to 36.5 dB, but the centre fell to 44.8 dB and ss_hot's ends did not move, because there the PMOS side sets them (1.08 V leaves the PMOS load and cascode 0.32 V with the output at 0.76 V). That setting was dropped. The stage's gain bench at tt went from 1.84 % to 1.66 % (drawn cells, extracted).

Status. Open, and listed in signoff/pending. Three attempts are recorded here. What limits the gain error now is A0 at the centre of the output (45 to 48 dB), which sizing in this kit cannot raise at 1.08 V (the architecture's table of gm/gds at low Vds); the figures of the full sign-off run are in the README.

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

This note describes the switched-capacitor CMFB as it was before its error amplifier (next note).


Held in charge transfer, the switched-capacitor CMFB's loop gain stays below 0 dB at tt, ss_hot and ff_hot (peaks of -3.1, -2.3 and -4.3 dB): the sensing and refreshed capacitors (about 150 fF) drive load gates of about 3 pF. At ss_cold it peaks at +0.7 dB near 35 MHz and crosses 0 dB at 25.7 and 47.2 MHz with 173 and 149 deg of margin (``make sim BENCH=stability CORNER=ss_cold``). The stability bench takes such a band-limited loop's margin at each crossing, against the phase at its peak, because below 0 dB the phase says nothing about the loop's sense. Such a loop cannot ring, but it corrects little of a common-mode step within one phase, and the output common mode relies on the cycle-by-cycle charge exchange.

Common-mode error amplifier
---------------------------

The CMFB now senses the outputs on 100 fF capacitors, refreshed each tracking phase by 200 fF capacitors emptied at vcm, so the sensed line settles at the output common mode itself. A small error amplifier (60 uA, NMOS pair, diode loads) compares the line with vcm and drives a controlled part of the PMOS load through a 1 : 3 mirror. The fixed part of the load, biased from a replica at its own current density, carries 75 uA a side, less than half the tail.

Measured at the OTA's own sensing inputs, the first version's loop had only 18 to 20 dB at tt and 17 dB at ss_hot (``ota`` bench of the time, schematic). The reason is that vx follows the output common mode: through C2, and in the stage through the followers too. The input pair then works as a source follower on its tail, and the tail's low output resistance at 0.12 V of Vds (gm/gds of about 16) takes most of a common-mode current. With vx held still the same loop had 46 dB. The tail's bias mirror already tracks the tail's drain, which lowers vbn as the tail rises and brings back part of the tail's resistance; the rest of the loop's gain comes from the amplifier's 1 : 3 mirror, short input devices (little gate capacitance against the sensing capacitors) and fixed loads twice as long as the controlled ones. Broken at the outputs, where both sides of the stability bench's probe are driven in phase and everything that acts on the output common mode is inside the loop, the stage's common-mode loop has about 51 dB at 100 kHz and 58 deg of margin at tt (schematic). A 50 mV step on both outputs at the start of phi2 is within 0.2 to 0.5 mV by phi2e at the four corners, and the static output common mode sits 0.6 to 4.5 mV off vcm (``cmfb_step``, OTA with the stage's load, schematic). With fixed loads of 320 um the static offset was 7 to 12 mV.

A bench fault met on the way: the stability fixture's first common-mode probe was put on nodes named sensep and sensen, which in the frozen fixture are the replica followers' outputs. The OTA's outputs were tied to vrefp and vrefm, and the operating point looked like an OTA pinned at its rails. The probe nodes now have names of their own.

Top plates at a replica level
-----------------------------

The top plates now sample vtop, made by tusra_vtop: one finger of the OTA's input pair at the same current, with its cascode and the cascode bias that rides on the tail, and a resistor that holds its tail at 0.125 V. The replica followers of the bias loop hang from the same node, so the followers' shifts are referred to vtop and vx comes back to vtop in charge transfer. vtop is 0.543 V at tt, 0.627 at ss_cold, 0.578 at ss_hot and 0.461 at ff_hot (operating point of the cell with the OTA's bias diode). The top-plate bootstrap draws about 0.25 pC from its input each cycle, which pulled vtop 3 mV low at the sampling instant at ss_cold and put vx about 8 mV low at tt, so the bootstrap is fed from a second copy of the replica (vtopcopy).

A first version also moved both follower targets by 4/3 of the input common mode's error, sensed through resistors from inp and inn, so that vx stays at vtop whatever the input common mode. It held vx within 1.7 mV over +-20 mV of input common mode at ss_cold, but the 3/7 resistor network halved the bias loops' bandwidth: after the stage's start the loops took 1.1 to 2.2 us to settle, and from the same start a run of sixteen +0.3975 V conversions at tt moved the held residue by 0.24 mV a conversion for the first five and still by 0.03 mV after thirteen, where the loop without the network moved by 0.39 mV at first and by less than 0.02 mV after eight. The warm-up of every bench would have needed some 40 conversions. That version is not in the design, and the input common-mode rows show what it leaves (signoff/pending).

Warm-up before a conversion counts
----------------------------------

Every transient bench of the stage runs warm-up conversions that alternate the +0.3975 and -0.3975 V inputs (+-0.39 V residues), fourteen of them (twenty in transfer, twelve after a change of the input common mode), and counts nothing before the held residue repeats within 0.01 % FS (0.08 mV) against the conversion of the same code before it. It prints ``warmup_cycles``, the conversion after which the residue kept repeating to the end of the warm-up, and fails if the last conversion of either code differs by more. The start-up bench is its own warm-up and prints the same figure over its 56 conversions. Until the battery memory was found the warm-up ran on one code, which hid that memory (below).

The warm-up input has a full-scale residue because a zero residue shows nothing: with the earlier CMFB at tt, fourteen conversions of 0 V repeated within 1 uV from the second one on, while the output common mode rose from 0.533 to 0.577 V. On the circuits of commit 5609660 (before the error amplifier), runs of the warm-up alone repeated after 3 conversions at tt and ss_cold, 4 at ss_hot and 8 at ff_hot (reltol 1e-3, 1 ns), and 9 at ff_hot at reltol 1e-4. The warm-up also showed a memory of the previous conversion: the -0.3 V code centre read -0.72 mV after a 0 V conversion and -2.10 mV after the +0.3975 V warm-up (transfer, tt), about 0.2 % of the input step.

The same warm-up gives the solver comparison of the first review: the transfer bench's code centres at tt under KLU and under ngspice's default solver, from a converged start, are 0.0015 mV apart at most (2.0527 against 2.0542 mV of residue error; ``make solvers`` on the circuits of commit 5609660).

Settling references that disagree
---------------------------------

The settling bench now converts its inputs once more with the clock held low for 50 ns and for 100 ns instead of 25, that is with two and four times the charge-transfer time, and fails when the two references differ by more than 0.005 % FS. On the circuits of commit 5609660 they differ by 0.019 % FS at tt (+0.384682 against +0.384811 V, and -0.384787 against -0.384936 V) and by 0.015 % FS at ff_hot. Both magnitudes grow from the shorter to the longer reference, and the 20 MS/s conversions are larger than either, so the stage moves slowly during a long charge transfer. The bench therefore reports no figure, and the settling rows stay open until that drift is found.

With the drawn cells and the operating point at ss_cold (``make sweep``'s settling bench, one ``signoff sim`` run for each corner on commit c5bcac2) the references differ by 0.043 % FS at tt, 0.264 at ss_cold, 0.126 at ss_hot and 0.062 at ff_hot, and now the magnitude falls as the charge transfer gets longer. At ss_cold the +0.39 V residue reads 0.382685, 0.382083 and 0.380895 V after 25, 50 and 100 ns of charge transfer, and the -0.39 V residue -0.384527, -0.382910 and -0.380796 V: the loss grows about linearly with the time spent in charge transfer, some 0.02 to 0.04 mV a nanosecond, and for both signs. At tt the same steps are 0.386816, 0.386800 and 0.386569 V, and -0.386640, -0.386436 and -0.386094 V. A leak across the off switches would be largest at ff_hot, where the drift is smallest, so the likelier cause is a slow recovery of the reference plates after phi2 connects them: in codes 0 and 6 one follower takes all six plates of a side, and a drift of its output toward the middle lowers the residue's magnitude for either sign. That has not been traced yet, and the settling rows stay open.

The P follower's inner loop
---------------------------

The drawn P follower's own loop bench (``follower_p_loop``: the loop opened at the shunt device's gate, loaded by six C1 units behind the multiplexer switch) found 13.6 to 30.9 deg of margin, and the schematic 11.9 to 30.0: the loop had 41 to 49 dB of gain and crossed near 900 MHz. The stage's benches had not seen it, because none of them opens that loop. A stronger damping zero on the shunt node (6 um of rppd and 20 um of MIM to vdda, against 20 um and 8 um) makes the node dominant, and the loop now crosses at 0.35 to 0.65 GHz with 57.6 to 82.8 deg on the schematic and 55.9 to 80.6 deg drawn. It costs 0.1 to 1.3 dB of supply rejection and up to 5 % of the follower's noise at ff_hot. A larger capacitor costs rejection at ss_cold, where XM2 runs in triode and the shunt node moves further than vdda, and a smaller one costs noise through XRZ.

The follower bench's rejection figure had an artefact of its own: the bias filters drift by up to 128 uV over its 64-sample record, and that ramp leaked into the 1.25 MHz bin about as much as the tone. The bench now takes the least-squares line out of the record before the bin sum and prints the drift. The old P follower's ff_hot figure went from 55.7 to 48.6 dB.

One attempt each on G3 and G8 was run on the follower bench at four corners and not adopted. A self-cascoded N follower input device raised its gain to 0.948 / 0.958 / 0.946 / 0.910 (tt / ss_cold / ss_hot / ff_hot) but cost rejection (37.3 dB at ss_hot), noise and input capacitance (25 to 46 fF). A P follower without XRC, with a longer cascode, gave 39.4 to 49.5 dB of rejection: there is no headroom at 1.08 V for a cascoded sink.

Drawing the core
----------------

The three cells are drawn by layout/draw_core.py from the kit's PCells, one at a time, and checked by signoff (DRC, LVS with Magic and netgen, extraction). What went wrong on the way:

- The n-well fill covered the N follower's isolated p-well, which shorted vdda to out and hid the input device. The fill now stops short of it.
- Shapes on the MIM wiring fell off the grid; every coordinate is snapped to 5 nm. Via pads below the minimum metal area got patches, and the guard rings' Metal1 is closed around each corner.
- In the OTA, the CMFB capacitors first sat in the bottom row, and their long wiring put 70 fF on the sensed line and about 90 fF on each refreshed plate, which cost the common-mode loop some 5 dB. They now sit beside the sensing switches and the error amplifier.
- An output track of the output-short switch ran beside the sensed line with 6.5 fF from the cell's output; with the loop broken at the outputs that coupling closed a local loop around the probe and took 12 dB off the measured gain. The short now sits with the cascodes.
- Each input first coupled 7.5 fF to its own drain, and the opposite drains unequally (8.9 against 3.0 fF). Ordered tracks (inputs beside the pair, a ground track, then the drains) bring that to 1.6 and 1.8 fF on the own side and 2.7 and 2.9 fF across, which over-neutralises slightly. The extracted OTA's input capacitance at 100 kHz is therefore negative (-60 fF at ss_hot, ``ota`` bench): the drains' gain at low frequency multiplies the small excess.

Feedback factor of the drawn cells
----------------------------------

With the OTA and the followers extracted, the loop-gain bench at tt gives a feedback factor of 0.387 against 0.208 conventional, a ratio of 1.86 against the limit of 1.8, where the schematic gave 0.499 and 2.35 (``make sim BENCH=loopgain``, on the tree of commit 886c82f, and on the schematic in a copy of it). A0 x beta fell from 131 to 99. The drawn cells add about 110 fF to each virtual ground. Where it sits has not been traced yet. The first suspect is the followers' battery capacitors, whose bottom plates (Metal5) sit on vx with their parasitic to the substrate, which the schematic's capacitor model leaves out; turning them over moves that parasitic to the gate and lowers the followers' gain instead.

The planted circuit fault moved with the layout. It used to tie the P follower's battery capacitor to vssa in the follower's schematic, but the stage's benches now simulate the followers from their layout, so the patched schematic no longer reaches them. A fault in the multiplexer (its fixed P units on vtop) took the loop-gain bench's operating point into a transient start, which is no catch. The planted fault is now a slipped decimal point in the ladder (16 um for 1.6 um in one resistor of the string), which put the outer thresholds 63 mV off at tt (``make sim BENCH=thresholds`` on a patched copy). That figure was the edge of the bench's search, +-64 mV around each threshold: on the patched copy all ten samples ended there and gave the same figure, which signoff rightly refused as a run where mismatch shows nothing (``signoff run signoff/tusra.toml --only faults`` on commit 0d4d9ac). The search now spans +-256 mV in nine steps and fails when a threshold ends at its edge; the patched copy then reads 118.5 mV at tt without mismatch (-0.3475, -0.2685, -0.0395, 0.0395, 0.2685 and 0.3475 V), and the unpatched stage 8.5 mV.

Static gain over five inputs
----------------------------

The gain bench now fits a least-squares slope to five inputs over +-40 mV of each code centre, 160 mV of residue, after its warm-up. In one ``signoff sim`` run of ``make sweep``'s gain bench for each corner, on commit 0d4d9ac (tt on its parent 10cc957, whose gain bench is the same), it reads 1.369 % at tt, 1.354 at ss_cold, 1.968 at ss_hot and 1.023 at ff_hot, where two inputs 20 mV apart gave 1.66, 2.81 and 1.22 % at tt, ss_hot and ff_hot on commit 82cc78c. Against 1/(A0 x beta) from the loop-gain bench at 100 kHz: A0 x beta is 99.4 at tt (``signoff sim`` of loopgain on commit ef6f285), 74.3 at ss_hot and 67.4 at ff_hot (the same on commit 0d4d9ac), so 1/(A0 x beta) is 1.01, 1.35 and 1.48 %. The bench's figure lies 36 % above it at tt and 46 % above at ss_hot, but 31 % below it at ff_hot. At ss_cold the held-phase fixture of the loop-gain bench finds no operating point, so there is nothing to compare.

Part of the excess at tt and ss_hot may come from the OTA's gain falling away from the centre of the output range: the loop-gain bench takes A0 there, while the fit spans +-80 mV a side around it, and the OTA bench at tt gives 48.5 dB at vcm against 35.9 and 33.6 dB at vcm +- 0.2 V a side (``signoff sim`` of ota on commit 0d4d9ac). That would not explain ff_hot, where the static gain is better than the loop gain predicts. The differences are larger than 20 % at all three corners and are not explained yet; the gain row stays open (signoff/pending).

Output common mode in the stage
-------------------------------

In the transfer bench the output common mode at phi2e ends 26.7 mV below vcm at ss_cold (0.5333 V, transfer on commit c5bcac2), and in the gain bench of the sweep 17 mV below at ss_cold and 23.5 mV above at ff_hot (commit 0d4d9ac). The OTA alone with the stage's load sits 6.2 mV below vcm at ss_cold and 1.5 mV above at ff_hot (cmfb_step, CI run of commit ef6f285), so most of the error comes from the stage around it. vx's common mode follows: charge conservation on the top plates, with the followers' shifts referred to vx, gives vx_cm - vtop = out_cm - vcm, and at ss_cold vx sits 22.6 mV below vtop (0.6038 against 0.6264 V) while the output sits 26.7 mV below vcm. The cause of the stage's larger offset has not been traced; the row cm_first_conversion stays open.

Crossings
---------

The specification asks for each block's shortest bench once, outside CI, at the crossings its ranges allow. ss_cold is the slow and cold one and is among the four corners. ``make crossings`` (sweeps/crossings.toml) adds fast devices hot at the low supply (ff_hot_low: ff, 85 C, 1.08 V, fast passives), slow devices cold with fast passives (ss_cold_fast_passives) and fast devices hot with slow passives (ff_hot_slow_passives, 1.32 V), and runs the benches ota, cmfb_step, follower, loopgain and thresholds (without mismatch) at each. It ran on commit f0e8158 beside the other runs of that afternoon:

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_cold_fast_passives
     - ff_hot_slow_passives
   * - ota: A0 at vcm / at vcm +0.2 / -0.2 V a side (dB)
     - 44.6 / 34.3 / 28.0
     - 50.1 / 40.4 / 42.8
     - 46.1 / 32.0 / 26.7
   * - cmfb_step: error after a 50 mV step (mV, limit 5); offset from vcm (mV)
     - 0.23; -2.0
     - 0.90; -13.0
     - 0.19; +7.7
   * - follower: P and N gain (limit 0.9); P and N rejection (dB, limit 50)
     - 0.922, 0.868; 40.1, 44.0
     - not finished within 30 minutes
     - 0.936, 0.876; 44.4, 47.0
   * - loopgain: beta ratio (limit 1.8 at tt); A0 x beta
     - 1.754; 59.6
     - not finished within 30 minutes
     - 1.883; 77.9
   * - thresholds, no mismatch, with the search of +-64 mV then in use (mV, limit 50)
     - 7
     - 7
     - 7

What misses there misses at the four corners too, by a little more: the N follower's gain and both followers' rejection (signoff/pending), and the feedback factor ratio, which the specification sets at tt only, falls to 1.75 at ff_hot_low as it does to 1.76 at ff_hot. At ss_cold_fast_passives the follower and loop-gain benches did not end within their 30 minutes, which at ss_cold points to the same search for an operating point as the held-phase fixture's (no operating point at ss_cold); this crossing is listed in signoff/pending. The OTA's gain at the ends of the output range is lowest at the fast crossings (26.7 to 28.0 dB a side at -0.2 V), which bears on the gain error.

Time step collapse at a loose tolerance
---------------------------------------

At reltol 1e-3 one transfer run stopped with "timestep too small" on vcm during the edge search. The transfer and thresholds benches now run such a deck once more at reltol 1e-4 and say so in their log; every other transient bench runs at 1e-4 from the start.

The start-up bench, which runs at 1e-3 with 1 ns steps, met the same collapse on vcm near 1.8 us after the ramp at tt and ss_hot, as the bias loops' clamps let go (CI run of commit 82cc78c, and ``signoff sim`` of start-up on commit c5bcac2, drawn cells extracted). It now takes the same second run at 1e-4; on commit 0d4d9ac that run counted 32 cycles at tt and 43 at ss_hot. Why the step collapses at vcm has not been traced.

No operating point at ss_cold
-----------------------------

At ss_cold (-40 C, 1.08 V) ngspice found no operating point for the whole stage: plain iteration, gmin stepping and source stepping all failed, and the transient stopped at its first point with "timestep too small" on vcm. At tt the same search failed too, and ngspice went on silently from a transient operating point, which left the output common mode at 0.19 V and the boosted gates at 1.08 V instead of 1.76 V.

Cause. In tracking, several nodes hold charge only: the boost capacitors of the input and top-plate switches (on, so nothing ties them to a rail), the next stage's capacitors behind their open switch, and the CMFB line, which sits on capacitors in every phase. With the switches' gates still low in the first iterations the matrix is singular at the bottom plates, and at ss_cold the default sparse solver produced NaN at every node during gmin stepping.

Fix. Every stage deck states the level each of those nodes holds in steady tracking: the boost tops and gates at the input plus vddd, the next stage's capacitors and the shorted outputs at vcm, and the CMFB line at the OTA's replica level cmref, which a short operating point of the OTA's bias branch gives at the corner under test. Stage transients use KLU. A run whose log shows "Transient op started" now fails. With both, four-conversion runs of the stage deck (inputs 0, +0.3, -0.3 and +0.3 V) start from a converged operating point at all four corners. The start-up bench is the exception. With every supply at zero Newton finds no solution at all among the unbiased devices (gmin and source stepping fail even there), so that deck starts the transient from 0 V on every node (uic), which is the exact state of an unpowered stage, and its 20 uA bias sink ramps with the supplies instead of pulling an unpowered ibias 20 V below ground.

The power-up timers of the reference bias loop (slow start-up, below) brought the failure back at ss_cold: with their capacitors held only by a weak, long PMOS, gmin and source stepping failed again at reltol 1e-3 (``make sim BENCH=transfer CORNER=ss_cold``, whose decks then fell back to reltol 1e-4). Their capacitors are charge-holding nodes too, run out to vdda in steady state, and the decks now state that level; the stage deck then converges at all four corners at reltol 1e-3 and 1e-4 (operating point and 2 ns of transient, inputs 0 and +0.3 V).

In the full sign-off run of commit 82cc78c the failure is back at ss_cold for every stage deck (transfer, settling and gain, and at reltol 1e-4 too): gmin and source stepping fail, and the transient start stops with "timestep too small" on vcm. The operating point of the gain deck alone was rerun at ss_cold with one block at a time returned to an earlier version: the OTA of commit 5609660, the reference bias loop with the input common-mode network, the P follower before its new damping zero, the top-plate level stated at vtop, and a zero first input. Each still failed.

Cause. Reruns of the transfer deck's start (2 ps of transient, so that its .ic lines hold) show that the search fails on the followers' bias loop: with the gates vgp and vgn stated, it converges at ss_cold by dynamic gmin stepping alone, and so do the circuits of commit f5f2cf6 with the same start. The P loop has a second stable state at ss_cold (the comment on the start-up clamps in tusra_refbias), and the replicas with tusra_refbias alone find their operating point there only by source stepping. Among the rest of the stage, Newton lands between the two states. (Earlier trials with a plain operating point had dropped the .ic lines, which ngspice applies only to a transient's start, and so proved nothing.)

Fix. The conversion decks first find the loop's levels on the replicas, tusra_vtop and tusra_refbias alone (the deck that gave vtop), and give them as a .nodeset, not an .ic, so that the loop stays closed in the stage's own operating point. At ss_cold the replicas alone give vgp = 0.3129 V and vgn = 0.6265 V, and the stage then settles at 0.3129 and 0.6264 V with sensep 0.07 mV above vrefp; its operating point converges by dynamic gmin stepping (transfer, ss_cold, ``signoff sim signoff/tusra.toml transfer --corner ss_cold``). The frozen fixture of stability, loopgain and noise cannot take that fix: an AC deck has no transient start, and a .nodeset on the same gates, on the sense outputs and on the virtual grounds still left its operating point at ss_cold to a transient start, and so did KLU in place of the default solver, with or without the .nodeset on the gates (operating point of the loop-gain deck at ss_cold, code 0). Its stability and common-mode loop rows at ss_cold stay open (signoff/pending).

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

Battery memory
--------------

What the settling bench read as a drift over long charge transfers (settling references that disagree, above) was a memory of earlier codes in the followers' batteries. Each follower's gate switch resets its battery capacitor (1 pF from vx to the input device's gate) to vg while the cell tracks. The old 0.5/0.13 um transmission gates could not do that at vg of 0.3 to 0.63 V, where both of their devices work near threshold: at ss_cold vgn is 0.63 V, which leaves the NMOS 0.45 V of gate drive before its body effect, and the PMOS, with its n-well on vdda, hardly passes vgp of 0.31 to 0.44 V at all. On the follower bench, with a 20 mV kick given as tracking starts, the N gate was still 3.7 mV from its level 20 ns later at tt and 16.5 mV at ss_cold, and the P gate 0.23 and 2.5 mV. In the stage a code-centre input (0 V) then read 0.770 mV low after a +FS conversion and 1.148 mV high after a -FS conversion at tt, 0.24 % FS apart (``signoff sim`` at tt of the settling bench of commit 454131a, then with eight warm-up conversions, on the circuits of commit c7c54f2 and Magic's netlists).

Fix. One device in each cell: the P follower's switch is a 2/0.13 um NMOS, and the N follower's an 8/0.13 um PMOS whose n-well sits on vg, so it has no body effect. The reset time constant is then about 2 to 2.6 ns at the slow corners, and each gate is within 9 uV of its quiet level 20 ns into tracking at every corner (``follower`` bench, rows follower_p_reset and follower_n_reset, 80 uV allowed; 0.010 / 0.15, 1.13 / 5.70, 1.06 / 8.71 and 0.008 / 0.017 uV P / N at tt, ss_cold, ss_hot and ff_hot). A bootstrapped NMOS would load the gate less, but its boost capacitor recharges from vg every cycle, about 10 fC a cell, which the bias loop's amplifier can supply only with an input offset that moves S. Each switch is now drawn beside its battery capacitor, so the gate is one short track: the wiring on the gate fell from about 40 fF to 15 fF, the followers gained 1.5 to 2.6 % of gain, and the N follower 5 to 10 dB of supply rejection, because the long gate link had also coupled vdda into the gate. With the new followers the same code-centre input reads +0.168 mV after +FS and -0.027 mV after -FS at tt, 0.024 % FS apart (settling bench at tt on commit 2377863, Magic's netlists), within the 0.05 % FS of the code_memory row.

Reference bias loop: one stable state, integration in tracking only
--------------------------------------------------------------------

The third design review (K7) read a second stable state into the P bias loop at ss_cold and blamed the P amplifier's input range. Neither holds up when measured. We opened each loop at its gate, swept the gate from 0 V to vdd with the replicas tracking, and read the amplifier's output current. At every corner (ss at 1.08 V, tt at 1.2 V and ff at 1.32 V, each at -40, 27 and 85 C) the current falls through zero exactly once, from +2.4 to +3.4 uA at 0 V to -2.6 to -3.8 uA at vdd. The P crossing lies at vgp = 0.31 V at ss_cold, 0.34 V at ss_hot, 0.37 V at tt and 0.44 V at ff_hot, and the N crossing at vgn = 0.63, 0.56, 0.54 and 0.46 V. The drawn followers give the same curve at ss_cold. The P amplifier stays inside its input range too: its source followers drop only 0.39 V and the pair 0.33 V, so at ss_cold the tail sits at 0.23 V, and the transconductance at vrefp is within 3 % of its plateau at every corner.

Cause. Newton is what fails, not the circuit. With both gates held by sources the held-phase fixture converges at ss_cold. With either loop closed, plain iteration, gmin stepping and source stepping all fail, even with an ideal transconductor of gain about 500 in place of the amplifier, and only with the drawn P follower. Success then comes and goes with changes as small as an extra gate load on vgp. The transient start that ngspice falls back to ended with the replica's gate 0.8 V away from vgp across its 100 Mohm hold. That is not a DC state, and it is what looked like a second stable state.

Fix. The bias loops integrate only while the replicas track. Each amplifier's output is steered by phi1, to the gate in tracking and otherwise to a park node that a 2.5 uA unity-gain buffer holds at the gate, so the output cascodes stay in saturation. The stage decks state no .nodeset. They open both loops at their gates on the replicas and tusra_refbias alone, sweep each gate over the supply, and fail unless the output current changes sign exactly once, from charging to discharging. The gates start at that crossing (.ic) and the loop is free from there. The held-phase fixture holds each gate at DC through a 1e12 H inductor, open from 0.1 Hz up, at the level where a DC sweep of that gate in phase 1 crosses zero, and in phase 2 the gates hold that level as they do on the chip. A 1 Tohm shunt on every node settles phase 2 of code 2 at ss_cold. With the first version (1 : 1 output mirrors) stability converged at all four corners, with a worst margin of 59.9, 71.6, 63.0 and 59.2 deg (tt, ss_cold, ss_hot, ff_hot), a common-mode gain of 50.8, 51.2, 46.8 and 46.9 dB, and 80 to 88 deg in the bias loops themselves. In charge transfer vgp used to move by +0.03 to +0.15 mV and vgn by -0.04 to +0.12 mV over four conversions, and with the steering by at most 0.011 and 0.017 mV.

Slow warm-up. Integrating half the time halved the loops' bandwidth (0.75 and 0.53 MHz at tt for P and N, 1 : 1 mirrors), and the stage then took more than twelve alternating warm-up conversions for its held residue to repeat within 0.01 % FS: at tt the +FS residue still moved by 0.26 mV between the tenth and twelfth conversion (settling bench at tt on commit 07d607b). The gates start at the DC crossing, and the loop still has to carry the charge that the main followers' gates hand to vg at each start of tracking, which it can only do with a standing error. The output mirrors now run at 1 : 2 (P) and 1 : 4 (N). At 1 : 4 the P loop kept only 38 deg at tt (stability bench), through the source followers' and the mirror's poles, while the N loop kept 73 deg.

Code memory after the gate-switch fix
-------------------------------------

The code_memory row reads a 0 V input after a +FS and after a -FS conversion. With the new gate switches it meets its 0.05 % FS at tt and misses at ss_cold and ff_hot. Three attempts are recorded, each from the settling bench:

1. Gate switches that reset the battery within tracking (battery memory, above). At tt the memory fell from 0.24 to 0.024 % FS (commit 2377863).
2. Bias loops that integrate only while the replicas track, with output mirrors at 1 : 2 (P) and 1 : 4 (N), so that vgp and vgn hold through charge transfer: 0.025 % FS at tt (commit 07d607b, 1 : 1 mirrors), 0.105 % FS at ss_cold (+0.540 and -0.297 mV) and 0.058 % FS at ff_hot (+0.266 and -0.198 mV) on commit 268179e.
3. Both bias loops' gate capacitors four times larger (about 12 pF), an experiment in a copy that was not adopted: 0.105 % FS at ss_cold, unchanged (+0.539 and -0.301 mV).

The third attempt shows that what is left does not pass through vgp and vgn, which the main followers' gates disturb at each start of tracking. The likelier path is the next stage's load, which the OTA charges in each charge transfer from the residue it held before, so that an incomplete settling shows as a memory of the previous code. That fits the settling bench, whose references disagree at the same corners (the residue's magnitude still falls in a long charge transfer, design review third round, K8). The row stays open in signoff/pending until the output common mode's slow rise is traced.

Benches met on the way
----------------------

- With an operating point instead of a start from 0 V, the cmfb_step bench's OTA alone found none of its own at tt and ss_cold, and ngspice went on from its transient fallback (CI run of commit 3c440d7). The bench starts from 0 V again (uic), warms up for sixty cycles and gives no figure unless the output common mode repeats within 0.08 mV a cycle before the step; at ss_cold twenty cycles left it moving by 0.27 mV.
- At ss_hot the held residue still moves by 0.08 to 0.12 mV between conversions of one code after fourteen alternating warm-up conversions, a slow tail of the bias loops now that they integrate only in tracking. Transfer warms up over twenty conversions and repeats after fourteen; settling, gain and input_cm give no figure at ss_hot and stay in signoff/pending, because twenty in each would take the sign-off past its CPU budget.
- Once, on Magic's unmerged netlists, the transfer deck's time step collapsed at reltol 1e-3 at the start of a tracking phase ("trouble with node vcm"), and the bench ran again at 1e-4 as it is written to; the merged netlists have not shown it in either full run.
