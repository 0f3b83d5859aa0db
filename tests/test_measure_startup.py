import pytest


def test_known_answer(ngspice, case):
    run = ngspice(case("startup_known.sp"))
    assert not run.errors
    assert run.figures["settle_us"] == pytest.approx(3.684, abs=0.01)
    assert run.figures["pin_max_v"] == pytest.approx(1.25, abs=0.005)
    assert run.figures["pin_headroom_v"] == pytest.approx(0.55, abs=0.005)


def test_slowest_line_first(ngspice, case):
    text = case("startup_known.sp").replace("(time - v(start)) / 0.3u", "(time - v(start)) / 1.5u")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(1.5 * 3.912, abs=0.02)


def test_slowest_line_last(ngspice, case):
    text = case("startup_known.sp").replace("(time - v(start)) / 0.2u", "(time - v(start)) / 1.2u")
    run = ngspice(text)
    assert run.figures["settle_us"] == pytest.approx(1.2 * 4.605, abs=0.02)


def test_pin_above_supply_gives_negative_headroom(ngspice, case):
    text = case("startup_known.sp").replace("1.25 * time / 1.1m", "2.3 * time / 1.1m")
    run = ngspice(text)
    assert run.figures["pin_headroom_v"] == pytest.approx(-0.5, abs=0.005)


def test_missing_line_gives_no_settling(ngspice, case):
    text = case("startup_known.sp").replace("bvbpc vbpc 0", "bvbpc other 0")
    run = ngspice(text)
    assert "settle_us" not in run.figures
