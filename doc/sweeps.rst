Long sweeps
===========

Budlin's linearity rests on the weak-inversion aux pair cancelling the main
pair's g3, with a 3-bit trim code chosen once per process corner at 27 C and
1.8 V. Sign-off looks at that code and at -20 dBm per tone only. The three
sweeps here show the rest of the picture: the two-tone IIP3 at every trim
code, IM3 against input power, and the conversion gain over temperature and
supply. They take too long for CI, so each one is a make target that is run
once and recorded below.

The sweeps below were run on the phase-aligned design, before the aux pair
got a quad of its own, and have not been run again on the aux-quad design.
On that design the aux step's angle and its size per code are different
(Linearity records, "Source-node phase with the aux quad"), so the figures
here describe the earlier circuit only.

Every figure in this document comes from the transistors, simulated as every
bench of the Budlin sign-off configuration simulates them: the main pair, the
aux pair and the quad from their extracted layout (capacitance only, parallel
fingers merged), and every other cell from its schematic with the estimated
wire loads. The model lines of the first two sweeps come from the Verilog-A
model instead, as fitted by the ``model`` bench at the same corner, and say
so.

.. list-table:: Runs
   :header-rows: 1

   * - Target
     - Date
     - Commit
     - Wall time
     - ngspice at once
   * - ``make sweep-codes CODES_CORNERS=tt``
     - 2026-12-24, 22:11 to 22:52 UTC
     - ad86d94 (circuits as in e1fd4f1) with untracked logs only
     - 41 min beside other runs
     - 4
   * - ``make sweep-power``
     - 2026-12-24, 21:40 to 21:57 UTC
     - e1fd4f1 with untracked logs only
     - 17 min beside other runs
     - 2
   * - ``make sweep-gain``
     - 2026-12-24, 21:57 to 22:44 UTC
     - e1fd4f1 with untracked logs only
     - 47 min beside other runs
     - 2
   * - ``make model-sweeps``
     - 2026-12-24, 22:31 to 23:09 UTC
     - ad86d94 (circuits as in e1fd4f1)
     - 38 min beside other runs
     - up to 8 a corner

Each target copies its runs to ``build/sweep-codes``, ``build/sweep-power``,
``build/sweep-gain`` or ``build/model-sweeps`` and writes its table there as
CSV. The first three write ``run.txt`` naming the commit, the start and end
of the run and every file that differed from the commit. The tables below
are those files, rounded. The runs of the earlier circuits (before the
phase-aligned aux drive and the diode-referenced common-mode drop) are in
the history of this document.

Two-tone IIP3 at every trim code
--------------------------------

The ``dscodes`` design bench runs the static trim search at 27 C and 1.8 V,
then the two-tone deck at the corner's own supply and temperature, once with
the aux pair off and once at each of the eight codes with it on, at -20 dBm
per tone. The aux-off run holds the search's code on the trim pins. The
improvement is the IIP3 at a code less the aux-off IIP3 of the same corner.
``make sweep-codes CODES_CORNERS=tt`` ran it at tt. Every run passed the
two-tone run's own checks, with at least 34.4 dB of floor margin.

At ss_cold and ff_hot, where the trim fit chose the top code, the two codes
below it were run with ``im3vector`` holding the code (``BUDLIN_CODE=6`` and
``5``, ``signoff sim signoff/budlin.toml im3vector --corner ss_cold,ff_hot``
on commit fa49d01, circuits as in e1fd4f1). Its aux-off run gives the same
IIP3 as the ``ds`` bench's to the last digit, so the code-7 column comes
from the normal half of ``make ds-fine``.

.. list-table:: IIP3 in dBm (improvement in dB) at every trim code
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - Aux off
     - 6.39
     - 4.84
     - 7.41
   * - 0
     - 11.29 (4.90)
     -
     -
   * - 1
     - 12.13 (5.74)
     -
     -
   * - 2
     - 13.00 (6.61)
     -
     -
   * - 3
     - 13.92 (7.53)
     -
     -
   * - 4
     - 14.84 (8.45)
     -
     -
   * - 5
     - 15.72 (9.33)
     - 13.51 (8.67)
     - 11.02 (3.61)
   * - 6
     - 16.45 (10.06)
     - 13.85 (9.01)
     - 10.96 (3.56)
   * - 7
     - 16.88 (10.49)
     - 13.90 (9.06)
     - 10.89 (3.48)

The static search, the ``dscodes`` fit and the ``ds`` bench all chose code
7 at tt, the best of the eight. The improvement still rises by 0.43 dB from
code 6 to 7 there, with m 0.97 at code 7 (Linearity records, "Vectors of the
phase-aligned design"), so the optimum lies just above the range. At
ss_cold the trim fit's code 7 is the best of the three codes run, 0.05 dB
over code 6. At ff_hot the order is reversed: code 5 gives 3.61 dB and the
chosen code 7 gives 3.48 dB, because at 85 C the aux step stops growing
with the trim current (m 0.569, 0.563 and 0.555 at codes 5, 6 and 7 from
the same runs). The codes below 5 were not run at ss_cold and ff_hot. No code
reaches 6 dB at ff_hot, as Design failures, "IIP3 improvement on the
phase-aligned design", records.

Model
   ``make model-sweeps`` fits the model at each corner, then runs its
   two-tone deck at every code with the aux polynomial of that code's static
   sweep and the remainder B and the aux step fitted at the chosen code. Away
   from 27 C and 1.8 V the aux step is fitted again from the corner's own
   two-tone runs against a static search at the corner. At the fitted code
   (7 at every corner) the model's IIP3 is 0.75 dB low at tt (16.13 against
   16.88 dBm), 0.41 dB low at ss_cold and 2.14 dB high at ff_hot. Over the
   codes at tt it peaks at code 5 (11.2 dB) where the transistors still
   rise to code 7, because one aux step, fitted at the chosen code, serves
   every code (Design failures, "Model IIP3 away from the fitted code and
   away from tt"). The model's figures are therefore not a substitute for
   this table.

   .. list-table:: Model IIP3 in dBm (improvement in dB) at every code
      :header-rows: 1

      * - Code
        - tt
        - ss_cold
        - ff_hot
      * - 0
        - 11.15 (4.80)
        - 9.47 (4.67)
        - 10.32 (2.93)
      * - 1
        - 12.18 (5.82)
        - 10.42 (5.62)
        - 10.73 (3.34)
      * - 2
        - 13.35 (6.99)
        - 11.51 (6.71)
        - 11.13 (3.74)
      * - 3
        - 14.73 (8.37)
        - 12.67 (7.87)
        - 11.53 (4.14)
      * - 4
        - 16.30 (9.94)
        - 13.92 (9.12)
        - 11.91 (4.52)
      * - 5
        - 17.57 (11.22)
        - 14.57 (9.77)
        - 12.28 (4.90)
      * - 6
        - 17.36 (11.00)
        - 14.34 (9.54)
        - 12.65 (5.27)
      * - 7
        - 16.13 (9.77)
        - 13.49 (8.69)
        - 13.02 (5.63)

Fundamentals and IM3 against input power
----------------------------------------

The ``powersweep`` design bench runs the two-tone deck of the ``ds`` bench
at tt (27 C, 1.8 V) at -30, -20 and -10 dBm available per tone, once with
DSEN low and once with DSEN high. Both states hold code 7 on the trim pins,
the code that the ``ds`` run chose at tt (the normal-step half of
``make ds-fine`` on the same commit). The decks differ from the ``ds``
bench's only in the tone amplitude, so the -20 dBm rows repeat its runs at
tt (IIP3 16.884 dBm with the aux pair on and 6.390 dBm with it off).

Levels are of the differential IF (IFP less IFN) in dBV RMS. IM3 is each
product against its neighbouring tone (5 against 10 MHz, 20 against
15 MHz), and the table gives the worse side, from which the IIP3 is taken
as in the ``ds`` bench. Every level passed the two-tone run's own checks
(Budlin architecture, section "Benches"). The least floor margin was
16.8 dB (aux on, -30 dBm, where the product is 95 dB under the tones), the
tones' halves agreed within 0.0006 dB and VBAUX moved at most 0.04 mV.

.. list-table:: Two tones at tt, code 7 (``make sweep-power``)
   :header-rows: 1

   * - Per tone, dBm
     - DSEN
     - 10 MHz, dBV
     - 15 MHz, dBV
     - 5 MHz, dBV
     - 20 MHz, dBV
     - IM3, dBc
     - IIP3, dBm
   * - -30
     - low
     - -30.42
     - -30.52
     - -103.20
     - -103.62
     - -72.78
     - 6.39
   * - -30
     - high
     - -28.79
     - -28.89
     - -123.58
     - -124.01
     - -94.79
     - 17.40
   * - -20
     - low
     - -20.47
     - -20.57
     - -73.25
     - -73.53
     - -52.78
     - 6.39
   * - -20
     - high
     - -18.79
     - -18.89
     - -92.56
     - -92.83
     - -73.77
     - 16.88
   * - -10
     - low
     - -10.97
     - -11.07
     - -43.77
     - -44.05
     - -32.80
     - 6.40
   * - -10
     - high
     - -8.94
     - -9.04
     - -45.73
     - -46.14
     - -36.79
     - 8.39

With the aux pair off the mixer follows the cubic law over the whole range
(IIP3 6.39 to 6.40 dBm). With it on, the lower product rises by 31.0 dB
from -30 to -20 dBm, 1 dB more than the cubic law, so the IIP3 falls from
17.40 to 16.88 dBm and the improvement from 11.00 to 10.49 dB. At -10 dBm
the improvement is 1.99 dB. Note that the trim code is set for the -20 dBm
amplitude, where the cubic term is nearly cancelled and the fifth-order part
of the IM3 bin, which grows 2 dB per dB faster, is a larger share of what
is left. At -10 dBm it dominates and the aux pair's own expansion adds
to it.

The fundamentals sit 1.6 to 1.7 dB higher with DSEN high, because the aux
pair adds its own transconductance (see the gain sweep below). From -20 to
-10 dBm the 10 MHz tone gains 9.50 dB with DSEN low and 9.84 dB with DSEN
high.

Model
   The same ``make model-sweeps`` run steps the model from -35 to -5 dBm per
   tone at tt and code 7. At the three transistor levels the model's
   fundamentals lie within 0.08 dB of the transistors', except 0.24 dB high
   at -10 dBm with DSEN high, and its IM3 with DSEN low within 0.17 dB. With DSEN high its IIP3 is 16.62, 16.13 and
   12.62 dBm at -30, -20 and -10 dBm against 17.40, 16.88 and 8.39 dBm, so
   it follows the fall of the improvement with level but not its depth at
   -10 dBm. Beyond the transistor points it gives an IIP3 of 9.04 dBm at
   -5 dBm with DSEN high and 6.87 dBm with DSEN low.

Conversion gain against temperature and supply
----------------------------------------------

The ``conv`` bench drives one tone at -20 dBm available and reads the voltage
conversion gain, differential IF into the 10 kohm and 1 pF load over the
differential RF at the pins, at trim code 4. The process is tt throughout.
``signoff sim --at`` replaces the corner's own temperature or supply and
keeps its process and passives, and each run's deck was checked to hold the
asked ``.temp`` and ``vdd``. The ``conv`` rows include the one held at DSEN
low, so every point also ran with the aux pair off.

.. list-table:: Conversion gain at tt, supply 1.8 V (``make sweep-gain``)
   :header-rows: 1

   * - Temperature, C
     - Gain, dB
     - Gain with DSEN low, dB
     - Supply power, mW
   * - -40
     - 12.32
     - 10.98
     - 18.11
   * - 0
     - 11.78
     - 10.40
     - 18.58
   * - 27
     - 11.47
     - 10.07
     - 18.86
   * - 55
     - 11.17
     - 9.76
     - 19.13
   * - 85
     - 10.86
     - 9.45
     - 19.40

.. list-table:: Conversion gain at tt, 27 C (``make sweep-gain``)
   :header-rows: 1

   * - Supply, V
     - Gain, dB
     - Gain with DSEN low, dB
     - Supply power, mW
   * - 1.62
     - 10.85
     - 9.49
     - 16.00
   * - 1.71
     - 11.18
     - 9.80
     - 17.43
   * - 1.80
     - 11.47
     - 10.07
     - 18.86
   * - 1.89
     - 11.73
     - 10.32
     - 20.32
   * - 1.98
     - 11.96
     - 10.54
     - 21.80

The gain falls by 1.46 dB from -40 to 85 C, about 0.012 dB/K, and rises by
1.11 dB from 1.62 to 1.98 V. With DSEN low it sits 1.3 to 1.4 dB lower
everywhere, because the aux pair's own transconductance adds to the main
pair's. The lowest point, 9.45 dB at 85 C with DSEN low, keeps 1.45 dB above
the 8 dB that the gain rows ask for. The 27 C and 1.8 V point matches the
``conv`` run at tt (11.47 dB). The lowest gains of the macro lie at the fast
process, where the crossing ff_hot_lowv (1.62 V, 85 C, fast passives)
reaches 6.47 dB with DSEN low (Crossings).

This sweep comes from the transistors alone. The model is fitted at one
corner at a time and is held to the transistors' gain at each binding
corner by the row ``model_gain``.
