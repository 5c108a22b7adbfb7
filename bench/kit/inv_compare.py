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
    parser.add_argument("--ours", default="lib/ahv_typ_3p3V_1p2V_25C.lib")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--slew", type=float, default=0.1, help="ns, 20 to 80 %%")
    parser.add_argument("--load", type=float, default=0.01, help="pF")
    args = parser.parse_args()
    for path, cell in ((args.ours, "ahv_inv_1"), (args.kit, "sg13g2_inv_1")):
        tables = timing_tables(open(path).read(), cell, "Y", "A")
        rise = lookup(tables["cell_rise"], args.slew, args.load)
        fall = lookup(tables["cell_fall"], args.slew, args.load)
        print(f"{cell} rise_ps = {rise * 1000:.1f}")
        print(f"{cell} fall_ps = {fall * 1000:.1f}")


if __name__ == "__main__":
    main()
