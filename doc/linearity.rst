Linearity records
=================

The whole mixer's IM3 at -20 dBm per tone is read as a phasor against the
fundamentals: for the lower product, the 5 MHz tone's level against the
10 MHz tone and its angle against twice the 10 MHz phase less the 15 MHz
phase, so the figure does not depend on the tones' or the LO's phases. The
aux pair's step (aux on less aux off, at the chosen code) is compared with
the step that the static sweeps predict, and the remainder B is what is left
of the aux-off vector once the static term, scaled by that comparison, is
taken away. Only the part of B along the g3 axis can be cancelled by a trim
code. All figures come from the ``im3vector`` design bench unless a line says
otherwise, at -20 dBm per tone, lower product.

Phase-aligned aux drive
-----------------------

Read as phasors, the aux-off IM3 is a vector A and the aux pair adds a step
X whose size the code sets and whose angle the circuit sets. No code can
leave less than \|A\| sin theta, where theta is the angle between X and -A,
so a 6 dB improvement needs theta under about 14 degrees and 10 dB under
about 6 degrees, then a code whose step is within 25 % or 10 % of \|A\|.
The ``im3vector`` bench prints theta and m = \|X\| / \|A\| for both
products, the spread of theta between them, and the improvement that the
worse theta allows (``best_theta_iip3_delta_db``).

On the drawn core the capacitance on SP/SN turned A and X 32 degrees apart
at tt. R_lag, a res_high_po in series with each aux gate in
``budlin_rfin``, lags the aux drive by about atan(omega R_lag C_gate) and
turns X with it. ``make lag-sweep`` ran ``im3vector`` at code 4 at the
three corners for three lengths of the two W 5.73 um units that make each
R_lag (started 2026-12-24 08:00 UTC on commit 167e075, gm, aux and quad
extracted; the resistance is the PDK's res_high_po at tt for the two units
in parallel). Figures are for the lower and upper product.

.. list-table::
   :header-rows: 1

   * - Unit length, um
     - Corner
     - theta, deg
     - m
     - Improvement theta allows, dB
     - Improvement at code 4, dB
   * - 1.6 (81 ohm)
     - tt
     - +6.6 / +2.9
     - 0.65 / 0.64
     - 9.4
     - 4.38
   * - 1.6 (81 ohm)
     - ss_cold
     - +7.7 / +5.3
     - 0.78 / 0.77
     - 8.7
     - 6.02
   * - 1.6 (81 ohm)
     - ff_hot
     - +3.2 / -10.0
     - 0.41 / 0.42
     - 7.6
     - 2.28
   * - 2.25 (100 ohm)
     - tt
     - +1.6 / -2.2
     - 0.59 / 0.58
     - 14.1
     - 3.75
   * - 2.25 (100 ohm)
     - ss_cold
     - +2.6 / +0.2
     - 0.69 / 0.68
     - 13.4
     - 5.04
   * - 2.25 (100 ohm)
     - ff_hot
     - -2.1 / -15.7
     - 0.38 / 0.39
     - 5.7
     - 2.00
   * - 2.9 (118 ohm)
     - tt
     - -3.4 / -7.3
     - 0.53 / 0.52
     - 9.0
     - 3.12
   * - 2.9 (118 ohm)
     - ss_cold
     - -2.3 / -4.9
     - 0.61 / 0.60
     - 10.7
     - 3.96
   * - 2.9 (118 ohm)
     - ff_hot
     - -7.2 / -21.1
     - 0.35 / 0.36
     - 4.4
     - 1.72

theta falls by about 0.27 degrees per ohm at every corner. Over the five
products other than ff_hot's upper one the mean is +5.1, 0.0 and -5.0
degrees at the three lengths, and with ff_hot's upper product +2.6, -2.6
and -7.7. The two products at ff_hot sit 13 to 14 degrees apart at every
length, because the OP/ON common mode at the 5 MHz beat adds products of
opposite phase at 5 and 20 MHz, which the lag can't centre. We chose
1.9 um (90 ohm), which puts ss_cold's lower product and ff_hot's mean about
equally far from zero, near +5.6 and -5.6 degrees. m falls with the lag
(the gate sees cos phi of the drive) and is 0.38 to 0.78 at code 4, so the
trim range has to move up.

The common-mode hold and the wider sinks moved theta up by about 6 to 10
degrees at every corner and brought the two products together (sections
below). ``make lag-sweep`` was run again on commit 8bf8bf5 (PTAT trim
reference, common-mode hold, sinks three times wider, replica at 11
fingers) for two lengths, started 2026-12-24 10:36 UTC, code 4:

.. list-table::
   :header-rows: 1

   * - Unit length, um
     - Corner
     - theta, deg
     - m
     - Improvement theta allows, dB
     - Improvement at code 4, dB
   * - 1.9 (90 ohm)
     - tt
     - +11.7 / +12.0
     - 0.94 / 0.94
     - 6.8
     - 6.85
   * - 1.9 (90 ohm)
     - ss_cold
     - +13.1 / +14.4
     - 0.98 / 0.98
     - 6.0
     - 6.17
   * - 1.9 (90 ohm)
     - ff_hot
     - +4.9 / +3.1
     - 0.64 / 0.65
     - 10.7
     - 4.41
   * - 2.75 (114 ohm)
     - tt
     - +5.3 / +5.6
     - 0.82 / 0.82
     - 10.1
     - 7.00
   * - 2.75 (114 ohm)
     - ss_cold
     - +6.6 / +7.9
     - 0.83 / 0.83
     - 8.6
     - 6.85
   * - 2.75 (114 ohm)
     - ff_hot
     - -2.9 / -4.8
     - 0.57 / 0.58
     - 10.8
     - 3.69

theta now falls by about 7.5 to 9 degrees per micrometre at every corner,
with ss_cold the highest and ff_hot the lowest, 9 to 11 degrees apart. We
set 2.95 um (120 ohm), which puts them at about +5 to +6 and -5 to -7
degrees by interpolation. m at ff_hot stays near 0.6 at code 4, so the
replica went from 11 to 9 fingers, which raises every code's current by
1.22 times.


Vectors of the phase-aligned design
-----------------------------------

The table holds theta and m for both products at the code that the trim fit
chose, from ``make ds-vectors`` on the normal half of ``make ds-fine`` of
2026-12-24 on commit e1fd4f1 (R_lag 120 ohm, PTAT trim reference,
common-mode hold, sinks three times wider, the diode-referenced common-mode
drop; gm, aux and quad extracted). The corner rows take the corner's own
two-tone runs, and the 27 C rows the trim fit's runs at 27 C and 1.8 V at
the same code. At tt the two are the same runs. A is the aux-off IM3, and
"theta allows" is the improvement that theta alone would leave room for,
the worse product setting it.

.. list-table::
   :header-rows: 1

   * - Split
     - Code
     - A, dBc low / high
     - theta, deg low / high
     - m low / high
     - theta allows, dB
     - ds improvement, dB
   * - tt
     - 7
     - -52.8 / -53.0
     - +4.9 / +4.9
     - 0.969 / 0.971
     - 10.7
     - 10.49
   * - ss_cold
     - 7
     - -49.7 / -49.9
     - +6.1 / +7.3
     - 0.991 / 0.989
     - 8.9
     - 9.06
   * - ss, 27 C
     - 7
     - -51.6 / -51.9
     - +5.1 / +7.1
     - 0.910 / 0.907
     - 9.1
     - -
   * - ff_hot
     - 7
     - -54.8 / -55.0
     - -4.7 / -8.3
     - 0.555 / 0.565
     - 8.4
     - 3.48
   * - ff, 27 C
     - 7
     - -54.0 / -54.1
     - +1.2 / -2.7
     - 0.737 / 0.747
     - 13.3
     - -

The two products' theta agree within 3.6 degrees at every corner, and theta
stays inside +-8.3 degrees, so the angle no longer limits the improvement
at any corner. m does. At ss_cold the step grows about 1.09 times from
27 C to -40 C with the PTAT current, which brings it to 0.99 at the top
code. At ff_hot it falls to 0.56, and the trim fit's line through codes 3
and 7 is nearly flat at ff (-65.3 to -65.5 dBc fitted from code 0 to 7),
so the step there barely grows with the code even at 27 C. The runs that
show where that cap comes from are in Design failures, "IIP3 improvement on
the phase-aligned design". The improvements of this run differ from those
of commit b12a812 (10.41, 9.04 and 3.46 dB), before the common-mode drop
moved from 0.74 to 0.70 V at tt, by at most 0.08 dB.

Common mode at the 5 MHz beat
-----------------------------

The aux pair's even-order term in weak inversion puts a beat current at
5 MHz into SP and SN in common mode, which the pseudo-differential
transconductor and the quad pass to OP/ON. The quad's output conductance
turns that common mode into products at 5 and 20 MHz of opposite phase, so
the two IM3 products' theta drew apart, by 14.5 degrees at ff_hot. The
first common-mode loop crossed at 9 to 14 MHz and lowered the common-mode
impedance at 5 MHz only from about 580 to 270 ohm a side. The loop's
second stage is now ten times wider (33 to 45 MHz crossing), a 0.1 pF MIM
across each sense resistor cancels the sense pole, and a PMOS helper pair
(MFP/MFN, 0.25 mA each, taken out of the injection current) whose gate
follows the OP/ON mean through MIMs above 0.5 MHz looks like a diode to the
common mode and like a current source to the signal. The figures are
``BUDLIN_CODE=7 signoff sim signoff/budlin.toml im3vector`` on commit
971a11b (before) and 89b2e93 (after), with 100 ohm R_lag, gm, aux and quad
extracted; the common mode is the peak of the OP/ON mean with the aux on.

.. list-table::
   :header-rows: 1

   * - Corner
     - theta low / high / spread, before, deg
     - after, deg
     - Common mode at 5 MHz, mV
     - at 20 MHz, mV
   * - tt
     - +1.8 / -2.2 / 4.0
     - +6.3 / +5.9 / 0.4
     - 3.66 to 0.49
     - 0.155 to 0.045
   * - ss_cold
     - +2.9 / +0.3 / 2.6
     - +8.5 / +8.7 / 0.2
     - 4.32 to 0.54
     - 0.360 to 0.071
   * - ff_hot
     - -1.5 / -16.0 / 14.5
     - -0.6 / -1.8 / 1.2
     - 2.96 to 0.44
     - 0.103 to 0.037

The gain moved by at most 0.09 dB and the loop keeps 53 degrees or more
(``cmloop``, DSEN high and low, three corners). Since both products moved
by about +6 degrees at tt and ss_cold, R_lag was centred again (below).

Quad source node
----------------

The ``srcnode`` design bench splits the aux-off IM3 in two, with DSEN low.
It reads the main pair's own IM3 from its drain currents with the drains
held at the SP/SN level and its gates on the real input network, and then
the rest of the mixer with the main pair replaced by a linear copy (its
operating-point current, g1 and output conductance and the measured drain
capacitance, the drawn pair left on the gates as their load). The remainder
is read at the IF output, beside the SP-SN and OP-ON voltages. Figures are
``signoff sim signoff/budlin.toml srcnode`` (commit 28dc2c9 and scratch
copies of it, gm, aux and quad extracted), lower product, dBc.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, sinks x4
     - ss_cold, sinks x4
     - ff_hot, sinks x4
   * - Main pair's own
     - -58.5
     - -58.4
     - -56.5
     - -61.2
   * - Remainder at IF
     - -57.6
     - -63.3
     - -59.0
     - -63.1
   * - SP-SN
     - -52.9
     - -58.6
     - -53.2
     - -61.0
   * - Remainder below the main pair
     - -1.0
     - 4.9
     - 2.4
     - 1.9

Four times the sink current (quad current 1.78 to 2.46 mA at tt) cut the
remainder by 2.2 dB, twice the follower current by 2.8 dB more and 4 mA in
the limiter's second stage 0.5 dB more. A narrower quad gained nothing and
a wider one broke the OTA range rule at ss_cold. Four times the sinks cost
22.09 mW and a DSEN-low gain of 7.94 dB at ff_hot, so the design keeps
three times the sinks (0.75 mA a side), a 3.5 mA second limiter tail and
0.6 mA followers, which give 8.92 and 8.12 dB and 21.2 mW at ff_hot
(``conv``, commit 3634ada). The remainder is not yet 6 dB below the main
pair at any corner. The SP-SN IM3 falls with the square of the RF current
over the quad current, but the quad's own output and the followers make
the rest, and at ff_hot the main pair is so linear that the target asks for
about -67 dBc. The tt remainder before the change comes from the bench's
first version, which gave the linear copy 29 fF of drain capacitance
instead of the measured 45 fF.

The split on the kept design (``signoff sim signoff/budlin.toml srcnode
--corner tt,ss_cold,ff_hot`` on commit fbd21ce, gm, aux and quad extracted)
is below, in dBc for the lower product. The upper product's remainder is
0.5 dB further down at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Main pair's own
     - -58.5
     - -56.6
     - -61.3
   * - Remainder at IF
     - -63.1
     - -59.3
     - -62.7
   * - Quad drains
     - -62.7
     - -60.0
     - -62.3
   * - SP-SN
     - -57.0
     - -52.3
     - -59.3
   * - Remainder below the main pair
     - 4.6
     - 2.8
     - 1.4

The remainder stays 1.4 to 4.6 dB below the main pair's own IM3, short of
the 6 dB that the plan asks for, and ff_hot is the worst. That is where the
aux pair's step stops growing with its current (Design failures, "IIP3
improvement on the phase-aligned design"), and the figure stays on the
pending list.

The headroom rules at the two-tone peak hold on the kept design at every
corner (``make margin`` on commit fbd21ce). The tightest are the quad's
0.055 V at ss_cold, the OTA's common-mode range with 0.106 V at ss_cold,
and the injection PMOS with 0.128 V at ss_cold against its 0.10 V rule. The
main pair's drain keeps 0.19 to 0.20 V and the sinks 0.26 V or more.

Remainder at tt
---------------

.. list-table::
   :header-rows: 1

   * - Design and netlists
     - Aux off, dBc
     - Step over static
     - B, dBc at deg
     - B off axis, dBc
     - Improvement at the static code, dB
   * - First build, schematic (commit f73377f, code 1)
     - -48.5
     - 0.958 at 7.8 deg
     - -51.2 at -135
     - -55.7
     - 1.24
   * - Revised back end, schematic (commit 4f60c47, code 4)
     - -53.4
     - 1.159 at 14.2 deg
     - -66.6 at 66
     - -68.7
     - 5.38
   * - Revised back end, schematic (commit 838f583, code 5)
     - -53.3
     - 1.161 at 13.2 deg
     - -68.4 at 55
     - -72.0
     - 5.74
   * - Same, quad extracted (code 5)
     - -53.1
     - 1.189 at 17.1 deg
     - -61.9 at 77
     - -63.2
     - 3.52
   * - Same, main and aux pairs extracted (code 7)
     - -53.3
     - 1.221 at 16.5 deg
     - -62.1 at 66
     - -64.5
     - 3.64
   * - Same, gm, aux and quad extracted (code 7)
     - -53.2
     - 1.253 at 20.0 deg
     - -58.5 at 74
     - -60.3
     - 2.26
   * - Same, extracted, 0.75 V common-mode drop (code 6)
     - -52.4
     - 1.150 at 21.8 deg
     - -58.2 at 94
     - -58.6
     - 2.83

The revised back end took B from -51 to -68 dBc on the schematic, as the
plan expected. The drawn cells bring it back to about -58 dBc, nearly at
right angles to the g3 axis, and both the quad's and the pairs' extraction
add to it. A larger common-mode drop, which cuts the injection PMOS's own
IM3, changes nothing, so the PMOS is not the source. The rows that carry the
improvement are on the pending list, and Design failures has the
attempts.

Vectors at the three corners
----------------------------

``make ds-vectors`` applied to the normal half of the ``make ds-fine`` run
of 2026-12-23 on commit 1c0439f (circuits as in f2f7e72, gm, aux and quad
extracted), lower product. Two splits are given for each process corner.
The corner's own split takes its two-tone runs (aux off, and aux on at the
chosen code) against the static sweeps at 27 C and 1.8 V, as the
``im3vector`` bench does, so at ss_cold and ff_hot the step ratio also holds
the aux pair's change with temperature. The 27 C split takes the fit's own
two-tone runs at 27 C and 1.8 V at the code the static search picked (7 at
every corner), so sweeps and runs share their conditions.

.. list-table::
   :header-rows: 1

   * - Split
     - Code
     - Aux off, dBc
     - Step over static
     - B, dBc at deg
     - B off axis, dBc
     - Best improvement, dB
     - ds improvement, dB
   * - tt
     - 4
     - -51.3
     - 1.255 at 23.2 deg
     - -55.3 at 79
     - -56.9
     - 2.81
     - 2.80
   * - tt, 27 C split
     - 7
     - -51.3
     - 1.272 at 24.0 deg
     - -55.0 at 79
     - -56.7
     - 2.72
     -
   * - ss_cold
     - 2
     - -48.2
     - 2.223 at 21.8 deg
     - -45.6 at 45
     - -53.7
     - 2.78
     - 2.77
   * - ss, 27 C split
     - 7
     - -49.8
     - 1.823 at 25.1 deg
     - -47.2 at 50
     - -54.8
     - 2.50
     -
   * - ff_hot
     - 7
     - -53.0
     - 0.863 at 28.9 deg
     - -58.7 at 119
     - -58.7
     - 2.88
     - 2.41
   * - ff, 27 C split
     - 7
     - -52.4
     - 1.251 at 27.2 deg
     - -56.6 at 86
     - -57.9
     - 2.74
     -

After commit ab2bac4 gave the trim reference its full current at -40 C, the
same target on the normal half of ``make ds-fine`` of 2026-12-24 (circuits
and benches of commit 9397bae, gm, aux and quad extracted) gives the same rows at tt, ff_hot and the
three 27 C splits, and at ss_cold, code 2: aux off -48.2 dBc, a step of
2.483 over static at 22.3 deg, B -44.2 dBc at 42 deg with -53.6 dBc off the
axis, a best improvement of 2.72 dB and a ds improvement of 2.68 dB. B is
1.4 dB larger there than with the starved reference.

The best improvement is what an in-phase aux g3 of any size could give
against that B, the worse side setting it, and the ds runs reach it within
0.01 dB at tt and ss_cold. At ff_hot the code range ends at 7, and the best
lies beyond it. At every corner the part of B off the g3 axis, -54 to
-59 dBc, holds the improvement near 2.8 dB, where 6 dB needs about -70 dBc.
At ss the remainder is larger than the aux-off vector itself, so there the
static term and B partly cancel before the aux pair acts. The aux step
turns 22 to 29 degrees away from the static term at every corner, which
the fitted trim choice takes into account.

Two-tone improvement at every code
----------------------------------

``make sweep-codes CODES_CORNERS=tt`` (the ``dscodes`` bench, commit
ad86d94, circuits as in e1fd4f1) gives the improvement at tt as 4.90, 5.74,
6.61, 7.53, 8.45, 9.33, 10.06 and 10.49 dB at codes 0 to 7 (Long sweeps,
"Two-tone IIP3 at every trim code"). The static search, the trim fit and
the best code agree on code 7. The improvement still rises from code 6 to 7,
so the top code sits just under the optimum at tt. At ss_cold the fit's
code 7 is again the best of codes 5 to 7, and at ff_hot code 5 is 0.13 dB
better than the chosen code 7, as the step shrinks with current at 85 C.

On the first build the fit chose code 7, which was also the best, and on
commit 4f60c47, before the phase-aligned aux drive, code 2, the best of
eight codes that spanned only 3.8 to 6.1 dB.

Temperature share of the trim current
-------------------------------------

The ``tempshare`` design bench runs the static trim search twice at each
process corner, once at 27 C and 1.8 V and once at the corner's own supply
and temperature, and reads the static cancellation at every code: the aux
pair's static IM3 over the main pair's, with its sign turned, so 1 is the
static null. The run is ``signoff sim signoff/budlin.toml tempshare
--corner ss_cold,ff_hot -j 2`` of 2026-12-23 on commit f3b74ce (circuits as
in f2f7e72, gm, aux and quad extracted), 842 s for both corners.

.. list-table::
   :header-rows: 1

   * - Conditions
     - Code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - ss, 27 C, 1.8 V
     - 0.332
     - 0.365
     - 0.395
     - 0.419
     - 0.440
     - 0.456
     - 0.469
     - 0.477
   * - ss_cold (-40 C, 1.62 V)
     - 0.370
     - 0.407
     - 0.438
     - 0.465
     - 0.488
     - 0.506
     - 0.520
     - 0.530
   * - ff, 27 C, 1.8 V
     - 0.478
     - 0.524
     - 0.563
     - 0.599
     - 0.629
     - 0.657
     - 0.682
     - 0.703
   * - ff_hot (85 C, 1.98 V)
     - 0.400
     - 0.435
     - 0.465
     - 0.493
     - 0.516
     - 0.537
     - 0.556
     - 0.572

On the extracted core the static null lies above code 7 at both corners and
both conditions (extrapolated to codes 67 and 53 at ss, 21 and 33 at ff, at
27 C and at the corner), so the static search picks code 7 everywhere and the
two-tone fit moves the code (code 4 at tt). Holding the 27 C balance at the
code the fit chose would take 0.90 times the aux current at ss_cold (code 2)
and 1.23 times at ff_hot (code 7). The ``trimtable`` bench at tt gives the
code 4 aux current as 63.1, 67.9 and 71.6 uA at -40, 27 and 85 C, about
+0.1 %/K, where about +0.35 %/K is needed. The trim DAC mirrors a constant
reference, so the share seemed to need a self-biased PTAT source.

Two things have changed since. A PTAT source was tried and not kept: it gave
the trim current about +0.37 %/K (``trimtable`` at tt, schematic), yet the ff_hot cancellation at code 7 came out at 0.556 against 0.711 at
27 C (``tempshare`` on that uncommitted variant of commit 8c36be7, gm, aux
and quad extracted), because the aux pair's g3 per unit
current falls faster with temperature than a PTAT current rises. And the
series switch of the trim reference was found starving the DAC at ss_cold,
so the cancellation at ss_cold above was read with about 13 % less aux
current than designed. With the switch removed, the same bench at ss_cold
(``signoff sim signoff/budlin.toml tempshare --corner ss_cold`` of
2026-12-24 on the circuits and benches of commit ab2bac4, gm, aux and quad
extracted, the table read from its sweeps as above) gives:

.. list-table::
   :header-rows: 1

   * - Conditions
     - Code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - ss, 27 C, 1.8 V
     - 0.332
     - 0.365
     - 0.395
     - 0.419
     - 0.440
     - 0.456
     - 0.469
     - 0.477
   * - ss_cold (-40 C, 1.62 V)
     - 0.422
     - 0.460
     - 0.491
     - 0.515
     - 0.534
     - 0.546
     - 0.552
     - 0.553

At code 2 the corner now reads 0.491 against 0.395 at 27 C. Since the
cancellation grows only about as the square root of the aux current between
codes, holding the 27 C balance would take, as a square-root estimate from these
tables rather than a run, roughly 0.65 times the aux current
at ss_cold and about 1.5 times at ff_hot (0.703 against 0.572 in the table
above), a share that follows the aux
pair's g3 rather than its current (Design failures, "Trim current that
does not follow temperature"). Such a share was built later, as the
translinear trim unit of section "Trim current at the supply and
temperature ends".

On the phase-aligned design, with the whole trim current from the PTAT
reference, the same bench (``signoff sim signoff/budlin.toml tempshare
--corner ss_cold,ff_hot`` on commit fbd21ce, gm, aux and quad extracted)
puts the static null far above the code range: extrapolated to code 66 at
27 C and 63 at -40 C for ss, and 25 at 27 C and 100 at 85 C for ff. The
static sweep with the quad held by a static LO therefore no longer tells
where the two-tone balance lies, which the two-tone runs find near code 7
at tt and ss. The share is judged by the two-tone m instead ("Vectors of
the phase-aligned design"). It holds at ss_cold, where m goes from 0.85 at
27 C to 0.98 at -40 C, and fails at ff_hot, where m falls from 0.76 to 0.55
and no trim current brings it back (Design failures, "IIP3 improvement on
the phase-aligned design"). The static ff figures agree with that in sign,
since the null moves from code 25 to 100 as the ff corner heats.

Source-node phase with the aux quad
-----------------------------------

With the aux current on its own quad, the aux step X passes the aux quad's
source node (SPA/SNA) and the aux-off vector A passes the main quad's
(SP/SN). Each node is a pole set by its quad's transconductance and its
capacitance, and the two differ: SPA carries the aux pair's 600 um of drain
and the aux quad's 1.2 mA, SP the main pair's 48 um and the main quad's
1.9 mA. A pole that lags X more than A turns theta negative, and because
both poles slow at the slow corner, an unmatched pair of poles also spreads
theta over the corners.

The first cut (commit dc6bae2, 25 ohm R_lag, gm, aux and quad extracted, the
aux quad from its schematic) read, with ``BUDLIN_CODE="0 3 7"``:

.. list-table::
   :header-rows: 1

   * - Corner
     - m at codes 0 / 3 / 7
     - theta low at codes 0 / 3 / 7, deg
     - theta high, deg
     - Improvement, dB
   * - tt
     - 0.74 / 0.98 / 1.22
     - -20.5 / -15.8 / -11.4
     - -21.1 / -16.4 / -11.9
     - 3.97 / 5.62 / 5.05
   * - ss_cold
     - 0.78 / 1.04 / 1.31
     - -22.5 / -18.6 / -15.0
     - -21.6 / -17.8 / -14.1
     - 3.90 / 4.79 / 3.66
   * - ff_hot
     - 0.74 / 0.91 / 1.05
     - -11.6 / -6.5 / -1.4
     - -14.9 / -9.9 / -5.0
     - 4.78 / 7.42 / 9.86

The trim range halved (replica at 18 fingers) puts m near 1 inside the
codes at every corner, but theta is 10 to 20 degrees too negative at tt and
ss_cold. Copies of commit 97ef88b (aux pair redrawn, aux quad drawn, both
from their extraction) then had R_lag shorted by 0 V sources and ideal
capacitors added on SP and on SN, with code 3 held at tt and ss_cold and
code 7 at ff_hot (``im3vector``, theta and m for the lower / upper
product):

.. list-table::
   :header-rows: 1

   * - SP/SN capacitor
     - tt, code 3
     - ss_cold, code 3
     - ff_hot, code 7
   * - none
     - -11.2 / -11.8 deg, m 1.00, 7.02 dB
     - -15.1 / -14.2 deg, m 1.08, 5.46 dB
     - +5.8 / +2.1 deg, m 1.06, 9.19 dB
   * - 150 fF
     - -5.5 / -6.0 deg, m 0.96, 9.70 dB
     - -5.8 / -4.8 deg, m 1.02, 9.79 dB
     - +8.7 / +5.0 deg, m 1.04, 7.95 dB
   * - 250 fF
     - -0.3 / -0.8 deg, m 0.94, 11.88 dB
     - +1.5 / +2.6 deg, m 0.98, 13.19 dB
     - +11.3 / +7.6 deg, m 1.03, 6.94 dB
   * - 600 fF
     - +17.7 / +16.9 deg, m 0.86, 5.01 dB
     - +20.5 / +21.4 deg, m 0.86, 4.45 dB
     - +23.2 / +19.3 deg, m 1.01, 3.94 dB

Removing the 25 ohm lag alone turned theta by about 4 degrees. The
capacitor turns A after X, 29 degrees at tt, 36 at ss_cold and 17 at ff_hot
for 600 fF, so it pulls the slow corner up more than the fast one. Between
no capacitor and 600 fF the spread of theta over the corners falls from
about 20 degrees to about 6. A also grows with it (-51.6 to -50.4 dBc at
tt), which is why the improvement against the aux pair off is not the
measure of the absolute IIP3 here. We chose 0.2 pF, a MIM capacitor of
9.8 um a side on each node in ``budlin_sink``, between the 150 and 250 fF
copies, and ``make phase-sweep`` reruns the comparison for other sizes.

The ds bench on commit 9aa2879 at ss_cold and ff_hot and on 61d3856 (the
same circuits) at tt, with 0.2 pF, no R_lag and gm, aux, quad and aux quad
extracted, then chose its codes from the trim fit at 27 C and 1.8 V.
The corner's own vectors come from ``meas.post im3vector`` on the run's off
and on records, the fit's from its 27 C runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - IIP3, dBm
     - Improvement, dB
     - theta low / high, deg
     - m
     - m in the 27 C fit
   * - tt
     - 4
     - 19.27
     - 13.71
     - -1.8 / -2.4
     - 1.02
     - 1.01
   * - ss_cold
     - 5
     - 12.68
     - 8.75
     - +1.7 / +2.8
     - 1.13
     - 0.99
   * - ff_hot
     - 1
     - 13.42
     - 6.59
     - -0.2 / -3.6
     - 0.78
     - 0.98

theta is now within 3.6 degrees at every corner, so the improvement at
ss_cold and ff_hot is set by m at the corner's temperature, not by the
angle (Design failures, "IIP3 improvement at ff_hot on the aux-quad
design").

Aux quad benches
----------------

Since commit dc6bae2 the aux pair drains into its own nodes SPA/SNA, which
a quad of its own (``budlin_auxquad``, four 160 um devices at L 0.15 on
QP/QN) commutates into OP/ON. ``budlin_auxsink`` holds the 1.0 mA sinks on
SPA/SNA and a PMOS source at OP/ON that returns the same current, so the
injection PMOS keeps its own. DSEN low and power-down turn both off. The
benches below were extended to cover it. Every run is on the circuits of
dc6bae2, with the main pair, the aux pair and the main quad from their
extraction (capacitance only, fingers merged) and every other cell,
including the aux quad and its sinks, from its schematic.

Headroom at the two-tone peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/budlin.toml margin --corner tt,ss_cold,ff_hot -j 3``
on commit 453d736, trim code 4, DSEN high. The bench now picks each pair
and quad device by its current rather than by its name, because the finger
merge numbers an extracted cell's devices in drawing order (the merged main
pair's XM1 drains SN, the schematic's drains SP). At the positive peak the
pair device with more current drains SP (or SPA), and of the four quad
devices the two gated by QP conduct, the larger one from SP (or SPA) into
OP. The aux drain is held to the larger of the model's VDSAT and 4 kT/q,
because near an inversion coefficient of 0.1 the model's VDSAT (35 to
55 mV) is well under what weak-inversion saturation needs. The rules are
those of the Budlin architecture, section "Operating point".

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
     - tt
     - ss_cold
     - ff_hot
   * - ``m_main_vds``, main drain above VDSAT
     - at least 0.10 V
     - 0.184
     - 0.183
     - 0.171
   * - ``m_quad``, OP above QP high less the quad's threshold
     - at least 0.05 V
     - 0.283
     - 0.095
     - 0.516
   * - ``m_auxquad``, OP above QP high less the aux quad's threshold
     - none given
     - 0.290
     - 0.102
     - 0.523
   * - ``m_aux_vds``, SPA above the larger of VDSAT and 4 kT/q
     - none given
     - 0.283
     - 0.277
     - 0.271
   * - ``m_auxsink``, SPA/SNA sink VDS above VDSAT
     - none given
     - 0.215
     - 0.224
     - 0.192
   * - ``m_auxsource``, aux PMOS VSD above VDSAT at OP/ON
     - none given
     - 0.151
     - 0.114
     - 0.190
   * - ``m_inject``, injection PMOS VSD above VDSAT
     - at least 0.10 V
     - 0.200
     - 0.149
     - 0.252
   * - ``m_sink``, follower sink above VDSAT
     - at least 0.05 V
     - 0.542
     - 0.302
     - 0.798
   * - ``m_ota_cm``, OTA input range on SPA
     - at least 0.10 V
     - 0.277
     - 0.388
     - 0.148
   * - ``m_rf_ratio``, RF share of the quad current
     - at most 0.40
     - 0.271
     - 0.310
     - 0.231

The architecture gives no rule for the four aux rows. Held to the rule of each
one's counterpart (quad, main drain, follower sink, injection PMOS) they
all pass, the aux PMOS source most narrowly (0.114 V at ss_cold). At the
peak the conducting aux quad device carries 1.11, 1.00 and 1.24 mA, SPA sits
at 0.386, 0.358 and 0.395 V, and the aux PMOS returns 0.96, 0.85 and
1.05 mA at tt, ss_cold and ff_hot.

Picking the devices by current moved the main rows, which had read the
merged cells' XM1, the device on the falling side. On the same circuits
the previous bench gave ``m_main_vds`` 0.221, 0.217 and 0.211 V, ``m_quad``
0.290, 0.099 and 0.525 V and ``m_rf_ratio`` -0.238, -0.269 and -0.208, so
the main drain's margin is 34 to 40 mV smaller than that bench showed.

LO edges with both quads
~~~~~~~~~~~~~~~~~~~~~~~~

The limiter bench now loads the limiter with both quads on the macro's
45 fF gate-line estimate. Ideal sinks stand for the main pair and its sinks
(1.94 mA a side, the tt operating point) and for the aux pair and its sinks
(1.2 mA), and the OP/ON sources are set so that the loads carry 1.2 mA.
After is ``signoff sim signoff/budlin.toml limiter --corner
tt,ss_cold,ff_hot -j 3`` on commit 958dea5. Before is the same command on a
copy of commit bc67741 (one quad, 30 fF, 1.78 mA sinks, loads at 1.0 mA)
whose bench only gained the 10 to 90 % readings of 958dea5. The main quad
comes from its extraction and the limiter and aux quad from their
schematics. Edges are those of QP, and QN's agree within 0.2 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before / after
     - ss_cold before / after
     - ff_hot before / after
   * - LO high, V
     - 1.201 / 1.191
     - 1.249 / 1.235
     - 1.124 / 1.114
   * - LO low, V
     - 0.611 / 0.655
     - 0.631 / 0.681
     - 0.618 / 0.649
   * - Swing, V
     - 0.590 / 0.536
     - 0.618 / 0.553
     - 0.506 / 0.465
   * - Rise 10-90 %, ps
     - 236 / 313
     - 243 / 332
     - 237 / 294
   * - Fall 90-10 %, ps
     - 189 / 242
     - 184 / 249
     - 216 / 247
   * - Main quad VGS off, V
     - 0.247 / 0.336
     - 0.303 / 0.405
     - 0.238 / 0.304
   * - Aux quad VGS off, V
     - none / 0.307
     - none / 0.380
     - none / 0.273
   * - SP a quarter period after the crossing, against the limiter's V_T, mV
     - -18 / -57
     - -36 / -79
     - +5 / -27

The second quad and the larger gate line slow the edges by 14 to 37 %
and take 41 to 65 mV off the swing, mostly at the low level. The LO high
level now ends 10 to 18 mV under the regulated level (within 9 mV
before), and SP sits 27 to 79 mV under V_T at the quarter period, part of
it from the larger stand-in current (1.94 against 1.78 mA). Both
quads see the same gate levels, because they hang on the same QP/QN lines.
The tt deck of 958dea5 with 400 fF in place of the 60 fF stand-in on
SPA/SNA moved the edges by 2 % (rise 319 ps, fall 237 ps), so the result
does not depend on that estimate. The supply into the limiter is unchanged
(4.15 mA at tt).

Common-mode loop at both DSEN states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``cmloop`` breaks the OP/ON common-mode loop at the injection gates with the
quads held static. It now runs DSEN high at codes 0, 4 and 7 and DSEN low
at code 4, and prints the worst as ``phase_margin_deg`` (row ``cmloop_pm``,
at least 45 degrees). ``signoff sim signoff/budlin.toml cmloop --corner
tt,ss_cold,ff_hot -j 3`` on commit db85933:

.. list-table::
   :header-rows: 1

   * - Case
     - tt, deg (UGF, MHz)
     - ss_cold, deg (UGF, MHz)
     - ff_hot, deg (UGF, MHz)
   * - DSEN high, code 4
     - 56.5 (37.6)
     - 54.2 (42.2)
     - 61.5 (31.6)
   * - DSEN high, code 0
     - 58.0 (35.5)
     - 55.8 (39.8)
     - 61.4 (31.6)
   * - DSEN high, code 7
     - 56.6 (37.6)
     - 54.3 (42.2)
     - 60.2 (33.5)
   * - DSEN low, code 4
     - 56.5 (37.6)
     - 54.0 (42.2)
     - 61.5 (31.6)

The worst is 53.98 degrees at ss_cold with DSEN low. At each corner the
four cases agree within 1.8 degrees, as the aux PMOS return intends, so
the injection PMOS keeps its current and its gm in both states. The
loads' drop stays at 0.700, 0.683 and 0.710 V within 0.4 mV over the four
cases.

``cmstart`` now starts the macro with DSEN high and with DSEN low, each from
power-down and from every node at VSS, and prints the worst as
``op_error_mv`` (row ``cm_start``, at most 10 mV). ``signoff sim
signoff/budlin.toml cmstart --corner tt,ss_cold,ff_hot`` on commit cd96bfb:

.. list-table::
   :header-rows: 1

   * - Case
     - tt, mV
     - ss_cold, mV
     - ff_hot, mV
   * - DSEN high, from power-down
     - 1.195
     - 1.511
     - 1.130
   * - DSEN high, from VSS
     - 1.134
     - 1.322
     - 1.105
   * - DSEN low, from power-down
     - 0.876
     - 0.839
     - 0.957
   * - DSEN low, from VSS
     - 0.840
     - 0.849
     - 0.945

Noise with the aux quad
~~~~~~~~~~~~~~~~~~~~~~~

The noise bench drives ``budlin_open``, whose QP/QN lines reach both quads,
from static sources at the limiter's levels, so the aux quad is frozen with
the main one. With DSEN high its sinks and PMOS return carry current and
their noise reaches OP/ON through the conducting aux quad devices. A
breakdown of the output noise at 1.01 GHz at tt (the bench's deck with
per-device contributions, same commit) puts 9.2 % of the output noise power
in ``budlin_auxsink``, 0.9 % in the aux quad and 0.6 % in the aux pair with
DSEN high, and 0.02 %, 0 and 0 with DSEN low, so the penalty counts them.
``signoff sim signoff/budlin.toml noise --corner tt,ss_cold,ff_hot`` on
commit db85933 gives ``nf_penalty_db`` -0.08, +0.16 and -0.46 dB at tt,
ss_cold and ff_hot (row at most 1 dB, stretch).

Step of the start-up benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

wake, latch and cmstart read bias settling, so their step was tried
coarser. Under the LO the truncation error control keeps the step near
25 to 30 ps. A step cap of 40 ps alone therefore traded accepted steps for
rejected ones (15,484 of 55,579 in cmstart's 1.2 us run from power-down
at tt) and saved no CPU, and a longer print step changes only the output.
With the cap at 50 ps and trtol at 40 the runs take 43 to 51 % less CPU. CPU is the user time of
``/usr/bin/time -v signoff sim signoff/budlin.toml BENCH --corner tt -j 1``
with other jobs on the machine, which moves it by up to 10 % (copies of
the wake and latch decks with the same step took 179 and 207 s). The
20 ps column is the benches of commit cd96bfb (the DSEN-high-only cmstart
that of dc6bae2), the 40 ps column copies of
them with only the cap changed, and the last column commit bba1bdc for
wake and latch and a copy of cmstart with the same change.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt, s, 20 ps cap
     - 40 ps cap
     - 50 ps cap, trtol 40
     - Figure at tt / ss_cold / ff_hot, 20 ps cap
     - Same, 50 ps cap, trtol 40
   * - wake
     - 290
     - 280
     - 164
     - 0.45 / 1.0 / 0.4 us
     - 0.45 / 1.0 / 0.4 us
   * - latch
     - 338
     - 352
     - 193
     - 0.45 / 0.70 / 0.45 us
     - 0.45 / 0.70 / 0.45 us
   * - cmstart, DSEN high only
     - 151
     - -
     - -
     - 1.195 mV at tt
     - -
   * - cmstart, DSEN high and low
     - 283
     - 281
     - 140
     - 1.195 / 1.511 / 1.130 mV
     - 1.159 / 1.514 / 1.020 mV

The wake times step by 0.05 us (half an IF period), and they did not move
at any corner. The final supply current moved by at most 0.06 %, and both
posts accepted every run. wake and latch take the coarser step (commit
bba1bdc). cmstart keeps its 20 ps cap. Its figure is a mean of OP/ON over
0.2 us against the operating point, and halving the cap moves it by
0.058 mV at tt and 0.064 mV at ff_hot (1.253 and 1.066 mV in single runs
of its DSEN-high start from power-down with a 10 ps cap). The coarser step moved it by 0.11 mV at ff_hot, outside that
resolution, although still nearer the 10 ps figure than the 20 ps one.
With DSEN low added, cmstart costs about 130 s more CPU per corner, while
wake and latch save about 126 and 145 s.

Trim current at the supply and temperature ends
-----------------------------------------------

Since commit d18be53 the trim unit comes from a two-stage weak-inversion
translinear loop in ``budlin_dsbias``. Each stage sets its source node
U_T ln(2 I_in / I_div) above VSS, so the unit is I_P cubed over (I_S I_Z):
I_P is the PTAT reference, I_S a supply-sense current through a
low-threshold PMOS diode and two res_high_po from VDD (with a PTAT lift
into the resistor), and I_Z a copy of IREF. The code k scales the unit by
1.2 to the power k: TRIM0 adds a fifth to the first stage's input, TRIM1
0.44 to the second's, and TRIM2 1.07 times the output mirror, each through
a PMOS source switch. The aux pair's weak-inversion g3 goes as its current
over (n kT/q) cubed, so a unit rising about as T cubed holds the step over
temperature, and the falling supply raises it where the aux-off IM3 grows.

The unit current, from the ``ptatstart`` bench's operating point at tt
(``signoff sim signoff/budlin.toml ptatstart --corner tt --at
temp=-40,27,85 --at vdd=1.62,1.8,1.98`` on the circuits of commit d18be53,
schematic), in uA:

.. list-table::
   :header-rows: 1

   * - Temperature
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - -40 C
     - 11.39
     - 8.11
     - 6.15
   * - 27 C
     - 25.44
     - 17.99
     - 13.55
   * - 85 C
     - 44.81
     - 31.96
     - 23.93

At 1.8 V it rises 1.78 times from 27 to 85 C and falls to 0.45 from 27 to
-40 C, against 1.70 and 0.47 for the cube of absolute temperature, and at
27 C it is 1.87 times larger at 1.62 V than at 1.98 V.

The ``trimtable`` design bench reads the aux current of one side and the
aux pair's static g3 at its operating point through ``budlin_dsbias``, with
SP/SN held (tt, ``--at temp=-40,27,85 --at vdd=1.62,1.98`` and the corner
itself, on the same circuits, schematic). At 27 C and 1.8 V the codes give
28.5, 34.1, 40.6, 48.4, 58.8, 70.3, 83.6 and 99.4 uA, steps of 1.19 to
1.21. At code 5, the code that tt chooses:

.. list-table::
   :header-rows: 1

   * - Conditions
     - Aux current, uA
     - g3, A/V3
   * - -40 C, 1.62 V
     - 46.1
     - 0.166
   * - -40 C, 1.98 V
     - 25.9
     - 0.106
   * - 27 C, 1.62 V
     - 96.4
     - 0.156
   * - 27 C, 1.8 V
     - 70.3
     - 0.122
   * - 27 C, 1.98 V
     - 53.8
     - 0.098
   * - 85 C, 1.62 V
     - 161.3
     - 0.147
   * - 85 C, 1.98 V
     - 91.9
     - 0.093

The static g3 at a held code now moves by at most 6 % over temperature at
either supply, where with the PTAT current the step at 85 C fell to about
0.70 of its 27 C size (Design failures, "IIP3 improvement at ff_hot on the
aux-quad design"), and it is
about 1.6 times larger at 1.62 V than at 1.98 V. The two-tone improvement
at every end with the code of 27 C and 1.8 V held is the ds bench's, in
the CI run named in the overview's "Results".
