# Budlin

Budlin is a linearized double-balanced downconversion mixer macro for the first IF of a superheterodyne receiver on SKY130. It converts 1.010 GHz to a 10 MHz IF against a 1.000 GHz LO at 0 dBm. The main transconductors run in strong inversion, where their g3 is negative, and a weak-inversion auxiliary pair in parallel supplies a positive g3 that cancels it (derivative superposition). The auxiliary bias comes from a replica loop with a 3-bit static trim.

```
RFP,RFN --rfin--+-- gm   (main pair, strong inversion) --+
                +-- aux  (auxiliary pair, weak inversion) -+-- SP,SN -- quad -- OP,ON -- load -- ifbuf -- IFP,IFN
                                          bleed (PMOS) ----+             |
LOP,LON -- limiter (two CML stages, LO high tracks the load drop) -- QP,QN
IREF, PD, DSEN, TRIM[2:0] -- bias, dsbias -- VBGM VBAUX VBP VBNLO VBNIF (dsbias senses SP,SN)
```

## Results

The table below is `spec/table.md` of the CI run of 2026-12-23 on a clean clone of commit f73377f, which ended SIGNOFF OPEN. Every figure comes from the schematic netlists with estimated wire loads, since no block is drawn yet. Rows whose text says "extracted core" are held to the schematic until the core is drawn. The noise penalty is a .noise estimate with the switching quad frozen. The gain rows are taken with DSEN high at code 4, and the ds rows at the code that the trim search chose for each process corner (1 at tt, 5 at ss_cold, 5 at ff_hot).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of the whole mixer at the typical corner | at least 8 | 10.421 | dB | tt | 10.421 | 10.421 | met on the schematic |
| Voltage conversion gain, differential IF into the load over differential RF at the pins, extracted core | at least 8 | 8.5514 | dB | ff_hot | 8.5514 | 11.687 | met on the schematic |
| IIP3, two tones at 1.010 and 1.015 GHz, -20 dBm available each, auxiliary pair on and trimmed, extracted core | at least 0 | 5.3293 | dBm | tt | 5.3293 | 5.3293 | met on the schematic |
| IIP3 improvement, auxiliary pair on against off, trim code chosen at 27 C and 1.8 V for the process corner | at least 6 | 0.7434 | dB | ff_hot | 0.7434 | 1.9759 | missed on the schematic |
| IIP3 improvement at the typical corner, stretch | at least 10 | 1.2425 | dB | tt | 1.2425 | 1.2425 | missed on the schematic (stretch) |
| LO power delivered to the IF load relative to the available LO power, worst mismatch sample at typical | at most -40 | -60.871 | dB | tt sample 8 | -94.124 | -60.871 | met on the schematic |
| Wake-up from power-down until supply current is within 2 % and the IF tone within 1 dB of final | at most 2 | 0.45 | us | tt | 0.35 | 0.45 | met on the schematic |
| Supply current in power-down | at most 2 | 0.32712 | uA | ff_hot | 0.0017238 | 0.32712 | met on the schematic |
| Supply power while converting | at most 22 | 19.076 | mW | tt | 19.076 | 19.076 | met on the schematic |
| Phase margin of the auxiliary bias replica loop, worst trim code | at least 45 | 81.362 | deg | ff_hot | 81.362 | 88.031 | met on the schematic |
| Verilog-A model conversion gain against the transistors, magnitude of the difference | at most 0.5 |  | dB |  |  |  | not measured |
| Noise figure penalty of the auxiliary pair, .noise estimate with the switching quad frozen, stretch | at most 1 | -0.43028 | dB | ss_cold | -0.51642 | -0.43028 | met on the schematic (stretch) |
| IIP3 with the 0.5 dB half-step agreement taken off the margin | at least 0.5 | 5.3293 | dBm | tt | 5.3293 | 5.3293 | met on the schematic |
| IIP3 improvement with the 0.5 dB half-step agreement taken off the margin | at least 6.5 | 0.7434 | dB | ff_hot | 0.7434 | 1.9759 | missed on the schematic |
| Return to normal conversion from VBAUX at 1.4 V and SP/SN at VSS; the post refuses a final state unlike a run from the operating point | at most 4 | 2.15 | us | ss_cold | 1.25 | 2.15 | met on the schematic |

The IIP3 improvement misses its 6 dB at every corner. The back end (quad, loads, follower and limiter) alone reads 1.89 dBm IIP3 at tt on the `backend` bench, so it sets the mixer's IIP3 whether the aux pair is on or not. `doc/failures.rst` has the cause and three attempts, and `signoff/pending` lists this row with everything not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, -40 to 85 C |
| RFP, RFN | in | RF, 50 ohm termination to VSS on each pin, gates AC-coupled inside |
| LOP, LON | in | LO, 0 dBm available, 50 ohm termination to VSS on each pin |
| IFP, IFN | out | IF, drives 10 kohm in parallel with 1 pF across the pins |
| IREF | in | 50 uA reference sunk by the macro, opened by a series switch in power-down |
| PD | in | power-down, active high |
| DSEN | in | auxiliary pair enable, active high |
| TRIM[2:0] | in | static trim of the auxiliary bias, binary |

Supply current is the current into VDD plus the current into IREF.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the ten leaf cells, with the reason for each size beside the device |
| `spice/budlin_core.spice`, `spice/budlin.spice` | the core and the macro, hand-written, with estimated wire loads |
| `benches/` | ngspice decks, the trim search and two-tone bench (`ds.tcl`) |
| `meas/` | tone, fit and settling measurements (numpy) and the benches' post-processing |
| `signoff/` | the sign-off configuration, the copies of the locked limits and corners, and `pending` |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the design failures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the specification on the benches in `signoff/budlin.toml` at the corners of `signoff/corners.toml`. Only SIGNOFF PASS, the last line of a run, is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is printed at the end of every check.

The tools come with the machine: ngspice 45, xschem, the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Tcl with tcllib, and Python 3 with numpy and pytest. `.ci/run` installs the apt and pip packages and stops with a message when one of the other tools is missing.

## Commands

The main job at the typical corner, conversion and the trim search with its two-tone runs:

    make typical

The tests, the command that `.ci/run` calls. It netlists the schematics, runs the measurement tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`:

    make check

Design runs that are not part of the check:

| Target | Runs |
|---|---|
| `make margin` | headroom margins at the two-tone peak, tt, ss_cold and ff_hot |
| `make gsweep` | g1 and g3 of the main pair, the aux pair and the composite, three corners |
| `make ds-fine` | the ds bench at every corner, again at half the step, and the agreement of IIP3 and its improvement |

The other design benches (`limiter`, `ifbuf`, `trimtable`, `dsloop`, `backend`) run one at a time with `signoff sim signoff/budlin.toml BENCH --corner tt`.

### Half-step check of the two-tone runs

`make ds-fine` was run on 2026-12-23 on the schematic netlists of commit 2b043b7, before the VBGM replica current was raised, and has not been rerun since. The IIP3 and the improvement moved by at most 0.01 dB at half the step and half the relative tolerance, against the 0.5 dB that the rows `iip3_step_margin` and `ds_gain_step_margin` take off the margin.

| Corner | Code | IIP3, dBm | at half step | Improvement, dB | at half step |
|---|---|---|---|---|---|
| tt | 1 | 5.389 | 5.399 | 1.705 | 1.711 |
| ss_cold | 3 | 3.760 | 3.760 | 2.403 | 2.409 |
| ff_hot | 5 | 5.299 | 5.296 | 0.904 | 0.905 |

### CI

`.ci/run` on a clean clone took 1003 s of wall time on this machine's 8 cores (the run named above).
