import os
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "study"))
import receiver  # noqa: E402

PATCH = ROOT / "tests/faults/rx_nhyst_contact.patch"
COPY = ROOT / "build/faults/rx_nhyst_contact"
CONTACT = "6/0"
SUPPLIES = {"VDD", "VDDL", "VSS"}


class FaultCheckError(Exception):
    pass


# GDS DIFFERENCE
def read_diff(text):
    """[(word, layer, box)] from the lines of tests/faults/gds_diff.py, which must end with its done line."""
    lines = text.strip().splitlines()
    if not lines or lines[-1] != "gds_diff: done":
        raise FaultCheckError("the layout difference did not finish")
    found = []
    for line in lines[:-1]:
        parts = line.split()
        if len(parts) != 6 or parts[0] not in ("removed", "added", "kept") or "/" not in parts[1]:
            raise FaultCheckError(f"unreadable difference line: {line!r}")
        found.append((parts[0], parts[1], tuple(int(v) for v in parts[2:])))
    return found


def removed_contacts(diff):
    """The contacts the patch left out, where it changed nothing else and left out whole columns:
    no contact of the patched layout stands in a column of removed ones, between its ends."""
    other = [d for d in diff if d[0] == "added" or d[1] != CONTACT]
    if other:
        raise FaultCheckError(f"the patched layout differs beyond removed contacts: {other[:3]}")
    removed = [d[2] for d in diff if d[0] == "removed"]
    if not removed:
        raise FaultCheckError("the patched layout is the clean one")
    kept = [d[2] for d in diff if d[0] == "kept"]
    for x0, x1 in {(b[0], b[2]) for b in removed}:
        column = [b for b in removed if (b[0], b[2]) == (x0, x1)]
        low, high = min(b[1] for b in column), max(b[3] for b in column)
        left = [b for b in kept if (b[0], b[2]) == (x0, x1) and b[1] < high and b[3] > low]
        if left:
            raise FaultCheckError(f"a contact is left in a column of removed ones: {left[0]}")
    return removed


# NETLISTS
def devices(text):
    """[(model, drain, gate, source, body, w, l)] of the subcircuit's transistors."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        parts = line.split()
        params = dict(p.split("=", 1) for p in parts[6:] if "=" in p)
        if len(parts) < 6 or "w" not in params or "l" not in params:
            raise FaultCheckError(f"unreadable device line: {line!r}")
        found.append((parts[5], *parts[1:5], params["w"], params["l"]))
    if not found:
        raise FaultCheckError("the netlist holds no device")
    return found


def is_nhyst(device):
    model, drain, gate, source = device[:4]
    return model == "sg13_hv_nmos" and gate == "out1" and "x" in (drain, source)


def open_drain(clean, patched):
    """The net of nhyst's drain in the patched netlist, which must be its own and on no supply,
    with every other device as in the clean one."""
    clean_devices, patched_devices = devices(clean), devices(patched)
    clean_nhyst = [d for d in clean_devices if is_nhyst(d)]
    if not clean_nhyst or any("s2" not in d[1:4:2] for d in clean_nhyst):
        raise FaultCheckError(f"the clean netlist has no nhyst between x and s2: {clean_nhyst}")
    rest = sorted(d for d in clean_devices if not is_nhyst(d))
    if sorted(d for d in patched_devices if not is_nhyst(d)) != rest:
        raise FaultCheckError("a device other than nhyst changed")
    patched_nhyst = [d for d in patched_devices if is_nhyst(d)]
    if len(patched_nhyst) != len(clean_nhyst):
        raise FaultCheckError(f"{len(patched_nhyst)} nhyst fingers where the clean netlist has {len(clean_nhyst)}")
    drains = {d[1] if d[3] == "x" else d[3] for d in patched_nhyst}
    if len(drains) != 1:
        raise FaultCheckError(f"nhyst's drains are on {sorted(drains)}")
    drain = drains.pop()
    others = {net for d in patched_devices if not is_nhyst(d) for net in d[1:5]}
    if drain in SUPPLIES or drain in others or drain in ("s2", "x", "out1"):
        raise FaultCheckError(f"nhyst's drain is still on {drain}")
    return drain


# SIMULATION
def hysteresis_lost(values, vddl):
    """v01 and v10 are measured and the hysteresis is below 0.1 x VDDL."""
    for name in ("v01", "v10", "hysteresis"):
        if name not in values:
            raise FaultCheckError(f"{name} was not measured: {sorted(values)}")
    if not values["hysteresis"] < 0.1 * vddl:
        raise FaultCheckError(f"the hysteresis is still {values['hysteresis']} V at the {vddl} V swing")
    return values["hysteresis"]


# THE PATCHED COPY
def run(command, cwd, timeout):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout, check=False)
    if done.returncode != 0:
        raise FaultCheckError(f"{' '.join(map(str, command))} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def patched_copy():
    """The project's sources and its Rust build, copied, patched, with ahvgen rebuilt and ahv_rx_1 remade and extracted."""
    shutil.rmtree(COPY, ignore_errors=True)
    files = run(["git", "ls-files", "-co", "--exclude-standard", "-z"], ROOT, 60).split("\0")
    for name in filter(None, files):
        if (ROOT / name).is_file():
            (COPY / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, COPY / name)
    # The built dependencies come along, so that only ahvgen is compiled again.
    shutil.copytree(ROOT / "target", COPY / "target", symlinks=True)
    run(["patch", "-p1", "-i", str(PATCH)], COPY, 60)
    run(["cargo", "build", "--release", "--locked", "--offline", "-p", "ahvgen"], COPY, 900)
    run(["target/release/ahvgen", "ahv_rx_1"], COPY, 60)
    run(["signoff", "extract", "signoff/ahv.toml", "ahv_rx_1"], COPY, 600)
    return COPY


class Checks(unittest.TestCase):
    def test_a_removed_contact_alone_passes_and_any_other_change_fails(self):
        removed = "removed 6/0 100 200 260 360\n"
        self.assertEqual(removed_contacts(read_diff(removed + "gds_diff: done\n")), [(100, 200, 260, 360)])
        for extra in ("added 6/0 100 200 260 360\n", "removed 1/0 0 0 10 10\n", "added 8/0 0 0 10 10\n"):
            with self.subTest(extra=extra), self.assertRaises(FaultCheckError):
                removed_contacts(read_diff(removed + extra + "gds_diff: done\n"))
        with self.assertRaises(FaultCheckError):
            removed_contacts(read_diff("gds_diff: done\n"))
        # A contact in another column, or past the ends of the removed column, is no fault of the patch.
        apart = "removed 6/0 100 200 260 360\nremoved 6/0 100 540 260 700\nkept 6/0 600 200 760 360\nkept 6/0 100 900 260 1060\n"
        self.assertEqual(len(removed_contacts(read_diff(apart + "gds_diff: done\n"))), 2)
        inside = "removed 6/0 100 200 260 360\nremoved 6/0 100 880 260 1040\nkept 6/0 100 540 260 700\n"
        with self.assertRaises(FaultCheckError):
            removed_contacts(read_diff(inside + "gds_diff: done\n"))

    def test_a_garbled_or_unfinished_difference_fails(self):
        for text in ("removed 6/0 100 200\ngds_diff: done\n", "removed 6/0 100 200 260 360\n", "", "moved 6/0 1 2 3 4\ngds_diff: done\n"):
            with self.subTest(text=text), self.assertRaises(FaultCheckError):
                read_diff(text)

    CLEAN = (
        "X1 s2 out1 x VSS sg13_hv_nmos w=1.35u l=0.45u\n"
        "X2 x out1 s2 VSS sg13_hv_nmos w=1.35u l=0.45u\n"
        "X3 VDDL VDD s2 VSS sg13_hv_nmos w=1.8u l=0.45u\n"
        "X4 r out1 VSS VSS sg13_hv_nmos w=1.36u l=0.45u\n"
    )

    def test_the_open_drain_is_found_only_where_nothing_else_changed(self):
        patched = self.CLEAN.replace("X1 s2 ", "X1 open ").replace("x out1 s2", "x out1 open")
        self.assertEqual(open_drain(self.CLEAN, patched), "open")
        with self.assertRaises(FaultCheckError):
            open_drain(self.CLEAN, patched.replace("X4 r ", "X4 q "))
        with self.assertRaises(FaultCheckError):
            open_drain(self.CLEAN, self.CLEAN)
        with self.assertRaises(FaultCheckError):
            open_drain(self.CLEAN, patched.replace("X3 VDDL VDD s2", "X3 VDDL VDD open"))
        with self.assertRaises(FaultCheckError):
            open_drain(self.CLEAN, self.CLEAN.replace("X1 s2 ", "X1 VSS ").replace("x out1 s2", "x out1 VSS"))

    def test_a_garbled_netlist_fails(self):
        for text in ("", "X1 s2 out1 x VSS sg13_hv_nmos\n", "* nothing\n"):
            with self.subTest(text=text), self.assertRaises(FaultCheckError):
                devices(text)

    def test_the_hysteresis_must_fall_below_a_tenth_of_the_swing(self):
        self.assertEqual(hysteresis_lost({"v01": 0.6, "v10": 0.5, "hysteresis": 0.1199}, 1.2), 0.1199)
        with self.assertRaises(FaultCheckError):
            hysteresis_lost({"v01": 0.6, "v10": 0.48, "hysteresis": 0.12}, 1.2)
        with self.assertRaises(FaultCheckError):
            hysteresis_lost({"v01": 0.6, "hysteresis": 0.0}, 1.2)


class PatchedCopy(unittest.TestCase):
    """The patch on a copy of the project: the layout, its extracted netlist and the dc bench."""

    @classmethod
    def setUpClass(cls):
        for tool in ("git", "patch", "cargo", "signoff", "klayout"):
            if shutil.which(tool) is None:
                raise FaultCheckError(f"{tool} is not installed")
        for built in ("build/gds/ahv_rx_1.gds", "build/extracted/ahv_rx_1.spice", "target/release/ahvgen"):
            if not (ROOT / built).is_file():
                raise FaultCheckError(f"{built} is missing: run make first")
        cls.copy = patched_copy()

    def test_only_the_contacts_of_nhyst_drains_are_gone(self):
        out = run(["klayout", "-b", "-r", str(ROOT / "tests/faults/gds_diff.py"), "-rd", f"clean={ROOT / 'build/gds/ahv_rx_1.gds'}",
                   "-rd", f"patched={self.copy / 'build/gds/ahv_rx_1.gds'}", "-rd", f"kept={CONTACT}"], ROOT, 120)
        self.assertGreater(len(removed_contacts(read_diff(out))), 0)

    def test_the_drain_is_on_no_supply(self):
        clean = (ROOT / "build/extracted/ahv_rx_1.spice").read_text()
        patched = (self.copy / "build/extracted/ahv_rx_1.spice").read_text()
        self.assertTrue(open_drain(clean, patched))

    def test_the_thresholds_are_measured_and_the_hysteresis_goes(self):
        # signoff sim exits 1 when a row misses, as it must here, so the run's own values decide.
        subprocess.run(["signoff", "sim", "signoff/rx.toml", "dc", "--corner", "tt_3p3", "--at", "temp=25", "--at", "vddl=1.2",
                        "--samples", "0", "--out", "build/fault_sim"], cwd=self.copy, capture_output=True, text=True, timeout=600, check=False)
        logs = list((self.copy / "build/fault_sim/spec/dc").glob("*/run.log"))
        if len(logs) != 1:
            raise FaultCheckError(f"{len(logs)} dc runs where one was asked for")
        hysteresis_lost(receiver.log_values(logs[0].read_text()), 1.2)


if __name__ == "__main__":
    unittest.main()
