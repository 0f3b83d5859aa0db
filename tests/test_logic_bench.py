import os
import shutil
import subprocess

import pytest

from conftest import ROOT, Run


@pytest.fixture
def copy(tmp_path):
    """The sequencer and its benches in a folder of their own, to be changed before a run."""
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    shutil.copytree(ROOT / "benches" / "logic", tmp_path / "benches" / "logic")
    return tmp_path


def run_benches(folder):
    result = subprocess.run(["bash", "benches/logic/run.sh"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder / "out")},
                            timeout=300)
    run = Run(result.stdout)
    run.returncode = result.returncode
    return run


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_sequencer_passes(copy):
    run = run_benches(copy)
    assert run.returncode == 0
    assert run.figures == {"failures": 0, "unknowns": 0}


def test_short_settle_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "SETTLE_LAST = 3'd5;", "SETTLE_LAST = 3'd4;")
    run = run_benches(copy)
    assert run.returncode == 0
    assert run.figures["failures"] > 0
    assert run.figures["unknowns"] == 0


def test_done_on_the_edge_that_drops_cal_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "done    <= (phase_next == FINISHED);",
         "done    <= (phase_next == RELEASE) || (phase_next == RECOVER) || (phase_next == FINISHED);")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "done at cycle 51" in run.output
    assert run.figures["failures"] > 0


def test_cal_held_until_done_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "cal     <= (phase_next == SETTLE) || (phase_next == SEARCH) || (phase_next == DELIVER);",
         "cal     <= (phase_next != FINISHED);")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "sequence schedule" in run.output
    assert run.figures["failures"] > 0


def test_missing_reset_of_one_code_gives_five_unknowns(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "trim <= {4{5'b10000}};", "trim[19:5] <= {3{5'b10000}};")
    run = run_benches(copy)
    assert run.returncode == 0
    assert run.figures["unknowns"] == 5


def test_compile_error_fails(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "endmodule", "")
    run = run_benches(copy)
    assert run.returncode != 0


def test_missing_figure_fails(copy):
    edit(copy / "benches" / "logic" / "tismira_cal_reset_tb.sv", '"unknowns = %0d"', '"unknown bits: %0d"')
    run = run_benches(copy)
    assert run.returncode != 0
    assert "unknowns" not in run.figures
