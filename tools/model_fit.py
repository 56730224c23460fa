#!/usr/bin/env python3
"""Parameters of rtl/column_model.sv from the block runs of one corner.

Each block run prints raw figures as 'name = number'. The fit turns them into one value
for every parameter of the model, with the figures that judge the blocks beside them
(the trim DAC's DNL, the fitted Cf against its sixteen cap_cmim units), and writes the
parameters both as 'NAME = value' lines and as the override list of an SV include.
"""

import argparse
import math
import os
import sys

import measure
from measure import MeasureError, need
import model_params
from model_params import model_parameters

I_REF = 1e-6
TRIM_CODES = 64
CF_UNITS = 16
BLOCKS = ("pixel", "release", "dac", "integ", "comp", "cap")
PIXELS = 4

# frames of bench/fit_integ.sp
DARK, FULL, OVER_RANGE, OVER_TRIM = range(4)

# decisions of bench/fit_comp.sp that climb through the trip point
COMP_STEPS = range(2, 14)

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations here."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("singular fit: the points do not fix every coefficient")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for r in range(column + 1, size):
            factor = rows[r][column] / rows[column][column]
            for c in range(column, size + 1):
                rows[r][c] -= factor * rows[column][c]
    solution = [0.0] * size
    for r in reversed(range(size)):
        known = sum(rows[r][c] * solution[c] for c in range(r + 1, size))
        solution[r] = (rows[r][size] - known) / rows[r][r]
    return solution


def least_squares(basis, targets, weights=None):
    """Coefficients c that minimise sum(w*(basis_row . c - target))^2."""
    if not basis or len(basis) != len(targets):
        raise MeasureError("a fit needs as many targets as rows, and at least one")
    weights = weights or [1.0] * len(targets)
    size = len(basis[0])
    if len(basis) < size:
        raise MeasureError(f"{len(basis)} points cannot fix {size} coefficients")
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for row, target, weight in zip(basis, targets, weights):
        for i in range(size):
            right[i] += weight * weight * row[i] * target
            for j in range(size):
                normal[i][j] += weight * weight * row[i] * row[j]
    return solve(normal, right)


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} = {value:g} is not positive")
    return value


# pixel

def vsg(parameters, current):
    return (parameters["PIXEL_VSG"] + parameters["PIXEL_SLOPE"] * math.log(current / I_REF)
            + parameters["PIXEL_RES"] * current)


def pixel_current(parameters, weight, headroom):
    """Current of the model's pixel for a weight and VDD - V(PD), by the model's own bisection."""
    low, high = 0.0, weight * headroom
    if high <= 0:
        return 0.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        if weight * (headroom - vsg(parameters, middle)) > middle:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def fit_pixel(figures):
    """Vsg(I) = PIXEL_VSG + PIXEL_SLOPE*ln(I/1uA) + PIXEL_RES*I over the weight and drop plane.

    Each point's Vsg is V(S) - V(PD) with V(S) = VDD - I/G and V(PD) = VRST - drop. The
    residuals are weighted by G, so that the fit minimises the error in current.
    """
    supply = need(figures, "supply_v")
    reset = need(figures, "reset_v")
    basis, targets, weights, points = [], [], [], []
    for weight, drop, current in measure.plane_points(figures):
        positive("pixel weight", weight)
        positive("pixel current", current)
        basis.append([1.0, math.log(current / I_REF), current])
        targets.append(supply - current / weight - (reset - drop))
        weights.append(weight / 1e-6)
        points.append((weight, supply - reset + drop, current))
    if len(points) < 3:
        raise MeasureError("the pixel fit needs at least three points")
    coefficients = least_squares(basis, targets, weights)
    parameters = dict(zip(("PIXEL_VSG", "PIXEL_SLOPE", "PIXEL_RES"), coefficients))
    positive("PIXEL_SLOPE", parameters["PIXEL_SLOPE"])
    errors = [(pixel_current(parameters, weight, headroom) - current) / measure.FULL_SCALE_A * 100
              for weight, headroom, current in points]
    return parameters, {"pixel_fit_err_max_pct": abs(measure.worst(errors))}


def fit_release(figures):
    """Photodiode level after the release of PRST, from bench/fit_release.sp.

    PIXEL_RELEASE is the step 20 ns after a release on a settled column, as in a read.
    PIXEL_RELEASE_BACK is how far the level over a dark frame's window sits from that when
    the frame follows another, as calibration frames do. Both are averages over the pixels.
    """
    reset = need(figures, "vrst_release")
    if abs(need(figures, "vrst_window") - reset) > 0.01:
        raise MeasureError("VRST over the window is not VRST at the release")
    release = [need(figures, f"pd_release_{k}") for k in range(1, PIXELS + 1)]
    window = [need(figures, f"pd_window_{k}") for k in range(1, PIXELS + 1)]
    for level in release + window:
        if not abs(level - reset) < 0.1:
            raise MeasureError(f"PD at {level:g} V is no step from VRST at {reset:g} V")
    step = sum(release) / PIXELS - reset
    back = sum(window) / PIXELS - need(figures, "vrst_window") - step
    return {"PIXEL_RELEASE": step, "PIXEL_RELEASE_BACK": back}, {}


# trim DAC

def dac_linearity(codes):
    """LSB, worst DNL and worst INL (in LSB) of the currents at codes 0 to 63."""
    if len(codes) != TRIM_CODES:
        raise MeasureError(f"expected {TRIM_CODES} DAC codes, got {len(codes)}")
    lsb = positive("DAC LSB", (codes[-1] - codes[0]) / (TRIM_CODES - 1))
    dnl = [(codes[c] - codes[c - 1]) / lsb - 1 for c in range(1, TRIM_CODES)]
    inl = [(codes[c] - codes[0]) / lsb - c for c in range(1, TRIM_CODES)]
    return lsb, abs(measure.worst(dnl)), abs(measure.worst(inl))


def fit_dac(figures):
    """Zero-code current and the six bit currents by least squares over all 64 codes, and the
    half-LSB sink as code 63 with the sink on less code 63."""
    codes = [need(figures, f"dac_code_{code}") for code in range(TRIM_CODES)]
    basis = [[1.0] + [float(code >> bit & 1) for bit in range(6)] for code in range(TRIM_CODES)]
    coefficients = least_squares(basis, codes)
    names = ["DAC_ZERO"] + [f"DAC_BIT{bit}" for bit in range(6)]
    parameters = dict(zip(names, coefficients))
    parameters["DAC_HALF"] = need(figures, "dac_half") - codes[-1]
    lsb, dnl, inl = dac_linearity(codes)
    residual = max(abs(sum(b * c for b, c in zip(row, coefficients)) - code)
                   for row, code in zip(basis, codes))
    return parameters, {
        "dac_lsb_na": lsb * 1e9,
        "dac_dnl_max_lsb": dnl,
        "dac_inl_max_lsb": inl,
        "dac_half_lsb": parameters["DAC_HALF"] / lsb,
        "dac_fit_err_max_lsb": residual / lsb,
    }


# integrator and sampler

def frame(figures, name, index):
    return need(figures, f"{name}_f{index}")


def fit_integrator(figures):
    """Cf from the charge against the voltage across it, gain against that Cf, offset and
    output limits, then the sampler's droop and pedestal, all from bench/fit_integ.sp.

    A dark and a full-scale frame give Cf and the gain, each over its own window, so that
    the dark frame's leakage and the edges' charge cancel. The pedestal is the held
    difference 200 ns after the fall of TRACK against VINT - VTOP at the fall, less the
    droop over those 200 ns, in the same two frames.
    """
    charge = {k: frame(figures, "charge", k) for k in (DARK, FULL)}
    across = {k: frame(figures, "cf_end", k) - frame(figures, "cf_start", k) for k in (DARK, FULL)}
    signal = positive("full-scale charge", charge[FULL] - charge[DARK])
    cf = positive("CF", signal / positive("voltage across Cf", across[FULL] - across[DARK]))

    # the model integrates over the whole window, from FLIP to the fall of TRACK
    measured = frame(figures, "t_track", FULL) - frame(figures, "t_start", FULL)
    window = frame(figures, "t_track", FULL) - frame(figures, "t_flip", FULL)
    current = signal / positive("charge window", measured)
    out = {k: frame(figures, "vint", k) - frame(figures, "vtop", k) for k in (DARK, FULL)}
    gain = positive("INTEG_GAIN", (out[DARK] - out[FULL]) * cf / (current * positive("window", window)))

    low = frame(figures, "vint_low", OVER_RANGE)
    high = frame(figures, "vint_high", OVER_TRIM)
    if not low < frame(figures, "vtop", DARK) < high:
        raise MeasureError(f"output limits {low:g} and {high:g} V do not enclose VTOP")

    droops = []
    for k in (DARK, FULL):
        span = positive("hold span", frame(figures, "t_held_late", k) - frame(figures, "t_held", k))
        droops.append((frame(figures, "held_late", k) - frame(figures, "held", k)) / span)
    droop = sum(droops) / len(droops)
    offsets = {}
    for k in (DARK, FULL):
        delay = frame(figures, "t_held", k) - frame(figures, "t_track", k)
        offsets[k] = frame(figures, "held", k) - out[k] - droop * delay
    slope = (offsets[FULL] - offsets[DARK]) / (out[FULL] - out[DARK])
    pedestal = offsets[DARK] - slope * out[DARK]

    parameters = {
        "CF": cf,
        "INTEG_GAIN": gain,
        "INTEG_OFFSET": out[DARK],
        "VINT_MIN": low,
        "VINT_MAX": high,
        "PEDESTAL": pedestal,
        "PEDESTAL_SLOPE": slope,
        "DROOP": droop,
    }
    return parameters, {"full_scale_ua": current * 1e6}


# comparator

def fit_comparator(figures, pedestal, slope):
    """Trip point of the climbing decisions in bench/fit_comp.sp and the decision time.

    The trip is found on the tracked difference just before the hold edge. The model compares
    the held difference, so its offset is the trip taken through the fitted sampler.
    """
    high = need(figures, "vddd")
    inputs = [need(figures, f"comp_input_{k}") for k in COMP_STEPS]
    bits = [int(need(figures, f"comp_decision_{k}") > high / 2) for k in COMP_STEPS]
    if any(b > a for a, b in zip(inputs[1:], inputs)):
        raise MeasureError("comparator inputs do not climb")
    flips = [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    if len(flips) != 1 or bits[0] != 0:
        raise MeasureError(f"comparator decisions {bits} do not flip once from low to high")
    trip = (inputs[flips[0] - 1] + inputs[flips[0]]) / 2
    delay = positive("comparator delay", need(figures, "comp_delay"))
    parameters = {
        "COMP_OFFSET": pedestal + (1 + slope) * trip,
        "COMP_DELAY": delay * 1e9,
    }
    return parameters, {"comp_trip_mv": trip * 1e3}


# whole model

def fit(runs):
    """Every model parameter from the block runs {block: figures}, and the fit's own figures."""
    missing = [block for block in BLOCKS if block not in runs]
    if missing:
        raise MeasureError("no run of " + ", ".join(missing))
    parameters, figures = {}, {}
    for part in (fit_pixel(runs["pixel"]), fit_release(runs["release"]), fit_dac(runs["dac"]),
                 fit_integrator(runs["integ"])):
        parameters.update(part[0])
        figures.update(part[1])
    part = fit_comparator(runs["comp"], parameters["PEDESTAL"], parameters["PEDESTAL_SLOPE"])
    parameters.update(part[0])
    figures.update(part[1])

    unit = positive("cap_cmim unit", need(runs["cap"], "cf_unit"))
    figures["cf_units_pct"] = (parameters["CF"] / (CF_UNITS * unit) - 1) * 100
    figures["cf_unit_ff"] = unit * 1e15

    design = model_parameters()
    unknown = sorted(set(parameters) - set(design))
    unfitted = [name for name in design if name not in parameters]
    if unknown or unfitted:
        raise MeasureError(f"fit and model disagree: {unknown} not in the model, {unfitted} not fitted")
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} fitted to {value}")
    return {name: parameters[name] for name in design}, figures


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")


def read_parameters(path):
    """A parameter file back, every parameter of the model exactly once."""
    with open(path) as handle:
        return model_params.read_parameters(handle.read(), model_parameters())


def write_include(path, parameters):
    """The SV override list, for column_model #(`include "...") dut (...)."""
    with open(path, "w") as handle:
        handle.write("// model parameters written by tools/model_fit.py\n")
        handle.write(model_params.override_list(parameters))


def print_parameters(parameters):
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")


def agreement(transistor, model):
    """Model less transistors for each read (V), in %FS, and the largest magnitude."""
    if len(transistor) != len(model) or not transistor:
        raise MeasureError("agreement needs one model read for each transistor read")
    differences = [measure.out_pct(m - t) for t, m in zip(transistor, model)]
    return differences, abs(measure.worst(differences))


def fit_folder(folder):
    """The fit from the block runs under folder, each in its own subfolder's run.log."""
    runs = {block: measure.read_figures(os.path.join(folder, block, "run.log")) for block in BLOCKS}
    return fit(runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder with pixel, release, dac, integ, comp and cap run folders")
    parser.add_argument("--parameters", help="'NAME = value' file to write")
    parser.add_argument("--include", help="SV include to write")
    args = parser.parse_args(argv)
    try:
        parameters, figures = fit_folder(args.folder)
    except (OSError, MeasureError) as failure:
        print(f"model_fit: {failure}", file=sys.stderr)
        return 1
    if args.parameters:
        write_parameters(args.parameters, parameters)
    if args.include:
        write_include(args.include, parameters)
    measure.print_figures(figures)
    print_parameters(parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
