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


LATCH = """    always_latch
        if (!reset_n)
            range_latched = range_5u;"""


def test_range_without_latch_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", LATCH, "    assign range_latched = range_5u;")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "range frozen from the 20 uA range: range latch" in run.output
    assert "range frozen from the 5 uA range: range latch" in run.output
    assert run.figures["failures"] > 0


def test_range_latch_blind_to_enable_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", LATCH, LATCH.replace("!reset_n", "!rst_n"))
    run = run_benches(copy)
    assert run.returncode == 0
    assert "range followed in reset: range latch" in run.output
    assert "range change in an en pulse: range latch" in run.output
    assert "FAILED range change in an rst_n pulse" not in run.output
    assert run.figures["failures"] > 0


def test_clocked_range_register_gives_one_unknown(copy):
    edit(copy / "rtl" / "tismira_cal.sv", LATCH,
         "    always_ff @(posedge clk)\n        if (!reset_n)\n            range_latched <= range_5u;")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "UNKNOWN range_latched" in run.output
    assert run.figures["unknowns"] == 1
    assert run.figures["failures"] > 0


def test_unused_phase_held_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "                phase_next  = SETTLE;\n                settle_next = 3'd0;",
         "                phase_next  = phase;\n                settle_next = 3'd0;")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "unused phase 6 in the search: return to SETTLE" in run.output
    assert "unused phase 7 after done: return to SETTLE" in run.output
    assert run.figures["failures"] > 0


def test_restart_without_start_codes_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "            if (restart)\n                trim <= {4{5'b10000}};\n", "")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "unused phase 6 in the search: return to SETTLE" in run.output
    assert run.figures["failures"] > 0


def test_deliver_kept_through_reset_fails_the_bench(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "            deliver <= 1'b0;\n", "")
    run = run_benches(copy)
    assert run.returncode == 0
    assert "rst_n low in RELEASE: return to SETTLE" in run.output
    assert "en low in RECOVER: return to SETTLE" in run.output
    assert run.figures["failures"] > 0


def test_compile_error_fails(copy):
    edit(copy / "rtl" / "tismira_cal.sv", "endmodule", "")
    run = run_benches(copy)
    assert run.returncode != 0


def test_missing_figure_fails(copy):
    edit(copy / "benches" / "logic" / "tismira_cal_reset_tb.sv", '"unknowns = %0d"', '"unknown bits: %0d"')
    run = run_benches(copy)
    assert run.returncode != 0
    assert "unknowns" not in run.figures
