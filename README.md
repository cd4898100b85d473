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

Every figure below comes from the schematic (no block is drawn yet). All but supply rejection were made by one full sign-off run, `.ci/run` on a clean clone of commit f5f2cf6 on 2026-12-21, which ended in SIGNOFF OPEN after 2261 s on 8 cores. Supply rejection comes from `make psrr` on the same circuits the same day. Every transient figure except start-up starts from a converged operating point, but after a single warm-up conversion, which does not yet leave the output common mode settled (see the design notes). Rows that miss are listed, with their reasons, in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Residue error at the code centres | <= 20 mV | 1.7 | | | |
| Largest residue over 95 % of the range | <= 400 mV | 318 | 319 | 319 | 311 |
| Feedback factor ratio (0.388 against 0.189) | >= 1.8 | 2.05 | | | |
| Settling error | <= 0.05 % FS | 0.079 | 0.404 | 0.175 | 0.126 |
| Static gain error | <= 0.5 % | 1.84 | 1.55 | 2.25 | 1.74 |
| Input noise at 85 C, estimate | <= 170 uVrms | 190 | 171 | 171 | 200 |
| Supply rejection, 10 samples (`make psrr`) | >= 46 dB | 41.8 to 50.4 | | | |
| Threshold error, 10 samples | <= 50 mV | 29 | 43 | 27 | 37 |
| Power | <= 6 mW | 2.28 | | | |
| Phase margin, worst loop | >= 45 deg | 75.5 | 74.1 | 75.1 | 76.8 |
| Start-up cycles after a 1 us ramp, from 0 V | <= 64 | 37 | 34 | 43 | 30 |
| Model agreement, logic bench and flow | | not built yet | | | |

The stage now converts at every corner. The residue sits within 1.7 mV of its ideal value at every code centre at tt, the largest residue over the range stays near 0.32 V at all four corners, and the feedback factor is twice the conventional one. It is not yet a stage of the specification. The telescopic OTA reaches only 42 to 51 dB, which sets the gain error of 1.5 to 2.3 %. Settling, noise and supply rejection miss. After a 1 us supply ramp the stage settles within 30 to 43 cycles: a power-up sequence in the reference bias loop parks its two loops until the followers are biased and bypasses the followers' bias filters until ibias has settled. The design notes in doc/design_notes.rst give the cause of each miss.

## Use

Two commands set everything up and run it, from a clone with the kit under `$PDK_ROOT` (ihp-sg13g2):

| Command | What it does |
|---|---|
| `make signoff` | draws the core (`make layout`), then signs off the three drawn cells (`signoff/tusra_ota.toml`, `signoff/tusra_follower_p.toml`, `signoff/tusra_follower_n.toml`: DRC, LVS, extraction and each cell's loop) and the stage (`signoff/tusra.toml`, every bench at every corner) |
| `make test` | the tests of the measurement scripts (tcltest) |

`signoff` is a tool this project needs; it is installed on the design machines and in CI and is not part of this repository, and so are Magic and netgen, which it runs for LVS and extraction. The drawing script needs KLayout's Python module (`$PYTHON_EXE`, or `python3` with the `klayout` package). Each of the four sign-off runs ends with its own verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason; CI prints that list. While designing, `make sim BENCH=transfer CORNER=tt` runs one bench at one corner.

CI (`.ci/run`) installs Tcl and tcllib, and KLayout's Python module, where they are missing, runs `make test` and then `make signoff`, and prints the pending list and its wall time. The supply-rejection bench is not part of CI: its ten samples of 65 conversions cost about six CPU-hours at the tolerance its figure needs, so it lives in `sweeps/tusra.toml` and `make psrr` runs it. Its last run, on the circuits of commit f5f2cf6, took 68 minutes with eight samples at a time (34 CPU-minutes a sample), and its figures are in the table above.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits; tusra_stage holds the instances |
| layout/ | draw_core.py, which draws the OTA and both followers from the kit's PCells (the GDS is built, never committed) |
| benches/ | ngspice decks and Tcl command benches, one for each row of the limits, and block benches |
| scripts/ | measurement and stimulus procedures in Tcl |
| signoff/ | the configuration, the locked limits copied in, and the pending list |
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
