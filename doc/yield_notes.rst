Decisions under the supply aggressor
------------------------------------

The decisions' disturbance, measured by the bench at each corner and in each range (second table),
has an offset of -1.37 to -1.46 nA at tt, ss_cold and ss_hot and +1.02 nA at ff_hot in the 20 uA
range, and -0.76 to -1.40 nA and +1.30 nA in the 5 uA range, with sigmas of 1.75 to 2.88 nA and
0.41 to 1.99 nA. One-off runs of the bench's deck at tt put the offset on the 100 mV dip at each
clock edge (-1.29 nA with the dip alone) and the sigma on the random steps (1.84 nA with the steps
alone). With it, 0.9 to 1.4% of branch results in the 20 uA range land one code from where the
currents alone put them, and 1.4 to 4.0% in the 5 uA range, where an LSB is a quarter as large
(4.0% at ff_hot, with a sigma of 1.99 nA against a unit of 47 nA). The yield stays at 100.00% at every corner in both ranges. The worst draw moves by -0.074
points at tt (1.281% to 1.207%) and +0.069 points at ss_cold in the 5 uA range (1.613% to 1.682%),
and by less than 0.031 points elsewhere: the decisions that move are near a boundary, where either
code leaves the branch within about half an LSB.

The shift that the branches share
---------------------------------

A user's 80 transient mismatch samples beyond CI's seeds had found one die with all four branches
low together (19.75 to 19.88 uA at tt). To find what carries such a shift, the DC trim search of
the model bench was run with the kit's mismatch on at tt, from a scratch deck that also read each
sample's trip point, the sink's current at the trip (from its two cascodes' drain currents) and
the four outputs at 0.6 V; the deck was not kept in the project. On CI's 12 seeds the DC results
matched the whole-circuit transients of the fresh-clone sign-off of 8782b25 within 0.01 LSB on 47
of 48 branches, the 48th being a one-code slip at a boundary of the kind above. Over 92 samples of
the sign-off's seed and 80 of another, the part that the four branches share (the mean of their
errors) had a sigma of 0.231%, and followed the sink's current at the trip with a slope of 0.98 and
1.01; what was left, 0.126%, is each branch's rounding to a code (0.136% expected). Sample 87 of
the sign-off's seed had all four branches low, 19.81 to 19.91 uA, with the sink at -0.47% and the
rest from rounding, and its transient gave the same codes within 3 nA. The user's own die was not
among these samples. The model carries this term as the sink's: its common part has a sigma of
0.254% with 0.215% from the sink and 0.002% from the comparator, and the third spread ratio holds
the sink's sigma to 60 extracted copies (1.02 at tt in the 20 uA range).

Three slips of the model
------------------------

The design review names three slips that the codes alone can't see (E2). Each was made on a scratch
copy of the model at commit 44e346c and run with ``signoff sim signoff/tismira.toml model --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`` (the first at tt alone), in both ranges, on the same
netlist as the tables above. A row fails where its figure leaves its limit at any corner of the row.

.. list-table::
   :header-rows: 1

   * - Slip
     - Rows that fail
     - What moved
   * - Matching ten times too small (every drive sigma divided by 10 where the draws are made)
     - model_spread: 11.23 at tt against 0.7 to 1.4 (branch 11.23, step 9.68, sink 10.24)
     - The worst draw at tt fell from 1.28% to 0.60%, about the quantization alone. The codes and
       the nominal error did not move, so model_agreement and model_error_agreement passed.
   * - Sign of the feeder term in the vbp shift flipped
     - none
     - The worst draw rose from 1.28% to 1.49% at tt and from 1.34% to 1.54% at ss_cold (1.45%
       to 1.59% and 1.61% to 1.76% in the 5 uA range); yield stayed at 100%. The spread ratios hold
       vbp, the codes and errors are at zero mismatch, so no row sees the feeder term.
   * - Output resistance halved
     - none
     - The error agreement fell from 0.020 to 0.008 points at tt and from 0.032 to 0.002 points at
       ss_cold (0.009 to 0.000 and 0.014 to 0.013 in the 5 uA range), well inside 0.15. The move
       from the trip point (0.57 to 0.68 V) to 0.6 V through 12 to 74 Mohm is at most about 0.03% of the
       current, so halving the resistance moves the predicted error by at most that much.

The first slip is kept as the planted fault model_matching_tenth, a patch on ``model/tismira.py``
that the sign-off's fault check applies to a copy. The other two are within what the rows can
resolve: the feeder term moves only the draws' vbp, which calibration trims out of every code and
which reaches the error only through the half-LSB leg and the codes' spread, and the output
resistance reaches the error through a trip point that sits within 0.08 V of the output level. That
the error agreement improved with the resistance halved says that the model's remaining difference
of 0.01 to 0.03 points has the sign of that term; the trim legs' own departure from whole units,
0.009 to 0.034 points at code 16, is the larger part of it.
