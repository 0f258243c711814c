# Area of the drawn lna_bias against a device-area estimate of lna_bias_plain
# klayout -zz -r benches/plain/area.py -rd gds=build/layout/lna_bias.gds -rd output=build/plain/area.json
import json
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import kit  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
CELLS = {"lna_bias": "spice/lna_bias.spice", "lna_bias_plain": "spice/lna_bias_plain.spice"}

# SPICE model to the kit's PCell, and the parameters it takes
PCELLS = {
    "sg13_hv_nmos": ("nmosHV", ("w", "l", "ng")),
    "sg13_hv_pmos": ("pmosHV", ("w", "l", "ng")),
    "rppd": ("rppd", ("w", "l")),
    "rsil": ("rsil", ("w", "l")),
    "cap_cmim": ("cmim", ("w", "l")),
    "npn13G2": ("npn13G2", ("Nx",)),
}


def devices(path, name):
    """(model, {parameter: text}) for every instance of .subckt NAME."""
    found, inside = [], False
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == name
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if not words[0].lower().startswith("x"):
                raise RuntimeError("%s: %s is not a kit device instance" % (path, words[0]))
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            if model not in PCELLS:
                raise RuntimeError("%s: no PCell for %s (%s)" % (path, model, words[0]))
            found.append((model, parameters))
    if not found:
        raise RuntimeError("%s: no devices in .subckt %s" % (path, name))
    return found


def device_area(layout, model, parameters):
    pcell, names = PCELLS[model]
    values = {}
    parameters = dict({"ng": "1"}, **parameters)
    for key in names:
        if key not in parameters:
            raise RuntimeError("%s without %s" % (model, key))
        values[key] = int(parameters[key]) if key in ("ng", "Nx") else parameters[key]
    box = kit.pcell(layout, pcell, **values).dbbox()
    return box.width() * box.height()


def drawn_area(path):
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError("%s holds %d top cells" % (path, len(tops)))
    box = tops[0].dbbox()
    return box.width() * box.height()


# -rd gds=FILE and -rd output=FILE land in the globals
for name in ("gds", "output"):
    if not globals().get(name):
        raise RuntimeError("pass -rd %s=FILE" % name)

layout, _ = kit.new_layout("area")
sums = {}
for cell, path in CELLS.items():
    sums[cell] = sum(device_area(layout, model, parameters)
                     for model, parameters in devices(os.path.join(ROOT, path), cell))

drawn = drawn_area(gds)
overhead = drawn / sums["lna_bias"]
result = {
    "lna_bias": {"drawn_um2": drawn, "devices_um2": sums["lna_bias"]},
    "lna_bias_plain": {"devices_um2": sums["lna_bias_plain"], "estimate_um2": sums["lna_bias_plain"] * overhead},
    "overhead": overhead,
}
with open(output, "w") as stream:
    json.dump(result, stream, indent=1)
print("lna_bias drawn %.0f um2, its devices %.0f um2; lna_bias_plain devices %.0f um2, estimate %.0f um2"
      % (drawn, sums["lna_bias"], sums["lna_bias_plain"], sums["lna_bias_plain"] * overhead))
