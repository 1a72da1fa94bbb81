import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "build" / "layout" / "cells"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

GENERATOR = """
layout = pya.Layout()
layout.technology_name = "sg13g2"
values = dict(item.split("=") for item in params.split(";"))
values = {key: int(value) if value.isdigit() else value for key, value in values.items()}
device = layout.create_cell(pcell, "SG13_dev", values)
top = layout.create_cell(name)
top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
top.flatten(True)
layout.write(out)
"""

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "thickox": (44, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}

PINS = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}

# cut size, cut space, lower and upper metal, margin from the drawn metal to the cuts
CUTS = {
    "cont": (0.16, 0.20, None, "metal1", 0.07),
    "via1": (0.19, 0.29, "metal1", "metal2", 0.055),
    "via2": (0.19, 0.29, "metal2", "metal3", 0.055),
    "via3": (0.19, 0.29, "metal3", "metal4", 0.055),
    "via4": (0.19, 0.29, "metal4", "metal5", 0.055),
    "topvia1": (0.42, 0.42, "metal5", "topmetal1", 0.43),
    "topvia2": (0.9, 1.06, "topmetal1", "topmetal2", 0.5),
}

STACK = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")

VIA_BETWEEN = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3",
               ("metal4", "metal5"): "via4", ("metal5", "topmetal1"): "topvia1",
               ("topmetal1", "topmetal2"): "topvia2"}


library = None
top = None
devices = {}


def start(name):
    """A new library with its top cell, which the drawing functions below draw into."""
    global library, top
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top = library.new_cell(name)
    devices.clear()
    return library, top


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    layer, datatype = LAYERS[layer]
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))


def pcell(kind, **params):
    """A kit PCell made by KLayout, one at a time, kept in build/layout/cells under a name from its parameters."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in devices:
        return devices[name]
    path = CELLS / f"{name}.gds"
    if not path.exists():
        CELLS.mkdir(parents=True, exist_ok=True)
        script = CELLS / "generate.py"
        script.write_text(GENERATOR)
        arguments = ";".join(f"{key}={value}" for key, value in params.items())
        command = ["klayout", "-zz", "-r", str(script), "-rd", f"pcell={kind}", "-rd", f"params={arguments}",
                   "-rd", f"name={name}", "-rd", f"out={path}"]
        environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
        result = subprocess.run(command, env=environment, capture_output=True, text=True)
        if result.returncode != 0 or not path.exists():
            sys.exit(f"klayout could not draw {name}:\n{result.stdout}{result.stderr}")
    cell = next((c for c in gdstk.read_gds(str(path)).cells if c.name == name), None)
    if cell is None or not cell.polygons:
        sys.exit(f"{path} holds no drawn {name}")
    # the kit's text would name nets (sub!, well) apart from the ports
    cell.remove(*cell.labels)
    library.add(cell)
    devices[name] = cell
    return cell


def place(cell, x, y):
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def cuts(cut, x0, y0, x1, y1, margin=None):
    size, space, lower, upper, default = CUTS[cut]
    across, along = (default, default) if margin is None else margin
    layer, datatype = LAYERS[cut]
    width, height = x1 - x0 - 2 * across, y1 - y0 - 2 * along
    columns, rows = int((width + space) / (size + space) + 1e-6), int((height + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        sys.exit(f"no room for {cut} in ({x0}, {y0}) ({x1}, {y1})")
    # centred, with the odd grid step of slack left on the far side
    left = snap(x0 + across) + int((width - columns * size - (columns - 1) * space) / 0.01 + 1e-6) * 0.005
    bottom = snap(y0 + along) + int((height - rows * size - (rows - 1) * space) / 0.01 + 1e-6) * 0.005
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + space)
            top.add(gdstk.rectangle((snap(x), snap(y)), (snap(x + size), snap(y + size)), layer=layer, datatype=datatype))


def via(cut, x0, y0, x1, y1):
    _, _, lower, upper, _ = CUTS[cut]
    for metal in (lower, upper):
        if metal:
            box(metal, x0, y0, x1, y1)
    cuts(cut, x0, y0, x1, y1)


def stack(lower, upper, x0, y0, x1, y1):
    """Vias from one metal up to another over the same area."""
    first, last = STACK.index(lower), STACK.index(upper)
    for index in range(first, last):
        via(VIA_BETWEEN[STACK[index], STACK[index + 1]], x0, y0, x1, y1)


def label(text, metal, x0, y0, x1, y1):
    layer, datatype = PINS[metal]
    box(metal, x0, y0, x1, y1)
    top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))
    top.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=datatype))
