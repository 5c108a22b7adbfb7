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


def deck(template, process, temp, vdd, vddl, sizes):
    lines = {
        ".lib cornerMOShv.lib mos_tt": f".lib cornerMOShv.lib mos_{process}",
        ".temp 25": f".temp {temp}",
        ".param vdd=3.6 vddl=1.08": f".param vdd={vdd} vddl={vddl}",
        ".param wn=2.4 wp=0.3 lp=0.6 wpi=3.6": ".param " + " ".join(f"{k}={v}" for k, v in sizes.items()),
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
    parser.add_argument("--wn", default="1.8 2.4 3.6", help="pull-down widths, um")
    parser.add_argument("--lp", default="0.45 0.6 0.8", help="load lengths, um")
    parser.add_argument("--wp", default="0.3", help="load widths, um")
    parser.add_argument("--wpi", default="3.6", help="input PMOS widths, um")
    parser.add_argument("--vdd", type=float, default=3.6)
    parser.add_argument("--vddl", type=float, default=1.08)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT must point at the kit installation")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")

    template = open(os.path.join(HERE, "lsup_sizing.sp")).read()
    sizings = [dict(wn=wn, wp=wp, lp=lp, wpi=wpi) for wn, wp, lp, wpi in itertools.product(args.wn.split(), args.wp.split(), args.lp.split(), args.wpi.split())]
    jobs = []
    for sizing in sizings:
        key = " ".join(f"{k}={v}" for k, v in sizing.items())
        for process, temp in itertools.product(PROCESSES, TEMPS):
            run = os.path.join(ROOT, "build", "sizing", "lsup", f"{key.replace(' ', '_')}_{process}_{temp}")
            jobs.append((key, f"{process} {temp} C", run, deck(template, process, temp, args.vdd, args.vddl, sizing)))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: simulate(job[2], job[3]), jobs))
    rows = [(key, point, values) for (key, point, _, _), values in zip(jobs, results)]

    print(f"{'sizing':34} {'rise (ns)':>10} {'at':>11} {'fall (ns)':>10} {'at':>11} {'high/VDD':>9} {'low/VDD':>9}")
    for key, entry in worst(rows).items():
        rise, fall, high, low = (entry[name] for name in FIGURES)
        print(f"{key:34} {rise[0]:10.3f} {rise[1]:>11} {fall[0]:10.3f} {fall[1]:>11} {high[0]:9.3f} {low[0]:9.2e}")


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"lsup_sizing: {error}")
