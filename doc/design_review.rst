Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through the plan by hand and reported the faults below, each with a failing case. A second review of the plan added R1 and R2, which are checked against the design as built. Every row names the bench or run that now covers it. Figures quoted here are the reviewers' hand calculations, not simulation results.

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
     - Every node that only holds charge in tracking gets its steady level stated in the deck (boost capacitors, the next stage's capacitors, the CMFB line at the replica level), stage transients use KLU, and a bench whose log shows a transient operating point fails. A deck whose supplies ramp from zero starts at 0 V everywhere. The warm-up check (held residue repeating within 0.01 % FS) is not built yet, and neither is the recorded comparison of both solvers at tt.
     - ``spice::check_log`` in every bench run; ``transfer``, ``settling``, ``gain``, ``psrr`` and ``startup`` at every corner they run.
   * - G9
     - The followers' bias filters (about 1 Mohm and 2 pF) had no bypass at power-up, and the code-6 residue still moved 23 cycles after a 1 us ramp at every corner.
     - medium
     - Two timers in the reference bias loop, started by its supply detector: hold parks both loops until ibias and the mirrors are up, and pup, which lasts longer, bypasses every follower filter (ibias, sink and cascode bias) until ibias has settled to about a millivolt. The remaining drift after pup falls comes from the filter capacitor's gate current (design notes, slow start-up).
     - ``startup`` at every corner, 56 cycles after the ramp. The output common mode is not yet checked there.
