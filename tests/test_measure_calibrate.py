import pytest

SUPPLY = "iidd 0 supply pwl(0 500u 2.1u 500u 2.11u 130u 54.5115u 130u 54.5125u 120u)"
DIP0 = "55.0125u 20.1u 55.1125u 19.497u 55.4125u 19.497u 55.5125u 20.1u"
DIP3 = "57.5125u 19.9u 57.6125u 19.502u 57.9125u 19.502u 58.0125u 19.9u"
SENSE = "vsense xdut.xcore.sense 0 pwl(0 0.5 1u -0.12 2u 0.6 20u 1.05 21u 0.6 30u -0.03 31u 0.65)"


def test_known_answer(ngspice, case):
    run = ngspice(case("calibrate_known.sp"))
    assert not run.errors
    assert run.figures["cycles"] == 53
    assert run.figures["error_pct"] == pytest.approx(2.0, abs=0.01)
    assert run.figures["idd_ua"] == pytest.approx(84.95, abs=0.05)
    assert run.figures["idd_cal_ua"] == pytest.approx(130, abs=0.05)
    assert run.figures["done_settled_pct"] == pytest.approx(3.0, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(19.497, abs=0.001)
    assert run.figures["code_min"] == 9
    assert run.figures["code_max"] == 29
    assert run.figures["sense_min_v"] == pytest.approx(-0.12, abs=0.001)
    assert run.figures["nominal_ua"] == 20


def test_worst_low_branch_first(ngspice, case):
    text = case("calibrate_known.sp").replace(DIP0 + ")", "55.5125u 19.5u)")
    run = ngspice(text)
    assert run.figures["error_pct"] == pytest.approx(2.5, abs=0.01)


def test_worst_high_branch_last(ngspice, case):
    text = case("calibrate_known.sp").replace(DIP3 + ")", "58.0125u 20.7u)")
    run = ngspice(text)
    assert run.figures["error_pct"] == pytest.approx(3.5, abs=0.01)


def test_late_done_counts_cycles(ngspice, case):
    text = case("calibrate_known.sp").replace("54.51u 0 54.515u 1.8", "45.51u 0 45.515u 1.8")
    run = ngspice(text)
    assert run.figures["cycles"] == 44


def test_done_missing_gives_no_figures(ngspice, case):
    text = case("calibrate_known.sp").replace("pwl(0 0 54.51u 0 54.515u 1.8)", "0")
    run = ngspice(text)
    for name in ("cycles", "error_pct", "idd_ua", "idd_cal_ua", "done_settled_pct", "out_low_ua", "code_min",
                 "code_max"):
        assert name not in run.figures


def test_missing_output_current_fails(ngspice, case):
    text = case("calibrate_known.sp").replace("vout3 out3 0 0\n", "rout3 out3 0 1k\n")
    run = ngspice(text)
    assert run.errors or ("error_pct" not in run.figures and "idd_ua" not in run.figures)
    assert "done_settled_pct" not in run.figures
    assert "out_low_ua" not in run.figures


def test_missing_code_gives_no_codes(ngspice, case):
    text = case("calibrate_known.sp").replace("vc21 code2_1 0 0\n", "")
    run = ngspice(text)
    assert "code_min" not in run.figures
    assert "code_max" not in run.figures


def test_output_delivered_during_calibration_is_taken_out(ngspice, case):
    # 10 uA for 20 us of the 52.31 us calibration: (130 - 10 * 20 / 52.31 + 39.9) / 2
    text = case("calibrate_known.sp").replace(
        "ibranch0 0 out0 pwl(0 0 54.5115u 0 54.5125u 20.1u",
        "ibranch0 0 out0 pwl(0 0 12.2u 0 12.201u 10u 32.2u 10u 32.201u 0 54.5115u 0 54.5125u 20.1u")
    run = ngspice(text)
    assert run.figures["idd_ua"] == pytest.approx(83.038, abs=0.05)
    assert run.figures["idd_cal_ua"] == pytest.approx(126.177, abs=0.05)


def test_steady_state_weighs_half(ngspice, case):
    text = case("calibrate_known.sp").replace(SUPPLY, SUPPLY.replace("54.5125u 120u", "54.5125u 140u"))
    run = ngspice(text)
    assert run.figures["idd_ua"] == pytest.approx(94.95, abs=0.05)


def test_calibration_weighs_half(ngspice, case):
    text = case("calibrate_known.sp").replace(SUPPLY, SUPPLY.replace("2.11u 130u 54.5115u 130u", "2.11u 150u 54.5115u 150u"))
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


# RANGE

RANGE_LOW = "vrange range_5u 0 0\n"
RANGE_HIGH = "vrange range_5u 0 1.8\n"
DIP3_5U = "57.5125u 4.98u 57.6125u 4.8804u 57.9125u 4.8804u 58.0125u 4.98u"


def test_known_answer_5u(ngspice, case):
    run = ngspice(case("calibrate_known_5u.sp"))
    assert not run.errors
    assert run.figures["nominal_ua"] == 5
    assert run.figures["error_pct"] == pytest.approx(1.2, abs=0.01)
    assert run.figures["branch0_ua"] == pytest.approx(5.05, abs=0.001)
    assert run.figures["branch2_ua"] == pytest.approx(5.06, abs=0.001)
    assert run.figures["done_settled_pct"] == pytest.approx(3.0, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(4.8804, abs=0.001)
    assert run.figures["idd_ua"] == pytest.approx(39.98, abs=0.05)
    assert run.figures["cycles"] == 53


def test_worst_high_branch_last_5u(ngspice, case):
    text = case("calibrate_known_5u.sp").replace(DIP3_5U + ")", "58.0125u 5.15u)")
    run = ngspice(text)
    assert run.figures["error_pct"] == pytest.approx(3.0, abs=0.01)


def test_range_pin_high_measures_20ua_outputs_against_5ua(ngspice, case):
    # branch 2 at 20.4 uA against 5 uA
    run = ngspice(case("calibrate_known.sp").replace(RANGE_LOW, RANGE_HIGH))
    assert run.figures["nominal_ua"] == 5
    assert run.figures["error_pct"] == pytest.approx(308.0, abs=0.01)


def test_range_pin_low_measures_5ua_outputs_against_20ua(ngspice, case):
    # branch 1 at 4.95 uA against 20 uA
    run = ngspice(case("calibrate_known_5u.sp").replace(RANGE_HIGH, RANGE_LOW))
    assert run.figures["nominal_ua"] == 20
    assert run.figures["error_pct"] == pytest.approx(75.25, abs=0.01)


def test_range_read_at_the_end(ngspice, case):
    # high through the reset release and low from 60 us
    text = case("calibrate_known_5u.sp").replace(RANGE_HIGH, "vrange range_5u 0 pwl(0 1.8 60u 1.8 60.01u 0)\n")
    run = ngspice(text)
    assert run.figures["nominal_ua"] == 20


@pytest.mark.parametrize("level", ["0.9", "0.3", "1.5"])
def test_garbled_range_gives_no_error(ngspice, case, level):
    run = ngspice(case("calibrate_known_5u.sp").replace(RANGE_HIGH, f"vrange range_5u 0 {level}\n"))
    assert "nominal_ua" not in run.figures
    assert "error_pct" not in run.figures
    assert run.figures["branch2_ua"] == pytest.approx(5.06, abs=0.001)


def test_missing_range_gives_no_error(ngspice, case):
    run = ngspice(case("calibrate_known_5u.sp").replace(RANGE_HIGH, ""))
    assert "nominal_ua" not in run.figures
    assert "error_pct" not in run.figures


# OUTPUTS AFTER DONE


def test_deeper_dip_last(ngspice, case):
    # 2% on output 0 and 3% on output 3
    text = case("calibrate_known.sp").replace(DIP0, DIP0.replace("19.497u", "19.698u"))
    text = text.replace(DIP3, DIP3.replace("19.502u", "19.303u"))
    run = ngspice(text)
    assert run.figures["done_settled_pct"] == pytest.approx(3.0, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(19.303, abs=0.001)


def test_overshoot_counts_as_a_deviation(ngspice, case):
    # 4% above output 1's final value over the same three windows as the dip of output 0
    text = case("calibrate_known.sp").replace(
        "ibranch1 0 out1 pwl(0 0 54.5115u 0 54.5125u 19.7u)",
        "ibranch1 0 out1 pwl(0 0 54.5115u 0 54.5125u 19.7u 55.0125u 19.7u 55.1125u 20.488u 55.4125u 20.488u "
        "55.5125u 19.7u)")
    run = ngspice(text)
    assert run.figures["done_settled_pct"] == pytest.approx(4.0, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(19.497, abs=0.001)


def test_dip_before_done_is_not_counted(ngspice, case):
    # Output 2 at half its final value until 1 ns before done rises
    text = case("calibrate_known.sp").replace(
        "ibranch2 0 out2 pwl(0 0 54.5115u 0 54.5125u 20.4u)",
        "ibranch2 0 out2 pwl(0 0 50u 0 50.001u 10.2u 54.5115u 10.2u 54.5125u 20.4u)")
    run = ngspice(text)
    assert run.figures["done_settled_pct"] == pytest.approx(3.0, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(19.497, abs=0.001)


SPIKE = "56.0125u 19.7u 56.04u 19.7u 56.041u {high}u 56.042u 19.7u 56.043u {low}u 56.044u 19.7u"


def with_spike(text, high, low):
    """Output 1 with a spike of 1 ns up, then one of 1 ns down, inside one window."""
    return text.replace("ibranch1 0 out1 pwl(0 0 54.5115u 0 54.5125u 19.7u)",
                        "ibranch1 0 out1 pwl(0 0 54.5115u 0 54.5125u 19.7u "
                        + SPIKE.format(high=high, low=low) + ")")


def test_spike_pair_without_charge_is_not_counted(ngspice, case):
    run = ngspice(with_spike(case("calibrate_known.sp"), 219.7, -180.3))
    assert run.figures["done_settled_pct"] == pytest.approx(3.0, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(19.497, abs=0.001)


def test_spike_with_charge_counts(ngspice, case):
    # 200 uA over a 2 ns triangle adds 2 uA to its window: 2 / 19.7 = 10.15%
    run = ngspice(with_spike(case("calibrate_known.sp"), 219.7, 19.7))
    assert run.figures["done_settled_pct"] == pytest.approx(200 / 19.7, abs=0.001)


def test_late_dip_counts(ngspice, case):
    # 0.796 uA on output 3 at 15 us after done, inside the window of its final value, which it
    # lowers by 0.796 * 0.4 / 10 uA: (19.9 - 0.03184 - 19.104) / (19.9 - 0.03184) = 3.846%
    late = "69.5125u 19.9u 69.6125u 19.104u 69.9125u 19.104u 70.0125u 19.9u"
    run = ngspice(case("calibrate_known.sp").replace(DIP3, late))
    assert run.figures["done_settled_pct"] == pytest.approx(3.846, abs=0.001)
    assert run.figures["out_low_ua"] == pytest.approx(19.104, abs=0.001)
