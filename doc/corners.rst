Corners at the crossings
========================

The sign-off corners pair slow devices with low supply and fast devices with high supply. Each
bench of the analog core and the whole circuit ran once, outside CI, at the crossings as well, in
both output ranges: fast devices at 100 C with the supply at 1.62 V, slow devices at -20 C with
the supply at 1.98 V, and typical devices at 27 C and 1.8 V with the resistors and capacitors at
their high and at their low corner. The array and the sink are their extracted layouts
(capacitance only), the other blocks their schematics, and there is no mismatch (one nominal run
a corner and range).

The runs were made on commit 3152fcc. The command was ``CORES=2 bash scripts/crossings.sh``,
which copies signoff/tismira.toml with two more corners into build/crossings/ and runs, each with
``-j 2`` and its own ``--out`` folder::

    signoff sim build/crossings/crossings.toml stability supply compliance drift startup noise calibrate --samples 0 --at range_5u=0,1 --corner ff_hot --at vdd=1.62
    signoff sim build/crossings/crossings.toml stability supply compliance drift startup noise calibrate --samples 0 --at range_5u=0,1 --corner ss_cold --at vdd=1.98
    signoff sim build/crossings/crossings.toml stability supply compliance drift startup noise calibrate --samples 0 --at range_5u=0,1 --corner tt_passives_high,tt_passives_low

That is 56 runs, 8 of them calibrate runs. Every row was met at every crossing in both ranges
but one. startup_5u was missed at typical devices with the passives high, where the 5 uA outputs
took 5.12 us to settle within 0.1%, against 5 us. With the passives low the same bench took
4.18 us. The row is already open in the pending list at the sign-off corners, worst at ss_hot.
No block was mended and no crossing was added as a corner.

With range_5u set on the command line, signoff holds every row against the runs of both ranges, so
its verdict lines in the logs read supply_rejection_5u as missed on the 20 uA runs (0.78 to 0.87
uA/V against 0.5 uA/V), and the script exits with 1, as it would for the startup_5u miss alone. The
tables below take each run's figures from values.csv and hold each range to its own rows.

20 uA range:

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
     - 0.268
     - 0.441
     - 0.511
     - 0.511
   * - trim codes (calibrate.code_min to code_max)
     - 1 to 30
     - 16
     - 13
     - 14 to 15
     - 14 to 15
   * - timing (calibrate.cycles)
     - at most 60
     - 53
     - 53
     - 53
     - 53
   * - done_settled (calibrate.done_settled_pct)
     - at most 1 %
     - 0.153
     - 0.162
     - 0.151
     - 0.166
   * - supply_current (calibrate.idd_ua)
     - at most 100 uA
     - 58.8
     - 59.0
     - 58.5
     - 58.5
   * - sense_in_rails (calibrate.sense_min_v)
     - at least -0.05 V
     - -0.0114
     - -0.0071
     - -0.0086
     - -0.0089
   * - compliance (compliance.compliance_pct)
     - at most 1 %
     - 0.367
     - 0.471
     - 0.412
     - 0.412
   * - supply_rejection (supply.psrr_ua_per_v)
     - at most 2 uA/V
     - 0.795
     - 0.847
     - 0.776
     - 0.867
   * - startup (startup.settle_us)
     - at most 5 us
     - 2.89
     - 3.92
     - 3.86
     - 3.26
   * - startup_pin_voltage (startup.pin_headroom_v)
     - at least 0 V
     - 0.768
     - 0.698
     - 0.737
     - 0.737
   * - stability (stability.phase_margin_deg)
     - at least 60 deg
     - 89.7
     - 89.4
     - 89.5
     - 89.3
   * - drift (drift.drift_pct)
     - at most 1 %
     - 0.036
     - 0.269
     - 0.080
     - 0.080
   * - noise, stretch (noise.noise_na)
     - at most 20 nA
     - 8.75
     - 8.42
     - 8.42
     - 8.67
   * - spread before trim (compliance.spread_pct)
     - none
     - 0.28
     - 2.54
     - 1.38
     - 1.38

5 uA range. The rows marked "no row" have no row in this range and are given for comparison:

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ff, 100 C, 1.62 V
     - ss, -20 C, 1.98 V
     - tt, passives high
     - tt, passives low
   * - accuracy_5u (calibrate.error_pct)
     - at most 2.5 %
     - 0.308
     - 0.375
     - 0.135
     - 0.135
   * - trim_low_5u, trim_high_5u (calibrate.code_min to code_max)
     - 1 to 30
     - 17
     - 14
     - 15
     - 15
   * - timing_5u (calibrate.cycles)
     - at most 60
     - 53
     - 53
     - 53
     - 53
   * - done_settled_5u (calibrate.done_settled_pct)
     - at most 1 %
     - 0.175
     - 0.197
     - 0.177
     - 0.196
   * - compliance_5u (compliance.compliance_pct)
     - at most 1 %
     - 0.284
     - 0.403
     - 0.337
     - 0.337
   * - supply_rejection_5u (supply.psrr_ua_per_v)
     - at most 0.5 uA/V
     - 0.215
     - 0.245
     - 0.214
     - 0.247
   * - startup_5u (startup.settle_us)
     - at most 5 us
     - 4.45
     - 4.82
     - 5.12, missed
     - 4.18
   * - drift_5u (drift.drift_pct)
     - at most 1 %
     - 0.068
     - 0.380
     - 0.096
     - 0.096
   * - supply current (calibrate.idd_ua)
     - no row
     - 19.7
     - 19.7
     - 19.3
     - 19.3
   * - lowest sense voltage (calibrate.sense_min_v)
     - no row
     - -0.0103
     - -0.0073
     - -0.0084
     - -0.0087
   * - start-up pin headroom (startup.pin_headroom_v)
     - no row
     - 0.877
     - 0.777
     - 0.824
     - 0.825
   * - phase margin (stability.phase_margin_deg)
     - no row
     - 89.6
     - 89.6
     - 89.6
     - 89.5
   * - output noise (noise.noise_na)
     - no row
     - 3.58
     - 3.49
     - 3.45
     - 3.51
   * - spread before trim (compliance.spread_pct)
     - none
     - 0.60
     - 2.52
     - 0.86
     - 0.86

The calibrate runs took 99 to 150 s each on one thread, the compliance runs 121 to 359 s (the
longest at ss_cold and 1.98 V), drift 14 to 23 s, and supply, stability and noise 1 to 5 s
(times from the run folders). The startup runs took 63 to 101 s, except at ff_hot and 1.62 V,
where they took 553 and 562 s. Run again by hand, that deck needed 328,758 Newton iterations for
26,219 time points, against 45,703 for 17,742 at ss_cold and 1.98 V, so the cost lies in the
circuit's solution at that crossing and not in the machine's load. The three commands took 852,
577 and 762 s on two cores of a machine shared with another sign-off run.

The drawn blocks' own rows (the array's headroom and the sink's ratio error) were not run at the
crossings; their configurations hold tt and the two sign-off extremes.

Quiet supply
------------

The calibrate bench's supply carries the digital aggressor in CI, and its currents can hide a
convergence fault that a quiet supply shows (Design failures, Testbenches). The whole circuit
therefore also runs at ss_cold with the aggressor off, outside CI. The deck parameter aggressor
scales the aggressor's steps and its clock-edge dips, and its default of 1 is CI's aggressor. The
array and the sink are their extracted layouts, the other blocks their schematics.

These runs were made on commit 16ea7fb, a design of the 20 uA range alone, with done at cycle 51
and before the shared bias devices were resized, so their cycles and supply currents are those of
that design. The cause they test, the time grid of the bench's sources, is unchanged.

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

Stack margins
-------------

Every bias stack was checked at ss_cold with vdd at 1.47 V, 150 mV below the supply range, and at
1.62 V for comparison, in both ranges. The margin is |vds| - |vdsat| of one device, in mV, from
the kit's BSIM4 figures. Device parameters need the device names of the schematics, so every
block is a schematic in these runs, the array and the sink included. Their layouts match them in
LVS, and the extracted capacitances they lack do not bear on an operating point.

The runs were made on commit 3152fcc, with these commands::

    signoff sim signoff/tismira.toml compliance --schematic --samples 0 --corner ss_cold --at vdd=1.47,1.62 --at range_5u=0,1 -j 1 --out build/margins
    python3 scripts/margins.py build/margins/spec/compliance/ss_cold_range_5u_0.0_vdd_1.47 build/margins/spec/compliance/ss_cold_range_5u_0.0_vdd_1.62 build/margins/spec/compliance/ss_cold_range_5u_1.0_vdd_1.47 build/margins/spec/compliance/ss_cold_range_5u_1.0_vdd_1.62

scripts/margins.py takes each run folder's deck, keeps the compliance bench's DC trim search,
checks that it lands on the run's codes, and replaces the output sweep with three operating
points:

- delivering (cal low, deliver high) with every output at vdd - 0.5 V,
- the same with every output at 0.3 V,
- calibrating branch 0 (cal high, branch 0 on sense, the others parked) with the autozero switch
  closed, so that sense rests at the comparator's trip point (0.68 V) with the sink on.

The array's devices are those of branch 0, and the trim unit is a unit of its highest leg that
is on (bit 4 at every code found here). The searches gave code 21 at 1.47 V and 16 at 1.62 V in
the 20 uA range, and 17 and 16 in the 5 uA range. In the 20 uA range vbp, vbpc and vbnc stood at
0.288, 0.144 and 0.898 V at 1.47 V, and at 0.437, 0.278 and 0.900 V at 1.62 V. In the 5 uA range
they stood at 0.367, 0.247 and 0.932 V, and at 0.517, 0.395 and 0.934 V.

.. list-table::
   :header-rows: 1

   * - Device (operating point)
     - 20 uA, 1.47 V
     - 20 uA, 1.62 V
     - 5 uA, 1.47 V
     - 5 uA, 1.62 V
   * - main mirror finger XMAIN_0 (delivering, outputs at vdd - 0.5 V)
     - 64
     - 79
     - 93
     - 95
   * - main mirror finger XMAIN_0 (delivering, outputs at 0.3 V)
     - 76
     - 94
     - 106
     - 109
   * - main mirror finger XMAIN_0 (calibrating, sense at the trip point)
     - 19
     - 86
     - 95
     - 103
   * - trim unit of the highest leg on (delivering, outputs at vdd - 0.5 V)
     - 47
     - 64
     - 86
     - 88
   * - trim unit of the highest leg on (calibrating, sense at the trip point)
     - 3
     - 70
     - 87
     - 96
   * - output cascode XCOUT (delivering, outputs at vdd - 0.5 V)
     - 206
     - 193
     - 271
     - 269
   * - output cascode XCOUT (delivering, outputs at 0.3 V)
     - 874
     - 1010
     - 934
     - 1082
   * - calibration cascode XCCAL on sense (calibrating, sense at the trip point)
     - -110
     - 481
     - 309
     - 688
   * - calibration cascode XCCAL on park (calibrating, sense at the trip point)
     - 215
     - 545
     - 604
     - 758
   * - vbp feeder XMF1 (delivering, outputs at vdd - 0.5 V)
     - 151
     - 301
     - 266
     - 415
   * - vbpc feeder XMF2 (delivering, outputs at vdd - 0.5 V)
     - 9
     - 143
     - 147
     - 295
   * - vbp diode's mirror finger XMP1_0 (delivering, outputs at vdd - 0.5 V)
     - 81
     - 94
     - 106
     - 107
   * - vbp diode's mirror units XMP1_U (delivering, outputs at vdd - 0.5 V)
     - 73
     - 86
     - 101
     - 102
   * - vbp diode's cascode XMP2 (delivering, outputs at vdd - 0.5 V)
     - 878
     - 865
     - 863
     - 862
   * - 5 uA section's mirror finger XMP1B_0 (delivering, outputs at vdd - 0.5 V)
     - off
     - off
     - 106
     - 107
   * - 5 uA section's cascode XMP2B (delivering, outputs at vdd - 0.5 V)
     - off
     - off
     - 863
     - 862
   * - vbpc replica's mirror XMP3_S0, at vdd (delivering, outputs at vdd - 0.5 V)
     - -75
     - -74
     - -44
     - -44
   * - vbpc replica's mirror XMP3_S1, at p3 (delivering, outputs at vdd - 0.5 V)
     - -34
     - -26
     - -23
     - -22
   * - vbpc replica's mirror units XMP3_U (delivering, outputs at vdd - 0.5 V)
     - -34
     - -26
     - -17
     - -16
   * - vbpc cascode replica XMP4_0, at p3 (delivering, outputs at vdd - 0.5 V)
     - -196
     - -200
     - -143
     - -144
   * - vbpc cascode replica XMP4_5, at vbpc (delivering, outputs at vdd - 0.5 V)
     - 1011
     - 1014
     - 981
     - 981
   * - vbnc replica XMN3 (delivering, outputs at vdd - 0.5 V)
     - -33
     - -31
     - -69
     - -69
   * - vbnc replica XMN4 (delivering, outputs at vdd - 0.5 V)
     - 668
     - 668
     - off
     - off
   * - vbnc replica XMN4L (delivering, outputs at vdd - 0.5 V)
     - off
     - off
     - 652
     - 652
   * - reference diode XMR1 (calibrating, sense at the trip point)
     - 57
     - 59
     - 145
     - 147
   * - reference cascode XMR2 (calibrating, sense at the trip point)
     - 476
     - 474
     - 385
     - 383
   * - sink half XMK1 (calibrating, sense at the trip point)
     - 57
     - 58
     - 145
     - 146
   * - sink cascode XMK2 (calibrating, sense at the trip point)
     - 421
     - 418
     - 374
     - 372
   * - joining half XMJ1 (calibrating, sense at the trip point)
     - 57
     - 58
     - 145
     - 147
   * - joining cascode to sense XMJ2 (calibrating, sense at the trip point)
     - 421
     - 418
     - off
     - off
   * - joining cascode to the diode XMJ3 (calibrating, sense at the trip point)
     - off
     - off
     - 385
     - 383
   * - comparator input XMin (calibrating, sense at the trip point)
     - 610
     - 609
     - 610
     - 606
   * - comparator load XMload (calibrating, sense at the trip point)
     - 697
     - 848
     - 736
     - 889
   * - comparator load XMload_1 (calibrating, sense at the trip point)
     - off
     - off
     - 736
     - 889

One margin that must be positive is negative. In the 20 uA range at 1.47 V the calibration
cascode of the branch on sense is 110 mV into triode, and the main mirror finger and the trim unit
of that branch keep only 19 and 3 mV. The sense gate's NMOS (XSN0, nfet_01v8_lvt) has its gate at
vdd and its source at the trip point, so its gate voltage of 0.789 V stands at its threshold of
0.791 V at ss_cold, and it carries 2.5 uA. The gate's PMOS carries the other 17.5 uA, which takes
the branch drain d0 to 1.29 V. At 1.62 V the NMOS has 0.939 V against 0.808 V, carries 18.9 uA
with d0 at 0.83 V, and the same cascode keeps 481 mV. In the 5 uA range the cascode keeps 309 mV
at 1.47 V. The same branch delivering keeps 64 mV in its main mirror and 47 mV in its trim unit,
so the stack fits while delivering and not while it is measured. This is the cause of the knee in
the next section. The vbpc feeder XMF2 keeps only 9 mV in the 20 uA range at 1.47 V (143 mV at
1.62 V), because vbpc has fallen to 0.144 V.

The other negative margins are expected:

- The vbpc replica's mirror runs just under its knee by design (Design failures, Bias generator).
  Its L=5 units (XMP3_U) and the drain half of its L=1 pair (XMP3_S1) are 16 to 34 mV under, and
  the half at vdd (XMP3_S0), the source end of a series pair, 44 to 75 mV.
- The vbpc cascode replica is a series stack of six. XMP4_0 to XMP4_4 run in triode as its
  source end, and XMP4_5 at vbpc is diode connected.
- XMN3 sits in triode in the 5 uA range by design (69 mV), since it can sink twice the replica's
  current there.

XMN3 is also 31 to 33 mV under its saturation voltage in the 20 uA range, at both supplies. Its
drain is held below the reference diode's by the larger gate voltage of XMN4, which runs at
2.8 uA/um against 0.5 uA/um in the reference cascode, and the reference diode that it sets keeps
57 to 59 mV. Every other device is beyond its saturation voltage. At 1.62 V the smallest margin
of a device meant to be saturated is 58 mV in the 20 uA range (the sink halves, with the
reference diode at 59 mV) and 88 mV in the 5 uA range (the trim unit, with the outputs at
vdd - 0.5 V).

scripts/margins.py took 64 s for the four decks, and the four compliance runs 103 to 189 s each
on one thread.

Below the supply range
----------------------

The compliance bench ran at ss_cold with vdd from 1.62 V down to 1.40 V in both ranges, with the
array and the sink extracted (capacitance only) and the other blocks schematics, as in the
sign-off, on commit 3152fcc::

    signoff sim signoff/tismira.toml compliance --corner ss_cold --samples 0 --at vdd=1.62,1.55,1.50,1.47,1.45,1.40 --at range_5u=0,1 -j 1 --out build/below_supply

The four branches took the same code at every point. Compliance is the bench's figure, the
largest move of a trimmed output from 0.3 V to vdd - 0.5 V.

.. list-table::
   :header-rows: 1

   * - vdd
     - 20 uA codes
     - 20 uA compliance (%)
     - 5 uA codes
     - 5 uA compliance (%)
   * - 1.62 V
     - 15
     - 0.381
     - 15
     - 0.308
   * - 1.55 V
     - 15
     - 0.371
     - 15
     - 0.288
   * - 1.50 V
     - 16
     - 0.389
     - 16
     - 0.275
   * - 1.47 V
     - 20
     - 0.443
     - 16
     - 0.266
   * - 1.45 V
     - 26
     - 0.527
     - 16
     - 0.261
   * - 1.40 V
     - 31
     - 0.831
     - 16
     - 0.248

In the 20 uA range the codes start to move at 1.50 V, one code up, and climb steeply below it: 20
at 1.47 V, 26 at 1.45 V and 31, the top of the search, at 1.40 V. The knee lies between 1.55 and
1.50 V. In the 5 uA range the codes step once, from 15 to 16 at 1.50 V, and then hold at 16 down
to 1.40 V, so that range has no knee above 1.40 V. Compliance stays within 1% in both ranges down
to 1.40 V. The cause in the 20 uA range is the sense gate at the trip point (Stack margins): the
branch under test loses its calibration cascode's margin and most of its mirror's, so it is
measured low and trimmed up, and it delivers high once the output cascode takes over.

To see what the moved codes cost, the calibrate bench also ran at ss_cold below the range::

    signoff sim signoff/tismira.toml calibrate --corner ss_cold --samples 0 --at vdd=1.55,1.50 --at range_5u=0 -j 2 --out build/below_supply_calibrate_knee
    signoff sim signoff/tismira.toml calibrate --corner ss_cold --samples 0 --at vdd=1.47,1.45 --at range_5u=0,1 -j 2 --out build/below_supply_calibrate

.. list-table::
   :header-rows: 1

   * - vdd
     - 20 uA codes
     - 20 uA worst error (%)
     - 5 uA codes
     - 5 uA worst error (%)
   * - 1.55 V
     - 15 15 15 15
     - 0.006
     - not run
     - not run
   * - 1.50 V
     - 17 18 17 16
     - 2.61
     - not run
     - not run
   * - 1.47 V
     - 21 18 21 20
     - 5.22
     - 16 16 16 16
     - 0.106
   * - 1.45 V
     - 29 26 21 28
     - 12.6
     - 16 16 16 16
     - 0.008

In the 20 uA range the whole circuit misses the accuracy limit of 2.5% from 1.50 V down, with
every branch high (20.14 to 20.52 uA at 1.50 V, 20.47 to 21.04 uA at 1.47 V), and its codes
spread between branches where the DC search gave one code. The 20 uA range therefore does not
fit at ss_cold with vdd 150 mV below the range, while the 5 uA range does. Every run took 53
cycles, and the calibrate runs took 104 to 138 s each and the compliance runs 114 to 208 s, on
one thread each.
