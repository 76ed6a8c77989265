# ------------------------------------------------------------------------------------------------
# test_datasheet_config.py
# The plots' scratch configuration and their readers
# ------------------------------------------------------------------------------------------------
import pathlib
import sys
import tempfile
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_config as dc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet_config"


class Config(unittest.TestCase):
    def test_cells_and_corners_as_in_signoff(self):
        design = tomllib.loads((ROOT / "signoff" / "drovane.toml").read_text())
        bench = {"name": "psrr", "deck": "benches/psrr.sp"}
        text = dc.config_text([bench], [dc.printed_row("psrr", "psrr_1k_db")])
        config = tomllib.loads(text)
        self.assertEqual(config["cell"], design["cell"])
        self.assertEqual(config["library"], design["library"])
        self.assertEqual([c["name"] for c in config["corner"]], dc.CORNERS)
        self.assertEqual(config["bench"], [bench])
        self.assertEqual([r["figure"] for r in config["spec"]], ["psrr.psrr_1k_db"])
        self.assertNotIn("include", config)

    def test_signoff_bench_keeps_may_fail(self):
        self.assertIn("f180", dc.signoff_bench("loop")["may_fail"])
        with self.assertRaises(dc.RunError):
            dc.signoff_bench("nobench")


class Readers(unittest.TestCase):
    def test_figures_both_forms(self):
        got = dc.figures(CASES / "run.log", ["g_1k", "psrr_1k_db", "psrr_worst_hz"])
        self.assertAlmostEqual(got["g_1k"], -20.18447)
        self.assertAlmostEqual(got["psrr_worst_hz"], 28183.8)

    def test_missing_twice_or_nan_figure_fails(self):
        for name in ("psrr_dc_db", "psrr_10k_db", "psrr_100k_db"):
            with self.subTest(name=name), self.assertRaises(dc.RunError):
                dc.figures(CASES / "run.log", [name])

    def test_columns(self):
        scale, (mag, phase) = dc.columns(CASES / "wave.txt", 2)
        self.assertEqual(scale, [1.0, 3.16227766, 10.0])
        self.assertAlmostEqual(phase[2], -6.27493650e-02)

    def test_bad_columns_fail(self):
        for name in ("wave_garbled.txt", "wave_short.txt", "no_such_file.txt"):
            with self.subTest(name=name), self.assertRaises(dc.RunError):
                dc.columns(CASES / name, 2)
        with self.assertRaises(dc.RunError):
            dc.columns(CASES / "wave.txt", 1)


class Deck(unittest.TestCase):
    def test_copy_adds_lines_and_absolute_includes(self):
        with tempfile.TemporaryDirectory() as folder:
            source = (CASES / "deck.sp").relative_to(ROOT)
            target = dc.copy_deck(source, pathlib.Path(folder) / "copy.sp", r"^op$",
                                  ["wrdata x.txt v(a)"])
            lines = target.read_text().splitlines()
        self.assertIn(f".include {CASES / 'fixture.spice'}", lines)
        self.assertEqual(lines[lines.index("op") + 1], "wrdata x.txt v(a)")

    def test_copy_without_anchor_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(dc.RunError):
            dc.copy_deck((CASES / "deck.sp").relative_to(ROOT),
                         pathlib.Path(folder) / "copy.sp", r"^tran .*$", ["wrdata"])


if __name__ == "__main__":
    unittest.main()
