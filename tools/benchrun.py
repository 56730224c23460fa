"""Runs of project decks one at a time, for the command benches (column, model, fit).

A command bench writes its own decks: each is a project deck with the corner's header and
netlist included and at most one parameter line changed, in a folder of its own under
$SIGNOFF_DIR. signoff counts a command bench as one run and cannot cap the runs that it
starts itself, so they run in ngspice one after another unless a bench asks for more.
"""

import concurrent.futures
import os
import re
import subprocess

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)

# ngspice exits 0 after a failed measure and after most errors in the control block, so the
# log is read as well as the exit status
NGSPICE_ERROR = re.compile(r"^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted",
                           re.IGNORECASE)


class BenchError(Exception):
    pass


def inline(text):
    """Project includes written in place, with $ROOT resolved, as signoff does for plain decks."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            with open(os.path.join(ROOT, match.group(1))) as handle:
                lines.append(inline(handle.read()))
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "\n".join(lines)


def assemble(text, header, netlist):
    """The deck after the corner's header and netlist, with project includes in place."""
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{inline(body)}\n"


def variant(text, line, replacement, header, netlist, deck="the deck"):
    """The deck with its one parameter line replaced, after the corner's header and netlist."""
    title, body = text.split("\n", 1)
    if body.count(line) != 1:
        raise BenchError(f"{deck} must hold exactly one '{line}'")
    return assemble(f"{title}\n{body.replace(line, replacement)}", header, netlist)


def corner_deck(path, line=None, replacement=None):
    """A project deck for this corner, with one parameter line replaced where given."""
    with open(path) as handle:
        text = handle.read()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if line is None:
        return assemble(text, header, netlist)
    return variant(text, line, replacement, header, netlist, path)


def log_faults(text):
    """The lines of an ngspice log that void its run: failed measures and errors."""
    return [line.strip() for line in text.splitlines()
            if measure.FAILED_MEASURE.search(line) or NGSPICE_ERROR.search(line)]


def check_run(run_folder, code):
    """Why a finished run is void, or None: its exit status, then its log's faults."""
    if code != 0:
        return f"ngspice ended with status {code} in {run_folder}"
    with open(os.path.join(run_folder, "run.log"), errors="replace") as handle:
        faults = log_faults(handle.read())
    if faults:
        more = f" and {len(faults) - 1} more" if len(faults) > 1 else ""
        return f"{run_folder}/run.log: {faults[0]}{more}"
    return None


def run_decks(jobs, at_once=1):
    """Runs each (folder name, deck text) in ngspice in its own folder under $SIGNOFF_DIR,
    at most at_once of them at a time and in the order given, and returns the run logs in the
    same order. A run that fails or whose log shows a failed measure or an ngspice error
    raises once every run has ended."""
    folder = os.environ["SIGNOFF_DIR"]
    paths = []
    for name, text in jobs:
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        with open(os.path.join(run_folder, "run.sp"), "w") as handle:
            handle.write(text)
        paths.append(run_folder)

    # Line-buffered, as signoff runs its decks, so that ngspice's notes on stderr never land
    # inside a printed figure.
    def run(run_folder):
        with open(os.path.join(run_folder, "run.log"), "w") as log:
            return subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run_folder,
                                  stdout=log, stderr=subprocess.STDOUT).returncode

    with concurrent.futures.ThreadPoolExecutor(max_workers=at_once) as pool:
        codes = list(pool.map(run, paths))
    failures = [reason for reason in map(check_run, paths, codes) if reason]
    if failures:
        raise BenchError("; ".join(failures))
    return [os.path.join(run_folder, "run.log") for run_folder in paths]

