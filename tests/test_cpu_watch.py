import csv
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import cpu_watch  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "cpu_watch_proc.txt")


def stat_line(pid, name, utime, stime, start):
    return (f"{pid} ({name}) S 1 {pid} {pid} 0 -1 4194304 105 0 0 0 {utime} {stime} 0 0 20 0 1 0 "
            f"{start} 3366912 428 18446744073709551615 0 0 0 0 0 0 0 0 0 0 0 0 17 0 0 0 0 0 0\n")


def read_case():
    """[(time, load, [(pid, name, utime, stime, start, cwd, signoff_dir)])] of the case file."""
    samples = []
    with open(CASE) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "sample":
                samples.append([float(words[1]), None, []])
            elif words[0] == "load":
                samples[-1][1] = words[1]
            else:
                pid, name, utime, stime, start, cwd = words[:6]
                samples[-1][2].append((pid, name, utime, stime, start, cwd, words[6] if len(words) > 6 else None))
    return samples


class FakeProc:
    def __init__(self):
        self.folder = tempfile.mkdtemp()
        self.now = 0.0
        os.makedirs(os.path.join(self.folder, "self"))

    def clock(self):
        return self.now

    def set(self, load, processes):
        for entry in os.listdir(self.folder):
            if entry.isdigit():
                shutil.rmtree(os.path.join(self.folder, entry))
        with open(os.path.join(self.folder, "loadavg"), "w") as handle:
            handle.write(f"{load} 2.00 1.00 3/198 18171\n")
        for pid, name, utime, stime, start, cwd, signoff_dir in processes:
            self.process(pid, stat_line(pid, name, utime, stime, start), cwd, signoff_dir)

    def process(self, pid, stat, cwd="-", signoff_dir=None):
        base = os.path.join(self.folder, pid)
        os.makedirs(base)
        with open(os.path.join(base, "stat"), "w") as handle:
            handle.write(stat)
        if cwd != "-":
            os.symlink(cwd, os.path.join(base, "cwd"))
        with open(os.path.join(base, "environ"), "wb") as handle:
            handle.write(b"PATH=/usr/bin\0" + (f"SIGNOFF_DIR={signoff_dir}\0".encode() if signoff_dir else b""))


class Parsing(unittest.TestCase):
    def test_stat_line(self):
        self.assertEqual(cpu_watch.parse_stat(stat_line(7, "ngspice", 123, 45, 6789)), ("ngspice", 6789, 168))
        # a name may hold spaces and parentheses
        self.assertEqual(cpu_watch.parse_stat(stat_line(7, "a) (b", 1, 2, 3)), ("a) (b", 3, 3))

    def test_garbled_stat_fails(self):
        for text in ("4110 (ngspice R 1 2 3\n", stat_line(7, "ngspice", "x", 45, 6789), "4111 (ngspice) R 1 2\n", ""):
            with self.assertRaises(cpu_watch.WatchError):
                cpu_watch.parse_stat(text)

    def test_tools(self):
        self.assertTrue(cpu_watch.tool("openroad.bin"))
        self.assertTrue(cpu_watch.tool("ngspice"))
        self.assertFalse(cpu_watch.tool("bash"))
        self.assertFalse(cpu_watch.tool("python3"))

    def test_attribute(self):
        self.assertEqual(cpu_watch.attribute("/w/build/signoff/cedmaccolumn/spec/cal/slow_sample_3"),
                         ("cedmaccolumn", "cal"))
        self.assertEqual(cpu_watch.attribute("/w/build/signoff/cedmaccolumn/spec/model/tt/column"),
                         ("cedmaccolumn", "model"))
        self.assertEqual(cpu_watch.attribute("/w/build/signoff/sampler/cells/sampler"), ("sampler", "cells/sampler"))
        self.assertEqual(cpu_watch.attribute("/w/build/tools-pixel/spec/pixel/tt"),
                         (cpu_watch.OUTSIDE, "/w/build/tools-pixel/spec/pixel/tt"))


class Sampling(unittest.TestCase):
    def setUp(self):
        self.proc = FakeProc()
        self.addCleanup(shutil.rmtree, self.proc.folder)
        self.watch = cpu_watch.Watch(self.proc.folder, ticks=100, clock=self.proc.clock)
        for now, load, processes in read_case():
            self.proc.now = now
            self.proc.set(load, processes)
            self.watch.sample()

    def test_known_totals(self):
        benches, configs = self.watch.totals()
        expected = {
            ("cedmaccolumn", "cal"): 24.0,
            ("cedmaccolumn", "model"): 4.0,
            ("cedmaccolumn", "flow"): 6.0,
            ("cedmaccolumn", "pixel"): 0.2,
            ("cedmaccolumn", "logic"): 0.6,
            ("sampler", "cells/sampler"): 3.0,
            (cpu_watch.OUTSIDE, "/ci/build/tools-pixel/spec/pixel/tt"): 1.0,
        }
        self.assertEqual(set(benches), set(expected))
        for key, seconds in expected.items():
            self.assertAlmostEqual(benches[key], seconds, places=9, msg=key)
        self.assertAlmostEqual(configs["cedmaccolumn"], 34.8, places=9)
        self.assertAlmostEqual(configs["sampler"], 3.0, places=9)
        self.assertEqual(self.watch.garbled, [])

    def test_vanished_process_keeps_its_last_reading(self):
        # 4102 is gone after the first sample, and its pid comes back as another run
        records = [record for record in self.watch.processes.values() if record["pid"] == 4102]
        self.assertEqual(len(records), 2)
        first = min(records, key=lambda record: record["first"])
        self.assertEqual((first["first"], first["last"], first["ticks"]), (0.0, 0.0, 400))
        # 4109 ended between its stat and its cwd, and is not counted
        self.assertNotIn(4109, [record["pid"] for record in self.watch.processes.values()])

    def test_report(self):
        lines = self.watch.report()
        self.assertTrue(lines[1].startswith("most at once: 5 at 0.0 min ("), lines[1])
        start = lines.index("minute  most at once  load (1 min)")
        self.assertEqual(lines[start + 1].split(), ["0", "5", "3.50"])
        self.assertEqual(lines[start + 2].split(), ["1", "3", "1.25"])
        cal = [line for line in lines if line.split()[:2] == ["cedmaccolumn", "cal"]]
        self.assertEqual(cal[0].split()[2], "24.0")

    def test_csv(self):
        path = os.path.join(self.proc.folder, "processes.csv")
        self.watch.write_csv(path)
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        self.assertEqual(len(rows), 7)
        flow = [row for row in rows if row["pid"] == "4103"][0]
        self.assertEqual((flow["name"], flow["cwd"], flow["first_seen_s"], flow["last_seen_s"], flow["cpu_s"]),
                         ("openroad.bin", "/opt/orfs/flow", "0.0", "2.0", "6.00"))
        self.assertEqual(flow["folder"], "/ci/build/signoff/cedmaccolumn/spec/flow/tt")

    def test_garbled_stat_is_reported(self):
        self.proc.now = 66
        self.proc.set("1.00", [])
        self.proc.process("4110", "4110 (ngspice R 1 2 3\n", "/ci/build/signoff/cedmaccolumn/spec/cal/tt")
        self.proc.process("4111", stat_line(4111, "ngspice", "x", 1, 2), "/ci/build/signoff/cedmaccolumn/spec/cal/tt")
        self.watch.sample()
        self.assertEqual(len(self.watch.garbled), 2)
        self.assertNotIn(4111, [record["pid"] for record in self.watch.processes.values()])
        self.assertTrue(any(line.startswith("unreadable: pid 4110") for line in self.watch.report()))


class CommandLine(unittest.TestCase):
    def watch(self, proc, out):
        """Runs the watcher on the fake /proc for a second, stops it with SIGTERM; its exit and output."""
        watcher = subprocess.Popen([sys.executable, os.path.join(ROOT, "tools", "cpu_watch.py"),
                                    "--proc", proc.folder, "--out", out],
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        time.sleep(1.0)
        watcher.send_signal(signal.SIGTERM)
        stdout, stderr = watcher.communicate(timeout=20)
        return watcher.returncode, stdout, stderr

    def test_stops_on_term_and_fails_on_garbled_stat(self):
        proc = FakeProc()
        self.addCleanup(shutil.rmtree, proc.folder)
        now, load, processes = read_case()[0]
        proc.set(load, processes)
        out = os.path.join(proc.folder, "out")
        code, stdout, stderr = self.watch(proc, out)
        self.assertEqual(code, 0, stderr)
        self.assertIn("most at once: 5", stdout)
        self.assertTrue(os.path.isfile(os.path.join(out, "processes.csv")))

        proc.process("4110", "4110 (ngspice R 1 2 3\n", "/ci")
        code, stdout, stderr = self.watch(proc, out)
        self.assertEqual(code, 1)
        self.assertIn("unreadable: pid 4110", stdout)


if __name__ == "__main__":
    unittest.main()
