import math
import sys

import numpy
import pytest

from conftest import ROOT
from test_model import KNOWN

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import spread  # noqa: E402
import tismira  # noqa: E402

# KNOWN DEVICES
# Each kind's devices carry fixed threshold shifts of the sigma below, and their currents follow
# exp(-gm/Id x shift) exactly, so the measurement must give back these sigmas and no current-factor term.
SIGMAS = {"unit": 2.0e-3, "finger": 1.8e-3, "sink": 0.5e-3, "comparator_input": 3.0e-3, "comparator_load": 1.5e-3}
GM_ID = (12.0, 8.0)  # at the bias and at the second density
LEVELS = {"supply": 1.8, "trip": 0.63, "pin": 0.70, "vbp_mid": 0.70, "vbpc_mid": 0.55, "vbnc_mid": 0.88}


def standard(count, seed):
    """count values of mean 0 and sample sigma exactly 1."""
    values = numpy.random.default_rng(seed).normal(size=count)
    values = values - values.mean()
    return values / values.std(ddof=1)


def unit_currents(factor=None):
    currents = {}
    for number, kind in enumerate(spread.KINDS):
        count = spread.UNITS_PER_DECK[kind.home] * spread.DECKS[kind.home]
        shift = SIGMAS[kind.name] * standard(count, number)
        extra = 0 if factor is None else factor * standard(count, 100 + number)
        for point, level, slope, step in (("bias", 1e-6, GM_ID[0], 0), ("bias_step", 1e-6, GM_ID[0], 1),
                                          ("strong", 3e-6, GM_ID[1], 0), ("strong_step", 3e-6, GM_ID[1], 1)):
            currents[(point, kind.name)] = level * numpy.exp(slope * (step * spread.GATE_STEP - shift) + extra)
    return currents


def with_copies(currents, branch_ratio, step_ratio, sink_ratio, p=KNOWN):
    """Copies whose sigmas are the given multiples of the model's prediction from the measured matching."""
    matching = tismira.Matching(**{kind.name: spread.kind_figures(currents, kind).drive_sigma for kind in spread.KINDS})
    branch, step = tismira.branch_spread(p, matching)
    sink = tismira.sink_spread(p, matching)
    count = spread.ARRAY_DECKS * tismira.BRANCHES
    high = p.main + 16 * p.unit + branch_ratio * branch * standard(count, 7)
    low = high - p.unit - step_ratio * step * standard(count, 8)
    sinks = p.sink + sink_ratio * sink * standard(spread.SINK_DECKS * spread.SINKS_PER_DECK, 9)
    return {**currents, ("bias", "branch"): high, ("bias_step", "branch"): low, ("bias", "sink_copy"): sinks}


def printed(currents):
    """The currents as the decks print them, one operating point after another."""
    lines = []
    for point in spread.OPERATING_POINTS:
        lines.append(f"spread_point {point}")
        for (where, group), values in currents.items():
            if where == point:
                lines += [f"vm_{group}_{n}#branch = {value:.12e}" for n, value in enumerate(values)]
    return "\n".join(lines) + "\n"


# MATCHING

def test_known_threshold_sigmas_come_back():
    currents = unit_currents()
    for kind in spread.KINDS:
        figures = spread.kind_figures(currents, kind)
        assert figures.gm_id == pytest.approx(GM_ID[0], rel=1e-6)
        assert figures.gm_id_strong == pytest.approx(GM_ID[1], rel=1e-6)
        assert figures.drive_sigma == pytest.approx(SIGMAS[kind.name], rel=0.02)
        assert figures.avt == pytest.approx(SIGMAS[kind.name] * math.sqrt(kind.area), rel=1e-6)
        assert figures.beta == pytest.approx(0, abs=1e-9)
        assert figures.density_ratio == pytest.approx(3.0, rel=0.01)


def test_a_current_factor_term_is_told_apart():
    currents = unit_currents(factor=0.004)
    kind = spread.KINDS[0]
    figures = spread.kind_figures(currents, kind)
    assert figures.beta == pytest.approx(0.004 * math.sqrt(kind.area), rel=0.02)
    assert figures.avt == pytest.approx(SIGMAS[kind.name] * math.sqrt(kind.area), rel=0.02)


def test_a_gate_step_that_lowers_the_current_fails():
    with pytest.raises(spread.SpreadError):
        spread.gm_id(numpy.full(4, 1.0e-6), numpy.full(4, 0.98e-6))


def test_equal_gm_id_cannot_split_the_terms():
    values = numpy.linspace(1.0, 1.1, 10)
    with pytest.raises(spread.SpreadError):
        spread.split_terms(values, values, 10.0, 10.05, 1.0)


# RATIOS

def test_known_ratios_from_printed_currents():
    result = spread.measure(printed(with_copies(unit_currents(), 1.2, 0.9, 1.0)), KNOWN)
    assert result.ratios["branch"] == pytest.approx(1.2, rel=1e-6)
    assert result.ratios["step"] == pytest.approx(0.9, rel=1e-6)
    assert result.ratios["sink"] == pytest.approx(1.0, rel=1e-6)
    assert spread.spread_ratio(result.ratios) == pytest.approx(1.2, rel=1e-6)
    assert result.matching.unit == pytest.approx(SIGMAS["unit"], rel=0.02)


def test_spread_ratio_takes_the_furthest_on_a_log_scale_in_either_order():
    assert spread.spread_ratio({"branch": 0.8, "step": 1.2}) == 0.8
    assert spread.spread_ratio({"branch": 1.2, "step": 0.8}) == 0.8
    assert spread.spread_ratio({"branch": 0.9, "step": 1.2}) == 1.2
    assert spread.spread_ratio({"branch": 1.2, "step": 0.9}) == 1.2


def test_spread_ratio_refuses_a_bad_ratio():
    for ratios in ({}, {"branch": 0.0}, {"branch": float("nan")}, {"branch": -1.0}):
        with pytest.raises(spread.SpreadError):
            spread.spread_ratio(ratios)


def test_model_spread_known_answers():
    matching = tismira.Matching(unit=2e-3, finger=1e-3, sink=0.5e-3, comparator_input=0, comparator_load=0)
    branch, step = tismira.branch_spread(KNOWN, matching)
    finger = KNOWN.main / tismira.MAIN_FINGERS * KNOWN.gm_id_main * matching.finger
    unit = KNOWN.unit * KNOWN.gm_id_unit * matching.unit
    assert branch == pytest.approx(math.sqrt(4 * finger ** 2 + 16 * unit ** 2), rel=0.02)
    assert step == pytest.approx(math.sqrt(31) * unit, rel=0.02)
    for span in (tismira.RANGE_20U, tismira.RANGE_5U):
        sink = tismira.sink_spread(KNOWN, matching, span)
        assert sink == pytest.approx(KNOWN.sink * KNOWN.gm_id_sink * matching.sink * math.sqrt(1 / 10 + 1 / 20), rel=0.02)


# GARBLED OUTPUT

def test_a_missing_current_fails():
    text = printed(with_copies(unit_currents(), 1, 1, 1))
    lines = [line for line in text.splitlines() if not line.startswith("vm_sink_copy_3#")]
    count = spread.SINK_DECKS * spread.SINKS_PER_DECK
    with pytest.raises(spread.SpreadError, match=f"{count - 1} of {count}"):
        spread.read("\n".join(lines))


def test_a_garbled_current_fails():
    text = printed(with_copies(unit_currents(), 1, 1, 1)).replace("vm_unit_5#branch = ", "vm_unit_5#branch = x", 1)
    with pytest.raises(spread.SpreadError):
        spread.read(text)


def test_a_repeated_current_fails():
    currents = with_copies(unit_currents(), 1, 1, 1)
    currents[("bias", "finger")][7] = currents[("bias", "finger")][3]
    with pytest.raises(spread.SpreadError, match="share a draw"):
        spread.read(printed(currents))


def test_a_current_printed_twice_fails():
    text = printed(with_copies(unit_currents(), 1, 1, 1))
    with pytest.raises(spread.SpreadError, match="twice"):
        spread.read(text + "spread_point strong\nvm_sink_0#branch = 1e-6\n")


def test_a_negative_current_fails():
    currents = with_copies(unit_currents(), 1, 1, 1)
    currents[("bias", "branch")][0] = -20e-6
    with pytest.raises(spread.SpreadError):
        spread.read(printed(currents))


def test_no_output_fails():
    with pytest.raises(spread.SpreadError):
        spread.read("")


# DECKS

def test_decks_draw_apart_with_the_switch_after_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=7 wnflag=1\n")
    decks = spread.decks(header, tmp_path / "cells.spice", LEVELS, False)
    assert len(decks) == spread.ARRAY_DECKS + spread.SINK_DECKS
    seeds = set()
    for name, text in decks:
        lines = text.splitlines()
        seed_line = next(n for n, line in enumerate(lines) if line.startswith(".option seed="))
        header_line = lines.index(f".include {header}")
        switch_line = lines.index(".param MC_MM_SWITCH=1")
        netlist_line = lines.index(f".include {tmp_path / 'cells.spice'}")
        assert seed_line < header_line < switch_line < netlist_line
        seeds.add(lines[seed_line])
        ops = [n for n, line in enumerate(lines) if line == "op"]
        assert len(ops) == len(spread.OPERATING_POINTS)
        assert all(lines[n - 1] == "setplot const" for n in ops)
        assert "set num_threads=1" in lines
    assert len(seeds) == len(decks)


def test_the_range_sets_the_range_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=7\n")
    low = dict(spread.decks(header, tmp_path / "cells.spice", LEVELS, True))["spread_sink0"]
    high = dict(spread.decks(header, tmp_path / "cells.spice", LEVELS, False))["spread_sink0"]
    assert "vrange range 0 1.8" in low
    assert "vrange range 0 0" in high


def test_a_header_without_one_seed_fails(tmp_path):
    header = tmp_path / "header.spice"
    for text in ("* tt\n", ".option seed=1\n.option seed=2\n"):
        header.write_text(text)
        with pytest.raises(spread.SpreadError):
            spread.decks(header, tmp_path / "cells.spice", LEVELS, False)


def test_missing_levels_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=7\n")
    levels = dict(LEVELS)
    del levels["vbnc_mid"]
    with pytest.raises(spread.SpreadError):
        spread.decks(header, tmp_path / "cells.spice", levels, False)


def test_a_failed_operating_point_fails_the_bench(tmp_path):
    """A current source into a capacitor has no operating point. ngspice then falls back on a
    transient operating point and prints a current, so the bench must fail on the log."""
    deck = ("no operating point\ni1 0 node 1m\nc1 node 0 1p\nvm_unit_0 node2 0 0\nr1 node2 0 1k\n"
            ".control\nset num_threads=1\nsetplot const\nop\necho spread_point bias\n"
            "print vm_unit_0#branch\n.endc\n.end\n")
    with pytest.raises(bench.BenchError, match="failed|transient op"):
        bench.simulate("operating_point", deck, tmp_path)


def test_report_prints_the_ratios_and_the_matching():
    result = spread.measure(printed(with_copies(unit_currents(), 0.8, 1.1, 1.0)), KNOWN)
    lines = dict(line.split(" = ") for line in spread.report(result, KNOWN))
    assert float(lines["branch_ratio"]) == pytest.approx(0.8, abs=1e-4)
    assert float(lines["step_ratio"]) == pytest.approx(1.1, abs=1e-4)
    assert float(lines["spread_ratio"]) == pytest.approx(0.8, abs=1e-4)
    assert float(lines["matching_sink_mv"]) == pytest.approx(0.5, rel=0.02)
    assert float(lines["avt_unit_mv_um"]) == pytest.approx(2.0 * math.sqrt(10), rel=1e-3)
