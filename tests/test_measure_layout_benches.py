import pytest


# REFERENCE SINK RATIO

FIVE_MICROAMP = (("vrange range 0 0", "vrange range 0 1.8"), ("vpin 2.01", "vpin 0.5025"))


def five_microamp(text):
    for old, new in FIVE_MICROAMP:
        text = text.replace(old, new)
    return text


def test_ratio_known_answer(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp"))
    assert not run.errors
    assert run.figures["nominal_ratio"] == 2
    assert run.figures["ratio_error_pct"] == pytest.approx(0.5, abs=1e-4)


def test_ratio_below_two_is_negative(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("vpin 2.01", "vpin 1.99"))
    assert run.figures["ratio_error_pct"] == pytest.approx(-0.5, abs=1e-4)


def test_ratio_follows_the_pin_current(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("iref_source 10u", "iref_source 7u"))
    assert run.figures["ratio_error_pct"] == pytest.approx(0.5, abs=1e-4)


def test_ratio_5u_known_answer(ngspice, case):
    run = ngspice(five_microamp(case("refsink_ratio_known.sp")))
    assert not run.errors
    assert run.figures["nominal_ratio"] == 0.5
    assert run.figures["ratio_error_pct"] == pytest.approx(0.5, abs=1e-4)


def test_ratio_5u_below_half_is_negative(ngspice, case):
    run = ngspice(five_microamp(case("refsink_ratio_known.sp")).replace("vpin 0.5025", "vpin 0.4975"))
    assert run.figures["ratio_error_pct"] == pytest.approx(-0.5, abs=1e-4)


def test_ratio_range_comes_from_the_pin(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("vrange range 0 0", "vrange range 0 1.8"))
    assert run.figures["ratio_error_pct"] == pytest.approx(302.0, abs=1e-3)


def test_ratio_without_reference_fails(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("iref_source 10u", "iref_source 0"))
    assert "ratio_error_pct" not in run.figures


def test_ratio_5u_without_sink_fails(ngspice, case):
    run = ngspice(five_microamp(case("refsink_ratio_known.sp")).replace("vpin 0.5025", "vpin 0"))
    assert "ratio_error_pct" not in run.figures


def test_ratio_missing_sense_fails(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("vsense sense 0 0.65", "rsense sense 0 1"))
    assert run.errors
    assert "ratio_error_pct" not in run.figures


def test_ratio_range_between_levels_fails(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("vrange range 0 0", "vrange range 0 0.9"))
    assert "ratio_error_pct" not in run.figures


def test_ratio_missing_range_fails(ngspice, case):
    run = ngspice(case("refsink_ratio_known.sp").replace("vrange range 0 0", "rrange iref_source 0 1g"))
    assert "ratio_error_pct" not in run.figures


# ARRAY HEADROOM

def test_headroom_known_answer(ngspice, case):
    run = ngspice(case("array_headroom_known.sp"))
    assert not run.errors
    assert run.figures["headroom_v"] == pytest.approx(0.38, abs=0.002)


def test_headroom_worst_last(ngspice, case):
    text = case("array_headroom_known.sp").replace("v(out0) - 1.4", "v(out0) - 1.6").replace("v(out3) - 1.55", "v(out3) - 1.35")
    run = ngspice(text)
    assert run.figures["headroom_v"] == pytest.approx(0.43, abs=0.002)


def test_headroom_branch_that_never_falls_fails(ngspice, case):
    run = ngspice(case("array_headroom_known.sp").replace("v(out2) - 1.45", "v(out2) - 2.5"))
    assert "headroom_v" not in run.figures


def test_headroom_missing_output_fails(ngspice, case):
    run = ngspice(case("array_headroom_known.sp").replace("vout2 top out2 0", "rout2 top out2 1"))
    assert run.errors
    assert "headroom_v" not in run.figures
