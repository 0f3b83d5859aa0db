# Tismira

Tismira is a self-calibrating bias current distributor for the analog blocks of a processor or
AI accelerator die, in SKY130 with 1.8 V devices. It takes one 10 uA reference and delivers four
20 uA PMOS source currents. At power-up each output is compared with a 1:2 copy of the reference
and trimmed by its own 5-bit code to within 2.5% of 20 uA, while the shared supply carries digital
switching noise. Its bias lines come from a wide-swing cascode bias generator, which places every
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

Every figure below is from the schematic (transistor level, with junction areas and estimated
wire and plate capacitances). Nothing is drawn or extracted yet, and no figure comes from the
model, which is not built yet. The figures were made by the sign-off run of `make check`
(`signoff run signoff/tismira.toml`) on this commit, which judges each row at the four corners
of `signoff/tismira.limits.toml` and the mismatch rows over 12 fixed-seed samples at tt. Its
verdict is SIGNOFF OPEN, because the rows of the model, the logic bench and the flow have no
bench yet.

| Row | Limit | Value | Worst corner |
|---|---|---|---|
| function_typical | at most 2.5 % | 0.34 % | tt |
| accuracy | at most 2.5 % | 0.53 % | ss_cold |
| accuracy_mismatch | at most 2.5 % | 0.89 % | tt, sample 4 of 12 |
| trim_low | at least code 1 | 9 | ff_hot |
| trim_high | at most code 30 | 21 | ss_cold |
| trim_low_mismatch | at least code 1 | 11 | tt, sample 4 of 12 |
| trim_high_mismatch | at most code 30 | 16 | tt, sample 6 of 12 |
| compliance | at most 1 % | 0.74 % | ff_hot |
| supply_rejection | at most 2 uA/V | 1.36 uA/V | ss_cold |
| timing | at most 60 cycles | 51 | every corner |
| supply_current | at most 100 uA | 21.3 uA | tt |
| startup | at most 5 us | 4.16 us | ss_hot |
| stability | at least 60 deg | 89.5 deg | ss_cold |
| model_agreement | at most 1 code | not built | |
| logic_bench, logic_reset | no failure, no unknown | not built | |
| flow_setup, flow_hold, flow_route | no negative slack, no violation | not built | |
| accuracy_1pct (stretch) | at most 1 % | 0.53 % | ss_cold |
| noise (stretch, from .noise) | below 20 nA | 8.85 nA | ff_hot |
| spread_before_trim (reported) | none | 7.34 % | ff_hot |
| startup_pin_voltage (project row) | at least 0 V | 0.37 V | ss_cold |

We also drew the 12 mismatch samples at the other three corners, outside CI, with `signoff sim
signoff/tismira.toml calibrate --corner tt,ss_cold,ss_hot,ff_hot --samples 12` on the same
circuit. Over those 48 samples the worst error was 0.89 % and the codes stayed between 6 and 23.

One calibrate run at tt took 2 min 10 s on one thread (`make calibrate`, timed on this machine
with 8 cores), and the whole CI run about 10 minutes. The rows that are not met, and the parts of
the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

The plot below is the calibrate run at tt (schematic, made by `scripts/waveform.py tt` after
`make calibrate`). The sense node leaves the trip point at each evaluate cycle, up when the
branch is above the sink and down when it is below, and the autozero cycle brings it back. The
four handovers show as the steps of sel and park, done rises at cycle 51, and the outputs settle
at 20.07 uA with code 14.

![Calibrate run at tt](doc/calibrate_tt.png)

`doc/calibrate_ss_cold.png` is the same plot at ss_cold, the corner with the largest error
(schematic, made the same way after `signoff sim signoff/tismira.toml calibrate --corner ss_cold
--samples 0`). The trip point is again near 0.65 V, the decisions swing sense between about
0.2 V and 1.05 V, the codes end at 20 and 21, and the outputs settle at 19.91 and 20.11 uA.

## Use

Two commands do all the set-up on a fresh machine of the project's kind:

```
make calibrate     # builds the sequencer and runs the whole circuit at tt
make check         # builds everything, runs the project's tests and the sign-off
```

`make calibrate` prints the four output currents (`branchN_ua`), the final codes (`codeN`), the
cycle of done (`cycles`), the worst error and the supply current.

The project needs these tools, which the machine image provides: ngspice 45 with its d_cosim code
model and the Icarus Verilog library (ivlng), Icarus Verilog 13, Python 3 with venv, and
`signoff`, the project's sign-off command. The SKY130 PDK is read from `$PDK_ROOT`. `make check`
installs the Python packages in `requirements.txt` into `build/venv`.

`signoff run signoff/tismira.toml` judges every row of the specification at every corner and over
the mismatch samples. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list, and `make check` accepts it while
the design is incomplete.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; tismira_analog (the analog core) and tismira (core, sequencer and kit buffers) are the levels above |
| rtl/ | the calibration sequencer in SystemVerilog, and the wrapper that gives d_cosim one input and one output vector |
| benches/ | ngspice testbenches; each measurement is in benches/measure/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurements on signals with known answers (cases in tests/cases/) |
| doc/ | design review table, failure notes and plots |
| scripts/ | the waveform plot of a calibrate run |
