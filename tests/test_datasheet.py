import subprocess
import sys

import numpy
import pytest

from conftest import CASES, INCLUDE, ROOT, Run

sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

SUPPLY = "iidd 0 supply pwl(0 500u 2.1u 500u 2.11u 130u 54.5115u 130u 54.5125u 120u)"
TEMPERATURE = ["temp-sweep"] + [f"i(vout{branch})" for branch in range(4)]


def run_in(folder, text):
    """Run a deck in its own folder, so that the files it writes stay there."""
    text = INCLUDE.sub(lambda match: (ROOT / match[1]).read_text(), text)
    (folder / "case.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return Run(result.stdout + result.stderr)


def garbled(folder, name, garble):
    """A copy of a case with its first match of one string replaced."""
    path = folder / name
    path.write_text((CASES / name).read_text().replace(*garble, 1))
    return path


def phases(settle, search):
    """The known calibrate case with its own supply current in the settle and search phases, in uA."""
    text = (CASES / "calibrate_known.sp").read_text()
    steps = f"2.11u {settle}u 7.5025u {settle}u 7.5026u {search}u 54.5115u {search}u 54.5125u 120u"
    return text.replace(SUPPLY, f"iidd 0 supply pwl(0 500u 2.1u 500u {steps})")


# SUPPLY CURRENT BY PHASE

def test_phase_currents_known_answer(ngspice):
    run = ngspice(phases(150, 130))
    assert not run.errors
    assert run.figures["idd_settle_ua"] == pytest.approx(150, abs=0.05)
    assert run.figures["idd_search_ua"] == pytest.approx(130, abs=0.05)
    assert run.figures["idd_done_ua"] == pytest.approx(120 - 80.1, abs=0.05)


def test_phase_currents_settle_below_search(ngspice):
    run = ngspice(phases(110, 130))
    assert run.figures["idd_settle_ua"] == pytest.approx(110, abs=0.05)
    assert run.figures["idd_search_ua"] == pytest.approx(130, abs=0.05)


def test_phase_currents_need_the_reset_edge(ngspice):
    run = ngspice(phases(150, 130).replace("vrst rst_n 0 pwl(0 0 2.2u 0 2.205u 1.8)", "vrst rst_n 0 0"))
    for name in ("idd_settle_ua", "idd_search_ua", "idd_done_ua"):
        assert name not in run.figures


# TEMPERATURE SWEEP

def temperature_case(replace=("", "")):
    text = (CASES / "drift_known.sp").read_text().replace("benches/measure/drift.spice", "benches/measure/temperature.spice")
    return text.replace(*replace)


def test_temperature_sweep_known_answer(tmp_path):
    run = run_in(tmp_path, temperature_case())
    assert not run.errors
    curve = datasheet.read_columns(tmp_path / "temperature_out", TEMPERATURE)
    assert len(curve["temp-sweep"]) == 121
    currents = numpy.array([curve[name] for name in TEMPERATURE[1:]])
    trimmed = numpy.array([19.95e-6, 20.0e-6, 19.95e-6, 19.95e-6])
    assert currents[:, 0] == pytest.approx(trimmed * [0.94, 0.98, 1.05, 1.07], rel=1e-6)
    assert currents[:, 47] == pytest.approx(trimmed, rel=1e-6)
    assert currents[:, -1] == pytest.approx(trimmed * [1.04, 1.03, 0.92, 1.01], rel=1e-6)
    assert datasheet.temperature_moves(curve["temp-sweep"], currents, 27) == pytest.approx([6, 3, 8, 7], abs=1e-4)


def test_temperature_failed_search_writes_nothing(tmp_path):
    run_in(tmp_path, temperature_case(("bcmp cmp 0", "bcmp other 0")))
    assert not (tmp_path / "temperature_out").exists()


def test_temperature_missing_output_fails(tmp_path):
    run_in(tmp_path, temperature_case(("vout2 out2 0 0.6", "rout2 out2 0 1")))
    with pytest.raises((ValueError, OSError)):
        datasheet.read_columns(tmp_path / "temperature_out", TEMPERATURE)


def test_temperature_moves_from_the_case():
    curve = datasheet.read_columns(CASES / "datasheet_temperature_out", TEMPERATURE)
    currents = numpy.array([curve[name] for name in TEMPERATURE[1:]])
    assert datasheet.temperature_moves(curve["temp-sweep"], currents, 27) == pytest.approx([5, 3, 0, 8], abs=1e-9)


def test_temperature_moves_need_the_trim_point():
    curve = datasheet.read_columns(CASES / "datasheet_temperature_out", TEMPERATURE)
    currents = numpy.array([curve[name] for name in TEMPERATURE[1:]])
    with pytest.raises(ValueError):
        datasheet.temperature_moves(curve["temp-sweep"], currents, 30)
    with pytest.raises(ValueError):
        datasheet.temperature_moves(curve["temp-sweep"], currents * 0, 27)


# WRDATA FILES

def test_columns_wrong_header_fails():
    with pytest.raises(ValueError):
        datasheet.read_columns(CASES / "datasheet_temperature_out", ["temp-sweep", "i(vout1)", "i(vout0)", "i(vout2)", "i(vout3)"])


@pytest.mark.parametrize("garble", [("2.0000000000e-05  2.0000000000e-05\n", "2.0000000000e-05  2.0000O00000e-05\n"),
                                    ("2.0000000000e-05  2.0000000000e-05\n", "2.0000000000e-05\n"),
                                    ("1.9000000000e-05", "nan")])
def test_columns_garbled_row_fails(tmp_path, garble):
    with pytest.raises(ValueError):
        datasheet.read_columns(garbled(tmp_path, "datasheet_temperature_out", garble), TEMPERATURE)


def test_columns_one_row_fails(tmp_path):
    path = tmp_path / "temperature_out"
    path.write_text("".join((CASES / "datasheet_temperature_out").read_text().splitlines(True)[:2]))
    with pytest.raises(ValueError):
        datasheet.read_columns(path, TEMPERATURE)


def test_figures_garbled_value_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("cycles = 53\nerror_pct = 0.4.2\n")
    with pytest.raises(ValueError):
        datasheet.read_figures(path)


# EDGES, MEANS AND SETTLING

TIME = numpy.linspace(0, 1e-6, 1001)


def test_crossing_known_answer():
    ramp = TIME * 1.8e6
    assert datasheet.crossing(TIME, ramp, 0.9) == pytest.approx(0.5e-6, rel=1e-9)
    pulse = 1.8 * ((TIME > 0.2e-6) & (TIME < 0.4e-6) | (TIME > 0.7e-6))
    assert datasheet.crossing(TIME, pulse, 0.9, after=0.3e-6) == pytest.approx(0.7e-6, abs=1.1e-9)
    assert datasheet.crossing(TIME, pulse, 0.9) == pytest.approx(0.2e-6, abs=1.1e-9)


def test_crossing_falling_edge_is_not_a_rise():
    assert datasheet.crossing(TIME, 1.8 - TIME * 1.8e6, 0.9) is None


def test_window_mean_known_answer():
    assert datasheet.window_mean(TIME, TIME * 1e6, 0.2e-6, 0.6e-6) == pytest.approx(0.4, rel=1e-9)
    step = numpy.where(TIME < 0.5e-6, 1.0, 3.0)
    assert datasheet.window_mean(TIME, step, 0.0, 1e-6) == pytest.approx(2.0, abs=0.002)


@pytest.mark.parametrize("window", [(0.6e-6, 0.2e-6), (0.5e-6, 1.5e-6), (-0.1e-6, 0.5e-6)])
def test_window_mean_outside_fails(window):
    with pytest.raises(ValueError):
        datasheet.window_mean(TIME, TIME, *window)


def test_settle_time_known_answer():
    # A triangle dip of 2 from 0.1 to 0.3 us on a level of 20 leaves 1% (0.2) at 0.29 us.
    dip = 2 * numpy.clip(1 - numpy.abs(TIME - 0.2e-6) / 0.1e-6, 0, None)
    assert datasheet.settle_time(TIME, 20 - dip, 0.05e-6, 20, 0.01) == pytest.approx(0.24e-6, abs=2e-9)
    assert datasheet.settle_time(TIME, 20 + dip, 0.05e-6, 20, 0.001) == pytest.approx(0.249e-6, abs=2e-9)
    assert datasheet.settle_time(TIME, 20 - dip, 0.5e-6, 20, 0.01) == 0.0


def test_settle_time_never_settled_fails():
    with pytest.raises(ValueError):
        datasheet.settle_time(TIME, 20 + TIME * 1e6, 0.1e-6, 20, 0.01)


# CALIBRATE RUN

def calibrate_run(done=54.5e-6, codes=(24, 15, 9, 29), dips=((2e-6, 1e-6),) * 4, overlaps=(10e-6,) * 4, high=1.8):
    """A run of 75 us: rst_n at 2.2 us, clock edges at 0.5 us + k us, cal falling 2 us before done,
    outputs that deliver their overlap level from 1 us before cal falls, then 20 uA less a
    triangle dip (depth, width) from cal falling, and the iref pin at 0.7 V, 0.8 V from 15 us
    after done."""
    time = numpy.arange(0, 75e-6, 5e-9)
    data = {"time": time, "v(clk)": high * (((time - 0.5e-6) % 1e-6 < 0.5e-6) & (time >= 0.5e-6)),
            "v(rst_n)": high * (time >= 2.2e-6), "v(done)": high * (time >= (done or 1.0)),
            "v(xdut.xcore.sense)": 0.6 + 0.1 * numpy.sin(time * 1e6),
            "v(iref)": 0.7 + 0.1 * (time >= (done or 1.0) + 15e-6)}
    for branch, ((depth, width), overlap) in enumerate(zip(dips, overlaps)):
        start = done - 2e-6 if done else 1.0
        dip = depth * numpy.clip(1 - numpy.abs(time - start - width / 2) / (width / 2), 0, None)
        data[f"i(vout{branch})"] = numpy.where(time < start - 1e-6, 0, numpy.where(time < start, overlap, 20e-6 - dip))
        for bit in range(5):
            data[f"v(code{branch}_{bit})"] = numpy.full(len(time), high * (codes[branch] >> bit & 1))
    data["i(vidd)"] = 30e-6 + sum(data[f"i(vout{branch})"] for branch in range(4))
    return data


def test_calibration_known_answer():
    run = datasheet.calibration(calibrate_run())
    assert run["cycles"] == 53
    assert run["done"] == pytest.approx(54.4975e-6, abs=3e-9)
    assert run["codes"] == [24, 15, 9, 29]
    assert run["outputs"] == pytest.approx([20e-6] * 4, rel=1e-9)
    assert run["supply"] == pytest.approx(30e-6, rel=1e-9)
    assert run["iref"] == pytest.approx(0.75, rel=1e-3)


def test_calibration_late_done():
    assert datasheet.calibration(calibrate_run(done=45.5e-6))["cycles"] == 44


def test_calibration_without_done():
    run = datasheet.calibration(calibrate_run(done=None))
    assert run["done"] is None and run["cycles"] is None
    assert run["outputs"] == pytest.approx([0] * 4, abs=1e-12)
    assert run["supply"] == pytest.approx(30e-6, rel=1e-9)
    assert run["iref"] == pytest.approx(0.7, rel=1e-9)


def test_calibration_code_between_rails_fails():
    data = calibrate_run()
    data["v(code2_3)"][-1] = 0.9
    with pytest.raises(ValueError):
        datasheet.calibration(data)


def test_calibration_without_clock_fails():
    data = calibrate_run()
    data["v(clk)"][data["time"] > 2e-6] = 0
    with pytest.raises(ValueError):
        datasheet.calibration(data)


def test_calibration_missing_code_fails():
    data = calibrate_run()
    del data["v(code3_4)"]
    with pytest.raises(KeyError):
        datasheet.calibration(data)


@pytest.mark.parametrize("range_name, nominal", [("20 uA", 20.0), ("5 uA", 5.0)])
def test_nominal_of_each_range(range_name, nominal):
    datasheet.check_nominal({"nominal_ua": nominal}, range_name, "run.log")


@pytest.mark.parametrize("range_name, figures", [("20 uA", {"nominal_ua": 5.0}), ("5 uA", {"nominal_ua": 20.0}),
                                                 ("5 uA", {"cycles": 53.0})])
def test_nominal_of_the_other_range_fails(range_name, figures):
    with pytest.raises(ValueError):
        datasheet.check_nominal(figures, range_name, "run.log")


# OUTPUTS AT DONE

def test_turn_on_known_answer():
    # The 100 ns mean of a triangle dip of 2 uA over 1 us lags it by 50 ns and bottoms at 1.9 uA,
    # and every figure counts from cal falling, 2 us before done.
    worst = datasheet.turn_on(calibrate_run(), 54.5e-6)
    assert worst["overlap"] == pytest.approx(10e-6, rel=1e-6)
    assert worst["lowest"] == pytest.approx(18.1e-6, rel=1e-3)
    assert worst["settle_1pct"] == pytest.approx(1.0e-6, abs=6e-9)
    assert worst["settle_05pct"] == pytest.approx(1.025e-6, abs=6e-9)


def test_turn_on_ignores_a_spike_without_charge():
    data = calibrate_run()
    spike = numpy.nonzero(data["time"] >= 54.5e-6)[0][0]
    data["i(vout1)"][spike:spike + 2] += [-1e-6, 1e-6]
    assert datasheet.turn_on(data, 54.5e-6)["settle_05pct"] == pytest.approx(1.025e-6, abs=6e-9)


@pytest.mark.parametrize("slow", [0, 3])
def test_turn_on_slowest_branch(slow):
    dips = [(2e-6, 1e-6)] * 4
    dips[slow] = (2e-6, 2e-6)
    assert datasheet.turn_on(calibrate_run(dips=dips), 54.5e-6)["settle_1pct"] == pytest.approx(1.95e-6, abs=6e-9)


@pytest.mark.parametrize("deep", [0, 3])
def test_turn_on_deepest_branch(deep):
    dips = [(2e-6, 1e-6)] * 4
    dips[deep] = (5e-6, 1e-6)
    assert datasheet.turn_on(calibrate_run(dips=dips), 54.5e-6)["lowest"] == pytest.approx(15.25e-6, rel=1e-3)


@pytest.mark.parametrize("low", [0, 3])
def test_turn_on_lowest_overlap(low):
    overlaps = [10e-6] * 4
    overlaps[low] = 7e-6
    assert datasheet.turn_on(calibrate_run(overlaps=overlaps), 54.5e-6)["overlap"] == pytest.approx(7e-6, rel=1e-6)


def test_turn_on_without_steady_window_fails():
    with pytest.raises(ValueError):
        datasheet.turn_on(calibrate_run(), 60e-6)


def test_turn_on_never_settled_fails():
    data = calibrate_run()
    data["i(vout2)"][-400:] *= 1.05
    with pytest.raises(ValueError):
        datasheet.turn_on(data, 54.5e-6)


# MODEL DRAWS

def test_draws_known_answer():
    codes, errors = datasheet.read_draws(CASES / "datasheet_draws.csv")
    assert codes.shape == (4, 4)
    assert codes[2].tolist() == [9, 15, 22, 14]
    summary = datasheet.model_summary(codes, errors)
    assert summary == {"draws": 4, "code_min": 9, "code_max": 22, "yield_pct": 75.0, "worst_pct": pytest.approx(2.9)}


@pytest.mark.parametrize("first", [True, False])
def test_draws_worst_first_and_last(tmp_path, first):
    lines = (CASES / "datasheet_draws.csv").read_text().splitlines(True)
    if first:
        text = "".join(lines).replace("1,0,14,0.4", "1,0,14,3.3")
    else:
        text = lines[0] + "".join(lines[9:]) + "".join(lines[1:9]).replace("2,3,15,0.0", "2,3,15,-3.3")
    path = tmp_path / "draws.csv"
    path.write_text(text)
    summary = datasheet.model_summary(*datasheet.read_draws(path))
    assert summary["worst_pct"] == pytest.approx(3.3)
    assert summary["yield_pct"] == (50.0 if first else 75.0)


@pytest.mark.parametrize("garble", [("draw,branch,code,error_pct", "draw,branch,error_pct,code"),
                                    ("3,2,22,2.4\n", ""),
                                    ("3,2,22,2.4", "3,1,22,2.4"),
                                    ("3,2,22,2.4", "3,2,32,2.4"),
                                    ("3,2,22,2.4", "3,2,22.5,2.4"),
                                    ("3,2,22,2.4", "3,2,22,high"),
                                    ("3,2,22,2.4", "3,2,22"),
                                    ("3,2,22,2.4", "3,4,22,2.4")])
def test_draws_garbled_fails(tmp_path, garble):
    with pytest.raises(ValueError):
        datasheet.read_draws(garbled(tmp_path, "datasheet_draws.csv", garble))


def test_draws_plot(tmp_path):
    draws = datasheet.read_draws(CASES / "datasheet_draws.csv")
    datasheet.plot_draws({("20 uA", "tt"): draws, ("5 uA", "tt"): draws}, tmp_path)
    assert (tmp_path / "datasheet_model.png").stat().st_size > 1000


def test_draws_plot_refuses_an_unknown_range(tmp_path):
    with pytest.raises(ValueError):
        datasheet.plot_draws({("2 uA", "tt"): datasheet.read_draws(CASES / "datasheet_draws.csv")}, tmp_path)


# CHARACTERISTICS TABLE

SPECS = [{"name": "accuracy", "figure": "calibrate.error_pct", "max": 2.5, "unit": "%"},
         {"name": "accuracy_mismatch", "figure": "calibrate.error_pct", "max": 2.5, "unit": "%", "samples": 3},
         {"name": "model_agreement", "figure": "model.code_error", "max": 1, "unit": "code"},
         {"name": "compliance_mismatch", "figure": "compliance.compliance_pct", "max": 1, "unit": "%", "samples": 2,
          "corners": ["ss_cold"]},
         {"name": "accuracy_5u", "figure": "calibrate.error_pct", "max": 2.5, "unit": "%", "at": {"range_5u": 1}},
         {"name": "accuracy_5u_mismatch", "figure": "calibrate.error_pct", "max": 2.5, "unit": "%", "samples": 3,
          "at": {"range_5u": 1}},
         {"name": "supply_rejection", "figure": "supply.psrr_ua_per_v", "max": 2, "unit": "uA/V"},
         {"name": "supply_rejection_5u", "figure": "supply.psrr_ua_per_v", "max": 0.5, "unit": "uA/V", "at": {"range_5u": 1}},
         {"name": "function_typical", "figure": "calibrate.error_pct", "max": 2.5, "unit": "%", "corners": ["tt"]}]


def table(path):
    return datasheet.table_rows(SPECS, datasheet.read_values(path), lambda bench: bench)


def test_table_known_answer():
    rows = table(CASES / "datasheet_values.csv")
    assert rows[0] == ["accuracy", "%", "at most 2.5", "0.2", "0.4", "0.9", "the four corners", "calibrate"]
    assert rows[1] == ["accuracy_mismatch", "%", "at most 2.5", "0.3", "0.6333 (mean)", "1.1", "3 samples at tt", "calibrate"]
    assert rows[2][:4] == ["model_agreement", "code", "at most 1", "to be filled"]
    assert rows[3] == ["compliance_mismatch", "%", "at most 1", "0.35", "0.385 (mean)", "0.42", "2 samples at ss_cold", "compliance"]
    assert rows[8] == ["function_typical", "%", "at most 2.5", "0.4", "0.4", "0.4", "tt", "calibrate"]


def test_table_rows_in_each_range():
    rows = table(CASES / "datasheet_values.csv")
    assert rows[4] == ["accuracy_5u", "%", "at most 2.5", "0.3", "1.2", "1.9", "the four corners, 5 uA range", "calibrate"]
    assert rows[5] == ["accuracy_5u_mismatch", "%", "at most 2.5", "0.8", "1.3 (mean)", "2", "3 samples at tt, 5 uA range",
                       "calibrate"]
    assert rows[6] == ["supply_rejection", "uA/V", "at most 2", "0.69", "0.82", "1.22", "the four corners", "supply"]
    assert rows[7] == ["supply_rejection_5u", "uA/V", "at most 0.5", "0.19", "0.23", "0.27", "the four corners, 5 uA range",
                       "supply"]


def test_table_rows_in_reverse_order(tmp_path):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines(True)
    path = tmp_path / "values.csv"
    path.write_text(lines[0] + "".join(reversed(lines[1:])))
    rows = table(path)
    assert rows[0][3:6] == ["0.2", "0.4", "0.9"]
    assert rows[1][3:6] == ["0.3", "0.6333 (mean)", "1.1"]
    assert rows[4][3:6] == ["0.3", "1.2", "1.9"]
    assert rows[7][3:6] == ["0.19", "0.23", "0.27"]


@pytest.mark.parametrize("garble", [("accuracy,tt,0.4,", "accuracy,tt,0.4.1,"),
                                    ("row,where,value", "row,corner,value"),
                                    ("accuracy,ss_cold,0.9", "accuracy,tt,0.9"),
                                    ("accuracy,ss_cold,0.9", "accuracy,fast,0.9"),
                                    ("accuracy,tt,0.4,", "accuracy,,0.4,"),
                                    ("accuracy,tt,0.4,", "accuracy,tt range_5u=1.0,0.4,"),
                                    ("ss_cold sample 2", "tt sample 2"),
                                    ("ss_cold sample 2", "fast sample 2"),
                                    ("ss_cold sample 2", "ss_cold sample 3"),
                                    ("accuracy_5u,tt range_5u=1.0,", "accuracy_5u,tt,"),
                                    ("accuracy_5u,tt range_5u=1.0,", "accuracy_5u,tt range_5u=0.0,"),
                                    ("accuracy_5u,tt range_5u=1.0,", "accuracy_5u,tt range_5u=one,"),
                                    ("accuracy_5u,tt range_5u=1.0,", "accuracy_5u,tt range_5u1.0,"),
                                    ("accuracy_5u,tt range_5u=1.0,", "accuracy_5u,tt range_5u=1.0 range_5u=1.0,"),
                                    ("accuracy_5u,ss_cold range_5u=1.0", "accuracy_5u,tt range_5u=1.0"),
                                    ("tt range_5u=1.0 sample 2", "tt sample 2 range_5u=1.0"),
                                    ("tt range_5u=1.0 sample 2", "tt sample 2"),
                                    ("supply_rejection_5u,ss_hot range_5u=1.0", "supply_rejection_5u,ss_hot range_5u=1.0 sample 1")])
def test_table_garbled_values_fail(tmp_path, garble):
    with pytest.raises(ValueError):
        table(garbled(tmp_path, "datasheet_values.csv", garble))


@pytest.mark.parametrize("missing", ["accuracy,ss_hot,", "accuracy_5u,ff_hot range_5u=1.0,", "tt range_5u=1.0 sample 3",
                                     "compliance_mismatch,ss_cold sample 1,"])
def test_table_missing_entry_fails(tmp_path, missing):
    lines = (CASES / "datasheet_values.csv").read_text().splitlines(True)
    kept = [line for line in lines if missing not in line]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "values.csv"
    path.write_text("".join(kept))
    with pytest.raises(ValueError):
        table(path)


@pytest.mark.parametrize("at", [{"range_5u": [0, 1]}, {"range_5u": "high"}])
def test_table_needs_one_setting(at):
    specs = [dict(SPECS[4], at=at)]
    with pytest.raises(ValueError):
        datasheet.table_rows(specs, datasheet.read_values(CASES / "datasheet_values.csv"), lambda bench: bench)


def test_netlist_from_run_folders(tmp_path):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "cells.spice").write_text("".join(f"* {cell}, extracted by Magic\n" for cell in ("tismira_array", "tismira_refsink")))
    assert datasheet.netlist_of(tmp_path) == "array and sink extracted"
    (tmp_path / "ss_cold" / "cells.spice").write_text("* tismira_array, extracted by Magic\n")
    with pytest.raises(ValueError):
        datasheet.netlist_of(tmp_path)
    with pytest.raises(ValueError):
        datasheet.netlist_of(tmp_path / "missing")


# MODEL SECTION

MODEL_FIGURES = {"yield_pct": 99.5, "worst_error_pct": 1.234, "yield_decided_pct": 99.25, "worst_decided_pct": 1.5,
                 "draw_code_min": 6, "draw_code_max": 22, "step_3sigma_lsb": 0.417, "code_error": 0,
                 "error_agreement_pp": 0.0203, "branch_ratio": 1.12, "step_ratio": 0.97, "sink_ratio": 0.79,
                 "decision_offset_na": -1.44, "decision_sigma_na": 1.75}


def yield_tree(root, figures=MODEL_FIGURES, skip=None):
    for range_name, span in datasheet.YIELD_RANGES.items():
        for corner in datasheet.CORNERS:
            folder = root / "build" / "yield" / corner / "spec" / "model" / datasheet.record.run_folder(corner, span)
            folder.mkdir(parents=True)
            if (corner, range_name) != skip:
                (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_model_section_known_answer(tmp_path, monkeypatch):
    yield_tree(tmp_path)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    section = datasheet.model_section(datasheet.model_runs(), "44e346c")
    assert section.count("\n| 20 uA |") == 4 and section.count("\n| 5 uA |") == 4
    assert "| 20 uA | tt | 99.50% | 1.23% | 99.25%, 1.50% | 6 to 22 | 0.417 LSB | 0 | 0.020 points | 1.12, 0.97, 0.79 | -1.44 nA, 1.75 nA |" in section
    assert "commit 44e346c" in section


def test_model_section_missing_run_fails(tmp_path, monkeypatch):
    yield_tree(tmp_path, skip=("ss_hot", "5 uA"))
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="ss_hot_range_5u_1"):
        datasheet.model_runs()


def test_model_section_missing_figure_fails(tmp_path, monkeypatch):
    yield_tree(tmp_path, {name: value for name, value in MODEL_FIGURES.items() if name != "sink_ratio"})
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="sink_ratio"):
        datasheet.model_runs()


def test_model_section_replaces_only_between_its_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"before\n{datasheet.MODEL_BEGIN}\nold\n{datasheet.MODEL_END}\nafter\n")
    datasheet.write_model_section(page, f"{datasheet.MODEL_BEGIN}\nnew\n{datasheet.MODEL_END}")
    assert page.read_text() == f"before\n{datasheet.MODEL_BEGIN}\nnew\n{datasheet.MODEL_END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.MODEL_END}\n{datasheet.MODEL_BEGIN}\n",
                                  f"{datasheet.MODEL_BEGIN}\n{datasheet.MODEL_BEGIN}\n{datasheet.MODEL_END}\n"])
def test_model_section_garbled_markers_fail(tmp_path, text):
    page = tmp_path / "page.md"
    page.write_text(text)
    with pytest.raises(ValueError):
        datasheet.write_model_section(page, "section")


@pytest.mark.parametrize("commit", ["", "not a commit\n"])
def test_yield_commit_must_name_one(tmp_path, monkeypatch, commit):
    (tmp_path / "build" / "yield").mkdir(parents=True)
    (tmp_path / "build" / "yield" / "commit").write_text(commit)
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        datasheet.yield_commit()


# COMPLIANCE CURVES

def test_compliance_curve_known_answer():
    # the ramp from 0.3 V to 1.3 V, 20 uA at 0.6 V falling by 0.1% per volt
    voltage, current = datasheet.compliance_curve(CASES / "compliance_ramp.txt", 0)
    assert voltage[0] == pytest.approx(0.3) and voltage[-1] == pytest.approx(1.3)
    assert current[3] == pytest.approx(20e-6)
    assert (current[0] - current[-1]) / current[3] == pytest.approx(0.001, rel=1e-6)


@pytest.mark.parametrize("garble", [("v(out0)           i(vout0)", "i(vout0)           v(out0)"),
                                    (" time ", " v-sweep ")])
def test_compliance_curve_garbled_fails(tmp_path, garble):
    with pytest.raises(ValueError):
        datasheet.compliance_curve(garbled(tmp_path, "compliance_ramp.txt", garble), 0)


def test_compliance_curve_of_another_branch_fails():
    with pytest.raises(ValueError):
        datasheet.compliance_curve(CASES / "compliance_ramp.txt", 1)


def test_compliance_plot(tmp_path):
    text = (CASES / "compliance_ramp.txt").read_text()
    for corner in datasheet.CORNERS:
        run = tmp_path / "runs" / "corners" / "spec" / "compliance" / corner
        run.mkdir(parents=True)
        for branch in datasheet.BRANCHES:
            (run / f"compliance_out{branch}").write_text(text.replace("out0", f"out{branch}"))
    datasheet.plot_compliance(tmp_path / "runs", tmp_path)
    assert (tmp_path / "datasheet_compliance.png").stat().st_size > 1000
