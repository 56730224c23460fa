#!/usr/bin/env python3
"""Parameter files of the real-number column model, as SystemVerilog override lists.

A parameter file holds one 'NAME = value' line for each parameter of column_model, with the
names exactly as in rtl/column_model.sv; blank lines and lines starting with '#' are skipped.
The include written from it goes inside 'column_model #( ... )'.
"""

import argparse
import math
import os
import re
import sys

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "rtl", "column_model.sv")

DECLARATION = re.compile(r"^\s*parameter\s+real\s+([A-Z_][A-Z0-9_]*)\s*=\s*([^,\s]+)\s*,?")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(MeasureError):
    pass


def model_parameters(path=MODEL):
    """The model's parameter names in order, with their design values."""
    with open(path) as handle:
        text = handle.read()
    names = {}
    for line in text.splitlines():
        match = DECLARATION.match(line)
        if match:
            names[match.group(1)] = float(match.group(2))
    if not names:
        raise ParameterError(f"no real parameters found in {path}")
    return names


def read_parameters(text, known):
    """A parameter file's values; every known name exactly once, nothing else."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise ParameterError(f"line {number} is not 'NAME = value': {stripped}")
        name, value = match.groups()
        if name not in known:
            raise ParameterError(f"line {number}: {name} is no parameter of column_model")
        if name in values:
            raise ParameterError(f"line {number}: {name} given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"line {number}: {name} has no numeric value ({value})") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"line {number}: {name} is not finite")
        values[name] = number_value
    missing = [name for name in known if name not in values]
    if missing:
        raise ParameterError("missing parameters: " + ", ".join(missing))
    return values


def override_list(values):
    """The SystemVerilog named overrides, one a line, in the order given."""
    return ",\n".join(f"    .{name}({value!r})" for name, value in values.items()) + "\n"


def write_include(params_path, include_path):
    """Writes the include for a parameter file, or an empty one (design values) for None."""
    text = ""
    if params_path is not None:
        with open(params_path) as handle:
            text = override_list(read_parameters(handle.read(), model_parameters()))
    folder = os.path.dirname(include_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(include_path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file, or 'design' for the model's own values")
    parser.add_argument("include", help="SystemVerilog include to write")
    args = parser.parse_args(argv)
    try:
        write_include(None if args.params == "design" else args.params, args.include)
    except (OSError, ParameterError) as failure:
        print(f"model_params: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
