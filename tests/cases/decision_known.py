import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
import decision  # noqa: E402

UNIT = 0.2e-6  # A
SENSITIVITY = 3e6  # V/A, 3 mV per nA
THRESHOLD = 2e-3  # V
OFFSET = -2e-9  # A, the branch seems smaller
SWING = 1e-9  # A, every other group of decisions above the offset and every other below it
LEVEL = 1.8
TRIP = 0.63
RETURN = 10e-9  # s, sense back at the trip point once the autozero switch closes


def waveform(offset=OFFSET, swing=SWING, threshold=THRESHOLD):
    """Sense and below for the decision run's schedule, as wrdata writes them.

    Each measured decision moves sense by the sensitivity times its offset and its disturbance,
    plus the threshold, so that the measurement reads back offset and swing exactly.
    """
    points = [(0.0, TRIP, LEVEL)]
    for index, evaluation in enumerate(decision.schedule(UNIT)):
        group = index // 3
        shift = offset + (swing if group % 2 == 0 else -swing) if evaluation.near else 0.0
        move = SENSITIVITY * (evaluation.offset + shift) + (threshold if evaluation.near else 0.0)
        below = 0.0 if move > threshold else LEVEL
        opens = evaluation.opens + decision.LOGIC_DELAY
        closes = evaluation.opens + decision.PERIOD + decision.LOGIC_DELAY
        points += [(opens, TRIP, LEVEL), (opens + 1e-9, TRIP, below), (evaluation.sample, TRIP + move, below),
                   (closes, TRIP + move, below), (closes + RETURN, TRIP, LEVEL)]
    points.append((decision.stop_time(decision.schedule(UNIT)), TRIP, LEVEL))
    return points


def text(points):
    rows = [f"# Made by tests/cases/decision_known.py", " ".join(decision.COLUMNS)]
    rows += [f" {time:.10e}  {sense:.10e}  {below:.10e}" for time, sense, below in points]
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    (pathlib.Path(__file__).parent / "decision_known.txt").write_text(text(waveform()))
