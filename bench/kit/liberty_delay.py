import argparse
import re
import sys


def timing_tables(text, cell, pin, related):
    start = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)" % re.escape(cell), text)
    if not start:
        sys.exit(f"no cell {cell}")
    body = text[start.end():]
    pin_at = re.search(r"\bpin\s*\(\s*\"?%s\"?\s*\)" % re.escape(pin), body)
    if not pin_at:
        sys.exit(f"{cell}: no pin {pin}")
    body = body[pin_at.end():]
    tables = {}
    for timing in re.finditer(r"timing\s*\(\s*\)\s*\{", body):
        chunk = body[timing.end():timing.end() + 20000]
        if not re.search(r"related_pin\s*:\s*\"%s\"" % re.escape(related), chunk[:400]):
            continue
        for kind in ("cell_rise", "cell_fall"):
            m = re.search(kind + r"\s*\([^)]*\)\s*\{(.*?)\}", chunk, re.S)
            if not m:
                sys.exit(f"{cell}: no {kind}")
            group = m.group(1)
            index = [[float(v) for v in re.search(name + r"\s*\(\s*\"([^\"]*)\"", group).group(1).split(",")] for name in ("index_1", "index_2")]
            rows = re.search(r"values\s*\((.*?)\)\s*;", group, re.S).group(1)
            values = [[float(v) for v in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", rows)]
            tables[kind] = (index[0], index[1], values)
        return tables
    sys.exit(f"{cell}: no timing from {related} to {pin}")


def energy_tables(text, cell, pin, related):
    start = re.search(r"\bcell\s*\(\s*\"?%s\"?\s*\)" % re.escape(cell), text)
    body = text[start.end():]
    body = body[re.search(r"\bpin\s*\(\s*\"?%s\"?\s*\)" % re.escape(pin), body).end():]
    for group in re.finditer(r"internal_power\s*\(\s*\)\s*\{", body):
        chunk = body[group.end():group.end() + 20000]
        if not re.search(r"related_pin\s*:\s*\"%s\"" % re.escape(related), chunk[:400]):
            continue
        tables = {}
        for kind in ("rise_power", "fall_power"):
            m = re.search(kind + r"\s*\([^)]*\)\s*\{(.*?)\}", chunk, re.S)
            if not m:
                sys.exit(f"{cell}: no {kind}")
            index = [[float(v) for v in re.search(name + r"\s*\(\s*\"([^\"]*)\"", m.group(1)).group(1).split(",")] for name in ("index_1", "index_2")]
            rows = re.search(r"values\s*\((.*?)\)\s*;", m.group(1), re.S).group(1)
            tables[kind] = (index[0], index[1], [[float(v) for v in row.split(",")] for row in re.findall(r"\"([^\"]*)\"", rows)])
        return tables
    sys.exit(f"{cell}: no internal power from {related} to {pin}")


def lookup(table, x, y):
    index_1, index_2, values = table
    def bracket(index, v):
        if not index[0] <= v <= index[-1]:
            sys.exit(f"{v} lies outside {index[0]} to {index[-1]}")
        i = max(k for k in range(len(index) - 1) if index[k] <= v)
        return i, (v - index[i]) / (index[i + 1] - index[i])
    i, fx = bracket(index_1, x)
    j, fy = bracket(index_2, y)
    low = values[i][j] * (1 - fy) + values[i][j + 1] * fy
    high = values[i + 1][j] * (1 - fy) + values[i + 1][j + 1] * fy
    return low * (1 - fx) + high * fx


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pin", default="Y")
    parser.add_argument("--related", default="A")
    parser.add_argument("--slew", type=float, default=0.1, help="ns, 20 to 80 %%")
    parser.add_argument("--load", type=float, default=0.01, help="pF")
    parser.add_argument("--swing", type=float, help="V of the output, to add a cycle's energy")
    args = parser.parse_args()
    tables = timing_tables(open(args.lib).read(), args.cell, args.pin, args.related)
    rise = lookup(tables["cell_rise"], args.slew, args.load)
    fall = lookup(tables["cell_fall"], args.slew, args.load)
    print(f"{args.cell} rise_ps = {rise * 1000:.1f}")
    print(f"{args.cell} fall_ps = {fall * 1000:.1f}")
    if args.swing is not None:
        # A full cycle draws both internal energies and charges the load once from the output's supply.
        energy = energy_tables(open(args.lib).read(), args.cell, args.pin, args.related)
        internal = lookup(energy["rise_power"], args.slew, args.load) + lookup(energy["fall_power"], args.slew, args.load)
        print(f"{args.cell} cycle_fj = {(internal + args.load * args.swing ** 2) * 1000:.1f}")


if __name__ == "__main__":
    main()
