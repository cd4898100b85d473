Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with a failing case. A second review of the plan added R1 and R2, which are checked against the design as built. The second round on the first transistor stage (G1 to G10) and the review of its repairs (H1 to H5) follow, and L1 was found by the drawn cells' own benches. The third round (K1 to K11) reviewed the drawn stage; the rows here are those it found blocking (K1, K2, K6, K7) and K8, which is not fixed; K3 to K5 and K9 to K11 stay open for a later round. Every fixed row names the bench or run that now covers it. Figures quoted here are the reviewers' hand calculations, not simulation results.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With plain source followers whose own Vgs sets the 0.4 V shift, the PMOS follower falls below threshold at ss_cold (thresholds add up to about 0.75 V), its current drops about 40 times and C1 is no longer bootstrapped.
     - high
     - Flipped voltage followers at a fixed current from ibias. A 1 pF battery capacitor from vx to the input gate is charged in phi1 to a loop voltage Vg, so the shift no longer depends on the thresholds.
     - ``follower`` bench (current, gm, shift, Vg, gain) at all four corners; ``transfer`` and ``settling`` at ss_cold and ff_hot.
   * - F2
     - A ladder fed from the reference pins draws 125 uA through their 100 ohm sources, so S drops to 0.775 V and the code-6 residue is 37.5 mV off.
     - high
     - The reference pins carry gate current only. Two on-chip buffers copy vrefp and vrefm into the ladder.
     - ``transfer`` (residue_error_mv) at tt; the reference pin currents are part of ``transfer``'s power figure.
   * - F3
     - Ladder taps centred away from the input common mode compress the outer thresholds of a StrongARM with a reference pair by 25 to 40 mV.
     - high
     - One vcm serves input, top plates, output and the ladder centre; the comparators subtract their thresholds in the charge domain on their own sampling capacitors.
     - ``thresholds`` at every corner with mismatch; the ``subadc`` bench without mismatch for the systematic part.
   * - F4
     - The next stage sampled on the edge that released the MUX and C2, so MUX channel charge reached the held residue.
     - high
     - phi2e ends the next stage's sample 0.5 ns before phi2 falls. Every residue is read as held on the next stage's capacitors.
     - ``settling``, ``transfer`` and ``gain`` read the held residue at every corner.
   * - F5
     - Plain followers pass 0.2 to 0.8 mVpp of shift ripple from a 10 mVpp vdda tone, giving 30 to 45 dB of rejection at code 6.
     - high
     - Flipped followers with their shunt devices near the rail, well-tied PMOS input devices, bias currents referenced so that vdda ripple leaves them unchanged.
     - ``psrr`` with ten mismatch samples, codes 0 and 6; the ``follower`` bench prints each shift's rejection.
   * - F6
     - Comparators latching on the MDAC's sampling edge draw signal-dependent charge from the input while it is being sampled.
     - medium
     - Comparators sample on their own capacitors at phi1e and decide after phi1 falls; phi2 follows at about 2.4 ns.
     - ``transfer`` and ``gain`` at every corner.
   * - F7
     - A one-pole settling budget ignores the follower pole; at 60 degrees of phase margin 0.05 % takes 10.45 time constants.
     - medium
     - The charge-transfer loop is designed for 65 degrees at every corner and code with the follower pole included.
     - ``stability`` and ``settling`` at every corner.
   * - F8
     - During a 1 us supply ramp the P replica cannot reach vrefp, its amplifier winds up and takes about 1.4 us to recover; a start-up bench at code 3 cannot see S.
     - medium
     - The loop outputs are clamped from ibias while vdda is low; the start-up bench uses a code-6 input.
     - ``startup`` at every corner.
   * - F9
     - Resolving each code edge to 2 mV over a plain sweep takes about 380 conversions and breaks the CI budget.
     - medium
     - A first pass measures the code centres, a second bisects all six edges at once.
     - CI wall time in the README; the cost of a clock cycle in doc/cpu_budget.rst.
   * - F10
     - A0 of 55 dB at a feedback factor of 0.5 gives 0.36 % gain error, leaving no margin with the MIM mismatch.
     - low
     - A0 of at least 60 dB at every corner.
     - ``gain`` at every corner; ``ota_ac`` prints A0.
   * - R1
     - A plain PMOS flipped follower's input device has its drain at vdda minus the shunt device's Vsg; at ff_hot and 1.32 V that leaves it about 10 mV, the output follows vdda and bootstrapping of the P units is lost, while rejection and feedback factor are judged at tt only.
     - high
     - The P follower is folded: a cascode sets its input device's drain independently of vdda.
     - ``follower`` bench at every corner, gain and vdda rejection at 1.32 V included: project rows follower_p_gain, follower_n_gain, follower_p_rejection and follower_n_rejection.
   * - R2
     - The allowed 20 mV input common-mode error moves vx by 80 mV (0.48 to 0.64 V), beyond the OTA tail's and the followers' headroom, while every bench holds the input at vcm.
     - medium
     - OTA and followers are sized for vx from 0.48 to 0.64 V.
     - ``settling`` and ``gain`` at ss_cold with the input common mode 20 mV above and below vcm: project rows settling_input_cm_high, settling_input_cm_low, gain_input_cm_high and gain_input_cm_low. The OTA bench covers vx from 0.48 to 0.64 V at ss_cold and ff_hot.
   * - G1
     - The whole stage had no DC operating point (at tt ngspice went on from a transient one, whose end state depends on the solver; at ss_cold it stopped), so every transient figure started from an arbitrary state.
     - high
     - Every node that only holds charge in tracking gets its steady level stated in the deck (boost capacitors at their input or vtop plus vddd, the next stage's capacitors, the CMFB's sensing line at vcm), the followers' bias-loop gates start from their level on the replicas alone (K7), stage transients use KLU, and a bench whose log shows a transient operating point fails. A deck whose supplies ramp from zero starts at 0 V everywhere. Every transient bench warms up on alternating full-scale residues (twelve conversions, fourteen in transfer, six more after a change of the input common mode) and fails unless the held residue repeats within 0.01 % FS against the conversion of the same code before it counts.
     - ``spice::check_log`` and ``warmup_cycles`` in ``transfer``, ``settling``, ``gain``, ``psrr`` and ``startup`` at every corner they run; ``make solvers`` (KLU against the default solver at tt, 0.0015 mV apart on the circuits of commit 5609660).
   * - G2
     - The switched-capacitor CMFB drove about 2.4 pF of load gates from about 130 fF of sensing; held in charge transfer its loop gain peaked at -3 dB, and the output common mode took tens of cycles to settle.
     - high
     - Sensing capacitors refreshed to the output common mode drive a small error amplifier, which drives a controlled part of the load through a 1 : 3 mirror; the fixed part carries 75 uA a side, less than half the tail (H2).
     - ``stability`` prints the common-mode loop's gain (row cm_loop_gain, at least 20 dB) and margin at every corner; ``cmfb_step`` (row cm_step, a 50 mV step within 5 mV by phi2e); ``transfer`` prints the output common mode at the first counted conversion (row cm_first_conversion, within 10 mV).
   * - G3
     - About 250 fF of vx's 310 fF was the input pair's Cgd times the cascode's gain, and A0 x beta was 40 to 115.
     - high
     - Cross-coupled MOS capacitors neutralise the input pair's Cgd; the stack's bias was tried for the ends of the residue and kept for the centre (design notes, third attempt). The followers' gain of 0.95 was reached by the P follower only; one N follower attempt is recorded and not adopted.
     - ``ota`` prints A0 at vcm and at vcm +- 0.2 V per side; ``loopgain`` prints beta and A0 x beta (stretch row loop_gain_target, 250); ``gain`` at every corner. The recorded gain run near the code edges is not made yet.
   * - G4
     - vx's common mode was set by charge around vcm while the input device's Vgs runs from 0.37 V (ss_cold) to 0.19 V (ff_hot), so the OTA's tail sat far from its 0.1 to 0.15 V.
     - high
     - tusra_vtop, a replica of the input device at its current density, gives vtop; the top plates sample it, the replica followers hang from it, and the top-plate bootstrap is fed from a second copy (H1). Moving the follower targets with the input common mode (H3) was built and not adopted, because it slowed the bias loops past the benches' warm-up (design notes).
     - ``gain`` and ``transfer`` print vx's common mode, the OTA's tail, vtop and the four follower outputs at every corner; the input common-mode rows run at every corner.
   * - G5
     - A clock cycle cost 39 to 55 CPU-s and psrr could not run in CI.
     - high
     - KLU once the operating point converges, reltol 1e-3 and 1 ns steps where the figure allows it, gain on 100 ns cycles. A cycle costs 10 to 15 CPU-s at reltol 1e-3 and 27 to 31 CPU-s at 1e-4 at tt; the comparator and clock generator were not made leaner.
     - doc/cpu_budget.rst; K1 brings every row but psrr back into CI.
   * - G6
     - The settling reference (a 525 ns charge transfer) moved by about 0.8 mV over its long phase, so it was not the stage's own settled value.
     - medium
     - References at two and four times the charge-transfer time, which must agree within 0.005 % FS, or the bench fails.
     - ``settling`` prints ``reference_difference_pct`` for each of its three blocks at every corner. The drift that the drawn cells showed (0.043 to 0.264 % FS, commit c5bcac2) was the battery memory of K2.
   * - G7
     - The gain bench's slopes came from two inputs 20 mV apart.
     - medium
     - A least-squares slope over inputs spanning +-40 mV around each code centre, after the warm-up (``measure::gain_error_pct``, tests gain-6 to gain-11); three inputs a code since K1.
     - ``gain`` at every corner; the comparison with 1/(A0 x beta) is in the design notes (feedback factor of the drawn cells).
   * - G8
     - The P follower's vdda rejection rested on a tuned resistor.
     - medium
     - One attempt without the cancellation (design notes) gave 39 to 50 dB and was not adopted; the row stays open.
     - ``follower`` at every corner (the record's drift now taken out).
   * - G9
     - The followers' bias filters (about 1 Mohm and 2 pF) had no bypass at power-up, and the code-6 residue still moved 23 cycles after a 1 us ramp at every corner.
     - medium
     - Two timers in the reference bias loop, started by its supply detector: hold parks both loops until ibias and the mirrors are up, and pup, which lasts longer, bypasses every follower filter (ibias, sink and cascode bias) until ibias has settled to about a millivolt. The remaining drift after pup falls comes from the filter capacitor's gate current (design notes, slow start-up).
     - ``startup`` at every corner, 56 cycles after the ramp. The output common mode is not yet checked there.
   * - G10
     - The noise estimate of 190 uVrms at tt rested on beta of 0.39.
     - low
     - beta is now 0.50 at tt on the schematic; the noise bench is rerun in the full sign-off.
     - ``noise`` at every corner.
   * - H1
     - A 1 : 3 divider before the top plates would have put vx at 0.499 V against 0.315 V at ff_hot, because the shifts are referred to vtop.
     - high
     - The top plates sample vtop directly; the replica followers hang from the same node.
     - G4's runs.
   * - H2
     - A split load without an error amplifier lowers the CMFB's loop gain.
     - high
     - The error amplifier of G2.
     - G2's rows.
   * - H3
     - 20 mV of input common mode moves vx by 55 to 80 mV.
     - high
     - Built (follower targets moved by 4/3 of the input common mode's error) and not adopted; open in signoff/pending.
     - the four input common-mode rows at every corner.
   * - H4
     - The NMOS stack left its cascode 5 to 85 mV at the low end of the output.
     - medium
     - Tried and measured (design notes, third attempt); the bias stays set for the centre, because at ss_hot the PMOS side sets the ends.
     - ``ota`` with the outputs at vcm +- 0.2 V per side at every corner.
   * - H5
     - The CI time estimate for psrr on transistors.
     - medium
     - psrr stays a make target outside CI; the model record is not built yet.
     - doc/cpu_budget.rst; the README gives the CI wall time.
   * - L1
     - The drawn P follower's own loop, opened at its shunt device's gate, had 12 to 31 deg of margin; no stage bench opens that loop.
     - high
     - A stronger damping zero on the shunt node (design notes).
     - ``follower_p_loop`` in signoff/tusra_follower_p.toml at every corner, extracted.
   * - K1
     - CI judged none of settling, static gain, supply rejection or start-up, because with every row in CI the settings of the time cost about 1,475 CPU-minutes. Waste: follower and cmfb_step ran without a largest step (50 and 20 ps), each loop-gain code solved the held loop three times, transfer repeated fourteen warm-up conversions in five transients, the ladder fault reran forty threshold runs, gear at reltol 1e-4 where trap costs a quarter less, and Magic's every finger a device.
     - high
     - Every row's bench in signoff/tusra.toml at every corner its rows name. The drawn cells are simulated from merged extracted netlists (``scripts/merge_fingers.tcl``: parallel fingers as m copies, every capacitance and junction area kept), which cut a stage conversion by 43 to 49 %. Stage decks at reltol 1e-4 run trap with 1 ns steps; transfer bisects its six edges in the same transient as its code centres (pauses that set each next input); loop gain solves the held loop twice a code and runs at tt, where its rows are judged; follower and cmfb_step have a 1 ns largest step; gain runs three inputs a code on 75 ns cycles; the ladder fault is caught by a ladder bench of its own (row ladder_taps). psrr stays outside CI (make psrr) until its model record exists.
     - doc/cpu_budget.rst: the full ``.ci/run`` took 228 CPU-minutes and 33 minutes on 8 cores on commit 3c440d7, and 240 CPU-minutes and 34 minutes on commit 5be64f1 with the same benches, so there is no margin left; signoff/pending holds no row but supply_rejection for its cost.
   * - K2
     - The followers' gate switches (0.5/0.13 um transmission gates) reset the batteries with a time constant of about 150 ns at ss_cold against 25 ns of tracking, so a code-centre residue depended on the code before it by about 2 mV at tt and 2 to 4 mV at ss_cold.
     - high
     - One device a cell: a 2/0.13 um NMOS in the P follower and an 8/0.13 um PMOS with its n-well on vg in the N follower, drawn beside the battery capacitor (design notes, battery memory). The bias loops steer their output currents to buffered park nodes while the replicas are not tracking, so vgp and vgn hold through charge transfer. Every warm-up alternates the full-scale codes, and settling compares fast and reference conversions that each follow a conversion of the other code.
     - ``follower`` (rows follower_p_reset and follower_n_reset, each gate within 80 uV of its level 20 ns into tracking); ``settling`` (row code_memory: a 0 V input after +FS and after -FS, within 0.05 % FS) at every corner; ``measure::warmup_cycles`` with a stride of two (tests warmup-5, warmup-6). In the full run of commit 3c440d7 the gates reset to at most 8.7 uV, and the code memory is 0.025 % FS at tt and 0.105 and 0.058 % FS at ss_cold and ff_hot, open with three attempts (design notes, code memory after the gate-switch fix).
   * - K6
     - A clipped or compressed residue passed function_corners, a lone maximum; stability skipped a differential loop whose gain never reached 0 dB.
     - medium
     - A project row with a minimum on the same figure, and ``measure::loop_margins``, which fails such a loop.
     - ``transfer`` at every corner (row residue_floor, at least 300 mV; 314 to 324 mV in the full run of commit 3c440d7); tests loops-1 to loops-5.
   * - K7
     - The P bias loop's second stable state at ss_cold was hidden by the start-up clamp and the decks' .nodeset, and the held-phase fixture found no operating point there.
     - medium
     - Measured, the loop has one stable state at every corner and the P amplifier stays in its input range; Newton's search failed, not the circuit (design notes). The stage decks sweep each bias loop opened at its gate, fail unless the amplifier's output current crosses zero exactly once and from charging to discharging, and start the gates at that level; no deck carries a .nodeset. The held-phase fixture finds the same levels by DC sweeps in phase 1 and holds the gates there at DC only.
     - ``stage::bias_levels`` in every stage transient at every corner (tests of ``stage::crossing``); ``stability`` and row cm_loop_gain print at ss_cold (23.4 deg and 37.4 dB in the full run of commit 3c440d7). The 23.4 deg comes from a phase-2 operating point of the fixture that changes from code to code there, and the stability row stays open.
   * - K8
     - At ss_cold and ss_hot the virtual grounds' common mode is still recovering when charge transfer ends, and the residue, following it, misses the settling row.
     - medium
     - Not fixed yet.
     - No bench yet; run [e] of the README.
