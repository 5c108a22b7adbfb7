#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from receiver import SWINGS, StudyError, folder_point, log_values  # noqa: E402

SCHEMATIC = Path("cells/ahv_rx_1/ahv_rx_1.spice")
CORNERS = "tt_3p0,tt_3p3,tt_3p6,ss_3p0,ss_3p6,ff_3p0,ff_3p6,sf_3p0,sf_3p6,fs_3p0,fs_3p6"
FLOORS = {1.08: (0.702, 0.378, 0.108), 1.2: (0.78, 0.42, 0.12), 1.5: (0.975, 0.525, 0.15), 1.8: (1.17, 0.63, 0.18),
          2.5: (1.7, 0.5, 0.125), 3.3: (2.0, 0.5, 0.165)}

# VARIANTS
# Each changes the chosen schematic: sizes of named devices, and the bodies of p1 and p3.
VARIANTS = {
    "chosen": ({}, "source"),
    "chosen_island": ({}, "island"),
    "nhyst_weaker": ({"Xnhyst": "w=0.3u l=3.0u ng=1"}, "source"),
    "nhyst_stronger": ({"Xnhyst": "w=0.6u l=1.5u ng=1"}, "source"),
    "nhyst_strongest": ({"Xnhyst": "w=1.0u l=1.0u ng=1"}, "source"),
    "nhyst_stronger_island": ({"Xnhyst": "w=0.6u l=1.5u ng=1"}, "island"),
    "p1_n1_smaller": ({"Xp1": "w=4.0u l=0.40u ng=2", "Xn1": "w=2.0u l=0.45u ng=1"}, "source"),
    "p1_wider": ({"Xp1": "w=9.0u l=0.40u ng=3"}, "source"),
    "clamps_wider": ({"Xn2": "w=4.0u l=0.45u ng=2", "Xn4": "w=4.0u l=0.45u ng=2"}, "source"),
    "restore_as_shifter": ({"Xnr1": "w=2.4u l=0.45u ng=2", "Xnr2": "w=2.4u l=0.45u ng=2",
                            "Xpr1": "w=0.3u l=0.60u ng=1", "Xpr2": "w=0.3u l=0.60u ng=1"}, "source"),
}


def variant_netlist(text, sizes, body):
    """The schematic with the given devices resized and p1 and p3 on the VDDL island or on their own sources."""
    lines, seen = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in ("Xp1", "Xp3"):
            words[4] = "VDDL" if body == "island" else words[3]
            line = " ".join(words)
        if words and words[0] in sizes:
            line = re.sub(r"w=\S+ l=\S+ ng=\S+", sizes[words[0]], line)
            seen.add(words[0])
        lines.append(line)
    if missing := set(sizes) - seen:
        raise StudyError(f"the schematic has no device {', '.join(sorted(missing))}")
    if body not in ("island", "source"):
        raise StudyError(f"a body is 'island' or 'source', not {body!r}")
    return "\n".join(lines)


def run(name, folder, jobs):
    sizes, body = VARIANTS[name]
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "ahv_rx_1.spice"
    schematic.write_text(variant_netlist(SCHEMATIC.read_text(), sizes, body))
    command = ["signoff", "sim", "signoff/rx.toml", "dc", "tran", "--schematic", "--samples", "0", "-j", str(jobs),
               "-D", f"rx_schematic={schematic}", "--out", str(folder / "run"), "--corner", CORNERS,
               "--at", "temp=-40,25,125", "--at", "vddl=" + ",".join(map(str, SWINGS))]
    with open(folder / "sim.txt", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)


# SUMMARY
def collect(folder):
    """{(bench, corner, temp, vddl): values} from every run log of one variant."""
    found = {}
    for bench in ("dc", "tran"):
        logs = sorted((folder / "run" / "spec" / bench).glob("*/run.log"))
        if not logs:
            raise StudyError(f"no {bench} runs under {folder}")
        for log in logs:
            point = folder_point(log.parent.name)
            found[(bench, point["corner"], point["temp"], point["vddl"])] = log_values(log.read_text())
    return found


def summary(found):
    """For each swing: the worst v01, v10, hysteresis and delay with their points, Y's highest level at the end of a
    falling sweep, and the falling sweeps that never crossed VDD/2."""
    table = {}
    for swing in SWINGS:
        dc = [(values, f"{corner} {temp:g} C") for (bench, corner, temp, vddl), values in found.items() if bench == "dc" and math.isclose(vddl, swing)]
        tran = [(values, f"{corner} {temp:g} C") for (bench, corner, temp, vddl), values in found.items() if bench == "tran" and math.isclose(vddl, swing)]
        if not dc or not tran:
            raise StudyError(f"no runs at the {swing} V swing")
        if silent := [where for values, where in dc if "y_return_share" not in values]:
            raise StudyError(f"the dc run at {silent[0]}, {swing} V printed no y_return_share")
        returned = [(values, where) for values, where in dc if "v10" in values and "hysteresis" in values]
        delays = [({"delay": max(values["delay_rise_ns"], values["delay_fall_ns"])}, where) for values, where in tran
                  if "delay_rise_ns" in values and "delay_fall_ns" in values]

        def pick(entries, name, sense):
            pairs = [(values[name], where) for values, where in entries if name in values]
            return (max if sense == "max" else min)(pairs, key=lambda pair: pair[0]) if pairs else None

        table[swing] = {"v01": pick(dc, "v01", "max"), "v10": pick(returned, "v10", "min"), "hysteresis": pick(returned, "hysteresis", "min"),
                        "delay": pick(delays, "delay", "max"), "return": pick(dc, "y_return_share", "max"),
                        "latched": sorted(where for values, where in dc if (values, where) not in returned), "points": len(dc)}
    return table


def markdown(results):
    lines = ["| variant | swing (V) | worst v01 (V) | worst v10 (V) | worst hysteresis (V) | worst delay (ns) | Y after the falling sweep (of VDD) | latched |",
             "|---" * 8 + "|"]
    for name, table in results.items():
        for swing, entry in table.items():
            cells = []
            for figure, index in (("v01", 0), ("v10", 1), ("hysteresis", 2)):
                found = entry[figure]
                bound = FLOORS[swing][index]
                bad = found is None or (found[0] > bound if index == 0 else found[0] < bound)
                cells.append("none" if found is None else f"{found[0]:.3f} at {found[1]}" + " (miss)" * bad)
            delay = entry["delay"]
            cells.append("none" if delay is None else f"{delay[0]:.2f} at {delay[1]}" + " (miss)" * (delay[0] > 2.0))
            cells.append(f"{entry['return'][0]:.2g} at {entry['return'][1]}")
            latched = f"{len(entry['latched'])} of {entry['points']}" if entry["latched"] else "0"
            lines.append(f"| {name} | {swing:g} | " + " | ".join(cells) + f" | {latched} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing sweep of ahv_rx_1 on its schematic, at the points of the dc and delay rows.")
    parser.add_argument("variants", nargs="*", help="variants to run (default all)")
    parser.add_argument("--out", default="build/study/sweep")
    parser.add_argument("-j", dest="jobs", type=int, default=3)
    parser.add_argument("--summary-only", action="store_true", help="summarise runs already made")
    args = parser.parse_args(argv)
    names = args.variants or list(VARIANTS)
    if unknown := [name for name in names if name not in VARIANTS]:
        raise SystemExit(f"unknown variants: {', '.join(unknown)}")
    results = {}
    for name in names:
        folder = Path(args.out) / name
        if not args.summary_only:
            run(name, folder, args.jobs)
        results[name] = summary(collect(folder))
    text = markdown(results)
    Path(args.out, "summary.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        raise SystemExit(f"sweep: {error}")
