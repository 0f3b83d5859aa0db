import dataclasses
import math

import numpy

# PROCESS
# Threshold matching, sigma(dVt) = AVT / sqrt(W L) with W and L in um. The kit's mismatch
# models vary the threshold alone, so there is no beta term.
AVT_PFET = 5.79e-3  # V um, avt_pfet_01v8_mv_um of `make mismatch` (tt, seed 1, W=2 L=5 and W=10.5 L=1)
AVT_NFET = 3.39e-3  # V um, avt_nfet_01v8_mv_um of `make mismatch` (tt, seed 1, W=4 L=14)

# DEVICES
BRANCHES = 4
MAIN_FINGERS = 4
MAIN_AREA = 10.5 * 1.0
UNIT_AREA = 2.0 * 5.0
LEG_UNITS = (1, 2, 4, 8, 16)
HALF_UNITS = 2  # in series
DIODE_FINGERS = 2  # the vbp diode holds half a branch
DIODE_UNITS = 9
REFERENCE_UNITS = 10
FEEDER_UNITS = 10
SINK_UNITS = 20
SINK_UNIT_AREA = 4.0 * 14.0
# The comparator's offset reaches a decision only through the sense node's conductance, near 1 nA
# per 10 mV, so its devices take the figures of the matched sizes.
COMPARATOR_INPUT_AREA = 2.0 * 1.0  # nfet_01v8
COMPARATOR_LOAD_AREA = 8.0 * 2.0  # pfet_01v8

# TARGETS
TARGET = 20e-6
OUTPUT_LEVEL = 0.6
ACCURACY_PCT = 2.5
CODE_LOW, CODE_HIGH = 1, 30
BITS = 5
START_CODE = 16

# DRAWS
DRAWS = 10000
SEED = 1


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

    def check(self):
        """Raise ValueError unless every parameter is finite and in a plausible range."""
        bounds = {
            "main": (5e-6, 30e-6),
            "unit": (0.02e-6, 1e-6),
            "half": (0.2 * self.unit, 0.8 * self.unit),
            "sink": (15e-6, 25e-6),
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
    diode_fingers: numpy.ndarray  # draws x fingers
    diode_units: numpy.ndarray  # draws x units
    reference: numpy.ndarray  # draws x units
    feeder: numpy.ndarray  # draws x units
    sink: numpy.ndarray  # draws x units
    comparator_input: numpy.ndarray  # draws
    comparator_load: numpy.ndarray  # draws


def sigma(avt, area):
    return avt / math.sqrt(area)


def shapes(draws):
    units = sum(LEG_UNITS)
    return {
        "main": ((draws, BRANCHES, MAIN_FINGERS), sigma(AVT_PFET, MAIN_AREA)),
        "units": ((draws, BRANCHES, units), sigma(AVT_PFET, UNIT_AREA)),
        "half": ((draws, BRANCHES, HALF_UNITS), sigma(AVT_PFET, UNIT_AREA)),
        "diode_fingers": ((draws, DIODE_FINGERS), sigma(AVT_PFET, MAIN_AREA)),
        "diode_units": ((draws, DIODE_UNITS), sigma(AVT_PFET, UNIT_AREA)),
        "reference": ((draws, REFERENCE_UNITS), sigma(AVT_NFET, SINK_UNIT_AREA)),
        "feeder": ((draws, FEEDER_UNITS), sigma(AVT_NFET, SINK_UNIT_AREA)),
        "sink": ((draws, SINK_UNITS), sigma(AVT_NFET, SINK_UNIT_AREA)),
        "comparator_input": ((draws,), sigma(AVT_NFET, COMPARATOR_INPUT_AREA)),
        "comparator_load": ((draws,), sigma(AVT_PFET, COMPARATOR_LOAD_AREA)),
    }


def nominal():
    return Mismatch(**{name: numpy.zeros(shape) for name, (shape, _) in shapes(1).items()})


def draw(draws=DRAWS, seed=SEED):
    generator = numpy.random.default_rng(seed)
    return Mismatch(**{name: generator.normal(0.0, scale, shape) for name, (shape, scale) in shapes(draws).items()})


# CURRENTS

def vbp_shift(p, m):
    """Gate drive that the vbp diode adds to every branch, from its own and the feeder's mismatch.

    The feeder copies the reference diode, and the diode's devices share its current in
    proportion to their transconductance.
    """
    feeder = p.gm_id_sink * (m.reference.mean(axis=-1) - m.feeder.mean(axis=-1))
    finger, unit = p.main / MAIN_FINGERS, p.unit
    weight_finger, weight_unit = finger * p.gm_id_main, unit * p.gm_id_unit
    current = DIODE_FINGERS * finger + DIODE_UNITS * unit
    weights = DIODE_FINGERS * weight_finger + DIODE_UNITS * weight_unit
    shifts = weight_finger * m.diode_fingers.sum(axis=-1) + weight_unit * m.diode_units.sum(axis=-1)
    return (current * feeder + shifts) / weights


def branch_parts(p, m):
    """Main mirror (draws x branches), legs (draws x branches x bits) and half leg (draws x branches)."""
    drive = vbp_shift(p, m)[:, None, None]
    fingers = p.main / MAIN_FINGERS * (1 + p.gm_id_main * (drive - m.main))
    units = p.unit * (1 + p.gm_id_unit * (drive - m.units))
    edges = numpy.cumsum((0,) + LEG_UNITS)
    legs = numpy.stack([units[..., edges[k]:edges[k + 1]].sum(axis=-1) for k in range(BITS)], axis=-1)
    half = p.half * (1 + p.gm_id_unit * (drive[..., 0] - m.half.mean(axis=-1)))
    return fingers.sum(axis=-1), legs, half


def sink_current(p, m):
    return p.sink * (1 + p.gm_id_sink * (m.reference.mean(axis=-1) - m.sink.mean(axis=-1)))


def comparator_offset(p, m):
    """Input-referred trip point offset in V; the load's shift reaches the input scaled by load_gain."""
    return m.comparator_input + p.load_gain * m.comparator_load


def branch_current(main, legs, code):
    bits = (code[..., None] >> numpy.arange(BITS)) & 1
    return main + (bits * legs).sum(axis=-1)


# SEARCH

def search(main, legs, threshold):
    """Successive approximation from code 16, bit 4 to bit 0: a bit is cleared when the branch is above."""
    code = numpy.full(main.shape, START_CODE, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        if bit < BITS - 1:
            code = code + (1 << bit)
        above = branch_current(main, legs, code) > threshold
        code = numpy.where(above, code - (1 << bit), code)
    return code


@dataclasses.dataclass(frozen=True)
class Prediction:
    codes: numpy.ndarray  # draws x branches
    error_pct: numpy.ndarray  # draws x branches, output at 0.6 V against 20 uA


def predict(p, m):
    """Final codes and output errors of every draw of m."""
    main, legs, half = branch_parts(p, m)
    sense_conductance = 1 / p.branch_resistance + 1 / p.sink_resistance
    threshold = sink_current(p, m) + comparator_offset(p, m) * sense_conductance
    codes = search(main, legs, threshold[:, None])
    calibrated = branch_current(main, legs, codes)
    output = calibrated + half + (p.trip - OUTPUT_LEVEL) / p.output_resistance
    return Prediction(codes, (output - TARGET) / TARGET * 100)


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


def step_3sigma_lsb(p, m):
    """Three sigma of the 15 to 16 step's error in LSB, where bit 4 replaces bits 3 to 0."""
    _, legs, _ = branch_parts(p, m)
    step = legs[..., BITS - 1] - legs[..., :BITS - 1].sum(axis=-1)
    return float(3 * numpy.std((step - p.unit) / p.unit))
