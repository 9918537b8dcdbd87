Budlin datasheet
================

Budlin is a double-balanced Gilbert downconversion mixer macro for the first
IF of a superheterodyne receiver on SKY130. It converts 1.010 GHz to a 10 MHz
IF against a 1.000 GHz LO at 0 dBm. The main transconductors run in strong
inversion, where their g3 is negative, and a weak-inversion auxiliary pair
beside them supplies a positive g3 that cancels part of it (derivative
superposition). The auxiliary pair's current is commutated by a switching
quad of its own. The auxiliary bias comes from a replica loop with a 3-bit
static trim, chosen once per process corner at 27 C and 1.8 V and held over
supply and temperature. Its unit current, the PTAT reference cubed over a
supply-sense current, rises about as the cube of temperature and at the
low supply, which holds the aux pair's step against the aux-off IM3; each
code multiplies it by 1.2.

Block diagram
-------------

::

   RFP,RFN --rfin--+-- gm  (main pair, 48 um a side) -------+-- SP,SN ---- quad -----+-- OP,ON -- load (710 ohm) --+-- ifbuf -- IFP,IFN
                   |                  sink (NMOS, 0.5 mA) ---+  0.2 pF MIM each       |                             |
                   +-- aux (600 um, weak inv.) -------------+-- SPA,SNA -- auxquad --+   inject (PMOS, CM loop) ---+
                                      auxsink (1.0 mA, DSEN) +-- PMOS return at OP,ON
   LOP,LON -- limiter (two CML stages, LO high = SP/SN target + quad-density replica VGS) -- QP,QN (both quads)
   IREF, PD, DSEN, TRIM[2:0] -- bias, dsbias -- VBGM VBAUX VBNLO VBNIF VBP PDB (dsbias senses SPA,SNA)

The main pair and the SP/SN sinks carry the main quad's current, the aux
pair and 1.0 mA sinks carry the aux quad's, and the injection PMOS pair and
the aux quad's PMOS return at OP/ON supply most of what the quads deliver,
so the loads carry only about 1 mA and drop 0.70 V. A two-stage common-mode
loop sets the injection gates against a reference 0.70 of an NMOS diode's
VGS below VDD, taken from matched res_high_po, so the drop holds over the
sheet, the supply and temperature. The limiter's LO high level follows the
SP/SN target plus the gate-source voltage of a quad-density replica, so SP/SN
follow their target over process and temperature; they still rise about
60 mV from 1.62 to 1.98 V at tt (operating points on copies of commit
3bcbe38, extracted core). A 0.2 pF capacitor on each of
SP and SN sets the main quad's source pole near the aux quad's, so that the
aux pair's IM3 step stays in opposition to the rest of the mixer's IM3 at
every corner. With DSEN low the aux quad's sinks and PMOS return are off and
the macro is a plain mixer.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFP, RFN
     - input
     - RF, 50 ohm res_high_po termination to VSS on each pin, gates AC-coupled inside
   * - LOP, LON
     - input
     - LO, 0 dBm available, 50 ohm res_high_po termination to VSS on each pin
   * - IFP, IFN
     - output
     - IF, drives 10 kohm in parallel with 1 pF across the pins
   * - IREF
     - input
     - 50 uA reference sunk by the macro, opened in power-down
   * - PD
     - input
     - power-down, active high, 1.8 V CMOS
   * - DSEN
     - input
     - auxiliary pair enable, active high (low gives the plain mixer)
   * - TRIM2, TRIM1, TRIM0
     - input
     - static trim of the auxiliary bias, binary, held by the user

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - RF
     - 1.010 GHz from 50 ohm per side, -20 dBm per tone for the linearity figures
   * - LO
     - 1.000 GHz, 0 dBm available from 50 ohm per side
   * - IF load
     - 10 kohm in parallel with 1 pF, differential
   * - Reference
     - 50 uA into IREF
   * - Trim
     - the code of the process corner (5 at tt, 6 at ss and 2 at ff in the results below), held over supply and temperature

Gain is the differential IF voltage into the load over the differential
voltage at the RF pins, and input power is available power. Supply current is
the current into VDD plus the current into IREF. The binding corners are tt
(27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, slow passives) and ff_hot (ff,
85 C, 1.98 V, fast passives). The two-tone improvement is also run at the
other ends of each process, -40 and 85 C at 1.62 and 1.98 V with the
passives of the process's corner, holding the code chosen at 27 C and
1.8 V; at ff, 85 C, 1.62 V it misses 6 dB (below).

Results
-------

In every transistor figure below the main pair, the aux pair and both quads
are simulated from their extracted layout (capacitance only, parallel
fingers merged) and every other cell from its schematic with estimated wire
loads. That is what "extracted core" means in the table. The model rows
compare the Verilog-A model with those transistors at the same corner.

.. include:: datasheet_results.rst

The IIP3 improvement is met at the three corners: 12.67 dB at tt (code 5),
which also meets the 10 dB stretch, 13.77 dB at ss_cold (code 6) and
9.36 dB at ff_hot (code 2). With the code of 27 C and 1.8 V held at the
other supply and temperature ends of each process it is 6.66 dB or more
everywhere but at ff, 85 C, 1.62 V, where the row fails: 5.03 dB, with the
aux step 13 degrees from opposition to the aux-off IM3 and m at 0.76. The
row stands on the pending list with that figure after three recorded
attempts (Design failures, "IIP3 improvement at the supply and temperature
ends"). The figures are those of the CI run named in the results table,
extracted core. The noise penalty is a .noise estimate at code 4 with both
switching quads frozen, as ngspice has no periodic noise analysis, read at
OP/ON ahead of the IF buffer; it is 1.39, 1.63 and 0.63 dB at tt, ss_cold
and ff_hot against the 1 dB stretch.

Over ten fixed mismatch seeds at tt with the code held at 5, nine samples
give an IIP3 of 11.35 to 16.76 dBm (mean 13.32) and an improvement of 5.94
to 11.38 dB (mean 7.75, sigma 1.99); two of them fall under 6 dB, and the
tenth was refused by the two-tone floor check (the steps of ``make
ds-mismatch`` on a copy of commit cc409bd, with the circuits described
here, extracted core). The miss stands on the pending list. The half-step check
was last run on the aux-quad design before the translinear trim, where it
moved the ff_hot figures by at most 0.020 dB (commit 674a32f, extracted
core).

Crossings
^^^^^^^^^

Each block's shortest bench was also run at six crossings of the supply,
temperature and passive ranges (``make crossings`` on a copy of commit
d18be53, extracted core; Crossings). Everything holds there except the
gain at ff, 85 C and 1.62 V with fast passives (7.73 dB with the aux pair
on, 6.89 dB with DSEN low) and the replica loop's phase margin at code 0
at ff, 85 C, 1.98 V with slow passives (35.2 degrees) and at tt, -40 C
(41.2 degrees), which stand on the pending list. The loop bench at the
supply and temperature ends of each process reads 18.5 degrees at ss,
-40 C, 1.98 V and 28.9 degrees at tt there, both at code 0, where the
translinear trim unit is least (Design failures, "Replica loop at 18.5
degrees at the ends of the trim range"). The power at ff, 85 C and
1.98 V (24.72 mW) is over 22 mW, which the specification holds at tt only.

Linearity against trim code
---------------------------

This sweep is of the phase-aligned design, before the aux quad, and has not
been run again on the aux-quad design (Long sweeps).

The two-tone IIP3 at -20 dBm per tone and its improvement over the aux-off
run, at every trim code. The points are the transistors at tt (``make
sweep-codes``, commit ad86d94, circuits as in e1fd4f1, extracted core), the
lines the Verilog-A model fitted at each corner (``make model-sweeps``, same
circuits). The transistors' improvement at tt rises from 4.90 dB at code 0
to 10.49 dB at code 7, the chosen code. At ss_cold and ff_hot the codes 5,
6 and 7 give 8.67, 9.01 and 9.06 dB and 3.61, 3.56 and 3.48 dB (Long
sweeps, "Two-tone IIP3 at every trim code"). The model agrees only near the
fitted code at tt (16.13 against 16.88 dBm), and its slope over the codes
and its corner figures are not to be relied on.

.. image:: plot_codes.png

Fundamentals and IM3 against input power
----------------------------------------

This sweep is of the phase-aligned design, before the aux quad, and has not
been run again on the aux-quad design (Long sweeps).

Tones and IM3 at the lower product against the available power per tone,
at tt and code 7. The points are the transistors at -30, -20 and -10 dBm
(``make sweep-power``, commit e1fd4f1, extracted core), the lines the model
from -35 to -5 dBm (``make model-sweeps``, commit ad86d94). With the aux
pair off the IM3 follows 3 dB/dB. With it on the improvement is 11.00 dB
at -30 dBm, 10.49 dB at -20 dBm and 1.99 dB at -10 dBm on the transistors,
because the code is chosen at -20 dBm, where the cubic term is nearly
cancelled and the fifth-order part grows faster.

.. image:: plot_power.png

Gain against temperature and supply
-----------------------------------

This sweep is of the phase-aligned design, before the aux quad, and has not
been run again on the aux-quad design (Long sweeps).

At the tt process and code 4 the gain falls from 12.32 dB at -40 C to
10.86 dB at 85 C, and rises from 10.85 dB at 1.62 V to 11.96 dB at 1.98 V.
With DSEN low it is 1.3 to 1.4 dB lower throughout (``make sweep-gain``,
commit e1fd4f1, extracted core; Long sweeps).

.. image:: plot_gain.png

Wake-up
-------

After PD is released the supply current settles within 2 % and the IF tone
within 1 dB of their final values in 0.45 us at tt, 1.0 us at ss_cold, the
worst corner, and 0.4 us at ff_hot (CI run of commit ca74e16, extracted
core). The plot is of the phase-aligned design before the aux quad: the
supply current and the IF output of the ``wake`` bench at tt, commit
ad86d94 (circuits as in e1fd4f1), extracted core.

.. image:: plot_wake.png

Model
-----

The Verilog-A model (``model/budlin.va``, compiled by OpenVAF) has the
macro's pins. Per side it applies each path's divider to the RF and a fifth-
order polynomial transconductance for the main and aux paths. The main
current, with a cubic remainder of its own phase, passes the SP/SN pole and
a tanh commutation. The aux current, with the aux pair's measured two-tone
step, passes its own SPA/SNA pole and the same commutation scaled by the aux
quad's amplitude. The two meet at the loads with their capacitance and the
followers. Its parameters are fitted by the ``model`` bench at every corner
from short runs of the transistors, and the bench compares the two
conversion gains in the same run. The figures are in the results table
above (rows ``model_gain`` and ``model_iip3``, CI run named there). Away
from the fitted code and away from tt its IIP3 is not to be relied on
(Design failures, "Model IIP3 away from the fitted code and away from tt").

Layout and area
---------------

The main pair, the aux pair and both quads are drawn in Magic on the PDK's
device generators. The pairs are common-centroid with dummy fingers, each quad
is one interdigitated row per side with shared source diffusion, and each
cell has its own substrate ring. The aux pair's drains are contacted only
under their own tracks and meet on one m3 strap a side, to keep the aux
quad's source node light. The drawn areas are signoff's ``area_um2`` of the
cells' own configurations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Source
   * - budlin_gm
     - 212.3
     - drawn
   * - budlin_aux
     - 1276.8
     - drawn
   * - budlin_quad
     - 831.2
     - drawn
   * - budlin_auxquad
     - 831.2
     - drawn
   * - the nine other cells
     - 37169
     - estimate, device bodies only
   * - total
     - 40320
     - drawn plus estimate

The estimate for the cells that are not drawn sums the device bodies from
their netlists (``doc/area.py``): each transistor's gate area with its
contacted diffusion, each res_high_po body and each MIM plate. It leaves out
wiring, spacing and guard rings, so the real area will be larger. The input
network (its MIM coupling capacitors and gate-bias resistors) makes up 41 %
of it, and the auxiliary bias with its translinear trim unit 14 %. The
figures are ``python3 doc/area.py`` on the netlists of commit d18be53. The
areas of budlin_gm and budlin_quad come from the CI run of
commit 5db268d, and those of budlin_aux and budlin_auxquad from the runs of
their own configurations on commit 4068e62.

.. image:: layout_budlin_gm.png
.. image:: layout_budlin_aux.png
.. image:: layout_budlin_quad.png
.. image:: layout_budlin_auxquad.png

Power
-----

The macro takes 21.15 mW at tt while converting (VDD and IREF, conv bench),
within the 22 mW of the specification, and 0.354 uA or less in power-down
at every corner (CI run of commit ca74e16, extracted core). With DSEN low
the aux quad's sinks and PMOS return are off and the macro takes 17.16 mW
at tt (the conv bench's DSEN-low run in the same CI run). The difference,
4.0 mW, is the aux quad's 2 x 1.0 mA and the aux pair's own current.
