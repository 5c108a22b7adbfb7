import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
FIGURES = ("delay_rise_ns", "delay_fall_ns", "high_share", "low_share")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 25, 125)


class RunError(Exception):
    pass


# Per shifter: its deck, the sizes it sweeps with their defaults, and the VDD values of its points.
SHIFTERS = {
    "lsup": ("lsup_sizing.sp", {"wn": "1.8 2.4 3.6", "wp": "0.3", "lp": "0.45 0.6 0.8", "wpi": "3.6"}, (3.6,)),
    "lsdn": ("lsdn_sizing.sp", {"wn1": "1.0", "wp1": "1.8", "wn2": "1.0 1.8", "wp2": "1.8 3.6"}, (3.0, 3.6)),
}


def deck(template, process, temp, vdd, vddl, sizes):
    size_line = next((line for line in template.splitlines() if line.startswith(".param") and "vdd=" not in line), None)
    if size_line is None:
        raise RunError("the deck holds no .param line of sizes")
    lines = {
        ".lib cornerMOShv.lib mos_tt": f".lib cornerMOShv.lib mos_{process}",
        ".temp 25": f".temp {temp}",
        ".param vdd=3.6 vddl=1.08": f".param vdd={vdd} vddl={vddl}",
        size_line: ".param " + " ".join(f"{k}={v}" for k, v in sizes.items()),
    }
    out = template
    for old, new in lines.items():
        if template.count(old + "\n") != 1:
            raise RunError(f"the deck no longer holds the line '{old}'")
        out = out.replace(old + "\n", new + "\n")
    return out


def figures(output):
    """The deck's printed figures; every one must be there, as a number."""
    values = {}
    for name, number in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.M):
        if name in FIGURES:
            try:
                values[name] = float(number)
            except ValueError:
                raise RunError(f"{name} = {number} is no number")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise RunError("missing " + ", ".join(missing))
    return values


def worst(rows):
    """Per sizing, the largest delays and the weakest levels over all points, with where each lies."""
    out = {}
    for sizing, point, values in rows:
        entry = out.setdefault(sizing, {})
        for name, pick in (("delay_rise_ns", max), ("delay_fall_ns", max), ("high_share", min), ("low_share", max)):
            if name not in entry or pick(values[name], entry[name][0]) != entry[name][0]:
                entry[name] = (values[name], point)
    return out


def simulate(run, text):
    os.makedirs(run, exist_ok=True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(run, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\n")
        init.write(f"set sourcepath = ( $sourcepath {kit}/models )\n")
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            init.write(f"osdi '{kit}/osdi/{model}.osdi'\n")
    with open(os.path.join(run, "deck.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"{run}: ngspice exited with {result.returncode}")
    try:
        return figures(result.stdout)
    except RunError as error:
        raise RunError(f"{run}: {error}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("shifter", choices=sorted(SHIFTERS))
    parser.add_argument("--size", action="append", default=[], metavar="NAME=VALUES", help="widths or lengths in um to sweep, for example wn=\"1.8 2.4\"")
    parser.add_argument("--vddl", type=float, default=1.08)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT must point at the kit installation")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")

    deck_file, sweep, supplies = SHIFTERS[args.shifter]
    sweep = dict(sweep)
    for item in args.size:
        name, _, values = item.partition("=")
        if name not in sweep or not values.split():
            sys.exit(f"--size {item}: the sizes of {args.shifter} are {', '.join(sweep)}")
        sweep[name] = values
    template = open(os.path.join(HERE, deck_file)).read()
    sizings = [dict(zip(sweep, values)) for values in itertools.product(*(v.split() for v in sweep.values()))]
    jobs = []
    for sizing in sizings:
        key = " ".join(f"{k}={v}" for k, v in sizing.items())
        for process, temp, vdd in itertools.product(PROCESSES, TEMPS, supplies):
            run = os.path.join(ROOT, "build", "sizing", args.shifter, f"{key.replace(' ', '_')}_{process}_{temp}_{vdd}")
            jobs.append((key, f"{process} {temp} C {vdd} V", run, deck(template, process, temp, vdd, args.vddl, sizing)))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(job[2], job[3]), jobs))
    rows = [(key, point, values) for (key, point, _, _), values in zip(jobs, results)]

    print(f"{'sizing':34} {'rise (ns)':>10} {'at':>17} {'fall (ns)':>10} {'at':>17} {'high':>7} {'low':>9}")
    for key, entry in worst(rows).items():
        rise, fall, high, low = (entry[name] for name in FIGURES)
        print(f"{key:34} {rise[0]:10.3f} {rise[1]:>17} {fall[0]:10.3f} {fall[1]:>17} {high[0]:7.3f} {low[0]:9.2e}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"ls_sizing: {error}")
