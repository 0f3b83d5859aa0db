Budgets of the 5 uA range
=========================

The 5 uA range runs the same array at a quarter of its current density. The reference diode takes
the joining half of the sink (20 units against 10 in the sink, for 1:0.5), the feeders then run
at half current, and the bias generator's second diode section brings every vbp-gated device to a
quarter of its density. This note gives the range's accuracy budget, its supply-rejection paths
and the CPU budget of the sign-off with both ranges.

Accuracy in the 5 uA range
--------------------------

The budget has the form of the 20 uA one in the architecture, at 0.6 V after trim and at the worst
corner. The comparator and leakage terms are allocations of current (40 nA and 20 nA, 0.2% and
0.1% of 20 uA), so they weigh four times as much at 5 uA. The random terms use gm/Id from operating
points of the analog core at each corner in both ranges (the compliance bench's netlist after its
DC trim search, schematic, one W=2 L=5 trim unit of branch 0 at 0.6 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim unit gm/Id, 20 uA
     - Trim unit gm/Id, 5 uA
     - Ratio
     - 15 to 16 step, 3 sigma, 5 uA
   * - tt
     - 12.9 /V
     - 16.3 /V
     - 1.26
     - 0.49 LSB
   * - ss_cold
     - 14.3 /V
     - 18.8 /V
     - 1.31
     - 0.55 LSB
   * - ss_hot
     - 11.1 /V
     - 13.8 /V
     - 1.24
     - 0.41 LSB
   * - ff_hot
     - 11.3 /V
     - 13.9 /V
     - 1.23
     - 0.42 LSB

The step's 3 sigma at 5 uA is the model's 20 uA figure from the yield record (0.387, 0.421, 0.330
and 0.341 LSB) scaled by the ratio, since the step's spread is the units' threshold spread times
their gm/Id. The sink's ratio spread is measured on the extracted sink by its own configuration
(`signoff run signoff/tismira_refsink.toml`, 12 samples in each range): 0.199% at tt, and 0.233%
over 150 samples at tt with seed 7 outside CI, against 0.186% and 0.183% at 20 uA. The unit runs at
gm/Id 14.5 to 16.1 /V in the 5 uA range, against about 12 at 20 uA.

.. list-table::
   :header-rows: 1

   * - Source
     - 20 uA budget
     - 5 uA, as a share of 5 uA
   * - quantization, rounded by the half-LSB leg
     - 0.5%
     - 0.5%
   * - trim-leg steps (DNL), 3 sigma
     - 0.4%
     - 0.55%
   * - reference sink ratio, 3 sigma
     - 0.75%
     - 0.70%
   * - iref source resistance and pin leakage
     - 0.1%
     - 0.1% (the pin carries 10 uA in both ranges)
   * - calibration at the trip point and not at 0.6 V
     - 0.2%
     - 0.1% (compliance 0.25 to 0.47% over the span)
   * - comparator offset, charge injection and supply noise, 40 nA
     - 0.2%
     - 0.8%
   * - leakage of open gates at 100 C, 20 nA
     - 0.1%
     - 0.4%
   * - total, against 2.5%
     - 2.25%
     - 3.15%

The linear sum exceeds 2.5%. The two random terms alone add in quadrature to 0.89%, and the rows
accuracy_5u and accuracy_5u_mismatch hold the transistors to 2.5%, but the budget is not closed.
Closing it needs either the units, the vbp diode and replicas and the sink sized for the 5 uA
density (about 2.5 and 1.5 times the area, with the array and sink redrawn), or the comparator and
leakage allocations replaced by measured currents. Neither is done yet, and the shortfall stands in
signoff/pending as accuracy_budget_5u.

Supply rejection
----------------

The pin's coupling to vdd does not scale with the range, so the 0.5 uA/V of the 5 uA range leaves
about 5 fF for it. The supply-path deck (benches/supply_paths.sp, outside CI) holds vbp, vbpc and
vbnc to vdd through large bench capacitors in a second .ac, which leaves the part that reaches the
output by other paths, mostly the pin's own capacitance. The bias-line part is the complex
difference from the normal run. Schematic runs at the merge of the range's benches, with
`signoff sim benches/datasheet.toml supply_paths --corner tt,ss_cold --at range_5u=0,1`:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Total at 10 MHz
     - Pin part
     - Bias-line part
     - Peak total, at
   * - tt, 20 uA
     - 0.713 uA/V
     - 0.106 uA/V
     - 0.648 uA/V
     - 0.802 uA/V, 1.12 MHz
   * - tt, 5 uA
     - 0.202 uA/V
     - 0.050 uA/V
     - 0.199 uA/V
     - 0.242 uA/V, 794 kHz
   * - ss_cold, 20 uA
     - 0.937 uA/V
     - 0.169 uA/V
     - 0.860 uA/V
     - 1.170 uA/V, 891 kHz
   * - ss_cold, 5 uA
     - 0.237 uA/V
     - 0.073 uA/V
     - 0.232 uA/V
     - 0.287 uA/V, 708 kHz

The two parts partly cancel in phase, so they do not add in magnitude. The pin part at 10 MHz is
0.05 to 0.07 uA/V in the 5 uA range, about 1 fF, well inside the 5 fF, so the output cascode was
not narrowed. The sign-off's supply_rejection_5u row runs on the extracted array.

CPU budget of the sign-off
--------------------------

The table gives each bench's runs in the sign-off of ``signoff/tismira.toml`` within ``.ci/run``
on a fresh clone of commit 30e9748 (8 cores, nothing else running), with the mean and the sum of
each run's time from its run folder (the command line's and the log's times). Each run has one
thread and eight run at once, so each takes longer than alone: calibrate 71 s alone at tt, 103 s
here; the model bench 52 s alone at tt, 89 s here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs, both ranges
     - Mean a run
     - Sum
   * - calibrate
     - 32 (4 corners and 12 samples at tt, each range)
     - 103 s
     - 3282 s
   * - compliance
     - 44 (4 corners each range, 12 samples at tt, 12 at ss_cold, 12 at ss_cold in the 5 uA range)
     - 18 s
     - 771 s
   * - model (block runs, 26 spread decks, decision transient, DC search)
     - 8
     - 89 s
     - 714 s
   * - startup
     - 8
     - 81 s
     - 648 s
   * - flow
     - 1
     - 134 s
     - 134 s
   * - drift
     - 8
     - 14 s
     - 115 s
   * - supply, stability, noise
     - 16
     - 3 s
     - 42 s

The sum is 5706 s, 713 s on 8 cores; the rows took 739 s. The five faults took 398 s, of which
trim_row_wrong_bit, which runs the model bench at the four corners two at a time, took 395 s. With
the build, the project's tests and the two drawn blocks' configurations, ``.ci/run`` took 21 min
11 s. The fresh-clone run of 8782b25 had taken 32 min 28 s: its 44 compliance runs took 100 to 250 s
each, because the sign-off runs ngspice in its HSPICE compatibility mode, in which each point of a
DC sweep is a new operating point with gmin stepping; the compliance bench now ramps each output in
a transient (failure notes, Testbenches). That leaves about 9 minutes for the four blocks still to be
drawn, whose extraction will slow every transistor run.
