import dataclasses
import math
import os
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import tismira  # noqa: E402

# A branch of 17 uA with units of 0.2 uA meets a sink of 20.05 uA between codes 15 and 16, so the
# search ends at 15 and the half leg lifts the output to 20.1 uA, 0.5% above 20 uA.
KNOWN = tismira.Parameters(
    main=17e-6, unit=0.2e-6, half=0.1e-6, sink=20.05e-6, trip=0.6,
    output_resistance=10e6, low_resistance=10e6, high_resistance=14e6,
    branch_resistance=10e6, sink_resistance=20e6,
    gm_id_main=15.0, gm_id_unit=12.0, gm_id_sink=11.1126, load_gain=0.4,
)


def known_values():
    return bench.read_values((CASES / "model_blocks_known.log").read_text(), bench.BLOCK_VALUES)


# MODEL

def test_known_codes_and_error():
    prediction = tismira.predict(KNOWN, tismira.nominal())
    assert prediction.codes.tolist() == [[15, 15, 15, 15]]
    assert prediction.error_pct == pytest.approx(numpy.full((1, 4), 0.5), abs=1e-9)


def test_unit_twice_as_large_moves_the_code():
    prediction = tismira.predict(dataclasses.replace(KNOWN, unit=0.4e-6), tismira.nominal())
    assert prediction.codes.tolist() == [[7, 7, 7, 7]]
    assert prediction.error_pct[0, 0] == pytest.approx(-0.5, abs=1e-9)


def test_trip_point_above_the_output_level_raises_the_output():
    prediction = tismira.predict(dataclasses.replace(KNOWN, trip=0.65), tismira.nominal())
    assert prediction.error_pct[0, 0] == pytest.approx(0.525, abs=1e-9)


def test_search_clears_a_bit_only_when_the_branch_is_above():
    main = numpy.array([[17e-6, 17e-6, 17e-6, 17e-6]])
    legs = numpy.broadcast_to(0.2e-6 * numpy.array([1, 2, 4, 8, 16]), (1, 4, 5))
    threshold = numpy.array([[17.7e-6, 19.95e-6, 22.61e-6, 16.9e-6]])
    assert tismira.search(main, legs, threshold).tolist() == [[3, 14, 28, 0]]


def test_search_takes_the_legs_as_they_are():
    main = numpy.array([[17e-6]])
    legs = 0.2e-6 * numpy.array([[[1, 2, 4, 12, 12]]])
    assert tismira.search(main, legs, numpy.array([[20.05e-6]])).tolist() == [[19]]


def test_sink_ratio_spread_follows_the_area():
    sink = tismira.sink_current(KNOWN, tismira.draw(10000, seed=3))
    area = tismira.SINK_UNIT_AREA
    expected = KNOWN.gm_id_sink * tismira.AVT_NFET * math.sqrt(1 / (10 * area) + 1 / (20 * area))
    assert numpy.std(sink / KNOWN.sink - 1) == pytest.approx(expected, rel=0.03)


def test_sink_ratio_spread_in_the_5ua_range_takes_the_joined_rows():
    # 20 reference units (R and J) against the 10 of K, where the 20 uA range has 10 against 20
    span = tismira.RANGE_5U
    p = dataclasses.replace(KNOWN, sink=5e-6)
    sink = tismira.sink_current(p, tismira.draw(10000, seed=3), span)
    unit = tismira.AVT_NFET / math.sqrt(tismira.SINK_UNIT_AREA)
    expected = p.gm_id_sink * unit * math.sqrt(1 / 20 + 1 / 10)
    assert numpy.std(sink / p.sink - 1) == pytest.approx(expected, rel=0.03)


def test_one_draw_is_one_die_in_both_ranges():
    m = tismira.nominal()
    m.join[0, :] = 0.01  # the joining row alone shifted, 10 mV
    low = tismira.sink_current(KNOWN, m, tismira.RANGE_20U)[0] / KNOWN.sink - 1
    high = tismira.sink_current(KNOWN, m, tismira.RANGE_5U)[0] / KNOWN.sink - 1
    # in the sink it lowers the current by half its share; in the reference diode it raises it
    assert low == pytest.approx(-KNOWN.gm_id_sink * 0.005, rel=1e-9)
    assert high == pytest.approx(KNOWN.gm_id_sink * 0.005, rel=1e-9)


def test_disturbance_moves_a_decision_near_a_boundary():
    main = numpy.array([[17e-6]])
    legs = 0.2e-6 * numpy.array([[[1, 2, 4, 8, 16]]])
    threshold = numpy.array([[20.01e-6]])  # 10 nA above code 15
    assert tismira.search(main, legs, threshold).tolist() == [[15]]
    # the last decision (bit 0, at code 15) sees 20 nA more, so the branch seems above
    push = numpy.zeros((1, 1, 5))
    push[..., 4] = 20e-9
    assert tismira.search(main, legs, threshold, push).tolist() == [[14]]
    push[..., 4] = -20e-9
    assert tismira.search(main, legs, threshold, push).tolist() == [[15]]


def test_step_spread_follows_the_unit_area():
    # 31 units in the step, each with a current sigma of gm/Id times Avt over root area
    unit_sigma = KNOWN.gm_id_unit * tismira.AVT_PFET / math.sqrt(tismira.UNIT_AREA)
    expected = 3 * math.sqrt(31) * unit_sigma
    assert tismira.step_3sigma_lsb(KNOWN, tismira.draw(10000, seed=5)) == pytest.approx(expected, rel=0.05)
    assert tismira.step_3sigma_lsb(KNOWN, tismira.nominal()) == 0


def test_draws_are_repeatable():
    first = tismira.predict(KNOWN, tismira.draw(200))
    second = tismira.predict(KNOWN, tismira.draw(200))
    assert numpy.array_equal(first.codes, second.codes)


# WORST AND YIELD

def test_code_error_in_both_orders():
    assert tismira.code_error([14, 14, 14, 14], [14, 16, 13, 14]) == 2
    assert tismira.code_error([14, 14, 14, 14][::-1], [14, 16, 13, 14][::-1]) == 2
    assert tismira.code_error([15, 14, 14, 14], [14, 14, 14, 18]) == 4
    assert tismira.code_error([14, 14, 14, 15], [18, 14, 14, 14]) == 4


def test_worst_error_in_both_orders():
    assert tismira.worst([0.5, -1.25, 0.75]) == 1.25
    assert tismira.worst([0.75, -1.25, 0.5][::-1]) == 1.25
    assert tismira.worst([-0.5, 1.5]) == 1.5


def test_yield_counts_codes_and_errors():
    codes = numpy.array([[15, 15, 15, 15], [0, 15, 15, 15], [15, 15, 15, 31], [15, 15, 15, 15]])
    errors = numpy.array([[0.1, -0.2, 0.3, 0.0], [0.1, 0.1, 0.1, 0.1], [0.1, 0.1, 0.1, 0.1], [0.1, 0.1, 0.1, -2.6]])
    assert tismira.yield_pct(tismira.Prediction(codes, errors)) == 25.0
    assert tismira.yield_pct(tismira.Prediction(codes[::-1], errors[::-1])) == 25.0


@pytest.mark.parametrize("codes", [[14, 14, 14], [14, 14, 14, 32], [14, 14, 14, 14.5], [14, 14, 14, -1]])
def test_code_error_refuses_bad_codes(codes):
    with pytest.raises(ValueError):
        tismira.code_error([14, 14, 14, 14], codes)


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        tismira.worst([])
    with pytest.raises(ValueError):
        tismira.worst([0.1, float("nan")])


# BLOCK RUNS

def test_block_parameters_known_answer():
    p = bench.parameters(known_values())
    assert p.main == pytest.approx(17e-6, rel=1e-9)
    assert p.unit == pytest.approx(0.2e-6, rel=1e-9)
    assert p.half == pytest.approx(0.1e-6, rel=1e-6)
    assert p.sink == pytest.approx(20.05e-6, rel=1e-9)
    assert p.output_resistance == pytest.approx(10e6, rel=1e-6)
    assert p.low_resistance == pytest.approx(10e6, rel=1e-6)
    assert p.high_resistance == pytest.approx(14e6, rel=1e-6)
    assert p.branch_resistance == pytest.approx(10e6, rel=1e-6)
    assert p.sink_resistance == pytest.approx(20e6, rel=1e-6)
    assert p.gm_id_main == pytest.approx(15.0, rel=1e-6)
    assert p.gm_id_unit == pytest.approx(12.0, rel=1e-6)
    assert p.gm_id_sink == pytest.approx(11.1126, rel=1e-4)
    assert p.load_gain == pytest.approx(0.4, rel=1e-6)
    assert tismira.predict(p, tismira.nominal()).codes.tolist() == [[15, 15, 15, 15]]


def test_block_value_missing_fails():
    text = (CASES / "model_blocks_known.log").read_text().replace("sink_up = ", "sink_upper = ")
    with pytest.raises(bench.BenchError, match="sink_up"):
        bench.read_values(text, bench.BLOCK_VALUES)


def test_block_value_garbled_fails():
    text = (CASES / "model_blocks_known.log").read_text().replace("trip = 6.0000000000e-01", "trip = 6.0e-01x")
    with pytest.raises(bench.BenchError, match="trip"):
        bench.read_values(text, bench.BLOCK_VALUES)


def test_block_value_printed_twice_fails():
    text = (CASES / "model_blocks_known.log").read_text() + "main2 = 1.7e-05\n"
    with pytest.raises(bench.BenchError, match="main2"):
        bench.read_values(text, bench.BLOCK_VALUES)


def test_block_value_out_of_range_fails():
    values = known_values()
    for branch in range(4):
        values[f"full{branch}"] = values[f"main{branch}"] - 1e-7
    with pytest.raises(bench.BenchError, match="unit"):
        bench.parameters(values)


def test_flat_output_resistance_fails():
    values = known_values()
    for branch in range(4):
        values[f"over{branch}"] = values[f"under{branch}"]
    with pytest.raises(bench.BenchError):
        bench.parameters(values)


# DECKS AND RUNS

def test_search_deck_leaves_leaf_cells_out():
    body = bench.search_body()
    assert ".include cells/" not in body
    assert f".include {ROOT / 'cells' / 'tismira_analog.spice'}" in body
    assert 'echo "code3 = $&code_value"' in body


def test_ngspice_error_fails(tmp_path):
    text = "broken deck\nv1 a 0 1\nr1 a 0 1k\nx1 a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.simulate("broken", text, tmp_path)


def test_ngspice_output_is_read(tmp_path):
    text = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    output = bench.simulate("divider", text, tmp_path)
    assert bench.read_values(output, ("half",))["half"] == pytest.approx(0.75, rel=1e-9)


def test_bench_without_signoff_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error" not in result.stdout

