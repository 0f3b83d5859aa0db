import math

import pytest

SETTLE = math.log(1000)


def test_known_answer(ngspice, case):
    run = ngspice(case("startup_known.sp"))
    assert not run.errors
    assert run.figures["settle_us"] == pytest.approx(1.0 * SETTLE, abs=0.01)
    assert run.figures["pin_max_v"] == pytest.approx(1.25, abs=0.005)
    assert run.figures["pin_headroom_v"] == pytest.approx(0.55, abs=0.005)
    assert run.figures["pin_above_vdd_v"] == pytest.approx(0.60, abs=0.005)


def test_slowest_branch_first(ngspice, case):
    text = case("startup_known.sp").replace("(0.3u * v(scale))", "(1.5u * v(scale))")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(1.5 * 1.25 * SETTLE, abs=0.02)


def test_slowest_branch_last(ngspice, case):
    text = case("startup_known.sp").replace("(0.2u * v(scale))", "(1.2u * v(scale))")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(1.2 * 1.25 * SETTLE, abs=0.02)


def test_slowest_case_first(ngspice, case):
    text = case("startup_known.sp").replace("1.25 : 1)", "1.25 : 1.5)")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(0.8 * 1.5 * SETTLE, abs=0.02)


def test_slowest_case_last(ngspice, case):
    text = case("startup_known.sp").replace("? 0.9 :", "? 1.6 :")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(0.8 * 1.6 * SETTLE, abs=0.02)


def test_slowest_case_fourth(ngspice, case):
    # Timed from en rising at 2.59 ms, not from the change of range at 2.582 ms or en falling.
    text = case("startup_known.sp").replace("? 0.7 :", "? 1.7 :")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(0.8 * 1.7 * SETTLE, abs=0.02)


def test_fourth_case_late_exit_counts(ngspice, case):
    # A bump of 0.3% on output 3 centred 20 us after en rises in the fourth case.
    bump = " + (time >= 2.59m) * 0.0597u * exp(-((time - 2.61m) / 1u) ^ 2)"
    text = case("startup_known.sp").replace("(0.2u * v(scale))))", "(0.2u * v(scale))))" + bump)
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(20 + math.sqrt(math.log(3)), abs=0.02)


def test_last_exit_from_band_counts(ngspice, case):
    # A bump of 0.3% (0.0591 uA on 19.7 uA) centred 8 us after each start leaves the 0.1% band until 8 + sqrt(ln 3) us.
    bump = " + 0.0591u * exp(-((time - v(start) - 8u) / 1u) ^ 2)"
    text = case("startup_known.sp").replace("(0.5u * v(scale))))", "(0.5u * v(scale))))" + bump)
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(8 + math.sqrt(math.log(3)), abs=0.02)


# PIN DURING THE LAST RAMP
# A narrow bump on the 0.6 V pin at 2.0 ms, where the last ramp has taken vdd to 0.9 V.

def last_ramp_bump(height):
    return f"1.25 * time / 1.1m : 0.6 + {height} * exp(-((time - 2.0m) / 5u) ^ 2)"


def test_pin_over_allowance_during_ramp(ngspice, case):
    text = case("startup_known.sp").replace("1.25 * time / 1.1m : 0.6", last_ramp_bump(1.45))
    run = ngspice(text)
    assert run.figures["pin_max_v"] == pytest.approx(2.05, abs=0.005)
    assert run.figures["pin_headroom_v"] == pytest.approx(-0.25, abs=0.005)


def test_pin_above_ramping_supply(ngspice, case):
    # 1.6 V against 0.9 V at the bump's centre; vdd rises 9 mV over the bump's 5 us half width.
    text = case("startup_known.sp").replace("1.25 * time / 1.1m : 0.6", last_ramp_bump(1.0))
    run = ngspice(text)
    assert run.figures["pin_above_vdd_v"] == pytest.approx(0.70, abs=0.005)
    assert run.figures["pin_headroom_v"] == pytest.approx(0.20, abs=0.005)


def test_higher_pin_peak_first(ngspice, case):
    text = case("startup_known.sp").replace("1.25 * time / 1.1m : 0.6", last_ramp_bump(1.0))
    run = ngspice(text.replace("1.25 * time / 1.1m", "1.75 * time / 1.1m"))
    assert run.figures["pin_max_v"] == pytest.approx(1.75, abs=0.005)
    assert run.figures["pin_headroom_v"] == pytest.approx(0.05, abs=0.005)


def test_higher_pin_peak_last(ngspice, case):
    text = case("startup_known.sp").replace("1.25 * time / 1.1m : 0.6", last_ramp_bump(1.15))
    run = ngspice(text.replace("1.25 * time / 1.1m", "1.6 * time / 1.1m"))
    assert run.figures["pin_max_v"] == pytest.approx(1.75, abs=0.005)
    assert run.figures["pin_headroom_v"] == pytest.approx(0.05, abs=0.005)


def test_model_limit_holds_above_a_high_supply(ngspice, case):
    # At 1.98 V the 1.95 V limit of the MOS models is the lower one.
    run = ngspice(case("startup_known.sp").replace(" 1.8 ", " 1.98 ").replace(" 1.8)", " 1.98)"))
    assert run.figures["pin_headroom_v"] == pytest.approx(0.70, abs=0.005)


def test_missing_pin_gives_no_pin_figure(ngspice, case):
    run = ngspice(case("startup_known.sp").replace("biref iref 0", "biref elsewhere 0"))
    assert "pin_max_v" not in run.figures
    assert "pin_headroom_v" not in run.figures
    assert "pin_above_vdd_v" not in run.figures
    assert run.figures["settle_us"] == pytest.approx(1.0 * SETTLE, abs=0.01)


def test_missing_supply_gives_no_pin_figures(ngspice, case):
    run = ngspice(case("startup_known.sp").replace("vsupply vdd 0", "vsupply elsewhere 0"))
    assert "pin_above_vdd_v" not in run.figures
    assert "pin_headroom_v" not in run.figures


def test_missing_branch_gives_no_settling(ngspice, case):
    text = case("startup_known.sp").replace("vout2 out2 0 0.6", "rout2 out2 0 1")
    run = ngspice(text)
    assert "settle_us" not in run.figures
