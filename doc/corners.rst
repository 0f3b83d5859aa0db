Corners at the crossings
========================

The sign-off corners pair slow devices with low supply and fast devices with high supply. Each
bench of the analog core and the whole circuit ran once, outside CI, at the crossings as well: fast
devices at 100 C with the supply at 1.62 V, slow devices at -20 C with the supply at 1.98 V, and
typical devices at 27 C and 1.8 V with the resistors and capacitors at their high and at their
low corner. The array and the sink are their extracted layouts (capacitance only), the other
blocks their schematics, and there is no mismatch (one nominal run a corner).

The command was ``CORES=5 bash scripts/crossings.sh``, which copies signoff/tismira.toml with two
more corners into build/crossings/ and runs, each with ``-j 5`` and its own ``--out`` folder::

    signoff sim build/crossings/crossings.toml stability supply compliance drift startup noise calibrate --samples 0 --corner ff_hot --at vdd=1.62
    signoff sim build/crossings/crossings.toml stability supply compliance drift startup noise calibrate --samples 0 --corner ss_cold --at vdd=1.98
    signoff sim build/crossings/crossings.toml stability supply compliance drift startup noise calibrate --samples 0 --corner tt_passives_high,tt_passives_low

Every row was met at every crossing, so no block was mended and no crossing was added as a
corner. The table gives each figure against the limit of its row.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ff, 100 C, 1.62 V
     - ss, -20 C, 1.98 V
     - tt, passives high
     - tt, passives low
   * - accuracy (calibrate.error_pct)
     - at most 2.5 %
     - 0.383
     - 0.312
     - 0.425
     - 0.425
   * - trim codes (calibrate.code0 to code3)
     - 1 to 30
     - 15
     - 13
     - 14
     - 14
   * - timing (calibrate.cycles)
     - at most 60
     - 51
     - 51
     - 51
     - 51
   * - supply_current (calibrate.idd_ua)
     - at most 100 uA
     - 59.7
     - 60.4
     - 59.8
     - 59.9
   * - sense_in_rails (calibrate.sense_min_v)
     - at least -0.05 V
     - -0.0090
     - -0.0077
     - -0.0090
     - -0.0091
   * - compliance (compliance.compliance_pct)
     - at most 1 %
     - 0.489
     - 0.593
     - 0.522
     - 0.522
   * - supply_rejection (supply.psrr_ua_per_v)
     - at most 2 uA/V
     - 0.861
     - 0.895
     - 0.828
     - 0.917
   * - startup (startup.settle_us)
     - at most 5 us
     - 3.06
     - 3.82
     - 3.82
     - 3.10
   * - startup_pin_voltage (startup.pin_headroom_v)
     - at least 0 V
     - 0.768
     - 0.729
     - 0.737
     - 0.737
   * - stability (stability.phase_margin_deg)
     - at least 60 deg
     - 89.3
     - 89.4
     - 89.3
     - 88.9
   * - drift (drift.drift_pct)
     - at most 1 %
     - 0.316
     - 0.236
     - 0.043
     - 0.043
   * - noise, stretch (noise.noise_na)
     - at most 20 nA
     - 8.78
     - 8.44
     - 8.44
     - 8.71
   * - spread before trim (compliance.spread_pct)
     - none
     - 0.53
     - 2.65
     - 1.45
     - 1.45

The drawn blocks' own rows (the array's headroom and the sink's ratio error) were not run at the
crossings; their configurations hold tt and the two sign-off extremes.
