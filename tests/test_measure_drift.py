import pytest


def test_known_answer(ngspice, case):
    run = ngspice(case("drift_known.sp"))
    assert not run.errors
    assert [run.figures[f"code{branch}"] for branch in range(4)] == [24, 15, 9, 28]
    assert run.figures["drift_pct"] == pytest.approx(8.0, abs=0.001)
    assert [run.figures[f"drift{branch}_pct"] for branch in range(4)] == pytest.approx([6, 3, 8, 7], abs=0.001)


def test_worst_at_cold_end(ngspice, case):
    text = case("drift_known.sp").replace("1 + 0.05 * (27 - temper)", "1 + 0.09 * (27 - temper)")
    run = ngspice(text)
    assert run.figures["drift_pct"] == pytest.approx(9.0, abs=0.001)


def test_worst_in_first_branch(ngspice, case):
    text = case("drift_known.sp").replace("1 - 0.06 * (27 - temper)", "1 - 0.11 * (27 - temper)")
    run = ngspice(text)
    assert run.figures["drift_pct"] == pytest.approx(11.0, abs=0.001)


def test_worst_in_last_branch(ngspice, case):
    text = case("drift_known.sp").replace("1 + 0.01 * (temper - 27)", "1 + 0.10 * (temper - 27)")
    run = ngspice(text)
    assert run.figures["drift_pct"] == pytest.approx(10.0, abs=0.001)


def test_hot_corner_runs_cold_only(ngspice, case):
    # Trimmed at 100 C, branch 2 goes from 0.92 to 1.05 at -20 C, a move of 14.13% of its trimmed value.
    text = case("drift_known.sp").replace("vsupply vdd 0 1.8", ".temp 100\nvsupply vdd 0 1.8")
    run = ngspice(text)
    assert run.figures["drift_pct"] == pytest.approx(100 * (1.05 / 0.92 - 1), abs=0.001)
    assert run.figures["drift0_pct"] == pytest.approx(100 * (1 - 0.94 / 1.04), abs=0.001)


def test_cold_corner_runs_hot_only(ngspice, case):
    text = case("drift_known.sp").replace("vsupply vdd 0 1.8", ".temp -20\nvsupply vdd 0 1.8")
    run = ngspice(text)
    assert run.figures["drift_pct"] == pytest.approx(100 * (1 - 0.92 / 1.05), abs=0.001)
    assert run.figures["drift3_pct"] == pytest.approx(100 * (1 - 1.01 / 1.07), abs=0.001)


def test_missing_output_fails(ngspice, case):
    text = case("drift_known.sp").replace("vout2 out2 0 0.6", "rout2 out2 0 1")
    run = ngspice(text)
    assert "drift_pct" not in run.figures


def test_missing_temperature_fails(ngspice, case):
    text = case("drift_known.sp").replace("btemperature temperature 0", "btemperature other 0")
    run = ngspice(text)
    assert "drift_pct" not in run.figures


def test_failed_search_fails(ngspice, case):
    text = case("drift_known.sp").replace("bcmp cmp 0", "bcmp other 0")
    run = ngspice(text)
    assert "drift_pct" not in run.figures
