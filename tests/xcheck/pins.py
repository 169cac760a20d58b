# ---------------------------------------------------------------------------
# pins.py  GDS cross-check of the pins of the Betra test cells
# ---------------------------------------------------------------------------

# Reads the GDS that tests/betra_test.tcl wrote, with KLayout's database rather
# than Magic, and checks each pin of the cell's result: a label of the net
# on the layer's text purpose inside the pin box, drawn metal under the whole
# box after flattening, and the box inside the cell. Layer numbers come from
# the kit's stream map. Prints PASS or FAIL per case and closes with
# "cases: N".

import os
import sys

import klayout.db as db

WORK = os.path.join("build", "test")
CELLS = ["inv_a1", "inv_l05_nf3", "tgate_w1", "tgate_w20", "tgate_w40",
         "tgate_l05", "nmos_w1", "pmos_w2", "pair_abba", "pair_abab_p",
         "inv_guarded", "nmos_nwell", "caparray_ca30cb20", "caparray_a1b4c4",
         "caparray_noring"]
LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal5": "Metal5", "metal6": "TopMetal1"}


# ---------------------------------------------------------------------------
# Kit layer map
# ---------------------------------------------------------------------------

def stream_map(path):
    """Drawing and label (layer, datatype) of each routing layer."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 4 or line.startswith("#"):
                continue
            name, purpose, number, kind = words
            if name in LAYERS.values() and purpose.startswith("NET"):
                found[(name, "drawing")] = (int(number), int(kind))
            if name == "NAME" and purpose.endswith("/PIN") and purpose[:-4] in LAYERS.values():
                found[(purpose[:-4], "label")] = (int(number), int(kind))
    for layer in LAYERS.values():
        for purpose in ("drawing", "label"):
            if (layer, purpose) not in found:
                raise ValueError(f"the stream map has no {purpose} layer of {layer}")
    return found


# ---------------------------------------------------------------------------
# Pin list
# ---------------------------------------------------------------------------

def read_pins(path):
    """bbox and {net: (layer, box)} in um from a .pins file of betra_test.tcl."""
    bbox, pins = None, {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            try:
                if words[0] == "bbox" and len(words) == 5:
                    bbox = tuple(float(word) for word in words[1:])
                elif words[0] == "pin" and len(words) == 7 and words[2] in LAYERS:
                    pins[words[1]] = (words[2], tuple(float(word) for word in words[3:]))
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: unreadable line {line.strip()!r}") from None
    if bbox is None or not pins:
        raise ValueError(f"{path}: no bbox or no pins")
    return bbox, pins


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def pin_faults(layout, bbox, pins, layers):
    """Faults of the pins of the top cell of LAYOUT, as a list of text."""
    faults = []
    top = layout.top_cell()
    scale = 1.0 / layout.dbu

    def box(values):
        x0, y0, x1, y1 = (round(value * scale) for value in values)
        return db.Box(x0, y0, x1, y1)

    outline = box(bbox)
    if not top.bbox().inside(outline.enlarged(1, 1)):
        faults.append(f"the cell's extent {top.bbox()} lies outside its bbox {outline}")

    for net, (layer, values) in sorted(pins.items()):
        name = LAYERS[layer]
        pin = box(values)
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*layers[(name, "drawing")])))
        drawn.merge()
        if not pin.inside(outline):
            faults.append(f"{net}: box {pin} is not inside the bbox {outline}")
        if not (db.Region(pin) - drawn).is_empty():
            faults.append(f"{net}: box {pin} is not covered by drawn {name}")
        labels = [shape.text for shape in top.shapes(layout.layer(*layers[(name, "label")])).each()
                  if shape.is_text() and shape.text.string == net]
        if not any(pin.contains(label.trans.disp.to_p()) for label in labels):
            faults.append(f"{net}: no label {net} on {name} inside its box")
    return faults


def check_cell(cell, layers):
    gds = os.path.join(WORK, "gds", cell + ".gds")
    listing = os.path.join(WORK, "pins", cell + ".pins")
    for path in (gds, listing):
        if not os.path.isfile(path):
            return [f"{path} does not exist"]
    try:
        bbox, pins = read_pins(listing)
    except ValueError as error:
        return [str(error)]
    layout = db.Layout()
    layout.read(gds)
    return pin_faults(layout, bbox, pins, layers)


# ---------------------------------------------------------------------------
# Planted cases
# ---------------------------------------------------------------------------

def planted(layers, label_at, metal_box):
    """A one-pin layout in memory with its label and Metal1 where given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("planted")
    top.shapes(layout.layer(*layers[("Metal1", "drawing")])).insert(db.Box(*metal_box))
    top.shapes(layout.layer(*layers[("Metal1", "label")])).insert(db.Text("in", *label_at))
    return layout


def main():
    results = []
    stream = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
    try:
        layers = stream_map(stream)
    except (OSError, ValueError) as error:
        results.append(("gds-pins-stream-map", [str(error)]))
        layers = None

    if layers:
        pin = {"in": ("metal1", (0.0, 0.0, 0.5, 0.2))}
        clean = planted(layers, (250, 100), (0, 0, 500, 200))
        results.append(("gds-pins-planted-clean", pin_faults(clean, (0, 0, 0.5, 0.2), pin, layers)))
        cases = {
            "gds-pins-planted-label-off": planted(layers, (900, 100), (0, 0, 500, 200)),
            "gds-pins-planted-metal-short": planted(layers, (100, 100), (0, 0, 300, 200)),
        }
        for name, layout in cases.items():
            faults = pin_faults(layout, (0, 0, 1.0, 0.2), pin, layers)
            results.append((name, [] if faults else ["the planted fault was not found"]))

        garbled = os.path.join("tests", "cases", "garbled.pins")
        try:
            read_pins(garbled)
            results.append(("gds-pins-garbled-list", ["a garbled pin list was read"]))
        except (OSError, ValueError):
            results.append(("gds-pins-garbled-list", []))

        missing = check_cell("no_such_cell", layers)
        results.append(("gds-pins-missing-gds", [] if missing else ["a missing GDS passed"]))

        for cell in CELLS:
            results.append(("gds-pins-" + cell, check_cell(cell, layers)))

    for name, faults in results:
        print(f"PASS {name}" if not faults else f"FAIL {name}: {'; '.join(faults)}")
    print(f"cases: {len(results)}")
    return 1 if any(faults for _, faults in results) else 0


if __name__ == "__main__":
    sys.exit(main())
