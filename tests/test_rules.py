import glob
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

CASES = sorted(glob.glob(os.path.join(HERE, "cases", "rules", "*.txt")))


# a case file: comment lines, "# expect RULE COUNT" lines and "LAYER x1 y1 x2 y2" boxes in um
def build(case, folder):
    name = os.path.splitext(os.path.basename(case))[0]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    expected = {}
    with open(case) as file:
        for line in file:
            words = line.split()
            if not words:
                continue
            if words[:2] == ["#", "expect"]:
                expected[words[2]] = int(words[3])
                continue
            if words[0].startswith("#"):
                continue
            layer = layout.layer(*rules.LAYERS[words[0]])
            x1, y1, x2, y2 = (int(round(float(value) * 1000)) for value in words[1:5])
            cell.shapes(layer).insert(db.Box(x1, y1, x2, y2))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path, name, expected


def run(paths):
    command = [sys.executable, os.path.join(ROOT, "layout", "rules.py")] + paths
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout


def counts(output):
    table = {}
    for line in output.splitlines()[1:]:
        words = line.split()
        if len(words) == 3 and words[2].isdigit():
            table[(words[0], words[1])] = int(words[2])
    return table


class Cases(unittest.TestCase):
    def test_cases(self):
        self.assertGreater(len(CASES), 20)
        with tempfile.TemporaryDirectory() as folder:
            for case in CASES:
                path, name, expected = build(case, folder)
                self.assertTrue(expected, f"{case} states no expected count")
                status, output = run([path])
                table = counts(output)
                with self.subTest(case=name):
                    rules_seen = {rule for rule, cell in table if cell == name}
                    self.assertEqual(len(rules_seen), len(rules.SPACING) + 1, output)
                    for (rule, cell), count in table.items():
                        self.assertEqual(count, expected.get(rule, 0), f"{rule} in {name}\n{output}")
                    self.assertEqual(status, 1 if any(expected.values()) else 0, output)

    def test_violation_is_placed(self):
        with tempfile.TemporaryDirectory() as folder:
            path, _, _ = build(os.path.join(HERE, "cases", "rules", "m1_wide_close.txt"), folder)
            _, output = run([path])
            self.assertIn("M1.wide m1_wide_close: Metal1 space 0.200 um at (0.000, 0.400) to (5.000, 0.600)", output)

    def test_missing_file_fails(self):
        status, output = run([os.path.join(HERE, "cases", "rules", "no_such.gds")])
        self.assertNotEqual(status, 0)
        self.assertIn("no such file", output)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as file:
                file.write(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
            status, output = run([path])
            self.assertNotEqual(status, 0)
            self.assertIn("garbled.gds", output)

    def test_no_input_fails(self):
        status, _ = run([])
        self.assertNotEqual(status, 0)

    def test_one_bad_file_fails_the_set(self):
        with tempfile.TemporaryDirectory() as folder:
            path, _, _ = build(os.path.join(HERE, "cases", "rules", "m1_wide_clear.txt"), folder)
            status, _ = run([path, os.path.join(folder, "absent.gds")])
            self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
