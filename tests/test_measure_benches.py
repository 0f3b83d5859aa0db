import pytest


# COMPLIANCE AND TRIM SEARCH

def test_compliance_known_answer(ngspice, case):
    run = ngspice(case("compliance_known.sp"))
    assert not run.errors
    assert [run.figures[f"code{branch}"] for branch in range(4)] == [24, 15, 9, 28]
    assert run.figures["spread_pct"] == pytest.approx(12.25, abs=0.01)
    assert run.figures["compliance_pct"] == pytest.approx(2.0, abs=0.01)
    assert run.figures["nominal_ua"] == 20


def quarter_outputs(text, range_level):
    return text.replace(".param output_scale=1", ".param output_scale=0.25").replace(
        "vrange range 0 0\n", f"vrange range 0 {range_level}\n")


def test_compliance_known_answer_5u(ngspice, case):
    run = ngspice(quarter_outputs(case("compliance_known.sp"), 1.8))
    assert not run.errors
    assert [run.figures[f"code{branch}"] for branch in range(4)] == [24, 15, 9, 28]
    assert run.figures["nominal_ua"] == 5
    assert run.figures["spread_pct"] == pytest.approx(12.25, abs=0.01)
    assert run.figures["compliance_pct"] == pytest.approx(2.0, abs=0.01)


def test_spread_worst_high_5u(ngspice, case):
    text = quarter_outputs(case("compliance_known.sp"), 1.8).replace("v = 16.9u +", "v = 19.9u +")
    run = ngspice(text)
    assert run.figures["spread_pct"] == pytest.approx(16.0, abs=0.01)


def test_spread_range_low_on_quarter_outputs(ngspice, case):
    # branch 3 at code 16 delivers 17.55 / 4 uA, against 20 uA
    run = ngspice(quarter_outputs(case("compliance_known.sp"), 0))
    assert run.figures["nominal_ua"] == 20
    assert run.figures["spread_pct"] == pytest.approx(78.0625, abs=0.01)


def test_spread_range_high_on_full_outputs(ngspice, case):
    # branch 2 at code 16 delivers 21.35 uA, against 5 uA
    run = ngspice(case("compliance_known.sp").replace("vrange range 0 0\n", "vrange range 0 1.8\n"))
    assert run.figures["nominal_ua"] == 5
    assert run.figures["spread_pct"] == pytest.approx(327.0, abs=0.01)


@pytest.mark.parametrize("level", ["0.9", "0.3", "1.5"])
def test_spread_garbled_range_gives_no_spread(ngspice, case, level):
    run = ngspice(quarter_outputs(case("compliance_known.sp"), level))
    assert "nominal_ua" not in run.figures
    assert "spread_pct" not in run.figures
    assert run.figures["compliance_pct"] == pytest.approx(2.0, abs=0.01)


def test_spread_missing_range_gives_no_spread(ngspice, case):
    run = ngspice(case("compliance_known.sp").replace("vrange range 0 0\n", ""))
    assert "nominal_ua" not in run.figures
    assert "spread_pct" not in run.figures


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


# SUPPLY PATHS

SLOW_BIAS = """eline line 0 vdd vbp 1
rslow line slow 1k
cslow slow 0 159.155n
gslow vdd out3 slow 0 1u
"""

PATH_FIGURES = ("total_ua_per_v_10meg", "pin_ua_per_v_10meg", "bias_ua_per_v_10meg", "total_ua_per_v_peak",
                "pin_ua_per_v_peak", "bias_ua_per_v_peak", "peak_hz")


def test_supply_paths_known_answer(ngspice, case):
    run = ngspice(case("supply_paths_known.sp"))
    assert not run.errors
    assert run.figures["total_ua_per_v_10meg"] == pytest.approx(0.696, abs=0.002)
    assert run.figures["pin_ua_per_v_10meg"] == pytest.approx(0.628, abs=0.002)
    assert run.figures["bias_ua_per_v_10meg"] == pytest.approx(0.3, abs=0.002)
    assert run.figures["total_ua_per_v_peak"] == pytest.approx(0.696, abs=0.002)
    assert run.figures["pin_ua_per_v_peak"] == pytest.approx(0.628, abs=0.002)
    assert run.figures["bias_ua_per_v_peak"] == pytest.approx(0.3, abs=0.002)
    assert run.figures["peak_hz"] == pytest.approx(1e7, rel=1e-3)


def test_supply_paths_peak_below_the_top_last(ngspice, case):
    # out3 takes 1 uA/V through vbp behind a 1 kHz pole, so its peak is at 1 Hz and all bias.
    text = case("supply_paths_known.sp").replace("chold_vbp vbp", SLOW_BIAS + "chold_vbp vbp")
    run = ngspice(text)
    assert run.figures["total_ua_per_v_peak"] == pytest.approx(1.0, abs=0.002)
    assert run.figures["bias_ua_per_v_peak"] == pytest.approx(1.0, abs=0.002)
    assert run.figures["pin_ua_per_v_peak"] == pytest.approx(0, abs=0.001)
    assert run.figures["peak_hz"] == pytest.approx(1, rel=1e-3)
    assert run.figures["total_ua_per_v_10meg"] == pytest.approx(0.696, abs=0.002)
    assert run.figures["bias_ua_per_v_10meg"] == pytest.approx(0.3, abs=0.002)


def test_supply_paths_worst_pin_last(ngspice, case):
    # 20 fF on out3 gives 1.257 uA/V at 10 MHz, all through the pin.
    text = case("supply_paths_known.sp").replace("ccouple3 vdd out3 5f", "ccouple3 vdd out3 20f")
    run = ngspice(text)
    assert run.figures["total_ua_per_v_10meg"] == pytest.approx(1.257, abs=0.002)
    assert run.figures["pin_ua_per_v_10meg"] == pytest.approx(1.257, abs=0.002)
    assert run.figures["bias_ua_per_v_10meg"] == pytest.approx(0, abs=0.001)


def test_supply_paths_hold_missing_gives_no_figures(ngspice, case):
    run = ngspice(case("supply_paths_known.sp").replace("chold_vbnc vbnc vdd 0\n", ""))
    for name in PATH_FIGURES:
        assert name not in run.figures


def test_supply_paths_line_missing_gives_no_figures(ngspice, case):
    run = ngspice(case("supply_paths_known.sp").replace(" vbnc", " elsewhere"))
    for name in PATH_FIGURES:
        assert name not in run.figures


def test_supply_paths_missing_output_fails(ngspice, case):
    run = ngspice(case("supply_paths_known.sp").replace("vout2 out2 0 0.6", "rout2 out2 0 1"))
    assert run.errors
    for name in PATH_FIGURES:
        assert name not in run.figures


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
