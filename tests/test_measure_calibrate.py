import pytest

SUPPLY = "iidd 0 supply pwl(0 500u 2.1u 500u 2.11u 130u 52.5125u 130u 52.5135u 120u)"
SENSE = "vsense xdut.xcore.sense 0 pwl(0 0.5 1u -0.12 2u 0.6 20u 1.05 21u 0.6 30u -0.03 31u 0.65)"


def test_known_answer(ngspice, case):
    run = ngspice(case("calibrate_known.sp"))
    assert not run.errors
    assert run.figures["cycles"] == 51
    assert run.figures["error_pct"] == pytest.approx(2.0, abs=0.01)
    assert run.figures["idd_ua"] == pytest.approx(84.95, abs=0.05)
    assert run.figures["code_min"] == 9
    assert run.figures["code_max"] == 29
    assert run.figures["sense_min_v"] == pytest.approx(-0.12, abs=0.001)


def test_worst_low_branch_first(ngspice, case):
    text = case("calibrate_known.sp").replace("52.5135u 20.1u", "52.5135u 19.5u")
    run = ngspice(text)
    assert run.figures["error_pct"] == pytest.approx(2.5, abs=0.01)


def test_worst_high_branch_last(ngspice, case):
    text = case("calibrate_known.sp").replace("52.5135u 19.9u", "52.5135u 20.7u")
    run = ngspice(text)
    assert run.figures["error_pct"] == pytest.approx(3.5, abs=0.01)


def test_late_done_counts_cycles(ngspice, case):
    text = case("calibrate_known.sp").replace("52.51u 0 52.515u 1.8", "45.51u 0 45.515u 1.8")
    run = ngspice(text)
    assert run.figures["cycles"] == 44


def test_done_missing_gives_no_figures(ngspice, case):
    text = case("calibrate_known.sp").replace("pwl(0 0 52.51u 0 52.515u 1.8)", "0")
    run = ngspice(text)
    for name in ("cycles", "error_pct", "idd_ua", "code_min", "code_max"):
        assert name not in run.figures


def test_missing_output_current_fails(ngspice, case):
    text = case("calibrate_known.sp").replace("vout3 out3 0 0\n", "rout3 out3 0 1k\n")
    run = ngspice(text)
    assert run.errors or ("error_pct" not in run.figures and "idd_ua" not in run.figures)


def test_missing_code_gives_no_codes(ngspice, case):
    text = case("calibrate_known.sp").replace("vc21 code2_1 0 0\n", "")
    run = ngspice(text)
    assert "code_min" not in run.figures
    assert "code_max" not in run.figures


def test_output_delivered_during_calibration_is_taken_out(ngspice, case):
    # 10 uA for 20 us of the 50.31 us calibration: (130 - 10 * 20 / 50.31 + 39.9) / 2
    text = case("calibrate_known.sp").replace(
        "ibranch0 0 out0 pwl(0 0 52.5125u 0 52.5135u 20.1u)",
        "ibranch0 0 out0 pwl(0 0 12.2u 0 12.201u 10u 32.2u 10u 32.201u 0 52.5125u 0 52.5135u 20.1u)")
    run = ngspice(text)
    assert run.figures["idd_ua"] == pytest.approx(82.963, abs=0.05)


def test_steady_state_weighs_half(ngspice, case):
    text = case("calibrate_known.sp").replace(SUPPLY, SUPPLY.replace("52.5135u 120u", "52.5135u 140u"))
    run = ngspice(text)
    assert run.figures["idd_ua"] == pytest.approx(94.95, abs=0.05)


def test_calibration_weighs_half(ngspice, case):
    text = case("calibrate_known.sp").replace(SUPPLY, SUPPLY.replace("2.11u 130u 52.5125u 130u", "2.11u 150u 52.5125u 150u"))
    run = ngspice(text)
    assert run.figures["idd_ua"] == pytest.approx(94.95, abs=0.05)


def test_deeper_sense_dip_last(ngspice, case):
    text = case("calibrate_known.sp").replace(SENSE, SENSE.replace("1u -0.12", "1u -0.03").replace("30u -0.03", "30u -0.12"))
    run = ngspice(text)
    assert run.figures["sense_min_v"] == pytest.approx(-0.12, abs=0.001)


def test_sense_above_vss_stays_positive(ngspice, case):
    text = case("calibrate_known.sp").replace(SENSE, SENSE.replace("1u -0.12", "1u 0.2").replace("30u -0.03", "30u 0.08"))
    run = ngspice(text)
    assert run.figures["sense_min_v"] == pytest.approx(0.08, abs=0.001)


def test_missing_sense_gives_no_figure(ngspice, case):
    text = case("calibrate_known.sp").replace(SENSE + "\n", "")
    run = ngspice(text)
    assert "sense_min_v" not in run.figures
