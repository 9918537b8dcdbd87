Design failures
===============

Each failure met while designing Budlin is kept here with its cause and the
fix. Figures come from the schematic netlists, run through
``signoff sim signoff/budlin.toml BENCH --corner CORNER`` unless a line says
otherwise.

Limiter
-------

Second-stage tail in triode at ss_cold
   With the first LO high level and swing, the tail of the second CML stage
   sat below its saturation voltage at ss_cold, so the QP/QN swing and the
   LO high level both sagged. We cut the swing, moved the first stage's gate
   bias to VDD - 0.30 V, widened the pair and added the level-shift replica
   (R11), which brought the tail back into saturation (``limiter`` bench at
   the three corners).

LO termination at 53.7 ohm
   One short res_high_po per pin read 7 % high, because the kit's model adds
   end resistance that matters at short lengths. Three 150 ohm resistors in
   parallel give 50 ohm within 1 % (``limiter`` bench).

Main pair 15 % below its current
   The VBGM replica was one diode-connected main-pair finger, so its drain
   sat at VBGM (0.85 V at tt) while the pair's drains sit at SP (0.58 V).
   At L 0.15 the drain-induced barrier lowering then left the pair at
   2.48 mA instead of 3 mA at tt, and the quad at 1.27 mA instead of 1.7 mA
   (operating point of the ``loop`` deck). Raising the replica to 150 uA gave
   2.93 mA at tt but 2.45 mA at ss_cold and 3.44 mA at ff_hot, and with the
   macro's own bias in the margin bench the RF peak reached 86 % of the quad
   current at ss_cold against the 75 % rule. The replica's drain is now held
   near the SP level by a cascode (MGMC) at the quad's current density, whose
   gate sits 0.4 V under VDD like the limiter's LO high. The pair then runs
   at 2.90, 2.72 and 3.14 mA at tt, ss_cold and ff_hot, and every rule of the
   margin table holds at the three corners (``make margin``, RF peak at 74 %
   of the quad current at ss_cold).

Second limiter stage off device conducting at ff_hot
   With the LO high level regulated down to the replica's level (about
   1.2 V), the first stage's loads and gate bias still hung from VDD, so the
   second stage's inputs sat too high for its tail and the off device kept
   conducting at ff_hot, where the swing fell to 0.36 V (``limiter`` at
   ff_hot, schematic, before commit 8788745). The first stage's loads and gate bias now hang from the
   regulated node too, and the second stage's loads went from 160 to
   180 ohm, which gives 0.46 V of swing at ff_hot.

OTA input range at ss_cold with the replica's SP/SN level
   With an SP/SN target of 0.45 V, SP/SN settled at 0.41 V at ss_cold and
   the aux bias OTA's PMOS input pair kept only 0.067 V of range against the
   0.10 V rule (``margin`` at ss_cold, schematic, before commit 8788745). The target went to 0.38 V, which
   leaves 0.11 V there and still 0.22 V above the main pair's saturation
   voltage at every corner (``make margin`` on the design of commit 8788745).

Gain with DSEN low under 8 dB at ff_hot
   With 600 ohm loads the CI run of commit 8788745 gave 8.24 dB at ff_hot
   with DSEN high and 7.27 dB with DSEN low, where the resistors sit at their
   low corner and the aux pair's share of Gm is lost. The loads went to
   760 ohm under the same 0.75 V drop, so they carry about 1.0 mA and the
   injection PMOS the rest, which gives 9.54 and 8.59 dB there (``conv`` at
   ff_hot). Every margin rule still holds, the quad's at ss_cold with
   0.062 V (``make margin`` on the design of commit f2f7e72).

Input network and auxiliary bias
--------------------------------

Trim range above the IM3 null
   The first trim DAC was sized for a 1 mm auxiliary pair and the small-signal
   g3 null, and gave 229 to 493 uA per side. In the trim search at tt every
   code left more static IM3 than the auxiliary pair off (-50 to -54 dBc
   against -57 dBc), because the aux pair over-cancelled. The swept
   transfer with VBAUX forced showed the null near 0.50 V, about 55 uA per
   side. The replica mirror went from 1/4 to 1/16 of PSUM and the replica
   from 10 to 18 fingers, which moved the codes to 32 to 69 uA
   (``trimtable``) and put the search's null at code 6 (``ds`` at tt). The
   searches at ss_cold and ff_hot then found their nulls above code 7, so
   the mirror went to 1/10 of PSUM, which gives 55 to 117 uA at tt with a
   span of -32 to +30 % in g3 and steps uniform within 9 % (``trimtable`` at
   the three corners). The searches now choose interior codes at every
   corner.

Trim range below the null after the back end was revised
   With the first build's trim DAC, the revised back end's static search at
   tt fell all the way to code 7 (-73.4 dBc there and still falling), since
   the quad no longer compressed and the null sat at the aux pair's own
   cancellation (``ds`` at tt, schematic, before commit 4f60c47). The replica's share of PSUM went
   from 1/10 to 0.15 and the nulling resistor from 15 to 10 kohm with it,
   which put the static null at code 4 at tt and kept 78 degrees or more in
   the replica loop (``loop`` at the three corners, commit 4f60c47).

Trim current that does not follow temperature
   The ``tempshare`` design bench runs the static search at 27 C and 1.8 V
   and again at the corner's own supply and temperature, and reads the
   static cancellation at each code, the aux pair's static IM3 over the
   aux-off IM3 with its sign reversed (design of commit 31c6593, rerun on f3b74ce with the same figures, drawn
   cells extracted). At the code chosen at 27 C it rises from 0.395 to 0.438
   at ss_cold (code 2) and falls from 0.703 to 0.572 at ff_hot (code 7), so
   the trim current would have to be 0.90 times its value at ss_cold and
   1.23 times at ff_hot to hold the 27 C balance. That is a temperature
   coefficient of about +0.35 %/K, and the trim current has +0.1 %/K
   (``trimtable`` at tt, -40, 27 and 85 C, code 4). Only the base share
   comes from the delta-VGS branch (MPTAT, RPTAT), and that branch itself
   gives only +0.1 %/K, because MREF runs in strong inversion at 25 uA (a
   scratch operating point of the branch alone). The DAC bits mirror the
   constant VBND, so no split of the base between MPTAT and MFIX can reach
   the figure. A source near +0.35 %/K for the whole trim current needs a
   self-biased PTAT cell with its own start-up, with the DAC mirrored from
   it.

   A self-biased PTAT cell was then tried on an uncommitted variant of
   commit 8c36be7 and not kept. It was a beta multiplier in moderate
   inversion (1 to 8 nfets at L 4 um, about 18 kohm of res_high_po, 48.5 uA
   out at tt and 27 C) with a start-up, feeding VBND less 25 uA mirrored
   from IDS. The ``trimtable`` bench at tt (schematic) gave
   the code 4 aux current 0.742
   and 1.211 times its 27 C value at -40 and 85 C (about +0.37 %/K), with
   every code at 27 C within 0.05 % of the constant reference. Yet
   ``tempshare`` at ff_hot (gm, aux and quad extracted) read 0.556 at code 7
   against 0.711 at 27 C, no closer than before, because the aux pair's g3 per unit current falls
   faster with temperature than the current rises (``trimtable`` g3 at code
   4 of 0.183, 0.119 and 0.085 at -40, 27 and 85 C) and the cancellation
   grows only about 1.44 times for the 2.1 times current between codes 0
   and 7. The ss_cold ``tempshare`` run reached its 20-minute limit in gmin
   stepping with the new cell, the 27 C level followed res_high_po (about
   -22 % at ss and +34 % at ff), and DSEN low cost about 60 uA more, so the
   cell was dropped. Holding the balance needs a share that tracks the aux
   pair's g3 rather than its current, which the translinear trim unit of
   commit d18be53 gives (section "IIP3 improvement at the supply and
   temperature ends").
   Both static nulls lie above code 7 on the drawn core (extrapolated near
   code 67 at ss and 21 at ff at 27 C), so the codes follow the two-tone
   fit, which the remainder B sets.

Trim reference starved at ss_cold
   IDS reached the trim DAC's diode MREF through a series nfet switch, MSWI,
   that opened the reference when the aux pair was off. At ss, -40 C and
   1.62 V its source sat at 0.79 V and its gate at the supply, so it had
   0.83 V of gate drive, close to its threshold with the body effect. The
   PMOS source of IDS in budlin_bias left saturation and MREF took 17.8 uA
   instead of 23.2 uA (scratch operating point of the ``trimtable`` circuit
   on the variant above, schematic). The ``trimtable`` bench on commit
   8c36be7 (schematic) gave 29.5 to 63.0 uA of aux current over the codes at
   ss_cold (39.2 uA at code 2). The switch is removed, and MREFPD alone
   pulls IDS to VSS when the aux pair is off, taking its 25 uA (45 uW) in
   that state. The same bench now gives 33.4 to 73.7 uA at ss_cold (45.0 uA
   at code 2), 41.24 to 87.70 uA at tt against 41.24 to 87.68 uA on commit
   8c36be7 (0.03 % more at code 4), and ff_hot within 0.02 %. The pd bench
   still meets its row at the three corners (0.245 uA at most, at ff_hot).
   The ds bench at ss_cold, with the full current, gives 2.68 dB of
   improvement at code 2 against 2.77 dB with the starved switch, and 6.77
   dBm against 6.86 dBm, because the aux pair now cancels more than the 27 C
   balance wants at -40 C (Linearity records, "Temperature share of the trim
   current"). At tt the figures move by 0.0003 dB (8.4515 dBm and 2.8043 dB
   at code 4, against 8.4512 dBm and 2.8040 dB). The ds runs are ``signoff
   sim`` at tt and ss_cold of 2026-12-24 on the circuits and benches of
   commit ab2bac4, gm, aux and quad extracted.

Injection headroom with fast passives
   ``make crossings`` (commit d286aa3, circuits as in f2f7e72, gm, aux and
   quad extracted) found the injection PMOS margin 0.096 V at ss_cold_lowrc
   (ss, -40 C, 1.62 V, fast passives) against its 0.10 V rule, and 0.090 V
   once the trim reference's series switch was removed. The common-mode
   drop was a 25 uA VBNLO unit through a res_high_po, so it followed the
   sheet and fell from 0.70 V at ss_cold to 0.53 V there, and OP moved up
   towards the PMOS.

   A first fix, a divider of matched res_high_po across the supply (0.425
   VDD), kept every rule at the margin bench's eight corners (0.208 V at
   ss_cold_lowrc) but put 0.85 V of drop under OP at 1.98 V, which took
   0.18 dB of gain at ff_hot, and the DSEN-low gain there fell to 7.88 dB
   against 8 dB (conv, copy of c38ef34 with the divider). The drop now
   comes from the VGS of a W 2 um, L 1 um NMOS diode hung from VDD at about
   20 uA, a density near its zero-TC point once its body effect is counted,
   through a divider of matched res_high_po (0.70 of it, about 6 uA of
   VGS/R). It holds 0.66 to 0.72 V at the binding corners and the six
   crossings, and the injection margin at ss_cold_lowrc is 0.202 V
   (margin at eight corners, commit e1fd4f1). The gains at the binding
   corners moved by at most 0.02 dB (conv at tt, ss_cold and ff_hot).

Gain with DSEN low at 1.62 V, fast process, 85 C
   At ff_hot_lowv (ff, 85 C, 1.62 V, fast passives) the gain is 8.13 dB
   with the aux pair on and 6.47 dB with DSEN low (conv, commit e1fd4f1),
   against 8 dB. The phase-aligned aux drive supplies 1.66 dB of the gain
   there, against 0.88 dB on the design that ``make crossings`` first ran
   (7.97 and 7.09 dB). Three attempts were run, each at ff_hot_lowv with the
   margin bench at ss_cold alongside, on copies of c38ef34 with the drop
   divider in place:

   1. Loads from L 5.1 to 5.9 um (1 dB more load resistance). The gain at
      ff_hot_lowv rose to 8.79 dB, 7.16 dB with DSEN low. At ss_cold the
      quad margin fell to 0.043 V and the injection margin to 0.053 V, since
      the margin bench's peak swing grows with the load. Reverted.
   2. Second limiter stage loads from L 1.9 to 2.3 um (20 % more LO swing).
      8.09 dB and 6.41 dB with DSEN low, within 0.03 dB of no change, so the
      quad already switches fully there. Reverted.
   3. IREF 11 % higher at ff_hot_lowv, which brings the main pair's current
      back to its value at 1.98 V (1.38 to 1.53 mA) and stands for a bias
      without supply sensitivity. 8.67 dB and 7.07 dB with DSEN low, for
      1.7 mW more.

   ss_cold, also at 1.62 V, has 4.6 dB more gain than ff_hot_lowv from
   mobility at -40 C and a 24 % higher sheet (slow passives at -40 C against
   fast ones at 85 C), and its margin rules are already at 0.071 V (quad)
   and 0.112 V (injection). Neither the loads nor the main current can rise
   at 1.62 V without breaking them. Holding the gain over the range wants a
   main-pair bias whose gm follows the loads (gm times R held by a
   resistor-referenced bias), which moves the main pair off the density that
   its g3 cancellation is built on. The row stays on the pending list. The
   best DSEN-low figure of the three is 7.16 dB (attempt 1, which breaks the
   ss_cold margins), and the design as built has 6.47 dB.

Wake-up of 2.15 us
   The aux gates followed VBAUX through 15 kohm and the 28 pF coupling
   capacitors, a 0.45 us time constant, so the supply current crept up for
   3 us after VBAUX had settled (``wake`` at tt, 2.15 us against 2 us). The
   aux gate-bias resistors went to 4 kohm, which loads each pin with less
   than 1 % of its 25 ohm source. Wake then took 0.4 us.

Replica loop at 37 degrees
   The smaller trim current cut the replica's gm by about four, and the
   nulling resistor, sized near 1/gm of the old replica, left the zero in the
   right half-plane (``loop`` at tt, code 0). The resistor went from 3 to
   15 kohm, near 1/gm of the replica at code 0, and the margin rose to
   60.5 degrees, and to 81.4 degrees worst over the corners once the trim
   range moved up (CI run of commit 301b795).

Two-tone VBAUX check refused ripple
   The first VBAUX check took the peak-to-peak value over the window. The
   beat of the two tones reaches VBAUX through the SP/SN sense filter as
   1.6 mV of 5 MHz ripple, while the mean moved by less than 0.1 mV. The
   check now compares the means of the two window halves, each a whole period
   of the 5 MHz grid, so ripple drops out and drift stays.

IIP3 improvement below 6 dB
---------------------------

The CI run of commit 301b795 gives an IIP3 of 5.33 dBm at tt with the aux
pair on and trimmed, so the specification's 0 dBm holds, but the improvement
over the aux pair off is only 1.24 dB at tt, 1.98 dB at ss_cold and 0.74 dB
at ff_hot (codes 1, 5 and 5), against 6 dB. The cause is the back end, not
the auxiliary pair. The ``backend`` bench drives the quad, loads, follower
and limiter from a linear transconductor with the main pair's current and g1,
and reads an IIP3 of 1.89 dBm at tt, where the plan budgets +15 dBm. The
quad compresses at 1 GHz. The bleed takes close to half of the main current
to keep the stack inside 1.62 V, so the two-tone peak swings the quad current
by about 68 % (``margin`` at tt). We think the SP/SN capacitance then takes a
share of the RF current that grows as the quad's 1/gm rises near cut-off,
which fits the runs below (more quad current, a narrower quad and sharper LO
edges each help) but was not isolated. The static trim search can't see any
of this, because it holds the quad still. At tt it finds a clean static null
while the two-tone IM3 of the whole mixer stays near -51 dBc.

Three attempts were made, all judged at tt. The first two were run before
the VBGM replica was corrected (main pair at 2.48 mA), the third partly
after.

1. Trim on the static null, which is the plan's method. ``make ds-fine``
   (first half, design of commit 2b043b7) chose codes 1, 3 and 5 and gave
   1.70, 2.40 and 0.90 dB at tt, ss_cold and ff_hot. With the VBGM replica
   at 150 uA the CI run of commit bd32d20 gave 1.34, 2.51 and 0.48 dB, and
   with its drain held near SP the CI run above gives 1.24, 1.98 and
   0.74 dB.
2. More aux current than the static null, to cancel the back end's
   compression as well. Scratch two-tone runs of the tt deck at code 7 with
   the replica mirror widened 1, 2, 4, 6, 8 and 12 times gave IIP3 of 5.5,
   7.2, 8.8, 8.0, 6.7 and 4.3 dBm against 3.7 dBm with the aux pair off. The
   best improvement is 5.1 dB (4 times, about 270 uA per side), still short
   of 6 dB, and no static criterion would choose it.
3. A more linear back end inside the headroom. Scratch copies of the first
   ``backend`` deck (main pair typed in at 2.93 mA, 1.53 dBm) with a 96 um
   quad, a 200 um bleed, or a faster second limiter stage (120 ohm loads,
   4 mA tail) gave 2.0, 2.1 and 1.9 dBm. With ideal stand-ins in the same
   deck, halving the bleed gave +4.9 dB and an ideal square LO +5.0 dB, but
   the extra quad current costs 0.13 V of load drop at ss_cold, where the
   margin table leaves 0.06 V on the main pair's drain and 0.10 V on the
   quad. Restoring the main pair from 2.48 to 2.93 mA, which raises the quad
   current by a third, moved the back end from 0.78 to 1.93 dBm and the
   whole mixer's IIP3 from 5.39 to 5.43 dBm at tt.

The best figure recorded is 2.51 dB (ss_cold, commit bd32d20). The design as
it stands gives 1.98 dB at ss_cold and 1.24 dB at tt. The row stays on
the pending list. Closing it needs a back end that holds IIP3 near +15 dBm at
1 GHz within the 1.62 V stack, which changes the architecture and goes to a
review of its own first.

The first build's ``backend`` bench has since been replaced by the
``im3vector`` bench, which reads the remainder B from the whole mixer.

IIP3 improvement below 6 dB on the revised back end
---------------------------------------------------

The revised back end (48 um main pair, 600 um aux pair, 600 ohm loads,
PMOS injection at OP/ON, SP/SN sinks) brought the remainder B on the
schematic from -50.7 to -68.4 dBc at tt, with -72.0 dBc off the g3 axis
(``im3vector`` at tt on the schematic netlists of commit 838f583, lower
product). Once the drawn gm, aux and quad are simulated from their
extraction, B rises to -58.5 dBc at 74 degrees (-60.3 dBc off the axis),
and the aux pair's step grows from 1.16 to 1.25 times its static prediction
and turns from 13 to 20 degrees (same bench and commit, extracted cells).
We read that remainder as a fixed vector nearly at right angles to the g3
axis, which no trim code could cancel. That reading was wrong. Later runs
(Linearity records, "Phase-aligned aux drive") show no fixed remainder: the
capacitance that the layout adds on SP/SN turns the aux-off vector A one way
and the aux step X the other, and the angle theta between X and -A sets how
far any code can go (the magnitude of A times sin theta at best). The split into a static term
and B put that angle into B.

Three attempts were made on the revised design.

1. Static trim search, schematic netlists (``ds`` at the three corners,
   design of commit 4f60c47 with the trim range centred): 5.38, 2.20 and
   4.39 dB at tt, ss_cold and ff_hot (codes 4, 7 and 5). ``make ds-codes``
   at tt on the same design gave its best, 6.05 dB, at code 2, two codes
   below the static null, so the fit of the trim choice was added.
2. Fitted trim code, drawn cells extracted (``ds`` at the three corners,
   design of commit 838f583 with the fitted choice): 3.28, 3.29 and 2.84 dB (codes 1, 1 and
   5). Runs with only the quad extracted, or only the two pairs, gave
   3.52 and 3.64 dB at tt, with B at -61.9 and -62.1 dBc, so both parts of
   the layout add to it.
3. Injection PMOS at 0.55 mA under a 0.75 V drop, which lowers its own IM3
   by more than 20 dB by hand: 2.83 dB at tt with the drawn cells extracted
   (``im3vector``, static code 6), B at -58.2 dBc and 94 degrees. The
   PMOS's output conductance is not the cause.

The best figure on the drawn core is 3.29 dB (ss_cold, attempt 2), and on
the schematic 6.05 dB (tt, code 2 of attempt 1). The final design (760 ohm
loads, LO high from the replica) gives 2.80, 2.77 and 2.41 dB at tt, ss_cold
and ff_hot on the drawn core (CI run of commit f2f7e72). The row stays on the
pending list. Closing it needs an aux path whose dynamic IM3 matches its
static g3 in phase at 1 GHz, for example a matched phase correction on the
aux gates, and that is a change to the architecture.

Common-mode loop
----------------

IM3 products 15 degrees apart at ff_hot
   With the aux pair on, the lower and upper IM3 products' theta read -1.5
   and -16.0 degrees at ff_hot (-20 dBm per tone, code 7), and the OP/ON
   mean carried 2.96 mV at the 5 MHz beat. The loop crossed at 9 to 14 MHz,
   so at 5 MHz it lowered the common-mode impedance at OP/ON only from about
   580 to 270 ohm a side. The second stage of the loop is now ten times
   wider and carries 250 uA, which puts the crossing at 33 to 45 MHz, and a
   PMOS helper pair whose gates take the OP/ON mean through 1.4 pF adds a
   common-mode conductance that damps the loop. The beat fell to 0.44 mV and
   the products moved to -0.6 and -1.8 degrees (``BUDLIN_CODE=7 signoff sim
   signoff/budlin.toml im3vector --corner ff_hot``), with the loop's margin
   at 53 degrees worst (``cmloop`` at ss_cold).

Helper pair took the whole injection current
   A first helper had its gates driven from a copy of the loop's second
   stage into a 30 kohm resistor, so that it would integrate over the
   beat. Its DC gain was close to the main loop's 48 dB, so the two loops
   shared the DC correction, and at ff_hot the helper ended up carrying
   0.79 mA while MINJP fell to 1 uA (scratch AC runs on the schematic). The
   helper's gate now takes its DC level from a replica through 100 kohm and
   sees OP/ON only through capacitors, so the main loop alone sets the DC
   operating point.

Benches
-------

Extracted cells six times slower
   Magic extracts a device a finger, so the drawn gm, aux and quad added
   about 400 transistors, and one ``conv`` run went from 1 to 6 minutes at
   tt (commit 838f583), which would have put CI far over its 30 minutes. The benches now
   simulate the extraction with each device's parallel fingers merged into
   one device with the summed widths and junction areas
   (``layout/merge_fingers.tcl``), which keeps every extracted capacitor and
   brought the run back to 1.2 minutes with the same gain within 0.01 dB.

CI over its 30 minutes
   ``.ci/run`` took 2649 s on a clean clone of commit 5061fae and 2184 s on
   the next landing. signoff already runs every ngspice on one thread, so
   the time went into work done twice and into runs that waited. The model
   bench's two-tone point at tt repeated the ds bench's trim search, its fit
   and the two-tone runs at tt, about 25 CPU-minutes. The trim search ran
   its nine DC sweeps in one deck (5.8 minutes alone), and the aux-off
   two-tone runs waited behind it although they don't depend on the code.
   The model's two tones now run inside the ds bench at tt against that
   bench's own transistor runs, the search runs as three decks side by
   side, and the aux-off runs start with the search. A ds run at tt went
   from 20.5 minutes in that CI run to 11.5 minutes run alone, with the same
   code and figures to the fourth decimal (``signoff sim`` of the ds bench
   at tt, 2026-12-24, before the model part joined it).

   The phase-aligned design took CI to 2224 s again (landing of commit
   03aff6a), with the spec check at about 1990 s. The check was CPU-bound,
   with 13 to 14 ngspice runs on the 8 cores on average, and the ds bench
   at ss_cold and ff_hot waited on its static search before its fit runs
   could start. The fit now uses two fixed codes and starts with the
   aux-off runs, the search runs only at tt, each two-tone run lasts 1 us
   (tones from 0.5 us, figures within 0.04 dB of the 1.5 us runs), and the
   wake and lofeed runs are shorter. ``.ci/run`` on a clean clone of
   commit a00bb56 took 1706 s, the spec check 1450 s.

Operating-point failures in the g sweeps at ss_cold
   The composite sweep ran to +-0.15 V per gate, where the main and aux pairs
   pull SP below the quad's reach at ss_cold and the operating point is
   lost. The sweep now spans +-0.10 V, still more than twice the two-tone
   peak per side, and the node set starts SP at VDD - 1.25 V.

Floating LO nodes in the trim search
   The search deck uses the macro without its limiter, and the LO source
   resistors were left open at one end, a singular matrix at every point.
   Their far ends are now grounded.

Scratch runs outside signoff
   Decks run by hand without the HSPICE compatibility mode failed on the
   kit's model scale. Scratch runs use the same .spiceinit as signoff
   (``set ngbehavior=hsa``). Parameters written as ``{vdd}`` are not
   replaced inside ``.control``, so every control value is taken from a
   vector of the run.

Main pair's drains held at 0.23 V in the srcnode bench
   The first version of the bench took the SP/SN level and the main pair's
   g1 from an operating point of the whole macro with the LO pins at DC.
   The limiter's input is AC-coupled, so the quad sat balanced with both
   gates 0.27 V under the LO high level, and SP came out at 0.228 V against
   0.38 V in operation (g1 11.7 mS instead of 13.3 mS at tt). The bench now
   holds the quad gates at the corner's own LO levels from a short limiter
   transient, as the margin table does. The model's capacitance figures for
   the drain also left out the overlap (0.2 fF of intrinsic Cgd against
   45 fF in all), so the drain capacitance of the linear copy is taken from
   an .ac run of the drawn pair instead.

Noise penalty read after the IF buffer
   The noise bench read its frozen-quad .noise estimate at IFP/IFN at
   1.01 GHz. There the OP/ON pole (the loads with their MIM capacitors)
   attenuates the signal and every noise source ahead of the IF buffer by
   more than 20 dB against their level at the 10 MHz IF, while the
   buffer's own noise is not attenuated, so the buffer's noise counted that
   much too heavily and hid the noise of the aux quad's sinks and PMOS
   return. The CI run of commit 0f22419 read -0.30, -0.07 and -0.66 dB at
   tt, ss_cold and ff_hot, and the negative sign was taken for gain. The
   estimate is now read at OP/ON, ahead of the buffer (commit cc409bd).
   Read there, the circuits of commit 3bcbe38 give 1.30 dB at tt and code 4
   (``noise`` at tt on a copy of 3bcbe38 with the OP/ON reading), and those
   of d18be53 1.39 dB, over the 1 dB stretch.

Replica loop judged by its break at RGATE
   At the crossing ff_hot_lowv (ff, 85 C, 1.62 V, fast passives) the
   replica OTA was below its input range, and the records took the loop
   bench's 84.8 degrees and the latch release there as proof that the loop
   still worked. The loop bench breaks the loop at RGATE alone, so the path
   from VBAUX through the aux pair's gates, SPA/SNA and the OTA's sensing
   input stays closed, and its phase margin says nothing of whether VBAUX
   is regulated. With the LO running the replica drain sat 100 to 170 mV
   below the sensed SPA/SNA level there (section "IIP3 improvement at the
   supply and temperature ends"), so it was not. A phase margin from that
   bench is no longer read as regulation in the records.

Model
-----

Model gain 1.08 dB high at tt
   The first cut measured the loads by .ac with a static LO and got 674 ohm
   at OP/ON. The commutating quad loads those nodes down to 594 ohm, so the
   model's gain read 1.08 dB above the transistors. The loads are now read
   in a transient under the LO with a 150 uA, 10 MHz current injected at OP
   and ON, and the difference is 0.003 dB.

Model IIP3 6.5 dB high at tt
   The model cancelled g3 as the aux pair's static sweep predicts, while in
   the transistors the aux pair's two-tone step is 1.26 times the static
   prediction at 23 degrees. The aux odd terms now carry that step (kaux,
   chi) from the trim fit, and the model's IIP3 at the fitted code is
   within 0.38 dB of the transistors at tt.

Model IIP3 away from the fitted code and away from tt
   ``make model-sweeps`` (2026-12-23, commit 61bb564, gm, aux and quad
   extracted) put the model's IIP3 within 0.38 dB of the transistors at tt
   and code 4 only. Across the codes at tt the model falls from 8.86 to
   7.05 dBm where the transistors stay between 8.09 and 8.45 dBm, so it is
   0.8 dB high at code 0 and 1.2 dB low at code 7. At the fitted codes of
   ss_cold and ff_hot it was 2.46 dB low and 1.99 dB high, with the aux step
   (kaux, chi) fitted once at 27 C and 1.8 V. The im3vector splits show
   that step changing with temperature, so for the long sweeps the bench now
   fits it again at the corner from the corner's own two-tone runs against
   a static search there. The rerun (commit 9410e69) brings the misses to
   1.10 dB at ss_cold and 1.49 dB at ff_hot, with steps of 1.50 and 1.30
   against 1.80 and 1.22 from 27 C, so temperature is only part of it. The
   slope over the codes at tt is unchanged, because one step serves every
   code while the transistors' step also changes with the code. A step
   that follows the code needs a second two-tone code in the fit, which is
   not built, so only the model's gain and its IIP3 at the fitted code at
   tt are held by rows. On the phase-aligned design with the
   diode-referenced drop (``make model-sweeps``, commit ad86d94, circuits
   as in e1fd4f1) the model is 0.75 dB low at tt and code 7, 0.41 dB low at
   ss_cold and 2.14 dB high at ff_hot, and across the codes at tt it runs
   from 0.75 dB low to 1.85 dB high (peaking at code 5).

Model IIP3 3.4 dB high once the aux drive was lagged
   With R_lag in place and the step's angle taken against the main path,
   the ``ds`` bench at tt (commit 68dba96, gm, aux and quad extracted) read
   a model IIP3 of 14.72 dBm against 11.31 dBm on the transistors at code
   7. The model's aux step had the right angle (-5.7 degrees against -4.4
   and -7.1 on the transistors) but was 3.9 dB too large. The trim fit
   measures the step against the static step of the whole transfer at the
   IF output, while the model applies the ratio to the static step of the
   current into the quad sources with the outputs held, which is 1.52 times
   larger at that code (a scratch comparison of the two runs' sweeps).
   Before the lag, theta was about 30 degrees and the improvement hardly
   depended on the step's size, so the error did not show. The model bench
   now divides the fitted ratio by that factor (``meas.model stepscale``)
   before it becomes kaux.

IIP3 improvement on the phase-aligned design
--------------------------------------------

With R_lag on the aux gates the angle theta between the aux step and the
aux-off vector is 0 to 8 degrees at every corner (Linearity records), and
the improvement is met at tt and ss_cold. ff_hot still misses, because the
step at 85 C is too small. Three attempts were made on this design. The
first two were each a ``signoff sim signoff/budlin.toml ds --corner
tt,ss_cold,ff_hot`` with the drawn gm, aux and quad extracted.

1. R_lag 90 ohm, PTAT trim reference, replica at 11 fingers (commit
   86300b0): 8.69, 9.53 and 2.92 dB at tt, ss_cold and ff_hot, code 7 at
   every corner. At ff_hot the fit's theta was +6.0 and -13.4 degrees for
   the two products and m 0.72 at 27 C.
2. The common-mode hold at OP/ON, SP/SN sinks three times wider, R_lag
   120 ohm and the replica at 9 fingers (commit 9ba3d26): 10.46, 9.02 and
   3.46 dB, code 7 at every corner, IIP3 16.83 dBm at tt. At ff_hot the
   27 C fit reads theta +0.8 and -1.8 degrees and m 0.79 at code 7, while
   the corner's own runs read theta -5.3 and -7.8 degrees and m 0.55 and
   0.56 (``meas.post im3vector`` on the ff_hot run's off and on records).
   theta alone would allow 8.7 dB there.

So at the ff process the step loses about 30 % from 27 to 85 C although
the PTAT reference raises the aux current by 1.21 times (``trimtable`` at
ff), and the codes end at 7 with the fit still falling.

3. The trim current moved along its whole useful span at ff_hot, to find a
   code range that reaches m near 1 at 85 C. ``im3vector`` at ff_hot with
   the code held (``BUDLIN_CODE``), on copies of commit 03aff6a with the
   base current of the trim DAC (MBASE) at 6, 9 and 12 PTAT units, gm, aux
   and quad extracted. Units are the base plus the code, and the aux
   current at ff_hot is about 21 uA a unit (``trimtable`` at ff_hot: 129,
   190 and 269 uA at codes 0, 3 and 7 with the base at 6).

   .. list-table::
      :header-rows: 1

      * - Units
        - m low / high
        - theta low / high, deg
        - Improvement, dB
      * - 6 (code 0)
        - 0.517 / 0.523
        - -3.9 / -6.9
        - 3.14
      * - 9 (code 3)
        - 0.565 / 0.574
        - -4.4 / -7.3
        - 3.58
      * - 13 (code 7)
        - 0.554 / 0.563
        - -4.8 / -8.2
        - 3.46
      * - 16 (base 9, code 7)
        - 0.518 / 0.530
        - -6.4 / -10.0
        - 3.11
      * - 19 (base 12, code 7)
        - 0.468 / 0.483
        - -8.3 / -12.3
        - 2.67

   The step at 85 C peaks near 9 units with m 0.57, and three times the
   current changes it by less than 10 %. The aux pair's own static g3 with
   SP/SN held grows 1.77 times from code 0 to code 7 at ff_hot (0.131 to
   0.232, ``trimtable``), so the aux pair is not what saturates. Its g1
   rises with its g3 in weak inversion and adds RF current into the quad's
   source node, whose remainder is only 1.9 dB below the main pair's own
   IM3 at ff_hot (Linearity records, "Quad source node"). At 85 C the
   aux's g3 per unit g1 is (300/358)^2 = 0.70 times its 27 C value, so the
   remainder that its g1 adds grows about as fast as its g3 cancels, and
   no code and no temperature share of the trim current can carry m past
   0.57 there. With theta at -4 to -8 degrees, m 0.57 allows at most about
   3.6 dB. Moving the range up, as planned, lowers ff_hot, and it lowers
   ss_cold too. With the base at 9 units the ds bench at ss_cold chose code
   7 again (m 0.92 in the 27 C fit against 0.85) and gave 8.25 dB against
   9.04 dB, because the step at -40 C is about 1.15 times its 27 C size
   with the PTAT current, so the top code at 27 C lands near the -40 C
   balance (``signoff sim signoff/budlin.toml ds --corner ss_cold`` on a
   copy of b12a812 with the base at 9 units, and on b12a812 itself).

The best figure is 3.46 dB at ff_hot (attempt 2, code 7 chosen at 27 C),
and the row stays on the pending list. With the diode-referenced
common-mode drop the chosen code gives 3.48 dB, and the two codes below it
3.56 and 3.61 dB (code 6 and 5, ``im3vector`` holding each code on commit
fa49d01), the step falling slightly as the current rises (m 0.563 and
0.569 against 0.555). What caps it is the quad's source
node at the ff process and 85 C, against which the aux pair's g1 grows with
its g3. Lifting the cap needs that node about 6 dB more linear at ff_hot
(the target that the srcnode bench has not reached at any corner), or an
aux drive whose linear current does not reach the quad.

The aux quad took the second way: the aux pair's current now reaches the
main quad's source node no more, and the row is met at every corner on
that design (section "IIP3 improvement at ff_hot on the aux-quad design"
below).

Common-mode loop at 44.8 degrees once the sinks were widened
   The common-mode hold and the wider SP/SN sinks were designed apart.
   Together, the injection PMOS carries the sinks' extra 0.5 mA a side,
   its gm rose, and the loop crossed at 59.6 MHz with 44.8 degrees at
   ss_cold (CI run of commit 246b19d, row ``cmloop_pm``). The second stage
   went from ten to eight units (200 uA), which gives 53.6 to 58.6 degrees
   at the three corners with crossings of 42 to 50 MHz (``cmloop`` at tt,
   ss_cold and ff_hot), ``cm_start`` 1.69 mV at most, and the same gain.

Aux quad with a lag on the aux gates
   The first cut of the aux quad (commit dc6bae2) kept a 25 ohm R_lag on
   each aux gate, since the copies that led to the aux quad had needed some
   lag. With the aux current on its own quad the lag came out far too large.
   ``im3vector`` at codes 0, 3 and 7 (gm, aux and quad extracted, aux quad
   from its schematic) read theta -20.5, -15.8 and -11.4 degrees at tt and
   -22.5, -18.6 and -15.0 at ss_cold for the lower product, so the best
   code gave 5.6 dB at tt and 4.8 dB at ss_cold, while ff_hot reached 9.9 dB
   at code 7 with theta -1.4 degrees. The aux quad's source node adds a lag
   of its own that the main quad's faster source node does not match, and
   R_lag added more. Copies of commit 97ef88b with R_lag shorted and ideal
   capacitors on SP and SN showed that slowing the main quad's source node
   turns the aux-off vector after the aux step, and that it does so more at
   the slow corner than at the fast one, which is the tracking that R_lag
   lacked (Linearity records, "Source-node phase with the aux quad"). R_lag
   was removed and a 0.2 pF MIM capacitor was put on SP and on SN
   (commit 9aa2879).

IIP3 improvement at ff_hot on the aux-quad design
   On commit 9aa2879 (61d3856 at tt, the same circuits) the ds bench gives
   13.71 dB at tt (code 4), 8.75 dB at ss_cold (code 5) and 6.59 dB at
   ff_hot (code 1), with theta within 3.6 degrees at every corner, so every
   corner meets the 6 dB row and ff_hot holds the 0.5 dB half-step margin by
   0.09 dB only. What is left at ff_hot is the step's size at 85 C. The code
   chosen at 27 C and 1.8 V reads m 0.98 in the fit, and m 0.78 in the
   corner's own runs. With the code held at 1 on the ff process, m is 1.09
   at 27 C and 1.98 V and 0.69 at 85 C and 1.8 V (``im3vector`` at ff_hot
   with ``--at vdd=1.8`` and ``--at temp=27``), so the loss is temperature.
   The aux pair's g3 in weak inversion goes as its current over (n kT/q)
   cubed, and the PTAT trim current rises only 1.22 times from 27 to 85 C
   (``trimtable`` at ff), so the step falls to about (300/358) squared, 0.70
   of its 27 C size, as it did on the phase-aligned design. At ss_cold the
   same law leaves the step 1.13 times too large at -40 C, where the aux
   pair sits closer to moderate inversion. A trim current rising as the cube
   of temperature would hold the step. A PTAT cell pushed further into
   strong inversion steepens it only a little (L 8 in place of L 4 in the
   PTAT core, 1.28 in place of 1.22 at 85 C, on a copy of commit 61d3856,
   with the 27 C current doubled and not yet rescaled), and subtracting a
   current taken from IREF would make the slope follow the resistor's
   process spread. The row was met at the three corners, so no attempt
   counted against it. The ends of each process, which the ds bench did
   not run then, missed it, and the translinear trim unit that followed is
   in section "IIP3 improvement at the supply and temperature ends".

Model IIP3 at the deep null of the aux-quad design
   With the aux current on its own quad the model sends it through a pole
   and a commutation of its own, with the trim fit's two-tone step carried
   over by a path factor. On commit 09a580a (25 ohm R_lag, a shallow null
   with theta near -16 degrees at tt) the model's IIP3 agreed within
   0.64 dB. Once the SP/SN capacitor brought theta to -1.8 degrees
   (commit 9aa2879), the transistors cancel 13.7 dB at tt, and ``make
   typical`` on a fresh clone of commit 674a32f reads the model 4.01 dB
   under them (15.26 against 19.27 dBm). The model's aux-off vector agrees
   (-51.09 dBc at 170.3 degrees against -51.12 dBc at 171.0 degrees), but
   its aux step is 5 % larger and 2.8 degrees further clockwise (m 1.066 at
   -4.65 degrees against m 1.016 at -1.81 degrees, from the model's and the
   transistors' two-tone records of that run). At a null this deep an error
   of about 1 % or 0.6 degrees in the step moves the IIP3 by 1 dB, so the
   row asks more of the path factor than its held transients give (their
   aux path still settles by 0.15 dB in the window that they read). The
   fix keeps the path factor as a first card and then trues the model's
   step with one more model run: its step against its own aux-off run is
   compared with the step that the trim fit predicts at the chosen code
   from its codes 3 and 7, and kaux and chi are scaled and turned by the
   ratio (``meas.model stepfix``). The ds bench at tt on a clone of commit
   71d5639 then reads the model 0.44 dB from the transistors, and the row
   is met again.

IIP3 improvement at the supply and temperature ends
---------------------------------------------------

The specification holds the trim code chosen once per process at 27 C and
1.8 V over 1.62 to 1.98 V and -40 to 85 C, and asks for the 6 dB
improvement at every corner. Until commit 82bc035 the ds bench ran each
process at its own corner only (tt at 27 C and 1.8 V, ss at -40 C and
1.62 V, ff at 85 C and 1.98 V), where the drifts described below partly
offset, and ``make crossings`` leaves the two-tone runs out. Since that
commit ds also runs the other ends of each process with the code of 27 C
and 1.8 V held (rows ``ds_gain_cold_low``, ``ds_gain_cold_high``,
``ds_gain_hot_low`` and ``ds_gain_hot_high``). On the circuits of commit
3bcbe38 it gave at tt, code 4 (``signoff sim signoff/budlin.toml ds
--corner tt`` on commit 82bc035, gm, aux, quad and aux quad extracted; m
and theta of the lower product from ``meas.post im3vector`` on that run's
records):

.. list-table::
   :header-rows: 1

   * - tt, code 4 held
     - Improvement, dB
     - m
     - theta, deg
   * - -40 C, 1.62 V
     - 8.46
     - 1.14
     - +1.4
   * - -40 C, 1.98 V
     - 3.62
     - 1.43
     - -0.7
   * - 85 C, 1.62 V
     - 5.23
     - 0.70
     - -3.2
   * - 85 C, 1.98 V
     - 8.47
     - 0.87
     - -3.7

The angle stayed within 4 degrees, so the misses were the step's size.
Two laws set it. The whole trim current followed one PTAT reference (1.22
times its 27 C value at 85 C and 0.80 at -40 C), while the weak-inversion
aux pair's g3 goes as its current over (n kT/q) cubed, so the held step
grew in the cold and fell in the heat. And the aux-off IM3 that the step
cancels falls from 1.62 to 1.98 V, by about 2.1 dB at tt and 3.1 dB at
ff and 85 C, while the step itself hardly moves with the supply
(``im3vector`` holding codes at the ends, on copies of commit 3bcbe38,
gm, aux, quad and aux quad extracted).
Holding one block's supply at 1.8 V while the others went from 1.62 to
1.98 V showed where the aux-off IM3's share comes from: at tt its IIP3
moved 1.05 dB over the supply, 0.73 dB with the bias cell held, 0.50 dB
with the bias cell and the limiter held and 0.18 dB with the bias cell and
the core held; the bias chain's currents rise 6 to 13 % from 1.62 to
1.98 V (the same copies, schematic with the drawn cells extracted). So the
step has to rise in the heat and at the low supply, about as the cube of
temperature and by about 30 to 40 % from 1.98 to 1.62 V. At ff, 85 C and 1.62 V
the replica OTA was also below its input range (0.029 V, ``make
crossings`` on a copy of commit 05e53ea), and with the LO running the
replica drain sat 174 mV (code 0) and 104 mV (code 7) below the sensed
SPA/SNA level (a scratch operating point of the macro under the LO, not
kept).

The trim unit is now made by a two-stage weak-inversion translinear loop,
unit = I_P cubed over (I_S I_Z), where I_P is the PTAT reference, I_S a
supply-sense current (a low-threshold PMOS diode and res_high_po from
VDD) and I_Z a copy of IREF. The code scales the unit by 1.2 to the power
of the code, through switched fractions of the loop's inputs and of its
output mirror, and the replica OTA's mirror loads are four times wider
(commit d18be53; the law is in Linearity records, "Trim current at the
supply and temperature ends"). Three attempts were judged at ff, 85 C and
1.62 V, the end that stayed short, each by the ds bench at ff_hot on the
working tree before commit d18be53 (gm, aux, quad and aux quad
extracted):

1. The translinear unit with NMOS switches in the loop's input branches:
   4.06 dB (m 0.61, theta +3.2 degrees). The NMOS switches ran out of
   gate drive at 1.62 V on the slow process, so the ss runs were void.
2. PMOS source switches, which keep the whole supply on their gates:
   4.53 dB (m 0.66, theta +5.9 degrees), with every other end of the
   three processes at 7.0 dB or more.
3. The supply sense lifted by a PTAT current into its resistor, and
   cascodes on the PTAT and output copies, so that the copies hold their
   ratio at 1.62 V: 5.03 dB (m 0.76, theta +13 degrees), with every other
   end at 6.66 dB or more.

Each attempt raised m there, but theta turned away with it, by about 67
degrees for each unit of m between the attempts, so no code brings that
end past about 5 dB. The aux-off IM3 there is 3.1 dB above its level at
1.98 V, where the main pair's drain keeps only 0.105 V above its
saturation voltage as SP sags with the supply. The best figure is
5.03 dB (attempt 3), and ``ds_gain_hot_low`` stays on the pending list.
The design's figures at every end are those of the CI run named in the
overview's "Results".

Replica loop at 18.5 degrees at the ends of the trim range
   The translinear unit falls to about a third of its 27 C, 1.8 V value at
   -40 C and 1.98 V, and at code 0 there the replica has so little
   transconductance that the loop's crossover falls under the zero of CC
   and the nulling resistor RZ. The loop bench at the twelve supply and
   temperature ends of the three processes reads 18.5 degrees at ss,
   -40 C, 1.98 V and 28.9 degrees at tt there (``signoff sim
   signoff/budlin.toml loop --corner ss_cold,tt,ff_hot --at temp=-40,85
   --at vdd=1.62,1.98`` on the circuits of d18be53, gm, aux, quad and aux
   quad extracted), and ``make
   crossings`` on d18be53 reads 35.2 degrees at ff_hot_highrc and 41.2 at
   tt_cold, while the three corners hold 49 degrees or more. Three lengths
   of RZ were tried against its 22 um (about 10 kohm):

   1. 66 um (about 31 kohm, a zero near 1.8 MHz with CC's 2.9 pF):
      65.2 degrees at worst over the twelve ends and 72.8 over the six
      crossings (commit 2e420e1). Its CI run on a clean clone refused two
      two-tone runs: the aux-on run at tt read its IM3 only 7.9 dB above
      the half-grid floor, and the code 7 fit run of ss at 27 C only
      2.9 dB, against 10 dB (28.8 and 21.6 dB with RZ at 22 um).
   2. 44 um: 41.0 degrees at ss, -40 C, 1.98 V; the same two decks, rerun
      by hand with only RZ changed, 22.4 and 10.2 dB above the floor.
   3. 33 um: 29.2 degrees there, 47.6 at ff_hot_highrc and 54.2 at
      tt_cold; the two decks 26.3 and 15.7 dB above the floor.

   The non-periodic content that the floor measures grows with RZ when the
   LO runs, which the loop bench, with the quads static and the loop
   broken at RGATE alone, does not see, so a longer RZ trades a margin
   that the bench reads for a disturbance that it does not. RZ stays at
   22 um (commit ca74e16), whose two-tone runs pass at every end, and the
   margin at the ends and at the two crossings stays on the pending list.
   The best figure at the worst end is 18.5 degrees as built, 65.2 degrees
   with the two-tone floors broken.

   A copy of the loop bench that also printed the least phase margin below
   the crossover showed that at code 7 and 85 C the phase comes within 5.4
   degrees of -180 (ss, 1.62 V), 8.8 (ff, 1.98 V) and 17.0 (tt, 1.98 V) at
   frequencies where the loop gain is still above 0 dB, with RZ at 22 and
   at 66 um alike. The loop bench reads the margin at the crossover only,
   and that dip has not been studied further.

Improvement under 6 dB in two mismatch samples
   ``make ds-mismatch`` on a copy of commit cc409bd (the circuits of
   d18be53, gm, aux, quad and aux quad extracted) held code 5 at tt over
   ten fixed seeds. Nine samples gave 5.94 to 11.38 dB (mean 7.75, sigma
   1.99); samples 6 and 7 fall under 6 dB (5.96 and 5.94 dB), and sample 5
   was refused by the floor check (IM3 7.9 dB above the half-grid floor),
   so it has no figure. The same run on the aux-quad design before the
   translinear trim gave 8.54 to 14.35 dB around a nominal of 13.71 dB,
   against 12.67 dB now. The translinear unit's weak-inversion devices
   carry their threshold mismatch into the aux current exponentially, and
   the nominal null is shallower; the two have not been separated. The
   miss stands on the pending list (``ds_mismatch``).
