import dataclasses
import math

import numpy

# PROCESS
# Every matched device carries one random shift of its gate drive, in volts: a positive shift
# lowers its current by gm/Id times the shift. Matching holds, for each kind of device, the sigma
# of the shift that gives the current spread measured at that device's own bias, corner and range
# (an effective threshold sigma). The model bench measures it on unit devices in its own decks with
# the kit's mismatch on. The kit's models as the sign-off loads them draw one threshold shift per
# device over root area for pfet_01v8 and nfet_01v8, and the bench also splits each spread, from
# two current densities, into a threshold term and a term that does not follow gm/Id. The defaults
# are threshold sigmas from Avt over root area, for tests and a first look.
AVT_PFET = 5.79e-3  # V um, avt_pfet_01v8_mv_um of `make mismatch` (tt, seed 1, W=2 L=5 and W=10.5 L=1)
AVT_NFET = 3.39e-3  # V um, avt_nfet_01v8_mv_um of `make mismatch` (tt, seed 1, W=4 L=14)

# DEVICES
BRANCHES = 4
MAIN_FINGERS = 4
MAIN_AREA = 10.5 * 1.0
UNIT_AREA = 2.0 * 5.0
LEG_UNITS = (1, 2, 4, 8, 16)
HALF_UNITS = 2  # in series
# The vbp diode holds half a branch, two main fingers and nine units; the 5 uA range adds a copy.
DIODE_FINGERS = 2
DIODE_UNITS = 9
DIODE_SECTIONS = 2
# The sink's units in three rows of ten: the reference diode R, the sink K and the joining half J,
# which sinks into sense in the 20 uA range and joins the reference diode in the 5 uA range.
REFERENCE_UNITS = 10
FEEDER_UNITS = 10
HALF_SINK_UNITS = 10
SINK_UNIT_AREA = 4.0 * 14.0
COMPARATOR_LOADS = 4  # one load device, and three more that join in the 5 uA range
# The comparator's offset reaches a decision only through the sense node's conductance, near 1 nA
# per 10 mV, so its devices take the figures of the matched sizes.
COMPARATOR_INPUT_AREA = 2.0 * 1.0  # nfet_01v8
COMPARATOR_LOAD_AREA = 8.0 * 2.0  # pfet_01v8

# TARGETS
OUTPUT_LEVEL = 0.6
ACCURACY_PCT = 2.5
CODE_LOW, CODE_HIGH = 1, 30
BITS = 5
START_CODE = 16

# DRAWS
DRAWS = 10000
SEED = 1


@dataclasses.dataclass(frozen=True)
class Range:
    """What the range pin selects: the target, the vbp diode's sections, and which sink rows
    make the reference diode and which the sink."""

    name: str
    target: float  # A at 0.6 V
    diode_sections: int
    reference_rows: tuple  # of "reference" and "join"
    sink_rows: tuple  # of "sink" and "join"
    comparator_loads: int


RANGE_20U = Range("20u", 20e-6, 1, ("reference",), ("sink", "join"), 1)
RANGE_5U = Range("5u", 5e-6, DIODE_SECTIONS, ("reference", "join"), ("sink",), COMPARATOR_LOADS)


@dataclasses.dataclass(frozen=True)
class Matching:
    """Sigma of one device's gate drive shift, V, for each kind of matched device."""

    unit: float  # W=2 L=5 trim unit, also in the vbp diode and the half leg
    finger: float  # W=10.5 L=1 main mirror finger, also in the vbp diode
    sink: float  # W=4 L=14 unit of the reference diode, feeders and sink
    comparator_input: float  # W=2 L=1 nfet
    comparator_load: float  # W=8 L=2 pfet

    def check(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and 0 <= value < 0.1):
                raise ValueError(f"matching {field.name} = {value!r} V is outside 0 to 0.1 V")


def threshold_matching(avt_pfet=AVT_PFET, avt_nfet=AVT_NFET):
    """Threshold sigmas from Avt over root area, with no current-factor term."""
    return Matching(unit=sigma(avt_pfet, UNIT_AREA), finger=sigma(avt_pfet, MAIN_AREA),
                    sink=sigma(avt_nfet, SINK_UNIT_AREA),
                    comparator_input=sigma(avt_nfet, COMPARATOR_INPUT_AREA),
                    comparator_load=sigma(avt_pfet, COMPARATOR_LOAD_AREA))


@dataclasses.dataclass(frozen=True)
class Parameters:
    main: float  # A, the four fingers at code 0 with d at the trip point
    unit: float  # A, one trim unit
    half: float  # A, the half-LSB leg
    sink: float  # A, with 10 uA into the pin and sense at the trip point
    trip: float  # V, comparator trip point
    output_resistance: float  # ohm, at the pin around 0.6 V
    low_resistance: float  # ohm, chord from 0.3 V to 0.6 V at the pin
    high_resistance: float  # ohm, chord from 0.6 V to vdd - 0.5 V at the pin
    branch_resistance: float  # ohm, at d above the trip point
    sink_resistance: float  # ohm, at sense above the trip point
    gm_id_main: float  # 1/V
    gm_id_unit: float  # 1/V
    gm_id_sink: float  # 1/V, reference diode, feeders and sink
    load_gain: float  # trip point shift per volt on the comparator load's gate

    def check(self, span=None):
        """Raise ValueError unless every parameter is finite and in a plausible range."""
        scale = (span or RANGE_20U).target / RANGE_20U.target
        bounds = {
            "main": (5e-6 * scale, 30e-6 * scale),
            "unit": (0.02e-6 * scale, 1e-6 * scale),
            "half": (0.2 * self.unit, 0.8 * self.unit),
            "sink": (15e-6 * scale, 25e-6 * scale),
            "trip": (0.2, 1.5),
            "output_resistance": (0.1e6, 10e9),
            "low_resistance": (0.1e6, 10e9),
            "high_resistance": (0.1e6, 10e9),
            "branch_resistance": (0.1e6, 10e9),
            "sink_resistance": (0.1e6, 10e9),
            "gm_id_main": (1.0, 40.0),
            "gm_id_unit": (1.0, 40.0),
            "gm_id_sink": (1.0, 40.0),
            "load_gain": (0.0, 20.0),
        }
        for name, (low, high) in bounds.items():
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high):
                raise ValueError(f"parameter {name} = {value!r} is outside {low:g} to {high:g}")


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """Threshold shifts in V, draws first; a positive shift lowers the device's current."""

    main: numpy.ndarray  # draws x branches x fingers
    units: numpy.ndarray  # draws x branches x units, leg by leg from bit 0
    half: numpy.ndarray  # draws x branches x 2
    diode_fingers: numpy.ndarray  # draws x sections x fingers
    diode_units: numpy.ndarray  # draws x sections x units
    reference: numpy.ndarray  # draws x units, row R
    feeder: numpy.ndarray  # draws x units
    sink: numpy.ndarray  # draws x units, row K
    join: numpy.ndarray  # draws x units, row J
    comparator_input: numpy.ndarray  # draws
    comparator_load: numpy.ndarray  # draws x loads


def sigma(avt, area):
    return avt / math.sqrt(area)


def shapes(draws, matching=None):
    """Shape and sigma of each device group's drive shifts; every group is drawn in both ranges,
    so that one draw is one die whichever range it runs in."""
    k = matching or threshold_matching()
    units = sum(LEG_UNITS)
    return {
        "main": ((draws, BRANCHES, MAIN_FINGERS), k.finger),
        "units": ((draws, BRANCHES, units), k.unit),
        "half": ((draws, BRANCHES, HALF_UNITS), k.unit),
        "diode_fingers": ((draws, DIODE_SECTIONS, DIODE_FINGERS), k.finger),
        "diode_units": ((draws, DIODE_SECTIONS, DIODE_UNITS), k.unit),
        "reference": ((draws, REFERENCE_UNITS), k.sink),
        "feeder": ((draws, FEEDER_UNITS), k.sink),
        "sink": ((draws, HALF_SINK_UNITS), k.sink),
        "join": ((draws, HALF_SINK_UNITS), k.sink),
        "comparator_input": ((draws,), k.comparator_input),
        "comparator_load": ((draws, COMPARATOR_LOADS), k.comparator_load),
    }


def nominal():
    return Mismatch(**{name: numpy.zeros(shape) for name, (shape, _) in shapes(1).items()})


def draw(draws=DRAWS, seed=SEED, matching=None):
    generator = numpy.random.default_rng(seed)
    return Mismatch(**{name: generator.normal(0.0, scale, shape)
                       for name, (shape, scale) in shapes(draws, matching).items()})


def rows(m, names):
    """The units of the named sink rows side by side, draws x units."""
    return numpy.concatenate([getattr(m, name) for name in names], axis=-1)


# CURRENTS

def vbp_shift(p, m, span=RANGE_20U):
    """Gate drive that the vbp diode adds to every branch, from its own and the feeder's mismatch.

    The feeder copies the reference diode, and the diode's devices share its current in
    proportion to their transconductance. In the 5 uA range the diode has two sections and the
    reference diode two rows.
    """
    reference = rows(m, span.reference_rows).mean(axis=-1)
    feeder = p.gm_id_sink * (reference - m.feeder.mean(axis=-1))
    fingers = m.diode_fingers[:, :span.diode_sections].reshape(m.diode_fingers.shape[0], -1)
    units = m.diode_units[:, :span.diode_sections].reshape(m.diode_units.shape[0], -1)
    finger, unit = p.main / MAIN_FINGERS, p.unit
    weight_finger, weight_unit = finger * p.gm_id_main, unit * p.gm_id_unit
    current = fingers.shape[-1] * finger + units.shape[-1] * unit
    weights = fingers.shape[-1] * weight_finger + units.shape[-1] * weight_unit
    shifts = weight_finger * fingers.sum(axis=-1) + weight_unit * units.sum(axis=-1)
    return (current * feeder + shifts) / weights


def branch_parts(p, m, span=RANGE_20U):
    """Main mirror (draws x branches), legs (draws x branches x bits) and half leg (draws x branches)."""
    drive = vbp_shift(p, m, span)[:, None, None]
    fingers = p.main / MAIN_FINGERS * (1 + p.gm_id_main * (drive - m.main))
    units = p.unit * (1 + p.gm_id_unit * (drive - m.units))
    edges = numpy.cumsum((0,) + LEG_UNITS)
    legs = numpy.stack([units[..., edges[k]:edges[k + 1]].sum(axis=-1) for k in range(BITS)], axis=-1)
    half = p.half * (1 + p.gm_id_unit * (drive[..., 0] - m.half.mean(axis=-1)))
    return fingers.sum(axis=-1), legs, half


def sink_current(p, m, span=RANGE_20U):
    reference = rows(m, span.reference_rows).mean(axis=-1)
    return p.sink * (1 + p.gm_id_sink * (reference - rows(m, span.sink_rows).mean(axis=-1)))


def comparator_offset(p, m, span=RANGE_20U):
    """Input-referred trip point offset in V; the loads' shift reaches the input scaled by load_gain."""
    return m.comparator_input + p.load_gain * m.comparator_load[:, :span.comparator_loads].mean(axis=-1)


def branch_current(main, legs, code):
    bits = (code[..., None] >> numpy.arange(BITS)) & 1
    return main + (bits * legs).sum(axis=-1)


# SPREAD WITH VBP HELD
SPREAD_DRAWS = 20000
HELD = ("diode_fingers", "diode_units", "feeder", "reference", "join")  # every group that moves vbp


def branch_spread(p, matching, span=RANGE_20U, draws=SPREAD_DRAWS, seed=SEED):
    """Sigma in A of a branch's current at code 16 and of its 15 to 16 step, with vbp held."""
    m = draw(draws, seed, matching)
    m = dataclasses.replace(m, **{name: numpy.zeros_like(getattr(m, name)) for name in HELD})
    main, legs, _ = branch_parts(p, m, span)
    high = branch_current(main, legs, numpy.full(main.shape, START_CODE))
    low = branch_current(main, legs, numpy.full(main.shape, START_CODE - 1))
    return float(numpy.std(high)), float(numpy.std(high - low))


def sink_spread(p, matching, span=RANGE_20U, draws=SPREAD_DRAWS, seed=SEED):
    """Sigma in A of the sink's current at the trip point."""
    return float(numpy.std(sink_current(p, draw(draws, seed, matching), span)))


# SEARCH

def search(main, legs, threshold, disturbance=None):
    """Successive approximation from code 16, bit 4 to bit 0: a bit is cleared when the branch is above.

    disturbance, draws x branches x bits in A, is added to the branch current at each decision,
    bit 4 first; None decides on the currents alone.
    """
    code = numpy.full(main.shape, START_CODE, dtype=int)
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        if bit < BITS - 1:
            code = code + (1 << bit)
        current = branch_current(main, legs, code)
        if disturbance is not None:
            current = current + disturbance[..., step]
        above = current > threshold
        code = numpy.where(above, code - (1 << bit), code)
    return code


@dataclasses.dataclass(frozen=True)
class Prediction:
    codes: numpy.ndarray  # draws x branches
    error_pct: numpy.ndarray  # draws x branches, output at 0.6 V against the range's target


def predict(p, m, span=RANGE_20U, disturbance=None):
    """Final codes and output errors of every draw of m, with the decisions' disturbance if given."""
    main, legs, half = branch_parts(p, m, span)
    sense_conductance = 1 / p.branch_resistance + 1 / p.sink_resistance
    threshold = sink_current(p, m, span) + comparator_offset(p, m, span) * sense_conductance
    codes = search(main, legs, threshold[:, None], disturbance)
    output = output_current(p, main, legs, half, codes)
    return Prediction(codes, (output - span.target) / span.target * 100)


def output_current(p, main, legs, half, codes):
    """A branch delivering at 0.6 V at the given codes, with the half leg on."""
    return branch_current(main, legs, codes) + half + (p.trip - OUTPUT_LEVEL) / p.output_resistance


def compliance_pct(p, vdd, current):
    """Move of an output of the given current from 0.3 V to vdd - 0.5 V."""
    move = (OUTPUT_LEVEL - 0.3) / p.low_resistance + (vdd - 0.5 - OUTPUT_LEVEL) / p.high_resistance
    return move / current * 100


# FIGURES

def worst(values):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(numpy.max(numpy.abs(values)))


def code_error(model_codes, transistor_codes):
    model_codes, transistor_codes = list(model_codes), list(transistor_codes)
    if len(model_codes) != BRANCHES or len(transistor_codes) != BRANCHES:
        raise ValueError(f"{BRANCHES} codes expected, got {len(model_codes)} and {len(transistor_codes)}")
    for code in model_codes + transistor_codes:
        if code != int(code) or not 0 <= code < 1 << BITS:
            raise ValueError(f"code {code!r} is not a {BITS}-bit code")
    return int(worst(numpy.subtract(model_codes, transistor_codes)))


def yield_pct(prediction):
    codes_in_range = (prediction.codes >= CODE_LOW) & (prediction.codes <= CODE_HIGH)
    accurate = numpy.abs(prediction.error_pct) <= ACCURACY_PCT
    return float(numpy.mean(numpy.all(codes_in_range & accurate, axis=-1)) * 100)


def step_3sigma_lsb(p, m, span=RANGE_20U):
    """Three sigma of the 15 to 16 step's error in LSB, where bit 4 replaces bits 3 to 0."""
    _, legs, _ = branch_parts(p, m, span)
    step = legs[..., BITS - 1] - legs[..., :BITS - 1].sum(axis=-1)
    return float(3 * numpy.std((step - p.unit) / p.unit))
