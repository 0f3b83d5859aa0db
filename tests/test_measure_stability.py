import math

import numpy
import pytest


def two_pole_margin(gain, first_pole, second_pole):
    frequency = numpy.logspace(3, 10, 700001)
    loop = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
    crossing = numpy.argmin(abs(abs(loop) - 1))
    return 180 + math.degrees(numpy.angle(loop[crossing]))


def test_known_margin(ngspice, case):
    run = ngspice(case("stability_known.sp"))
    assert not run.errors
    assert run.figures["phase_margin_deg"] == pytest.approx(two_pole_margin(100, 1e5, 20e6), abs=0.5)


def test_lower_second_pole_lowers_margin(ngspice, case):
    text = case("stability_known.sp").replace("cpole b 0 7.9577p", "cpole b 0 31.831p")
    run = ngspice(text)
    assert run.figures["phase_margin_deg"] == pytest.approx(two_pole_margin(100, 1e5, 5e6), abs=0.5)


def test_positive_feedback_gives_no_margin(ngspice, case):
    text = case("stability_known.sp").replace("gstage a 0 sense mid 1m", "gstage 0 a sense mid 1m")
    run = ngspice(text)
    assert "phase_margin_deg" not in run.figures


def test_railed_sense_gives_no_margin(ngspice, case):
    text = case("stability_known.sp").replace("vmid mid 0 0.6", "vmid mid 0 1.6")
    run = ngspice(text)
    assert "phase_margin_deg" not in run.figures


def test_missing_injection_fails(ngspice, case):
    text = case("stability_known.sp").replace("iinject 0 sense dc 0 ac 0\n", "")
    run = ngspice(text)
    assert run.errors
    assert "phase_margin_deg" not in run.figures
