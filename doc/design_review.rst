Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and read
only the requirements and the plan. Each finding below was shown with a failing case, and each
names the bench or run that now covers it. A second review of the plan, also by reading,
added case S1. Case C1 is a change made during the design. A review of the first whole circuit,
by a reviewer who had no part in it, read the netlists, benches and notes and ran operating points
on a scratch copy. It found D1 to D5 and checked C1. It also worked the vbnc kick when cal falls
by hand at about 1 mV, recovering in nanoseconds, and recorded it as sound. That was wrong: the
kick dips every output by about 9% for a microsecond (E1).

A review of the drawn core and the completed specification read the netlists, benches, model,
logic, flow, layout script and a finished sign-off run, and found E1 to E8 (E8 from runs on a
scratch copy of the schematic). A review of the plan for the 5 uA range found P1 to P4, of which
P3 bears on the 20 uA design as well. A review of done after settling and the shared bias sizing
found no circuit fault but F1 to F10, which were repaired with the 5 uA range. E2, E3, E4 and E7
were closed by the model's comparison on mismatch, in both ranges.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 10 MHz each femtofarad from vdd to an output at 0.6 V injects 63 nA/V. Series
       output gates put 25 to 38 fF on the pin and the MIM's met3 plate on vbp added about
       110 fF to ground, for 2.1 to 2.8 uA/V against 2.
     - Serious
     - The output leaves through a switched output cascode, so the pin sees one drain. The
       MIM's met3 plate sits on vdd. Plate and wire capacitances are drawn into the
       schematic, and the bypass is at least 20 pF at cap low.
     - Supply bench at every corner (row supply_rejection), with junction areas and the
       estimated capacitors in every cell. Runs in CI now.
   * - R2
     - At ss and -20 C a long pfet_01v8 has a threshold near 1.15 V, so vbp sits 0.3 to
       0.45 V above vss at 1.62 V. Cascoded NMOS feeders and long-L PMOS cascodes then
       leave every mirror in triode.
     - Serious
     - Uncascoded, wide, long-L NMOS feeders. PMOS cascodes of L = 0.25 um. Replicas that
       include the cascodes' body effect. Every stack checked at ss_cold with vdd 150 mV
       below 1.62 V.
     - Compliance and supply benches at ss_cold (in CI now). The stack margins at ss_cold
       and 1.47 V from one operating point are listed in the failure notes.
   * - R3
     - With vbnc derived from vbp and the vbp feeder cascoded by vbnc, zero current was a
       stable state, and with vbnc held low iref had no path, so the pin charged toward
       1000 V through the 100 Mohm source.
     - Serious
     - Feeders are gated by vbn and not cascoded, so iref alone starts the loop. en low
       shunts the pin to vss.
     - Startup bench at every corner (row startup), which also prints the highest pin
       voltage. Runs in CI now.
   * - R4
     - With legs at 0.15 V overdrive and an Avt of 5.9 mV um, the 15 to 16 step has a
       sigma of 0.6 to 0.7 LSB, so a 3 sigma sample lands 2.6% off after rounding.
     - Serious
     - Legs built from unit devices of about 10 um2, with bit k worth 2^k units, and their
       steps in the accuracy budget.
     - Rows accuracy_mismatch and the trim rows over 12 samples (in CI now). The model's
       yield over 10,000 draws at each corner, with every leg built from its own units, is
       100% (``make yield``, recorded in doc/yield.rst). The model puts three sigma of the 15
       to 16 step at 0.33 to 0.41 LSB, over the array's 0.4 LSB at ss_cold (pending list).
   * - R5
     - A model bench that reran the whole circuit at four corners, faults on long rows and
       a 105 us calibrate run gave 35 to 45 minutes of CI on 8 cores.
     - Serious
     - The model is compared with a DC trim search inside its own command, faults aim at
       the short benches, and a calibrate run stays within 5 minutes on one thread.
     - CI's printed time and the bench times in the sign-off log. The model bench runs a DC
       trim search in its own command, about 15 s a corner, and the model-moving fault aims at
       it. The sign-off run of the whole specification, with the model bench, the logic bench,
       the flow and three faults, took 12 min 27 s on 8 cores.
   * - R6
     - At 1.62 V an nfet_01v8 switch is off above about 0.6 V and a pfet_01v8 conducts only
       above 1.0 V, and a short nfet_01v8 autozero switch of about 0.5 Mohm gave about 30
       degrees of phase margin.
     - Minor
     - Outputs leave through switched cascodes, the sense and park gates use _lvt devices
       where the drive is short, and the trip point stays between 0.5 and 0.75 V.
     - Row stability and the calibrate bench at ss_cold (in CI now).
   * - R7
     - With no reference every current copies nothing, so leakage decides and the codes
       can be anything.
     - Minor
     - The datasheet states the behaviour, and the sequence still ends with done.
     - The logic bench with the comparator stuck high and stuck low and two cases without a
       reference (row logic_bench, in CI now). One calibrate run at tt without iref, outside
       CI, in the datasheet: done rises at cycle 53 with every code at 0 and no output
       current.
   * - R8
     - done rose on the edge that wrote the last code bit, so a block latching the codes on
       done could take the trial bit.
     - Minor
     - Output cascodes and half-LSB legs at cycle 50, done at cycle 51 (cycle 53 since E1).
     - The logic bench, which checks that the codes are stable from deliver on and when done
       rises (row logic_bench, in CI now).
   * - R9
     - An equal steady-state window needed about 105 us of simulation, and trrandom's
       ideal steps break the rule of real edges.
     - Minor
     - The figure weights calibration and 20 us of steady state equally, and the bench
       supply network (1 ohm, 1 nF) gives the aggressor edges of about 1 ns.
     - Calibrate bench (row supply_current), in CI now.
   * - R10
     - Code 30 needs an untrimmed branch of 13.8 uA, not 14.8. Margins of 100 mV on both
       stacked devices exceed 0.47 V. At ff_hot the compliance span of 1.18 V needs
       5.9 Mohm.
     - Minor
     - Figures corrected, margins at most 70 mV, output resistance aimed at 20 Mohm.
     - Row compliance at every corner and the trim rows (in CI now).
   * - S1
     - With vdd at 0 V and iref already flowing, nothing conducts until the loop can run
       (vdd near 1.3 V at ss_cold), and with en low the shunt's gate is driven from vdd, so
       10 uA charges the pin past 2 V within microseconds.
     - Serious
     - A pin clamp that conducts whenever vbnc is low, whatever vdd is, and lets go once
       the loop runs.
     - Startup bench, which applies iref before a 1 ms supply ramp with en low and with en
       high, and the project's own row startup_pin_voltage (in CI now).
   * - C1
     - With the PMOS mirrors 40 to 60 mV beyond saturation an output moved by up to 1.41% over
       its range, against 1%.
     - Serious
     - The vbpc replica now places the mirrors 68 to 108 mV beyond saturation, outside the
       planned 50 to 70 mV. Headroom at ss_hot with the output at vdd - 0.5 V still holds.
     - Row compliance at every corner, which includes the top of the range at ss_hot (in CI
       now). The review of the first circuit found the stacks sound at every corner: at ss_hot
       with the output at 1.12 V the main mirror, trim unit and output cascode sat 94, 80 and
       117 mV beyond saturation, at ss_cold 79, 61 and 199 mV, at ff_hot 62, 54 and 150 mV, and
       compliance over the 12 samples at tt read 0.35 to 0.74%. The D1 fix has since changed
       the bias generator, and the row compliance covers the new stacks.
   * - D1
     - The main mirror (W=42 L=1) carried about 85% of each branch and the vbp diode was made of
       W=2 L=5 units, so a branch trimmed at 27 C moved -3.7% and +2.9% at -20 and 100 C at
       tt, and one trimmed at -20 C moved +6.8% at 100 C at ss.
     - Serious
     - The vbp diode is a scaled copy of one branch: two W=10.5 L=1 fingers of the main
       mirror and nine W=2 L=5 trim units, about half a branch. The vbpc and vbnc replicas
       are built from the same two parts, and the main mirror is four such fingers.
     - Drift bench at every corner (project row drift, at most 1%), on the extracted array
       and sink, in CI now. The curve of output current against temperature after a trim at
       27 C is in the datasheet (0.043% at tt, outside CI).
   * - D2
     - Each bias line counted as settled within 1% of its own voltage, which at tt is a 9.5%
       branch-current error, and the last case started only after a 1 ms ramp, when the lines
       already followed vdd.
     - Minor
     - settle_us is the time until every output current is within 0.1% of its final value for
       good, from the later of vdd at its corner value and en rising, over three cases: en
       rising with vdd settled, the calibrate bench's 2 us ramp with en high, and a 1 ms ramp.
     - Startup bench at every corner (row startup), in CI now.
   * - D3
     - The stability bench built its own branch and sink from bench sources, so the drawn
       sink's drain capacitance at sense would never reach it.
     - Minor
     - The loop is broken inside the real analog core (the open core with sense and the
       comparator's feedback apart), branch 0 on the sense node at code 16, with the real
       steer, sink and array.
     - Stability bench at every corner (row stability), on the extracted array and sink, in
       CI now.
   * - D4
     - The supply-current figure subtracted four trimmed branch currents over the whole
       window, though the branches flow into the park load during calibration: 21.3 uA at tt
       in place of about 61 uA.
     - Minor
     - The output-pin currents are subtracted at each instant, and calibration and 20 us of
       steady state are weighted equally.
     - Calibrate bench (row supply_current), in CI now.
   * - D5
     - Sense fell to -0.25 V at tt and -0.18 V at ss_cold for a few microseconds after reset,
       which forward-biases the sink's drain junction.
     - Minor
     - A stack of four nfets, one gated by each branch's inverted select, holds sense at vss
       while no branch is selected.
     - Calibrate bench at every corner, which prints the lowest sense voltage (project row
       sense_in_rails, at least -0.05 V), in CI now.
   * - E1
     - done rose on the edge on which cal fell. cal low pulls the sink's cascode gate to vss,
       the sink mirror (1120 um2 of gate on the iref node) falls from saturation into triode,
       and its gate charge pulls the iref node, so every output read 18.09 uA (-9.2%) at tt
       0.3 us after done and was within 1% only after 1.09 us.
     - Serious
     - done waits for the outputs: cal falls at cycle 51 and done rises at cycle 53. The kick
       itself stays. Removing it at its cause would keep the sink drawing 20 uA from vdd after
       calibration, or put a switch in the gate line of the drawn, matched sink mirror. Two
       cycles cost nothing against the 60-cycle limit.
     - Project row done_settled (at most 1%, every corner, in CI now): 0.13 to 0.24% over the
       four corners in the sign-off run. The logic bench checks done at cycle 53 and cal low from cycle 51.
   * - E2
     - The model's codes are compared with the transistors only at zero mismatch, with its
       parameters averaged over the branches, so an error in Avt, the vbp shift, the output
       resistance or the decision leaves model_agreement at 0.
     - Serious
     - The model bench also measures each branch delivering at 0.6 V at the codes of its DC search
       and compares the model's error there (model_error_agreement), and runs 14 extracted array
       copies and 60 extracted sink copies with the kit's mismatch on, whose sigmas of a branch at
       code 16, of the 15 to 16 step and of the sink at the trip point it divides by the model's
       prediction (model_spread). The kit's models as the sign-off loads them draw one threshold
       shift per device over root area for pfet_01v8 and nfet_01v8; the bench measures each
       device's spread at its own bias and splits off the part that does not follow gm/Id, which
       carries less than 6% of the variance. Of the three slips tried on a copy, matching ten times
       too small fails model_spread (11.2) and is kept as the fault model_matching_tenth; the
       feeder's sign and a halved output resistance fail no row, because the spread holds vbp and
       the output level sits within 0.08 V of the trip point (the model's yield record, Three slips
       of the model).
     - Project rows model_error_agreement and model_error_agreement_5u (0.006 to 0.032 points over
       the corners and ranges, make yield) and model_spread (1.12 at tt), in CI now; the fault
       model_matching_tenth.
   * - E3
     - The Avt constants are typed in from a one-off run at tt.
     - Minor
     - The matching comes from unit devices of each kind in the model bench's own decks, at every
       corner and in both ranges, with the kit's mismatch on and the run's seed: at tt Avt is 6.2
       mV um for the trim unit, 5.7 for the main finger and 3.8 for the sink unit, against the old
       constants' 5.79 and 3.39. The step's 3 sigma rose from 0.387 to 0.417 LSB at tt with it.
     - Project row model_spread, in CI now.
   * - E4
     - The array headroom bench fed iref from an ideal source, without the 100 Mohm and 5 pF of
       the other benches.
     - Minor
     - The headroom bench feeds iref through 100 Mohm and 5 pF. In runs of the bench alone,
       before the bias generator's resize, the figure moved by less than 0.1 mV (0.3145 V at
       ff_hot, 0.2926 V at ss and 100 C). The model's block runs now feed iref the same way, which
       lowered the sink and every output by about 0.07% at tt, as the transistor search already had
       it; no code moved.
     - Row stack_headroom of tismira_array, and the model's rows, in CI now.
   * - E5
     - startup_pin_voltage compared the pin with the corner's final vdd, while at ss_cold the
       pin reaches 1.25 V at 2.18 ms with the ramping vdd near 1.09 V.
     - Minor
     - The bench prints the pin's height above the instantaneous vdd (pin_above_vdd_v, 0.67 to
       0.77 V over the corners, with vdd at 0 V and iref flowing). Nothing on the pin has a
       junction to vdd. The row holds the pin below the lower of the corner's supply and 1.95 V,
       the highest drain and gate voltage at which the kit's 1.8 V MOS models are valid (F6), and
       the comment beside the row says so.
     - Project row startup_pin_voltage (every corner, in CI now).
   * - E6
     - The supply current over calibration alone is 99.1 uA at tt, which the equal weighting
       with the steady state hides.
     - Minor
     - The calibrate bench prints the supply current during calibration and after done apart
       (idd_cal_ua and idd_done_ua), and the datasheet gives both.
     - Calibrate bench (row supply_current), in CI now.
   * - E7
     - The transient calibration lands one code above the DC search in 2 of 64 branch results,
       both near a code boundary.
     - Minor
     - The model bench runs the comparator, sink, bias generator and bypass in a transient with the
       calibrate bench's supply aggressor and the sequencer's timing, a source a known few nA from
       the sink standing in for the branch, and measures each decision's disturbance as a current:
       at tt an offset of -1.44 nA (the branch seen smaller, from the dip at each clock edge) with a
       sigma of 1.75 nA (from the random steps). The model adds draws of it to every decision. At
       tt the block runs put each branch's code-15 current 2.64 nA above the sink, so about one
       branch of four should land at 15 rather than 14, and one did (tt branch 0); with the
       samples, about 1.4 such results were expected against the 2 seen. The yield stays at 100%
       and the worst draw moves by at most 0.08 points.
     - The model bench's decision figures (make yield), in CI as part of the model's rows.
   * - E8
     - The vbpc cascode replica XMP4 was a minimum device (0.105 um2, threshold sigma near 18 mV)
       and alone set every output cascode's margin. A -54 mV shift of its gate on a copy of the
       schematic took compliance to 1.41% at tt, 1.47% at ss_cold and 1.45% at ff_hot, which CI
       could not see, because compliance ran without mismatch.
     - Serious
     - Every device that alone sets a shared line keeps 3 sigma of its threshold, through its
       measured sensitivity, below a quarter of the smallest margin it sets, with the figures
       beside each device. XMP4 is six W=4.8 L=0.25 devices in series (7.2 um2), and the L=1
       parts of the mirror and vbnc replicas are series stacks of L=1 fingers.
     - Project row compliance_mismatch (12 samples at ss_cold, at most 1%, in CI now).
   * - P1
     - The pin's capacitance to vdd does not scale with the range, so 10 fF alone injects
       0.63 uA/V at 10 MHz, above the 0.5 uA/V of the 5 uA range.
     - Serious
     - Both paths reported apart by a supply-path deck that holds the bias lines to vdd (the
       range's budget note). The pin part is 0.05 to 0.07 uA/V at 10 MHz in the 5 uA range on the
       schematic, about 1 fF, so the output cascode kept its width.
     - Row supply_rejection_5u (at most 0.5 uA/V, every corner, extracted array, in CI).
   * - P2
     - At a quarter density the W=2 L=5 unit and the sink run at a higher gm/Id, so the 15 to 16
       step and the sink ratio spread more, and the linear budget reaches about 3.5% once the
       comparator's and leakage terms are counted as currents.
     - Serious
     - The 5 uA budget is written in the range's budget note with gm/Id from operating points at
       each corner: 3.15% at ss_cold with the allocations as currents. The units and sink are not
       yet resized, and the shortfall is listed in the pending file (accuracy_budget_5u).
     - Rows accuracy_5u and accuracy_5u_mismatch (in CI), trim rows in the 5 uA range, the sink's
       ratio row in both ranges.
   * - P3
     - The rule for shared bias devices assumed that a threshold moves a margin one for one.
       Run on a copy, the L=1 fingers of the mirror replica and the vbp diode moved compliance
       by 0.10 and 0.07 points for a 5 mV shift, against 0.89 points for XMP4's -54 mV.
     - Serious
     - The rule is written on the margin, through each shared device's measured sensitivity
       (E8). Measured on the margin at four corners, the mirror replica's L=1 finger (XMP3_0, 3
       sigma moved the trim unit margin 14.8 mV against a quarter margin of 12.8 mV at ss_cold)
       and the vbnc replica's (XMP5_0, 27 mV against 13 mV at ff_hot) also failed, though
       compliance barely saw them, and are now series stacks. The vbp diode's two L=1 fingers,
       counted one at a time, passed at 11.1 mV against 12.5 mV. Counted as one group, as the
       rule means, they move the sink margin 16.1 mV against 12.4 mV at ff_hot (1.29) in the 20 uA
       range and stand in the pending list. In the 5 uA range every shared device is at 0.24 or
       below (scripts/shared_rule.py, figures beside each device).
     - Project row compliance_mismatch (in CI now), and compliance_5u_mismatch with the range.
   * - P4
     - en also starts a calibration, so a range read when rst_n rises misses a change made
       while en is low.
     - Serious
     - The sequencer's range latch follows range_5u while the logic is held in reset (rst_n or en
       low) and holds from the release on, and the analog switches follow the latch, so the lines
       settle in the new range during reset.
     - Logic bench cases (range followed in reset, frozen at release, changed during the search,
       en and rst_n pulses with a range change, both ranges through a calibration) and the
       startup bench's fourth case, which changes the range while en is low.
   * - F1
     - The crossing record was made before the bias generator's resize and done at cycle 53, while
       its text said every row was met.
     - Serious
     - The crossings are rerun on the design with the 5 uA range, in both ranges, and the table
       names its commit.
     - The crossing record in doc/corners.rst, outside CI.
   * - F2
     - The 5 uA rows would push CI past 30 minutes.
     - Serious
     - The budget is written as runs times one-thread time (the range's budget note) before the
       rows were built. The calibrate deck now uses the KLU solver, 25% faster with the same
       figures. No corner or sample was dropped.
     - The CI time of the fresh-clone run in the closing record.
   * - F3
     - Figures disagreed between documents, and the stack margin table held the first circuit's
       figures.
     - Minor
     - README and datasheet take their figures from one sign-off run, and the margin table is
       redone on this design in both ranges at ss_cold with vdd at 1.47 V and 1.62 V.
     - The stack margin section of doc/corners.rst, outside CI.
   * - F4
     - Unused phase codes fell through and stayed there until a reset.
     - Minor
     - Unused codes go to SETTLE with the counters and codes restarted, and the phase register
       keeps its binary encoding through synthesis.
     - Logic bench cases that force codes 6 and 7.
   * - F5
     - No case had rst_n or en falling during RELEASE or RECOVER.
     - Minor
     - Four cases added.
     - Logic bench (row logic_bench).
   * - F6
     - The start-up pin row called 1.95 V an oxide rating.
     - Minor
     - The row's comment names it as the highest drain and gate voltage at which the kit's 1.8 V
       MOS models are valid (SkyWater SKY130 PDK documentation, "Device Details"), and the
       datasheet gives the pin's height above an unpowered vdd as a condition of integration.
     - Row startup_pin_voltage, datasheet.
   * - F7
     - The knee of the codes below the supply range was recorded nowhere.
     - Minor
     - Codes and compliance against vdd from 1.62 V down to 1.40 V at ss_cold, in both ranges.
       The 20 uA codes move between 1.55 and 1.50 V (code 20 at 1.47 V, and codes 18 to 21 with
       5.22% in the calibrate run, in the pending list); the 5 uA range holds its codes to 1.40 V.
     - The low-supply section of doc/corners.rst, outside CI.
   * - F8
     - The array's configuration did not run its headroom row at ss_hot.
     - Minor
     - ss_hot added to its corners.
     - Row stack_headroom of tismira_array at four corners.
   * - F9
     - A garbled sentence in the datasheet's logic paragraph.
     - Minor
     - Rewritten.
     - The datasheet.
   * - F10
     - The datasheet did not say which devices are _lvt and why.
     - Minor
     - The datasheet lists them. No mirror or cascode uses one, and the range's switches do not.
     - The datasheet.
