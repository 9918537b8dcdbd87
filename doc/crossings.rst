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

The run below is ``make crossings CROSSING_JOBS=2`` of 2026-12-25 on a copy
of commit 05e53ea (the aux quad, circuits as in 9aa2879, with the gm, aux,
quad and aux quad extracted), 3332 s of wall time for the eight benches
beside other runs. The tables are the output of ``meas.crossings`` for that
run, as the target writes it to ``build/crossings/crossings.rst``.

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
     - 10.43 met
     - 9.345 met
     - 6.964 missed
     - 9.691 met
     - 10.91 met
     - 9.222 met
   * - ``wake.wake_us`` (wake)
     - at most 2 us
     - 0.95 met
     - 0.9 met
     - 0.45 met
     - 0.45 met
     - 0.55 met
     - 0.45 met
   * - ``pd.ipd_ua`` (pd_current)
     - at most 2 uA
     - 0.0001142 met
     - 0.0001113 met
     - 0.1705 met
     - 0.3009 met
     - 0.0001725 met
     - 0.05702 met
   * - ``conv.power_mw`` (power)
     - at most 22 mW (binding at tt only)
     - 17.19 met
     - 17.11 met
     - 18.34 met
     - 24.81 missed
     - 20.25 met
     - 21.68 met
   * - ``loop.phase_margin_deg`` (replica_pm)
     - at least 45 deg
     - 86.77 met
     - 87.69 met
     - 84.75 met
     - 86.16 met
     - 89.55 met
     - 88.98 met
   * - ``latch.wake_us`` (latch_release)
     - at most 4 us
     - 0.7 met
     - 0.65 met
     - 0.65 met
     - 0.55 met
     - 0.45 met
     - 0.5 met
   * - ``cmloop.phase_margin_deg`` (cmloop_pm)
     - at least 45 deg
     - 57.55 met
     - 61.74 met
     - 63.22 met
     - 53.45 met
     - 55.73 met
     - 56.71 met
   * - ``cmstart.op_error_mv`` (cm_start)
     - at most 10 mV
     - 1.488 met
     - 1.44 met
     - 0.8777 met
     - 1.494 met
     - 1.083 met
     - 1.291 met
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
     - 0.1454 met
     - 0.1042 met
     - 0.1076 met
     - 0.277 met
     - 0.1835 met
     - 0.1867 met
   * - ``margin.m_quad`` (quad)
     - at least 0.05 V
     - 0.1819 met
     - 0.279 met
     - 0.2806 met
     - 0.3163 met
     - 0.3197 met
     - 0.2397 met
   * - ``margin.m_inject`` (injection)
     - at least 0.1 V
     - 0.194 met
     - 0.2466 met
     - 0.2358 met
     - 0.1738 met
     - 0.1998 met
     - 0.1923 met
   * - ``margin.m_sink`` (sink)
     - at least 0.05 V
     - 0.3407 met
     - 0.3855 met
     - 0.541 met
     - 0.7314 met
     - 0.5182 met
     - 0.5543 met
   * - ``margin.m_aux_vds`` (aux drain)
     - at least 0.1 V
     - 0.2392 met
     - 0.1962 met
     - 0.2032 met
     - 0.3782 met
     - 0.2751 met
     - 0.2904 met
   * - ``margin.m_auxquad`` (aux quad)
     - at least 0.05 V
     - 0.1891 met
     - 0.2858 met
     - 0.2875 met
     - 0.3232 met
     - 0.3261 met
     - 0.2477 met
   * - ``margin.m_auxsink`` (aux sink)
     - at least 0.05 V
     - 0.1856 met
     - 0.1426 met
     - 0.1306 met
     - 0.2987 met
     - 0.2198 met
     - 0.2125 met
   * - ``margin.m_auxsource`` (aux return)
     - at least 0.1 V
     - 0.1539 met
     - 0.198 met
     - 0.1767 met
     - 0.1258 met
     - 0.1565 met
     - 0.1404 met
   * - ``margin.m_ota_cm`` (OTA range)
     - at least 0.1 V
     - 0.3527 met
     - 0.3151 met
     - 0.02902 missed
     - 0.2517 met
     - 0.3231 met
     - 0.2327 met
   * - ``margin.m_rf_ratio`` (RF share)
     - at most 0.4 (magnitude)
     - 0.3035 met
     - 0.2924 met
     - 0.2301 met
     - 0.2345 met
     - 0.3039 met
     - 0.2511 met

Misses
------

Four figures are marked missed. Three of them bind.

The gain at ff_hot_lowv (ff, 85 C, 1.62 V, fast passives) is 6.96 dB with
the aux pair on and 6.89 dB with DSEN low, against 8 dB. On the
phase-aligned design it was 8.13 and 6.47 dB. The aux quad costs gain with
DSEN high, because its conducting pair shunts OP and ON while the LO
crosses and its gates load the limiter, and the binding ff_hot corner at
1.98 V keeps only 8.33 dB. Three attempts on the earlier design and the
reason that none can go far at 1.62 V are in Design failures, "Gain with
DSEN low at 1.62 V, fast process, 85 C", and the row stays on the pending
list.

The replica OTA's input range at ff_hot_lowv is 0.029 V against 0.10 V. The
low-threshold input pair that gives the OTA its top range with SPA above SP
leaves little room below at the fast process, 85 C and the low supply,
where the mirror loads' VGS and the pair's threshold are both small. The
replica loop still has 84.8 degrees there and the latch release reads
0.65 us, so the loop works, but the rule is not met, and the case stands on
the pending list.

The supply power of 24.81 mW at ff_hot_highrc (ff, 85 C, 1.98 V, slow
passives) is over 22 mW, but the specification binds the power at tt only.
The binding ff_hot corner, at the same process, temperature and supply,
draws 24.8 mW too, and tt draws 21.1 mW (conv).
