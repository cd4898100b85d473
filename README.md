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

RESULTS_TABLE

## Use

Two commands set everything up and run it, from a clone with the kit under `$PDK_ROOT` (ihp-sg13g2):

| Command | What it does |
|---|---|
| `make signoff` | the stage's sign-off: `signoff run signoff/tusra.toml`, every bench at every corner |
| `make test` | the tests of the measurement scripts (tcltest) |

`signoff` is a tool this project needs; it is installed on the design machines and in CI and is not part of this repository. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each with its reason; CI prints that list. While designing, `make sim BENCH=transfer CORNER=tt` runs one bench at one corner.

CI (`.ci/run`) installs Tcl and tcllib where they are missing, runs `make test` and then `make signoff`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE subcircuits; tusra_stage holds the instances |
| benches/ | ngspice decks and Tcl command benches, one for each row of the limits, and block benches |
| scripts/ | measurement and stimulus procedures in Tcl |
| signoff/ | the configuration, the locked limits copied in, and the pending list |
| tests/ | tcltest files; tests/faults holds planted faults |
| doc/ | design review, design notes, CPU budget |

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
