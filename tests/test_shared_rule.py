import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_known_answers():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "shared_rule.py"), "test"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "shared_rule tests passed" in result.stdout
