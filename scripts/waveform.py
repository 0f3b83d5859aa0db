#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
NODES = ["v(xdut.xcore.sense)", "v(xdut.az)", "v(done)", "v(rst_n)"] + [f"v(xdut.sel{branch})" for branch in range(4)] \
    + [f"v(xdut.park{branch})" for branch in range(4)] + [f"i(vout{branch})" for branch in range(4)] + ["v(xdut.xcore.vbp)"]


def read_ascii_raw(path):
    text = path.read_text()
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", text.split("Values:")[0])
    numbers = numpy.array(text.split("Values:")[1].split(), dtype=object)
    count = len(names)
    rows = []
    index = 0
    while index < len(numbers):
        rows.append([float(value) for value in numbers[index + 1:index + 1 + count]])
        index += count + 1
    data = numpy.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def start_rerun(folder, name, nodes, change=None):
    """Start the calibrate deck that signoff left in folder again, with nodes written to NAME.raw.

    The run reads the .spiceinit of that signoff run, so that ngspice behaves as it did there.
    """
    deck = (folder / "run.sp").read_text()
    deck, saves = re.subn(r"(?m)^save .*$", "save " + " ".join(nodes), deck, count=1)
    deck, runs = re.subn(r"(?m)^(tran .*)$", rf"\1\nset filetype=ascii\nwrite {name}.raw", deck, count=1)
    if saves != 1 or runs != 1:
        raise ValueError(f"{folder / 'run.sp'}: no calibrate run to repeat")
    if change:
        deck = change(deck)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.raw").unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parent.parent.parent / "spice"))
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)


def extracted_blocks(cells):
    """The drawn blocks that a run's cells.spice holds as Magic's extraction."""
    return [cell for cell in ("tismira_array", "tismira_refsink") if f"* {cell}, extracted by Magic" in cells]


# Usage: waveform.py [CORNER [RUN_FOLDER]], where RUN_FOLDER is the --out folder of a
# 'signoff sim signoff/tismira.toml calibrate' run; the plot goes to doc/calibrate_CORNER.png.
def main(corner="tt", run_folder="build/signoff/tismira.sim.calibrate"):
    folder = ROOT / run_folder / "spec" / "calibrate" / corner
    try:
        process = start_rerun(folder, "waveform", NODES)
    except (OSError, ValueError) as error:
        sys.exit(f"{error}: run 'signoff sim signoff/tismira.toml calibrate --corner {corner} --samples 0' first")
    raw = folder / "waveform.raw"
    if process.wait() or not raw.exists():
        sys.exit((folder / "waveform.log").read_text()[-4000:])
    data = read_ascii_raw(raw)
    time = data["time"] * 1e6

    figure, axes = plt.subplots(4, 1, figsize=(10, 9), sharex=True)
    axes[0].plot(time, data["v(xdut.xcore.sense)"], linewidth=0.7, label="sense")
    axes[0].plot(time, data["v(xdut.az)"] * 0.1 + 0.2, linewidth=0.7, label="az (scaled)")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    for branch in range(4):
        axes[1].plot(time, data[f"v(xdut.sel{branch})"] + 2.2 * branch, linewidth=0.7, label=f"sel{branch}")
        axes[1].plot(time, data[f"v(xdut.park{branch})"] + 2.2 * branch, "--", linewidth=0.7, label=f"park{branch}")
    axes[1].set_ylabel("sel, park (offset)")
    axes[1].legend(loc="upper right", ncol=4, fontsize=7)
    axes[2].plot(time, data["v(rst_n)"], linewidth=0.7, label="rst_n")
    axes[2].plot(time, data["v(done)"], linewidth=0.7, label="done")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper left")
    for branch in range(4):
        axes[3].plot(time, data[f"i(vout{branch})"] * 1e6, linewidth=0.7, label=f"out{branch}")
    axes[3].set_ylabel("uA")
    axes[3].set_xlabel("time (us)")
    axes[3].legend(loc="upper left", ncol=4)
    drawn = extracted_blocks((folder / "cells.spice").read_text())
    netlist = f"{' and '.join(drawn)} extracted, the rest schematic" if drawn else "schematic"
    figure.suptitle(f"Calibrate bench, whole circuit on transistors, {netlist}, corner {corner}")
    figure.tight_layout()
    output = ROOT / "doc" / f"calibrate_{corner}.png"
    figure.savefig(output, dpi=80)
    print(f"wrote {output.relative_to(ROOT)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
