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

The OTA and both followers are drawn, and every bench of the stage simulates them extracted (capacitance only); the other blocks are schematics. The estimated wire loads in tusra_stage stand for the routing between blocks, which is not drawn, so they stay. Every transient figure except start-up (which starts from 0 V) starts from a converged operating point and counts only after a warm-up whose held residue repeats within 0.01 % FS. Rows that miss are listed, with their reasons, in `signoff/pending`.

Each figure names its run:

- [a] `.ci/run` on a clean clone of commit ef6f285 (2026-12-21), on a machine shared with the runs [b] and [e]; its stage run ended SIGNOFF FAIL, because the transfer bench at ss_cold and ff_hot and the loop-gain bench at tt did not end within their time-outs of 60 and 30 minutes. Those time-outs are now 100 and 60 minutes; no full run has been made since.
- [b] `signoff sim sweeps/tusra.toml BENCH --corner C`, one run for each bench and corner of `make sweep`, on commits c5bcac2 (settling) and 0d4d9ac (gain, start-up, loop gain; gain at tt on its parent 10cc957, whose gain bench is the same; start-up at tt and ss_hot after their step collapsed at reltol 1e-3 and they ran again at 1e-4).
- [c] `signoff sim signoff/tusra.toml transfer --corner ss_cold` on commit c5bcac2.
- [d] `.ci/run` on a clean clone of commit 82cc78c.
- [e] `make crossings` on commit f0e8158 (design notes, crossings).
- [f] `make psrr` on the schematic circuits of commit f5f2cf6.
- [g] `signoff sim signoff/tusra.toml loopgain --corner tt` on commit ef6f285, 22.8 minutes beside other runs.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Residue error at the code centres | <= 20 mV | 3.8 [a] | | | |
| Largest residue over 95 % of the range | <= 400 mV | 320 [a] | 319 [c] | 317 [a] | 319 [d] |
| Feedback factor ratio | >= 1.8 | 1.86 (0.387 against 0.208) [g] | | | |
| Settling error | <= 0.05 % FS | references 0.043 % FS apart [b] | 0.264 apart [b] | 0.126 apart [b] | 0.062 apart [b] |
| Static gain error, least squares over five inputs a code | <= 0.5 % | 1.37 [b] | 1.35 [b] | 1.97 [b] | 1.02 [b] |
| Input noise at 85 C, estimate | <= 170 uVrms | 157 [a] | 153 [a] | 153 [a] | 161 [a] |
| Supply rejection, ten samples | >= 46 dB | 41.8 to 50.4 [f] | | | |
| Threshold error, 10 samples | <= 50 mV | 28.5 [a] | 43.5 [a] | 27.5 [a] | 35.5 [a] |
| Power | <= 6 mW | 2.45 [a] | | | |
| Phase margin, worst loop | >= 45 deg | 59.9 [a] | not ended in 30 minutes [a]: the held-phase fixture finds no operating point | 63.1 [a] | 59.2 [a] |
| Start-up cycles after a 1 us ramp, from 0 V | <= 64 | 32 [b] | 35 [b] | 43 [b] | 41 [b] |
| Common-mode loop gain (project row) | >= 20 dB | 50.8 [a] | as phase margin | 46.8 [a] | 47.0 [a] |
| Common-mode step error (project row) | <= 5 mV | 0.25 [a] | 0.75 [a] | 0.10 [a] | 0.21 [a] |
| Output common mode at the first counted conversion (project row) | <= 10 mV | 5.3 [a] | 16.9 [c] | 4.3 [a] | 23.6 [d] |
| Follower gain P / N (project rows) | >= 0.9 | 0.933 / 0.893 [a] | 0.931 / 0.911 [a] | 0.926 / 0.891 [a] | 0.928 / 0.868 [a] |
| Follower rejection P / N (project rows) | >= 50 dB | 42.3 / 43.9 [a] | 38.8 / 38.4 [a] | 37.8 / 38.5 [a] | 45.9 / 46.0 [a] |
| Model agreement, logic bench and flow | | not built yet | | | |

The drawn cells' own sign-off runs (`signoff/tusra_ota.toml`, `signoff/tusra_follower_p.toml`, `signoff/tusra_follower_n.toml`) end in SIGNOFF PASS in run [a]: DRC clean, LVS matched, each cell's own loop with at least 45 deg of margin at every corner, extracted, and the planted layout fault (the OTA's input pair drawn out of its common-centroid order) caught by LVS. The stage's planted fault, a slipped decimal point in the ladder, is caught by the ladder's own row (ladder_taps) in the same run.

@@STATUS@@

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
| outp, outn | out | vcm +- 0.2 V |
| d0 ... d5 | out | thermometer code, valid in phi2 |
| phi2e, phi2e_b | out | the next stage's sampling phase |
