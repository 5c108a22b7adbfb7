import csv
import math
import re
import tomllib
from pathlib import Path

PAPER = "Wide Voltage Input Receiver with Hysteresis Characteristic to Reduce Input Signal Noise Effect"
SWINGS = (1.08, 1.2, 1.5, 1.8, 2.5, 3.3)
LIMITS = Path("signoff/rx.limits.toml")
PROCESSES = ("ff", "fs", "tt", "ss", "sf")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


# VALUES
def parse_where(where):
    """{'corner', 'process', 'vdd', 'temp', 'vddl'} of a point such as 'tt_3p3 temp=25 vddl=1.2'."""
    match = re.fullmatch(rf"((tt|ss|ff|sf|fs)_(\d)p(\d)) temp=({NUMBER}) vddl=({NUMBER})(?: sample (\d+))?", where.strip())
    if not match:
        raise StudyError(f"a point that is not 'CORNER temp=T vddl=V': {where!r}")
    corner, process, volts, tenths, temp, vddl, sample = match.groups()
    return {"corner": corner, "process": process, "vdd": float(f"{volts}.{tenths}"), "temp": float(temp),
            "vddl": float(vddl), "sample": int(sample) if sample else None}


def read_values(path):
    """Rows of sign-off's spec/values.csv as dicts with a parsed point; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no values file {path}: run signoff run signoff/rx.toml first")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise StudyError(f"{path} does not begin with the header row,where,value,unit,netlist")
    if len(table) == 1:
        raise StudyError(f"{path} holds no values")
    rows = []
    for number, line in enumerate(table[1:], 2):
        if len(line) != 5 or not re.fullmatch(NUMBER, line[2]) or not math.isfinite(float(line[2])):
            raise StudyError(f"{path}, line {number}: not a row name, point, finite value, unit and netlist: {line}")
        rows.append({"row": line[0], "value": float(line[2]), "unit": line[3], "netlist": line[4]} | parse_where(line[1]))
    return rows


def select(rows, row, **point):
    """The values of one row at the points that match every given condition."""
    found = [entry for entry in rows if entry["row"] == row and all(math.isclose(entry[key], value) if isinstance(value, float)
                                                                        else entry[key] == value for key, value in point.items())]
    if not found:
        raise StudyError(f"no value of {row} at {point}")
    return found


def worst(entries, sense):
    """The entry with the least value for a lower limit ('min'), or the greatest for an upper one ('max')."""
    if sense not in ("min", "max"):
        raise StudyError(f"a worst value is the least ('min') or the greatest ('max'), not {sense!r}")
    if not entries:
        raise StudyError("no values to pick a worst from")
    return (min if sense == "min" else max)(entries, key=lambda entry: entry["value"])


def one(rows, row, **point):
    found = select(rows, row, **point)
    if len({entry["value"] for entry in found}) != 1:
        raise StudyError(f"{row} has {len(found)} different values at {point}")
    return found[0]["value"]


# FLOORS
def read_floors(path=LIMITS):
    """{swing: {row: (sense, limit)}} for v01, v10, the hysteresis and the delay, from the binding rows."""
    path = Path(path)
    try:
        specs = tomllib.loads(path.read_text())["spec"]
    except FileNotFoundError as error:
        raise StudyError(f"no limits file {path}") from error
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path} holds no readable [[spec]] rows: {error}") from error
    figures = {"dc.v01": "v01", "dc.v10": "v10", "dc.hysteresis": "hysteresis", "tran.delay_rise_ns": "delay", "tran.delay_fall_ns": "delay"}
    floors = {swing: {} for swing in SWINGS}
    for spec in specs:
        name = figures.get(spec.get("figure"))
        if name is None or spec.get("stretch") or spec.get("samples"):
            continue
        if ("min" in spec) == ("max" in spec):
            raise StudyError(f"{path}: row {spec.get('name')} has no single min or max")
        sense, limit = ("min", spec["min"]) if "min" in spec else ("max", spec["max"])
        swings = spec.get("at", {}).get("vddl")
        for swing in swings if isinstance(swings, list) else [swings]:
            if swing not in floors:
                raise StudyError(f"{path}: row {spec.get('name')} is at a swing of {swing}, not one of the study's")
            if name in floors[swing] and floors[swing][name] != (sense, limit):
                raise StudyError(f"{path}: two limits for {name} at {swing} V")
            floors[swing][name] = (sense, limit)
    for swing, rows in floors.items():
        if missing := {"v01", "v10", "hysteresis", "delay"} - set(rows):
            raise StudyError(f"{path}: no {', '.join(sorted(missing))} row at the {swing} V swing")
    return floors


def read_rows(*paths):
    """{row: (sense, limit, stretch)} of every [[spec]] row with one min or max in the given files."""
    found = {}
    for path in map(Path, paths):
        try:
            specs = tomllib.loads(path.read_text()).get("spec", [])
        except FileNotFoundError as error:
            raise StudyError(f"no limits file {path}") from error
        except tomllib.TOMLDecodeError as error:
            raise StudyError(f"{path} is no readable TOML: {error}") from error
        for spec in specs:
            if ("min" in spec) == ("max" in spec):
                continue
            sense = "min" if "min" in spec else "max"
            if spec.get("name") in found:
                raise StudyError(f"{path}: row {spec.get('name')} is given twice")
            found[spec["name"]] = (sense, spec[sense], bool(spec.get("stretch")))
    if not found:
        raise StudyError(f"no row with a limit in {', '.join(map(str, paths))}")
    return found


# LOOPS
def read_loop(path):
    """(PAD, Y) pairs of an ngspice wrdata file with a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no loop file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].lower().split()
    if "v(pad)" not in names or "v(y)" not in names:
        raise StudyError(f"{path} has no header naming v(pad) and v(y)")
    pad, y = names.index("v(pad)"), names.index("v(y)")
    pairs = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise StudyError(f"{path}, line {number}: not {len(names)} numbers")
        pairs.append((float(words[pad]), float(words[y])))
    if len(pairs) < 2:
        raise StudyError(f"{path} holds fewer than two points")
    return pairs


def point_folder(where):
    """The run folder that sign-off gives a point."""
    return re.sub(r"[^\w.+-]", "_", where)


def loop_svg(rising, falling, vddl, vdd, title):
    width, height, left, bottom, top, right = 480, 360, 60, 50, 40, 20
    span_x, span_y = width - left - right, height - top - bottom

    def x(volts):
        return left + span_x * volts / vddl

    def y(volts):
        return top + span_y * (1 - volts / vdd)

    def line(pairs):
        return " ".join(f"{x(pad):.1f},{y(out):.1f}" for pad, out in pairs)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f'<rect x="{left}" y="{top}" width="{span_x}" height="{span_y}" fill="none" stroke="black"/>',
             f'<text x="{width / 2}" y="20" text-anchor="middle" font-size="13">{title}</text>']
    for step in range(5):
        pad, out = vddl * step / 4, vdd * step / 4
        parts += [f'<line x1="{x(pad):.1f}" y1="{top + span_y}" x2="{x(pad):.1f}" y2="{top + span_y + 4}" stroke="black"/>',
                  f'<text x="{x(pad):.1f}" y="{top + span_y + 16}" text-anchor="middle">{pad:.3g}</text>',
                  f'<line x1="{left - 4}" y1="{y(out):.1f}" x2="{left}" y2="{y(out):.1f}" stroke="black"/>',
                  f'<text x="{left - 6}" y="{y(out) + 4:.1f}" text-anchor="end">{out:.3g}</text>']
    parts += [f'<text x="{left + span_x / 2}" y="{height - 12}" text-anchor="middle">PAD (V)</text>',
              f'<text x="16" y="{top + span_y / 2}" text-anchor="middle" transform="rotate(-90 16 {top + span_y / 2})">Y (V)</text>',
              f'<polyline points="{line(rising)}" fill="none" stroke="#1f5fbf" stroke-width="1.5"/>',
              f'<polyline points="{line(falling)}" fill="none" stroke="#c0392b" stroke-width="1.5" stroke-dasharray="5,3"/>',
              f'<text x="{left + 10}" y="{top + 16}" fill="#1f5fbf">rising sweep</text>',
              f'<text x="{left + 10}" y="{top + 30}" fill="#c0392b">falling sweep</text>', "</svg>"]
    return "\n".join(parts) + "\n"


# RUN LOGS OF THE SWEEP
def log_values(text):
    """{name: value} of the 'name = number' lines of an ngspice log; a name printed twice keeps its last value."""
    found = {}
    for name, value in re.findall(rf"(?m)^([a-z_]\w*)\s*=\s*({NUMBER})\b", text):
        found[name] = float(value)
    return found


def folder_point(name):
    """The point of a sweep run folder such as 'ss_3p0_temp_-40.0_vddl_1.08'."""
    match = re.fullmatch(rf"((?:tt|ss|ff|sf|fs)_\dp\d)_temp_({NUMBER})_vddl_({NUMBER})", name)
    if not match:
        raise StudyError(f"a run folder that names no point: {name!r}")
    return parse_where(f"{match[1]} temp={match[2]} vddl={match[3]}")
