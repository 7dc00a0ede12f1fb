import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import function_mismatch as bench  # noqa: E402

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 num_threads=1\n.temp 27\n.param vdd=1.8\n"


class SampleHeader(unittest.TestCase):
    def test_mismatch_and_seed(self):
        header = bench.sample_header(HEADER, 17)
        self.assertIn(".param MC_MM_SWITCH=1", header)
        self.assertIn(".option seed=17 num_threads=1", header)
        self.assertNotIn("seed=1 ", header)

    def test_unexpected_header_fails(self):
        for header in [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), HEADER.replace("seed=1", "seed=x"),
                       HEADER + ".option seed=2\n", ""]:
            with self.subTest(header=header), self.assertRaises(bench.BenchError):
                bench.sample_header(header, 3)


class SampleDeck(unittest.TestCase):
    def test_layout(self):
        deck = bench.sample_deck(ROOT / "tests/cases/deck_with_include.spice", HEADER, "/run/cells.spice",
                                 ".param search=1")
        lines = deck.splitlines()
        self.assertEqual(lines[0], "Deck that includes a project file")
        self.assertNotIn(".lib /somewhere/models.lib tt", deck)
        self.assertIn(".include /run/cells.spice", deck)
        self.assertIn(f'simulation="{ROOT}/build/cosim/logic.so"', deck)
        self.assertNotIn("tests/cases/included_subckt.spice", deck)
        self.assertEqual(lines[-1], ".end")
        self.assertEqual(deck.count("\n.end\n"), 1)

        # The header's parameters come again after the bench's own, and the extra ones last.
        self.assertLess(deck.index("x1 a 0 unit"), deck.rindex(".param vdd=1.8"))
        self.assertLess(deck.rindex(".param vdd=1.8"), deck.index(".param search=1"))

    def test_missing_include_fails(self):
        with self.assertRaises(OSError):
            bench.project_text(".include tests/cases/no_such_file.spice\n")


class Figures(unittest.TestCase):
    def test_values(self):
        output = "Note: something\ncode = 40\nraw_mv = -15.1323\nvout = 1.2 V\n"
        self.assertEqual(bench.figures(output, ["code", "raw_mv"]), {"code": 40.0, "raw_mv": -15.1323})

    def test_last_value_wins(self):
        self.assertEqual(bench.figures("code = 3\ncode = 5\n", ["code"]), {"code": 5.0})

    def test_missing_or_garbled_fails(self):
        for output in ["raw_mv = 1\n", "code = \n", "code = 1.2.3\n", ""]:
            with self.subTest(output=output), self.assertRaises(bench.BenchError):
                bench.figures(output, ["code"])


class Extremes(unittest.TestCase):
    def test_both_signs(self):
        raw = {1: -14.5, 2: 1.1, 10: 21.4, 17: -15.1}
        self.assertEqual(bench.extremes(raw), (10, 17))
        self.assertEqual(bench.extremes(dict(reversed(raw.items()))), (10, 17))

    def test_one_sign_only(self):
        self.assertEqual(bench.extremes({3: 2.0, 4: 9.0}), (4, 3))
        self.assertEqual(bench.extremes({4: 9.0, 3: 2.0}), (4, 3))

    def test_too_few_fails(self):
        for raw in [{}, {1: 3.0}]:
            with self.subTest(raw=raw), self.assertRaises(bench.BenchError):
                bench.extremes(raw)


if __name__ == "__main__":
    unittest.main()
