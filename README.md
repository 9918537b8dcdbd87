# Budlin

Budlin is a linearized double-balanced downconversion mixer macro for the first IF of a superheterodyne receiver on SKY130. It converts 1.010 GHz to a 10 MHz IF against a 1.000 GHz LO at 0 dBm. The main transconductors run in strong inversion, where their g3 is negative, and a weak-inversion auxiliary pair beside them supplies a positive g3 that cancels it (derivative superposition). The auxiliary bias comes from a replica loop with a 3-bit static trim, chosen once per process at 27 C and 1.8 V. The trim current's unit comes from a weak-inversion translinear loop, the PTAT reference cubed over a supply-sense current, so it rises about as the cube of temperature, as the aux pair's current must for its weak-inversion g3 to hold, and rises at the low supply, where the aux-off IM3 grows; each code multiplies it by 1.2.

The aux pair's current is commutated by a switching quad of its own (the aux quad), so its linear current never reaches the main quad's source node, where it used to add IM3 as fast as its g3 cancelled at 85 C. The aux quad's source node (SPA/SNA) is held at 1.0 mA a side by sinks that DSEN switches, and a PMOS mirror returns that current at OP/ON, so the injection PMOS and its common-mode loop see the same current with DSEN high and low. A 0.2 pF MIM capacitor on each of SP and SN sets the main quad's source pole near the aux quad's, so the aux-off IM3 and the aux pair's step turn together over process and temperature and stay within a few degrees of opposition at every corner ([Linearity records](doc/linearity.rst), "Source-node phase with the aux quad").

```
RFP,RFN --rfin--+-- gm  (main pair, 48 um a side) -------+-- SP,SN ---- quad -----+-- OP,ON -- load (710 ohm) --+-- ifbuf -- IFP,IFN
                |                  sink (NMOS, 0.5 mA) ---+  0.2 pF MIM each       |                             |
                +-- aux (600 um, weak inv.) -------------+-- SPA,SNA -- auxquad --+   inject (PMOS, CM loop) ---+
                                   auxsink (1.0 mA, DSEN) +-- PMOS return at OP,ON
LOP,LON -- limiter (two CML stages, LO high = SP/SN target + quad-density replica VGS) -- QP,QN (both quads)
IREF, PD, DSEN, TRIM[2:0] -- bias, dsbias -- VBGM VBAUX VBNLO VBNIF VBP PDB (dsbias senses SPA,SNA)
```

Most of the main quad's current (about 1.9 mA a side) comes from the main pair and the SP/SN sinks, and most of what the quads deliver to OP/ON is supplied by the injection PMOS pair and the aux quad's PMOS return, so the loads (about 710 ohm at tt) carry only about 1.0 mA and drop 0.70 V. A two-stage common-mode loop sets the injection gates so that OP/ON sit that drop below VDD. The drop is 0.70 of the VGS of an NMOS diode hung from VDD, taken from a divider of matched res_high_po, so it holds over the sheet, the supply and temperature. The limiter's LO high level is regulated to the SP/SN target (0.38 V) plus the gate-source voltage of a quad-density replica, and it drives the gates of both quads. The replica OTA senses SPA/SNA, which sit slightly above SP/SN, through a low-threshold input pair.

The [datasheet](doc/datasheet.rst) gives the macro's pins, conditions, results at the three corners, long sweeps, wake-up, area and power. [Crossings](doc/crossings.rst), [Long sweeps](doc/sweeps.rst), [Linearity records](doc/linearity.rst), [Design failures](doc/failures.rst) and the [Design review](doc/design_review.rst) hold the records behind it.

## Results

The table below is `spec/table.md` of `.ci/run` on a clean clone of commit ca74e16 on 2026-12-26 with an empty HOME. The macro's spec check ended OPEN: every row is met at its corners except `ds_gain_hot_low`, the improvement at ff, 85 C, 1.62 V with the code of 27 C and 1.8 V held, which stands on the pending list with its best figure after three recorded attempts. Both planted circuit faults were caught, and the four drawn cells' own configurations ended SIGNOFF PASS in the same run, with the layout fault caught. In every row the main pair, the aux pair, the quad and the aux quad are simulated from their extraction (capacitance only, fingers merged), and every other cell from its schematic with estimated wire loads; signoff labels the rows "on the schematic" because the other cells are not drawn. The model rows compare the Verilog-A model with those transistors at the same corner, its IIP3 in the ds bench's run at tt. The noise penalty is a .noise estimate at code 4 with both switching quads frozen, read at OP/ON ahead of the IF buffer; it misses its 1 dB stretch at tt and ss_cold. The gain rows are taken at code 4, and the ds rows at the code that the trim fit chose at 27 C and 1.8 V for each process corner, held at the other supply and temperature ends of that process. The commits after ca74e16 change the records, the docs and the project's rows of the pending list, and commit e8b3081 only how three bench switches are read: `make typical` on a fresh clone of e8b3081 with an empty HOME ran to the end (2370 s beside the CI run) and gave the same figures at tt, ds ends included.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of the whole mixer at the typical corner | at least 8 | 9.8066 | dB | tt | 9.8066 | 9.8066 | met on the schematic |
| Voltage conversion gain, differential IF into the load over differential RF at the pins, extracted core | at least 8 | 8.882 | dB | ff_hot | 8.882 | 10.944 | met on the schematic |
| IIP3, two tones at 1.010 and 1.015 GHz, -20 dBm available each, auxiliary pair on and trimmed, extracted core | at least 0 | 18.224 | dBm | tt | 18.224 | 18.224 | met on the schematic |
| IIP3 improvement, auxiliary pair on against off, trim code chosen at 27 C and 1.8 V for the process corner | at least 6 | 9.3551 | dB | ff_hot | 9.3551 | 13.768 | met on the schematic |
| IIP3 improvement at the typical corner, stretch | at least 10 | 12.665 | dB | tt | 12.665 | 12.665 | met on the schematic (stretch) |
| LO power delivered to the IF load relative to the available LO power, worst mismatch sample at typical | at most -40 | -68.588 | dB | tt sample 11 | -106.83 | -68.588 | met on the schematic |
| Wake-up from power-down until supply current is within 2 % and the IF tone within 1 dB of final | at most 2 | 1 | us | ss_cold | 0.4 | 1 | met on the schematic |
| Supply current in power-down | at most 2 | 0.35389 | uA | ff_hot | 0.0001385 | 0.35389 | met on the schematic |
| Supply power while converting | at most 22 | 21.153 | mW | tt | 21.153 | 21.153 | met on the schematic |
| Phase margin of the auxiliary bias replica loop, worst trim code | at least 45 | 49.336 | deg | ss_cold | 49.336 | 103.04 | met on the schematic |
| Verilog-A model conversion gain against the transistors, magnitude of the difference | at most 0.5 | 0.0744 | dB | ss_cold | 0.0189 | 0.0744 | met on the schematic |
| Noise figure penalty of the auxiliary pair, .noise estimate with the switching quad frozen, stretch | at most 1 | 1.634 | dB | ss_cold | 0.62732 | 1.634 | missed on the schematic (stretch) |
| Verilog-A model IIP3 against the transistors at the fitted trim code, magnitude of the difference | at most 1 | 0.6079 | dB | tt | 0.6079 | 0.6079 | met on the schematic |
| IIP3 with the 0.5 dB half-step agreement taken off the margin | at least 0.5 | 18.224 | dBm | tt | 18.224 | 18.224 | met on the schematic |
| IIP3 improvement with the 0.5 dB half-step agreement taken off the margin | at least 6.5 | 9.3551 | dB | ff_hot | 9.3551 | 13.768 | met on the schematic |
| IIP3 improvement at -40 C and 1.62 V, trim code of 27 C and 1.8 V held | at least 6 | 10.054 | dB | ff_hot | 10.054 | 11.666 | met on the schematic |
| IIP3 improvement at -40 C and 1.98 V, trim code of 27 C and 1.8 V held | at least 6 | 6.6643 | dB | ff_hot | 6.6643 | 7.6604 | met on the schematic |
| IIP3 improvement at 85 C and 1.62 V, trim code of 27 C and 1.8 V held | at least 6 | 5.0349 | dB | ff_hot | 5.0349 | 9.0624 | missed on the schematic |
| IIP3 improvement at 85 C and 1.98 V, trim code of 27 C and 1.8 V held | at least 6 | 7.8852 | dB | ss_cold | 7.8852 | 12.242 | met on the schematic |
| Return to normal conversion from VBAUX at 1.4 V and SP/SN at VSS; the post refuses a final state unlike a run from the operating point | at most 4 | 0.7 | us | ss_cold | 0.35 | 0.7 | met on the schematic |
| Phase margin of the OP/ON common-mode loop, DSEN high and low | at least 45 | 54.093 | deg | ss_cold | 54.093 | 58.959 | met on the schematic |
| OP/ON common-mode level 1 us after start-up, from power-down and from every node at VSS, against the operating point | at most 10 | 1.6138 | mV | ss_cold | 1.14 | 1.6138 | met on the schematic |
| PTAT trim reference current 1 us after start-up, from power-down and from every node at VSS, against the operating point | at most 1 | 0.00091609 | % | ss_cold | 3.5049e-05 | 0.00091609 | met on the schematic |
| Translinear DAC unit current 1 us after start-up, from power-down and from every node at VSS, against the operating point | at most 1 | 0.11991 | % | ss_cold | 0.00087108 | 0.11991 | met on the schematic |
| Voltage conversion gain with the auxiliary pair off (DSEN low) | at least 8 | 8.4534 | dB | ff_hot dsen=0 | 8.4534 | 11.878 | met on the schematic |
| Verilog-A model conversion gain, fitted at the corner, held to the gain limit of the transistors | at least 8 | 8.8631 | dB | ff_hot | 8.8631 | 10.87 | met on the schematic |

The ds bench's figures in the same run, at each process's corner and at the other supply and temperature ends of the process with the code of 27 C and 1.8 V held: the improvement in dB, then theta and m of the lower product (`meas.post im3vector` on the run's off and on records). m in the trim fit at 27 C and 1.8 V is 1.02 at tt, 0.96 at ss and 1.02 at ff (the bench's log).

| Process, code | IIP3 at the corner, dBm | At the corner | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |
|---|---|---|---|---|---|---|
| tt, 5 | 18.22 | 12.67 (-1.2 deg, m 1.05) | 11.67 (+0.2, 1.07) | 7.66 (-7.2, 0.88) | 7.40 (+9.3, 1.07) | 12.24 (-1.7, 0.95) |
| ss, 6 | 17.70 | 13.77 (+0.4, 1.04), ss_cold is -40 C, 1.62 V | the corner | 6.68 (-4.0, 0.79) | 9.06 (+4.9, 0.98) | 7.89 (-3.8, 0.85) |
| ff, 2 | 16.19 | 9.36 (+4.0, 0.91), ff_hot is 85 C, 1.98 V | 10.05 (+2.6, 0.91) | 6.66 (-7.7, 0.85) | 5.03 (+13.0, 0.76), unmet | the corner |

The trim current's unit now rises about as the cube of temperature and falls with the supply ([Linearity records](doc/linearity.rst), "Trim current at the supply and temperature ends"), so m stays within 0.79 to 1.07 at every end that holds, and the least margin is at -40 C and 1.98 V (6.66 dB at ff, 6.68 dB at ss). At ff, 85 C, 1.62 V the step turns 13 degrees from the aux-off vector with m at 0.76, and the row misses by 0.97 dB ([Design failures](doc/failures.rst), "IIP3 improvement at the supply and temperature ends"). On the earlier circuits, with the whole trim current on one PTAT reference, tt alone read 3.62 dB at -40 C, 1.98 V and 5.23 dB at 85 C, 1.62 V (ds at tt on commit 82bc035).

The project's own rows that stand open are in `signoff/pending` and listed under "Release" below.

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

## Layout

The main pair, the aux pair and both quads are drawn in Magic by one Tcl script each (`layout/`), on the PDK's device generators. The pairs are common-centroid with dummy fingers and the quads are interdigitated with shared source diffusion per side. Every cell has a substrate ring. Each has its own sign-off configuration of kind analog with one row on the block alone, and every bench of `signoff/budlin.toml` simulates the four cells from their extraction (capacitance only), with each device's parallel fingers merged by `layout/merge_fingers.tcl`, which keeps every extracted capacitor.

| Cell | Structure | Area, um2 | Row on the extracted cell |
|---|---|---|---|
| budlin_gm | one row, ABBA ABBA ABBA, 4 um fingers | 212.3 | g1 of each side, at least 10.5 mS |
| budlin_aux | four rows of 30 fingers, checkerboard, 5 um fingers, one m3 drain strap a side | 1276.8 | g1 of each side, at least 0.5 mS |
| budlin_quad | two interdigitated rows, 5 um fingers | 831.2 | share of the source current in the conducting switch, at least 99 % |
| budlin_auxquad | as budlin_quad, sources on SPA and SNA | 831.2 | the same share at the aux quad's 1.2 mA, at least 99 % |

The aux pair's drains set the aux quad's source pole, so they are drawn with as little wiring as the checkerboard allows. Each drain finger is contacted to metal only under its own 0.4 um track, each track ends at its last finger, and the four tracks of a side meet on one m3 strap over the rows. In Magic's extraction this takes the drain capacitance to VSS from 131.5 to 48.7 fF a side (commit dc6bae2 against commit 4068e62). About 37 fF of what remains is the sidewall between the li strips that the generator draws on every finger (0.31 fF for each neighbouring pair in Magic's extraction of one row), which only a shorter diffusion contact would reduce. The fingers carry microamperes, so the current that runs along the li strips costs nothing measurable.

The areas of budlin_gm and budlin_quad are signoff's `area_um2` of the run named under Results, and those of budlin_aux and budlin_auxquad come from `signoff run` of their own configurations on commit 4068e62, which ended SIGNOFF PASS (the aux quad's share is 99.995 % at worst, at ff_hot). The pictures are made by `layout/pictures.py` after `make layout`.

![main pair](doc/layout_budlin_gm.png) ![aux pair](doc/layout_budlin_aux.png) ![quad](doc/layout_budlin_quad.png) ![aux quad](doc/layout_budlin_auxquad.png)

## Verilog-A model

`model/budlin.va` is a behavioural view of the converting path with the macro's pins, compiled by OpenVAF and loaded by the model bench's own decks. On each side the RF at the pin reaches the main and aux gates through each path's divider, with its magnitude and phase at 1.01 GHz. A polynomial g1..g5 of each path gives the current that the pair delivers into its own quad's sources, SP/SN for the main pair and SPA/SNA for the aux pair. The remainder B of the back end is a cubic term with its own phase, added to the main current, and the aux pair's odd terms carry the step that the trim fit measured in its two-tone runs against the static sweep, as a ratio and an angle. Each difference current passes its own one-pole loss (tau at SP/SN, tauaux at SPA/SNA) and is commutated by tanh of the LO, the aux current scaled by the aux quad's amplitude aaux. The two meet at OP/ON and drive R_L in parallel with C_L and the followers' Thevenin source. DSEN low removes the aux current and PD high turns the output off. The parameters hold at one corner and one trim code, so the TRIM pins carry nothing.

The model bench (`benches/model.tcl`) fits every parameter at the corner from short runs on the transistors, with OP and ON held at their operating levels where a current is read. At every corner it holds the model's conversion gain against the transistors'. The model's two tones at tt run inside the ds bench, against that bench's own transistor runs and trim fit, so that the search and the two-tone runs are made once (`benches/modelfit.tcl` holds what the two benches share):

| Parameters | Run |
|---|---|
| rterm, dmain, phmain, daux, phaux | .ac at 1.01 GHz, both quads held by a static LO |
| gm1..gm5, ga1..ga5 | DC sweep of the held OP/ON currents, aux pair off and at each code |
| alo, vknee, tau | transient of limiter, core and both quads under the LO, with the RF tone and a 20 mV main-gate offset, aux gates at VSS |
| aaux, tauaux | the same transient with the aux gates at their bias, less the first run |
| rload, cload | transient under the LO with a 150 uA, 10 MHz current injected at OP and ON |
| afollow, rfollow | .ac at 10 MHz with the IF load at 10 kohm and at 5 kohm |
| b3, psi | at tt, two-tone runs of the model (b3 zero and a probe) against the transistors' aux-off run |
| kaux, chi | at tt, the trim fit's step of the aux pair, times the step's path factor, then trued by one model run to the step that the fit predicts at the chosen code |

With both quads held by the static LO, the DC sweep reads the aux pair's current where it now flows, through the aux quad's conducting switch into OP or ON. The switch that is off leaks 3 nA against 1.0 mA, and 99.4 % of a change in the aux pair's current reaches OP, the rest going to the output conductance of the SPA sink. The aux sinks and their PMOS return at OP/ON are constant and drop out of the polynomial. These figures are from DC runs of the model bench's static deck at tt, code 4, on commit dc6bae2.

The two held transients differ only in the aux gates' bias, which the first run takes to VSS. DSEN stays high in both, because with DSEN low the aux quad's sinks come off the LO lines and the quad LO rises (0.563 against 0.544 V at tt in a trial with DSEN low on the circuits of commit dc6bae2), which would move the main quad's switch between the runs. The first run gives the main quad's knee from the commutated gate offset and the SP/SN loss, as before. The second run less the first, with the main share moved to the second run's pin level and divider, is the aux path. Its conversion per unit of static current is compared with the main path's, and aaux and tauaux follow in closed form from that complex ratio.

A few choices are not obvious:

- Both quads share one knee, and the aux quad gets an amplitude in place of its own knee. The aux path converts 0.4 to 0.5 dB more than the main path per unit of static current, 22 to 38 degrees behind it (table below). No pole and switch can give that, because a 32 degree lag alone costs 1.4 dB. The aux pair's drain current swings at twice the LO with SPA, so the aux quad converts more than a plain switch would. In trials of the held transient at tt on the circuits of commit dc6bae2, the aux pair's drain current carried 16 uA peak at 2 GHz on its 71 uA, and with a 10 mV aux-gate offset the aux quad's LO fundamental was 1.48 times the offset current, against 1.20 for the main quad and 1.27 for a hard switch.
- The trim fit reads the aux step against fundamentals that take both quads, while the model's step takes the aux quad alone. The card's kaux and chi therefore carry the factor (T_m + R T_a) / ((T_m + T_a) R), with T_m and T_a each path's linear current per pin volt and R the aux path's conversion against the main path's. With the factor taken out, the ds bench's model run at tt on commit 09a580a read 7.06 dBm against 11.75 dBm on the transistors.
- The path factor alone leaves the model's step a few percent and degrees off the fit's, which at the deep null of the aux-quad design costs dB: at tt on a fresh clone of commit 674a32f the model's step read m 1.066 at -4.65 degrees against the fit's 1.009 at -1.71, and its IIP3 4.01 dB under the transistors'. So one model run with the first card measures the model's own step against its aux-off run, and kaux and chi are scaled and turned by the ratio to the fit's prediction (`meas.model stepfix`). The target is the fit's prediction from its codes 3 and 7, never the transistors' run at the chosen code, which the row holds the model against. A refit at another corner (the long sweeps) keeps the path factor's step, because its corner fit may predict another code than the held one.
- The held transients are read from 0.2 to 0.4 us, where the aux path is still settling with the replica loop. At tt it sits 0.15 dB below its value at 0.6 to 0.8 us, and a card fitted from the later window gives a model gain 0.018 dB higher (a trial on commit 09a580a).
- The loads are measured under the LO because the commutating quad loads OP and ON by about 1 dB at tt (594 ohm against 674 ohm from an .ac run with a static LO), which the first cut of the model missed.
- The knee is held at no less than a tenth of the quad LO amplitude (0.04 dB short of a hard switch), because a sharper edge falls between the time steps and lifts the two-tone floor.

The figures below are from the CI run named under Results (commit ca74e16): the model bench at the three corners (gain) and the ds bench at tt (IIP3). They compare the model with the transistors at the same corner, with the gm, aux, quad and aux quad from their extraction and every other cell from its schematic. The gain is at code 4, and the ds bench's trim fit chose code 5 at tt, which is not one of its two fit codes, so the model's IIP3 there is a prediction from the fit's codes 3 and 7.

| Corner | Transistors, gain | Model, gain | Difference | Transistors, IIP3 and improvement | Model, IIP3 and improvement |
|---|---|---|---|---|---|
| tt | 9.807 dB | 9.752 dB | 0.055 dB | 18.22 dBm, 12.67 dB | 18.83 dBm, 13.29 dB |
| ss_cold | 10.944 dB | 10.870 dB | 0.074 dB | | |
| ff_hot | 8.882 dB | 8.863 dB | 0.019 dB | | |

At tt the path factor's first card gave the model's step m 1.083 at -4.40 degrees, and the trued card kaux 0.799 and chi 20.42 degrees. The fitted paths of the same run, at code 4:

| Corner | tau, ps | tauaux, ps | aaux | vknee, V | Aux path against main | Step's path factor |
|---|---|---|---|---|---|---|
| tt | 61.4 | 215 | 1.68 | 0.187 | +0.54 dB, -32.5 deg | 0.931, +29.1 deg |
| ss_cold | 69.2 | 401 | 2.82 | 0.179 | +1.04 dB, -44.8 deg | 0.876, +41.9 deg |
| ff_hot | 50.6 | 109 | 1.20 | 0.179 | +0.27 dB, -16.9 deg | 0.968, +13.4 deg |

The model's two tones away from tt have not been run on the aux-quad design. On the design before it (`make model-sweeps` on commit ad86d94, circuits as in e1fd4f1) the model's IIP3 missed by 0.4 to 2.1 dB away from tt even with the aux pair's two-tone step fitted at the corner ([Design failures](doc/failures.rst), "Model IIP3 away from the fitted code and away from tt"), so only its gain at every corner and its IIP3 at tt are held by rows.

The planted fault `load_half_length` draws both IF loads at half their length, a slip in the load cell. In the CI run named under Results it drops the transistors' gain to 5.68, 6.47 and 7.57 dB and the model's to 5.71, 6.45 and 7.51 dB at ff_hot, tt and ss_cold, so the row `model_convert` (the model's own gain, at least 8 dB) fails at every corner, while `model_gain` still holds because the model is refitted to the faulty circuit.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the thirteen leaf cells, with the reason for each size beside the device |
| `spice/budlin_core.spice`, `spice/budlin.spice` | the core and the macro, hand-written, with estimated wire loads between cells that are not drawn |
| `layout/` | the Magic scripts of the drawn cells, the finger merge and the layout pictures |
| `benches/` | the decks that sign off, the trim search and two-tone bench (`ds.tcl`), the model bench (`model.tcl`) and their shared Tcl (`twotone.tcl`, `modelfit.tcl`) |
| `model/` | the Verilog-A model of the macro, compiled by OpenVAF into `build/model/` |
| `benches/design/` | design benches, run with `signoff sim` and not part of the check |
| `benches/cells/` | the short benches of the drawn cells' own configurations |
| `meas/` | tone, phasor, fit and settling measurements (numpy) and the benches' post-processing |
| `signoff/` | the sign-off configurations, the copies of the locked limits and corners, and `pending` |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the design failures, the linearity records and the layout pictures |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges every row of the specification on the benches in `signoff/budlin.toml` at the corners of `signoff/corners.toml`. Only SIGNOFF PASS, the last line of a run, is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which is printed at the end of every check.

The tools come with the machine: ngspice 45, xschem, Magic and Netgen for the drawn cells, OpenVAF for the Verilog-A model, the SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Tcl with tcllib, and Python 3 with numpy and pytest. The plots of the datasheet also need matplotlib, which CI does not use. `.ci/run` installs the apt and pip packages and stops with a message when one of the other tools is missing.

## Commands

The main job at the typical corner, conversion and the trim search with its two-tone runs:

    make typical

The tests, the command that `.ci/run` calls. It netlists the schematics, runs the measurement tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`:

    make check

Design runs that are not part of the check:

| Target | Runs |
|---|---|
| `make layout`, `make merged` | the drawn cells, and their extraction with merged fingers |
| `make margin` | headroom margins at the two-tone peak, tt, ss_cold and ff_hot |
| `make gsweep` | g1 and g3 of the main pair, the aux pair and the composite, three corners |
| `make ds-fine` | the ds bench at every corner, again at half the step, and the agreement of IIP3 and its improvement |
| `make ds-codes` | the two-tone improvement at all eight trim codes at tt |
| `make phase-sweep` | theta and m of both IM3 products at three corners and the held codes `PHASE_CODES` for each side of the SP/SN capacitors (`PHASE_SIDES`, um), each in a copy of the sources under `build/phase-sweep` |
| `make ds-mismatch` | the ds two-tone runs at tt over 10 fixed mismatch seeds, holding the nominal code, and their spread |
| `make ds-vectors` | the IM3 vectors of a finished ds run at every corner (`DS_VECTORS`, the normal half of ds-fine by default) |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, and their table |
| `make sweep-codes` | two-tone IIP3 and improvement at all eight trim codes at tt, ss_cold and ff_hot, and their table ([Long sweeps](doc/sweeps.rst)) |
| `make sweep-power` | fundamentals and IM3 at -30, -20 and -10 dBm per tone at tt, aux pair off and on at the ds run's code |
| `make sweep-gain` | conversion gain at tt from -40 to 85 C and from 1.62 to 1.98 V, DSEN high and low |
| `make model-sweeps` | the model bench with its two-tone part at every corner, then the model alone at every trim code and, at tt, from -35 to -5 dBm per tone |
| `make model` | the model bench at tt (conversion; its two tones run in the ds bench) |
| `python3 doc/plots.py` | the datasheet's plots from the recorded runs under `build/` (needs matplotlib) |
| `python3 doc/results.py VALUES --run NAME` | the datasheet's results table from a sign-off run's `spec/values.csv` |
| `python3 doc/area.py` | the device-area estimate of the cells that are not drawn |

The other design benches (`limiter`, `ifbuf`, `trimtable`, `dsloop`, `im3vector`, `tempshare`) run one at a time with `signoff sim signoff/budlin.toml BENCH --corner tt`. `im3vector` prints the whole mixer's IM3 as a phasor against the fundamentals, the aux step's angle theta against the aux-off vector and its size m for both products (with `BUDLIN_CODE` it holds one code or a list of codes, which share one aux-off run, and skips the static search), the step against its static prediction, and the remainder B with its part off the g3 axis, and `tempshare` the static cancellation at every code at 27 C and at the corner's own supply and temperature ([Linearity records](doc/linearity.rst)).

### Records on the translinear trim

The trim unit became a translinear loop in commit d18be53, and the replica loop's nulling resistor grew in commit 2e420e1; no other circuit changed. On those circuits these were run: the CI run named under Results, the noise bench at tt, `ptatstart` and `trimtable` at the supply and temperature ends of tt ([Linearity records](doc/linearity.rst), "Trim current at the supply and temperature ends"), the loop bench at the twelve ends of the three processes ([Design failures](doc/failures.rst), "Replica loop at 18.5 degrees at the ends of the trim range"), the crossings ([Crossings](doc/crossings.rst)) and the mismatch run at tt (below). The ds bench at tt with the ends on commit 82bc035 gives the earlier circuits' figures at the ends ([Design failures](doc/failures.rst), "IIP3 improvement at the supply and temperature ends"). Everything in the next paragraph that was not rerun here predates the translinear trim.

### Records on the aux-quad design

On the aux-quad design (commit 9aa2879 and later commits with the same circuits, before the translinear trim) these were run: the ds bench at the three corners (Results), the half-step check at ff_hot, the mismatch run at tt, the crossings ([Crossings](doc/crossings.rst)), the margin, limiter, common-mode and noise runs and the source-node phase runs ([Linearity records](doc/linearity.rst), "Aux quad benches" and "Source-node phase with the aux quad"), and the model's gain at three corners and IIP3 at tt. These were not run again on it: the half-step check at tt and ss_cold, `make ds-codes`, `make sweep-codes`, `make sweep-power`, `make sweep-gain`, `make model-sweeps`, `make phase-sweep`, `tempshare` and `srcnode`. [Long sweeps](doc/sweeps.rst) and the datasheet's plots of those sweeps describe the phase-aligned design before the aux quad and say so, and the Linearity records name the commit of every run.

### Half-step check of the two-tone runs

The two-tone runs repeat on a period of the 5 MHz grid, so a step error that repeats with them lands on the IM3 bins. The ds bench at ff_hot, where the improvement sat closest to its 6.5 dB margin row on the aux-quad design before the translinear trim, was run at the normal step and again at half the step and half the relative tolerance (`signoff sim signoff/budlin.toml ds --corner ff_hot`, then with `BUDLIN_STEP_SCALE=0.5`, compared by `meas.post agree`, commit 674a32f with the circuits of 9aa2879, gm, aux, quad and aux quad extracted). Both chose code 1, and the figures moved by at most 0.020 dB against the 0.5 dB that the rows `iip3_step_margin` and `ds_gain_step_margin` take off the margin.

| Corner | Code | IIP3, dBm | at half step | Improvement, dB | at half step |
|---|---|---|---|---|---|
| ff_hot | 1 | 13.422 | 13.443 | 6.587 | 6.605 |

On the phase-aligned design `make ds-fine` had moved the figures by at most 0.061 dB at the three corners (commit e1fd4f1), and on earlier circuits by at most 0.026 dB. The check has not been run on the translinear trim.

### Mismatch of the two-tone runs

The ds two-tone runs at tt were made for ten fixed mismatch seeds with the code held at 5, the code that the nominal run's trim fit chose (`make ds-mismatch DS_JOBS=2` on a copy of commit cc409bd, the circuits of d18be53 and ca74e16, gm, aux, quad and aux quad extracted; the supply and temperature ends are left out). Sample 5 was refused by the two-tone floor check (its aux-on IM3 only 7.9 dB above the half-grid floor), so `meas.post spread` stopped, and the figures below are of the other nine, read from their logs. Two of the nine fall under the 6 dB that the specification asks for at the corners, and the miss stands on the pending list (`ds_mismatch`).

| Figure at tt, code 5 | Nominal | Least | Mean | Greatest | Sigma |
|---|---|---|---|---|---|
| IIP3, dBm | 18.22 | 11.35 | 13.32 | 16.76 | 2.01 |
| Improvement, dB | 12.67 | 5.94 | 7.75 | 11.38 | 1.99 |

The samples' improvements are 9.34, 6.06, 11.38, 8.80, none, 5.96, 5.94, 6.68, 9.28 and 6.30 dB (samples 1 to 10). Each sample held the nominal code, as the trim choice once per process corner requires. On the aux-quad design before the translinear trim the same run gave 8.54 to 14.35 dB (mean 10.29, code 4, a copy of commit a5dadb5), around a nominal of 13.71 dB ([Design failures](doc/failures.rst), "Improvement under 6 dB in two mismatch samples").

### CI

`.ci/run` on a clean clone of commit ca74e16 (the run named under Results, empty HOME) took 4774 s of wall time on this machine's 8 cores, of which the spec check of `signoff/budlin.toml` took 4215 s and its two planted faults 464 s. That is 2974 s over the 30 minutes that CI aims at, and CI no longer meets that aim. The ds bench now runs the aux-off and aux-on two-tones at three or four more supply and temperature ends of each process, 20 more two-tone runs of the whole macro in a check, and at the start of the check it keeps more than thirty ngspice running on the eight cores. For its last 25 minutes `make typical` on a fresh clone (at nice 10) shared the machine. The run before it, of commit 2e420e1 (another nulling resistor, refused by two two-tone floors), took 3339 s for the spec check alone.

`.ci/run` on a clean clone of commit 0f22419, before the ends, took 1901 s (spec 1582 s, faults 235 s), and that of commit a9408a3, with the same circuits, 1793 s.

On the phase-aligned design the run of commit 653d271 took 1719 s (spec 1482 s, faults 166 s), that of 5db268d 1644 s, that of a00bb56 1706 s, and the landing of commit 03aff6a 2224 s, before the trim fit's aux-on runs moved to fixed codes, the two-tone runs to 1 us and the wake and lofeed runs were shortened.

The spec check starts its runs in the order of the `[[spec]]` rows, those of the locked `signoff/budlin.limits.toml` first, and keeps one run going for each core. The order of the `[[bench]]` entries plays no part, and `minutes` is only each run's time-out. A command bench counts as one run, although ds starts more than ten ngspice of its own at tt (its search and fit runs beside the aux-off runs of the supply and temperature ends). The latch runs are the first of the rows in `signoff/budlin.toml` that add a bench.

The CPU time of the start-up benches at tt is given below, as user time of `signoff sim signoff/budlin.toml BENCH --corner tt -j 1` on the circuits of commit dc6bae2 (main pair, aux pair and main quad extracted, the aux quad from its schematic), before and after their step change (commit bba1bdc); other jobs shared the cores and move these by up to about 10 %. The other benches were last timed on the phase-aligned design (commit 03aff6a: conv 246 s, lofeed 48 s a sample, pd 24 s, cmloop 18 s, loop 16 s, noise 14 s, ptatstart 9 s) and were not timed again. A whole check runs each bench at three corners, except lofeed, which runs 30 mismatch samples at tt.

| Bench | CPU per run before, s | after, s | Note |
|---|---|---|---|
| wake | 290 | 164 | 50 ps step cap with trtol 40 |
| latch | 338 | 193 | the same |
| cmstart | 151 | 283 | DSEN high and low, old step kept: a coarser one moved its figure by 0.11 mV at ff_hot |

The latch run must reach past its 4 us limit, and cmstart reads its level from 1.0 to 1.2 us, so neither is shorter in time.

### Release

`signoff run signoff/budlin.toml --release` on a clone of commit 25d1ca8 ended SIGNOFF PASS for the macro, before the ds bench ran the supply and temperature ends: all 19 rows then in the configuration were met at their corners with the gm, aux, quad and aux quad extracted, both planted circuit faults caught, and the lock unchanged (2065 s of wall time beside `make typical` on a fresh clone). It has not been run on the translinear trim. The row `ds_gain_hot_low` is unmet there (ff, 85 C, 1.62 V; best figure in the table below), and the release bars, with nothing open allowed, would not pass while it stands. The release bars judge the specification's rows and the signoff items only. The open items of `signoff/pending` are:

| Row | Why it is open |
|---|---|
| `budlin:spec:ds_gain_hot_low` | at ff, 85 C, 1.62 V the code of 27 C and 1.8 V held gives 5.03 dB against 6 after three recorded attempts ([Design failures](doc/failures.rst), "IIP3 improvement at the supply and temperature ends") |
| `crossings_gain` | the gain at ff, 85 C, 1.62 V with fast passives is 7.73 dB with the aux pair on and 6.89 dB with DSEN low against 8 dB ([Crossings](doc/crossings.rst)) |
| `replica_pm_ends` | the replica loop bench reads 18.5 degrees at ss, -40 C, 1.98 V (code 0), and 35.2 and 41.2 degrees at the crossings ff_hot_highrc and tt_cold, against the 45 degrees held at the three corners |
| `ds_mismatch` | two of ten mismatch samples at tt fall under 6 dB (5.94 and 5.96 dB), and one has no figure (below) |
| `nf_penalty_stretch` | the noise penalty read at OP/ON is 1.39 dB at tt and 1.63 dB at ss_cold against the 1 dB stretch, which gates nothing |
| `srcnode_margin` | the main quad's source node adds about as much IM3 as the main pair itself, against 6 dB less that the revised back end asked for |
| `model_iip3_sweep` | the model's IIP3 agrees only near the fitted code at tt, and its long sweeps were not rerun on the aux-quad design |
| `iq_pair` | the I/Q pair of the specification's later work is not built yet |
