Crossings
=========

The binding corners put the passives at the end that goes with each
process and temperature extreme (ss_cold with slow passives, ff_hot with fast
ones). The crossings move one or two of the conditions the other way, so that
each block is also seen where its own worst case lies: low supply with fast
devices, fast passives with slow devices, and the temperature ends at the
typical process. ``make crossings`` appends these corners to a copy of
``signoff/budlin.toml`` under ``build/crossings/`` and runs each block's
shortest bench once at every crossing, with the gm, aux and quad simulated
from their extraction as in every bench. The margin bench's five headroom
rules and its RF share are judged with the limits of the Budlin
architecture, section "Operating point".

The run below is ``make crossings CROSSING_JOBS=2`` of 2026-12-24 on commit
e1fd4f1 (the diode-referenced common-mode drop), 4662 s of wall time for the
eight benches beside other runs. The tables are the output of
``meas.crossings`` for that run, as the target writes it to
``build/crossings/crossings.rst``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, V
     - Temperature, C
     - Passives
   * - ss_cold_typrc
     - ss
     - 1.62
     - -40
     - typical
   * - ss_cold_lowrc
     - ss
     - 1.62
     - -40
     - res low, cap low
   * - ff_hot_lowv
     - ff
     - 1.62
     - 85
     - res low, cap low
   * - ff_hot_highrc
     - ff
     - 1.98
     - 85
     - res high, cap high
   * - tt_cold
     - tt
     - 1.8
     - -40
     - typical
   * - tt_hot
     - tt
     - 1.8
     - 85
     - typical

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - ss_cold_typrc
     - ss_cold_lowrc
     - ff_hot_lowv
     - ff_hot_highrc
     - tt_cold
     - tt_hot
   * - ``conv.gain_db`` (gain)
     - at least 8 dB
     - 11.97 met
     - 11 met
     - 8.126 met
     - 11.19 met
     - 12.32 met
     - 10.86 met
   * - ``wake.wake_us`` (wake)
     - at most 2 us
     - 0.9 met
     - 0.65 met
     - 0.5 met
     - 0.4 met
     - 0.6 met
     - 0.5 met
   * - ``pd.ipd_ua`` (pd_current)
     - at most 2 uA
     - 9.599e-05 met
     - 9.331e-05 met
     - 0.1423 met
     - 0.2464 met
     - 0.0001451 met
     - 0.04933 met
   * - ``conv.power_mw`` (power)
     - at most 22 mW (binding at tt only)
     - 15.37 met
     - 15.33 met
     - 16.23 met
     - 22.15 missed
     - 18.11 met
     - 19.4 met
   * - ``loop.phase_margin_deg`` (replica_pm)
     - at least 45 deg
     - 84.44 met
     - 86.89 met
     - 88.24 met
     - 84.99 met
     - 88.56 met
     - 86.82 met
   * - ``latch.wake_us`` (latch_release)
     - at most 4 us
     - 0.8 met
     - 0.7 met
     - 0.65 met
     - 0.8 met
     - 0.75 met
     - 0.7 met
   * - ``cmloop.phase_margin_deg`` (cmloop_pm)
     - at least 45 deg
     - 55.53 met
     - 58.97 met
     - 60.45 met
     - 50.79 met
     - 51.9 met
     - 54.74 met
   * - ``cmstart.op_error_mv`` (cm_start)
     - at most 10 mV
     - 1.164 met
     - 1.145 met
     - 1.081 met
     - 1.451 met
     - 1.024 met
     - 1.264 met
   * - ``conv.gain_db, dsen=0`` (gain_dsen_low)
     - at least 8 dB
     - 10.52 met
     - 9.019 met
     - 6.47 missed
     - 10.21 met
     - 10.98 met
     - 9.447 met
   * - ``margin.m_main_vds`` (main drain)
     - at least 0.1 V
     - 0.166 met
     - 0.1226 met
     - 0.1302 met
     - 0.3032 met
     - 0.2053 met
     - 0.2099 met
   * - ``margin.m_quad`` (quad)
     - at least 0.05 V
     - 0.1568 met
     - 0.2513 met
     - 0.2759 met
     - 0.3035 met
     - 0.298 met
     - 0.2174 met
   * - ``margin.m_inject`` (injection)
     - at least 0.1 V
     - 0.1542 met
     - 0.202 met
     - 0.2048 met
     - 0.1379 met
     - 0.1606 met
     - 0.1484 met
   * - ``margin.m_sink`` (sink)
     - at least 0.05 V
     - 0.3162 met
     - 0.3587 met
     - 0.5291 met
     - 0.714 met
     - 0.4948 met
     - 0.5316 met
   * - ``margin.m_ota_cm`` (OTA range)
     - at least 0.1 V
     - 0.1367 met
     - 0.1699 met
     - 0.3292 met
     - 0.4826 met
     - 0.264 met
     - 0.3984 met
   * - ``margin.m_rf_ratio`` (RF share)
     - at most 0.4 (magnitude)
     - 0.2561 met
     - 0.2577 met
     - 0.2078 met
     - 0.2004 met
     - 0.2519 met
     - 0.2145 met

Misses
------

Two figures are marked missed, and one of them binds.

The gain with DSEN low at ff_hot_lowv (ff, 85 C, 1.62 V, fast passives) is
6.47 dB against 8 dB, while the gain with the aux pair on holds at
8.13 dB. The phase-aligned aux drive supplies 1.66 dB of the gain there,
so taking it away costs more than on the first design that this target
ran (7.97 and 7.09 dB on commit d286aa3). Three attempts to raise it and
the reason that none can go far at 1.62 V are in Design failures, "Gain
with DSEN low at 1.62 V, fast process, 85 C", and the row stays on the
pending list.

The supply power of 22.15 mW at ff_hot_highrc (ff, 85 C, 1.98 V, slow
passives) is over 22 mW, but the specification binds the power at tt only.
The binding ff_hot corner, at the same process, temperature and supply,
draws 22.2 mW too (CI run named in the README), and tt draws 18.9 mW.

The injection PMOS margin at ss_cold_lowrc, 0.090 V on the first design,
is now 0.202 V. The common-mode drop comes from an NMOS diode's VGS through
a divider of matched res_high_po, so it holds at 0.66 to 0.72 V over the
sheet, the supply and temperature (margin bench at the binding corners and
the crossings) instead of falling with the sheet to 0.53 V. The least
injection margin at the crossings is now 0.138 V (ff_hot_highrc).

