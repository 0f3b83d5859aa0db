import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class Run:
    def __init__(self, output):
        self.output = output
        self.errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
        self.figures = {}
        for line in output.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    self.figures[match[1]] = float(match[2])
                except ValueError:
                    pass


INCLUDE = re.compile(r"(?im)^\.include\s+(benches/measure/\S+)\s*$")


def run_deck(text, folder):
    """Run a deck from the project root with its measurement read in, as the sign-off run does.

    ngspice takes a '$' in an included file for the start of a comment, which would cut the
    measurement's variable references, so the file is read into the deck instead.
    """
    text = INCLUDE.sub(lambda match: (ROOT / match[1]).read_text(), text)
    deck = folder / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    return Run(result.stdout + result.stderr)


@pytest.fixture
def ngspice(tmp_path):
    return lambda text: run_deck(text, tmp_path)


@pytest.fixture
def case():
    return lambda name: (CASES / name).read_text()
