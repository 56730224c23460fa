#!/usr/bin/env python3
"""CPU time of the simulators and layout tools that a CI run starts, read from /proc, by bench."""

import argparse
import csv
import os
import signal
import sys
import threading
import time

# process names as /proc gives them, after a trailing ".bin" of the wrapped tools
TOOLS = {
    "ngspice", "vvp", "iverilog", "ivl", "ivlpp", "verilator", "verilator_bin", "openvaf", "openvaf-r",
    "klayout", "magic", "magicdnull", "magicexec", "netgen", "netgenexec",
    "openroad", "sta", "yosys", "yosys-abc",
}
INTERVAL_S = 2.0
OUTSIDE = "(not under build/signoff)"


class WatchError(Exception):
    pass


def parse_stat(text):
    """Name, start time and CPU ticks (utime + stime) of one /proc/PID/stat line."""
    first, last = text.find("("), text.rfind(")")
    if first < 0 or last < first:
        raise WatchError(f"no name in parentheses: {text.strip()[:80]!r}")
    fields = text[last + 1:].split()
    # after the name: state is field 3 of the line, utime 14, stime 15, starttime 22
    try:
        return text[first + 1:last], int(fields[19]), int(fields[11]) + int(fields[12])
    except (IndexError, ValueError):
        raise WatchError(f"no utime, stime and start time: {text.strip()[:80]!r}") from None


def tool(name):
    return (name[:-4] if name.endswith(".bin") else name) in TOOLS


def signoff_dir(base):
    """SIGNOFF_DIR of a process, for tools that signoff's benches start outside their run
    folder (the flow runs in OpenROAD-flow-scripts' own folder)."""
    try:
        with open(os.path.join(base, "environ"), "rb") as handle:
            entries = handle.read().split(b"\0")
    except OSError:
        return None
    for entry in entries:
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return None


def attribute(folder):
    """(configuration, bench) of a folder under build/signoff/CONFIG, or (OUTSIDE, folder).

    Plain decks run in CONFIG/spec/BENCH/CORNER and a command bench's own runs in folders
    below that. Anything else under CONFIG (cells, faults) is named by its first two folders.
    """
    parts = folder.split("/")
    for index in range(len(parts) - 2):
        if parts[index:index + 2] == ["build", "signoff"]:
            config, rest = parts[index + 2], parts[index + 3:]
            break
    else:
        return OUTSIDE, folder or "(unknown folder)"
    if "spec" in rest:
        spec = rest.index("spec")
        return config, "/".join(rest[:spec] + rest[spec + 1:spec + 2]) or "spec"
    return config, "/".join(rest[:2]) or "(run folder)"


class Watch:
    def __init__(self, proc="/proc", ticks=None, clock=time.monotonic):
        self.proc = proc
        self.ticks = ticks or os.sysconf("SC_CLK_TCK")
        self.clock = clock
        self.started = clock()
        self.started_wall = time.time()
        self.processes = {}
        self.samples = []
        self.garbled = []

    def sample(self):
        now = self.clock() - self.started
        count = 0
        for entry in os.listdir(self.proc):
            if not entry.isdigit():
                continue
            base = os.path.join(self.proc, entry)
            try:
                with open(os.path.join(base, "stat")) as handle:
                    text = handle.read()
                name, start, ticks = parse_stat(text)
            except (FileNotFoundError, ProcessLookupError):
                continue
            except (OSError, WatchError) as failure:
                self.garbled.append(f"pid {entry} at {now:.0f} s: {failure}")
                continue
            if not tool(name):
                continue

            key = (int(entry), start)
            record = self.processes.get(key)
            if record is None:
                try:
                    cwd = os.readlink(os.path.join(base, "cwd"))
                except (FileNotFoundError, ProcessLookupError):
                    continue
                except OSError:
                    cwd = ""
                folder = cwd
                if attribute(cwd)[0] == OUTSIDE:
                    folder = signoff_dir(base) or cwd
                record = {"pid": int(entry), "name": name, "cwd": cwd, "folder": folder, "first": now}
                self.processes[key] = record
            record["last"] = now
            record["ticks"] = ticks
            count += 1
        self.samples.append((now, count, self.load()))

    def load(self):
        try:
            with open(os.path.join(self.proc, "loadavg")) as handle:
                return float(handle.read().split()[0])
        except (OSError, IndexError, ValueError) as failure:
            self.garbled.append(f"loadavg: {failure}")
            return None

    def cpu_s(self, record):
        return record["ticks"] / self.ticks

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pid", "name", "cwd", "folder", "first_seen_s", "last_seen_s", "cpu_s"])
            for record in sorted(self.processes.values(), key=lambda record: record["first"]):
                writer.writerow([record["pid"], record["name"], record["cwd"], record["folder"],
                                 f"{record['first']:.1f}", f"{record['last']:.1f}", f"{self.cpu_s(record):.2f}"])

    def totals(self):
        """CPU seconds by (configuration, bench) and by configuration."""
        benches, configs = {}, {}
        for record in self.processes.values():
            config, bench = attribute(record["folder"])
            benches[(config, bench)] = benches.get((config, bench), 0.0) + self.cpu_s(record)
            configs[config] = configs.get(config, 0.0) + self.cpu_s(record)
        return benches, configs

    def report(self):
        if not self.samples:
            raise WatchError("no sample was taken")
        wall = time.strftime("%H:%M:%S", time.localtime(self.started_wall))
        lines = [f"cpu watch: {len(self.processes)} tool processes from {wall}, {len(self.samples)} samples; "
                 f"CPU is as last read, so each process loses what it used in its last {INTERVAL_S:g} s "
                 f"and one that ends sooner may be missed"]
        most = max(self.samples, key=lambda sample: sample[1])
        at = time.strftime("%H:%M:%S", time.localtime(self.started_wall + most[0]))
        lines.append(f"most at once: {most[1]} at {most[0] / 60:.1f} min ({at})")

        # timeline
        lines.append("minute  most at once  load (1 min)")
        minutes = {}
        for now, count, load in self.samples:
            minutes.setdefault(int(now // 60), []).append((count, load))
        for minute, entries in sorted(minutes.items()):
            load = entries[-1][1]
            lines.append(f"{minute:6d}  {max(count for count, _ in entries):12d}  "
                         f"{'?' if load is None else f'{load:.2f}':>12}")

        benches, configs = self.totals()
        lines.append("CPU seconds by configuration and bench:")
        for (config, bench), seconds in sorted(benches.items(), key=lambda item: -item[1]):
            lines.append(f"  {config:24s} {bench:32s} {seconds:10.1f}")
        lines.append("CPU seconds by configuration:")
        for config, seconds in sorted(configs.items(), key=lambda item: -item[1]):
            lines.append(f"  {config:24s} {seconds:10.1f}")
        for entry in self.garbled:
            lines.append(f"unreadable: {entry}")
        return lines


def main(argv=None):
    stop = threading.Event()
    for number in (signal.SIGTERM, signal.SIGINT):
        signal.signal(number, lambda *_: stop.set())

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/cpu", help="folder for processes.csv")
    parser.add_argument("--proc", default="/proc")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)

    watch = Watch(args.proc)
    while True:
        watch.sample()
        if stop.wait(INTERVAL_S):
            break
    watch.sample()

    try:
        watch.write_csv(os.path.join(args.out, "processes.csv"))
        print("\n".join(watch.report()), flush=True)
    except (OSError, WatchError) as failure:
        print(f"cpu watch: {failure}", file=sys.stderr)
        return 1
    if watch.garbled:
        print(f"cpu watch: {len(watch.garbled)} unreadable /proc entries, listed above", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
