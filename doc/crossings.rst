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

The run below is ``make crossings CROSSING_JOBS=1`` of 2026-12-23 on commit
d286aa3 (circuits as in f2f7e72), 5161 s of wall time for the eight benches.
The tables are the output of ``meas.crossings`` for that run, as the target
writes it to ``build/crossings/crossings.rst``.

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
     - 12.01 met
     - 10.53 met
     - 7.97 missed
     - 11.33 met
     - 12.64 met
     - 10.89 met
   * - ``wake.wake_us`` (wake)
     - at most 2 us
     - 0.75 met
     - 0.65 met
     - 0.5 met
     - 0.55 met
     - 0.6 met
     - 0.5 met
   * - ``pd.ipd_ua`` (pd_current)
     - at most 2 uA
     - 8.621e-05 met
     - 8.267e-05 met
     - 0.1414 met
     - 0.2454 met
     - 0.0001331 met
     - 0.04868 met
   * - ``conv.power_mw`` (power)
     - at most 22 mW (binding at tt only)
     - 12.12 met
     - 12.03 met
     - 12.71 met
     - 17.48 met
     - 14.36 met
     - 15.23 met
   * - ``loop.phase_margin_deg`` (replica_pm)
     - at least 45 deg
     - 74.95 met
     - 68.73 met
     - 76.08 met
     - 95.17 met
     - 97.47 met
     - 81.28 met
   * - ``latch.wake_us`` (latch_release)
     - at most 4 us
     - 1.2 met
     - 1.7 met
     - 0.7 met
     - 0.8 met
     - 0.85 met
     - 0.75 met
   * - ``cmloop.phase_margin_deg`` (cmloop_pm)
     - at least 45 deg
     - 78.65 met
     - 87.74 met
     - 83.45 met
     - 77.39 met
     - 76.97 met
     - 80.02 met
   * - ``cmstart.op_error_mv`` (cm_start)
     - at most 10 mV
     - 0.615 met
     - 3.811 met
     - 1.183 met
     - 1.298 met
     - 0.936 met
     - 1.147 met
   * - ``conv.gain_db, dsen=0`` (gain_dsen_low)
     - at least 8 dB
     - 11.1 met
     - 9.552 met
     - 7.09 missed
     - 10.46 met
     - 11.56 met
     - 9.987 met
   * - ``margin.m_main_vds`` (main drain)
     - at least 0.1 V
     - 0.1828 met
     - 0.1444 met
     - 0.1521 met
     - 0.2898 met
     - 0.2177 met
     - 0.2236 met
   * - ``margin.m_quad`` (quad)
     - at least 0.05 V
     - 0.2372 met
     - 0.439 met
     - 0.3067 met
     - 0.07143 met
     - 0.3121 met
     - 0.1681 met
   * - ``margin.m_inject`` (injection)
     - at least 0.1 V
     - 0.1263 met
     - 0.09643 missed
     - 0.2415 met
     - 0.4134 met
     - 0.1723 met
     - 0.2588 met
   * - ``margin.m_sink`` (sink)
     - at least 0.05 V
     - 0.4641 met
     - 0.6008 met
     - 0.6715 met
     - 0.6318 met
     - 0.585 met
     - 0.6078 met
   * - ``margin.m_ota_cm`` (OTA range)
     - at least 0.1 V
     - 0.1412 met
     - 0.1736 met
     - 0.3186 met
     - 0.4835 met
     - 0.2545 met
     - 0.389 met
   * - ``margin.m_rf_ratio`` (RF share)
     - at most 0.4 (magnitude)
     - 0.3123 met
     - 0.3075 met
     - 0.2513 met
     - 0.2475 met
     - 0.3115 met
     - 0.2624 met

Misses
------

Three figures miss at the crossings, and all three are on the pending list.

The conversion gain at ff_hot_lowv (ff, 85 C, 1.62 V, fast passives) is
7.97 dB with the aux pair on and 7.09 dB with DSEN low, against 8 dB. The
same process and temperature at 1.98 V (the binding ff_hot) give 9.54 and
8.59 dB. The main pair's current comes from the fixed IREF, so the gain
follows the load resistance. The low supply takes about 1.6 dB more, and
how that splits between the limiter's swing (0.37 V between LO high and
low at the quad gates there) and the other stages has not been measured.

The injection PMOS keeps 0.096 V of source-drain margin at ss_cold_lowrc
(ss, -40 C, 1.62 V, fast passives), against the 0.10 V rule. The loads drop
0.53 V there against 0.63 V at ss_cold_typrc and 0.75 V by design at tt, because the common-mode reference follows
the res_high_po sheet resistance, so OP sits higher and the PMOS has less
room below VDD.

Both want a reference that follows the poly resistors the other way: a
drop set by a current of the form V/R so that it holds over the resistor
corner, and a main-pair bias that rises as the loads fall. Neither has been
built, and the Design failures note "Gain and injection headroom with fast
passives" carries the analysis.

The two missed cases were run again after commit ab2bac4 removed the series
switch of the trim reference (``signoff sim`` of the conv bench at
ff_hot_lowv and of the margin bench at ss_cold_lowrc, 2026-12-24, on a copy
of the configuration with the crossings appended, circuits and benches of
commit 085ae44, gm, aux and quad extracted). The gain is 7.97 dB and 7.09 dB with DSEN low, as before.
The injection margin fell to 0.090 V, because the aux pair now gets its
full current at -40 C. At the binding corners the same rule keeps 0.221 V
at tt, 0.138 V at ss_cold and 0.274 V at ff_hot (margin bench, same
commit). The other benches at the crossings were not run again.
