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
