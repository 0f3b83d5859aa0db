# Tismira datasheet

Tismira is a self-calibrating bias current distributor in SKY130 with 1.8 V devices. It takes one
10 uA reference current and sources four 20 uA currents, or four 5 uA currents in its low range,
to the analog blocks of a processor or accelerator die. A wide-swing cascode bias generator sets
every mirror just beyond the edge of saturation. At power-up a sequencer compares each output in
turn with a 1:2 copy of the reference (1:0.5 in the low range) and sets its own 5-bit trim code
by successive approximation, so that each output lands within 2.5% of its nominal value while the
shared supply carries digital switching noise. done rises two
cycles after the calibration circuits switch off, once every output has settled, and the outputs
stay within 1% from 0.3 V to vdd - 0.5 V.

Every figure below names the run that made it, and says whether it comes from the schematic,
from the extracted layout or from the model. In every transistor run quoted here the output array
and the reference sink are their extracted layouts (capacitance only), and the bias generator,
bypass, steering gates, comparator and the kit's logic cells are schematics. No figure here comes
from the model, except in the section of that name and the model's rows.

## Block diagram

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

## Pins

| Pin | Kind | Function | Levels |
|---|---|---|---|
| vdd, vss | supply | shared with the die's logic | vdd from 1.62 to 1.98 V |
| iref | analog in | reference current into the pin | 10 uA from a source of 100 Mohm and 5 pF, pin at 0.70 V at tt |
| clk | digital in | sequencer clock | 0 to vdd, 1 MHz, through 1 kohm with 5 ns edges in the benches |
| rst_n | digital in | reset, active low, calibration starts when it rises | 0 to vdd |
| en | digital in | low powers the analog down, shunts iref to vss and holds the logic in reset | 0 to vdd |
| range_5u | digital in | high selects the 5 uA range; followed while rst_n or en is low, held from their release | 0 to vdd, static in operation |
| out0 to out3 | analog out | 20 uA (5 uA in the low range) sourced each | loads from 0.3 V to vdd - 0.5 V |
| done | digital out | high once the four codes are stored and every output is within 1% of its final value | 0 to vdd, kit buffer |
| code0 to code3 | digital out | the stored 5-bit trim codes (code0_0 to code3_4) | 0 to vdd, kit buffers |

The iref pin voltage is the mean over the last 10 us of the calibrate run at tt described under
"Outputs at done".

range_5u enters through a kit buffer and a latch in the sequencer, which is transparent while the
logic is held in reset (rst_n low or en low) and holds from the release on. The analog switches of
the range follow the latch, so the bias lines settle in the new range during reset, and a change
of range_5u takes effect at the next calibration: set it before rst_n or en rises, and pulse
either to change range. Changing it while the logic runs has no effect until then.

The iref pin may stand above an unpowered or ramping vdd (0.67 to 0.77 V above it with vdd at 0 V
and the reference flowing, from the startup bench), because nothing on the pin has a junction to
vdd. A pad with an ESD diode from the pin to vdd would conduct there, so the pin must reach the IP
without one, or the reference must follow the supply. 1.95 V is the highest drain and gate voltage
at which the kit's 1.8 V MOS models are valid (SkyWater SKY130 PDK documentation, "Device
Details"), and the row startup_pin_voltage holds the pin below it and below the corner's supply.

## Devices

The bias generator's mirrors, diodes and replicas, the array and the sink use nfet_01v8 and
pfet_01v8 only, and the bypass uses cap_mim_m3_1. The _lvt devices are switches whose gate drive
is short, and the park load, which must sit near the sense node's level. No mirror or cascode
uses one:

| Device | Block | Reason |
|---|---|---|
| XMC2, pfet_01v8_lvt | bias generator, pin clamp | must conduct with vdd at 0 V, so the clamp holds the pin while the loop is dead; off once vbnc rises |
| XSN0 to XSN3, nfet_01v8_lvt | steering gates to sense | drive at a 0.6 V sense node with little channel charge |
| XSP0 to XSP3, pfet_01v8_lvt | steering gates to sense | conduct above about 0.7 V |
| XPN0 to XPN3, XPP0 to XPP3 | steering gates to park | 13 mV drop at 20 uA, ss and 100 C |
| XLOAD, nfet_01v8_lvt | park load | holds 20 to 80 uA between 0.55 and 0.78 V, close to the sense node |
| XMazsn, XMazsp | comparator autozero switch | low on-resistance at ss, -20 C and 1.62 V for the loop's phase margin |

The range's section switches in the bias generator, the sink and the comparator are nfet_01v8
and pfet_01v8 transmission gates, which pass vbp, vbpc and vbnc at every corner.

## Calibration sequence

The sequencer counts clock cycles from the rising edge of rst_n. The times are those of the
calibrate run at tt, in which rst_n rises at 2.2 us.

| Cycles | Action | Time at tt |
|---|---|---|
| 0 to 5 | every branch parked at code 16 while the bias lines settle | 2.2 to 7.5 us |
| 6 | handover of branch 0, its gate to sense closes while its gate to park is still closed | 7.5 us |
| 7 to 16 | five decisions from bit 4 to bit 0, two clocks each (trial bit and autozero, then evaluate). A bit is cleared when the branch reads above the sink. | 8.5 to 18.5 us |
| 17 to 49 | branches 1 to 3 alike, eleven cycles each | 18.5 to 51.5 us |
| 50 | output cascodes close and the half-LSB legs turn on | 51.5 us |
| 51 | calibration cascodes open, comparator and sink switch off (cal falls) | 52.5 us |
| 53 | done rises | 54.5 us |

rst_n and en must both rise only once vdd is within 1.62 to 1.98 V and the reference flows into
iref, because the codes are searched once, at the supply of that moment, and then held. A search
below the supply range can land on wrong codes while done still rises at cycle 53. In the 20 uA
range at ss_cold, the calibrate runs of the whole circuit with the array and sink extracted
(commit 3152fcc, Corners at the crossings, "Below the supply range") gave codes 16 to 18 and an
output 2.61% high at 1.50 V, and codes 18 to 21 and an output 5.22% high at 1.47 V. A power-on
reset that can release below 1.62 V on a slow supply ramp must therefore be followed by a second
rst_n pulse once vdd is in range, which restarts the search from code 16.

done waits two cycles after cal falls because switching the sink off drops its mirror into
triode, and the gate charge that this pulls from the iref node dips every output for about a
microsecond (see "Outputs at done").

The sequencer passes a self-checking testbench of 30 cases in Icarus (`benches/logic/`) around a
seeded behavioural model of the branches. It checks done at cycle 53 and the codes in both ranges,
the range latch in reset and at release, resets during RELEASE and RECOVER, forced unused phase
codes, the comparator stuck high and low and two runs without a reference. A reset test finds no
unknown or floating output after reset. Through
OpenROAD-flow-scripts on sky130_fd_sc_hd (`flow/run.sh`, 110 s in the sign-off run) it routes
with no violation in a 100 x 100 um die, and with a 5% derate its worst setup slack is 795.8 ns
at the slow Liberty (ss, -40 C, 1.60 V) and its worst hold slack 0.184 ns at the fast Liberty
(ff, -40 C, 1.95 V), for a 1 MHz clock.

## Electrical characteristics

The table gives each row of the specification and the project's own rows, in both ranges, from
the sign-off run of `signoff/tismira.toml` within `.ci/run` on a fresh clone of commit 30e9748
(figures in `build/signoff/tismira/spec/values.csv` of that clone). Typical is the tt figure, or
the mean of the 12 fixed-seed mismatch samples for the mismatch rows (at tt, and at ss_cold for
the compliance rows over samples). The rows of the 5 uA range run the same benches with
range_5u high. Each entry in the netlist column was read from the cells of the bench's run
folders in that run. The `values.csv` file itself marks every transistor figure "schematic",
because part of each netlist is still schematic, and so does not tell the extracted blocks apart.
The logic and flow rows are single runs that the sign-off files under tt. startup_5u is not met
and stands in the pending list. The model's rows compare the model with transistor runs on the
same netlist, at every corner in both ranges, and model_spread at tt. The table is printed by `build/venv/bin/python scripts/datasheet.py table`.

| Row | Unit | Limit | Minimum | Typical | Maximum | Over | Netlist |
|---|---|---|---|---|---|---|---|
| function_typical | % | at most 2.5 | 0.5093 | 0.5093 | 0.5093 | tt | array and sink extracted |
| accuracy | % | at most 2.5 | 0.1812 | 0.5093 | 0.5093 | the four corners | array and sink extracted |
| accuracy_mismatch | % | at most 2.5 | 0.2215 | 0.4348 (mean) | 0.6195 | 12 samples at tt | array and sink extracted |
| trim_low | code | at least 1 | 14 | 14 | 15 | the four corners | array and sink extracted |
| trim_high | code | at most 30 | 14 | 14 | 15 | the four corners | array and sink extracted |
| trim_low_mismatch | code | at least 1 | 11 | 13.5 (mean) | 18 | 12 samples at tt | array and sink extracted |
| trim_high_mismatch | code | at most 30 | 13 | 16 (mean) | 19 | 12 samples at tt | array and sink extracted |
| compliance | % | at most 1 | 0.3316 | 0.4117 | 0.4658 | the four corners | array and sink extracted |
| supply_rejection | uA/V | at most 2 | 0.6922 | 0.819 | 1.217 | the four corners | array and sink extracted |
| timing | cycles | at most 60 | 53 | 53 | 53 | the four corners | array and sink extracted |
| supply_current | uA | at most 100 | 58.49 | 58.49 | 58.49 | tt | array and sink extracted |
| startup | us | at most 5 | 2.86 | 3.603 | 4.139 | the four corners | array and sink extracted |
| stability | deg | at least 60 | 88.93 | 89.41 | 90.1 | the four corners | array and sink extracted |
| model_agreement | code | at most 1 | 0 | 0 | 0 | the four corners | model against the transistors, array and sink extracted |
| logic_bench |  | at most 0 | 0 | 0 | 0 | one run | RTL in Icarus |
| logic_reset |  | at most 0 | 0 | 0 | 0 | one run | RTL in Icarus |
| flow_setup | ns | at least 0 | 794.8 | 794.8 | 794.8 | one run | routed sequencer, OpenROAD |
| flow_hold | ns | at least 0 | 0.1619 | 0.1619 | 0.1619 | one run | routed sequencer, OpenROAD |
| flow_route |  | at most 0 | 0 | 0 | 0 | one run | routed sequencer, OpenROAD |
| accuracy_1pct | % | at most 1 | 0.1812 | 0.5093 | 0.5093 | the four corners | array and sink extracted |
| noise | nA | at most 20 | 8.309 | 8.542 | 8.833 | the four corners | array and sink extracted |
| spread_before_trim | % | none | 1.111 | 1.376 | 1.376 | the four corners | array and sink extracted |
| spread_before_trim_mismatch | % | none | 1.205 | 2.774 (mean) | 4.766 | 12 samples at tt | array and sink extracted |
| startup_pin_voltage | V | at least 0 | 0.3681 | 0.7368 | 1.098 | the four corners | array and sink extracted |
| drift | % | at most 1 | 0.01339 | 0.07961 | 0.3718 | the four corners | array and sink extracted |
| done_settled | % | at most 1 | 0.1373 | 0.158 | 0.2161 | the four corners | array and sink extracted |
| compliance_mismatch | % | at most 1 | 0.3032 | 0.3746 (mean) | 0.475 | 12 samples at ss_cold | array and sink extracted |
| sense_in_rails | V | at least -0.05 | -0.01339 | -0.008969 | -0.006237 | the four corners | array and sink extracted |
| model_spread |  | at least 0.7 and at most 1.4 | 1.123 | 1.123 | 1.123 | tt | model against the transistors, array and sink extracted |
| accuracy_5u | % | at most 2.5 | 0.1326 | 0.1326 | 0.4496 | the four corners, 5 uA range | array and sink extracted |
| accuracy_5u_mismatch | % | at most 2.5 | 0.2168 | 0.6037 (mean) | 0.933 | 12 samples at tt, 5 uA range | array and sink extracted |
| trim_low_5u | code | at least 1 | 15 | 15 | 15 | the four corners, 5 uA range | array and sink extracted |
| trim_high_5u | code | at most 30 | 15 | 15 | 15 | the four corners, 5 uA range | array and sink extracted |
| trim_low_5u_mismatch | code | at least 1 | 12 | 14.42 (mean) | 18 | 12 samples at tt, 5 uA range | array and sink extracted |
| trim_high_5u_mismatch | code | at most 30 | 15 | 17.33 (mean) | 19 | 12 samples at tt, 5 uA range | array and sink extracted |
| timing_5u | cycles | at most 60 | 53 | 53 | 53 | the four corners, 5 uA range | array and sink extracted |
| done_settled_5u | % | at most 1 | 0.1579 | 0.1844 | 0.2208 | the four corners, 5 uA range | array and sink extracted |
| compliance_5u | % | at most 1 | 0.2461 | 0.3374 | 0.3735 | the four corners, 5 uA range | array and sink extracted |
| compliance_5u_mismatch | % | at most 1 | 0.2853 | 0.3102 (mean) | 0.345 | 12 samples at ss_cold, 5 uA range | array and sink extracted |
| supply_rejection_5u | uA/V | at most 0.5 | 0.196 | 0.2294 | 0.275 | the four corners, 5 uA range | array and sink extracted |
| startup_5u | us | at most 5 | 4.254 | 4.634 | 5.898 | the four corners, 5 uA range | array and sink extracted |
| drift_5u | % | at most 1 | 0.03896 | 0.09642 | 0.3548 | the four corners, 5 uA range | array and sink extracted |
| model_agreement_5u | code | at most 1 | 0 | 0 | 0 | the four corners, 5 uA range | model against the transistors, array and sink extracted |
| model_error_agreement | points | at most 0.15 | 0.0072 | 0.0203 | 0.0321 | the four corners | model against the transistors, array and sink extracted |
| model_error_agreement_5u | points | at most 0.15 | 0.0058 | 0.0091 | 0.0271 | the four corners, 5 uA range | model against the transistors, array and sink extracted |

## Curves

The runs behind the curves are made by `make datasheet`, outside CI, with the benches listed in
`benches/datasheet.toml`. That configuration holds the sign-off's library, drawn cells, SPICE
options and limits, and sets `write_curves`, so that the compliance and supply measurements also
write their sweeps into their run folders. Each curve prints the same figures as the sign-off run
at the same corner.

### Output current against output voltage

![Output current against output voltage](datasheet_compliance.png)

Each output is trimmed by a DC trim search and then ramped from 0.3 V to vdd - 0.5 V over 1 ms of
transient, in the 20 uA range. The largest move is 0.466% at ff_hot (0.412% at tt, 0.381% at
ss_cold, 0.332% at ss_hot), with code 15 at ff_hot. Made by the compliance bench of
`build/datasheet/corners` at commit cb403ec (`signoff sim benches/datasheet.toml compliance --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/datasheet/corners`), array and sink
extracted. The 5 uA range and the mismatch samples are in the table above.

### Supply rejection against frequency

![Supply rejection against frequency](datasheet_supply.png)

With every code at 15 the worst change of an output from DC to 10 MHz is 0.82 uA/V at tt,
1.22 uA/V at ss_cold, the worst corner, 0.75 uA/V at ss_hot and 0.69 uA/V at ff_hot, against the
limit of 2 uA/V. It peaks near 1 MHz. Made by the supply bench of `build/datasheet/corners`.

### Output current against temperature

![Output current against temperature](datasheet_temperature.png)

The outputs are trimmed at 27 C by a DC trim search at tt (20 uA range) and then swept from -20 to
100 C with the codes held. The largest move from the trimmed value is 0.080%, to 19.884 uA at
100 C. Made by the temperature bench of
`build/datasheet/tt` (`benches/temperature.sp`).

### Calibration waveform

![Calibrate run at ss_cold](calibrate_ss_cold.png)

The whole circuit at ss_cold in the 20 uA range, from the calibrate run of the fresh-clone
sign-off of 8782b25 (array and sink extracted), rerun with more nodes saved and plotted by
`scripts/waveform.py`. The same run in the 5 uA range is `calibrate_ss_cold_range_5u_1.png`.
The sense node leaves the trip point at each evaluate cycle, up when the branch is above the sink
and down when it is below, and the autozero cycle brings it back. cal falls at cycle 51, done rises at cycle 53
(54.5 us), and the outputs settle at 20.06 uA with code 15 on every branch.

### Outputs at done

![Outputs at done, 20 uA range](datasheet_turn_on.png)

![Outputs at done, 5 uA range](datasheet_turn_on_5u.png)

In cycle 50 the output cascodes close while the calibration cascodes still conduct, so each
branch is shared between its pin and the park load. When cal falls at cycle 51 the outputs step to
their full current, then sag as the sink switches off and its mirror's gate charge pulls the iref
node. done rises 2 us after cal falls. Each figure is taken on the output current averaged over
100 ns, because the aggressor's edges reach the pins through their capacitance as spikes that
carry no net charge. The figures below are the worst branch at tt, from the reruns of the
calibrate decks of `build/datasheet/tt` and `build/datasheet/tt_5u` with more nodes saved
(`scripts/datasheet.py calibrate`, array and sink extracted).

| Figure at tt | 20 uA range | 5 uA range |
|---|---|---|
| outputs in cycle 50 | 10.04 uA | 2.49 uA |
| lowest 100 ns mean after cal falls | 18.13 uA (9.3% low) | 4.82 uA (3.7% low) |
| within 1% of the final value, after cal falls | 1.09 us | 1.01 us |
| within 0.5%, after cal falls | 1.22 us | 1.20 us |
| done_settled, from done rising | 0.157% | 0.186% |
| final outputs | 20.09, 19.90, 19.90, 19.90 uA | 4.993 uA each |
| codes | 15, 14, 14, 14 | 15 on all four |
| iref pin, mean over the last 10 us | 0.701 V | 0.646 V |

In the 5 uA range the dip is shallower, because the sink that switches off is half as large, and
the 100 ns means ripple by about 0.2% after done, because the aggressor's coupling weighs four
times as much against 5 uA.

### Model

![Model codes and accuracy](datasheet_model.png)

These figures come from the model, not from a transistor run, except the code error, the error
agreement and the spread ratios, which hold the model to transistor runs on the same netlist. The
model bench draws 10,000 seeded dies at each corner, each die in both ranges, with each matched
device's current spread measured in the bench's own decks at that device's bias with the kit's
mismatch on, and writes the final code and error of each branch; `make datasheet-model` plots the
draws and writes the table below from the same runs of `make yield`, whose record is
`doc/yield.rst`.

<!-- model section: written by scripts/datasheet.py model from make yield -->

From the model bench in `make yield` at commit 44e346c, with its parameters and its matching from runs on the sign-off netlist at each corner (array and sink extracted). Yield and worst error are over 10,000 draws, without and with the decisions' disturbance under the supply aggressor; the code error and the error agreement compare the model with a DC trim search on the transistors; the spread ratios are the measured sigma of extracted copies with the kit's mismatch on over the model's prediction.

| Range | Corner | Yield | Worst error | With the decisions | Codes of the draws | Step, 3 sigma | Code error | Error agreement | Spread ratios: branch, step, sink | Decision offset, sigma |
|---|---|---|---|---|---|---|---|---|---|---|
| 20 uA | tt | 100.00% | 1.28% | 100.00%, 1.21% | 6 to 22 | 0.417 LSB | 0 | 0.020 points | 1.12, 0.97, 1.02 | -1.44 nA, 1.75 nA |
| 20 uA | ss_cold | 100.00% | 1.34% | 100.00%, 1.34% | 5 to 23 | 0.453 LSB | 0 | 0.032 points | 1.12, 0.98, 1.02 | -1.46 nA, 2.57 nA |
| 20 uA | ss_hot | 100.00% | 1.19% | 100.00%, 1.19% | 7 to 21 | 0.358 LSB | 0 | 0.022 points | 1.12, 0.97, 1.02 | -1.37 nA, 1.89 nA |
| 20 uA | ff_hot | 100.00% | 1.18% | 100.00%, 1.18% | 7 to 21 | 0.370 LSB | 0 | 0.007 points | 1.13, 0.97, 1.02 | 1.02 nA, 2.88 nA |
| 5 uA | tt | 100.00% | 1.45% | 100.00%, 1.45% | 8 to 23 | 0.533 LSB | 0 | 0.009 points | 1.13, 0.95, 0.79 | -0.76 nA, 0.41 nA |
| 5 uA | ss_cold | 100.00% | 1.61% | 100.00%, 1.68% | 7 to 23 | 0.608 LSB | 0 | 0.014 points | 1.13, 0.95, 0.79 | -1.40 nA, 0.62 nA |
| 5 uA | ss_hot | 100.00% | 1.30% | 100.00%, 1.27% | 9 to 22 | 0.453 LSB | 0 | 0.006 points | 1.13, 0.95, 0.79 | -1.11 nA, 0.46 nA |
| 5 uA | ff_hot | 100.00% | 1.48% | 100.00%, 1.48% | 9 to 22 | 0.462 LSB | 0 | 0.027 points | 1.13, 0.98, 0.79 | 1.30 nA, 1.99 nA |

<!-- end of model section -->

### Drawn core

![Output array](tismira_array.png)

![Reference sink](tismira_refsink.png)

The output array (71.2 x 85.9 um) places the four branches' main mirror fingers and trim units in
common centroid with dummies, and the reference sink (110.1 x 34.3 um) places its diode R, its
sink half K and its joining half J as two mirrored rows of KJRJRKRJKRKJKJR inside a guard ring,
so that R, J and K share one centroid and the ratio holds against a linear gradient in both
ranges. The pictures are made from the GDS by
`scripts/layout_png.py`.

## Supply current by phase

The supply current is the mean vdd current less what the four output pins deliver at each
instant. The settle phase runs from the rising edge of rst_n to the handover of branch 0 at the
sixth clock edge, the search from there to done, and the phase after done over the 20 us that
follow it.

| Phase | 20 uA range at tt | 5 uA range at tt |
|---|---|---|
| settle (2.2 to 7.5 us) | 87.21 uA | 34.21 uA |
| search (7.5 to 54.5 us) | 97.39 uA | 28.91 uA |
| calibration, settle and search together (2.2 to 54.5 us) | 96.36 uA | 29.45 uA |
| after done (54.5 to 74.5 us) | 20.69 uA | 9.11 uA |
| calibration and after done, weighted equally (rows supply_current) | 58.52 uA | 19.28 uA |

During the search the branches flow into the park load and the comparator is on, so they count as
the IP's own draw. The two cycles between cal falling and done count as calibration, with the
comparator and the sink already off. After done only the bias generator, the logic and the drivers
draw current. Made by the calibrate benches of `build/datasheet/tt` and `build/datasheet/tt_5u`,
which print these figures as `idd_settle_ua`, `idd_search_ua`, `idd_cal_ua`, `idd_done_ua` and
`idd_ua`.

## Behaviour without iref

We ran the calibrate deck of `build/datasheet/tt` (20 uA range) once more with the iref source set to zero and
its 100 Mohm and 5 pF left on the pin (`scripts/datasheet.py calibrate`, whole circuit at tt).

![Calibrate run without iref](datasheet_no_iref.png)

- The sequence ends as usual. done rises at 54.5 us, at cycle 53, exactly as with the reference.
- Every code ends at 0. Each of the twenty decisions cleared its bit, as when a branch reads above
  the sink.
- The iref pin stays at -0.4 mV and vbp sits at vdd (1.79 V with the aggressor). The PMOS mirrors and the
  comparator's load, which vbp biases, are therefore off, and so is the sink, which copies the
  current at the iref pin.
- The outputs deliver nothing. Their mean over the last 10 us is between 23 and 26 pA, and no 100 ns
  mean after done falls below -7 nA.
- The sense node is held at vss until the handover and then creeps up by leakage, to at most
  0.14 V, far below the comparator's trip point.
- The supply current less the outputs is below 0.05 uA (0.034 uA over calibration and 0.025 uA
  weighted with the steady state, the aggressor included).

A part without its reference therefore raises done with every code at 0 and delivers no current.
Code 0 is outside the trim range of a working part (1 to 30), so a system that reads the codes can
tell this case apart.

## Runs and times

| Run | Command | Time |
|---|---|---|
| curves at the four corners | `signoff sim benches/datasheet.toml compliance supply --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/datasheet/corners` | about 4 min |
| temperature and calibrate at tt | `signoff sim benches/datasheet.toml temperature calibrate --corner tt --samples 0 -j 2 --out build/datasheet/tt` | 103 s |
| calibrate at tt, 5 uA range | `signoff sim benches/datasheet.toml calibrate --corner tt --samples 0 --at range_5u=1 --out build/datasheet/tt_5u` | 92 s |
| calibrate reruns, with and without iref and in the 5 uA range | `build/venv/bin/python scripts/datasheet.py calibrate` | 3 min 14 s (two at once) |
| plots | `build/venv/bin/python scripts/datasheet.py curves` | 3 s |
| model plots, from the draws of `make yield` | `build/venv/bin/python scripts/datasheet.py model` (`make datasheet-model`) | 2 s |

`make datasheet` ran the first five in about 13.6 minutes on a machine of 8 cores shared with other work, one
thread a run and at most two runs at once.
