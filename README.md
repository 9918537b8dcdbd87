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

RESULTS_TABLE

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

### Half-step check of the two-tone runs

`make ds-fine` was run on 2026-12-23 on the schematic netlists. The IIP3 and the improvement moved by at most 0.01 dB at half the step and half the relative tolerance, against the 0.5 dB that the rows `iip3_step_margin` and `ds_gain_step_margin` take off the margin.

| Corner | Code | IIP3, dBm | at half step | Improvement, dB | at half step |
|---|---|---|---|---|---|
| tt | 1 | 5.389 | 5.399 | 1.705 | 1.711 |
| ss_cold | 3 | 3.760 | 3.760 | 2.403 | 2.409 |
| ff_hot | 5 | 5.299 | 5.296 | 0.904 | 0.905 |

CI_TIME
