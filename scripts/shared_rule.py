#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys

# PDK FIGURES
# Avt of pfet_01v8 and nfet_01v8 in mV um, from `make mismatch`.
AVT = {"p": 5.79, "n": 3.39}

# SHARED DEVICES
# Each entry is one role, offset as a whole: a group of equal fingers counts with its total area.
# The 5 uA section's copies join the role they copy.
GROUPS = {
    "20u": [
        ("XMF1", "n", ["XMF1"]),
        ("XMF2", "n", ["XMF2"]),
        ("XMP1 fingers", "p", ["XMP1_0", "XMP1_1"]),
        ("XMP1_U", "p", ["XMP1_U"]),
        ("XMP2", "p", ["XMP2"]),
        ("XMP3_S", "p", ["XMP3_S0", "XMP3_S1"]),
        ("XMP3_U", "p", ["XMP3_U"]),
        ("XMP4", "p", ["XMP4_0", "XMP4_1", "XMP4_2", "XMP4_3", "XMP4_4", "XMP4_5"]),
        ("XMP5_S", "p", ["XMP5_S0", "XMP5_S1", "XMP5_S2", "XMP5_S3"]),
        ("XMP5_U", "p", ["XMP5_U"]),
        ("XMN4", "n", ["XMN4"]),
        ("XMN3", "n", ["XMN3"]),
    ],
    "5u": [
        ("XMF1", "n", ["XMF1"]),
        ("XMF2", "n", ["XMF2"]),
        ("XMP1 fingers", "p", ["XMP1_0", "XMP1_1", "XMP1B_0", "XMP1B_1"]),
        ("XMP1_U", "p", ["XMP1_U", "XMP1B_U"]),
        ("XMP2", "p", ["XMP2", "XMP2B"]),
        ("XMP3_S", "p", ["XMP3_S0", "XMP3_S1", "XMP3B_S0", "XMP3B_S1"]),
        ("XMP3_U", "p", ["XMP3_U", "XMP3B_U"]),
        ("XMP4", "p", ["XMP4_0", "XMP4_1", "XMP4_2", "XMP4_3", "XMP4_4", "XMP4_5"]),
        ("XMP5_S", "p", ["XMP5_S0", "XMP5_S1", "XMP5_S2", "XMP5_S3"]),
        ("XMP5_U", "p", ["XMP5_U"]),
        ("XMN4L", "n", ["XMN4L"]),
        ("XMN3", "n", ["XMN3"]),
    ],
}

# MARGINS
# Device paths below the bench's core, for each state the deck reads.
CORE = "m.xcore.xopen"
PFET = "msky130_fd_pr__pfet_01v8"
NFET = "msky130_fd_pr__nfet_01v8"
SINK = {
    "20u": {"diode": ["xmr1"], "diode_cascode": ["xmr2"], "sink": ["xmk1", "xmj1"], "sink_cascode": ["xmk2", "xmj2"]},
    "5u": {"diode": ["xmr1", "xmj1"], "diode_cascode": ["xmr2", "xmj3"], "sink": ["xmk1"], "sink_cascode": ["xmk2"]},
}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def instance_area(line):
    """Gate area in um2 of one instance line, from its w and l."""
    values = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line.lower()))
    return float(values["w"]) * float(values["l"])


def subckt_lines(cells, name):
    """Line numbers of the body of one subcircuit in cells.spice."""
    lines = cells.splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return range(start + 1, end)


def offset_cells(cells, members, kind, offset_mv):
    """cells.spice with a source in series with each member's gate, raising |Vt| by offset_mv."""
    lines = cells.splitlines()
    body = subckt_lines(cells, "tismira_biasgen")
    found = {}
    for index in body:
        tokens = lines[index].split()
        if tokens and tokens[0].upper() in (m.upper() for m in members):
            found[tokens[0].upper()] = index
    missing = [m for m in members if m.upper() not in found]
    if missing:
        raise ValueError(f"not in tismira_biasgen: {', '.join(missing)}")
    # A PMOS gate moved up by the offset, or an NMOS gate moved down, is a larger |Vt|.
    volts = offset_mv * 1e-3 * (1 if kind == "p" else -1)
    area = 0.0
    for name, index in sorted(found.items(), key=lambda item: -item[1]):
        tokens = lines[index].split()
        if len(tokens) < 6 or "=" in tokens[2]:
            raise ValueError(f"unexpected instance line: {lines[index]}")
        area += instance_area(lines[index])
        gate = tokens[2]
        inner = f"gate_offset_{name.lower()}"
        tokens[2] = inner
        lines[index] = " ".join(tokens)
        lines.insert(index + 1, f"voffset_{name.lower()} {inner} {gate} {volts:.6g}")
    return "\n".join(lines) + "\n", area


def margin_lets(states, range_name):
    """Control lines that take each state's op and read |vds| - |vdsat| of every margin there."""
    out = []
    for state in states:
        if state == "cal":
            devices = [(f"{role}_{device}", f"{CORE}.xsink.{device}.{NFET}")
                       for role, names in SINK[range_name].items() for device in names]
            devices.append(("ccal_0", f"{CORE}.xarray.xb0.xccal.{PFET}"))
        else:
            devices = [(f"cout_{b}", f"{CORE}.xarray.xb{b}.xcout.{PFET}") for b in range(4)]
        for b in range(4):
            devices.append((f"main_{b}", f"{CORE}.xarray.xb{b}.xmain_0.{PFET}"))
            devices += [(f"leg{k}_{b}", f"{CORE}.xarray.xb{b}.xleg{k}_0.{PFET}") for k in range(5)]
        out.append("setplot const")
        out.append("op")
        out.append(f"echo \"plot_{state} = $curplot\"")
        for key, path in devices:
            name = f"{state}_{key}"
            out.append(f"let {name} = (abs(@{path}[vds]) - abs(@{path}[vdsat])) * 1000")
            out.append(f"echo \"{name} = $&{name}\"")
        for node in ("vbp", "vbpc", "vbnc", "sense"):
            out.append(f"let {state}_{node} = v(xcore.{node})")
            out.append(f"echo \"{state}_{node} = $&{state}_{node}\"")
        if state == "cal":
            out += ["alter vsel0 = 0", "alter vpark0 = $&high", "alter vaz = 0",
                    "alter vcal = 0", "alter vdeliver = $&high"]
            out += [f"alter vout{b} = 0.3" for b in range(4)]
        if state == "low":
            out += [f"alter vout{b} = $&top" for b in range(4)]
    return out


def measure_block(range_name):
    """Control block that replaces the compliance measurement, after the trim search."""
    lines = [".control", "setplot const", "let top = high - 0.5",
             "alter vsel0 = $&high", "alter vpark0 = 0", "alter vaz = $&high"]
    lines += margin_lets(["cal", "low", "high"], range_name)
    lines.append(".endc")
    return lines


def scratch_deck(run_sp, range_name):
    """run.sp with its compliance measurement replaced by the margin readings."""
    lines = run_sp.splitlines()
    controls = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(controls) != 3:
        raise ValueError(f"expected three control blocks in run.sp, found {len(controls)}")
    start = controls[2]
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc")
    if "let codes = vector(4)" not in "\n".join(lines[controls[1]:controls[2]]).lower():
        raise ValueError("the second control block is not the trim search")
    return "\n".join(lines[:start] + measure_block(range_name) + lines[end + 1:]) + "\n"


def parse(output):
    """Figures printed by a scratch run; an op that failed leaves the const plot current."""
    figures, plots = {}, {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match[1].startswith("plot_"):
            plots[match[1][5:]] = match[2]
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise ValueError(f"garbled figure: {line.strip()}")
    for state in ("cal", "low", "high"):
        if plots.get(state, "const") == "const":
            raise ValueError(f"operating point '{state}' failed or is missing")
    codes = [figures.get(f"code{b}") for b in range(4)]
    if None in codes:
        raise ValueError("the trim search printed no codes")
    required = [f"{state}_{device}_{b}" for state in ("cal", "low", "high") for b in range(4)
                for device in ("main", "leg0", "leg1", "leg2", "leg3", "leg4")]
    required += [f"high_cout_{b}" for b in range(4)] + ["cal_ccal_0"]
    missing = [key for key in required if key not in figures]
    for role in ("diode", "diode_cascode", "sink", "sink_cascode"):
        if not any(re.match(rf"^cal_{role}_xm\w+$", key) for key in figures):
            missing.append(f"cal_{role}")
    if missing:
        raise ValueError(f"margins missing: {', '.join(missing[:4])}")
    return figures


def margins(figures):
    """The margins in mV that count. A branch's trim unit is the smallest of its legs that are on,
    since the code, and with it the set of legs on, follows the offset."""
    codes = [int(figures[f"code{b}"]) for b in range(4)]
    kept = {}
    for key, value in figures.items():
        leg = re.match(r"^(\w+)_leg(\d)_(\d)$", key)
        if leg:
            if codes[int(leg[3])] >> int(leg[2]) & 1:
                unit = f"{leg[1]}_unit_{leg[3]}"
                kept[unit] = min(value, kept.get(unit, value))
            continue
        if re.match(r"^(cal|low|high)_(?!vbp|vbpc|vbnc|sense)", key):
            if key.startswith("low_cout"):
                continue
            kept[key] = value
    return kept


def figure(nominal, plus, minus, three_sigma):
    """The rule's figure for one device at one corner: the margin of the largest ratio."""
    worst = None
    for key, margin in nominal.items():
        if key not in plus or key not in minus:
            raise ValueError(f"margin {key} missing from an offset run")
        if margin <= 0:
            raise ValueError(f"margin {key} is {margin:.1f} mV at nominal")
        move = max(abs(plus[key] - margin), abs(minus[key] - margin))
        ratio = move / (margin / 4)
        if worst is None or ratio > worst["ratio"]:
            worst = {"margin": key, "move_mv": move, "quarter_mv": margin / 4, "ratio": ratio,
                     "sensitivity": move / three_sigma, "plus_mv": plus[key] - margin,
                     "minus_mv": minus[key] - margin}
    return worst


def run_one(folder, cells, deck, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    shutil.copy(spiceinit, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return parse(result.stdout)


def command_run(args):
    source = pathlib.Path(args.folder)
    runs = list((source / "spec" / "compliance").glob("*"))
    if len(runs) != 1:
        raise SystemExit(f"expected one compliance run in {source}, found {len(runs)}")
    run_folder = runs[0]
    match = re.match(r"^(\w+?)_range_5u_([01])(\.0)?$", run_folder.name)
    if not match:
        raise SystemExit(f"run folder {run_folder.name} has no corner and range")
    corner, range_name = match[1], "5u" if match[2] == "1" else "20u"
    spiceinit = source / "spice" / ".spiceinit"
    cells = (run_folder / "cells.spice").read_text()
    deck = scratch_deck((run_folder / "run.sp").read_text(), range_name)
    out = pathlib.Path(args.out)
    jobs = {("nominal", 0): (cells, 0.0, 0.0)}
    for name, kind, members in GROUPS[range_name]:
        _, area = offset_cells(cells, members, kind, 0.0)
        three_sigma = 3 * AVT[kind] / math.sqrt(area)
        for sign in (1, -1):
            text, _ = offset_cells(cells, members, kind, sign * three_sigma)
            jobs[(name, sign)] = (text, three_sigma, area)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {}
        for (name, sign), (text, three_sigma, area) in jobs.items():
            label = re.sub(r"\W+", "_", name.lower()) + {1: "_plus", -1: "_minus", 0: ""}[sign]
            futures[pool.submit(run_one, out / label, text, deck, spiceinit)] = (name, sign)
        for future in concurrent.futures.as_completed(futures):
            name, sign = futures[future]
            results.setdefault(name, {})[str(sign)] = future.result()
            print(f"{corner} {range_name} {name} {sign:+d} done", flush=True)
    record = {"corner": corner, "range": range_name, "devices": {}}
    record["nominal"] = results["nominal"]["0"]
    for name, kind, members in GROUPS[range_name]:
        _, three_sigma, area = jobs[(name, 1)]
        record["devices"][name] = {"area_um2": area, "three_sigma_mv": three_sigma,
                                   "plus": results[name]["1"], "minus": results[name]["-1"]}
    (out / "record.json").write_text(json.dumps(record, indent=1))


def command_report(args):
    rows = {}
    for out in args.out:
        record = json.loads((pathlib.Path(out) / "record.json").read_text())
        nominal = margins(record["nominal"])
        for name, device in record["devices"].items():
            worst = figure(nominal, margins(device["plus"]), margins(device["minus"]),
                           device["three_sigma_mv"])
            worst.update(corner=record["corner"], three_sigma_mv=device["three_sigma_mv"])
            key = (name, record["range"])
            if key not in rows or worst["ratio"] > rows[key]["ratio"]:
                rows[key] = worst
    print("| Device | Range | Worst corner | Margin | mV per mV | 3 sigma Vt | +3 sigma | -3 sigma | Move | "
          "Quarter | Ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (name, range_name), row in rows.items():
        print(f"| {name} | {range_name} | {row['corner']} | {row['margin']} | {row['sensitivity']:.2f} | "
              f"{row['three_sigma_mv']:.2f} | {row['plus_mv']:+.2f} | {row['minus_mv']:+.2f} | "
              f"{row['move_mv']:.2f} | {row['quarter_mv']:.2f} | {row['ratio']:.2f} |")


def command_test(_args):
    # gate offset and area of a group
    cells = (".subckt tismira_biasgen a b\nXMP3_S0 p3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21.2 l=1 nf=2\n"
             "XMF1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=14 nf=10\n.ends\n")
    text, area = offset_cells(cells, ["XMP3_S0"], "p", 2.0)
    assert abs(area - 21.2) < 1e-9, area
    assert "XMP3_S0 p3_1 gate_offset_xmp3_s0 vdd" in text and "voffset_xmp3_s0 gate_offset_xmp3_s0 vbp 0.002" in text
    text, area = offset_cells(cells, ["XMF1"], "n", 2.0)
    assert "voffset_xmf1 gate_offset_xmf1 iref -0.002" in text and abs(area - 560) < 1e-9
    try:
        offset_cells(cells, ["XMP9"], "p", 1.0)
        raise AssertionError("a missing device passed")
    except ValueError:
        pass

    # rule figure: 2 mV move of a 40 mV margin is 0.2, and the worst of two margins in both orders
    nominal = {"cal_main_0": 40.0, "high_cout_0": 100.0}
    plus = {"cal_main_0": 42.0, "high_cout_0": 90.0}
    minus = {"cal_main_0": 39.0, "high_cout_0": 104.0}
    worst = figure(nominal, plus, minus, 4.0)
    assert worst["margin"] == "high_cout_0" and abs(worst["ratio"] - 0.4) < 1e-9, worst
    assert abs(worst["sensitivity"] - 2.5) < 1e-9 and worst["plus_mv"] == -10.0, worst
    worst = figure(nominal, minus, plus, 4.0)
    assert worst["margin"] == "high_cout_0" and abs(worst["ratio"] - 0.4) < 1e-9, worst
    worst = figure({"cal_main_0": 40.0}, {"cal_main_0": 38.0}, {"cal_main_0": 41.0}, 1.0)
    assert abs(worst["ratio"] - 0.2) < 1e-9 and abs(worst["move_mv"] - 2.0) < 1e-9, worst
    for bad in ({"cal_main_0": 40.0, "extra": 5.0}, {"cal_main_0": -3.0}):
        try:
            figure(bad, plus, minus, 1.0)
            raise AssertionError("a missing or negative margin passed")
        except ValueError:
            pass

    # a trim unit counts only where the code turns its leg on, the smallest of those
    kept = margins({"code0": 13, "code1": 16, "code2": 0, "code3": 0,
                    "cal_leg3_0": 50.0, "cal_leg0_0": 49.0, "cal_leg2_0": 52.0, "cal_leg4_0": -90.0,
                    "cal_leg4_1": 48.0, "cal_leg3_1": -90.0,
                    "cal_vbp": 0.5, "low_cout_0": 400.0, "high_cout_0": 60.0})
    assert kept == {"cal_unit_0": 49.0, "cal_unit_1": 48.0, "high_cout_0": 60.0}, kept

    # a failed op, a garbled figure or missing codes fail
    lines = [f"plot_{s} = op{i}" for i, s in enumerate(("cal", "low", "high"))]
    lines += [f"code{b} = 15" for b in range(4)] + ["cal_ccal_0 = 480", "cal_sink_xmk1 = 58",
              "cal_sink_cascode_xmk2 = 418", "cal_diode_xmr1 = 58", "cal_diode_cascode_xmr2 = 474"]
    lines += [f"{s}_{d}_{b} = 41.5" for s in ("cal", "low", "high") for b in range(4)
              for d in ("main", "leg0", "leg1", "leg2", "leg3", "leg4")]
    lines += [f"high_cout_{b} = 190" for b in range(4)]
    good = "\n".join(lines)
    assert parse(good)["cal_main_0"] == 41.5
    for bad in (good.replace("plot_low = op1", "plot_low = const"), good + "\ncal_sink_xmk2 = nan?",
                good.replace("code2 = 15", ""), good.replace("high_main_3 = 41.5", ""),
                good.replace("cal_sink_xmk1 = 58", "")):
        try:
            parse(bad)
            raise AssertionError("a bad run passed")
        except ValueError:
            pass
    print("shared_rule tests passed")


def main():
    parser = argparse.ArgumentParser(
        description="margins that 3 sigma of a shared bias device's threshold moves, against a quarter of each")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="gate offsets on scratch copies of one compliance run folder")
    run.add_argument("folder", help="--out folder of one compliance run with --schematic, one corner and range")
    run.add_argument("out", help="folder for the scratch runs and record.json")
    run.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time")
    report = commands.add_parser("report", help="worst figure of every device over the records")
    report.add_argument("out", nargs="+")
    commands.add_parser("test", help="known answers")
    args = parser.parse_args()
    {"run": command_run, "report": command_report, "test": command_test}[args.command](args)


if __name__ == "__main__":
    sys.exit(main())
