import pytest


# COMPLIANCE AND TRIM SEARCH

def test_compliance_known_answer(ngspice, case):
    run = ngspice(case("compliance_known.sp"))
    assert not run.errors
    assert [run.figures[f"code{branch}"] for branch in range(4)] == [24, 15, 9, 28]
    assert run.figures["spread_pct"] == pytest.approx(12.25, abs=0.01)
    assert run.figures["compliance_pct"] == pytest.approx(2.0, abs=0.01)


def test_compliance_worst_first(ngspice, case):
    text = case("compliance_known.sp").replace("(1 + 0.01 * (v(out0)", "(1 + 0.03 * (v(out0)")
    run = ngspice(text)
    assert run.figures["compliance_pct"] == pytest.approx(3.0, abs=0.01)


def test_spread_worst_high(ngspice, case):
    text = case("compliance_known.sp").replace("v = 16.9u +", "v = 19.9u +")
    run = ngspice(text)
    assert run.figures["spread_pct"] == pytest.approx(16.0, abs=0.01)


def test_search_follows_comparator_sign(ngspice, case):
    text = case("compliance_known.sp").replace("v = 18.05u +", "v = 13.85u +")
    run = ngspice(text)
    assert run.figures["code2"] == 30


def test_compliance_missing_comparator_fails(ngspice, case):
    text = case("compliance_known.sp").replace("bcmp cmp 0", "bcmp other 0")
    run = ngspice(text)
    assert run.errors
    assert "code0" not in run.figures or run.figures["code0"] != 24


# SUPPLY REJECTION

def test_supply_known_answer(ngspice, case):
    run = ngspice(case("supply_known.sp"))
    assert not run.errors
    assert run.figures["psrr_ua_per_v"] == pytest.approx(0.628, abs=0.002)


def test_supply_worst_last(ngspice, case):
    text = case("supply_known.sp").replace("gcouple3 vdd out3 vdd 0 0.3u", "gcouple3 vdd out3 vdd 0 1.3u")
    run = ngspice(text)
    assert run.figures["psrr_ua_per_v"] == pytest.approx(1.3, abs=0.002)


def test_supply_missing_output_fails(ngspice, case):
    text = case("supply_known.sp").replace("vout2 out2 0 0.6", "rout2 out2 0 1")
    run = ngspice(text)
    assert run.errors
    assert "psrr_ua_per_v" not in run.figures


# NOISE

def test_noise_known_answer(ngspice, case):
    run = ngspice(case("noise_known.sp"))
    assert not run.errors
    assert run.figures["noise_na"] == pytest.approx(0.4071, rel=0.01)


def test_noise_worst_last(ngspice, case):
    text = case("noise_known.sp").replace("rnoise3 out3 0 4meg", "rnoise3 out3 0 250k")
    run = ngspice(text)
    assert run.figures["noise_na"] == pytest.approx(0.8142, rel=0.01)


def test_noise_missing_output_fails(ngspice, case):
    text = case("noise_known.sp").replace("hsense1 sense1 0 vout1 1", "")
    run = ngspice(text)
    assert run.errors
    assert "noise_na" not in run.figures
