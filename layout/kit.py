# Layout helpers on the SG13G2 PCells, in um
import pya

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LIBRARY = "SG13_dev"


def new_layout(name):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name, datatype=0):
    return layout.layer(LAYERS[name], datatype)


def um(value):
    return "%gu" % value


def pcell(layout, name, **params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError("no PCell %s in %s (is KLAYOUT_PATH set?)" % (name, LIBRARY))
    return cell


def place(parent, cell, x, y, rotation=0, mirror=False):
    trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
    return parent.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via_stack(layout, parent, x, y, bottom, top, columns=2, rows=2):
    cell = pcell(layout, "via_stack", b_layer=bottom, t_layer=top,
                 vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1,
                 vt2_columns=1, vt2_rows=1)
    return place(parent, cell, x, y)


def rect(layout, parent, metal, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    return parent.shapes(layer(layout, metal)).insert(box)


def path(layout, parent, metal, points, width):
    dpath = pya.DPath([pya.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    return parent.shapes(layer(layout, metal)).insert(dpath)


def label(layout, parent, metal, text, x, y, size=0.5):
    dtext = pya.DText(text, pya.DTrans(pya.DVector(x, y)))
    dtext.size = size
    return parent.shapes(layer(layout, metal, 25)).insert(dtext)


def region(layout, cell, name, datatype=0):
    return pya.Region(cell.begin_shapes_rec(layer(layout, name, datatype)))


def write(layout, output=None):
    # -rd output=FILE lands in the calling script's globals
    import __main__
    output = output or getattr(__main__, "output", None)
    if not output:
        # KLayout exits 0 on SystemExit with a message, so raise an error instead
        raise RuntimeError("no output file: pass -rd output=FILE")
    layout.write(output)
    return output


# via: (cut layer, size, space, enclosure) from each metal to the next one up
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.1),
    "Metal2": ("Via2", 0.19, 0.29, 0.1),
    "Metal3": ("Via3", 0.19, 0.29, 0.1),
    "Metal4": ("Via4", 0.19, 0.29, 0.1),
    "Metal5": ("TopVia1", 0.42, 0.5, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.1, 0.5),
}


def snap(value, grid=0.005):
    return round(value / grid) * grid


def cut_array(layout, parent, cut, size, space, x1, y1, x2, y2):
    columns = int((x2 - x1 + space + 1e-6) // (size + space))
    rows = int((y2 - y1 + space + 1e-6) // (size + space))
    if columns < 1 or rows < 1:
        raise ValueError("no room for %s in (%g, %g; %g, %g)" % (cut, x1, y1, x2, y2))
    pitch = size + space
    left = snap((x1 + x2 - columns * pitch + space) / 2)
    bottom = snap((y1 + y2 - rows * pitch + space) / 2)
    shapes = parent.shapes(layer(layout, cut))
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * pitch, bottom + j * pitch
            shapes.insert(pya.DBox(x, y, x + size, y + size))


def via_box(layout, parent, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, and cut arrays between them."""
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        rect(layout, parent, metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        cut, size, space, enclosure = CUTS[metal]
        cut_array(layout, parent, cut, size, space, x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)
