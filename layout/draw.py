# Layout drawing helpers
import json
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# SG13G2 layers, (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Vmim": (129, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {name: (LAYERS[name][0], 2) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")}
TEXT = {name: (LAYERS[name][0], 25) for name in PIN}


def devices(specs, folder):
    """Draw each device with the kit's PCells and return {name: gdstk.Cell}.

    specs is a list of {"name", "pcell", "params"}; parameters are strings with units, as
    the kit's PCells take them (nmos: w "4u", l "1u", ng "2").
    """
    os.makedirs(folder, exist_ok=True)
    spec_file = os.path.join(folder, "devices.json")
    with open(spec_file, "w") as handle:
        json.dump(specs, handle, indent=1)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder
    # and removes them after loading, so two draws at once (the faults' builds) broke each other's load.
    temporary = os.path.join(os.path.abspath(folder), "tmp")
    os.makedirs(temporary, exist_ok=True)
    environment["TMPDIR"] = temporary
    print(f"draw: {len(specs)} devices from the kit's PCells")
    subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py"),
                    "-rd", f"spec={spec_file}", "-rd", f"out={folder}"],
                   check=True, env=environment, stdout=subprocess.DEVNULL)
    cells = {}
    for spec in specs:
        library = gdstk.read_gds(os.path.join(folder, spec["name"] + ".gds"))
        cell = next(c for c in library.top_level() if c.name == spec["name"])
        cell.name = f"dev_{spec['name']}"
        cells[spec["name"]] = cell
    return cells


def micron(value):
    """A PCell length such as "4u" in um."""
    return float(value.rstrip("u"))


def clean(cell):
    """Keep the drawn shapes of a PCell and drop its pins and labels."""
    keep = [p for p in cell.polygons if p.datatype == 0]
    cell.remove(*cell.polygons)
    cell.add(*keep)
    cell.remove(*cell.labels)
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named layer, in um."""
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer_number, datatype=datatype))


def pin(cell, net, layer, x0, y0, x1, y1):
    """Mark a port: metal, its pin shape and a text label at its centre."""
    rect(cell, layer, x0, y0, x1, y1)
    layer_number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer_number, datatype=datatype))
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer_number, texttype=texttype))


def save(top, path):
    """Write the top cell and every cell it references to a GDS file."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(path)
    print(f"draw: wrote {path}")
