# Kit device generator
# Run as: klayout -zz -r layout/pcells.py -rd spec=DEVICES.json -rd out=FOLDER
# with KLAYOUT_PATH set to the kit's klayout folder. Each entry of the JSON list,
# {"name": ..., "pcell": "nmos", "params": {"w": "4u", ...}}, becomes FOLDER/NAME.gds
# with one top cell of that name, so gdstk can place it.
import json
import os

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells: kit library SG13_dev not found; set KLAYOUT_PATH")

with open(spec) as handle:
    devices = json.load(handle)
os.makedirs(out, exist_ok=True)

# draw each device in a layout of its own
for device in devices:
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(device["pcell"])
    if declaration is None:
        raise SystemExit(f"pcells: no PCell named {device['pcell']}")
    values = {p.name: p.default for p in declaration.get_parameters()}
    unknown = set(device["params"]) - set(values)
    if unknown:
        raise SystemExit(f"pcells: {device['name']}: unknown parameters {sorted(unknown)}")
    values.update(device["params"])
    variant = layout.create_cell(device["pcell"], "SG13_dev", values)
    if variant is None:
        raise SystemExit(f"pcells: {device['name']}: the kit refused the parameters")
    top = layout.create_cell(device["name"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.cleanup()
    if top.bbox().empty():
        raise SystemExit(f"pcells: {device['name']}: drew nothing")
    layout.write(os.path.join(out, device["name"] + ".gds"))
    print(f"pcells: {device['name']} {device['pcell']} {top.dbbox()}")
