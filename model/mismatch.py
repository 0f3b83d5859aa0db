import math
import os
import pathlib
import re
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "mismatch"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
COUNT = 400
SEED = 1
STRONG = 16  # current scale of the second operating point, where a beta term would show

# DEVICES
# Each size at about the current density that it carries in the circuit.
SIZES = [
    ("pfet_01v8", 2.0, 5.0, 0.2e-6),  # trim unit
    ("pfet_01v8", 10.5, 1.0, 4.25e-6),  # main mirror finger
    ("nfet_01v8", 4.0, 14.0, 1.0e-6),  # sink and reference unit
]


def deck():
    lines = ["Threshold matching of the kit's devices, diode-connected at a fixed current",
             f".lib {LIBRARY} tt_mm",
             f".option seed={SEED}",
             ".temp 27",
             "vsupply vdd 0 1.8",
             "vscale scale 0 1"]
    for group, (device, width, length, current) in enumerate(SIZES):
        junction = f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
        for n in range(COUNT):
            node = f"g{group}_{n}"
            if device.startswith("p"):
                lines.append(f"X{node} {node} {node} vdd vdd sky130_fd_pr__{device} w={width} l={length} {junction}")
                lines.append(f"B{node} {node} 0 i = {current:g} * v(scale)")
            else:
                lines.append(f"X{node} {node} {node} 0 0 sky130_fd_pr__{device} w={width} l={length} {junction}")
                lines.append(f"B{node} vdd {node} i = {current:g} * v(scale)")
    lines += [".control", "set num_threads=1", "set width=200"]
    for scale in (1, STRONG):
        lines.append(f"alter vscale = {scale}")
        lines.append("op")
        for group in range(len(SIZES)):
            for n in range(COUNT):
                lines.append(f'echo "gate {scale} {group} {n} $&v(g{group}_{n})"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread(output, scale, group):
    pattern = re.compile(rf"^gate {scale} {group} (\d+) (\S+)$", re.M)
    values = {int(match[1]): float(match[2]) for match in pattern.finditer(output)}
    if len(values) != COUNT:
        raise ValueError(f"{len(values)} gate voltages of {COUNT} for size {group} at scale {scale}")
    return float(numpy.std(list(values.values()), ddof=1))


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "mismatch.sp").write_text(deck())
    result = subprocess.run(["ngspice", "-b", "mismatch.sp"], cwd=FOLDER, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (FOLDER / "mismatch.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
        print("ngspice failed, see build/mismatch/mismatch.log", file=sys.stderr)
        return 1

    pooled = {}
    for group, (device, width, length, current) in enumerate(SIZES):
        area = math.sqrt(width * length)
        weak, strong = (spread(output, scale, group) * 1e3 * area for scale in (1, STRONG))
        name = f"{device}_w{width:g}_l{length:g}".replace(".", "p")
        print(f"avt_{name}_mv_um = {weak:.4f}")
        print(f"avt_{name}_strong_mv_um = {strong:.4f}")
        pooled.setdefault(device, []).append(weak)
    for device, values in pooled.items():
        print(f"avt_{device}_mv_um = {math.sqrt(numpy.mean(numpy.square(values))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
