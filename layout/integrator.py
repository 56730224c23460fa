# Layout of the column integrator (ip/integrator.spice), drawn with the kit's PCells

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import boxes, label, new_layout, place, rect, via, wire  # noqa: E402

OUTPUT = globals().get("output", "build/gds/integrator.gds")

# Every device row has a channel of Metal2 tracks above and below it. Sources, drains and
# taps reach their net's track on a Metal3 stub, gates on a Metal1 stub from a gate bar.
# Nets that join two channels climb on Metal4, which nothing else in the rows uses.
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.2
RISER_WIDTH = 0.3
GATE_PAD = 0.35         # gate contact centre beyond the active edge
ROW_MARGIN = 0.65       # row edge beyond the active edge
TRACK_MARGIN = 0.4      # first track centre beyond the row edge
SPACE = 0.5             # between neighbours in a row

layout, top = new_layout("integrator")
reach = {}              # (channel, net): x of every stub and riser on its track
marks = {}              # (row, name): centre of a named gap
vias = {}               # (channel, net): x of every Metal2 to Metal3 via on its track
gate_vias = {}          # (channel, net): x of every Metal1 to Metal2 via on its track


def mos(name, model, w, l, ng, drain, gate, source, bulk, sd="up", gate_side="down", turn=(),
        gate_at=None, taps_above=()):
    """A device as in the netlist; turn lists the nets whose stubs leave on the other side."""
    return {"name": name, "cell": model, "params": {"w": w, "l": l, "ng": ng},
            "drain": drain, "gate": gate, "source": source, "well": bulk if model == "pmos" else None,
            "sd": sd, "gate_side": gate_side, "turn": turn, "gate_at": gate_at,
            "taps_above": taps_above}


def tap(cell, net, side):
    return {"cell": cell, "net": net, "sd": side, "well": net if cell == "ntap1" else None}


def gap(width, name=None):
    return {"gap": width, "name": name}


# Flip timing logic, PMOS over NMOS, in columns of one gate each. Shared nets run on the
# channel between the rows, so a PMOS and the NMOS under it put the same net on the same x.
# These devices are long and weak, and were sized for nodes of a few fF: flip_slow_n must
# stay short, or the short of Cf outlasts the precharge (failure note on the flip logic).
LOGIC_P = {"sd": "down", "gate_side": "down", "turn": ("VDD", "nor_mid", "short_mid")}
LOGIC_N = {"sd": "up", "gate_side": "up", "turn": ("VSS", "nand_mid")}
LOGIC = [
    (mos("xslow1p", "pmos", "0.15u", "12u", 1, "flip_slow_n", "flip_early", "VDD", "VDD",
         gate_at=-0.5, **LOGIC_P),
     mos("xslow1n", "nmos", "0.3u", "0.13u", 1, "flip_slow_n", "flip_early", "VSS", "VSS", **LOGIC_N)),
    (mos("xslow2p", "pmos", "2u", "0.13u", 1, "flip_slow", "flip_slow_n", "VDD", "VDD", **LOGIC_P),
     mos("xslow2n", "nmos", "1u", "0.13u", 1, "flip_slow", "flip_slow_n", "VSS", "VSS", **LOGIC_N)),
    (mos("xslowinvp", "pmos", "0.3u", "0.13u", 1, "slow_inv", "flip_slow", "VDD", "VDD", **LOGIC_P),
     mos("xslowinvn", "nmos", "0.15u", "0.13u", 1, "slow_inv", "flip_slow", "VSS", "VSS", **LOGIC_N)),
    (mos("xearly2p", "pmos", "0.3u", "1u", 1, "flip_early", "flip_early_n", "VDD", "VDD", **LOGIC_P),
     mos("xearly2n", "nmos", "0.15u", "1u", 1, "flip_early", "flip_early_n", "VSS", "VSS", **LOGIC_N)),
    (mos("xearly1p", "pmos", "0.3u", "1u", 1, "flip_early_n", "FLIP", "VDD", "VDD", **LOGIC_P),
     mos("xearly1n", "nmos", "0.15u", "1u", 1, "flip_early_n", "FLIP", "VSS", "VSS", **LOGIC_N)),
    (mos("xshortp1", "pmos", "2u", "0.13u", 1, "short_mid", "flip_early", "VDD", "VDD", **LOGIC_P),
     mos("xshortn1", "nmos", "0.5u", "0.13u", 1, "short", "flip_early", "VSS", "VSS", **LOGIC_N)),
    (mos("xshortp2", "pmos", "2u", "0.13u", 1, "short", "slow_inv", "short_mid", "VDD", **LOGIC_P),
     mos("xshortn2", "nmos", "0.5u", "0.13u", 1, "short", "slow_inv", "VSS", "VSS", **LOGIC_N)),
    (mos("xnorp1", "pmos", "1.2u", "0.13u", 1, "nor_mid", "flip_early", "VDD", "VDD", **LOGIC_P),
     mos("xnorn1", "nmos", "0.3u", "0.13u", 1, "park_n", "flip_early", "VSS", "VSS", **LOGIC_N)),
    (mos("xlate1p", "pmos", "0.3u", "1u", 1, "flip_late_n", "flip_slow", "VDD", "VDD", **LOGIC_P),
     mos("xlate1n", "nmos", "0.15u", "1u", 1, "flip_late_n", "flip_slow", "VSS", "VSS", **LOGIC_N)),
    (mos("xlate2p", "pmos", "0.3u", "1u", 1, "flip_late", "flip_late_n", "VDD", "VDD", **LOGIC_P),
     mos("xlate2n", "nmos", "0.15u", "1u", 1, "flip_late", "flip_late_n", "VSS", "VSS", **LOGIC_N)),
    (mos("xnorp2", "pmos", "1.2u", "0.13u", 1, "park_n", "flip_late", "nor_mid", "VDD", **LOGIC_P),
     mos("xnorn2", "nmos", "0.3u", "0.13u", 1, "park_n", "flip_late", "VSS", "VSS", **LOGIC_N)),
    (mos("xparkp", "pmos", "1u", "0.13u", 1, "park", "park_n", "VDD", "VDD", **LOGIC_P),
     mos("xparkn", "nmos", "0.5u", "0.13u", 1, "park", "park_n", "VSS", "VSS", **LOGIC_N)),
    (mos("xnandp2", "pmos", "2u", "0.13u", 1, "connect_n", "flip_late", "VDD", "VDD", **LOGIC_P),
     mos("xnandn2", "nmos", "2u", "0.13u", 1, "nand_mid", "flip_late", "VSS", "VSS", **LOGIC_N)),
    (mos("xnandp1", "pmos", "2u", "0.13u", 1, "connect_n", "flip_slow", "VDD", "VDD", **LOGIC_P),
     mos("xnandn1", "nmos", "2u", "0.13u", 1, "connect_n", "flip_slow", "nand_mid", "VSS", **LOGIC_N)),
    (mos("xconnp", "pmos", "2u", "0.13u", 1, "connect", "connect_n", "VDD", "VDD", **LOGIC_P),
     mos("xconnn", "nmos", "1u", "0.13u", 1, "connect", "connect_n", "VSS", "VSS", **LOGIC_N)),
]
LOGIC_X = 4.0
LOGIC_PMOS = [pmos for pmos, _ in LOGIC]
LOGIC_NMOS = [nmos for _, nmos in LOGIC]

# switches below Cf, sources and drains up to channel A, gates down to channel B
ROW_SWITCH = [
    tap("ntap1", "VDD", "up"),
    mos("xtop", "pmos", "32u", "0.13u", 16, "plate", "park", "VTOP", "VDD"),
    mos("xflipp", "pmos", "80u", "0.13u", 40, "plate", "connect_n", "VINT", "VDD"),
    tap("ntap1", "VDD", "up"),
    gap(4.0, "trunks"),
    tap("ptap1", "VSS", "up"),
    mos("xflipn", "nmos", "40u", "0.13u", 20, "plate", "connect", "VINT", "VSS"),
    mos("xshort", "nmos", "24u", "0.13u", 12, "plate", "short", "COL", "VSS"),
    mos("xrst", "nmos", "8u", "0.13u", 4, "VINT", "RST", "COL", "VSS"),
    gap(0.8, "vint"),
    mos("xpre", "nmos", "16u", "0.13u", 8, "COL", "PRE", "VCOLP", "VSS"),
    gap(0.8, "col"),
    tap("ptap1", "VSS", "up"),
]

# OTA PMOS: mirror and cascodes either side of the axis, sources and drains down
OTA_P = {"sd": "down", "gate_side": "down", "turn": ("VDD",)}
ROW_ONE = [
    tap("ntap1", "VDD", "up"),
    mos("xcaspset", "pmos", "0.3u", "1u", 1, "top_ref", "vbpc", "VDD", "VDD", **OTA_P),
    mos("xcasprep", "pmos", "0.6u", "0.35u", 1, "vbpc", "vbpc", "top_ref", "VDD", **OTA_P),
    mos("xcaspl", "pmos", "16u", "0.35u", 4, "mirror", "vbpc", "top_left", "VDD", **OTA_P),
    mos("xtopl", "pmos", "8u", "0.35u", 2, "top_left", "mirror", "VDD", "VDD", **OTA_P),
    gap(0.0, "axis"),
    mos("xtopr", "pmos", "8u", "0.35u", 2, "top_right", "mirror", "VDD", "VDD", **OTA_P),
    mos("xcaspr", "pmos", "16u", "0.35u", 4, "VINT", "vbpc", "top_right", "VDD", **OTA_P),
    gap(0.6, "vint"),
    tap("ntap1", "VDD", "up"),
]

# Bias mirrors on the left, OTA NMOS cascodes and the whole booster on the right, gates up.
# The booster runs on 1 uA a branch, so a few fF on its nodes slow the main loop's
# settling. All of it therefore sits beside the right cascode, on the lowest tracks above.
BIAS_N = {"sd": "up", "gate_side": "up", "turn": ("VSS", "fold_left", "fold_right")}
BOOST_P = {"sd": "up", "gate_side": "up", "turn": ("VDD",)}
ROW_BIAS = [
    tap("ptap1", "VSS", "down"),
    mos("xbiascasp", "nmos", "0.5u", "8u", 1, "vbpc", "IBIAS", "VSS", "VSS", **BIAS_N),
    mos("xbiasdiode", "nmos", "1u", "8u", 2, "IBIAS", "IBIAS", "VSS", "VSS", **BIAS_N),
    # LU.b: every part of an N+ active within 20 um of a substrate tie; the row is 48 um long
    tap("ptap1", "VSS", "down"),
    mos("xbiastail", "nmos", "0.5u", "8u", 1, "vbp", "IBIAS", "VSS", "VSS", **BIAS_N),
    mos("xcasnset", "nmos", "0.3u", "6.5u", 1, "fold_ref", "vbnc", "VSS", "VSS", **BIAS_N),
    tap("ptap1", "VSS", "down"),
]
ROW_TWO = [
    tap("ptap1", "VSS", "down"),
    mos("xcasnrep", "nmos", "0.3u", "0.5u", 1, "vbnc", "vbnc", "fold_ref", "VSS", **BIAS_N),
    mos("xcasnl", "nmos", "12u", "0.5u", 6, "mirror", "vbnc", "fold_left", "VSS", **BIAS_N),
    gap(0.5, "axis"),
    mos("xcasnr", "nmos", "6u", "0.5u", 3, "VINT", "boost", "fold_right", "VSS", **BIAS_N),
    mos("xbstout", "nmos", "0.5u", "0.5u", 1, "boost", "boost_load", "VSS", "VSS", **BIAS_N),
    mos("xbstdiode", "nmos", "0.5u", "0.5u", 1, "boost_load", "boost_load", "VSS", "VSS", **BIAS_N),
    gap(0.3),
    tap("ntap1", "VDD", "down"),
    mos("xbstin", "pmos", "1u", "0.5u", 1, "boost", "fold_right", "boost_tail", "VDD", sd="up",
        gate_side="down"),
    mos("xbstref", "pmos", "1u", "0.5u", 1, "boost_load", "fold_ref", "boost_tail", "VDD", **BOOST_P),
    mos("xbsttail", "pmos", "4u", "2u", 4, "boost_tail", "vbp", "VDD", "VDD", **BOOST_P),
    tap("ntap1", "VDD", "down"),
]

# recycling mirrors either side of the input pair, which sits in its own well on the tail
MIRROR = {"sd": "up", "gate_side": "up", "turn": ("VSS",)}
INPUT = {"sd": "up", "gate_side": "down", "turn": ("tail",)}
DUMMY = {"sd": "down", "gate_side": "down"}
ROW_THREE = [
    tap("ptap1", "VSS", "down"),
    mos("xrecbout", "nmos", "6u", "0.5u", 2, "fold_left", "recycle_b", "VSS", "VSS", **MIRROR),
    mos("xrecbdiode", "nmos", "3u", "0.5u", 1, "recycle_b", "recycle_b", "VSS", "VSS", **MIRROR),
    gap(0.6),
    tap("ntap1", "tail", "down"),
    mos("dummy_left", "pmos", "4u", "0.5u", 1, "tail", "tail", "tail", "tail", **DUMMY),
    mos("xinpa", "pmos", "12u", "0.5u", 3, "fold_left", "VCOL", "tail", "tail", **INPUT),
    mos("xinnb", "pmos", "12u", "0.5u", 3, "recycle_b", "COL", "tail", "tail", **INPUT),
    gap(0.0, "axis"),
    mos("xinna", "pmos", "12u", "0.5u", 3, "fold_right", "COL", "tail", "tail", **INPUT),
    mos("xinpb", "pmos", "12u", "0.5u", 3, "recycle_a", "VCOL", "tail", "tail", **INPUT),
    mos("dummy_right", "pmos", "4u", "0.5u", 1, "tail", "tail", "tail", "tail", **DUMMY),
    tap("ntap1", "tail", "down"),
    gap(0.9, "col"),
    mos("xrecadiode", "nmos", "3u", "0.5u", 1, "recycle_a", "recycle_a", "VSS", "VSS", **MIRROR),
    mos("xrecaout", "nmos", "6u", "0.5u", 2, "fold_right", "recycle_a", "VSS", "VSS", **MIRROR),
    tap("ptap1", "VSS", "down"),
]

# tail source and its bias, in one well on VDD; the tail has well taps along its top edge
TAIL = {"sd": "down", "gate_side": "down", "turn": ("tail",)}
ROW_FOUR = [
    tap("ntap1", "VDD", "down"),
    mos("xbiascasn", "pmos", "1u", "2u", 1, "vbnc", "vbp", "VDD", "VDD", **TAIL),
    mos("xtaildiode", "pmos", "1u", "2u", 1, "vbp", "vbp", "VDD", "VDD", **TAIL),
    mos("xtail", "pmos", "52u", "2u", 26, "tail", "vbp", "VDD", "VDD", taps_above=(6, 14, 20), **TAIL),
    tap("ntap1", "VDD", "down"),
]

# Tracks of each channel from the bottom up; nets on one track never overlap in x. The
# booster's nets have bias tracks between them: 1.2 fF from boost to boost_load cost 1.5 ns
# of settling at slow.
CHANNELS = {
    "logic_low": ["VSS", "nand_mid"],
    "logic_mid": ["FLIP", "flip_early_n", "flip_early", "flip_slow_n", "flip_slow", "slow_inv",
                  "flip_late_n", "flip_late", "park_n", "park", "short", "connect_n", "connect"],
    "bottom": ["nor_mid short_mid", "VDD", "vbp", "vbnc"],
    "tail": ["tail", "VCOL", "COL", "VSS"],
    "fold": ["recycle_a recycle_b", "fold_left fold_right", "VSS", "VDD"],
    "bias": ["IBIAS boost_tail", "vbnc", "boost", "vbp", "boost_load", "fold_ref", "vbpc", "VINT", "mirror",
             "top_ref top_left top_right"],
    "logic": ["VDD", "connect", "connect_n", "park", "short", "PRE RST"],
    "plate": ["VINT", "VSS", "VDD", "plate", "COL", "VTOP VCOLP"],
}


# Rows from the bottom up: name, parts, channel below and channel above. Each part is a
# list of entries and its left edge, or "axis" to centre it on the OTA's axis, or None
# for the logic, which is placed column by column.
ROWS = [
    ("logic_n", [(LOGIC_NMOS, None)], "logic_low", "logic_mid"),
    ("logic_p", [(LOGIC_PMOS, None)], "logic_mid", "bottom"),
    ("four", [(ROW_FOUR, 20.0)], "bottom", "tail"),
    ("three", [(ROW_THREE, "axis")], "tail", "fold"),
    ("two", [(ROW_BIAS, 2.5), (ROW_TWO, "axis")], "fold", "bias"),
    ("one", [(ROW_ONE, "axis")], "bias", "logic"),
    ("switch", [(ROW_SWITCH, 18.6)], "logic", "plate"),
]
AXIS = 72.5             # the OTA's axis of symmetry
ARRAY_X = 0.6           # left edge of the first column of Cf
CAP_X = 2.6             # left edge of the output capacitor
SPINES = {"VSS": 0.6, "VDD": 1.4}


def place_row(row, entries, x):
    for entry in entries:
        if "gap" in entry:
            if entry["name"]:
                marks[(row, entry["name"])] = x - SPACE + (entry["gap"] + SPACE) / 2
            x += entry["gap"]
            continue
        if "net" in entry:
            entry["inst"] = place(top, entry["cell"], {"w": "1u", "l": "1u"}, x, 0.0)
            x += 1.0 + SPACE
            continue
        instance = place(top, entry["cell"], entry["params"], x, 0.0)
        entry["inst"] = instance
        entry["extra"] = []
        strips = boxes(instance, "Metal1")
        active = max(box.top for box in boxes(instance, "Activ"))
        for index in entry["taps_above"]:
            x_tap = strips[index].center().x - 0.5
            entry["extra"].append(place(top, "ntap1", {"w": "1u", "l": "1u"}, x_tap, active + 0.6))
        x = max(box.right for box in boxes(instance, "Activ")) + SPACE


def instances(entries):
    for entry in entries:
        if "inst" in entry:
            yield entry["inst"]
            yield from entry.get("extra", [])


def move(entries, dx, dy):
    for instance in instances(entries):
        instance.transform(pya.DTrans(dx, dy))


def active_top(entries):
    return max(box.top for instance in instances(entries) for box in boxes(instance, "Activ"))


def wells(entries):
    """One NWell over each run of PMOS and n-taps that share a bulk net."""
    runs = []
    for entry in entries:
        if "gap" in entry:
            continue
        if entry["well"] and runs and runs[-1][0] == entry["well"]:
            runs[-1][1].append(entry)
        else:
            runs.append((entry["well"], [entry]))
    for net, members in runs:
        if not net:
            continue
        found = [box for instance in instances(members) for box in boxes(instance, "Activ")]
        well = rect(top, "NWell", min(box.left for box in found) - 0.31, min(box.bottom for box in found) - 0.31,
                    max(box.right for box in found) + 0.31, max(box.top for box in found) + 0.31)
        implants(members)
        if well.width() > 3.0 and well.height() > 3.0:
            buried(members, well.enlarged(-1.0, -1.0))


def implants(members):
    """One pSD over each row of PMOS between taps, so that no slot is left between them."""
    group = []
    for member in members + [None]:
        if member and "params" in member:
            group.append(member)
            continue
        if group:
            found = [box for entry in group for box in boxes(entry["inst"], "Activ")]
            rect(top, "pSD", min(box.left for box in found) - 0.18, min(box.bottom for box in found) - 0.3,
                 max(box.right for box in found) + 0.18, max(box.top for box in found) + 0.3)
        group = []


def buried(members, generated):
    """The kit generates nBuLay 1 um inside a wide NWell, and each n-tap brings its own
    0.24 um round the tap. Where the two overlap they leave necks under 1 um (NBL.a), so
    the tap's layer is drawn on across the generated edge. It stays within the tap's width,
    because nBuLay under P+ active makes Magic extract a pnpMPA."""
    taps = [instance for member in members for instance in instances([member])
            if instance.cell.name.startswith("ntap1")]
    for instance in taps:
        own = boxes(instance, "Activ")[0].enlarged(0.24, 0.24)
        across = own.left < generated.left < own.right or own.left < generated.right < own.right
        if not (across and own.overlaps(generated)):
            continue
        if own.bottom < generated.bottom:
            own = pya.DBox(own.left, own.bottom, own.right, generated.bottom + 1.0)
        else:
            own = pya.DBox(own.left, generated.top - 1.0, own.right, own.top)
        top.shapes(layout.layer(32, 0)).insert(own)


def place_logic(x):
    """Each PMOS over its NMOS; a short NMOS under a long PMOS lines up with its drain."""
    for pmos, nmos in LOGIC:
        for entry in (pmos, nmos):
            entry["inst"] = place(top, entry["cell"], entry["params"], x, 0.0)
            entry["extra"] = []
        right = [max(box.right for box in boxes(entry["inst"], "Activ")) for entry in (pmos, nmos)]
        if right[1] < right[0] - 1.0:
            move([nmos], right[0] - right[1], 0.0)
        x = max(right) + SPACE
    for row, net, cell in ((LOGIC_PMOS, "VDD", "ntap1"), (LOGIC_NMOS, "VSS", "ptap1")):
        row.insert(0, tap(cell, net, "up" if net == "VDD" else "down"))
        row[0]["inst"] = place(top, cell, {"w": "1u", "l": "1u"}, LOGIC_X - 1.6, 0.0)
        row.append(tap(cell, net, "up" if net == "VDD" else "down"))
        row[-1]["inst"] = place(top, cell, {"w": "1u", "l": "1u"}, x, 0.0)


# place each row's devices along x; rows on the OTA's axis are moved onto it
place_logic(LOGIC_X)
for name, parts, below, above in ROWS:
    for entries, x in parts:
        if x is None:
            continue
        if x == "axis":
            place_row(name, entries, 0.0)
            offset = AXIS - marks[(name, "axis")]
            move(entries, offset, 0.0)
            for key in [key for key in marks if key[0] == name]:
                marks[key] += offset
        else:
            place_row(name, entries, x)


def track_ys(channel, y):
    tracks = CHANNELS[channel]
    channels[channel] = {}
    for index, group in enumerate(tracks):
        for net in group.split():
            channels[channel][net] = y + TRACK_MARGIN + index * TRACK_PITCH
    return y + 2 * TRACK_MARGIN + (len(tracks) - 1) * TRACK_PITCH


# stack channels and rows from the bottom up
channels = {}
row_y = {}
y = 0.0
for name, parts, below, above in ROWS:
    if below not in channels:
        y = track_ys(below, y)
    entries = [entry for part, _ in parts for entry in part]
    move(entries, 0.0, y + ROW_MARGIN)
    row_y[name] = y + ROW_MARGIN
    y = active_top(entries) + ROW_MARGIN
track_ys("plate", y)


def stub(x, y_from, net, channel):
    """Metal3 from a landing at (x, y_from) to the net's track, or to a via of the
    same net on it if one is too close for a second via."""
    y_track = channels[channel][net]
    near = [x_via for x_via in vias.get((channel, net), []) if abs(x_via - x) < 0.5]
    if near:
        wire(top, "Metal3", [(x, y_from), (x, y_track), (near[0], y_track)], STUB_WIDTH)
        return
    wire(top, "Metal3", [(x, y_from), (x, y_track)], STUB_WIDTH)
    via(top, x, y_track, "Metal2", "Metal3")
    vias.setdefault((channel, net), []).append(x)
    reach.setdefault((channel, net), []).append(x)


def landing(x, y):
    """Metal1 to Metal3 on a contact strip, with pads grown to the minimum areas."""
    via(top, x, y, "Metal1", "Metal3")
    rect(top, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    rect(top, "Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def connect(entry, below, above):
    side = {"up": above, "down": below}
    if "net" in entry:
        centre = boxes(entry["inst"], "Activ")[0].center()
        landing(centre.x, centre.y)
        stub(centre.x, centre.y, entry["net"], side[entry["sd"]])
        return
    instance = entry["inst"]
    other = {"up": "down", "down": "up"}

    # sources and drains, each strip to its track
    strips = boxes(instance, "Metal1")
    for index, strip in enumerate(strips):
        net = entry["source"] if index % 2 == 0 else entry["drain"]
        way = other[entry["sd"]] if net in entry["turn"] else entry["sd"]
        y_land = strip.top - 0.16 if way == "up" else strip.bottom + 0.16
        landing(strip.center().x, y_land)
        stub(strip.center().x, y_land, net, side[way])

    # gate bar with a contact on every finger
    gates = boxes(instance, "GatPoly")
    active = boxes(instance, "Activ")
    if entry["gate_side"] == "up":
        y_pad = max(box.top for box in active) + GATE_PAD
    else:
        y_pad = min(box.bottom for box in active) - GATE_PAD
    if isinstance(entry["gate_at"], float):
        x_gate = gates[-1].right + entry["gate_at"]
    else:
        x_gate = gates[entry["gate_at"] if entry["gate_at"] is not None else len(gates) // 2].center().x
    for gate in gates:
        end = gate.top if entry["gate_side"] == "up" else gate.bottom
        rect(top, "GatPoly", gate.left, end, gate.right, y_pad)
        via(top, gate.center().x if len(gates) > 1 else x_gate, y_pad, "GatPoly", "Metal1")
    if len(gates) > 1:
        left, right = gates[0].center().x, gates[-1].center().x
        rect(top, "GatPoly", left - 0.15, y_pad - 0.15, right + 0.15, y_pad + 0.15)
        rect(top, "Metal1", left - 0.13, y_pad - 0.08, right + 0.13, y_pad + 0.08)
    net, channel = entry["gate"], side[entry["gate_side"]]
    y_track = channels[channel][net]
    near = [x for x in gate_vias.get((channel, net), []) if abs(x - x_gate) < 0.5]
    if near:
        wire(top, "Metal1", [(x_gate, y_pad), (x_gate, y_track), (near[0], y_track)], STUB_WIDTH)
    else:
        wire(top, "Metal1", [(x_gate, y_pad), (x_gate, y_track)], STUB_WIDTH)
        via(top, x_gate, y_track, "Metal1", "Metal2")
        gate_vias.setdefault((channel, net), []).append(x_gate)
        reach.setdefault((channel, net), []).append(x_gate)

    # well taps over source strips, joined to them on Metal1
    for tap_instance in entry["extra"]:
        tap_box = boxes(tap_instance, "Metal1")[0]
        strip = min(strips, key=lambda box: abs(box.center().x - tap_box.center().x))
        rect(top, "Metal1", strip.left, strip.top - 0.2, strip.right, tap_box.bottom + 0.2)


for name, parts, below, above in ROWS:
    for entries, _ in parts:
        for entry in entries:
            if "inst" in entry:
                connect(entry, below, above)
        wells(entries)


def lift(x, y):
    """Metal2 to Metal4, with the Metal3 between grown to the minimum area."""
    via(top, x, y, "Metal2", "Metal4")
    rect(top, "Metal3", x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def riser(net, lower, x_lower, upper, x_upper, y_jog=None):
    """Metal4 from the net's track in one channel to its track in another."""
    y_lower, y_upper = channels[lower][net], channels[upper][net]
    lift(x_lower, y_lower)
    lift(x_upper, y_upper)
    points = [(x_lower, y_lower), (x_lower, y_jog), (x_upper, y_jog), (x_upper, y_upper)]
    if y_jog is None:
        points = [(x_lower, y_lower), (x_upper, y_upper)]
    wire(top, "Metal4", points, RISER_WIDTH)
    reach.setdefault((lower, net), []).append(x_lower)
    reach.setdefault((upper, net), []).append(x_upper)


# supplies on two spines at the left edge
for net, x in SPINES.items():
    names = [name for name in CHANNELS if net in channels[name]]
    ys = [channels[name][net] for name in names]
    for name, y_track in zip(names, ys):
        lift(x, y_track)
        reach.setdefault((name, net), []).append(x)
    wire(top, "Metal4", [(x, min(ys)), (x, max(ys))], RISER_WIDTH)

# Bias and signal nets that join two channels. vbp and vbnc climb where the long xslow1p
# and xbiascasp leave their channels empty.
riser("vbp", "bottom", 6.0, "bias", 6.0)
riser("vbnc", "bottom", 7.0, "bias", 7.0)
riser("VINT", "bias", marks[("one", "vint")] - 0.4, "plate", marks[("switch", "vint")],
      y_jog=channels["logic"]["park"])
riser("COL", "tail", marks[("three", "col")], "plate", marks[("switch", "col")], y_jog=row_y["two"] - 1.2)

# the logic's outputs climb to the switches' gates
x_out = max(box.right for pmos, _ in LOGIC for box in boxes(pmos["inst"], "Activ")) + 2.5
for index, net in enumerate(["short", "park", "connect", "connect_n"]):
    riser(net, "logic_mid", x_out + 0.8 * index, "logic", x_out + 0.8 * index)

# Cf: a 4 x 4 array whose units are all wired alike. Each unit's top plate (COL) drops on a
# TopMetal1 tab to the bus below its row, and its bottom plate (plate) on a Metal5 tab to
# the bus under that. One trunk of each between the middle columns joins the rows.
# The PCell's Metal5 bottom plate is 0.6 um wider than the MIM on each side, 22.12 um in
# all. The plates, tabs and buses are one polygon, so the spaces between them are notches,
# and a space beside a plate wider than 10 um over a run of more than 10 um is at least
# 0.6 um (M5.f): between two units of a row, and from a row's plates to the plate bus of
# the row above.
UNIT = 20.92
PLATE_BEYOND = 0.6      # bottom plate beyond the MIM, each side (the PCell's)
WIDE_SPACE = 0.6        # M5.f, beside a plate
UNIT_GAP = 2 * PLATE_BEYOND + WIDE_SPACE
MIDDLE_GAP = 4.6        # the trunks' 2 um between two plates, 0.7 um from each
PLATE_BUS = 5.6         # bottom of a row's plate bus below its MIM
ROW_PITCH = UNIT + PLATE_BEYOND + WIDE_SPACE + PLATE_BUS
columns = [ARRAY_X, ARRAY_X + UNIT + UNIT_GAP]
columns += [columns[1] + UNIT + MIDDLE_GAP, columns[1] + 2 * UNIT + MIDDLE_GAP + UNIT_GAP]
x_middle = columns[1] + UNIT + MIDDLE_GAP / 2
x_col = marks[("switch", "trunks")] - 1.5
x_plate = marks[("switch", "trunks")] + 1.5
y_array = channels["plate"]["COL"] + 6.4
for row in range(4):
    y_unit = y_array + row * ROW_PITCH
    for x_unit in columns:
        place(top, "cmim", {"w": "20.92u", "l": "20.92u"}, x_unit, y_unit)
        rect(top, "TopMetal1", x_unit + 6.46, y_unit - 1.5, x_unit + 8.46, y_unit + 1.0)
        rect(top, "Metal5", x_unit + 12.46, y_unit - PLATE_BUS, x_unit + 14.46, y_unit - PLATE_BEYOND)
    rect(top, "TopMetal1", columns[0] + 6.46, y_unit - 3.32, columns[3] + 8.46, y_unit - 1.32)
    rect(top, "Metal5", columns[0] + 12.46, y_unit - PLATE_BUS, columns[3] + 14.46, y_unit - 3.6)
y_last = y_array + 3 * ROW_PITCH
rect(top, "TopMetal1", x_middle - 0.9, y_array - 3.32, x_middle + 0.9, y_last - 1.32)
rect(top, "Metal5", x_middle - 1.0, y_array - PLATE_BUS, x_middle + 1.0, y_last - 3.6)


def drop(x, y, upper):
    """A wide stack from Metal3 up, onto a track through one Via2."""
    via(top, x, y, "Metal3", upper, 2, 2)
    via(top, x, y, "Metal2", "Metal3")


# drops from the lowest buses onto the channel under the array
y_col, y_plate = channels["plate"]["COL"], channels["plate"]["plate"]
rect(top, "TopMetal1", x_col - 0.9, y_col, x_col + 0.9, y_array - 2.0)
drop(x_col, y_col, "TopMetal1")
rect(top, "Metal5", x_plate - 1.0, y_plate, x_plate + 1.0, y_array - 4.0)
drop(x_plate, y_plate, "Metal5")
reach[("plate", "COL")].append(x_col)
reach[("plate", "plate")].append(x_plate)

# output capacitor beside the array, top plate out on TopMetal1 to VINT, bottom plate to VSS
y_cap = y_col - 0.2 - 12.9
place(top, "cmim", {"w": "12.9u", "l": "12.9u"}, CAP_X, y_cap)
y_vint = channels["plate"]["VINT"]
x_vint = CAP_X + 12.9 + 2.0
rect(top, "TopMetal1", CAP_X + 10.0, y_vint - 0.82, x_vint + 0.82, y_vint + 0.82)
drop(x_vint, y_vint, "TopMetal1")
reach[("plate", "VINT")].append(x_vint)
for x in (CAP_X + 3.0, CAP_X + 9.0):
    drop(x, channels["plate"]["VSS"], "Metal5")

# tracks
for (channel, net), xs in reach.items():
    y_track = channels[channel][net]
    left, right = min(xs), max(xs)
    if right - left < 1.0:
        left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
    wire(top, "Metal2", [(left, y_track), (right, y_track)], TRACK_WIDTH)

# ports
PORTS = {
    "VDD": ("bottom", 3.0), "VSS": ("tail", 3.0), "IBIAS": ("bias", None), "VCOL": ("tail", None),
    "VCOLP": ("plate", None), "VTOP": ("plate", None), "COL": ("plate", None),
    "VINT": ("plate", None), "PRE": ("logic", None), "RST": ("logic", None), "FLIP": ("logic_mid", None),
}
for net, (channel, x) in PORTS.items():
    if x is None:
        x = round(sum(reach[(channel, net)]) / len(reach[(channel, net)]), 2)
    label(top, "Metal2", x, channels[channel][net], net)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
