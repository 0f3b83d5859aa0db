import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import mismatch  # noqa: E402
import record  # noqa: E402

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -20}


# CORNER RECORD

def test_corner_row_known_answer():
    row = record.corner_row(CORNER, 0, (CASES / "model_command_known.log").read_text())
    assert "failure" not in row
    assert row["code_error"] == 1
    assert record.codes(row, "model_code") == "14 14 14 14"
    assert record.codes(row, "code") == "14 14 15 14"
    assert row["yield_pct"] == 99.87
    assert row["worst_error_pct"] == 1.1611
    assert (row["draw_code_min"], row["draw_code_max"]) == (7, 22)
    assert row["step_3sigma_lsb"] == 0.3796


def test_render_keeps_failed_corners():
    good = record.corner_row(CORNER, 0, (CASES / "model_command_known.log").read_text())
    bad = record.corner_row(dict(CORNER, name="ff_hot"), 1, "model ff_hot: the command of bench model exited with 1\n")
    for rows in ([good, bad], [bad, good]):
        text = record.render(rows)
        assert "failed: signoff sim exited with 1 (model ff_hot: the command of bench model exited with 1)" in text
        assert "The run failed at ff_hot" in text
        assert "     - 14 14 15 14" in text
        assert "     - 99.87" in text
        assert "     - 7 to 22" in text
        assert "     - 0.380" in text


def test_corner_row_missing_figure_fails():
    text = (CASES / "model_command_known.log").read_text().replace("worst_error_pct = ", "worst_pct = ")
    row = record.corner_row(CORNER, 0, text)
    assert "worst_error_pct" in row["failure"]


def test_corner_row_garbled_figure_fails():
    text = (CASES / "model_command_known.log").read_text().replace("yield_pct = 99.87", "yield_pct = 99.8.7")
    row = record.corner_row(CORNER, 0, text)
    assert "yield_pct" in row["failure"]


# THRESHOLD SPREAD

def gates(values, scale=1, group=0):
    return "".join(f"gate {scale} {group} {n} {value}\n" for n, value in enumerate(values))


def test_spread_known_answer():
    values = [0.7 + (0.001 if n % 2 else -0.001) for n in range(mismatch.COUNT)]
    sigma = 0.001 * (mismatch.COUNT / (mismatch.COUNT - 1)) ** 0.5
    assert mismatch.spread(gates(values), 1, 0) == pytest.approx(sigma, rel=1e-9)
    assert mismatch.spread(gates([2 * value for value in values]), 1, 0) == pytest.approx(2 * sigma, rel=1e-9)


def test_spread_reads_its_own_group_and_scale():
    text = gates([0.7] * mismatch.COUNT, 1, 0) + gates([0.7, 0.8] * (mismatch.COUNT // 2), 16, 0)
    assert mismatch.spread(text, 1, 0) == 0
    assert mismatch.spread(text, 16, 0) > 0.05


def test_spread_missing_device_fails():
    text = gates([0.7] * (mismatch.COUNT - 1))
    with pytest.raises(ValueError):
        mismatch.spread(text, 1, 0)
