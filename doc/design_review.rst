Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in it and read
only the requirements and the plan. Each finding below was shown with a failing case, and each
names the bench or run that now covers it. A second review of the plan, also by reading,
added case S1. Case C1 is a change made during the design, which the same kind of review has not
seen yet.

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
       yield over 10,000 draws waits for the model.
   * - R5
     - A model bench that reran the whole circuit at four corners, faults on long rows and
       a 105 us calibrate run gave 35 to 45 minutes of CI on 8 cores.
     - Serious
     - The model is compared with a DC trim search inside its own command, faults aim at
       the short benches, and a calibrate run stays within 5 minutes on one thread.
     - CI's printed time and the bench times in the sign-off log (now). The model bench
       and the faults wait for later steps.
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
     - The logic bench with the comparator stuck high and stuck low, and one run without
       iref outside CI. Both wait for the logic bench.
   * - R8
     - done rose on the edge that wrote the last code bit, so a block latching the codes on
       done could take the trial bit.
     - Minor
     - Output cascodes and half-LSB legs at cycle 50, done at cycle 51.
     - The logic bench, which checks that the codes are stable when done rises. It waits
       for the logic bench.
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
       now). An independent review of this change is still open in the pending list.
