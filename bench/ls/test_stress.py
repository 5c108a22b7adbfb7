import os
import re
import shutil
import subprocess
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
RUNS = os.path.join(ROOT, "build", "tests", "ls_stress")
VDD = 3.3
VDDL = 1.2

# STAND-IN CELLS
# Sources hold each inner node at a level and add one spike at a given time, so every figure is known.
# A spike is a triangle of 200 ps, which the deck's 5 ps steps resolve exactly.
LSUP_NODES = {"INB": VDDL, "OUT": 0.0, "OUTB": VDD, "Y": 0.0}
LSDN_NODES = {"INB": VDDL, "Y": 0.0}


def stand_in(cell, levels, spikes):
    lines = [f".subckt {cell} A Y VDD VDDL VSS", "ra A VSS 1meg"]
    for node, level in levels.items():
        points = [(0, level)]
        if node in spikes:
            peak, at = spikes[node]
            points += [(at - 0.1e-9, level), (at, peak), (at + 0.1e-9, level)]
        points.append((21e-9, level))
        lines.append(f"v{node.lower()} {node} VSS pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def run(name, deck, cell_text):
    """Figures that the deck prints with the stand-in in place of the extracted cell."""
    folder = os.path.join(RUNS, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(HERE, deck)) as handle:
        text = handle.read()
    title, _, rest = text.partition("\n")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(f"{title}\n.param vdd={VDD} vddl={VDDL}\n{cell_text}{rest}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}


def output(name):
    with open(os.path.join(RUNS, name, "ngspice.out")) as handle:
        return handle.read()


class UpShifter(unittest.TestCase):
    def figures(self, name, spikes, deck="lsup_stress.sp"):
        return run(name, deck, stand_in("ahv_lsup_1", LSUP_NODES, spikes))

    def test_quiet_nodes_give_the_supplies_and_no_excursion(self):
        values = self.figures("quiet", {})
        self.assertAlmostEqual(values["vgs_max"], VDD, places=6)
        self.assertAlmostEqual(values["vds_max"], VDD, places=6)
        self.assertEqual(values["rail_max"], 0.0)

    def test_an_undershoot_is_positive_and_lands_on_its_node_and_device(self):
        values = self.figures("out_low", {"OUT": (-0.15, 3e-9)})
        self.assertAlmostEqual(values["rail_max"], 0.15, places=6)
        self.assertAlmostEqual(values["rail_out"], 0.15, places=6)
        self.assertAlmostEqual(values["vgs_mp1"], VDD + 0.15, places=6)
        self.assertAlmostEqual(values["vds_mp2"], VDD + 0.15, places=6)
        self.assertAlmostEqual(values["vds_mn2"], 0.15, places=6)
        self.assertAlmostEqual(values["vgs_max"], VDD + 0.15, places=6)
        self.assertAlmostEqual(values["vds_max"], VDD + 0.15, places=6)
        self.assertAlmostEqual(values["vgs_mp3"], 0.0, places=6)
        self.assertAlmostEqual(values["vgd_mp3"], VDD, places=6)

    def test_an_overshoot_past_the_higher_supply_is_positive(self):
        values = self.figures("y_high", {"Y": (VDD + 0.12, 3e-9)})
        self.assertAlmostEqual(values["rail_max"], 0.12, places=6)
        self.assertAlmostEqual(values["rail_y"], 0.12, places=6)
        self.assertAlmostEqual(values["vds_mn3"], VDD + 0.12, places=6)

    def test_the_larger_of_two_excursions_wins_in_either_order(self):
        for name, spikes, node in (("outb_worse", {"OUT": (-0.10, 3e-9), "OUTB": (-0.25, 8e-9)}, "rail_outb"),
                                   ("out_worse", {"OUT": (-0.25, 3e-9), "OUTB": (-0.10, 8e-9)}, "rail_out")):
            values = self.figures(name, spikes)
            self.assertAlmostEqual(values["rail_max"], 0.25, places=6, msg=name)
            self.assertAlmostEqual(values[node], 0.25, places=6, msg=name)
            self.assertAlmostEqual(values["vgs_max"], VDD + 0.25, places=6, msg=name)

    def test_gate_drain_is_the_difference_of_two_moving_nodes(self):
        values = self.figures("outb_high", {"OUTB": (VDD + 0.05, 3e-9), "OUT": (-0.08, 3e-9)})
        self.assertAlmostEqual(values["vgd_mp1"], VDD + 0.13, places=6)
        self.assertAlmostEqual(values["vgd_mp2"], VDD + 0.13, places=6)
        self.assertAlmostEqual(values["vgd_max"], VDD + 0.13, places=6)

    def test_the_check_deck_agrees_in_either_order(self):
        for name, spikes in (("check_outb", {"OUT": (-0.10, 3e-9), "OUTB": (-0.25, 8e-9), "Y": (VDD + 0.05, 13e-9)}),
                             ("check_out", {"OUT": (-0.25, 3e-9), "OUTB": (-0.10, 8e-9), "INB": (-0.2, 13e-9)})):
            stress = self.figures(name, spikes)
            check = self.figures(name + "_2", spikes, "lsup_stress_check.sp")
            for figure in ("vgs_max", "vds_max", "rail_max"):
                self.assertAlmostEqual(check["check_" + figure], stress[figure], places=6, msg=f"{name} {figure}")

    def test_a_missing_node_prints_no_figure(self):
        levels = {node: level for node, level in LSUP_NODES.items() if node != "OUTB"}
        values = run("no_outb", "lsup_stress.sp", stand_in("ahv_lsup_1", levels, {}))
        for figure in ("vgs_max", "vgd_max", "vds_max", "rail_max"):
            self.assertNotIn(figure, values)
        self.assertIn("Error", output("no_outb"))


class DownShifter(unittest.TestCase):
    def figures(self, name, spikes):
        return run("lsdn_" + name, "lsdn_stress.sp", stand_in("ahv_lsdn_1", LSDN_NODES, spikes))

    def test_quiet_nodes_give_the_input_swing_and_no_excursion(self):
        values = self.figures("quiet", {})
        self.assertAlmostEqual(values["vgs_max"], VDD, places=6)
        self.assertAlmostEqual(values["vgd_max"], VDD - VDDL, places=6)
        self.assertEqual(values["rail_max"], 0.0)

    def test_the_larger_of_two_excursions_wins_in_either_order(self):
        for name, spikes, node in (("y_worse", {"INB": (-0.05, 3e-9), "Y": (-0.18, 8e-9)}, "rail_y"),
                                   ("inb_worse", {"INB": (-0.18, 3e-9), "Y": (-0.05, 8e-9)}, "rail_inb")):
            values = self.figures(name, spikes)
            self.assertAlmostEqual(values["rail_max"], 0.18, places=6, msg=name)
            self.assertAlmostEqual(values[node], 0.18, places=6, msg=name)

    def test_a_node_above_vdd_is_past_the_rail_and_one_above_vddl_is_not(self):
        self.assertAlmostEqual(self.figures("y_over_vdd", {"Y": (VDD + 0.11, 3e-9)})["rail_max"], 0.11, places=6)
        self.assertEqual(self.figures("y_over_vddl", {"Y": (VDDL + 0.5, 3e-9)})["rail_max"], 0.0)


if __name__ == "__main__":
    unittest.main()
