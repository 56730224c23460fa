# Layout of the bootstrapped sampler (ip/sampler.spice), drawn with the kit's PCells

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import boxes, label, new_layout, place, rect, via, wire  # noqa: E402

OUTPUT = globals().get("output", "build/gds/sampler.gds")

# Routing channels. Nets of one half run on Metal2 tracks above the device row, shared
# nets on tracks below it. Source and drain reach their track on Metal3, gates on Metal1.
# VINT runs below the row, so that its stub never runs beside the one to the hold plate.
HALF_TRACKS = {"mid": 3.0, "pass": 3.56, "bottom": 4.12, "gate": 4.68, "top": 5.24,
               "VHOLD": 6.36, "VINT": -0.8}
SHARED_TRACKS = {"VDD": -1.36, "vdl": -1.92, "hold": -2.48, "hold_late": -3.04,
                 "track_late": -3.6, "trk": -4.16, "VSS": -4.72}
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.2
GATE_PAD = 0.35         # gate contact centre beyond the active edge
EDGE = 26.0             # half width of the block
CAP_BOTTOM = 8.0        # lower edge of the MIMs above the row

layout, top = new_layout("sampler")
half = layout.create_cell("sampler_half")
reach = {}              # net: x of every stub that lands on its track


def track_of(net):
    if net in HALF_TRACKS:
        return HALF_TRACKS[net]
    return SHARED_TRACKS[net]


def landing(cell, x, y):
    """Metal1 to Metal3 on a contact strip, with pads grown to the minimum areas."""
    via(cell, x, y, "Metal1", "Metal3")
    rect(cell, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    rect(cell, "Metal2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def stub(cell, x, y, net, land=True):
    """Source, drain or tap at (x, y) up or down to its track on Metal3."""
    y_track = track_of(net)
    if land:
        landing(cell, x, y)
    wire(cell, "Metal3", [(x, y), (x, y_track)], STUB_WIDTH)
    if net == "VHOLD":
        via(cell, x, y_track, "Metal3", "TopMetal1", 2, 2)
    else:
        via(cell, x, y_track, "Metal2", "Metal3")
    reach.setdefault(net, []).append(x)


def gate_stub(cell, instance, net, x=None):
    """Gate contact beyond the active edge facing the net's track, then Metal1 to it."""
    gate = boxes(instance, "GatPoly")[0]
    active = boxes(instance, "Activ")
    active_top = max(box.top for box in active)
    active_bottom = min(box.bottom for box in active)
    y_track = track_of(net)
    x = gate.center().x if x is None else x
    if y_track > active_top:
        y_pad, y_poly = active_top + GATE_PAD, gate.top
    else:
        y_pad, y_poly = active_bottom - GATE_PAD, gate.bottom
    rect(cell, "GatPoly", max(gate.left, x - 0.15), y_poly, min(gate.right, x + 0.15), y_pad)
    via(cell, x, y_pad, "GatPoly", "Metal1")
    wire(cell, "Metal1", [(x, y_pad), (x, y_track)], STUB_WIDTH)
    via(cell, x, y_track, "Metal1", "Metal2")
    reach.setdefault(net, []).append(x)


def mos(cell, device, w, l, x, left, gate, right, y=0.0):
    """A one-finger MOSFET with its active edge at x, and its three terminals routed."""
    instance = place(cell, device, {"w": w, "l": l, "ng": "1"}, x, y)
    strips = boxes(instance, "Metal1")
    for strip, net in ((strips[0], left), (strips[-1], right)):
        # land at the end of the strip that faces the track
        y = strip.top - 0.16 if track_of(net) > strip.top else strip.bottom + 0.16
        stub(cell, strip.center().x, y, net)
    gate_stub(cell, instance, gate)
    return instance


def tap(cell, device, x, y, net):
    place(cell, device, {"w": "1u", "l": "1u"}, x, y)
    stub(cell, x + 0.5, y + 0.5, net)


def tracks(cell, table, nets, low=None, high=None):
    for net in nets:
        xs = reach[net]
        left = min(xs) if low is None else min(min(xs), low)
        right = max(xs) if high is None else max(max(xs), high)
        wire(cell, "Metal2", [(left, table[net]), (right, table[net])], TRACK_WIDTH)


# signal half, left of the axis; the reference half is its mirror image
mos(half, "nmos", "0.3u", "0.13u", -6.71, "VSS", "hold", "mid")  # xdis
mos(half, "nmos", "0.5u", "0.13u", -8.21, "bottom", "track_late", "pass")  # xpassn
mos(half, "nmos", "1u", "0.13u", -9.71, "VSS", "hold_late", "bottom")  # xbot
mos(half, "nmos", "1u", "0.13u", -11.21, "VINT", "gate", "bottom")  # xin
mos(half, "nmos", "2u", "0.13u", -12.71, "VINT", "gate", "VHOLD")  # xsw
mos(half, "nmos", "0.5u", "0.13u", -14.21, "bottom", "gate", "pass")  # xpassb
mos(half, "nmos", "2u", "0.13u", -15.71, "mid", "vdl", "gate")  # xcasc
tap(half, "ptap1", -5.5, 0.0, "VSS")

# bootstrap PMOS in their own well on the top plate
mos(half, "pmos", "1.5u", "0.13u", -17.61, "top", "gate", "vdl")  # xchg
mos(half, "pmos", "0.22u", "0.35u", -19.39, "gate", "pass", "top")  # xpass
mos(half, "pmos", "0.3u", "0.13u", -20.91, "top", "VDD", "VDD")  # xclamp
tap(half, "ntap1", -22.6, 0.0, "top")
rect(half, "NWell", -23.0, -0.31, -16.4, 1.81)

# pass gate pull-up in the shared local-rail well
mos(half, "pmos", "0.3u", "0.13u", -3.7, "vdl", "track_late", "pass")  # xpassp
tap(half, "ntap1", -2.2, 0.0, "vdl")

# boost capacitor: bottom plate down on Metal3, top plate out on TopMetal1 to the tap's stub
place(half, "cmim", {"w": "6u", "l": "6u"}, -25.4, CAP_BOTTOM)  # xcb
via(half, -19.75, CAP_BOTTOM - 0.35, "Metal3", "Metal5", 2, 2)
stub(half, -19.75, CAP_BOTTOM - 0.35, "bottom", land=False)
via(half, -22.1, 6.75, "Metal3", "TopMetal1", 2, 2)
wire(half, "Metal3", [(-22.1, 6.75), (-22.1, HALF_TRACKS["top"])], STUB_WIDTH)
rect(half, "TopMetal1", -22.92, 6.0, -21.28, CAP_BOTTOM + 1.0)

# hold capacitor plate reaches down to the switch
x_hold = reach["VHOLD"][0]
rect(half, "TopMetal1", x_hold - 0.82, HALF_TRACKS["VHOLD"], x_hold + 0.82, CAP_BOTTOM + 1.0)

tracks(half, HALF_TRACKS, ["mid", "pass", "gate", "bottom", "top"])
tracks(half, HALF_TRACKS, ["VINT"], low=-EDGE)

top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90)))
for net in list(reach):
    if net in SHARED_TRACKS:
        reach[net] += [-x for x in reach[net]]

# hold phase inverter on the axis, PMOS in the local-rail well
mos(top, "pmos", "2u", "0.13u", -0.405, "vdl", "trk", "hold")  # xholdp
rect(top, "NWell", -3.71, -0.31, 3.71, 2.31)
mos(top, "nmos", "0.3u", "0.13u", -0.405, "VSS", "trk", "hold", y=-6.1)  # xholdn

# Shared devices lie below the channel, centred on the axis. Each of their nets runs on
# Metal2 to a Metal3 riser near the axis, which climbs to the net's track.
RISERS = {"VSS": -0.255, "hold": 0.255, "VDD": -0.9, "trk": 0.9, "vdl": -1.7,
          "hold_late": 1.7, "track_late": -2.3}
drops = {}


def to_riser(x, y, net, land=True):
    if land:
        via(top, x, y, "Metal1", "Metal2")
        rect(top, "Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
    wire(top, "Metal2", [(x, y), (RISERS[net], y)], TRACK_WIDTH)
    via(top, RISERS[net], y, "Metal2", "Metal3")
    drops.setdefault(net, []).append(y)


def below(device, params, y_top, rotation=0, gap=0.8):
    """A shared device centred on the axis with its top edge gap under y_top."""
    instance = place(top, device, params, 0.0, 0.0, rotation)
    box = instance.dbbox()
    dx = round(-box.center().x / 0.01) * 0.01
    dy = round((y_top - gap - box.top) / 0.01) * 0.01
    instance.transform(pya.DTrans(dx, dy))
    return instance, instance.dbbox().bottom


def diode(instance, drain_side, drain_net, source_net):
    """Long NMOS with gate and drain tied at one end."""
    strips = boxes(instance, "Metal1")
    drain, source = (strips[0], strips[-1]) if drain_side == "left" else (strips[-1], strips[0])
    gate = boxes(instance, "GatPoly")[0]
    active_top = max(box.top for box in boxes(instance, "Activ"))
    x_pad = gate.left + 0.15 if drain_side == "left" else gate.right - 0.15
    y_pad = active_top + GATE_PAD
    rect(top, "GatPoly", x_pad - 0.15, gate.top, x_pad + 0.15, y_pad)
    via(top, x_pad, y_pad, "GatPoly", "Metal1")
    x_drain = drain.center().x
    wire(top, "Metal1", [(x_pad, y_pad), (x_drain, y_pad), (x_drain, drain.center().y)], STUB_WIDTH)
    to_riser(x_drain, drain.center().y, drain_net)
    to_riser(source.center().x, source.center().y, source_net)


def resistor(instance, nets):
    pads = sorted(boxes(instance, "Metal1"), key=lambda box: -box.center().y)
    for pad, net in zip(pads, nets):
        to_riser(pad.center().x, pad.center().y, net)
    return pads


y = -6.1 - 0.2
trkload, y = below("nmos", {"w": "0.15u", "l": "10u", "ng": "1"}, y - 0.5)  # xtrkload
diode(trkload, "right", "trk", "VSS")
delay_hold, y = below("rppd", {"w": "0.5u", "l": "20u", "b": "1"}, y, rotation=90)  # xrhd
resistor(delay_hold, ["hold", "hold_late"])
delay_track, y = below("rppd", {"w": "0.5u", "l": "20u", "b": "3"}, y, rotation=90)  # xrtd
resistor(delay_track, ["trk", "track_late"])
place(top, "ptap1", {"w": "1u", "l": "1u"}, RISERS["VSS"] - 0.5, y - 1.8)
landing(top, RISERS["VSS"], y - 1.3)
drops["VSS"] = [y - 1.3]
y -= 1.8
track_input, y = below("rppd", {"w": "0.5u", "l": "24u", "b": "0"}, y, rotation=90)  # xrin
pads = sorted(boxes(track_input, "Metal1"), key=lambda box: box.center().x)
to_riser(pads[-1].center().x, pads[-1].center().y, "trk")
x_track, y_track = pads[0].center().x, pads[0].center().y
via(top, x_track, y_track, "Metal1", "Metal2")
rect(top, "Metal2", x_track - 0.3, y_track - 0.3, x_track + 0.3, y_track + 0.3)
bleed, y = below("nmos", {"w": "0.15u", "l": "30u", "ng": "1"}, y - 0.5)  # xbleed
diode(bleed, "left", "vdl", "VSS")
supply, y = below("rppd", {"w": "0.5u", "l": "34u", "b": "3"}, y, rotation=270)  # xrsup
resistor(supply, ["VDD", "vdl"])

# local rail and delay capacitors, bottom plates joined on Metal5
y_stack = y - 1.2
y_mim = y_stack - 1.3
place(top, "cmim", {"w": "18u", "l": "18u"}, -9.0, y_mim - 18.0)  # xcd
place(top, "cmim", {"w": "3u", "l": "3u"}, -14.0, y_mim - 3.0)  # xctd
place(top, "cmim", {"w": "3u", "l": "3u"}, 11.0, y_mim - 3.0)  # xchd
rect(top, "Metal5", -10.7, y_mim - 3.6, 10.7, y_mim)
via(top, RISERS["vdl"], y_stack, "Metal3", "TopMetal1", 2, 2)
rect(top, "TopMetal1", RISERS["vdl"] - 0.82, y_stack, RISERS["vdl"] + 0.82, y_mim - 1.0)
drops["vdl"].append(y_stack)
for x_cap, net in ((-12.5, "track_late"), (12.5, "hold_late")):
    via(top, x_cap, y_stack + 0.75, "Metal2", "TopMetal1", 2, 2)
    rect(top, "TopMetal1", x_cap - 0.82, y_stack + 0.75, x_cap + 0.82, y_mim - 1.0)
    to_riser(x_cap, y_stack + 0.75, net, land=False)
via(top, RISERS["VSS"], y_mim + 0.35, "Metal3", "Metal5", 2, 2)
drops["VSS"].append(y_mim + 0.35)

for net, x in RISERS.items():
    wire(top, "Metal3", [(x, SHARED_TRACKS[net]), (x, min(drops[net]))], STUB_WIDTH)
    via(top, x, SHARED_TRACKS[net], "Metal2", "Metal3")
    reach[net].append(x)
tracks(top, SHARED_TRACKS, ["vdl", "hold", "hold_late", "track_late", "trk"])
tracks(top, SHARED_TRACKS, ["VDD"], low=-EDGE)
tracks(top, SHARED_TRACKS, ["VSS"], high=EDGE)

# hold capacitors side by side, bottom plates joined across the axis
place(top, "cmim", {"w": "16u", "l": "16u"}, -17.0, CAP_BOTTOM)  # xch_h
place(top, "cmim", {"w": "16.4u", "l": "16.4u"}, 1.0, CAP_BOTTOM)  # xch_r
rect(top, "Metal5", -0.6, CAP_BOTTOM - 0.6, 0.6, CAP_BOTTOM + 16.0)
via(top, -0.255, CAP_BOTTOM - 0.35, "Metal4", "Metal5", 2, 2)
wire(top, "Metal4", [(-0.255, CAP_BOTTOM - 0.35), (-0.255, SHARED_TRACKS["VSS"])], STUB_WIDTH)
via(top, -0.255, SHARED_TRACKS["VSS"], "Metal2", "Metal4")

# ports
label(top, "Metal2", -EDGE + 0.2, HALF_TRACKS["VINT"], "VINT")
label(top, "Metal2", EDGE - 0.2, HALF_TRACKS["VINT"], "VTOP")
label(top, "TopMetal1", -9.0, CAP_BOTTOM + 8.0, "VHOLD")
label(top, "TopMetal1", 9.2, CAP_BOTTOM + 8.2, "VREF")
label(top, "Metal2", -20.0, SHARED_TRACKS["VDD"], "VDD")
label(top, "Metal2", EDGE - 0.2, SHARED_TRACKS["VSS"], "VSS")
label(top, "Metal2", x_track, y_track, "TRACK")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
