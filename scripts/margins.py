#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

SENTINEL = -999
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
MARGIN = re.compile(r"^margin (\w+) (\w+) (\S+) (\S+)\s*$")
PARAM = re.compile(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$")

# OPERATING POINTS
# top and bottom deliver with every output at vdd - 0.5 V or 0.3 V. trip calibrates branch 0 with
# the autozero switch closed, so sense rests at the comparator's trip point with the sink on.
POINTS = {
    "top": ["alter vcal = 0", "alter vdeliver = $&high"]
    + [f"alter vout{branch} = $&top" for branch in range(4)],
    "bottom": ["alter vcal = 0", "alter vdeliver = $&high"]
    + [f"alter vout{branch} = 0.3" for branch in range(4)],
    "trip": ["alter vdeliver = 0", "alter vcal = $&high", "alter vsel0 = $&high", "alter vpark0 = 0",
             "alter vaz = $&high"] + [f"alter vout{branch} = 0.6" for branch in range(4)],
}
POINT_NAMES = {"top": "delivering, outputs at vdd - 0.5 V", "bottom": "delivering, outputs at 0.3 V",
               "trip": "calibrating, sense at the trip point"}

# DEVICES
# Name, instance under xcore.xopen, kind, operating point, ranges in which it conducts, ranges in
# which it runs below its saturation voltage by design, and its row in the table. In a series
# stack every device but the one at the drain end runs in triode.
BOTH = (0, 1)
DEVICES = [
    ("main_finger", "xarray.xb0.xmain_0", "pfet", "top", BOTH, (), "main mirror finger XMAIN_0"),
    ("main_finger", "xarray.xb0.xmain_0", "pfet", "bottom", BOTH, (), "main mirror finger XMAIN_0"),
    ("main_finger", "xarray.xb0.xmain_0", "pfet", "trip", BOTH, (), "main mirror finger XMAIN_0"),
    ("trim_unit", "xarray.xb0.xleg{leg}_0", "pfet", "top", BOTH, (), "trim unit of the highest leg on"),
    ("trim_unit", "xarray.xb0.xleg{leg}_0", "pfet", "trip", BOTH, (), "trim unit of the highest leg on"),
    ("output_cascode", "xarray.xb0.xcout", "pfet", "top", BOTH, (), "output cascode XCOUT"),
    ("output_cascode", "xarray.xb0.xcout", "pfet", "bottom", BOTH, (), "output cascode XCOUT"),
    ("calibration_cascode", "xarray.xb0.xccal", "pfet", "trip", BOTH, (), "calibration cascode XCCAL on sense"),
    ("parked_cascode", "xarray.xb1.xccal", "pfet", "trip", BOTH, (), "calibration cascode XCCAL on park"),
    ("feeder_vbp", "xbias.xmf1", "nfet", "top", BOTH, (), "vbp feeder XMF1"),
    ("feeder_vbpc", "xbias.xmf2", "nfet", "top", BOTH, (), "vbpc feeder XMF2"),
    ("diode_finger", "xbias.xmp1_0", "pfet", "top", BOTH, (), "vbp diode's mirror finger XMP1_0"),
    ("diode_unit", "xbias.xmp1_u", "pfet", "top", BOTH, (), "vbp diode's mirror units XMP1_U"),
    ("diode_cascode", "xbias.xmp2", "pfet", "top", BOTH, (), "vbp diode's cascode XMP2"),
    ("diode_finger_5u", "xbias.xmp1b_0", "pfet", "top", (1,), (), "5 uA section's mirror finger XMP1B_0"),
    ("diode_cascode_5u", "xbias.xmp2b", "pfet", "top", (1,), (), "5 uA section's cascode XMP2B"),
    ("replica_mirror_s0", "xbias.xmp3_s0", "pfet", "top", BOTH, BOTH, "vbpc replica's mirror XMP3_S0, at vdd"),
    ("replica_mirror_s1", "xbias.xmp3_s1", "pfet", "top", BOTH, BOTH, "vbpc replica's mirror XMP3_S1, at p3"),
    ("replica_mirror_unit", "xbias.xmp3_u", "pfet", "top", BOTH, BOTH, "vbpc replica's mirror units XMP3_U"),
    ("replica_cascode_0", "xbias.xmp4_0", "pfet", "top", BOTH, BOTH, "vbpc cascode replica XMP4_0, at p3"),
    ("replica_cascode_5", "xbias.xmp4_5", "pfet", "top", BOTH, (), "vbpc cascode replica XMP4_5, at vbpc"),
    ("vbnc_replica_xmn3", "xbias.xmn3", "nfet", "top", BOTH, (1,), "vbnc replica XMN3"),
    ("vbnc_replica_xmn4", "xbias.xmn4", "nfet", "top", (0,), (), "vbnc replica XMN4"),
    ("vbnc_replica_xmn4l", "xbias.xmn4l", "nfet", "top", (1,), (), "vbnc replica XMN4L"),
    ("reference_diode", "xsink.xmr1", "nfet", "trip", BOTH, (), "reference diode XMR1"),
    ("reference_cascode", "xsink.xmr2", "nfet", "trip", BOTH, (), "reference cascode XMR2"),
    ("sink_unit", "xsink.xmk1", "nfet", "trip", BOTH, (), "sink half XMK1"),
    ("sink_cascode", "xsink.xmk2", "nfet", "trip", BOTH, (), "sink cascode XMK2"),
    ("joining_unit", "xsink.xmj1", "nfet", "trip", BOTH, (), "joining half XMJ1"),
    ("joining_cascode_sense", "xsink.xmj2", "nfet", "trip", (0,), (), "joining cascode to sense XMJ2"),
    ("joining_cascode_diode", "xsink.xmj3", "nfet", "trip", (1,), (), "joining cascode to the diode XMJ3"),
    ("comparator_input", "xcomparator.xmin", "nfet", "trip", BOTH, (), "comparator input XMin"),
    ("comparator_load", "xcomparator.xmload", "pfet", "trip", BOTH, (), "comparator load XMload"),
    ("comparator_load_5u", "xcomparator.xmload_1", "pfet", "trip", (1,), (), "comparator load XMload_1"),
]
NODES = ["sense", "vbp", "vbpc", "vbnc"]


def deck_parameters(text):
    """The last value of each .param line of one name, as ngspice takes it."""
    values = {}
    for name, value in PARAM.findall(text):
        values[name] = value
    return values


def selected(range_5u):
    return [device for device in DEVICES if range_5u in device[4]]


def control_block(range_5u, leg):
    lines = [".control", "setplot const", "if vecmin(codes) >= 0", "let top = high - 0.5"]
    for point, alters in POINTS.items():
        lines += ["", f"* {point.upper()}"] + alters + ["setplot const", "op"]
        for node in NODES:
            lines += [f"let node_value = v(xcore.{node})", f'echo "{point}_{node}_v = $&node_value"']
        for name, path, kind, where, *_ in selected(range_5u):
            if where != point:
                continue
            instance = f"@m.xcore.xopen.{path.format(leg=leg)}.msky130_fd_pr__{kind}_01v8"
            lines += [f"let vds_value = {SENTINEL}", f"let vdsat_value = {SENTINEL}",
                      f"let vds_value = {instance}[vds]", f"let vdsat_value = {instance}[vdsat]",
                      f'echo "margin {point} {name} $&vds_value $&vdsat_value"']
    return lines + ["end", ".endc"]


def margin_deck(run_text, leg):
    """The run's deck with its trim search kept and every later control block replaced by ours.

    signoff strips the deck's comments, so the search is found by the line that prints code0.
    """
    lines = run_text.splitlines()
    search = next((index for index, line in enumerate(lines) if 'echo "code0 = ' in line), None)
    if search is None:
        raise ValueError("the deck has no DC trim search")
    end = next(index for index in range(search, len(lines)) if lines[index].strip().lower() == ".endc")
    kept = lines[:end + 1]
    rest = lines[end + 1:]
    tail = []
    inside = False
    for line in rest:
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word != ".end":
            tail.append(line)
    range_5u = round(float(deck_parameters(run_text)["range_5u"]))
    return "\n".join(kept + control_block(range_5u, leg) + tail + [".end", ""])


def read_margins(output, range_5u):
    """Margins in mV, |vds| - |vdsat|, by operating point and device, from an ngspice log."""
    wanted = {(device[3], device[0]) for device in selected(range_5u)}
    margins = {}
    for line in output.splitlines():
        match = MARGIN.match(line.strip())
        if not match:
            continue
        point, name, vds, vdsat = match[1], match[2], float(match[3]), float(match[4])
        if SENTINEL in (vds, vdsat) or not math.isfinite(vds - vdsat):
            raise ValueError(f"{name} at {point}: no device parameter")
        if (point, name) in wanted:
            margins[(point, name)] = (abs(vds) - abs(vdsat)) * 1000
    missing = wanted - margins.keys()
    if missing:
        raise ValueError(f"no margin for {sorted(missing)}")
    return margins


def read_figures(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return figures


def least(margins, range_5u):
    """The smallest margin of a device meant to run in saturation, with its point and name."""
    saturated = [(margins[(device[3], device[0])], device[3], device[0]) for device in selected(range_5u)
                 if range_5u not in device[5]]
    return min(saturated)


def top_leg(code):
    """The most significant bit that is on, whose unit stands for the trim units."""
    if not 1 <= code <= 31:
        raise ValueError(f"code {code} has no leg on")
    return int(code).bit_length() - 1


def start_file_folder(folder):
    """The folder of the start-up file that signoff wrote for the run, found above the run folder."""
    for parent in folder.resolve().parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice"
    raise FileNotFoundError(f"{folder}: no spice/.spiceinit above the run folder")


def measure(folder):
    run_text = (folder / "run.sp").read_text()
    range_5u = round(float(deck_parameters(run_text)["range_5u"]))
    log = (folder / "run.log").read_text()
    figures = read_figures(log)
    if "code0" not in figures:
        raise ValueError(f"{folder}: the run found no codes")
    leg = top_leg(round(figures["code0"]))
    (folder / "margins.sp").write_text(margin_deck(run_text, leg))

    # The run's own start-up file sets the kit's compatibility mode, without which the search can
    # land on another code.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(start_file_folder(folder)))
    result = subprocess.run(["ngspice", "-b", "margins.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=1800)
    output = result.stdout + result.stderr
    (folder / "margins.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b|aborted", output, re.I):
        raise RuntimeError(f"{folder}: ngspice failed, see margins.log")
    found = read_figures(output)
    if any(found.get(f"code{branch}") != figures[f"code{branch}"] for branch in range(4)):
        raise RuntimeError(f"{folder}: the search found other codes than the run, see margins.log")
    return range_5u, leg, found, read_margins(output, range_5u)


def table(columns):
    """An RST list-table of margins in mV, one column a run, in the order given."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Device (operating point)"]
    lines += [f"     - {title}" for title, _, _ in columns]
    rows = []
    for device in DEVICES:
        key = (device[3], device[0])
        if key not in rows:
            rows.append(key)
    for point, name in rows:
        description = next(device[6] for device in DEVICES if (device[3], device[0]) == (point, name))
        lines.append(f"   * - {description} ({POINT_NAMES[point]})")
        for _, _, margins in columns:
            lines.append(f"     - {margins[(point, name)]:.0f}" if (point, name) in margins else "     - off")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="stack margins from compliance run folders")
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    arguments = parser.parse_args()
    columns = []
    for folder in arguments.folders:
        range_5u, leg, figures, margins = measure(folder)
        vdd = float(deck_parameters((folder / "run.sp").read_text())["vdd"])
        columns.append((f"{5 if range_5u else 20} uA, {vdd:.2f} V", range_5u, margins))
        print(f"{folder.name}: range_5u={range_5u}, trim unit of leg {leg}")
        for node in NODES:
            print(f"  {node}: " + ", ".join(f"{point} {figures[f'{point}_{node}_v']:.3f} V" for point in POINTS))
        for (point, name), margin in margins.items():
            print(f"  {point:6} {name:24} {margin:7.1f} mV")
        value, point, name = least(margins, range_5u)
        print(f"  least in saturation: {name} at {point}, {value:.1f} mV")
    print(table(columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
