"""Runs of one project deck side by side, for the command benches (column, powerup).

A command bench writes its own decks: each is the project's deck with the corner's header
and netlist included and one parameter line changed, in a folder of its own under
$SIGNOFF_DIR, and all of them run in ngspice at once.
"""

import os
import re
import subprocess
import sys

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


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


def variant(text, line, replacement, header, netlist, deck="the deck"):
    """The deck with its one parameter line replaced, after the corner's header and netlist."""
    title, body = text.split("\n", 1)
    if body.count(line) != 1:
        raise BenchError(f"{deck} must hold exactly one '{line}'")
    body = body.replace(line, replacement)
    return f"{title}\n.include {header}\n.include {netlist}\n{inline(body)}\n"


def run_variants(deck, line, replacements):
    """Runs the deck once for each (folder name, replacement line), side by side, and returns
    the run logs in the same order. Any ngspice failure raises."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    with open(deck) as handle:
        text = handle.read()
    runs = []
    for name, replacement in replacements:
        run_folder = os.path.join(folder, name)
        os.makedirs(run_folder, exist_ok=True)
        path = os.path.join(run_folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(variant(text, line, replacement, header, netlist, deck))
        log = open(os.path.join(run_folder, "run.log"), "w")
        runs.append((subprocess.Popen(["ngspice", "-b", path], cwd=run_folder, stdout=log,
                                      stderr=subprocess.STDOUT), log, run_folder))
    failed = []
    for process, log, run_folder in runs:
        if process.wait() != 0:
            failed.append(run_folder)
        log.close()
    if failed:
        raise BenchError("ngspice failed in " + ", ".join(failed))
    return [os.path.join(run_folder, "run.log") for _, _, run_folder in runs]


def main(kind, deck, line, replacements):
    """Runs the variants, then measure's reading of kind from their logs; the exit status."""
    try:
        logs = run_variants(deck, line, replacements)
    except BenchError as failure:
        print(f"{kind} bench: {failure}", file=sys.stderr)
        return 1
    return measure.main([kind] + logs)
