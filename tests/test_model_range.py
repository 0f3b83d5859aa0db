import dataclasses
import sys

import numpy
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import tismira  # noqa: E402
from test_model import KNOWN  # noqa: E402  at code 15 it delivers 20.1 uA, 0.5% above 20 uA

QUARTER = dataclasses.replace(KNOWN, main=4.25e-6, unit=0.05e-6, half=0.025e-6, sink=5.0125e-6)
CURRENT_VALUES = bench.BRANCH_VALUES + ("sink", "sink_mid", "sink_up")


def known_values():
    return bench.read_values((CASES / "model_blocks_known.log").read_text(), bench.BLOCK_VALUES)


# RANGE SELECT

@pytest.mark.parametrize("text, expected", [("0", 0), ("0.0", 0), ("1", 1), ("1.0", 1)])
def test_range_select(text, expected):
    assert bench.range_select(text) == expected


@pytest.mark.parametrize("text", ["0.5", "2", "-1", "high", "", "nan"])
def test_range_select_refuses_other_values(text):
    with pytest.raises(bench.BenchError, match="range_5u"):
        bench.range_select(text)


def test_environment_reads_the_range(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_RANGE_5U", raising=False)
    assert bench.environment()["range_5u"] == 0
    monkeypatch.setenv("SIGNOFF_RANGE_5U", "1.0")
    assert bench.environment()["range_5u"] == 1
    monkeypatch.setenv("SIGNOFF_RANGE_5U", "0.0")
    assert bench.environment()["range_5u"] == 0
    monkeypatch.setenv("SIGNOFF_RANGE_5U", "on")
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_deck_sets_the_range_after_the_body():
    text = bench.deck("title", "header.spice", "cells.spice", ".param range_5u=0\nvrange range 0 0", 1)
    lines = text.splitlines()
    assert lines[-2:] == [".param range_5u=1", ".end"]
    assert lines.index(".param range_5u=0") < lines.index(".param range_5u=1")


def test_parameters_checked_against_the_range():
    values = known_values()
    with pytest.raises(bench.BenchError, match="main"):
        bench.parameters(values, tismira.RANGE_5U)
    quarter = {name: value / 4 if name.rstrip("0123") in CURRENT_VALUES else value
               for name, value in values.items()}
    p = bench.parameters(quarter, tismira.RANGE_5U)
    assert p.main == pytest.approx(4.25e-6, rel=1e-9)
    assert p.sink == pytest.approx(5.0125e-6, rel=1e-9)
    with pytest.raises(bench.BenchError, match="main"):
        bench.parameters(quarter, tismira.RANGE_20U)


# SEARCH RESULTS

def search_log():
    return (CASES / "model_search_known.log").read_text()


def test_search_results_known_answer():
    codes, currents = bench.search_results(search_log())
    assert codes == [14, 15, 13, 16]
    assert currents == pytest.approx([19.89934e-6, 20.0871e-6, 19.7125e-6, 20.275e-6], rel=1e-12)


def test_search_results_missing_output_fails():
    text = search_log().replace("output2 = ", "output_2 = ")
    with pytest.raises(bench.BenchError, match="output2"):
        bench.search_results(text)


def test_search_results_garbled_output_fails():
    text = search_log().replace("output1 = 2.0087100000e-05", "output1 = 2.00871e-05e")
    with pytest.raises(bench.BenchError, match="output1"):
        bench.search_results(text)


def test_search_results_fractional_code_fails():
    text = search_log().replace("code1 = 15", "code1 = 15.5")
    with pytest.raises(bench.BenchError, match="whole"):
        bench.search_results(text)


def test_search_deck_measures_after_the_search():
    body = bench.search_body()
    assert body.index('echo "code3 = $&code_value"') < body.index("print output$branch")
    assert "alter vdeliver = $&high" in body.split("DELIVERING AT THE CODES FOUND")[1]


# DELIVERY MEASUREMENT

def test_delivery_known_answer(ngspice, case):
    run = ngspice(case("delivery_known.sp"))
    codes = "code0 = 15\ncode1 = 15\ncode2 = 15\ncode3 = 15\n"
    _, currents = bench.search_results(codes + run.output)
    assert currents == pytest.approx([20.1e-6, 19.9e-6, 5.0e-6, 40e-6], rel=1e-9)


def test_delivery_after_a_failed_search_prints_nothing(ngspice, case):
    text = case("delivery_known.sp").replace("let codes = vector(4) * 0 + 15",
                                             "let codes = vector(4) * 0 + 15\nlet codes[2] = -100")
    run = ngspice(text)
    assert "output0" not in run.output
    with pytest.raises(bench.BenchError, match="output0"):
        bench.read_values(run.output, ("output0",))


# ERROR AGREEMENT

def test_error_agreement_known_answer():
    transistor, model, worst = bench.error_agreement(KNOWN, tismira.RANGE_20U, [15] * 4, [20.1e-6] * 4)
    assert transistor == pytest.approx([0.5] * 4, abs=1e-9)
    assert model == pytest.approx([0.5] * 4, abs=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)


def test_error_agreement_each_branch_at_its_own_code():
    codes, currents = [14, 15, 13, 16], [19.9e-6, 20.13e-6, 19.7e-6, 20.3e-6]
    transistor, model, worst = bench.error_agreement(KNOWN, tismira.RANGE_20U, codes, currents)
    assert model == pytest.approx([-0.5, 0.5, -1.5, 1.5], abs=1e-9)
    assert transistor == pytest.approx([-0.5, 0.65, -1.5, 1.5], abs=1e-9)
    assert worst == pytest.approx(0.15, abs=1e-9)
    assert bench.error_agreement(KNOWN, tismira.RANGE_20U, codes[::-1], currents[::-1])[2] == pytest.approx(0.15, abs=1e-9)


def test_error_agreement_takes_the_worst_sign_either_way():
    low = bench.error_agreement(KNOWN, tismira.RANGE_20U, [15] * 4, [20.1e-6, 20.1e-6, 20.07e-6, 20.09e-6])
    assert low[0][2] == pytest.approx(0.35, abs=1e-9)
    assert low[2] == pytest.approx(0.15, abs=1e-9)
    high = bench.error_agreement(KNOWN, tismira.RANGE_20U, [15] * 4, [20.11e-6, 20.13e-6, 20.1e-6, 20.1e-6])
    assert high[2] == pytest.approx(0.15, abs=1e-9)


def test_error_agreement_half_the_current_is_far_off():
    transistor, _, worst = bench.error_agreement(KNOWN, tismira.RANGE_20U, [15] * 4, [10.05e-6] * 4)
    assert transistor == pytest.approx([-49.75] * 4, abs=1e-9)
    assert worst == pytest.approx(50.25, abs=1e-9)


def test_error_agreement_moves_the_model_from_the_trip_point():
    # 50 mV above 0.6 V over 10 Mohm is 5 nA more at the pin, 0.025 points
    p = dataclasses.replace(KNOWN, trip=0.65)
    _, model, worst = bench.error_agreement(p, tismira.RANGE_20U, [15] * 4, [20.1e-6] * 4)
    assert model == pytest.approx([0.525] * 4, abs=1e-9)
    assert worst == pytest.approx(0.025, abs=1e-9)


def test_error_agreement_in_the_5ua_range():
    transistor, model, worst = bench.error_agreement(QUARTER, tismira.RANGE_5U, [15] * 4,
                                                     [5.025e-6, 5.0325e-6, 5.025e-6, 5.025e-6])
    assert model == pytest.approx([0.5] * 4, abs=1e-9)
    assert transistor == pytest.approx([0.5, 0.65, 0.5, 0.5], abs=1e-9)
    assert worst == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("currents", [[20.1e-6] * 3, [20.1e-6, 20.1e-6, float("nan"), 20.1e-6],
                                      [-20.1e-6] * 4, [20.1e-6, 20.1e-6, 0.0, 20.1e-6]])
def test_error_agreement_refuses_bad_currents(currents):
    with pytest.raises(bench.BenchError):
        bench.error_agreement(KNOWN, tismira.RANGE_20U, [15] * 4, currents)


def test_error_agreement_matches_the_model_prediction():
    # at the model's own codes the model's error is its prediction's
    prediction = tismira.predict(KNOWN, tismira.nominal())
    codes = [int(code) for code in prediction.codes[0]]
    _, model, _ = bench.error_agreement(KNOWN, tismira.RANGE_20U, codes, [20e-6] * 4)
    assert model == pytest.approx(prediction.error_pct[0], abs=1e-12)
    assert numpy.all(prediction.codes == 15)
