#!/usr/bin/env python3
"""Arithmetic on bench figures: column-sum gain fit, trim code decoding, residual checks, photodiode
capacitance, pixel linearity, the code of a calibration straight after power-up against a late one, and
the trim logic's flow reports.

The benches print raw .meas results as 'name = number' lines. This module reads them
from a bench log and prints the derived figures in the same form.
"""

import argparse
import math
import re
import sys

FULL_SCALE_A = 5.28e-6          # integrated for 1 us onto 0.5 V
FULL_SCALE_V = 0.5
FEEDBACK_F = 10.56e-12
WINDOW_S = 1.0e-6
PATTERNS = 4
PIXELS = 4
TRIM_BITS = 6
RESIDUAL_LIMIT_PCT = 2.0
RESIDUAL_STRETCH_PCT = 1.0

# ngspice prints "name = value", and for some measures "at= time" or "from= ... to= ..." after it
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")

# ngspice reports a measure that found no event and keeps the measure's old value
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\b.*\bfailed!", re.IGNORECASE | re.MULTILINE)


class MeasureError(Exception):
    pass


def parse_figures(text):
    """Every 'name = value' line of a log, as a list of values for each name.

    A value that is no number is kept as None, so that only a figure we use can fail on it.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = None
        figures.setdefault(name, []).append(number)
    return figures


def need(figures, name):
    """The one numeric value printed under a name."""
    values = figures.get(name)
    if not values:
        raise MeasureError(f"figure {name} missing")
    if len(values) > 1:
        raise MeasureError(f"figure {name} printed {len(values)} times")
    if values[0] is None or not math.isfinite(values[0]):
        raise MeasureError(f"figure {name} has no finite numeric value")
    return values[0]


def fit_gain(measured, ideal):
    """Least-squares gain through the origin, measured = gain * ideal."""
    if len(measured) != len(ideal) or not measured:
        raise MeasureError("gain fit needs equal, non-empty lists")
    denominator = sum(i * i for i in ideal)
    if denominator <= 0:
        raise MeasureError("gain fit needs a non-zero ideal")
    return sum(m * i for m, i in zip(measured, ideal)) / denominator


def errors_pct(measured, ideal, gain):
    """Error of each sum after the gain, in percent of full scale."""
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:g} is not positive")
    return [(m / gain - i) / FULL_SCALE_A * 100 for m, i in zip(measured, ideal)]


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


def decode_code(bits_v, high_v):
    """Trim code from the bit voltages (LSB first) against half the logic supply."""
    if len(bits_v) != TRIM_BITS:
        raise MeasureError(f"expected {TRIM_BITS} trim bits, got {len(bits_v)}")
    return sum(1 << k for k, volts in enumerate(bits_v) if volts > high_v / 2)


def out_pct(volts):
    """Column result (VREF - VHOLD) in percent of full scale."""
    return volts / FULL_SCALE_V * 100


def out_current(volts):
    """Column result as the integrated current it stands for."""
    return volts * FEEDBACK_F / WINDOW_S


def ideal_sum(weights_s, release_v, read_v):
    """Sum of weight times drop, each drop from the release of PRST to the read."""
    if not (len(weights_s) == len(release_v) == len(read_v) == PIXELS):
        raise MeasureError("ideal sum needs four weights and four drops")
    return sum(g * (a - b) for g, a, b in zip(weights_s, release_v, read_v))


def calibration(figures):
    """Derived figures of one calibration: code, flags, offset before trim, residual."""
    high = need(figures, "vddd")
    code = decode_code([need(figures, f"trim{k}") for k in range(TRIM_BITS)], high)
    done = int(need(figures, "cal_done") > high / 2)
    error = int(need(figures, "cal_err") > high / 2)
    offset = out_pct(need(figures, "out_offset"))
    residual = out_pct(need(figures, "out_residual"))
    return {
        "code": code,
        "cal_done": done,
        "cal_err": error,
        "offset_precal_pct": offset,
        "residual_pct": residual,
        "in_range": int(done and not error),
        "resid_ok": int(done and abs(residual) <= RESIDUAL_LIMIT_PCT),
        "resid_ok_1pct": int(done and abs(residual) <= RESIDUAL_STRETCH_PCT),
    }


SUPPLY_SOURCES = ("i_vdd", "i_vddd", "i_vcol", "i_vcolp", "i_vtop", "i_vrst", "i_bias")


def pd_capacitances(figures):
    """Each photodiode's capacitance as the charge of its photocurrent over its achieved drop."""
    capacitances = []
    for k in range(1, PIXELS + 1):
        drop = need(figures, f"pd{k}_release") - need(figures, f"pd{k}_read")
        if drop <= 0:
            raise MeasureError(f"photodiode {k} did not drop ({drop:g} V)")
        charge = need(figures, f"charge{k}")
        if charge <= 0:
            raise MeasureError(f"photodiode {k} got no charge ({charge:g} C)")
        capacitances.append(charge / drop)
    return capacitances


def column(runs):
    """Gain fit over the patterns (one figure set each), largest error, supply current, the drops
    against the patterns', the read against its calibration, and detail."""
    if len(runs) != PATTERNS:
        raise MeasureError(f"expected {PATTERNS} pattern runs, got {len(runs)}")
    result = {}
    measured, ideal, supply, drop_errors, shifts = [], [], [], [], []
    for pattern, figures in enumerate(runs, 1):
        suffix = f"_p{pattern}"
        for name, value in calibration(figures).items():
            result[name + suffix] = value
        weights = [need(figures, f"weight{k}") for k in range(1, PIXELS + 1)]
        release = [need(figures, f"pd{k}_release") for k in range(1, PIXELS + 1)]
        read = [need(figures, f"pd{k}_read") for k in range(1, PIXELS + 1)]
        wanted = [need(figures, f"pattern_drop{k}") for k in range(1, PIXELS + 1)]
        for k in range(PIXELS):
            drop = release[k] - read[k]
            if wanted[k] <= 0:
                raise MeasureError(f"pattern drop {k + 1} of pattern {pattern} is not positive")
            drop_errors.append((drop / wanted[k] - 1) * 100)
            result[f"drop{k + 1}_v{suffix}"] = drop
            result[f"drop{k + 1}_err_pct{suffix}"] = drop_errors[-1]
            result[f"product{k + 1}_ua{suffix}"] = weights[k] * drop * 1e6
            result[f"pattern_product{k + 1}_ua{suffix}"] = weights[k] * wanted[k] * 1e6
        ideal.append(ideal_sum(weights, release, read))
        measured.append(out_current(need(figures, "out_read")))
        result["ideal_ua" + suffix] = ideal[-1] * 1e6
        result["pattern_sum_ua" + suffix] = sum(g * d for g, d in zip(weights, wanted)) * 1e6
        result["measured_ua" + suffix] = measured[-1] * 1e6
        shifts.append(out_pct(need(figures, "out_dark") - need(figures, "out_residual")))
        result["dark_after_read_pct" + suffix] = shifts[-1]
        supply.append(sum(abs(need(figures, name)) for name in SUPPLY_SOURCES))
        result["idd_ua" + suffix] = supply[-1] * 1e6
    gain = fit_gain(measured, ideal)
    errors = errors_pct(measured, ideal, gain)
    for pattern, error in enumerate(errors, 1):
        result[f"err_pct_p{pattern}"] = error
    result["gain_pct"] = gain * 100
    result["err_max_pct"] = abs(worst(errors))
    result["drop_err_max_pct"] = abs(worst(drop_errors))
    result["read_shift_max_pct"] = abs(worst(shifts))
    result["idd_ua"] = max(supply) * 1e6
    return result


POINT = re.compile(r"^(weight|drop|current)_(\d+)$")
DARK_DROP_V = 1e-3


def plane_points(figures):
    """The pixel bench's points as (weight, drop, current), each from its own three figures."""
    indices = {}
    for name in figures:
        match = POINT.match(name)
        if match:
            indices.setdefault(int(match.group(2)), set()).add(match.group(1))
    if not indices:
        raise MeasureError("no pixel points in the log")
    points = []
    for index in sorted(indices):
        points.append(tuple(need(figures, f"{kind}_{index}") for kind in ("weight", "drop", "current")))

    # The deck prints drop -1 V and 1 A for every point of a sweep that came back short.
    counts = {}
    for weight, drop, _ in points:
        if drop < -DARK_DROP_V:
            raise MeasureError(f"pixel point at {weight:g} S has drop {drop:g} V, so its sweep came back short")
        counts[weight] = counts.get(weight, 0) + 1
    if len(set(counts.values())) != 1:
        raise MeasureError(f"pixel plane is not whole: {min(counts.values())} to {max(counts.values())} drops a weight")
    return points


def weight_label(weight_s):
    """A weight as a name part, 1.5 uS as 1u5."""
    tenths = round(weight_s * 1e7)
    return f"{tenths // 10}u{tenths % 10}"


def plane_errors(figures):
    """One gain over the weight and drop plane, and the product error at every lit point.

    The product at each point is the pixel current less the dark current at the same weight,
    because the trim removes the dark part. Returns the figures of each weight, the gain, and
    (weight, drop from dark, error in %FS of one pixel) for every lit point.
    """
    by_weight = {}
    for weight, drop, current in plane_points(figures):
        if weight <= 0:
            raise MeasureError(f"weight {weight:g} is not positive")
        by_weight.setdefault(weight, []).append((drop, current))
    if len(by_weight) < 2:
        raise MeasureError("the plane needs at least two weights")

    result = {}
    measured, ideal, where = [], [], []
    for weight in sorted(by_weight):
        points = by_weight[weight]
        dark_drop, dark_current = min(points, key=lambda point: abs(point[0]))
        if abs(dark_drop) > DARK_DROP_V:
            raise MeasureError(f"no dark point at {weight:g} S")
        lit = [(drop, current) for drop, current in points if abs(drop - dark_drop) > DARK_DROP_V]
        if not lit:
            raise MeasureError(f"no lit point at {weight:g} S")
        products = [current - dark_current for _, current in lit]
        ideals = [weight * (drop - dark_drop) for drop, _ in lit]
        label = weight_label(weight)
        result[f"dark_v0_mv_{label}"] = dark_current / weight * 1e3
        result[f"gain_pct_{label}"] = fit_gain(products, ideals) * 100
        measured += products
        ideal += ideals
        where += [(weight, drop - dark_drop) for drop, _ in lit]

    gain = fit_gain(measured, ideal)
    errors = errors_pct(measured, ideal, gain)
    return result, gain, [(weight, drop, error) for (weight, drop), error in zip(where, errors)]


def pixel(figures):
    """The plane's gain and the worst product error after it, for one pixel and for a column of
    four pixels at that point, the sum that the column's budget is written for."""
    result, gain, points = plane_errors(figures)
    worst_weight, worst_drop, worst_error = max(points, key=lambda point: abs(point[2]))
    result["gain_pct"] = gain * 100
    result["product_err_max_pct"] = abs(worst_error)
    result["lin_err_max_pct"] = abs(worst_error) * PIXELS
    result["worst_err_pct"] = worst_error * PIXELS
    result["worst_weight_us"] = worst_weight * 1e6
    result["worst_drop_v"] = worst_drop
    return result


def powerup(figures):
    """Codes and flags of the calibration straight after power-up (early) and of the second one on
    the settled column (late), from one run, and the difference of the codes. A difference counts
    only when both calibrations ended with CAL_DONE high and CAL_ERR low."""
    high = need(figures, "vddd")
    result = {}
    codes = []
    for run in ("early", "late"):
        codes.append(decode_code([need(figures, f"trim{k}_{run}") for k in range(TRIM_BITS)], high))
        done = int(need(figures, f"cal_done_{run}") > high / 2)
        error = int(need(figures, f"cal_err_{run}") > high / 2)
        if not done or error:
            raise MeasureError(f"the {run} calibration ended with CAL_DONE {done} and CAL_ERR {error}")
        result[f"code_{run}"] = codes[-1]
    result["code_diff"] = abs(codes[0] - codes[1])
    result["nref_above_mv"] = (need(figures, "nref_cal_early") - need(figures, "nref_cal_late")) * 1e3
    return result


ROUTE_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)
ROUTE_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


def route_violations(report, log):
    """Detailed routing violations, from the router's report, checked against its log's last count.

    An empty report is a clean route only when the log says so too."""
    found = len(ROUTE_VIOLATION.findall(report))
    totals = ROUTE_TOTAL.findall(log)
    if not totals:
        raise MeasureError("the routing log has no final violation count")
    if int(totals[-1]) != found:
        raise MeasureError(f"the routing report lists {found} violations, its log {totals[-1]}")
    return found


def antenna_violations(log):
    """Nets that break the antenna rule in the last check of the routing log."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise MeasureError("the routing log has no antenna check")
    return int(counts[-1])


POWER_UNITS = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", re.MULTILINE)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0+%\s*$", re.MULTILINE)


def logic_power(log):
    """Power and supply current of the routed logic from OpenSTA's report_power, at the supply
    that the power run prints (logic_supply_v)."""
    supply = need(parse_figures(log), "logic_supply_v")
    if supply <= 0:
        raise MeasureError(f"logic supply {supply:g} V is not positive")
    if len(POWER_UNITS.findall(log)) != 1:
        raise MeasureError("the power log must hold one report_power table in watts")
    totals = POWER_TOTAL.findall(log)
    if len(totals) != 1:
        raise MeasureError(f"the power log has {len(totals)} total lines, not one")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise MeasureError(f"the power total is no set of numbers: {' '.join(totals[0])}") from None
    parts = (internal, switching, leakage)
    if not all(math.isfinite(value) and value >= 0 for value in parts + (total,)):
        raise MeasureError("the power total holds a negative or non-finite value")
    if total <= 0 or abs(sum(parts) - total) > 0.01 * total:
        raise MeasureError(f"the power total {total:g} W is not its parts' sum {sum(parts):g} W")
    return {"logic_power_uw": total * 1e6, "logic_current_ua": total / supply * 1e6}


def flow(drc_report, route_log, setup_figures, hold_figures):
    """The flow's violations and the worst slack of each corner's own timing run."""
    return {
        "violations": route_violations(drc_report, route_log) + antenna_violations(route_log),
        "setup_slack_ns": need(setup_figures, "setup_slack_ns"),
        "hold_slack_ns": need(hold_figures, "hold_slack_ns"),
    }


SUPPLY_STEPS = {
    "release": ("t_release", "t_flip"),
    "integrate": ("t_flip", "t_track"),
    "track": ("t_track", "t_held"),
}
SUPPLY_BACK_V = 0.1e-3


def supply_rejection(text):
    """Shift of each stepped read against the read with no step, in %FS per mV of VDD.

    Each step must lie between the two edges of its own read that bound its instant, the
    supply must be back for the last read, and no measure of the log may have failed.
    """
    failed = FAILED_MEASURE.findall(text)
    if failed:
        raise MeasureError(f"{len(failed)} measures failed, the first: {failed[0].strip()}")
    figures = parse_figures(text)
    out_none = need(figures, "out_none")
    vdd_none = need(figures, "vdd_none")
    result = {}
    shifts = []
    for read, (start, end) in SUPPLY_STEPS.items():
        step_time = need(figures, f"t_step_{read}")
        if not need(figures, f"{start}_{read}") < step_time < need(figures, f"{end}_{read}"):
            raise MeasureError(f"the {read} step at {step_time:g} s is outside {start} to {end} of its read")
        step_mv = (need(figures, f"vdd_{read}") - vdd_none) * 1e3
        if step_mv < 1:
            raise MeasureError(f"the {read} read has a supply step of {step_mv:g} mV")
        shifts.append(out_pct(need(figures, f"out_{read}") - out_none) / step_mv)
        result[f"{read}_pct_per_mv"] = shifts[-1]
    if abs(need(figures, "vdd_after") - vdd_none) > SUPPLY_BACK_V:
        raise MeasureError("the supply is not back for the last read")
    result["worst_pct_per_mv"] = abs(worst(shifts))
    result["repeat_pct"] = out_pct(need(figures, "out_after") - out_none)
    return result


def read_text(path):
    with open(path) as handle:
        return handle.read()


def read_figures(path):
    return parse_figures(read_text(path))


def print_figures(derived):
    for name, value in derived.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("column", "cal", "pixel", "powerup", "flow", "psr"))
    parser.add_argument("logs", nargs="+", help="bench logs with the raw figures (column: one for each pattern; "
                        "flow: routing DRC report, routing log, antenna report, "
                        "slow and fast timing logs, typical power log)")
    args = parser.parse_args(argv)
    try:
        if args.kind == "flow":
            if len(args.logs) != 6:
                raise MeasureError("the flow is read from six files")
            drc, route, antenna, setup, hold, power = args.logs
            # the antenna report must exist, although the log's count is the one read
            read_text(antenna)
            derived = flow(read_text(drc), read_text(route), read_figures(setup), read_figures(hold))
            derived.update(logic_power(read_text(power)))
            print_figures(derived)
            return 0
        if args.kind == "psr":
            if len(args.logs) != 1:
                raise MeasureError("a psr bench is read from one log")
            print_figures(supply_rejection(read_text(args.logs[0])))
            return 0
        runs = [read_figures(path) for path in args.logs]
        if args.kind == "column":
            derived = column(runs)
        elif len(runs) != 1:
            raise MeasureError(f"a {args.kind} bench is read from one log")
        elif args.kind == "pixel":
            derived = pixel(runs[0])
        elif args.kind == "powerup":
            derived = powerup(runs[0])
        else:
            derived = calibration(runs[0])
    except (OSError, MeasureError) as failure:
        print(f"measure: {failure}", file=sys.stderr)
        return 1
    print_figures(derived)
    return 0


if __name__ == "__main__":
    sys.exit(main())
