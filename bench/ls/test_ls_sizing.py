import unittest

import ls_sizing as sizing

GOOD = "delay_rise_ns = 0.5\ndelay_fall_ns = 1.2\nhigh_share = 0.999\nlow_share = 1e-9\n"


class Figures(unittest.TestCase):
    def test_all_figures_are_read(self):
        self.assertEqual(sizing.figures(GOOD)["delay_fall_ns"], 1.2)

    def test_a_missing_figure_fails(self):
        with self.assertRaises(sizing.RunError):
            sizing.figures(GOOD.replace("delay_fall_ns = 1.2\n", ""))

    def test_a_garbled_figure_fails(self):
        with self.assertRaises(sizing.RunError):
            sizing.figures(GOOD.replace("1.2", "1.2.3"))

    def test_a_changed_deck_fails(self):
        with self.assertRaises(sizing.RunError):
            sizing.deck(".temp 25\n", "ss", 125, 3.6, 1.08, {"wn": 2.4})
        with self.assertRaises(sizing.RunError):
            sizing.deck(".lib cornerMOShv.lib mos_tt\n.temp 25\n.param wn=2.4\n", "ss", 125, 3.6, 1.08, {"wn": 2.4})

    def test_both_decks_take_their_sizes(self):
        for shifter, (deck_file, sweep, _) in sizing.SHIFTERS.items():
            template = open(sizing.os.path.join(sizing.HERE, deck_file)).read()
            sizes = {name: values.split()[0] for name, values in sweep.items()}
            text = sizing.deck(template, "sf", -40, 3.0, 1.08, sizes)
            self.assertIn(".lib cornerMOShv.lib mos_sf\n", text, shifter)
            self.assertIn(".param " + " ".join(f"{k}={v}" for k, v in sizes.items()) + "\n", text, shifter)


class Worst(unittest.TestCase):
    def rows(self, first, second):
        return [("s", "tt 25 C", dict(zip(sizing.FIGURES, first))), ("s", "ss 125 C", dict(zip(sizing.FIGURES, second)))]

    def test_worst_values_in_either_order(self):
        slow = (0.9, 1.5, 0.95, 0.02)
        fast = (0.4, 0.8, 0.99, 0.001)
        for rows in (self.rows(slow, fast), self.rows(fast, slow)):
            entry = sizing.worst(rows)["s"]
            self.assertEqual(entry["delay_rise_ns"], (0.9, "tt 25 C" if rows[0][2]["delay_rise_ns"] == 0.9 else "ss 125 C"))
            self.assertEqual(entry["delay_fall_ns"][0], 1.5)
            self.assertEqual(entry["high_share"][0], 0.95)
            self.assertEqual(entry["low_share"][0], 0.02)


if __name__ == "__main__":
    unittest.main()
