import pytest


def test_known_answer(ngspice, case):
    run = ngspice(case("calibrate_known.sp"))
    assert not run.errors
    assert run.figures["cycles"] == 51
    assert run.figures["error_pct"] == pytest.approx(2.0, abs=0.01)
    assert run.figures["idd_ua"] == pytest.approx(44.9, abs=0.05)
    assert run.figures["code_min"] == 9
    assert run.figures["code_max"] == 29


def test_worst_low_branch_first(ngspice, case):
    text = case("calibrate_known.sp").replace("53u 20.1u", "53u 19.5u")
    run = ngspice(text)
    assert run.figures["error_pct"] == pytest.approx(2.5, abs=0.01)


def test_worst_high_branch_last(ngspice, case):
    text = case("calibrate_known.sp").replace("53u 19.9u", "53u 20.7u")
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
    assert run.errors or "error_pct" not in run.figures
