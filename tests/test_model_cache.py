"""The model bench's cache of deck runs (model/model_bench.py): the key follows every included
file's text and not the run folder's place, and a cached run gives back its log and tables."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
from measure import Unusable  # noqa: E402


def deck_in(folder, model_text="r1 a 0 1k\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models").mkdir(exist_ok=True)
    (folder / "models" / "inner.spice").write_text(model_text)
    (folder / "header.spice").write_text(".include models/inner.spice\n")
    deck = folder / "deck.sp"
    deck.write_text(f".include {folder / 'header.spice'}\nv1 a 0 1\n.end\n")
    return deck


class Key(unittest.TestCase):
    def test_same_text_in_two_folders_gives_one_key(self):
        with tempfile.TemporaryDirectory() as tmp:
            first = deck_in(Path(tmp) / "spec")
            second = deck_in(Path(tmp) / "faults" / "copy")
            self.assertEqual(model_bench.deck_key(model_bench.expanded(first)),
                             model_bench.deck_key(model_bench.expanded(second)))

    def test_a_changed_nested_include_changes_the_key(self):
        with tempfile.TemporaryDirectory() as tmp:
            first = deck_in(Path(tmp) / "a")
            second = deck_in(Path(tmp) / "b", "r1 a 0 2k\n")
            self.assertNotEqual(model_bench.deck_key(model_bench.expanded(first)),
                                model_bench.deck_key(model_bench.expanded(second)))
            self.assertIn("r1 a 0 1k", model_bench.expanded(first))

    def test_written_tables_include_those_of_included_files(self):
        with tempfile.TemporaryDirectory() as tmp:
            folder = Path(tmp)
            (folder / "drive.inc").write_text(".control\nwrdata pulse vsrc vout\n.endc\n")
            deck = folder / "deck.sp"
            deck.write_text(f".include {folder / 'drive.inc'}\nwrdata blocks_c31 a b\nwrdata blocks_c30 a b\n")
            self.assertEqual(model_bench.written_tables(model_bench.expanded(deck)),
                             ["blocks_c30", "blocks_c31", "pulse"])


class Cache(unittest.TestCase):
    def run_deck(self, folder, runs, writes=True):
        def fake(command, cwd, **_):
            runs.append(str(cwd))
            if writes:
                (Path(cwd) / "table").write_text("time v\n0 1\n")
            return subprocess.CompletedProcess(command, 0, stdout="value = 3\n", stderr="")
        with mock.patch.object(model_bench.subprocess, "run", side_effect=fake):
            return model_bench.ngspice(folder, "deck", [], "op\nwrdata table v(a)")

    def test_an_identical_deck_is_taken_from_the_cache(self):
        with tempfile.TemporaryDirectory() as tmp, \
                mock.patch.object(model_bench, "CACHE", Path(tmp) / "cache"), \
                mock.patch.object(model_bench, "ROOT", Path(tmp)):
            runs = []
            first, second = Path(tmp) / "spec", Path(tmp) / "fault"
            first.mkdir()
            second.mkdir()
            self.assertIn("value = 3", self.run_deck(first, runs))
            self.assertIn("value = 3", self.run_deck(second, runs))
            self.assertEqual(runs, [str(first)])
            self.assertEqual((second / "table").read_text(), "time v\n0 1\n")

    def test_a_run_without_its_table_fails_and_is_not_cached(self):
        with tempfile.TemporaryDirectory() as tmp, \
                mock.patch.object(model_bench, "CACHE", Path(tmp) / "cache"), \
                mock.patch.object(model_bench, "ROOT", Path(tmp)):
            runs = []
            folder = Path(tmp) / "run"
            folder.mkdir()
            with self.assertRaises(Unusable):
                self.run_deck(folder, runs, writes=False)
            self.assertFalse((Path(tmp) / "cache").exists() and any((Path(tmp) / "cache").iterdir()))


if __name__ == "__main__":
    unittest.main()
