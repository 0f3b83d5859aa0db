# Tismira

Tismira is a self-calibrating bias current distributor for the analog blocks of a processor or
AI accelerator die, in SKY130 with 1.8 V devices. It takes one 10 uA reference and delivers four
20 uA PMOS source currents, or four 5 uA currents with range_5u high. At power-up each output is
compared with a 1:2 copy of the reference (1:0.5 in the 5 uA range) and trimmed by its own 5-bit
code to within 2.5% of its nominal value, while the shared supply carries digital switching
noise. The search takes cycles 6 to 49 after the reset release, the outputs take over
at cycle 50, cal switches the sink and the comparator off at cycle 51, and done rises at cycle 53,
once every output has settled. Its bias lines come from a wide-swing cascode bias generator, which places every
mirror just beyond the edge of saturation so that the cascoded outputs keep their output
resistance from 0.3 V to vdd - 0.5 V.

```
 iref ──► refsink ──vbn──► biasgen ──vbp,vbpc──► array ──► out0..out3 (switched output cascodes)
          (1:2 sink)◄─vbnc─┘   │                  │ ▲
              │          bypass (MIM to vdd)      │ │trim[19:0], deliver
              │                                   ▼ │
              │                        d0..d3 ──► steer ──► park (dummy load)
              └────────── sense ◄──────────────────┘
                            │
                        comparator ──cmp──► sequencer ──► done, code0..code3
                            ▲ az                  │
                            └─────────────────────┘   clk, rst_n, en
```

## Results

The figures below were made on this circuit by the sign-off runs that `make check` makes, in the
run of `.ci/run` on a fresh clone of commit 30e9748: `signoff run signoff/tismira.toml` judges each
row of the specification at the four corners of `signoff/tismira.limits.toml` and the mismatch
rows over 12 fixed-seed samples at tt (ss_cold for the compliance rows over samples), in both
ranges, and `signoff run signoff/tismira_array.toml` and `signoff run signoff/tismira_refsink.toml`
judge the two drawn blocks alone. In every transistor bench of the first run the output array and
the reference sink are their extracted layouts (capacitance only, from `layout/tismira_core.py`),
and the bias generator, bypass, steering gates, comparator and the kit's logic cells are
schematics, with junction areas and estimated wire and plate capacitances. The sign-off prints
these rows as met "on the schematic", because part of each netlist is still schematic; the cells
of each run folder show the two extracted blocks. The model's rows compare the model with a DC
trim search and with extracted copies on the same netlist, the logic rows come from Icarus and the
flow rows from OpenROAD.
The datasheet, [doc/datasheet.md](doc/datasheet.md), has the figures by corner and the main curves.

The 20 uA range:

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical | at most 2.5 % | 0.5093 % | tt |
| accuracy | at most 2.5 % | 0.5093 % | tt |
| accuracy_mismatch | at most 2.5 % | 0.6195 % | tt, sample 11 of 12 |
| trim_low | at least 1 code | 14 code | tt |
| trim_high | at most 30 code | 15 code | ss_cold |
| trim_low_mismatch | at least 1 code | 11 code | tt, sample 4 of 12 |
| trim_high_mismatch | at most 30 code | 19 code | tt, sample 1 of 12 |
| compliance | at most 1.0 % | 0.4658 % | ff_hot |
| supply_rejection | at most 2.0 uA/V | 1.217 uA/V | ss_cold |
| timing | at most 60 cycles | 53 cycles | tt |
| supply_current | at most 100 uA | 58.49 uA | tt |
| startup | at most 5 us | 4.139 us | ss_hot |
| stability | at least 60 deg | 88.93 deg | ss_hot |
| model_agreement | at most 1 code | 0 code | tt |
| logic_bench | at most 0 | 0  | tt |
| logic_reset | at most 0 | 0  | tt |
| flow_setup | at least 0 ns | 794.8 ns | tt |
| flow_hold | at least 0 ns | 0.1619 ns | tt |
| flow_route | at most 0 | 0  | tt |
| accuracy_1pct (stretch) | at most 1.0 % | 0.5093 % | tt |
| noise (stretch) | at most 20 nA | 8.833 nA | ff_hot |
| spread_before_trim (reported) | none | 1.111 to 1.376 % | the four corners |
| spread_before_trim_mismatch (reported) | none | 1.205 to 4.766 % | 12 samples at tt |
| startup_pin_voltage | at least 0 V | 0.3681 V | ss_cold |
| drift | at most 1.0 % | 0.3718 % | ff_hot |
| done_settled | at most 1.0 % | 0.2161 % | ss_cold |
| compliance_mismatch | at most 1.0 % | 0.4750 % | ss_cold, sample 4 of 12 |
| sense_in_rails | at least -0.05 V | -0.01339 V | ss_hot |

The 5 uA range (project rows, `at = {range_5u = 1}`), and the drawn blocks:

| Row | Limit | Worst | Where |
|---|---|---|---|
| accuracy_5u | at most 2.5 % | 0.4496 % | ff_hot |
| accuracy_5u_mismatch | at most 2.5 % | 0.933 % | tt, sample 10 of 12 |
| trim_low_5u | at least 1 code | 15 code | tt |
| trim_high_5u | at most 30 code | 15 code | tt |
| trim_low_5u_mismatch | at least 1 code | 12 code | tt, sample 7 of 12 |
| trim_high_5u_mismatch | at most 30 code | 19 code | tt, sample 5 of 12 |
| timing_5u | at most 60 cycles | 53 cycles | tt |
| done_settled_5u | at most 1.0 % | 0.2208 % | ss_cold |
| compliance_5u | at most 1.0 % | 0.3735 % | ff_hot |
| compliance_5u_mismatch | at most 1.0 % | 0.3450 % | ss_cold, sample 4 of 12 |
| supply_rejection_5u | at most 0.5 uA/V | 0.275 uA/V | ss_cold |
| startup_5u | at most 5 us | 5.898 us, not met (pending) | ss_hot |
| drift_5u | at most 1.0 % | 0.3548 % | ff_hot |
| model_agreement_5u | at most 1 code | 0 code | every corner |
| model_error_agreement | at most 0.15 points | 0.0321 points | ss_cold |
| model_error_agreement_5u | at most 0.15 points | 0.0271 points | ff_hot |
| model_spread | 0.7 to 1.4 | 1.123 | tt |
| stack_headroom (tismira_array) | at most 0.47 V | 0.300 V | ff_hot (0.292 V at ss_hot) |
| sink_ratio_mismatch (tismira_refsink) | sigma at most 0.25 % | 0.186 % and 0.199 % | tt, 12 samples, 20 uA and 5 uA range |

startup_5u misses by 0.9 us at ss_hot and stands in the pending list with three recorded attempts.
Every other row of both ranges is met.

The supply current counts the branches that flow into the park load during calibration as the
IP's own draw, and subtracts only what the output pins deliver at each instant. At tt it is
96.3 uA over calibration and 20.7 uA after done in the 20 uA range, weighted equally to 58.5 uA,
and 29.4 uA and 9.1 uA, for 19.3 uA, in the 5 uA range. done_settled is the largest
deviation of any output's 100 ns mean from its final value, from done rising to 20 us later: 0.16,
0.22, 0.14 and 0.14% at tt, ss_cold, ss_hot and ff_hot in the 20 uA range, and 0.18, 0.22, 0.16 and 0.17% in the 5 uA
range, because done waits two cycles after cal falls and the outputs' dip as the sink switches off
is over by then. compliance_mismatch and compliance_5u_mismatch hold compliance over the 12
samples at ss_cold (0.30 to 0.47% and 0.28 to 0.34%), because a shared bias device's mismatch
moves every output's margin together. The startup_pin_voltage row holds the iref pin below the
lower of the corner's supply and 1.95 V, the highest drain and gate voltage at which the kit's
1.8 V MOS models are valid. The pin may stand above the instantaneous vdd while the supply ramps
(0.67 to 0.77 V above it with vdd at 0 V and iref flowing), because nothing on it has a junction to
vdd, and the datasheet gives this as a condition of integration. The drift rows trim each output
at its corner's temperature and run it at the other end of -20 to 100 C.

The 5 uA range runs the array at a quarter of its density. The sink's joining half joins the
reference diode through a cascode of its own (20 units against 10, for 1:0.5), so the feeders run
at half current, and a second section of the vbp diode and of the vbpc replica's mirror brings
every vbp-gated device to a quarter of its density. No switch carries current: each section is
switched at a gate. `doc/budgets.rst` has the range's accuracy budget (3.15% with the comparator
and leakage allocations counted as currents, which is not closed and stands in the pending list),
its supply-rejection paths (the pin's part at 10 MHz is 0.05 to 0.07 uA/V) and the CPU budget of
the sign-off.

Each bench also ran once at the crossings of the ranges (fast devices at 100 C and 1.62 V, slow
devices at -20 C and 1.98 V, typical devices with the passives high and low), in both ranges,
outside CI, on commit 3152fcc of this design. Every row was met there except startup_5u with the
passives high (5.12 us), and `doc/corners.rst` has the table and the commands, with the stack
margins at ss_cold and 1.47 V and the codes below the supply range. The 20 uA range's codes move
between 1.55 and 1.50 V at ss_cold, where the sense steering gate runs out of drive, and that
shortfall stands in the pending list.

`.ci/run` on a fresh clone of commit 30e9748 took 21 min 11 s on 8 cores with nothing else
running, of which the rows of `signoff/tismira.toml` took 739 s and its five faults 398 s, within
the 30 minutes that CI aims at. The fresh-clone run of 8782b25 had taken 32 min 28 s, because the
compliance bench's DC sweeps ran ten times slower under the sign-off's HSPICE compatibility mode
than alone; the bench now ramps each output in a transient (`doc/failures.rst`, Testbenches). The
rows that are not met, and the parts of the specification and the architecture that are not built
yet, are listed in `signoff/pending`, which CI prints.

The plots below are the calibrate runs at ss_cold in each range of the fresh-clone sign-off of
8782b25, with the array and the sink extracted (made by `scripts/waveform.py ss_cold
/tmp/ci2/main/build/signoff/tismira` and with `ss_cold_range_5u_1`, which rerun the run folder's
deck with more nodes saved). The sense node is held at vss until the first branch is steered onto
it at 7.5 us. At each evaluate cycle sense leaves the trip point near 0.63 V, up when the branch
is above the sink and down when it is below, and the autozero cycle brings it back. The handovers
show as the steps of sel and park at 18.5, 29.5 and 40.5 us. In cycle 50 the outputs carry half
their current, cal falls at 52.5 us and they step to their full value, and done rises at cycle 53
(54.5 us), after which the four outputs sit at 20 uA and 5 uA with the aggressor's ripple.

![Calibrate run at ss_cold, 20 uA range](doc/calibrate_ss_cold.png)

![Calibrate run at ss_cold, 5 uA range](doc/calibrate_ss_cold_range_5u_1.png)

`doc/calibrate_tt.png` is the same plot at tt from the first whole circuit, before the repairs
and the layout (schematic only).

## Model, logic and flow

The model (`model/tismira.py`) builds each branch from its main mirror, code times the trim unit
and the half-LSB leg, draws a drive shift for every matched device, runs the
successive-approximation search against the sink with the comparator's offset and a disturbance on
each decision, and moves the result from the trip point to 0.6 V through the output resistance. One
draw is one die in both ranges: the 5 uA range takes the sink's joining row into the reference
diode and the vbp diode's second section. Its bench (`model/bench.py`), at each corner and in each
range, on the same netlist as the sign-off:

- takes every parameter from block runs of the bias generator, the extracted array and sink, and
  the comparator, with iref through 100 Mohm and 5 pF;
- measures the matching in decks of its own with the kit's mismatch on (the header's seed, the
  switch set in the deck): unit devices of each kind at their own bias give each device's current
  spread, split into a threshold term (Avt 6.2 mV um for the trim unit, 5.7 for the main finger and
  3.8 for the sink unit at tt) and a current-factor term that carries less than 6% of the variance,
  and 14 extracted array copies and 60 extracted sink copies give the spread of a branch at code 16,
  of the 15 to 16 step and of the sink at the trip point, each against the model's prediction
  (model_spread);
- measures the comparator's decision under the calibrate bench's supply aggressor in a transient of
  the comparator, sink, bias generator and bypass (-1.44 nA offset and 1.75 nA sigma at tt);
- runs a DC trim search on the transistor core and measures each branch delivering at 0.6 V at
  the codes found (model_agreement and model_error_agreement).

The kit's models as the sign-off loads them draw one threshold shift per device over root area for
pfet_01v8 and nfet_01v8. `make yield` runs the bench at each corner and writes `doc/yield.rst`,
from which the datasheet's model section is written; at commit 44e346c:

| Range | Corner | Codes, model = transistors | Error agreement | Yield over 10,000 draws | Worst draw, without and with the decisions | 15 to 16 step, 3 sigma | Spread ratios: branch, step, sink |
|---|---|---|---|---|---|---|---|
| 20 uA | tt | 14 14 14 14 | 0.020 points | 100.00 % | 1.281 %, 1.207 % | 0.417 LSB | 1.12, 0.97, 1.02 |
| 20 uA | ss_cold | 15 15 15 15 | 0.032 points | 100.00 % | 1.337 %, 1.337 % | 0.453 LSB | 1.12, 0.98, 1.02 |
| 20 uA | ss_hot | 15 15 15 15 | 0.022 points | 100.00 % | 1.187 %, 1.187 % | 0.358 LSB | 1.13, 0.97, 1.02 |
| 20 uA | ff_hot | 15 15 15 15 | 0.007 points | 100.00 % | 1.176 %, 1.176 % | 0.370 LSB | 1.13, 0.97, 1.03 |
| 5 uA | tt | 15 15 15 15 | 0.009 points | 100.00 % | 1.449 %, 1.449 % | 0.533 LSB | 1.13, 0.95, 0.79 |
| 5 uA | ss_cold | 15 15 15 15 | 0.014 points | 100.00 % | 1.613 %, 1.682 % | 0.608 LSB | 1.13, 0.95, 0.79 |
| 5 uA | ss_hot | 15 15 15 15 | 0.006 points | 100.00 % | 1.304 %, 1.274 % | 0.453 LSB | 1.13, 0.95, 0.79 |
| 5 uA | ff_hot | 15 15 15 15 | 0.027 points | 100.00 % | 1.479 %, 1.479 % | 0.462 LSB | 1.13, 0.98, 0.79 |

model_spread holds the ratio furthest from 1 at tt in the 20 uA range (1.12, between 0.7 and 1.4);
the 5 uA range's sink ratio of 0.79 comes from the same 60 copies that give 1.02 in the 20 uA
range, and is printed but not held by a row. The step misses the array's budget of 0.4 LSB in both
ranges and stands in the pending list. A shift that all four branches of a die share was looked for
over 172 DC trim searches with the kit's mismatch at tt (92 samples of the sign-off's seed and 80 of another): it
follows the sink's ratio at the trip point with a slope of 0.98 to 1.01, the rest being each
branch's rounding to a code, and the model's sink term already carries it. The three slips that the
design review names and what each failed are in `doc/yield.rst`.

The sequencer's testbench (`benches/logic/tismira_cal_tb.sv`) runs 30 cases around a seeded
behavioural model of the branches, in which the comparator's answer is unknown unless exactly
one branch is on sense with the autozero open. It checks the final codes against an ideal
search in both ranges, done at cycle 53 with cal low from cycle 51, the codes stable from deliver
on, every branch connected to sense or park before deliver, a second reset pulse, en low
mid-search, the range latch followed in reset and frozen at release, en and rst_n pulses with a
change of range, resets during RELEASE and RECOVER, forced unused phase codes, the comparator
stuck high and low, and two runs without a reference. The reset test starts with every input but
range_5u unknown (a static pin, tied before power-up) and counts the outputs, range_latched
among them, that are unknown or floating after reset. `flow/run.sh` takes the sequencer through
OpenROAD-flow-scripts on sky130_fd_sc_hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty, a 5% derate and a 1 MHz clock. The kit has no Liberty at 1.98 V, so the fast
corner stops 30 mV short of the highest supply. The range latch maps to one
sky130_fd_sc_hd__dlxtn_1, whose enable is the reset and not a clock, so the flow reports its pin as
unclocked and range_5u as unconstrained; the pin is static and the latch moves only in reset. In
the sign-off run the flow routed with no DRC violation, unrouted net or antenna violation, with a
worst setup slack of 794.8 ns and a worst hold slack of 0.162 ns. By corner, from a run of
`flow/run.sh` alone on the same RTL (155 s), the setup slack is 794.8 ns at the slow corner and
798.1 ns at the fast one, and the hold slack 0.625 ns and 0.162 ns.

The planted faults of `signoff/tismira.toml` and their catches:

| Fault | Slip | Caught by |
|---|---|---|
| bypass_vbpc_to_vss | the vbpc bypass capacitor's plate on vss instead of vdd | supply_rejection (11.36 uA/V at ss_cold) |
| trim_row_wrong_bit | a trim row drawn and written with bit 3 where bit 4 belongs, so bit 4 has 12 units and bit 3 has 12; LVS matches and calibration still lands near 20 uA, at codes 4 higher | model_agreement (4 codes at every corner) |
| cal_decision_sign | the sequencer clears a bit when the branch is below the sink | logic_bench (58 failures) |
| model_matching_tenth | the model draws every matched device with a tenth of the measured sigma, as if Avt were ten times too small | model_spread (11.2 at tt) |
| section_switch_polarity | the gate switch of the vbpc replica's 5 uA section wired to the inverted range, so the section is on in the 20 uA range and off in the 5 uA range | compliance_5u (2.13% at ff_hot) |
| sink_cascode_via_missing (tismira_refsink) | a missing via on the sink's cascode | LVS of the drawn sink |

## Layout

`layout/tismira_core.py` draws the output array and the reference sink with klayout.db, and
`make` runs it into `build/gds/`. The array (71.2 x 85.9 um, 6114 um2, 270 devices with the
dummies, 1291 fF of wiring) places the four branches' main mirror fingers and trim units in
common centroid with a shorted dummy at each row end, and each branch's switches and cascodes in
a block below its own columns. The sink (110.1 x 34.3 um, 3774 um2, 203.8 fF of wiring) places
its reference diode R, the sink half K and the joining half J as two rows of W=4 L=14 units in
the order KJRJRKRJKRKJKJR, the second row the mirror of the first, with end dummies, inside a
p-tap guard ring. R, J and K each have their centroid at the middle of the pair of rows, so a
linear gradient moves R against J and K (20 uA range) and R and J against K (5 uA range) alike.
Its four cascodes stand in one island beside the ring. Both pass the kit's KLayout DRC deck, Magic's full rules, LVS and a
capacitance-only extraction in the sign-off runs above. The pictures are made from the GDS by
`scripts/layout_png.py`.

![Output array](doc/tismira_array.png)

![Reference sink](doc/tismira_refsink.png)

## Use

Two commands do all the set-up on a fresh machine of the project's kind:

```
make calibrate     # builds the sequencer and runs the whole circuit at tt
make check         # builds everything, runs the project's tests and the sign-off
```

`make calibrate` prints the four output currents (`branchN_ua`), the final codes (`codeN`), the
cycle of done (`cycles`), the worst error and the supply current. `signoff sim
signoff/tismira.toml calibrate --corner tt --samples 0 --at range_5u=1` does the same in the 5 uA
range.

Longer runs stay outside CI and are make targets: `make yield` (the model at the four corners in
both ranges, into `doc/yield.rst`, about two minutes a corner on two threads), `make quiet-supply` (the whole circuit at ss_cold with the
supply aggressor off, three seeds of 14 samples, about 40 minutes on two cores, recorded in
`doc/corners.rst`), `make mismatch` (the threshold Avt
of the model's defaults, which its tests use; the bench measures its own), `make datasheet` and
`make datasheet-model` (the datasheet's curves, about 8 minutes), `make logic` and `make flow`
(the sequencer's testbenches and flow alone).

The project needs these tools, which the machine image provides: ngspice 45 with its d_cosim code
model and the Icarus Verilog library (ivlng), Icarus Verilog 13, Python 3 with venv, KLayout with
its Python module (`$PYTHON_EXE`, else `python3`), Magic and Netgen, OpenROAD-flow-scripts in
`$FLOW_HOME` with OpenROAD and Yosys (its slang front end built in), and `signoff`, the project's
sign-off command, which `make check` needs. The SKY130 PDK is read from `$PDK_ROOT`. `make check`
installs the Python packages in `requirements.txt` into `build/venv`.

`signoff run signoff/tismira.toml` judges every row of the specification at every corner and over
the mismatch samples, and `signoff/tismira_array.toml` and `signoff/tismira_refsink.toml` judge
the drawn blocks. The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, and `make check` accepts it while
the design is incomplete.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; tismira_analog (the analog core) and tismira (core, sequencer and kit buffers) are the levels above |
| rtl/ | the calibration sequencer in SystemVerilog, and the wrapper that gives d_cosim one input vector and two output vectors (d_cosim takes no vector wider than 32 bits) |
| benches/ | ngspice testbenches, each measurement in benches/measure/; the model's block runs (benches/model/), the sequencer's testbench and reset test (benches/logic/), and the configuration of the datasheet's runs outside CI (benches/datasheet.toml) |
| model/ | the Python model, its sign-off bench with the matching and spread decks (spread.py) and the decision run (decision.py), the one-off Avt measurement and the yield record |
| flow/ | the OpenROAD flow script of the sequencer, its constraints and its report reader |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements, the model and the report readers on inputs with known answers (cases in tests/cases/), and the planted faults' patches (tests/faults/) |
| layout/ | the layout script of the output array and the reference sink |
| doc/ | the datasheet, the model's yield record, the budgets of the 5 uA range, design review table, failure notes, the corners at the crossings with the stack margins and the low-supply record, plots and layout pictures |
| scripts/ | the waveform plot of a calibrate run, the datasheet's curves and table, the layout pictures, the crossing runs, the stack margins and the shared-bias rule's gate offsets |
