#!/usr/bin/env python3
import argparse
import csv
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from receiver import PAPER, PROCESSES, SWINGS, StudyError, loop_svg, one, point_folder, read_floors, read_loop, read_rows, read_values, select, worst  # noqa: E402

# THE PAPER'S FIGURES
# Swings of Tables 1 to 4, and the swings of Tables 5 to 7.
PAPER_SWINGS = (0.9, 1.2, 1.5, 1.8, 2.5, 3.3, 5.0)
CORNER_SWINGS = (0.9, 3.3, 5.0)
TABLE_1 = {"rise time (ps)": (447.82, 344.41, 260.05, 251.56, 244.05, 231.42, 223.16),
           "fall time (ps)": (558.72, 378.86, 263.62, 244.72, 239.94, 224.63, 217.27),
           "average power (mW)": (4.6, 7.9, 8.4, 8.6, 9.07, 9.2, 9.4)}
TABLE_2 = (143, 344, 500, 500, 500, 500, 500)
TABLE_3 = (0.37, 0.406, 0.459, 0.544, 0.98, 1.045, 1.06)
TABLE_4 = {"NML (V)": (0.474, 0.622, 0.785, 0.958, 1.256, 1.285, 1.3), "NMH (V)": (0.796, 0.984, 1.174, 1.386, 2.224, 3.06, 4.76)}
# Corners in the paper's order FF, FS, TT, SS, SF; NC is "not created" and X is no value.
TABLE_5 = {0.9: (0.344, "NC", 0.37, 0.389, 0.303), 3.3: (0.892, 1.07, 1.045, 1.176, 0.995), 5.0: (0.828, 1.002, 1.06, 1.131, 0.951)}
TABLE_6 = {0.9: (0.477, "X", 0.474, 0.474, 0.532), 3.3: (1.323, 1.23, 1.285, 1.26, 1.343), 5.0: (1.345, 1.248, 1.3, 1.271, 1.358)}
TABLE_7 = {0.9: (0.767, "X", 0.796, 0.815, 0.671), 3.3: (2.869, 3.14, 3.06, 3.216, 2.952), 5.0: (4.483, 4.754, 4.76, 4.86, 4.593)}
# VIH and VIL of the 3.3 V JEDEC level. The paper's v01 is its NML (VOL = 0) and its v10 is 3.3 V less its NMH.
JEDEC_3P3 = (2.0, 0.8)
TABLE_8 = {"hysteresis (V)": 1.045, "NML (V)": 1.285, "NMH (V)": 3.06, "highest frequency (MHz)": 500, "average power (mW)": 9.2}


# NEAREST POINTS
def nearest_swing(rows, row, swing, **point):
    """The swing nearest the paper's among those where the row has values."""
    have = sorted({entry["vddl"] for entry in select(rows, row, **point)})
    return min(have, key=lambda ours: (abs(ours - swing), ours))


def corner_of(rows, row, process):
    """The corner of a process nearest the paper's 3.3 V fixed supply, the lower VDD on a tie."""
    corners = {(entry["vdd"], entry["corner"]) for entry in rows if entry["row"] == row and entry["process"] == process}
    if not corners:
        raise StudyError(f"no value of {row} at process {process}")
    return min(corners, key=lambda pair: (abs(pair[0] - 3.3), pair[0]))[1]


def swing_row(name, swing):
    return f"{name}_{swing:g}".replace(".", "p")


def figure(rows, row, swing, corner="tt_3p3", scale=1.0, digits=3):
    ours = nearest_swing(rows, row, swing, corner=corner, temp=25.0)
    return f"{one(rows, row, corner=corner, temp=25.0, vddl=ours) * scale:.{digits}g}", ours


# TABLES
def table(title, header, lines):
    text = [f"### {title}", "", "| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text) + "\n"


def tables(rows):
    parts = []
    lines = []
    for index, swing in enumerate(PAPER_SWINGS):
        rise, ours = figure(rows, "rise_time", swing)
        fall, _ = figure(rows, "fall_time", swing)
        vdd, _ = figure(rows, "power_vdd", swing)
        vddl, _ = figure(rows, "power_vddl", swing)
        lines.append([swing, TABLE_1["rise time (ps)"][index], TABLE_1["fall time (ps)"][index], TABLE_1["average power (mW)"][index],
                      ours, rise, fall, vdd, vddl])
    parts.append(table("Table 1: rise and fall time and average power (77 MHz, 50 fF)",
                       ["paper swing (V)", "paper rise (ps)", "paper fall (ps)", "paper power (mW)", "our swing (V)",
                        "our rise (ps)", "our fall (ps)", "our power from VDD (uW)", "our power from VDDL (uW)"], lines))
    lines = []
    for index, swing in enumerate(PAPER_SWINGS):
        fmax, ours = figure(rows, "fmax", swing)
        lines.append([swing, TABLE_2[index], ours, fmax])
    parts.append(table("Table 2: highest frequency", ["paper swing (V)", "paper (MHz)", "our swing (V)", "ours (MHz)"], lines))
    lines = []
    for index, swing in enumerate(PAPER_SWINGS):
        ours = min(SWINGS, key=lambda candidate: (abs(candidate - swing), candidate))
        hysteresis, _ = figure(rows, swing_row("hysteresis", ours), ours)
        lines.append([swing, TABLE_3[index], ours, hysteresis])
    parts.append(table("Table 3: hysteresis", ["paper swing (V)", "paper (V)", "our swing (V)", "ours (V)"], lines))
    lines = []
    for index, swing in enumerate(PAPER_SWINGS):
        nml, ours = figure(rows, "nml", swing)
        nmh, _ = figure(rows, "nmh", swing)
        lines.append([swing, TABLE_4["NML (V)"][index], TABLE_4["NMH (V)"][index], ours, nml, nmh])
    parts.append(table("Table 4: noise margins", ["paper swing (V)", "paper NML (V)", "paper NMH (V)", "our swing (V)", "our NML (V)", "our NMH (V)"], lines))
    for number, name, paper in ((5, "hysteresis", TABLE_5), (6, "nml", TABLE_6), (7, "nmh", TABLE_7)):
        lines = []
        for swing in CORNER_SWINGS:
            ours_swing = min(SWINGS, key=lambda candidate: (abs(candidate - swing), candidate))
            row = swing_row(name, ours_swing) if name == "hysteresis" else name
            cells = []
            for process in PROCESSES:
                corner = corner_of(rows, row, process)
                cells.append(f"{one(rows, row, corner=corner, temp=25.0, vddl=ours_swing):.3g} ({corner})")
            lines.append([swing, *paper[swing], ours_swing, *cells])
        header = ["paper swing (V)", *(f"paper {process.upper()}" for process in PROCESSES), "our swing (V)", *(f"our {process.upper()}" for process in PROCESSES)]
        parts.append(table(f"Table {number}: {'hysteresis' if name == 'hysteresis' else name.upper()} (V) at five corners, 25 C", header, lines))
    hysteresis, _ = figure(rows, "hysteresis_3p3", 3.3)
    v01, _ = figure(rows, "v01_3p3", 3.3)
    v10, _ = figure(rows, "v10_3p3", 3.3)
    nml, _ = figure(rows, "nml", 3.3)
    nmh, _ = figure(rows, "nmh", 3.3)
    fmax, _ = figure(rows, "fmax", 3.3)
    vdd, _ = figure(rows, "power_vdd", 3.3)
    vddl, _ = figure(rows, "power_vddl", 3.3)
    paper_v10 = round(3.3 - TABLE_4["NMH (V)"][PAPER_SWINGS.index(3.3)], 3)
    lines = [["hysteresis (V)", TABLE_8["hysteresis (V)"], hysteresis, f"at most {JEDEC_3P3[0] - JEDEC_3P3[1]:g}"],
             ["v01 (V)", TABLE_8["NML (V)"], v01, f"at most VIH, {JEDEC_3P3[0]:g}"],
             ["v10 (V)", paper_v10, v10, f"at least VIL, {JEDEC_3P3[1]:g}"],
             ["NML (V)", TABLE_8["NML (V)"], nml, ""], ["NMH (V)", TABLE_8["NMH (V)"], nmh, ""],
             ["highest frequency (MHz)", TABLE_8["highest frequency (MHz)"], fmax, ""],
             ["average power", f"{TABLE_8['average power (mW)']} mW", f"{vdd} uW from VDD, {vddl} uW from VDDL", ""]]
    parts.append(table("Table 8: the proposed receiver at the 3.3 V swing",
                       ["figure", "paper", "ours (tt, 3.3 V, 25 C)", "JEDEC window at 3.3 V"], lines))
    return (f"Beside the tables of \"{PAPER}\". They are not pass marks. Our figures are at tt, VDD = 3.3 V and 25 C, at the swing "
            "nearest the paper's, and Tables 5 to 7 take each process at the VDD nearest 3.3 V (the lower on a tie).\n\n" + "\n".join(parts))


# MARGINS AND MISMATCH
def margins(rows, floors):
    """The worst value of every dc row at every swing, with its point and its margin to the limit."""
    lines = []
    for swing in SWINGS:
        for name in ("v01", "v10", "hysteresis"):
            sense, limit = floors[swing][name]
            entries = [entry for entry in select(rows, swing_row(name, swing)) if entry["sample"] is None]
            found = worst(entries, sense)
            margin = limit - found["value"] if sense == "max" else found["value"] - limit
            point = f"{found['corner']}, {found['temp']:g} C"
            lines.append([f"{swing:g}", name, f"{'at most' if sense == 'max' else 'at least'} {limit:g}", f"{found['value']:.3f}", point, f"{margin * 1000:+.0f}"])
    return table("Worst value and margin of every dc row", ["swing (V)", "row", "limit (V)", "worst (V)", "point", "margin (mV)"], lines)


def mismatch(rows):
    """Mean and sigma of every mismatch row over its samples."""
    names = sorted({entry["row"] for entry in rows if entry["sample"] is not None})
    if not names:
        raise StudyError("no mismatch samples among the values")
    lines = []
    for name in names:
        values = [entry["value"] for entry in rows if entry["row"] == name and entry["sample"] is not None]
        if len(values) < 2:
            raise StudyError(f"{name} has {len(values)} sample, too few for a sigma")
        lines.append([name, len(values), f"{statistics.mean(values):.4f}", f"{statistics.stdev(values) * 1000:.1f}"])
    return table("Mismatch rows", ["row", "samples", "mean (V)", "sigma (mV)"], lines)


# EXTRACTED AGAINST SCHEMATIC
def key(entry):
    return (entry["row"], entry["corner"], entry["temp"], entry["vddl"], entry["sample"])


def where(entry):
    text = f"{entry['corner']}, {entry['temp']:g} C, {entry['vddl']:g} V"
    return text if entry["sample"] is None else f"{text}, sample {entry['sample']}"


def shifts(extracted, schematic, limits):
    """Per binding row: the worst value on each netlist with its point, the largest shift between them
    at one point, and that shift as a share of the schematic's margin. Both runs must hold the same points."""
    ours = {key(entry): entry for entry in extracted}
    theirs = {key(entry): entry for entry in schematic}
    if set(ours) != set(theirs):
        missing = sorted(set(ours) ^ set(theirs), key=str)[:3]
        raise StudyError(f"the two runs hold different points, such as {missing}")
    lines, points = [], []
    for row in sorted({entry["row"] for entry in extracted}):
        pairs = [(theirs[k], ours[k]) for k in sorted(ours, key=str) if k[0] == row]
        for before, after in pairs:
            points.append([row, where(after), before["value"], after["value"], after["value"] - before["value"]])
        if row not in limits or limits[row][2]:
            continue
        sense, limit, _ = limits[row]
        was = worst([b for b, _ in pairs], sense)
        now = worst([a for _, a in pairs], sense)
        # Mismatch is drawn for each device of a netlist, and the extracted one holds every finger
        # apart, so a sample of one is no sample of the other: their worst values are compared.
        if was["sample"] is not None:
            shift, at = now["value"] - was["value"], "worst against worst"
        else:
            before, after = max(pairs, key=lambda pair: (abs(pair[1]["value"] - pair[0]["value"]), str(key(pair[0]))))
            shift, at = after["value"] - before["value"], where(after)
        margin = limit - was["value"] if sense == "max" else was["value"] - limit
        share = f"{abs(shift) / abs(margin) * 100:.0f} %" if margin else "no margin"
        lines.append([row, f"{'at most' if sense == 'max' else 'at least'} {limit:g}", f"{was['value']:.4g} ({where(was)})",
                      f"{now['value']:.4g} ({where(now)})", f"{shift:+.3g} ({at})", share])
    text = table("Extracted against schematic", ["row", "limit", "schematic worst", "extracted worst", "largest shift", "shift / schematic margin"], lines)
    return text, points


# LOOPS
def loops(rows, runs, out):
    written = []
    for swing in SWINGS:
        where = f"tt_3p3 temp=25 vddl={swing:g}"
        folder = Path(runs) / "dc" / point_folder(where)
        rising, falling = read_loop(folder / "loop_rising.txt"), read_loop(folder / "loop_falling.txt")
        v01 = one(rows, swing_row("v01", swing), corner="tt_3p3", temp=25.0, vddl=swing)
        v10 = one(rows, swing_row("v10", swing), corner="tt_3p3", temp=25.0, vddl=swing)
        title = f"ahv_rx_1 at a {swing:g} V swing, tt, 3.3 V, 25 C: v01 {v01:.3f} V, v10 {v10:.3f} V"
        path = Path(out) / f"loop_{swing_row('swing', swing)}.svg"
        path.write_text(loop_svg(rising, falling, swing, 3.3, title))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="The paper's tables beside sign-off's values of ahv_rx_1, and the loops at tt and 25 C.")
    parser.add_argument("--values", default="build/signoff/rx/spec/values.csv")
    parser.add_argument("--runs", default="build/signoff/rx/spec", help="the folder of sign-off's bench runs")
    parser.add_argument("--out", default="build/study")
    parser.add_argument("--limits", default="signoff/rx.limits.toml")
    parser.add_argument("--config", default="signoff/rx.toml", help="the configuration, for its own rows")
    parser.add_argument("--schematic", help="spec/values.csv of a run of the same points on the schematic, to compare with")
    args = parser.parse_args(argv)
    rows = read_values(args.values)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    text = tables(rows)
    (Path(args.out) / "paper_tables.md").write_text(text)
    (Path(args.out) / "margins.md").write_text(margins(rows, read_floors(args.limits)) + "\n" + mismatch(rows))
    if args.schematic:
        text, points = shifts(rows, read_values(args.schematic), read_rows(args.limits, args.config))
        (Path(args.out) / "extraction.md").write_text(text)
        with open(Path(args.out) / "points.csv", "w", newline="") as stream:
            csv.writer(stream).writerows([["row", "point", "schematic", "extracted", "shift"], *points])
    written = loops(rows, args.runs, args.out)
    print(f"study: wrote {Path(args.out) / 'paper_tables.md'}, {Path(args.out) / 'margins.md'} and {len(written)} loops")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        raise SystemExit(f"study: {error}")
