import dataclasses
import math
import os
import pathlib
import re

import numpy

import tismira

ROOT = pathlib.Path(__file__).resolve().parent.parent
CALIBRATE = ROOT / "benches" / "calibrate.sp"
KIT_CELLS = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
LOGIC_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1")
AGGRESSOR = (".param aggressor", "vnoise", "vdip", "rsupply", "csupply", "vidd")
WAVEFORM = "decision.txt"
COLUMNS = ("time", "v(sense)", "v(below)")
ERFC = numpy.frompyfunc(math.erfc, 1, 1)

# SEQUENCER TIMING
PERIOD = 1e-6
FIRST_EDGE = 0.5e-6  # the calibrate bench's clock and dips
SETTLE_CYCLES = 4
# The sequencer's outputs follow the edge through the input buffer, the bridges and an output
# buffer, about 4 ns in all. The sample is the edge as the input buffer sees it, 2.5 ns into the
# clock's 5 ns rise.
LOGIC_DELAY = 4e-9
SAMPLE_DELAY = 2.5e-9
REFERENCE_ADVANCE = 1e-9  # sense is read just before the edge that opens the autozero switch
EDGE = 1e-9

# STAND-IN BRANCH
# Each group is a decision a unit above or below the sink, as the bit 1 decision comes before the
# bit 0 decision of a branch near a code boundary, and two measured decisions at opposite small
# offsets. The offsets cover a grid out to NEAR_SPAN in a scrambled order, so that the flip is
# bracketed closely wherever the disturbance puts it.
GROUPS = 32
NEAR_SPAN = 8e-9  # A
STRIDE = 13  # coprime with GROUPS

# DRAWS OF THE DECISION
SEED = 7


class DecisionError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Evaluation:
    opens: float  # s, the edge that opens the autozero switch
    sample: float  # s, the edge that ends the evaluate slot, as the sequencer sees it
    offset: float  # A, stand-in branch less the sink
    near: bool


@dataclasses.dataclass(frozen=True)
class Disturbance:
    offset: float  # A, mean, positive when the branch seems larger
    sigma: float  # A
    sensitivity: float  # V/A, sense move per net ampere over one evaluate slot
    threshold: float  # V, the sense move at which the decision flips, mean
    spread: float  # V, sigma of the flip
    count: int  # measured decisions
    misread: int  # decisions on the other side of the threshold from their sense move


# SCHEDULE

def schedule(unit, groups=GROUPS):
    """A trial slot and an evaluate slot for each decision, a far decision before each two near ones."""
    if not (math.isfinite(unit) and unit > 0):
        raise DecisionError(f"unit {unit!r} A must be positive")
    evaluations = []
    cycle = SETTLE_CYCLES
    for group in range(groups):
        far = unit if group % 2 == 0 else -unit
        near = NEAR_SPAN * ((STRIDE * group) % groups + 0.5) / groups
        if (group // 2) % 2:
            near = -near
        for offset, is_near in ((far, False), (near, True), (-near, True)):
            opens = FIRST_EDGE + (cycle + 1) * PERIOD
            evaluations.append(Evaluation(opens, opens + PERIOD + SAMPLE_DELAY, offset, is_near))
            cycle += 2
    return evaluations


def stop_time(evaluations):
    return evaluations[-1].sample + 50e-9


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def control_waveforms(evaluations):
    """PWL points of az (1 high, 0 low) and of the stand-in's offset (A)."""
    az = [(0.0, 1)]
    offset = [(0.0, 0.0)]
    for evaluation in evaluations:
        trial = evaluation.opens - PERIOD + LOGIC_DELAY
        opens = evaluation.opens + LOGIC_DELAY
        closes = evaluation.opens + PERIOD + LOGIC_DELAY
        offset += [(trial, offset[-1][1]), (trial + EDGE, evaluation.offset)]
        az += [(opens, 1), (opens + EDGE, 0), (closes, 0), (closes + EDGE, 1)]
    return az, offset


# DECK

def kit_cells(pdk_root):
    """The two logic cells from the kit's library, which the sign-off netlist of a command bench lacks."""
    path = pathlib.Path(pdk_root) / KIT_CELLS
    try:
        text = path.read_text()
    except OSError as failure:
        raise DecisionError(f"kit library: {failure}") from None
    cells = []
    for name in LOGIC_CELLS:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends\b", text)
        if not match:
            raise DecisionError(f"{name} not in {path}")
        cells.append(match[0])
    return "\n".join(cells)


def aggressor():
    """The calibrate bench's supply lines behind its ramp, word for word."""
    lines = {}
    for line in CALIBRATE.read_text().splitlines():
        for name in AGGRESSOR:
            if re.match(rf"(?i){re.escape(name)}\b", line):
                lines[name] = line
    missing = [name for name in AGGRESSOR if name not in lines]
    if missing:
        raise DecisionError(f"not in {CALIBRATE.name}: {', '.join(missing)}")
    return "\n".join(lines[name] for name in AGGRESSOR)


def body(evaluations, range_5u, target, pdk_root):
    az, offset = control_waveforms(evaluations)
    az_points = " ".join(f"{time:.6e} {'{vdd}' if high else '0'}" for time, high in az)
    return f"""{kit_cells(pdk_root)}

* SUPPLY WITH AGGRESSOR
* The calibrate bench's aggressor, on a supply that stands at the corner's value from the start.
vramp supply_ramp 0 {{vdd}}
{aggressor()}

* REFERENCE
iref 0 iref 10u
rref iref 0 100meg
cref iref 0 5p

* SEQUENCER OUTPUTS THROUGH KIT BUFFERS
.param range_5u={range_5u:g}
ven en_logic 0 {{vdd}}
vcal cal_logic 0 {{vdd}}
vrange range_logic 0 {{range_5u * vdd}}
vaz az_logic 0 pwl({az_points})
xen en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xcal cal_logic 0 0 vdd vdd cal sky130_fd_sc_hd__buf_1
xrange range_logic 0 0 vdd vdd range sky130_fd_sc_hd__buf_1
xaz az_logic 0 0 vdd vdd az sky130_fd_sc_hd__buf_1

* BIAS, SINK AND COMPARATOR
xbias iref vbnc vbp vbpc en range vdd 0 tismira_biasgen
xbypass vbp vbpc vdd 0 tismira_bypass
xsink iref vbnc sink cal range vdd 0 tismira_refsink
vsink sense sink 0
xcomparator sense sense az cal range cmp vbp vdd 0 tismira_comparator
xbelow cmp 0 0 vdd vdd below sky130_fd_sc_hd__inv_1
cw_sense sense 0 15f
cw_vbnc vbnc 0 10f
cw_iref iref 0 20f

* STAND-IN BRANCH
* An ideal source on sense, set to the sink's current at the trip point and stepped by a known
* offset at each trial edge, where the trim bits of a real branch switch.
ibranch 0 sense {target:g}
ioffset 0 sense pwl({pwl(offset)})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* SINK AT THE TRIP POINT
op
let sink_level = i(vsink)
setplot const
let sink_current = op1.sink_level
alter ibranch = $&sink_current
echo "decision_sink = $&sink_current"

* EVALUATIONS
save v(sense) v(below)
tran 2n {stop_time(evaluations):.6e} 0 20n
wrdata {WAVEFORM} v(sense) v(below)
.endc
"""


# MEASUREMENT

def read_waveform(path):
    """Time, sense and below from ngspice's wrdata file, checked."""
    try:
        lines = [line for line in pathlib.Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError as failure:
        raise DecisionError(f"waveform {path}: {failure}") from None
    if not lines or lines[0].split() != list(COLUMNS):
        raise DecisionError(f"waveform {path}: columns {lines[0].split() if lines else []}, expected {list(COLUMNS)}")
    try:
        data = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as failure:
        raise DecisionError(f"waveform {path}: {failure}") from None
    if data.shape[1] != len(COLUMNS) or data.shape[0] < 10:
        raise DecisionError(f"waveform {path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not numpy.all(numpy.isfinite(data)):
        raise DecisionError(f"waveform {path}: values that are not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise DecisionError(f"waveform {path}: time runs backwards")
    return time, data[:, 1], data[:, 2]


def at(time, values, instants):
    instants = numpy.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise DecisionError(f"waveform ends at {time[-1]:.4g} s, samples reach {instants.max():.4g} s")
    return numpy.interp(instants, time, values)


def cumulative_normal(z):
    """Chance that a standard normal variable lies below z."""
    return 0.5 * ERFC(-numpy.asarray(z, dtype=float) / math.sqrt(2)).astype(float)


def flip(moves, above):
    """Mean and sigma of the sense move at which the decision flips, with the decisions it misreads.

    The supply at the sampling edge moves the flip from one decision to the next, so the flip is
    taken as normal and fitted to the decisions by maximum likelihood on a grid. Decisions that a
    single move splits give that split's midpoint and no spread.
    """
    moves = numpy.asarray(moves, dtype=float)
    above = numpy.asarray(above, dtype=bool)
    if above.all() or not above.any():
        raise DecisionError("every measured decision went one way, so the flip is not bracketed")
    order = numpy.argsort(moves)
    ordered, decided = moves[order], above[order]
    misread = numpy.array([decided[:k].sum() + (~decided[k:]).sum() for k in range(1, len(ordered))])
    best = numpy.flatnonzero(misread == misread.min())
    k = best[len(best) // 2] + 1
    if misread.min() == 0:
        return float(ordered[k - 1] + ordered[k]) / 2, 0.0, 0
    span = numpy.ptp(ordered)
    centres = numpy.linspace(ordered[0], ordered[-1], 201)
    spreads = numpy.geomspace(span / 1000, span, 121)
    side = numpy.where(above, 1.0, -1.0)
    z = side * (moves[None, None, :] - centres[:, None, None]) / spreads[None, :, None]
    likelihood = numpy.log(numpy.maximum(cumulative_normal(z), 1e-300)).sum(axis=-1)
    centre, spread = numpy.unravel_index(numpy.argmax(likelihood), likelihood.shape)
    return float(centres[centre]), float(spreads[spread]), int(misread.min())


def disturbance(evaluations, time, sense, below, level):
    """Mean and sigma of the decision's disturbance as a current at the branch.

    The sense move of each near decision is fitted against its offset for the sensitivity. Each
    move less the flip's mean, over the sensitivity, less the offset, is one decision's
    disturbance, and the flip's own spread adds to their sigma.
    """
    near = [evaluation for evaluation in evaluations if evaluation.near]
    if len(near) < 4:
        raise DecisionError(f"{len(near)} measured decisions, at least 4 needed")
    offsets = numpy.array([evaluation.offset for evaluation in near])
    if numpy.ptp(offsets) <= 0:
        raise DecisionError("the measured decisions need at least two offsets")
    start = at(time, sense, [evaluation.opens - REFERENCE_ADVANCE for evaluation in near])
    moves = at(time, sense, [evaluation.sample for evaluation in near]) - start
    above = at(time, below, [evaluation.sample for evaluation in near]) < level / 2

    sensitivity = numpy.polyfit(offsets, moves, 1)[0]
    if not sensitivity > 0:
        raise DecisionError(f"sense moves by {sensitivity:.4g} V/A, against the offset")
    threshold, spread, misread = flip(moves, above)
    shifts = (moves - threshold) / sensitivity - offsets
    sigma = math.sqrt(shifts.var(ddof=1) + (spread / sensitivity) ** 2)
    return Disturbance(float(shifts.mean()), sigma, float(sensitivity), threshold, spread, len(near), misread)


def run(folder, header, netlist, unit, span, level, simulate):
    """The decision run at the corner of the sign-off run, in the range span and on a supply of
    level V, through the model bench's simulate, and its measurement."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DecisionError("PDK_ROOT is not set")
    if not (math.isfinite(level) and level > 0):
        raise DecisionError(f"supply {level!r} V must be positive")
    evaluations = schedule(unit)
    range_5u = 1 if span is tismira.RANGE_5U else 0
    text = (f"Tismira comparator decision under the supply aggressor\n.include {header}\n.include {netlist}\n"
            f"{body(evaluations, range_5u, span.target, pdk_root)}\n.end\n")
    path = pathlib.Path(folder) / WAVEFORM
    if path.exists():
        path.unlink()
    output = simulate("decision", text, pathlib.Path(folder))
    check_sink(output, span.target)
    time, sense, below = read_waveform(path)
    return disturbance(evaluations, time, sense, below, level)


def check_sink(output, target):
    """The sink current that the stand-in was set to, printed once and within a fifth of its nominal."""
    found = re.findall(r"^decision_sink = (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise DecisionError(f"decision_sink printed {len(found)} times")
    try:
        sink = float(found[0])
    except ValueError:
        raise DecisionError(f"decision_sink = {found[0]} is not a number") from None
    if not abs(sink / target - 1) < 0.2:
        raise DecisionError(f"decision_sink = {sink:g} A, against {target:g} A nominal")
    return sink


# MODEL

def draws(offset, sigma, draws=tismira.DRAWS, seed=SEED):
    """Disturbance of every decision in A, draws x branches x bits, bit 4 first."""
    if not (math.isfinite(offset) and math.isfinite(sigma) and sigma >= 0):
        raise DecisionError(f"offset {offset!r} A and sigma {sigma!r} A must be finite, sigma not negative")
    generator = numpy.random.default_rng(seed)
    return generator.normal(offset, sigma, (draws, tismira.BRANCHES, tismira.BITS))


def moved_pct(prediction, decided):
    """Share of branch results whose code the decision term moves, in %."""
    if prediction.codes.shape != decided.codes.shape:
        raise DecisionError(f"codes of shape {prediction.codes.shape} against {decided.codes.shape}")
    return float(numpy.mean(prediction.codes != decided.codes) * 100)


def off_by_one(offset, sigma, distance):
    """Chance that a branch whose last decision is distance A above its threshold seems below it."""
    if sigma == 0:
        return float(distance + offset <= 0)
    return 0.5 * math.erfc((distance + offset) / (sigma * math.sqrt(2)))


def boundary_share(p, offset, sigma, distance, span=tismira.RANGE_20U, count=tismira.DRAWS):
    """Share of draws in which a nominal branch lands one code higher with the decision term.

    The sink is set so that the branch's last decision, at the odd code next to its nominal one,
    finds it distance A above, and the code moves when a draw's disturbance outweighs that.
    """
    main, legs, _ = tismira.branch_parts(p, tismira.nominal(), span)
    code = int(tismira.predict(p, tismira.nominal(), span).codes[0, 0]) | 1
    level = tismira.branch_current(main[:, :1], legs[:, :1], numpy.array([[code]]))
    threshold = numpy.broadcast_to(level - distance, (count, 1))
    push = draws(offset, sigma, count)[:, :1]
    quiet = tismira.search(main[:, :1], legs[:, :1], threshold[:1])
    if quiet[0, 0] != code - 1:
        raise DecisionError(f"the branch lands at {quiet[0, 0]} without the decision term, not {code - 1}")
    main = numpy.broadcast_to(main[:, :1], (count, 1))
    legs = numpy.broadcast_to(legs[:, :1], (count, 1, tismira.BITS))
    landed = tismira.search(main, legs, threshold, push)
    return float(numpy.mean(landed == code))
