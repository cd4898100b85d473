# Tusra

Tusra is the first stage of a 10-bit pipelined ADC on IHP SG13G2: a fully differential 2.5-bit MDAC with a gain of 4 at 20 MS/s, 1.2 V (1.08 to 1.32 V), -40 to 85 C, sg13_lv devices only. Its residue is

    vres = 4 * vin - (k - 3) * 0.4 V,   k = 0 ... 6 from six comparators

with an input and residue full scale of 0.8 Vpp differential. Four level-shifting followers drive the reference plates of the capacitor array from the OTA's own virtual ground, so C1 leaves the feedback network and the feedback factor rises without changing the signal gain.

```
inp/inn --[bootstrapped switches]--+--> 16 units/side -- vx+/vx- --> OTA (telescopic, SC CMFB) --> outp/outn --> next stage
                                   |        ^  reference plates       |  ^
                                   |        +-- MUX <-- P,N followers <+  +-- C2 flip (bootstrapped)
                                   |              (Cb from vx, Vg in phi1)
                                   |           reference bias loop <-- vrefp, vrefm, vcm
                                   +--> 6 sampled comparators <-- ladder <-- buffers <-- vrefp, vrefm
                                             | d[5:0]
clk --> clock generator --> phi1e, phi1, strobe, phi2, phi2e
```

## Results

The OTA and both followers are drawn, and every bench of the stage simulates them extracted (capacitance only), from netlists in which their parallel fingers are merged; the other blocks are schematics. The estimated wire loads in tusra_stage stand for the routing between blocks, which is not drawn, so they stay. Every row of the limits is judged in CI at every corner it names, except supply rejection, which is too long for CI on transistors. Every transient figure except start-up (which starts from 0 V) starts from a converged operating point and counts only after a warm-up of alternating full-scale codes whose held residue repeats within 0.01 % FS. Rows that miss are listed, with their reasons, in `signoff/pending`.

Each figure names its run:

- [a] `.ci/run` on a clean clone of commit 3c440d7 with an empty HOME (2026-12-22), 8 cores: exit 0, the three cells SIGNOFF PASS and the stage SIGNOFF OPEN, in 1,966 s of wall time and 228 CPU-minutes (doc/cpu_budget.rst).
- [b] `signoff sim signoff/tusra.toml cmfb_step --corner C` at each corner on the tree of commit 6c1f8dd, whose bench starts from 0 V; in [a] the same bench fell back to a transient operating point at tt and ss_cold, so [a]'s figures for it do not count.
- [c] `make psrr` on the schematic circuits of commit f5f2cf6.
- [d] `.ci/run` on a clean clone of commit 5be64f1 with an empty HOME, 8 cores: exit 0, the three cells SIGNOFF PASS and the stage SIGNOFF OPEN, in 2,065 s of wall time and 240 CPU-minutes. Every figure equals [a]'s except the common-mode step, which equals [b]'s within 0.001 mV.
- [e] A held charge transfer outside the project's benches, on the stage with the OTA and both followers extracted and the next-stage load of the ports table: after a full-scale step the clock is held low, and the residue at the end of a normal charge transfer is compared with its settled value later in the same charge transfer. Its verdicts are given in words, since no project bench makes the figures yet.

The two full runs simulate the same benches and took 228 and 240 CPU-minutes, so the whole sign-off sits at its budget of 240 with no margin (doc/cpu_budget.rst).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Residue error at the code centres | <= 20 mV | 4.71 [a] | | | |
| Largest residue over 95 % of the range | <= 400 mV, >= 300 (project row) | 321.1 [a] | 317.4 [a] | 314.4 [a] | 324.1 [a] |
| Feedback factor ratio | >= 1.8 | 2.06 (0.428 against 0.208) [a] | | | |
| Settling error | <= 0.05 % FS | no figure: references 0.072 % FS apart [a] | fails [e] | fails [e] | no figure: references 0.096 % FS apart [a] |
| Static gain error, least squares over three inputs a code (out of reach) | <= 0.5 % | 1.33 [a] | 1.60 [a] | fails [e] | 0.89 [a] |
| Input noise at 85 C, estimate | <= 170 uVrms | 159.1 [a] | 153.5 [a] | 153.5 [a] | 162.4 [a] |
| Supply rejection, ten samples | >= 46 dB | 41.8 to 50.4 [c] | | | |
| Threshold error, 10 samples | <= 50 mV | 28.5 [a] | 43.5 [a] | 27.5 [a] | 36.5 [a] |
| Power | <= 6 mW | 2.47 [a] | | | |
| Phase margin, worst loop | >= 45 deg | 61.0 [a] | 23.4 [a] | 63.9 [a] | 60.0 [a] |
| Start-up cycles after a 1 us ramp, from 0 V | <= 64 | 35 [a] | 37 [a] | 44 [a] | 33 [a] |
| Code memory, 0 V after +FS and after -FS (project row) | <= 0.05 % FS | 0.025 [a] | 0.105 [a] | warm-up not settled [a] | 0.058 [a] |
| Follower gate reset 20 ns into tracking, P / N (project rows) | <= 80 uV | 0.01 / 0.15 [a] | 1.14 / 5.71 [a] | 1.06 / 8.71 [a] | 0.01 / 0.02 [a] |
| Common-mode loop gain (project row) | >= 20 dB | 50.7 [a] | 37.4 [a] | 46.7 [a] | 46.7 [a] |
| Common-mode step error (project row) | <= 5 mV | 0.33 [b] | 0.81 [b] | 0.03 [b] | 0.28 [b] |
| Output common mode at the first counted conversion (project row) | <= 10 mV | 0.33 [a] | 24.0 [a] | 0.24 [a] | 17.6 [a] |
| Follower gain P / N (project rows) | >= 0.9 | 0.959 / 0.910 [a] | 0.954 / 0.927 [a] | 0.949 / 0.906 [a] | 0.957 / 0.886 [a] |
| Follower rejection P / N (project rows) | >= 50 dB | 42.6 / 51.9 [a] | 39.3 / 48.5 [a] | 38.3 / 43.5 [a] | 47.1 / 53.6 [a] |
| Ladder taps against their thresholds (project row) | <= 10 mV | 0.46 [a] | 0.54 [a] | 1.05 [a] | 0.47 [a] |
| Model agreement, logic bench and flow | | not built yet | | | |

The drawn cells' own sign-off runs (`signoff/tusra_ota.toml`, `signoff/tusra_follower_p.toml`, `signoff/tusra_follower_n.toml`) end in SIGNOFF PASS in run [a]: DRC clean, LVS matched, each cell's own loop with at least 45 deg of margin at every corner, extracted, and the planted layout fault (the OTA's input pair drawn out of its common-centroid order) caught by LVS. The stage's planted fault, a slipped decimal point in the ladder, is caught by the ladder's own row (ladder_taps) in the same run.

The battery memory that the settling bench used to read as a drift is gone from the followers: each gate is within 9 uV of its level 20 ns into tracking. At ss_cold and ss_hot the virtual grounds' common mode is still recovering when charge transfer ends [e]; at tt and ff_hot the settling bench's references, taken from separate conversions, disagree and it prints no figure. What is left of the code memory points the same way, to a slow settling into the next stage's load (design notes, code memory after the gate-switch fix). At ss_hot the bias loops, which now integrate only while their replicas track, leave a slow tail that fourteen warm-up conversions do not cover, so the settling, static gain and input common-mode benches print no figure there. At ss_cold the held-phase fixture's operating point is fragile and its worst margin reads 23.4 deg. The output common mode sits up to 24 mV off vcm in the stage at ss_cold and ff_hot. The design notes give what is known of each cause.

## Use

Two commands set everything up and run it, from a clone with the kit under `$PDK_ROOT` (ihp-sg13g2):

| Command | What it does |
|---|---|
| `make signoff` | draws the core (`make layout`: the GDS, Magic's extraction and the merged netlists), then signs off the three drawn cells (`signoff/tusra_ota.toml`, `signoff/tusra_follower_p.toml`, `signoff/tusra_follower_n.toml`: DRC, LVS, extraction, each cell's loop and, for the OTA, a planted layout fault) and the stage (`signoff/tusra.toml`: every row of the limits at every corner it names, and the planted ladder fault) |
| `make test` | the tests of the measurement scripts (tcltest) |

`signoff` is a tool this project needs; it is installed on the design machines and in CI and is not part of this repository, and so are Magic and netgen, which it runs for LVS and extraction. The drawing script needs KLayout's Python module (`$PYTHON_EXE`, or `python3` with the `klayout` package). Each of the four sign-off runs ends with its own verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason; CI prints that list. While designing, `make sim BENCH=transfer CORNER=tt` runs one bench at one corner.

CI (`.ci/run`) installs Tcl and tcllib, and KLayout's Python module, where they are missing, runs `make test` and then `make signoff`, and prints the pending list and its wall time. Two sets of runs are too long for it and are make targets whose results are recorded here and in `signoff/pending`, failures too:

| Command | What it runs | Cost |
|---|---|---|
| `make psrr` | supply rejection, ten samples at tt on Magic's own extraction of the drawn cells (`sweeps/tusra.toml`) | about six CPU-hours |
| `make crossings` | each block's shortest bench once at the crossings beyond the four corners (`sweeps/crossings.toml`) | about an hour on one core |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits; tusra_stage holds the instances |
| layout/ | draw_core.py, which draws the OTA and both followers from the kit's PCells (the GDS is built, never committed) |
| benches/ | ngspice decks and Tcl command benches, one for each row of the limits, and block benches |
| scripts/ | measurement and stimulus procedures in Tcl, and the merge of the extracted fingers |
| signoff/ | the configuration, the locked limits copied in, and the pending list |
| sweeps/ | the configurations of the runs outside CI: supply rejection and the crossings |
| tests/ | tcltest files; tests/faults holds planted faults |
| doc/ | design review, design notes, CPU budget, pictures of the drawn cells |

## Ports of tusra_stage

| Port | Direction | Level |
|---|---|---|
| vdda, vssa | supply | 1.2 V analog: OTA, followers, bias loop, ladder |
| vddd, vssd | supply | 1.2 V digital: clocks, comparators, switch drivers, bootstraps |
| inp, inn | in | vcm +- 0.2 V |
| clk | in | 20 MHz, 0 / vddd |
| vcm | in | 0.56 V |
| vrefp, vrefm | in | 0.96 V, 0.16 V, gate loads only |
| ibias | in | 20 uA sunk |
| outp, outn | out | vcm +- 0.2 V into the next stage's load that every figure assumes: 8 units a side behind a switch opened by phi2e, plus 60 fF a side |
| d0 ... d5 | out | thermometer code, valid in phi2 |
| phi2e, phi2e_b | out | the next stage's sampling phase |

A full-size next stage, 16 units and six comparator sampling capacitors a side, reset between samples, is a heavier load: with it the stage fails the settling row at every corner [e].
