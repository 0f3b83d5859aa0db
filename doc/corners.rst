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

Quiet supply
------------

The calibrate bench's supply carries the digital aggressor in CI, and its currents can hide a
convergence fault that a quiet supply shows (Design failures, Testbenches). The whole circuit
therefore also runs at ss_cold with the aggressor off, outside CI. The deck parameter aggressor
scales the aggressor's steps and its clock-edge dips, and its default of 1 is CI's aggressor. The
array and the sink are their extracted layouts, the other blocks their schematics.

These runs were made with done at cycle 51 and before the shared bias devices were resized, so
their cycles and supply currents are those of that design. The cause they test, the time grid of
the bench's sources, is unchanged.

The command was ``make quiet-supply``, which runs ``scripts/quiet_supply.sh`` on two cores, one
``--out`` folder a seed::

    signoff sim signoff/tismira.toml calibrate --corner ss_cold --samples 14 --seed 0 --at aggressor=0 -j 2 --out build/quiet_supply/seed_0
    signoff sim signoff/tismira.toml calibrate --corner ss_cold --samples 14 --seed 2 --at aggressor=0 -j 2 --out build/quiet_supply/seed_2
    signoff sim signoff/tismira.toml calibrate --corner ss_cold --samples 14 --seed 3 --at aggressor=0 -j 2 --out build/quiet_supply/seed_3

Seed 0 is the seed of CI's mismatch rows, and signoff labels sample k of seed N as
N x 10000 + k. Seeds 0, 2 and 3 are those in which a sample stalled before the aggressor's steps
were moved off the bench's edge grid. All 45 runs converged and ran to the end. Every run took
51 cycles to done, the supply current lay between 59.04 and 60.99 uA, and the lowest sense
voltage between -0.0076 and -0.0065 V. The table gives each run's worst branch error and its four
codes.

.. list-table::
   :header-rows: 1

   * - Run
     - seed 0
     - seed 2
     - seed 3
   * - nominal (no mismatch)
     - 0.478 %, 15 15 15 15
     - 0.478 %, 15 15 15 15
     - 0.478 %, 15 15 15 15
   * - sample 1
     - 0.263 %, 18 21 21 18
     - 0.330 %, 15 16 16 15
     - 0.489 %, 14 13 15 16
   * - sample 2
     - 0.950 %, 15 14 14 15
     - 0.268 %, 13 15 16 13
     - 0.607 %, 15 15 16 15
   * - sample 3
     - 0.632 %, 15 16 15 17
     - 0.424 %, 16 19 16 18
     - 0.593 %, 13 16 16 18
   * - sample 4
     - 0.529 %, 9 11 10 12
     - 0.829 %, 14 15 15 13
     - 0.466 %, 15 16 17 12
   * - sample 5
     - 0.231 %, 18 18 18 17
     - 0.176 %, 15 16 14 13
     - 0.767 %, 12 15 16 16
   * - sample 6
     - 0.779 %, 14 12 17 14
     - 0.464 %, 17 16 15 15
     - 0.401 %, 14 13 15 15
   * - sample 7
     - 0.684 %, 13 15 15 13
     - 0.629 %, 12 11 12 16
     - 0.842 %, 14 15 15 15
   * - sample 8
     - 0.323 %, 16 16 18 16
     - 0.812 %, 12 15 16 16
     - 0.779 %, 19 17 16 18
   * - sample 9
     - 0.891 %, 14 13 13 13
     - 0.619 %, 12 13 13 14
     - 0.220 %, 15 17 14 15
   * - sample 10
     - 0.506 %, 15 14 17 15
     - 0.862 %, 15 16 15 16
     - 0.316 %, 19 18 17 16
   * - sample 11
     - 0.321 %, 15 16 15 15
     - 0.355 %, 15 18 15 16
     - 0.560 %, 14 14 15 15
   * - sample 12
     - 0.569 %, 14 18 17 15
     - 0.711 %, 18 17 16 15
     - 0.631 %, 15 14 14 13
   * - sample 13
     - 0.710 %, 14 14 13 14
     - 0.729 %, 14 16 16 15
     - 0.561 %, 15 16 15 15
   * - sample 14
     - 0.551 %, 16 17 14 16
     - 0.739 %, 10 12 15 15
     - 0.393 %, 17 17 19 15

With the aggressor on, the same 14 samples of seed 0 gave the same codes in every branch and a
worst error of 0.24 to 0.95% (``signoff sim signoff/tismira.toml calibrate --corner ss_cold
--samples 14 -j 2 --out build/run/cal_ss_cold_s14_after``). Sample 4, which had stalled, gave
0.523% with the aggressor on and 0.529% with it off.
