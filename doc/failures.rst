Design failures
===============

Each note gives what went wrong on the way to the first whole circuit, in the repairs after its
review, in drawing the core, in the model and in the 5 uA range, with its cause and the fix.

Bias generator
--------------

- **Replica density reversed.** The first vbpc cascode replica was wider than the cascodes, which
  lowers its gate voltage, so vbpc sat too high and vbp collapsed to 0 V. The replica is now
  narrower and denser than the array cascodes.
- **Wide PMOS did not track the unit.** One W=120 L=5 finger gave a unit current of 0.34 uA in
  place of 0.2 uA, because of the narrow-width effect of the W=2 L=5 unit. The reference is drawn
  as 2 um fingers.
- **Multi-finger devices binned by total width.** ngspice picks a BSIM4 bin by the total width of
  an nf device unless wnflag is set, so a W=82 nf=41 device behaved like 32.4 units. The sign-off
  configuration sets wnflag=1, which bins each device by the width of one finger, as it is drawn.
- **Narrow cascode replica spread with temperature.** At W=2 the replica's narrow-width offset
  moved with temperature and spread the mirror margin by about 22 mV. The replica is W=1.6 at a
  moderate density, which leaves about 26 mV of spread.
- **Mirror replica deep in triode.** A replica far into triode needed a cascode replica at over
  four times the density. The mirror replica now runs just under its knee, which costs about
  7 mV of margin per 1% of density error.
- **Start-up took 8.5 us.** An 8 uA feeder slewed about 45 pF on vbp, and vbpc undershot and
  recovered slowly. A pull-down on vbp, gated by the clamp node while the loop is dead, was added.
- **Start-up pull-down too strong.** At W=40 it drove vbp below its final value, which lifted vbnc
  to 1.7 V with a slow recovery. It is W=16.
- **Pin clamp let go early.** With en high during a supply ramp the clamp released as vbnc passed
  about 0.45 V, before the reference cascode conducted, and the pin reached 1.34 V. The clamp's
  pull-down was made weaker, which holds the pin to 1.25 V at ss_cold.
- **Compliance missed with the planned mirror margin.** With the mirrors 40 to 60 mV beyond
  saturation, as planned, the output resistance was 4 to 8 Mohm and an output moved by 1.07 to
  1.41% over its range at three of the four corners. The mirror has little output resistance
  that close to its knee. The vbpc cascode replica was made narrower (W=0.8, about 12 uA/um),
  which puts the main mirror 100 to 145 mV beyond saturation and the trim units 80 to 130 mV,
  and the outputs then moved by 0.32 to 0.74%. The stacks still fit at ss_hot with the output
  at vdd - 0.5 V. This departs from the plan's 50 to 70 mV window.
- **Supply rejection missed at ss_cold.** The rejection peaked at 2.2 uA/V near 1 MHz. The vbpc
  feeder (W=40 L=14) ran only 100 mV beyond its saturation voltage at ss_cold and showed about
  220 fF from its drain, which follows vdd, to its gate on the iref pin. The pin moved by 8 mV/V
  and took vbp with it through the vbp feeder. The vbpc feeder is now W=12 L=4.2, and the worst
  corner reads 1.36 uA/V.
- **Sink ratio error above its budget.** At L=12 the 1:2 sink measured 0.26% (1 sigma) over 12
  samples. The reference, sinks, feeders and replica use L=14, for 0.22%.
- **vbpc cascode replica too small for matching.** XMP4 was one W=0.42 L=0.25 device
  (0.105 um2, a threshold sigma near 18 mV), and it alone sets the margin of every output
  cascode's mirror. On a copy of the schematic a -54 mV (3 sigma) shift of its gate took
  compliance from 0.52% to 1.41% at tt and from 0.49% to 1.47% at ss_cold, which calibration
  cannot see. Compliance over the 12 samples at ss_cold read 0.32 to 0.87% (``signoff sim
  signoff/tismira.toml compliance --corner ss_cold --samples 12 --out
  build/run/base_compliance_mm``, array and sink extracted). A gate offset of 3 sigma on each
  shared device of the bias generator, on scratch copies of the compliance deck, gave each one's
  sensitivity in mV of margin per mV, which stands beside the device. XMP4 is now six W=4.8
  L=0.25 devices in series (7.2 um2), which keeps the short-channel threshold of the cascodes.
  The same runs showed vbnc moving the sink and reference diode margins by 2 to 4 mV per mV of
  its replica's threshold, and the mirror replica moving the mirror margin by about 2 mV per mV,
  so the L=1 parts of both replicas became series stacks of L=1 fingers, with widths trimmed to
  put vbpc and vbnc back. The vbnc stack, deep in saturation, drifted against the vbp diode with
  temperature, so the vbnc replica carries the rest of its current in twelve W=2 L=5 units rather
  than four. Compliance at the four corners went from 0.34 to 0.61% to
  0.33 to 0.47% (``make datasheet``, build/datasheet/corners), and over the 12 samples at ss_cold
  to 0.30 to 0.43% (row compliance_mismatch of the sign-off run). The drift row reads 0.02 to
  0.11% in the same sign-off run, against 0.01 to 0.13% before.

Output array and steering
-------------------------

- **Single wide trim legs.** One W=32 L=5 device carried 8.7 units in place of 16, so code 15 gave
  more current than code 16. Every leg is built from repeated W=2 L=5 units.
- **No model for pfet_01v8_lvt at L=0.15.** The shortest pfet_01v8_lvt in the kit is L=0.35,
  which the gates now use.
- **Weak park gate.** With an nfet_01v8_lvt of W=2, d sat 177 mV above the park node at ss_cold
  with four branches parked. The gate is W=4 with a W=2 PMOS, for 45 mV.

Sequencer and top level
-----------------------

- **Sense gate of branch 3 closed at the first handover.** The handover term for the branch
  before the one under test wrapped from 3 to 0 in a two-bit compare. The term now applies to
  branches 0 to 2 only. It was seen in an Icarus run before the first transistor run.
- **done rose four cycles early under d_cosim.** The input bridge had two thresholds, and a time
  point between them reads as unknown, so a clock passing through unknown counted as two rising
  edges. The bridge has one threshold at half the supply, and done rises at cycle 51.
- **done rose during the vbnc kick.** done rose on the edge on which cal fell, so a block that
  starts on done saw every output about 9% low for a microsecond (the vbnc kick below). done now
  rises at cycle 53, two cycles after cal falls. From done rising to 20 us later no 100 ns mean of
  an output leaves its final value by more than 0.19% at tt, 0.26% at ss_cold, 0.16% at ss_hot
  and 0.17% at ff_hot (``signoff sim signoff/tismira.toml calibrate --corner CORNER --samples 0
  --out build/run/cal_CORNER``, array and sink extracted). At tt the largest comes about 13 us
  after done, from the aggressor's supply steps. The kick itself is unchanged: in a rerun of the
  tt deck with more nodes saved, the outputs fall to 18.06 uA after cal falls and are within 1%
  of their final value 1.10 us after it.

Repairs after the review of the first circuit
---------------------------------------------

- **Output drifted with temperature after trim.** The main mirror was one W=42 L=1 device, about
  85% of a branch, while the vbp diode was made of W=2 L=5 units, so the ratio of branch to diode
  moved with temperature. The review measured a branch trimmed at 27 C moving -3.7% and +2.9% at
  -20 and 100 C at tt. The diode is now half a branch: two W=10.5 L=1 fingers of the main mirror
  and nine trim units, and the vbpc and vbnc replicas are built from the same two parts. The main
  mirror is four such fingers, so that the layout can interleave them.
- **Sense below vss before the first handover.** At power-up the iref shunt pulls the pin down,
  the sink mirror's inner node went to -0.36 V, and the floating sense node followed it, to
  -0.277 V at tt and -0.132 V at ss_cold (calibrate bench, schematic). Holding the sink off did
  not help, because sense stayed floating. A stack of four small nfets in series, each gated by
  one branch's inverted select, now holds sense at vss while no branch is selected (W=2 L=0.5,
  leaking 13.6 pA at ff_hot in an operating point of the schematic). The calibrate runs of the
  sign-off now read -0.009 to -0.013 V, with the array and sink extracted.
- **vbnc kick larger than worked by hand.** The hand estimate was about 1 mV. Simulated once at
  tt on the schematic analog core, in a transient deck made for it and not kept in the project:
  when cal falls vbnc dips 10 mV, then rises 77 mV at 128 ns, and is back within 1 mV at 1.7 us.
  The iref pin dips 21.7 mV, and every output sags from 20.0 to 18.35 uA (-8.3%) at 290 ns,
  within 1% at 1.18 us and 0.1% at 1.8 us. The sink's mirror devices go into triode as the sink
  switches off, and their gate charge pulls the iref node. done now waits two cycles after cal
  falls for it (the note on done above). The calibrate run at ss_cold with the array and sink extracted (``signoff sim
  signoff/tismira.toml calibrate --corner ss_cold --samples 0``) shows the same sag: the outputs
  read 18.3 uA 0.3 us after cal fell, when done rose with it, and 19.9 uA 1 us after it.
- **Codes made up from missing lines.** The calibrate measurement read the final codes into a
  vector that started at 0, 1, 2 and so on, so a missing code line left a plausible level and a
  code was printed for it. Every level now starts below any real one.
- **Supply current counted branches that were not delivered.** The figure subtracted four trimmed
  branch currents over the whole window, 22.3 uA at tt on the schematic, though the branches flow
  into the park load during calibration. It now subtracts the output-pin currents at each
  instant, which gave 62.1 uA at tt on the schematic; the sign-off reads 59.9 uA with the array
  and sink extracted.

Drawn core
----------

- **Headroom sweep slow.** A sweep of each output by its own source took minutes. One source
  takes all four outputs, each through its own ammeter, in 5 mV steps.
- **Stale value in the headroom measurement.** A measure that fails keeps its old value, so a
  branch that never lost 1% could print the previous branch's figure. Each measure now starts
  from an impossible value.
- **DRC gaps.** The first array layout missed a via's enclosure on met1 and had two columns that
  overlapped. Both were mended in the script.

Model
-----

- **Trim step above its budget at ss_cold.** Three sigma of the 15 to 16 step is 0.411 LSB at
  ss_cold in the model bench (``make yield``, 10,000 draws, gm/Id from block runs with the array
  and sink extracted), against the array's 0.4 LSB, and 0.329 to 0.380 LSB at the other corners.
  The W=2 L=5 unit runs at a gm/Id of 13.3 /V at ss_cold against 12.3 /V at tt (from the same
  block runs), so its threshold spread of 1.83 mV moves more current. It is not fixed and stands
  in the pending list. By area alone, units of about 11 um2 (L=5.5) would bring it near
  0.39 LSB, which moves the array, its drawing and the vbp diode alike. With each device's spread
  measured at its own bias in the model bench (``make yield`` at 44e346c) the unit's drive sigma
  is 1.98 mV rather than 1.83 mV, and the step's 3 sigma is 0.417 LSB at tt, 0.453 LSB at ss_cold
  and 0.533 to 0.608 LSB in the 5 uA range; 56 branches of extracted array copies with the kit's
  mismatch on give 0.40 LSB at tt. Units of about 11 um2 are no longer enough: 0.4 LSB at ss_cold
  in the 5 uA range needs about 2.3 times the unit's area.

- **One spread deck would not finish.** A single DC deck of the model's spread with about 7,000
  kit devices (16 arrays, 48 sinks, 1,280 unit devices) ran for more than 10 minutes and held
  6.7 GB without an answer: ngspice's time to read the kit's MOS instances grows faster than their
  count (256 devices 1.6 s, 512 4.2 s, 1,024 11.9 s). The spread now runs as 26 decks of about 300
  devices each, about 30 s in all at tt.
- **Every spread deck drew the same mismatch.** A ``.option seed`` after the sign-off's header is
  ignored, because ngspice keeps the first seed it reads, so each deck repeated the same draws.
  Each deck now names its own seed, made from the header's, ahead of the header, and the reader
  fails when unit currents repeat.
- **Unit currents repeated at six digits.** ``echo $&vector`` prints six digits, so nearby unit
  currents came out equal and the repeat check above failed the run. The decks print with
  ``print`` at 12 digits.
- **Hand reruns of a run folder drew other values.** A deck copied out of a sign-off run folder and
  run by hand read the kit twice as slowly and drew other mismatch and aggressor values: CI's tt
  sample 12 gave codes 18, 17, 18, 17 instead of 16, 17, 16, 14, and a decision deck read -1.54 nA
  where the bench read -1.16 nA. The sign-off starts ngspice with its own start-up file
  (``ngbehavior=hsa`` and ``ng_nomodcheck``). Reruns now point ``SPICE_USERINIT_DIR`` at it.
- **A probe on sense drew 125 uA.** A 1 ohm probe holding the core's sense node at the trip point,
  every branch parked, drew 125 uA (113 uA through 1 kohm). With no branch selected the steering
  block's hold stack pulls sense to vss by design, and the probe fought it. The shared-shift deck
  reads the sink's current from its two cascodes' drain currents instead.
- **The decision's flip point was not bracketed.** Fixed offsets of +-2 and +-6 nA left the flip
  point anywhere in a gap of several mV when the sigma was small (0.4 nA in the 5 uA range), about
  1.7 nA of error in the offset. The offsets are now a scrambled grid in steps of 0.25 nA, so the
  flip is bracketed to within 0.125 nA.
- **The flip point moved from decision to decision.** The supply at the sampling edge moved it, so
  1 to 3 decisions of 64 fell on the wrong side of a single threshold. The flip is now fitted as a
  normal distribution by maximum likelihood, and its spread is added to the sigma.
- **The decision deck lacked the aggressor's parameter.** The aggressor's lines read from the
  calibrate bench need its ``.param aggressor`` line too, or ngspice stops with "Undefined
  parameter [aggressor]". That line is now read with the others.

Testbenches
-----------

- **Quiet-supply calibrate run stalled at the reset release.** With the aggressor off, 3 of the 56
  mismatch samples of seeds 0 to 3 at ss_cold (sample 4 of seed 0, which is CI's, sample 7 of seed
  2 and sample 12 of seed 3) stopped at 2.2 us with "Timestep too small" on the branch of an
  output's source, and ran with the aggressor on. Every edge of the bench lies on a 50 ns grid, and
  the aggressor's steps did too, so each coincidence left two breakpoints about 1e-16 s apart,
  which ngspice crossed in steps of about 1e-17 s. The capacitor currents at such steps are
  rounding noise. Before calibration the outputs carry a few pA and the supply about 86 nA, so on a
  quiet supply their ideal sources' branch currents could not meet the current tolerance, while the
  aggressor's own currents had widened it. Taking the 1 pF off the output sources did not help, and
  1 kohm ahead of each output moved the stall to the supply ammeter in one sample. The aggressor's
  steps now start 25 ns off the grid. No step below 10 fs is left in the first 12 us, and the 56
  samples ran. The figures come from copies of the deck of ``signoff sim signoff/tismira.toml
  calibrate --corner ss_cold --samples 14 --at aggressor=0 --out build/run/cal_quiet_probe``,
  stopped at 4 us, with the seed option set to each sample's. The full runs after the fix are in
  Corners at the crossings, Quiet supply.

- **Compliance runs ten times slower under the sign-off.** The compliance bench took 10 to 19 s
  alone at tt, but 100 to 250 s in each of the 44 runs of the fresh-clone sign-off of 8782b25, the
  larger part of CI's 32 minutes. The sign-off runs ngspice in its HSPICE compatibility mode ("hs
  a" in every run log), in which a DC sweep solves each point as a new operating point. This core
  needs dynamic gmin stepping for each one, so the four 0.01 V output sweeps took 38 s each, where
  outside that mode they start each point from the last. The copy of the sign-off's run deck took
  159 s with ``set ngbehavior=hsa`` and 19 s without it, with the same figures. The sweep is now a
  1 ms transient ramp of each output, with each output's move taken against its current at 0.6 V
  from one operating point: 18 s a run at tt under the sign-off, compliance 0.41167% against
  0.411573% (20 uA) and 0.33741% against 0.336926% (5 uA) before. The trim search's operating
  points now also skip the plain Newton attempt, which failed on every one (``.option noopiter``),
  which took the run to 14 s with the same figures.
- **The 5 uA block runs took the 20 uA default.** A command bench includes the sign-off's header
  at the top of its own deck, so the header's ``.param range_5u=1`` came before the block deck's
  own default ``.param range_5u=0``, and the default won: the tt block runs in the 5 uA range gave
  a sink of 19.98 uA. The bench now appends the range's value after the deck's body. It was found
  from the header before a figure was recorded, and confirmed with that one run.

5 uA range
----------

- **Calibrate runs stalled with the range output.** With the range latch as bit 32 of the
  sequencer's output vector, a calibrate run made no progress past the supply ramp (1 us did not
  finish in two minutes, where it takes 3 s). d_cosim's Icarus interface does not serve an output
  vector wider than 32 bits. The latch now leaves the wrapper on a port of its own, ahead of the
  32-bit vector, and every control reads its expected level in reset.
- **Compliance of 0.92% at tt in the 5 uA range.** With a full copy of the vbpc replica, its
  cascode stack included, the main mirror sat only 52 mV beyond its vdsat at the top of the span,
  and at a quarter density it is in weak inversion, where the current needs about 5 kT/q of drain
  voltage rather than vdsat. The copy now shares the first section's cascode stack, which runs at
  half density and sets vbpc about 30 mV lower, for 0.25 to 0.47% over the four corners.
- **vbnc ran to 1.58 V at start-up in the 5 uA range.** With a doubled vbnc replica, the feeders'
  surge while the pin still stood at the clamp's level drove the replica's PMOS to three times
  its final current, and vbnc then fell back only by the small difference of two current sources,
  over about 3 us. Start-up took 5.6 to 6.5 us against 5 us. The replica keeps one section in the
  5 uA range, so XMN3 can sink twice its current and n3 sits in triode.
- **Reference margin lost with half of XMN4.** Halving the vbnc diode for the 5 uA range left n3
  in triode 0.1 V lower, which took vbnc down 0.11 V, the reference diode to -11 mV of margin at
  ff_hot and the codes at 0.6 V down to 7. A long diode of its own, XMN4L (W=0.84 L=6), takes
  XMN4's place in that range and restores 146 mV of margin at ss_cold and ff_hot.
- **An off section's inner node stalled the solver.** With the diode copy switched at its mirror
  gates, its inner node between two off devices floated on leakage, and a startup run at ff_hot in
  the 20 uA range made no progress during the supply ramp. The copy is now switched at its cascode
  gate, as the array's branches are, so the inner node rests at vdd.
- **Start-up in the 5 uA range above 5 us.** Recorded attempts, each over the four corners on the
  schematic with the startup bench's four cases:

  1. A full copy of the diode and both replicas: 5.6 to 6.5 us, from the vbnc surge above.
  2. One vbnc section with XMN4L, and the diode copy sharing the first section's cascode: 4.4 to
     6.7 us. The shared cascode leaves the diode's mirror 25 mV less drain voltage, which makes it
     more sensitive to the slow tail of vbpc.
  3. As 2 with the copy switched at its own cascode gate: 4.2 to 5.9 us (ss_hot), the design that
     stands. A second clamp device for the 5 uA range's lower pin voltage gave 4.2 to 6.6 us, and
     dropping the replica's copy gave 6.4 to 7.7 us with compliance of 2.2% at ff_hot.

  The tail is vbpc's. Its 11 pF against the 11 uS that the replica's stack presents at a quarter
  density is a time constant of about 1 us, and the 2 us supply ramp case is the slowest. The row
  startup_5u stands in the pending list with its best figure.
- **vbp diode's fingers above the shared-bias rule.** Re-measured on this design with the gate
  offsets of ``scripts/shared_rule.py`` on copies of the compliance runs (schematic, four corners,
  both ranges), the diode's two L=1 fingers counted as one 21 um2 group move the sink and
  reference-diode margins by 16.1 mV at 3 sigma against 12.4 mV at ff_hot, 1.29 of the rule in
  the 20 uA range (1.12 to 1.29 over the corners). The earlier 0.89 counted one finger. vbp sets
  vbnc through the vbnc replica at 4.2 mV of margin per mV. Not resized yet: about 1.7 times the
  group's area at the same density would pass. In the 5 uA range, with the section's copies, it
  is 0.24.
- **Start-up in the 5 uA range missed at a crossing.** With typical devices and the passives high
  it took 5.12 us against 5 us, in the crossing record. It stands with the row startup_5u.
- **20 uA calibration fails below 1.50 V at ss_cold.** At 1.47 V the sense steering gate's NMOS
  sees 0.789 V of gate against a 0.791 V threshold and carries 2.5 of the branch's 20 uA, the
  PMOS the rest, which lifts the branch drain to 1.29 V and drops the calibration cascode 110 mV
  into triode. The branch reads low, is trimmed up (code 20 in the DC search, 18 to 21 in the
  calibrate run) and delivers up to 5.22% high. The knee lies between 1.55 and 1.50 V, inside the
  150 mV below the range that the bias generator is sized for, so it stands in the pending list.
  The 5 uA range holds its codes to 1.40 V.
- **Icarus refused a time reversal in the 5 uA calibrate run at ss_cold.** The range pin's buffer,
  powered by the ramping supply, crossed the input bridge's threshold at 1.02 us, and the analog
  solver then stepped back 0.16 ns behind that logic event, which d_cosim's Icarus interface
  refuses ("time reversal ... in Icarus Shim VPI"). It happened with and without KLU. The bench
  now sets the pin at 1.9 us, after the ramp and still in reset, which the range latch follows.
- **Margins deck landed on the wrong code.** The first margin script ran ngspice without the
  start-up file that signoff writes, which sets the kit's compatibility mode, and its search gave
  code 20 where the run gave 21. It now uses the run's own start-up file and fails if its codes
  differ from the run's.
- **Crossing verdicts mixed the ranges.** With the range on the command line, signoff holds every
  row against both ranges' runs, so its log reads supply_rejection_5u as missed on 20 uA runs. The
  crossing tables take each run's figures from values.csv, and the script says so.
- **Sink ratio near its limit in the 5 uA range.** On an earlier build of the redrawn sink, the
  ratio's sigma over the 12 fixed samples read 0.292% at tt in the 20 uA range, because the draw of
  each unit follows the order in which Magic lists the devices, which moves with the geometry. Over
  150 samples it was 0.195%, and the final drawing gives 0.183% and 0.233% in the two ranges. No
  design change was made for it; the 5 uA range has little margin at 0.25%.
- **Yosys dropped the return from unused phase codes.** Its FSM pass re-encoded the phase one-hot
  and kept only reachable states. The register carries fsm_encoding "none".
- **Icarus could not force the phase register.** An enum variable can't be forced to an unused
  code there, so the phase is plain 3-bit codes.
- **A restart kept the trim codes.** After an unused code the next search started with leftover
  bits. The codes now return to 16 as well.
- **The startup bench's range case printed no figure.** The change of range at the end of the third
  case put the final-value read on the step. It now comes 10 us later.
- **Supply-path figures from a stale vector.** With one output missing, the loop's temporary vector
  kept the previous branch's values. Each figure now reads its own branch's vectors.

Stack margins
-------------

The table below is from the first whole circuit. The margins of this design in both ranges, at
ss_cold with vdd at 1.47 V and at 1.62 V, are in the corners record (Corners at the crossings,
Stack margins).


Drain-source voltage beyond the saturation voltage, from one operating point of the analog core
after calibration (deliver high, code 15 on branch 0, outputs at 0.6 V). The deck is the
compliance bench's netlist from `signoff sim signoff/tismira.toml supply startup compliance
--corner tt,ss_cold,ss_hot,ff_hot --samples 0`, with an operating point in place of its search,
so the figures are from the schematic. They are from the first whole circuit, before the main
mirror and the bias generator's diode changed for drift, and have not been taken again since.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ss_cold at 1.47 V
   * - main mirror (mV)
     - 83
     - 91
     - 108
     - 76
     - 79
   * - trim unit (mV)
     - 70
     - 73
     - 94
     - 68
     - 58
   * - reference diode (mV)
     - 54
     - 58
     - 52
     - 49
     - 56
   * - output cascode at 0.6 V (mV)
     - 878
     - 717
     - 634
     - 1029
     - 577

The sink stack is off in this state. With the sink on and sense at 0.43 V its cascode sat 84 to
166 mV beyond saturation and its mirror 51 to 61 mV, from the bias generator's own decks before
the feeder change, which did not touch the NMOS lines.
