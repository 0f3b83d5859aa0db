import dataclasses
import importlib.util
import math
import sys

import numpy
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import decision  # noqa: E402
import tismira  # noqa: E402

spec = importlib.util.spec_from_file_location("decision_known", CASES / "decision_known.py")
known = importlib.util.module_from_spec(spec)
spec.loader.exec_module(known)

KNOWN_SIGMA = known.SWING * math.sqrt(64 / 63)  # 64 measured decisions, sample sigma
P = tismira.Parameters(
    main=17e-6, unit=0.2e-6, half=0.1e-6, sink=20.05e-6, trip=0.6,
    output_resistance=10e6, low_resistance=10e6, high_resistance=14e6,
    branch_resistance=10e6, sink_resistance=20e6,
    gm_id_main=15.0, gm_id_unit=12.0, gm_id_sink=11.1126, load_gain=0.4,
)


def measure(path):
    time, sense, below = decision.read_waveform(path)
    return decision.disturbance(decision.schedule(known.UNIT), time, sense, below, known.LEVEL)


def write(tmp_path, points):
    path = tmp_path / "decision.txt"
    path.write_text(known.text(points))
    return path


# KNOWN WAVEFORMS

def test_case_file_is_the_generator_output():
    assert (CASES / "decision_known.txt").read_text() == known.text(known.waveform())


def test_known_waveform():
    result = measure(CASES / "decision_known.txt")
    assert result.offset == pytest.approx(-2e-9, rel=1e-6)
    assert result.sigma == pytest.approx(KNOWN_SIGMA, rel=1e-6)
    assert result.sensitivity == pytest.approx(3e6, rel=1e-6)
    assert result.threshold == pytest.approx(2e-3, rel=1e-6)
    assert (result.count, result.misread, result.spread) == (64, 0, 0.0)


def test_branch_that_seems_larger_gives_a_positive_offset(tmp_path):
    result = measure(write(tmp_path, known.waveform(offset=2e-9)))
    assert result.offset == pytest.approx(2e-9, rel=1e-6)
    assert result.sigma == pytest.approx(KNOWN_SIGMA, rel=1e-6)


def test_twice_the_swing_gives_twice_the_sigma(tmp_path):
    result = measure(write(tmp_path, known.waveform(swing=2e-9)))
    assert result.sigma == pytest.approx(2 * KNOWN_SIGMA, rel=1e-6)
    assert result.offset == pytest.approx(-2e-9, rel=1e-6)


def test_flip_is_bracketed_within_half_an_offset_step(tmp_path):
    # with no offset the nearest nets are -0.125 and +0.375 nA, so the flip reads 0.125 nA high
    result = measure(write(tmp_path, known.waveform(swing=3e-9, offset=0.0)))
    step = decision.NEAR_SPAN / decision.GROUPS
    assert abs(result.offset) <= step / 2 + 1e-15
    assert result.sigma == pytest.approx(3 * KNOWN_SIGMA, rel=1e-6)


def test_flip_threshold_counts_in_the_offset(tmp_path):
    # the same moves read against a flip 3 mV higher: the branch needs 1 nA more to seem above
    points = known.waveform(threshold=5e-3)
    result = measure(write(tmp_path, points))
    assert result.threshold == pytest.approx(5e-3, rel=1e-6)
    assert result.offset == pytest.approx(-2e-9, rel=1e-6)


def test_flip_with_a_spread_is_fitted():
    generator = numpy.random.default_rng(1)
    moves = numpy.linspace(-10e-3, 10e-3, 801)
    above = moves > 1e-3 + 2e-3 * generator.standard_normal(moves.size)
    centre, spread, misread = decision.flip(moves, above)
    assert centre == pytest.approx(1e-3, abs=0.3e-3)
    assert spread == pytest.approx(2e-3, rel=0.15)
    assert misread > 0
    order = numpy.arange(moves.size)[::-1]
    assert decision.flip(moves[order], above[order]) == (centre, spread, misread)


def test_flip_without_misreads_is_the_midpoint_in_either_order():
    moves = numpy.array([-3e-3, -1e-3, 2e-3, 5e-3])
    above = moves > 0
    assert decision.flip(moves, above) == (pytest.approx(0.5e-3), 0.0, 0)
    assert decision.flip(moves[::-1], above[::-1]) == (pytest.approx(0.5e-3), 0.0, 0)


def test_decisions_all_one_way_fail():
    with pytest.raises(decision.DecisionError, match="one way"):
        decision.flip(numpy.array([1e-3, 2e-3]), numpy.array([True, True]))


# GARBLED AND MISSING INPUTS

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(decision.DecisionError):
        decision.read_waveform(tmp_path / "decision.txt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "decision.txt"
    lines = (CASES / "decision_known.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e-01", "e-0l")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decision.DecisionError):
        decision.read_waveform(path)


def test_swapped_columns_fail(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text((CASES / "decision_known.txt").read_text().replace("v(sense) v(below)", "v(below) v(sense)"))
    with pytest.raises(decision.DecisionError, match="columns"):
        decision.read_waveform(path)


def test_not_a_number_fails(tmp_path):
    path = tmp_path / "decision.txt"
    lines = (CASES / "decision_known.txt").read_text().splitlines()
    lines[10] = " 1.0e-06 nan 1.8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(decision.DecisionError):
        decision.read_waveform(path)


def test_short_waveform_fails(tmp_path):
    lines = (CASES / "decision_known.txt").read_text().splitlines()
    path = tmp_path / "decision.txt"
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    time, sense, below = decision.read_waveform(path)
    with pytest.raises(decision.DecisionError, match="ends at"):
        decision.disturbance(decision.schedule(known.UNIT), time, sense, below, known.LEVEL)


def test_sense_moving_against_the_offset_fails(tmp_path):
    points = [(time, 2 * known.TRIP - sense, below) for time, sense, below in known.waveform()]
    with pytest.raises(decision.DecisionError, match="against"):
        measure(write(tmp_path, points))


def test_aggressor_line_missing_fails(tmp_path, monkeypatch):
    text = (ROOT / "benches" / "calibrate.sp").read_text()
    bench = tmp_path / "calibrate.sp"
    bench.write_text("\n".join(line for line in text.splitlines() if not line.startswith("vdip")))
    monkeypatch.setattr(decision, "CALIBRATE", bench)
    with pytest.raises(decision.DecisionError, match="vdip"):
        decision.aggressor()


def test_aggressor_is_the_calibrate_bench_own():
    lines = decision.aggressor().splitlines()
    assert lines[0] == ".param aggressor=1"
    assert lines[1].startswith("vnoise supply_noise supply_ramp trrandom(")
    assert len(lines) == len(decision.AGGRESSOR)


def test_kit_library_missing_fails(tmp_path):
    with pytest.raises(decision.DecisionError, match="kit library"):
        decision.kit_cells(tmp_path)


def test_sink_reading_known_and_bad():
    assert decision.check_sink("x\ndecision_sink = 1.99837E-05\n", 20e-6) == pytest.approx(19.9837e-6)
    for output in ("", "decision_sink = 2e-05\ndecision_sink = 2e-05\n", "decision_sink = 2e-O5\n",
                   "decision_sink = -1.99837E-05\n", "decision_sink = 1.99837E-05\n".replace("E-05", "E-06")):
        with pytest.raises(decision.DecisionError, match="decision_sink"):
            decision.check_sink(output, 20e-6)


@pytest.mark.parametrize("level", [None, 0.0, float("nan")])
def test_run_without_its_environment_fails(tmp_path, monkeypatch, level):
    if level is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
        level = 1.8

    def simulate(name, text, folder):
        raise AssertionError("no simulation without the environment")

    with pytest.raises(decision.DecisionError):
        decision.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.2e-6,
                     tismira.RANGE_20U, level, simulate)


@pytest.mark.parametrize("span, level", [(tismira.RANGE_20U, "range_5u=0"), (tismira.RANGE_5U, "range_5u=1")])
def test_run_sets_the_range_of_its_span(tmp_path, span, level):
    decks = []

    def simulate(name, text, folder):
        decks.append(text)
        return f"decision_sink = {span.target:g}\n"

    with pytest.raises(decision.DecisionError, match="waveform"):
        decision.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.2e-6, span, 1.8, simulate)
    assert f".param {level}" in decks[0]


def test_run_without_a_waveform_fails(tmp_path):
    (tmp_path / "decision.txt").write_text((CASES / "decision_known.txt").read_text())

    def simulate(name, text, folder):
        assert "trrandom" in text and "tismira_comparator" in text
        return "decision_sink = 2.0e-05\n"

    with pytest.raises(decision.DecisionError, match="waveform"):
        decision.run(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 0.2e-6,
                     tismira.RANGE_20U, 1.8, simulate)


def test_bad_unit_fails():
    with pytest.raises(decision.DecisionError):
        decision.schedule(float("nan"))
    with pytest.raises(decision.DecisionError):
        decision.schedule(-0.2e-6)


# SCHEDULE

def test_schedule_follows_the_sequencer():
    evaluations = decision.schedule(0.2e-6)
    assert len(evaluations) == 3 * decision.GROUPS
    first = evaluations[0]
    # the first evaluate slot opens on the edge after the settling cycles and a trial slot
    assert first.opens == pytest.approx(decision.FIRST_EDGE + (decision.SETTLE_CYCLES + 1) * decision.PERIOD)
    assert first.sample - first.opens == pytest.approx(decision.PERIOD + decision.SAMPLE_DELAY)
    assert evaluations[1].opens - first.opens == pytest.approx(2 * decision.PERIOD)
    near = numpy.array([evaluation.offset for evaluation in evaluations if evaluation.near])
    assert near.mean() == pytest.approx(0.0, abs=1e-18)
    assert numpy.allclose(numpy.sort(near), numpy.linspace(-7.875e-9, 7.875e-9, 64), rtol=0, atol=1e-18)
    far = [evaluation.offset for evaluation in evaluations if not evaluation.near]
    assert sorted(set(far)) == [-0.2e-6, 0.2e-6]


def test_az_opens_and_offset_steps_after_the_edges():
    evaluations = decision.schedule(0.2e-6, groups=1)
    az, offset = decision.control_waveforms(evaluations)
    first = evaluations[0]
    assert (first.opens + decision.LOGIC_DELAY, 1) in az
    assert (first.opens + decision.LOGIC_DELAY + decision.EDGE, 0) in az
    assert (first.opens - decision.PERIOD + decision.LOGIC_DELAY + decision.EDGE, 0.2e-6) in offset


# MODEL

def test_draws_have_the_measured_mean_and_sigma():
    push = decision.draws(-2e-9, 3e-9)
    assert push.shape == (tismira.DRAWS, tismira.BRANCHES, tismira.BITS)
    assert push.mean() == pytest.approx(-2e-9, abs=0.05e-9)
    assert push.std() == pytest.approx(3e-9, rel=0.02)
    assert numpy.array_equal(push, decision.draws(-2e-9, 3e-9))


@pytest.mark.parametrize("offset, sigma", [(float("nan"), 1e-9), (0.0, -1e-9), (0.0, float("inf"))])
def test_bad_draws_fail(offset, sigma):
    with pytest.raises(decision.DecisionError):
        decision.draws(offset, sigma)


@pytest.mark.parametrize("distance", [0.5e-9, 2e-9, 4e-9])
def test_branch_near_a_boundary_lands_one_code_higher_as_often_as_the_figures_imply(distance):
    expected = decision.off_by_one(-1.6e-9, 2.7e-9, distance)
    assert decision.boundary_share(P, -1.6e-9, 2.7e-9, distance) == pytest.approx(expected, abs=0.015)


def test_off_by_one_known_answers():
    assert decision.off_by_one(0.0, 1e-9, 0.0) == pytest.approx(0.5)
    assert decision.off_by_one(-1e-9, 1e-9, 2e-9) == pytest.approx(0.158655, rel=1e-4)
    assert decision.off_by_one(1e-9, 1e-9, 0.0) == pytest.approx(0.158655, rel=1e-4)
    assert decision.off_by_one(0.0, 0.0, 1e-9) == 0.0


def test_disturbance_moves_the_yield_draws():
    m = tismira.draw(2000)
    plain = tismira.predict(P, m)
    decided = tismira.predict(P, m, disturbance=decision.draws(-2e-9, 3e-9, 2000))
    moved = decision.moved_pct(plain, decided)
    assert 0 < moved < 10
    # a negative offset keeps bits that the currents alone clear, so codes only rise on balance
    assert (decided.codes - plain.codes).sum() > 0
    assert decision.moved_pct(plain, plain) == 0


def test_moved_share_refuses_unequal_shapes():
    plain = tismira.predict(P, tismira.draw(20))
    with pytest.raises(decision.DecisionError):
        decision.moved_pct(plain, dataclasses.replace(plain, codes=plain.codes[:10]))
