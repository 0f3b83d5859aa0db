import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import mismatch  # noqa: E402
import record  # noqa: E402

CORNER = {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -20}
WIDE, LOW = record.RANGES


def known_row(span=WIDE, name="model_command_known.log", corner=CORNER):
    return record.corner_row(corner, span, (CASES / name).read_text())


# CORNER RECORD

def test_corner_row_known_answer():
    row = known_row()
    assert "failure" not in row
    assert row["range"] == "20u"
    assert row["code_error"] == 1
    assert record.codes(row, "model_code") == "14 14 14 14"
    assert record.codes(row, "code") == "14 14 15 14"
    assert row["yield_pct"] == 99.87
    assert row["worst_error_pct"] == 1.1611
    assert (row["draw_code_min"], row["draw_code_max"]) == (7, 22)
    assert row["step_3sigma_lsb"] == 0.3796
    assert row["error_agreement_pp"] == 0.0330


def test_corner_row_in_the_5ua_range():
    row = known_row(LOW, "model_command_known_5u.log")
    assert "failure" not in row
    assert row["range"] == "5u"
    assert record.codes(row, "code") == "15 15 16 15"
    assert row["error_agreement_pp"] == 0.0142
    assert row["worst_error_pct"] == 2.6104


def test_run_folders_of_both_ranges():
    assert record.run_folder("ss_cold", WIDE) == "ss_cold"
    assert record.run_folder("ss_cold", LOW) == "ss_cold_range_5u_1"


def test_render_puts_each_range_in_its_own_table():
    rows = [known_row(), known_row(LOW, "model_command_known_5u.log")]
    for order in (rows, rows[::-1]):
        text = record.render(order)
        wide, low = text.index("The 20 uA range\n---"), text.index("The 5 uA range\n---")
        assert wide < low
        assert text.index("     - 14 14 15 14") < low < text.index("     - 15 15 16 15")
        assert text.index("     - 0.033\n") < low < text.index("     - 0.014\n")
        assert "Every corner's run completed in both ranges." in text


def test_render_keeps_failed_corners():
    good = known_row()
    bad = record.corner_row(dict(CORNER, name="ff_hot"), WIDE, "model bench: not set: SIGNOFF_DIR\n")
    low = known_row(LOW, "model_command_known_5u.log")
    for rows in ([good, bad, low], [low, bad, good]):
        text = record.render(rows)
        assert "     - failed: model bench: not set: SIGNOFF_DIR\n" in text
        assert "The run failed at ff_hot (20u)" in text
        assert "     - 14 14 15 14" in text
        assert "     - 99.87" in text
        assert "     - 7 to 22" in text
        assert "     - 0.380" in text
        assert "     - 99.62" in text


def test_columns_and_figures_agree():
    assert len(record.FIGURES) == len(set(record.FIGURES))
    assert "error_agreement_pp" in record.FIGURES
    for _, columns in record.TABLES:
        head = record.table([known_row()], columns).split("   * - ")[1]
        assert head.count("     - ") == len(columns) + 1
    assert sum(len(columns) for _, columns in record.TABLES) == len(record.COLUMNS)


def test_render_gives_spread_and_decisions_of_each_range():
    text = record.render([known_row(LOW, "model_command_known_5u.log"), known_row()])
    low = text.index("The 5 uA range\n---")
    assert text.index("     - 1.069, 0.947, 0.974") < low < text.index("     - 1.120, 0.910, 1.230")
    assert text.index("     - -1.46, 2.57") < low < text.index("     - -0.76, 0.41")
    assert text.index("     - 1.209\n") < low < text.index("     - 2.700\n")
    assert text.rstrip().endswith(record.NOTES.read_text().rstrip())


def test_corner_row_missing_spread_ratio_fails():
    text = (CASES / "model_command_known.log").read_text().replace("sink_ratio = 0.9742\n", "")
    row = record.corner_row(CORNER, WIDE, text)
    assert "sink_ratio" in row["failure"]


def test_corner_row_without_log_fails():
    row = record.corner_row(CORNER, LOW, None)
    assert row["failure"] == "no command.log"


def test_corner_row_missing_figure_fails():
    text = (CASES / "model_command_known.log").read_text().replace("worst_error_pct = ", "worst_pct = ")
    row = record.corner_row(CORNER, WIDE, text)
    assert "worst_error_pct" in row["failure"]


def test_corner_row_missing_agreement_fails():
    text = (CASES / "model_command_known_5u.log").read_text().replace("error_agreement_pp = 0.0142\n", "")
    row = record.corner_row(CORNER, LOW, text)
    assert "error_agreement_pp" in row["failure"]


def test_corner_row_garbled_figure_fails():
    text = (CASES / "model_command_known.log").read_text().replace("yield_pct = 99.87", "yield_pct = 99.8.7")
    row = record.corner_row(CORNER, WIDE, text)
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
