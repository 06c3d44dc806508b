import importlib.util
import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
SPEC = importlib.util.spec_from_file_location("runtime", ROOT / "doc" / "runtime.py")
runtime = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(runtime)
ResultsError = runtime.ResultsError

START = 1_700_000_000


def touch(path, at):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (at, at))


def run(folder, relative, seconds, name="run"):
    touch(folder / relative / f"{name}.log.cmd", START)
    touch(folder / relative / f"{name}.log", START + seconds)


class Runs(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def test_decks_add_up_by_bench(self):
        run(self.folder, "spec/frame/tt", 120)
        run(self.folder, "spec/frame/ss_cold", 300)
        run(self.folder, "spec/bias/tt_sample_1", 6)
        self.assertEqual(runtime.runs(self.folder), {"frame": (420, 2), "bias": (6, 1)})

    def test_model_bench_counts_its_decks(self):
        run(self.folder, "spec/model/tt", 50, name="command")
        for deck, seconds in (("frame", 40), ("noise", 30)):
            touch(self.folder / f"spec/model/tt/{deck}/run.sp", START)
            touch(self.folder / f"spec/model/tt/{deck}/run.log", START + seconds)
        self.assertEqual(runtime.runs(self.folder), {"model": (70, 2)})

    def test_faults_and_checks_have_their_own_rows(self):
        run(self.folder, "faults/bias_startup/spec/startup/tt", 10)
        run(self.folder, "lvs/core", 4, name="netgen")
        self.assertEqual(runtime.runs(self.folder), {"fault bias_startup": (10, 1), "lvs": (4, 1)})

    def test_table_puts_the_longest_first_either_way(self):
        run(self.folder, "spec/frame/tt", 600)
        run(self.folder, "spec/ota/tt", 60)
        table = runtime.table([("elkray", self.folder)])
        self.assertLess(table.index("| frame |"), table.index("| ota |"))
        self.assertIn("| elkray | frame | 1 | 10.0 |", table)
        self.assertIn("| all | | | 11.0 |", table)
        run(self.folder, "spec/ota/ss_cold", 1200)
        table = runtime.table([("elkray", self.folder)])
        self.assertLess(table.index("| ota |"), table.index("| frame |"))

    def test_run_without_its_log_fails(self):
        touch(self.folder / "spec/frame/tt/run.log.cmd", START)
        with self.assertRaisesRegex(ResultsError, "left no run.log"):
            runtime.runs(self.folder)

    def test_model_deck_without_its_log_fails(self):
        run(self.folder, "spec/model/tt", 50, name="command")
        touch(self.folder / "spec/model/tt/noise/run.sp", START)
        with self.assertRaisesRegex(ResultsError, "left no run.log"):
            runtime.runs(self.folder)

    def test_log_older_than_its_start_fails(self):
        run(self.folder, "spec/frame/tt", -5)
        with self.assertRaisesRegex(ResultsError, "older than"):
            runtime.runs(self.folder)

    def test_folder_without_runs_fails(self):
        (self.folder / "spec").mkdir()
        with self.assertRaisesRegex(ResultsError, "no run found"):
            runtime.runs(self.folder)
        with self.assertRaisesRegex(ResultsError, "no sign-off run"):
            runtime.runs(self.folder / "missing")


if __name__ == "__main__":
    unittest.main()
