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
from their extraction as in every bench. The margin bench's headroom rules
and its RF share are judged with the limits of the Budlin architecture,
section "Operating point". The aux pair's drain, the aux quad, its sinks and
its PMOS return have no rule of their own there, so each is held to the rule
of its counterpart on the main path.

The run below is ``make crossings CROSSING_JOBS=4`` of 2026-12-25 on a copy
of commit d18be53 (the translinear trim, with the gm, aux, quad and aux
quad extracted; the circuits of commit ca74e16), 2627 s of wall time for
the eight benches beside other runs. The tables are the output of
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
     - 10.39 met
     - 9.984 met
     - 7.732 missed
     - 9.264 met
     - 10.44 met
     - 9.516 met
   * - ``wake.wake_us`` (wake)
     - at most 2 us
     - 0.95 met
     - 0.9 met
     - 0.6 met
     - 0.45 met
     - 0.55 met
     - 0.55 met
   * - ``pd.ipd_ua`` (pd_current)
     - at most 2 uA
     - 0.0001347 met
     - 0.0001319 met
     - 0.1977 met
     - 0.3544 met
     - 0.000198 met
     - 0.06384 met
   * - ``conv.power_mw`` (power)
     - at most 22 mW (binding at tt only)
     - 17.27 met
     - 17.45 met
     - 19.06 met
     - 24.72 missed
     - 20.19 met
     - 21.97 met
   * - ``loop.phase_margin_deg`` (replica_pm)
     - at least 45 deg
     - 71.82 met
     - 96.44 met
     - 115.3 met
     - 35.21 missed
     - 41.17 missed
     - 90.59 met
   * - ``latch.wake_us`` (latch_release)
     - at most 4 us
     - 0.7 met
     - 0.65 met
     - 0.35 met
     - 0.5 met
     - 0.45 met
     - 0.4 met
   * - ``cmloop.phase_margin_deg`` (cmloop_pm)
     - at least 45 deg
     - 57.55 met
     - 60.84 met
     - 61.14 met
     - 53.45 met
     - 55.73 met
     - 56.71 met
   * - ``cmstart.op_error_mv`` (cm_start)
     - at most 10 mV
     - 1.493 met
     - 1.416 met
     - 1.124 met
     - 1.495 met
     - 1.082 met
     - 1.299 met
   * - ``conv.gain_db, dsen=0`` (gain_dsen_low)
     - at least 8 dB
     - 10.79 met
     - 9.3 met
     - 6.889 missed
     - 10.73 met
     - 11.36 met
     - 9.814 met
   * - ``margin.m_main_vds`` (main drain)
     - at least 0.1 V
     - 0.1455 met
     - 0.1031 met
     - 0.1031 met
     - 0.2788 met
     - 0.1848 met
     - 0.1861 met
   * - ``margin.m_quad`` (quad)
     - at least 0.05 V
     - 0.185 met
     - 0.2543 met
     - 0.2383 met
     - 0.3338 met
     - 0.342 met
     - 0.2288 met
   * - ``margin.m_inject`` (injection)
     - at least 0.1 V
     - 0.1974 met
     - 0.2188 met
     - 0.1857 met
     - 0.1934 met
     - 0.2243 met
     - 0.1798 met
   * - ``margin.m_sink`` (sink)
     - at least 0.05 V
     - 0.3434 met
     - 0.3642 met
     - 0.5065 met
     - 0.7461 met
     - 0.5375 met
     - 0.5452 met
   * - ``margin.m_aux_vds`` (aux drain)
     - at least 0.1 V
     - 0.2398 met
     - 0.1908 met
     - 0.1872 met
     - 0.3838 met
     - 0.2801 met
     - 0.2873 met
   * - ``margin.m_auxquad`` (aux quad)
     - at least 0.05 V
     - 0.1923 met
     - 0.2605 met
     - 0.2435 met
     - 0.3412 met
     - 0.3488 met
     - 0.2364 met
   * - ``margin.m_auxsink`` (aux sink)
     - at least 0.05 V
     - 0.1862 met
     - 0.1372 met
     - 0.1145 met
     - 0.3043 met
     - 0.2248 met
     - 0.2095 met
   * - ``margin.m_auxsource`` (aux return)
     - at least 0.1 V
     - 0.157 met
     - 0.1736 met
     - 0.1358 met
     - 0.143 met
     - 0.1784 met
     - 0.1296 met
   * - ``margin.m_ota_cm`` (OTA range)
     - at least 0.1 V
     - 0.4022 met
     - 0.3326 met
     - 0.131 met
     - 0.3381 met
     - 0.3888 met
     - 0.3219 met
   * - ``margin.m_rf_ratio`` (RF share)
     - at most 0.4 (magnitude)
     - 0.3036 met
     - 0.2912 met
     - 0.2244 met
     - 0.236 met
     - 0.3051 met
     - 0.2506 met

Misses
------

Five figures are marked missed. Four of them bind.

The gain at ff_hot_lowv (ff, 85 C, 1.62 V, fast passives) is 7.73 dB with
the aux pair on and 6.89 dB with DSEN low, against 8 dB. On the aux-quad
design before the translinear trim it was 6.96 and 6.89 dB, and on the
phase-aligned design 8.13 and 6.47 dB. Three attempts on the earlier
design and the reason that none can go far at 1.62 V are in Design
failures, "Gain with DSEN low at 1.62 V, fast process, 85 C", and the row
stays on the pending list.

The replica loop's phase margin is 35.2 degrees at ff_hot_highrc (ff,
85 C, 1.98 V, slow passives) and 41.2 degrees at tt_cold, both at code 0,
against the 45 degrees that ``replica_pm`` holds at the three corners. The
translinear trim unit falls with the supply and in the cold, and with the
slow passives' higher resistance, so code 0 there leaves the replica
little transconductance and the crossover falls under the zero of the
compensation. A longer nulling resistor that lifts both crossings over
45 degrees raises the two-tone runs' floor (Design failures, "Replica loop
at 18.5 degrees at the ends of the trim range"), and the case stands on
the pending list with the supply and temperature ends.

The replica OTA's input range at ff_hot_lowv is 0.131 V, over the 0.10 V
rule, since the wider mirror loads of the translinear trim design lowered
their VGS; on the earlier circuits it was 0.029 V. The loop bench breaks
the loop at RGATE alone, so its 115.3 degrees there say nothing of whether
VBAUX is regulated through the path from the aux pair's gates, SPA/SNA and
the OTA's sensing input. On the earlier circuits that path was not
regulated: with the LO running the replica drain sat 174 mV (code 0) and
104 mV (code 7) below the sensed SPA/SNA level. An operating point of the
macro under the LO at ff, 85 C, 1.62 V on the working tree before commit
d18be53 (a scratch run with the drawn cells extracted, not kept) put the replica drain within 12 mV of
that level at both codes, so the replica loop now holds the replica drain
at the SPA/SNA level there. The latch release reads 0.35 us.

The supply power of 24.72 mW at ff_hot_highrc is over 22 mW, but the
specification binds the power at tt only. tt draws 21.15 mW (CI run named
in the overview's "Results").
