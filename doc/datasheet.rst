Budlin datasheet
================

Budlin is a double-balanced Gilbert downconversion mixer macro for the first
IF of a superheterodyne receiver on SKY130. It converts 1.010 GHz to a 10 MHz
IF against a 1.000 GHz LO at 0 dBm. The main transconductors run in strong
inversion, where their g3 is negative, and a weak-inversion auxiliary pair in
parallel supplies a positive g3 that cancels part of it (derivative
superposition). The auxiliary bias comes from a replica loop with a 3-bit
static trim, chosen once per process corner at 27 C and 1.8 V.

Block diagram
-------------

::

   RFP,RFN --rfin--+-- gm  (main pair, 48 um a side) ------+              inject (PMOS, common-mode loop) --+
                   +-- aux (aux pair, 600 um, weak inv.) --+-- SP,SN -- quad -- OP,ON -- load (710 ohm) ----+-- ifbuf -- IFP,IFN
                                      sink (NMOS) ---------+             |
   LOP,LON -- limiter (two CML stages, LO high = SP/SN target + quad-density replica VGS) -- QP,QN
   IREF, PD, DSEN, TRIM[2:0] -- bias, dsbias -- VBGM VBAUX VBNLO VBNIF VBP PDB (dsbias senses SP,SN)

The main pair and the SP/SN sinks carry the quad's current, and the
injection PMOS pair at OP/ON supplies most of what the quad delivers, so the
loads carry only about 1 mA and drop 0.70 V. A two-stage common-mode loop
sets the injection gates against a reference 0.70 of an NMOS diode's VGS
below VDD, taken from matched res_high_po, so the drop holds over the
sheet, the supply and temperature. The limiter's LO high level follows the SP/SN
target plus the gate-source voltage of a quad-density replica, so SP/SN hold
their level over supply and temperature.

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
     - the code of the process corner (7 at tt, ss and ff in the results below)

Gain is the differential IF voltage into the load over the differential
voltage at the RF pins, and input power is available power. Supply current is
the current into VDD plus the current into IREF. The binding corners are tt
(27 C, 1.8 V), ss_cold (ss, -40 C, 1.62 V, slow passives) and ff_hot (ff,
85 C, 1.98 V, fast passives).

Results
-------

In every transistor figure below the main pair, the aux pair and the quad
are simulated from their extracted layout (capacitance only, parallel
fingers merged) and every other cell from its schematic with estimated wire
loads. That is what "extracted core" means in the table. The model rows
compare the Verilog-A model with those transistors at the same corner.

.. include:: datasheet_results.rst

The IIP3 improvement is met at tt, where it also meets the 10 dB stretch,
and at ss_cold, and missed at ff_hot (3.46 dB). There the aux pair's step at
85 C stops growing with its current at about 0.57 of the aux-off IM3
(``im3vector`` at ff_hot with 6 to 19 trim units, copies of commit 03aff6a,
extracted core),
because its g1 enlarges the quad source node's IM3 as fast as its g3
cancels the main pair's (Linearity records, "Vectors of the phase-aligned
design"). The row stays open with its best figure, and Design failures,
"IIP3 improvement on the phase-aligned design", has the three attempts. The
noise penalty is a .noise estimate with the switching quad frozen, as
ngspice has no periodic noise analysis, and its negative sign means that
the aux pair adds gain as well as noise.

The mismatch and half-step figures below, and the plots and crossings
further down, were made on the design before the phase-aligned aux drive
(R_lag, PTAT trim reference, common-mode hold, wider sinks), whose
improvement was near 2.8 dB at every corner, and have not been rerun.

Over ten fixed mismatch seeds at tt with the code held at 4, the IIP3 spans
7.45 to 9.16 dBm (mean 8.24, sigma 0.59) and the improvement 2.02 to 3.44 dB
(``make ds-mismatch``, commit fa533a3, extracted core). The half-step rerun
moves the IIP3 and the improvement by at most 0.026 dB (``make ds-fine``,
commit 9397bae, extracted core).

Crossings
^^^^^^^^^

Each block's shortest bench was also run at six crossings of the supply,
temperature and passive ranges (Crossings). Everything holds there except
the gain at ff, 85 C and 1.62 V with fast passives (7.97 dB, and 7.09 dB
with DSEN low) and the injection PMOS margin at ss, -40 C and 1.62 V with
fast passives (0.096 V against its 0.10 V rule).

Linearity against trim code
---------------------------

The two-tone IIP3 at -20 dBm per tone and its improvement over the aux-off
run, at every trim code and the three corners. The points are the
transistors (``make sweep-codes``, commit f3b74ce, extracted core), the lines
the Verilog-A model fitted at each corner (``make model-sweeps``, commit
9410e69). The transistors' improvement stays between 1.7 and 2.8 dB at
every code and corner, with its best at code 3 at tt (2.81 dB, against
2.80 dB at the chosen code 4), at code 2 at ss_cold (the chosen code) and
above the trim range at ff_hot. The model agrees only at the fitted code at
tt (8.07 against 8.45 dBm), and its slope over the codes and its corner
figures are not to be relied on (Long sweeps, "Two-tone IIP3 at every trim
code").

.. image:: plot_codes.png

Fundamentals and IM3 against input power
----------------------------------------

Tones and IM3 at the lower product against the available power per tone,
at tt and code 4. The points are the transistors at -30, -20 and -10 dBm
(``make sweep-power``, commit f3b74ce, extracted core), the lines the model
from -35 to -5 dBm (``make model-sweeps``, commit 9410e69). The IM3 rises close to 3 dB/dB up to -10 dBm and more
steeply beyond (model). The improvement is 2.79 dB at -30 dBm,
2.80 dB at -20 dBm and 1.58 dB at -10 dBm on the transistors, because the
code is chosen at -20 dBm.

.. image:: plot_power.png

Gain against temperature and supply
-----------------------------------

At the tt process and code 4 the gain falls from 12.64 dB at -40 C to
10.89 dB at 85 C, and rises from 11.02 dB at 1.62 V to 12.11 dB at 1.98 V.
With DSEN low it is about 1 dB lower throughout (``make sweep-gain``, commit
1c0439f, extracted core; Long sweeps).

.. image:: plot_gain.png

Wake-up
-------

After PD is released the supply current settles within 2 % and the IF tone
within 1 dB of their final values in 0.55 us at tt and 0.8 us at ss_cold,
the worst corner (CI run of commit 5196a9f, extracted core). The plot shows the supply current and the IF output of the
``wake`` bench at tt, commit 324832b, extracted core.

.. image:: plot_wake.png

Model
-----

The Verilog-A model (``model/budlin.va``, compiled by OpenVAF) has the
macro's pins. Per side it applies each path's divider to the RF, a fifth-
order polynomial transconductance for the main and aux paths, a cubic
remainder with its own phase and the aux pair's measured two-tone step, then
the SP/SN pole, tanh commutation, the loads with their capacitance and the
followers. Its parameters are fitted by the ``model`` bench at every corner
from short runs of the transistors, and the bench compares the two
conversion gains in the same run. The model's gain agrees within 0.003 dB
at tt and ss_cold and 0.011 dB at ff_hot (``make model-sweeps``, commit
9410e69, against the extracted core), within the 0.5 dB of the
specification. Its IIP3 at the fitted code at tt is within 0.38 dB of the
transistors. Away from that code and at the other corners it is not
(Design failures, "Model IIP3 away from the fitted code and away from
tt").

Layout and area
---------------

The main pair, the aux pair and the quad are drawn in Magic on the PDK's
device generators. The pairs are common-centroid with dummy fingers, the quad
is one interdigitated row per side with shared source diffusion, and each
cell has its own substrate ring. The drawn areas are signoff's ``area_um2``
of the cells' own configurations.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area, um2
     - Source
   * - budlin_gm
     - 212.3
     - drawn
   * - budlin_aux
     - 1435.8
     - drawn
   * - budlin_quad
     - 831.2
     - drawn
   * - the eight other cells
     - 30016
     - estimate, device bodies only
   * - total
     - 32496
     - drawn plus estimate

The estimate for the cells that are not drawn sums the device bodies from
their netlists (``doc/area.py``): each transistor's gate area with its
contacted diffusion, each res_high_po body and each MIM plate. It leaves out
wiring, spacing and guard rings, so the real area will be larger. The input
network (its MIM coupling capacitors and gate-bias resistors) makes up about
half of it. The figures are ``python3 doc/area.py`` on the netlists of
commit ab2bac4, and the drawn areas come from the CI run of commit 5196a9f.

.. image:: layout_budlin_gm.png
.. image:: layout_budlin_aux.png
.. image:: layout_budlin_quad.png

Power
-----

The macro takes 14.9 mW at tt while converting (VDD and IREF, conv bench),
within the 22 mW of the specification, and 0.245 uA or less in power-down
at every corner (CI run of commit 5196a9f, extracted core). The supply power
at tt rises from 12.6 mW at 1.62 V to 17.2 mW at 1.98 V (Long sweeps).
