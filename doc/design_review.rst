Design review
=============

The plan was reviewed before any transistor was sized, by reading and hand
calculation only. Each finding below was taken into the plan, and each row
names the bench, test or run that now covers it. Bench names refer to
``signoff/budlin.toml``, tests to ``tests/``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The core stack does not fit 1.62 V
     - ss_cold at the two-tone peak: the load, IF peak, quad and main pair
       add up to about 1.84 V, so the conducting quad device leaves
       saturation and SP/SN follow OP
     - serious
     - Design point moved to ss_cold at the two-tone peak, quad widened,
       bleed carrying about half of the main plus aux current, LO high level
       taken from a res_high_po replica of the load drop
     - ``margin`` bench at tt, ss_cold and ff_hot (``make margin``)
   * - 2
     - The aux pair sat in moderate inversion and could not cancel the
       budgeted g3
     - tt: 0.25 mA in 240 um is an inversion coefficient of about 0.3, aux
       g3 near 0.3 A/V3 against about 1.4 A/V3 for the main pair, so the
       improvement is about 2 dB
     - serious
     - Main pair swept and sized first, aux pair sized from the g3 it must
       cancel at an inversion coefficient of 0.1 or less, trim DAC uniform
       in g3
     - ``gsweep`` bench at three corners (``make gsweep``), ``trimtable``
       bench
   * - 3
     - Power-down did not gate the reference
     - Any corner: IREF was shunted to VSS, so 50 uA still flowed
     - serious
     - Series switch opens IREF, bias lines pulled to their off rails, every
       bench feeds IREF from a pfet mirror on the bench supply and counts it
     - ``pd`` bench at every corner, ``wake`` bench starting from that state
   * - 4
     - The trim search swept through open coupling capacitors
     - ds bench: a DC sweep at the RF pins moves only the terminations
     - serious
     - Differential DC source in series with the main and aux gate-bias
       resistors, scaled by each path's gate amplitude, quad held static
     - ``ds`` bench; ``tests/test_post.py`` finds a planted null at a known
       code
   * - 5
     - The small-signal DC null is not the IM3 null at -20 dBm and 1 GHz
     - ss_cold and ff_hot: aux g5, unequal coupling dividers and drift leave
       33 to 40 % of the IM3, 4.6 to 5.5 dB of improvement
     - serious
     - Code chosen on the two-tone IM3 of the swept transfer at the test
       amplitude, each path's amplitude from an .ac run, dividers equalised,
       temperature share fitted at the extreme corners
     - ``ds`` bench at every corner; ``tests/test_post.py`` shows that the
       fifth order moves the chosen code; the ``tempshare`` design bench
       reads the static balance at ss_cold and ff_hot against 27 C (the
       temperature share is still open, see Design failures)
   * - 6
     - The replica loop could not have 45 degrees and a fast wake with 2 pF
       to ground
     - Code 0 at ff_hot: the replica drain pole limits the OTA, which then
       slews the aux-gate network in 1.4 to 8 us
     - serious
     - Compensation across the replica, or a VBAUX follower, with both poles
       computed with the aux-gate network
     - ``loop`` bench at codes 0 and 7 at every corner, ``wake`` bench
       starting with VBAUX at VSS
   * - 7
     - The two-tone settling was shorter than the bias settling
     - ds bench: SP/SN step when the LO starts and the aux current settles
       into the window, so the half-grid floor rises to near the aux-on IM3
     - serious
     - LO from t = 0, tones after 0.5 us (within 0.04 dB of tones after
       1 us at the three corners, aux on at code 7 and off), run refused if
       the window halves differ by more than 0.01 dB or VBAUX drifts more
       than 0.1 mV
     - ``ds`` bench; ``tests/test_tones.py`` refuses a drifting tone,
       ``tests/test_post.py`` a drifting VBAUX
   * - 8
     - Current split at SP/SN and commutation loss were missing from the
       gain budget and the model
     - ff_hot, aux off: about 9 dB, and a model fitted at a fixed drain
       voltage reads 0.55 dB high
     - moderate
     - Gain budgeted per corner and DSEN state, model fitted to the current
       into the quad sources with a commutation term
     - ``conv`` bench at every corner; ``model`` bench and row
       ``model_gain`` at every corner (the model reads the current into the
       quad sources with OP and ON held, and measures the loads under the
       LO)
   * - 9
     - CI time was about half the real cost, and the wake window was too
       short
     - wake needs 4.2 us, about 840 k steps
     - moderate
     - CPU table revised, wake gets 20 minutes and starts first, faults on
       short rows
     - CI wall time recorded in the README

Second review of the plan
-------------------------

Two more cases were found by reading the plan after the first cut was drawn
up. Each was run on the schematic before it was entered here.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A mixer that wakes with its aux bias latched high would pass the
       wake row
     - PD released, the main pair conducts before the quad and bleed and
       SP/SN sit near VSS. An OTA that chases that level drives VBAUX to its
       top, the 1.2 mm aux pair then holds SP/SN low, and supply current and
       IF tone settle to wrong final values that wake compares only with
       themselves.
     - serious
     - The OTA's input common mode has a floor near 0.2 V, held by a
       follower, so the OTA never seeks VSS and the latched state can't
       hold. Wake refuses a run whose final supply current, IF tone or VBAUX
       differ from a run started in normal operation. No VBAUX clamp was
       added, because the floor already removes the state it would guard.
     - ``latch`` bench and its row ``latch_release`` at every corner (start
       with VBAUX at 1.4 V and SP/SN at VSS); ``wake`` bench;
       ``tests/test_post.py`` refuses a wrong final state and a latched
       VBAUX
   * - 2
     - The half-grid floor can't see numerical errors on the IM3 bins
     - LO and tones repeat every 200 ns, so errors from a bounded step
       repeat too and land on 5 MHz multiples, where neither the half-grid
       bins nor the window halves see them. An error 12 dB under the IM3
       moves IIP3 by about 1 dB either way.
     - moderate
     - ``make ds-fine`` repeats the two-tone runs at every corner with half
       the step and half the relative tolerance and fails if IIP3 or its
       improvement moves by more than 0.5 dB. The rows
       ``iip3_step_margin`` and ``ds_gain_step_margin`` hold the figures
       0.5 dB above the specification's limits.
     - ``make ds-fine`` (run recorded in the README);
       ``tests/test_post.py`` for the comparison

Found in the first transistor runs
----------------------------------

One fault of the plan showed up only in simulation. Its fix changed the
back end, which was then reviewed again (next section).

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The back end made most of the mixer's IM3, as a fixed vector that the
       aux pair can't cancel, and the static trim search can't see it
     - tt, first build: whole mixer 4.09 dBm IIP3 with the aux pair off and
       5.33 dBm with it on, 1.24 dB against 6 dB. The bleed left the quad at
       1.7 mA while the two-tone peak swung its current by 68 %.
     - serious
     - Transconductor halved at the same density, loads of 760 ohm, most of
       the quad current injected at OP/ON by PMOS sources under a common-mode
       loop, sinks at SP/SN, bleed removed. The trim code is fitted from two
       two-tone runs where the two-tone optimum lies off the static null.
     - ``im3vector`` design bench (remainder B and its part off the g3
       axis), ``make ds-codes``, ``ds`` bench at every corner; the misses
       are in Design failures and on ``signoff/pending``

Review of the revised back end
------------------------------

The revised back end was read once more by hand, and four faults were shown
before any of it was built. Each is fixed in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Injection PMOS without headroom
     - tt: 1.3 mA injected leaves a 0.28 V load drop, 0.07 to 0.11 V at the
       two-tone peak, so the PMOS leaves saturation and each output falls
       from 600 to about 105 ohm
     - serious
     - About 0.8 mA injected and 1.0 mA in the loads, a 0.75 V drop set
       below VDD by a res_high_po matched to the loads; PMOS L 1, W 1600 um.
       The fixed current through that reference let the drop fall with the
       sheet to 0.53 V at ss_cold_lowrc (0.090 V of margin), so the drop is
       now 0.70 of an NMOS diode's VGS through matched res_high_po, 0.66 to
       0.72 V everywhere
     - ``margin`` rule ``m_inject`` (at least 0.10 V at the peak) at tt,
       ss_cold and ff_hot (``make margin``) and at the six crossings
       (``make crossings``, 0.138 V least)
   * - 2
     - An LO high level taken from a reference minus a threshold grounds
       SP/SN
     - ss_cold: LO high 0.76 V and a conducting quad VGS of 0.79 V leave SP
       near 0 V against about 0.25 V needed
     - serious
     - LO high set to the SP/SN target plus the VGS of a quad-density
       replica at the quad's current density, inside the limiter
     - ``margin`` rules for the main drain and the quad at three corners;
       ``limiter`` design bench; ``make crossings`` (Crossings) holds
       both rules at six crossings
   * - 3
     - A single-stage loop can't turn the injection PMOS on
     - ss_cold: the PMOS gate must reach about 0.4 V, an NMOS-input pair's
       output stops near 0.6 V, so the loop rails and OP falls
     - serious
     - Two-stage loop: NMOS pair with diode loads, a mirror into a
       rail-to-rail second stage, the injection gates as the dominant pole
     - ``cmloop`` bench and row ``cmloop_pm`` (45 degrees, every corner,
       DSEN high and low); ``cmstart`` bench and row ``cm_start`` (from
       power-down and from every node at VSS)
   * - 4
     - PMOS output conductance costs more than the 0.3 dB budgeted
     - A plain L 0.5 source gives 2 to 4 kohm, 1.0 to 1.6 dB of gain
     - moderate
     - L 1 at 0.75 mA, about 14 kohm
     - ``conv`` at every corner, row ``gain_dsen_low`` for DSEN low

Independent review of the revised architecture
----------------------------------------------

The revised plan was given, with the specification alone, to a reviewer who
had no part in it. The reviewer worked by hand calculation and single-device
runs of the PDK's models, and simulated no whole circuit. Seven faults were
shown. The table gives each with the design's answer.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The injection PMOS has too little source-drain voltage, and its
       output conductance makes IM3 near the remainder target
     - Two-tone peak: 0.26 to 0.28 V across a PMOS with 0.18 V of Vdsat at
       ff_hot; its swept I-V through the load gives -55.5 to -61.8 dBc of
       IM3 at 1 mA, against a remainder target of -67 dBc
     - serious
     - The drop below VDD went from 0.6 to 0.75 V, so the 760 ohm loads
       carry about 1.0 mA and the PMOS about 0.8 mA (L 1, W 1600 um)
     - ``margin`` rule ``m_inject`` at three corners; ``im3vector`` at tt
       (the remainder); ``conv`` at every corner
   * - 2
     - The RF current peak exceeds 40 % of the quad current once the aux
       pair and the termination corner are counted
     - tt: 0.62 mA from the main pair and 0.10 mA from the aux pair against
       1.76 mA, 41 %; 48 % at ss_cold
     - moderate
     - None yet. The ``margin`` bench reads the quad's own current at the
       static peak (``m_rf_ratio``, about 30 %), which counts both pairs
       and the termination corner; the two-tone figures are read directly
     - ``margin`` (``make margin``); ``ds`` at every corner
   * - 3
     - The way the LO high level reaches the 3 mA CML stage is not given,
       and a follower can't do it at ss_cold
     - ss_cold: a 1.22 V high level needs a native follower's gate above VDD
       for 3 mA
     - moderate
     - A regulator inside the limiter: a folded-cascode error amplifier
       compares the second stage's load node with the replica's level and
       drives a PMOS pass device from VDD, with a Miller capacitor across it
     - ``limiter`` design bench (loop margin, start-up, LO high against
       the reference) at three corners; ``margin`` rules for the main drain
       and the quad
   * - 4
     - Shifting the sensed common mode down to 0.7 V can't work at ss_cold
     - An nfet_01v8 pair can't carry 10 uA with its gate at 0.7 V
     - minor
     - Not used. The sense and the reference stay near VDD minus the drop
       (0.93 to 1.27 V with the diode-referenced drop), where the NMOS pair
       has room
     - ``cmloop`` and ``cmstart`` at every corner
   * - 5
     - At ff_hot the gain falls below 8.5 dB on the schematic, and further
       with DSEN low
     - RL -14 %, Gm -3 %, PMOS loss: 8.35 dB at ff_hot, 7.5 dB with DSEN
       low, by hand
     - moderate
     - Loads raised from 600 to 760 ohm under the same 0.75 V drop, which
       took the DSEN-low gain at ff_hot from 7.27 to 8.59 dB (``conv`` at
       ff_hot); the gain is held at every binding corner in both DSEN states, but not at the crossing ff_hot_lowv (Crossings)
     - ``conv`` at every corner, rows ``gain`` and ``gain_dsen_low``
   * - 6
     - A long-channel PMOS-input OTA goes out of range at a 0.28 V SP/SN
       level
     - ss_cold, 10 uA: an L 1 input pair leaves 0.28 V as its highest input
     - minor
     - The OTA's inputs are L 0.35 in weak inversion, and SP/SN sit at
       0.35 V or more
     - ``margin`` rule ``m_ota_cm`` at three corners
   * - 7
     - The CPU estimate is low
     - 133 to 166 CPU minutes for the extracted core
     - minor
     - The drawn cells are simulated with their fingers merged, which keeps
       every extracted capacitor and runs about five times faster than a
       device a finger
     - CI wall time recorded in the README

Review of the phase-aligned aux drive
-------------------------------------

Once the drawn core showed that the angle theta between the aux step and the
aux-off vector limits the cancellation, the plan put a resistor R_lag in
series with each aux gate. One reviewer read the specification, the plan with
that change and the circuit as it stood, and worked cases by hand from the
project's own records. Four serious faults were shown, each checked with runs
on copies of the design before any change was kept. The table gives each
with the design's answer and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Raising the trim range by current pushes the 600 um aux into
       moderate inversion, so its g3 grows only about 1.2 times for 1.5
       times the current
     - ff_hot: the step at code 7 about half of the aux-off vector, about
       3 dB of improvement. The copies confirmed the miss but not the
       cause, because code 7 sat at 4 % of the aux's g3-peak current and a
       1200 um aux did no better
     - serious
     - The codes are moved to bracket the two-tone optimum with every code
       below the static g3 peak, the aux stays at 600 um, and the quad's
       source node is made more linear (Linearity records)
     - ``trimtable`` at three corners (g3 still rising at code 7);
       ``ds`` at three corners; ``make ds-codes``
   * - 2
     - With the angle fixed, the size of the 27 C code's step at 85 C
       decides ff_hot
     - ff_hot: the step falls to about 0.69 of its 27 C size while the
       aux-off vector falls to 0.93; runs gave m at 0.75 to 0.81 of its
       27 C value at ff_hot and 1.23 to 1.28 times at ss_cold
     - serious
     - The whole trim current, base and DAC bits, is mirrored from one
       PTAT reference with its own start-up
     - ``ds`` at ss_cold and ff_hot with the code chosen at 27 C (m in its
       fit and corner runs); ``tempshare``; ``trimtable`` at -40, 27 and
       85 C; start-up bench of the reference
   * - 3
     - The model counts the lag twice
     - tt: the aux divider's .ac phase holds the lag (about -28 degrees)
       and the fitted step angle holds it again; a copy read a model IIP3
       of 7.80 dBm against 13.34 dBm, 5.5 dB off against the 1 dB row
     - serious
     - The model takes the step's angle against the main path
       (phmain + chi)
     - ``tests/test_model_card.py`` (a -33 degree aux divider and a -7
       degree step: the step keeps its angle when the divider's phase
       moves); row ``model_iip3`` in ``ds`` at tt
   * - 4
     - Past the static g3 peak the fit borrows the static slope and picks
       too low a code
     - ss_cold: the static IM3 turns after code 5 while the two-tone step
       keeps growing
     - serious
     - The fit takes the step's slope against code from two two-tone codes
       at 27 C and 1.8 V (codes 3 and 7, which need no static sweep)
     - ``tests/test_im3vector.py`` (planted null, planted B, and a static
       curve that flattens while the step grows); ``make ds-codes``

The reviewer found no fault in the lag's angle over the corners (res_high_po
within 12.5 %, about 4 degrees), R_lag mismatch (about 0.3 degrees), the
static search's DC path, the replica loop, wake-up, power-down, power, the
margin table, gain, LO leakage or the two-tone floors. The noise of R_lag
reaches both pairs through the pin (about 0.1 to 0.3 dB), and the ``noise``
bench counts it, since the kit's poly resistors are noisy in ``.noise``.

Review of the aux quad
----------------------

Once ff_hot showed that the aux pair's own g1 through the main quad's source
node caps its step, the plan gave the aux current a quad of its own. Two
reviewers read the specification, the plan with that change and the circuit
as it stood, and worked cases by hand from the project's records and the
kit's model cards. Findings 1 to 5 concern the aux quad and are below.
Findings 6 to 8 concern the I/Q pair, which is not built yet and stands on
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The replica OTA leaves its input range once it senses SPA/SNA
     - ss_cold: SPA sits 20 to 40 mV above SP (the aux quad carries less
       current at the same gate level), and the OTA's top margin falls to
       about 0.08 V against 0.10 V. Measured 0.075 V on commit dc6bae2
       before the fix
     - serious
     - The OTA senses SPA/SNA through a low-threshold input pair
       (pfet_01v8_lvt), with mirror loads four times wider so that the pair
       keeps its drain under gate plus threshold at ff_hot
     - ``margin`` rows ``ota_top_v``, ``ota_bottom_a_v``, ``ota_bottom_b_v``
       and ``m_ota_cm`` at three corners (0.28, 0.39 and 0.15 V at tt,
       ss_cold and ff_hot); ``loop`` at codes 0 and 7 (row ``replica_pm``);
       ``make crossings``, where ff_hot_lowv read 0.029 V before the
       translinear trim's wider mirror loads and reads 0.131 V since
   * - 2
     - The aux quad's DC current through the injection PMOS takes the
       common-mode loop under 45 degrees
     - ss_cold, DSEN high: 0.6 to 0.77 mA a side more in the injection
       PMOS raises its gm 1.5 to 2.3 times, as once gave 44.8 degrees
     - serious
     - ``budlin_auxsink`` returns the aux quad's sink current at OP/ON
       through a PMOS mirror of its own, switched off with the sinks by
       DSEN low and power-down, so the injection PMOS keeps its current
     - ``cmloop`` at DSEN high with codes 0, 4 and 7 and at DSEN low (row
       ``cmloop_pm``, 54.0 degrees at worst); ``cmstart`` at both DSEN
       states (row ``cm_start``); ``margin`` rows ``m_inject`` and
       ``m_auxsource``
   * - 3
     - DSEN-high gain misses 8 dB at the ff, 85 C, 1.62 V crossing
     - 8.13 dB before the aux quad, and every aux-quad copy cost about 1 dB
       at ff_hot
     - moderate
     - The aux quad's sinks are off with DSEN low, and the main quad's sinks
       went from 0.75 to 0.5 mA, which the main quad no longer needs for
       the aux current. The crossing itself is on the pending list
     - ``conv`` at every corner with DSEN high and low (rows ``gain`` and
       ``gain_dsen_low``); ``make crossings``
   * - 4
     - The limiter can't give both quads the main quad's edges within
       22 mW
     - tt: about 0.8 pF on each LO line in place of 0.46 pF
     - moderate
     - The limiter keeps its current and the edges slow (10 to 90 % rise
       313 ps against 236 ps at tt), which the gain rows absorb. Power at
       tt stays under 22 mW with the aux quad's 2 mA because the main
       sinks gave back 0.5 mA
     - ``limiter`` with both quads as its load at three corners (Linearity
       records, "Aux quad benches"); ``conv`` row ``power``
   * - 5
     - CI loses its remaining margin
     - the aux quad adds about 5 % to every deck and a configuration of its
       own
     - moderate
     - ``wake`` and ``latch`` take a 50 ps step cap with trtol 40, which
       reads the same wake times at every corner in about 60 % of the CPU
       time; ``cmstart`` keeps its step, because a coarser one moved its
       figure by more than its resolution
     - CI wall time on a clean clone, in the README

Faults found by the project's own runs
--------------------------------------

Faults that no review of the plan named and that runs of the design showed
later, one row each. Their causes, attempts and runs are in Design failures.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 30 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Held 27 C code misses 6 dB at the supply and temperature ends
     - tt, -40 C, 1.98 V: 3.62 dB, m 1.43
     - serious
     - Translinear trim unit, PTAT cubed over supply sense; wider OTA loads
     - ``ds`` end rows, three corners
   * - 2
     - Noise estimate read after the IF buffer hid the aux quad's noise
     - tt, code 4: -0.30 dB read at IFP/IFN, 1.30 dB at OP/ON
     - moderate
     - Estimate read at OP/ON
     - ``noise``, stretch row ``nf_penalty``
