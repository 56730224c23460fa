# Drawing primitives for the KLayout layout scripts (IHP SG13G2, units of um)

import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "NWell": 31, "pSD": 14, "MIM": 36,
}
DRAWING, PIN, TEXT = 0, 2, 25


def new_layout(top_name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def layer(cell, name, purpose=DRAWING):
    return cell.layout().layer(LAYERS[name], purpose)


def place(cell, device, params, x=0.0, y=0.0, rotation=0, mirror=False):
    """One SG13_dev PCell; lengths as strings ('2u'), counts as integers."""
    pcell = cell.layout().create_cell(device, "SG13_dev", params)
    if pcell is None:
        raise ValueError(f"no PCell {device} in SG13_dev")
    trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))


def boxes(instance, name):
    """Merged shapes of an instance on one drawing layer, as DBoxes in the parent."""
    layout = instance.cell.layout()
    region = pya.Region(instance.cell.begin_shapes_rec(layout.layer(LAYERS[name], DRAWING)))
    region.transform(instance.cplx_trans)
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return sorted(found, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))


def rect(cell, name, x1, y1, x2, y2, purpose=DRAWING):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name, purpose)).insert(box)
    return box


def wire(cell, name, points, width):
    """A path whose ends run on by half its width, so corners close."""
    path = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell, name)).insert(path)
    return path


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """The kit's via stack from one layer to another, centred on (x, y)."""
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    return place(cell, "via_stack", params, x, y)


def label(cell, name, x, y, text, half=0.1):
    """A port: pin shape and text on a metal, over metal drawn in the same cell."""
    rect(cell, name, x - half, y - half, x + half, y + half)
    rect(cell, name, x - half, y - half, x + half, y + half, PIN)
    cell.shapes(layer(cell, name, TEXT)).insert(pya.DText(text, pya.DTrans(x, y)))
