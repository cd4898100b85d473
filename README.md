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

The OTA and both followers are drawn, and every bench of the stage simulates them extracted (capacitance only); the other blocks are schematics. The estimated wire loads in tusra_stage stand for the routing between blocks, which is not drawn, so they stay. The figures below come from one full sign-off run, `.ci/run` on a clean clone of commit 82cc78c on 2026-12-21 (its stage run had not finished when this was written, so its verdict is not recorded here; the figures are from the benches that had finished). Supply rejection was not rerun on these circuits; its last figures (`make psrr` on commit f5f2cf6, schematic, before the error amplifier and the drawn cells) are kept in signoff/pending. Every transient figure except start-up (which starts from 0 V) starts from a converged operating point and counts only after a warm-up whose held residue repeats within 0.01 % FS. Rows that miss are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Residue error at the code centres | <= 20 mV | 3.8 | | | |
| Largest residue over 95 % of the range | <= 400 mV | 320 | no operating point | 317 | 319 |
| Feedback factor ratio (0.387 against 0.208) | >= 1.8 | 1.86 | | | |
| Settling error | <= 0.05 % FS | references 0.041 % FS apart | no operating point | 0.127 apart | 0.062 apart |
| Static gain error | <= 0.5 % | 1.66 | no operating point | 2.81 | 1.22 |
| Input noise at 85 C, estimate | <= 170 uVrms | 157 | 153 | 153 | 161 |
| Threshold error, 10 samples | <= 50 mV | 29 | 43 | 27 | 37 |
| Power | <= 6 mW | 2.45 | | | |
| Phase margin, worst loop | >= 45 deg | 59.9 | see table note | 63.1 | 59.2 |
| Common-mode loop gain (project row) | >= 20 dB | 50.8 | see table note | 46.8 | 47.0 |
| Output common mode at the first counted conversion (project row) | <= 10 mV | 5.3 | no operating point | 4.3 | 23.6 |
| Start-up cycles after a 1 us ramp, from 0 V | <= 64 | time step too small | 35 | time step too small | 41 |
| Model agreement, logic bench and flow | | not built yet | | | |

The drawn cells' own sign-off runs (`signoff/tusra_ota.toml`, `signoff/tusra_follower_p.toml`, `signoff/tusra_follower_n.toml`) end in SIGNOFF PASS in the same CI run: DRC clean, LVS matched, and each cell's own loop has at least 45 deg of margin at every corner, extracted.

With the drawn cells the stage is not yet where its schematic was. At ss_cold the whole stage finds no operating point again, which voids every stage transient there. Extraction lowers the feedback factor from 0.50 to 0.39 at tt and the followers' gain by about 3 %, the settling bench's two references disagree at every corner, and start-up stops on a time step at tt and ss_hot. Noise now meets its limit at every corner (153 to 161 uVrms at 85 C), and the common-mode loop has 47 to 51 dB where it had -3 dB. The design notes give the cause of each miss where it is known. That run was made on commit 82cc78c; the pending list was then brought up to date with the failures seen in it, and no full run was made on the commit that did so.

## Use

Two commands set everything up and run it, from a clone with the kit under `$PDK_ROOT` (ihp-sg13g2):

| Command | What it does |
|---|---|
| `make signoff` | draws the core (`make layout`), then signs off the three drawn cells (`signoff/tusra_ota.toml`, `signoff/tusra_follower_p.toml`, `signoff/tusra_follower_n.toml`: DRC, LVS, extraction, each cell's loop and, for the OTA, a planted layout fault) and the stage (`signoff/tusra.toml`, CI's benches at every corner) |
| `make test` | the tests of the measurement scripts (tcltest) |

`signoff` is a tool this project needs; it is installed on the design machines and in CI and is not part of this repository, and so are Magic and netgen, which it runs for LVS and extraction. The drawing script needs KLayout's Python module (`$PYTHON_EXE`, or `python3` with the `klayout` package). Each of the four sign-off runs ends with its own verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason; CI prints that list. While designing, `make sim BENCH=transfer CORNER=tt` runs one bench at one corner.

CI (`.ci/run`) installs Tcl and tcllib, and KLayout's Python module, where they are missing, runs `make test` and then `make signoff`, and prints the pending list and its wall time. Three sets of runs are too long for it and are make targets whose results are recorded here and in `signoff/pending`, failures too:

| Command | What it runs | Cost |
|---|---|---|
| `make sweep` | the full sign-off, `sweeps/tusra.toml`: CI's benches, and settling, static gain, start-up, their input common-mode variants and supply rejection at every corner | each stage transient takes 15 to 60 CPU-minutes with the drawn cells extracted, and supply rejection about six CPU-hours |
| `make psrr` | supply rejection alone, ten samples at tt | about six CPU-hours |
| `make crossings` | each block's shortest bench once at the crossings beyond the four corners (`sweeps/crossings.toml`) | about an hour on one core |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits; tusra_stage holds the instances |
| layout/ | draw_core.py, which draws the OTA and both followers from the kit's PCells (the GDS is built, never committed) |
| benches/ | ngspice decks and Tcl command benches, one for each row of the limits, and block benches |
| scripts/ | measurement and stimulus procedures in Tcl |
| signoff/ | the configuration, the locked limits copied in, and the pending list |
| sweeps/ | the configurations of the runs outside CI: the full sign-off and the crossings |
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
| outp, outn | out | vcm +- 0.2 V |
| d0 ... d5 | out | thermometer code, valid in phi2 |
| phi2e, phi2e_b | out | the next stage's sampling phase |
