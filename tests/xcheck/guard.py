# ---------------------------------------------------------------------------
# guard.py  GDS cross-check of the psub guard-ring check
# ---------------------------------------------------------------------------

import os
import re
import sys
import tempfile
import xml.etree.ElementTree as tree

import klayout.db as db
import numpy as np

from gdsfile import PROPERTIES, named_cell

WORK   = os.path.join("build", "test", "guard")
LAYERS = ("Activ", "pSD", "NWell", "Cont", "GatPoly")
SIDES  = ("bottom", "top", "left", "right")


# ---------------------------------------------------------------------------
# Kit layers
# ---------------------------------------------------------------------------

# sg13g2.map covers only the LEF/DEF routing layers, so the front-end layers
# are read from the layer properties beside it, sg13g2.lyp.
def kit_layers(path):
    """(layer, datatype) of the drawing purpose of each name in LAYERS."""
    found = {}
    for entry in tree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if name.endswith(".drawing") and name[:-8] in LAYERS and source:
            found[name[:-8]] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise ValueError(f"{path} has no drawing layer of {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Ring by polygon topology
# ---------------------------------------------------------------------------

def survey(layout, cell, layers):
    """{"closed": bool, "counts": contacts per side or None} of CELL."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name])))

    active = region("Activ")
    tap = ((active & region("pSD")) - region("NWell")).merged()
    gates = region("GatPoly") & active
    if gates.is_empty():
        raise ValueError(f"{cell.name} holds no transistor gate")

    # the largest tap polygon with a hole that holds every gate
    rings = []
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (gates - hole).is_empty():
                rings.append(polygon)
    if not rings:
        return {"closed": False, "counts": None}
    ring = max(rings, key=lambda polygon: polygon.bbox().area())

    # contacts by nearest side of the ring's box
    box = ring.bbox()
    cuts = region("Cont").inside(db.Region(ring))
    centres = np.array([[cut.bbox().center().x, cut.bbox().center().y] for cut in cuts.each()],
                       dtype=float).reshape(-1, 2)
    distances = np.column_stack([centres[:, 1] - box.bottom, box.top - centres[:, 1],
                                 centres[:, 0] - box.left, box.right - centres[:, 0]])
    nearest = np.bincount(np.argmin(distances, axis=1), minlength=4)
    return {"closed": True, "counts": dict(zip(SIDES, (int(count) for count in nearest)))}


def survey_file(path, layers):
    """survey() of the cell named after the GDS file at PATH."""
    return survey(*named_cell(path), layers)


def bare(found):
    return [side for side in SIDES if found["counts"][side] == 0]


# ---------------------------------------------------------------------------
# The Magic check's answer
# ---------------------------------------------------------------------------

COUNTS = r"contacts by side: bottom (\d+), top (\d+), left (\d+), right (\d+)"
FORMS = {
    "closed":    re.compile(r"PASS guard ring closed: \S+: p\+ ring of .* um, gates inside: (\d+) of \1"),
    "open":      re.compile(r"FAIL guard ring open: .*"),
    "contacted": re.compile(r"PASS guard ring contacts: \S+: " + COUNTS),
    "bare":      re.compile(r"FAIL guard ring contacts: \S+: no contact on the (.+) side; " + COUNTS),
    "no ring":   re.compile(r"FAIL guard ring contacts: \S+ has no (closed )?ring to check"),
}


def read_answer(path):
    """The check.txt at PATH as {"closed", "counts", "bare"}."""
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    kinds = []
    for number, line in enumerate(lines, 1):
        kind = next((kind for kind, form in FORMS.items() if form.fullmatch(line)), None)
        if kind is None:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        kinds.append((kind, FORMS[kind].fullmatch(line)))
    order = [kind for kind, _ in kinds]
    if order not in (["closed", "contacted"], ["closed", "bare"], ["open", "no ring"]):
        raise ValueError(f"{path}: lines {order} are not one closure and one contact verdict")

    answer = {"closed": order[0] == "closed", "counts": None, "bare": None}
    kind, match = kinds[1]
    if kind != "no ring":
        numbers = match.groups()[-4:]
        answer["counts"] = dict(zip(SIDES, (int(number) for number in numbers)))
        answer["bare"] = match.group(1).split(", ") if kind == "bare" else []
    return answer


def disagreements(found, answer):
    if found["closed"] != answer["closed"]:
        return [f"closed {found['closed']} here, {answer['closed']} in check.txt"]
    if not found["closed"]:
        return []
    faults = []
    if bare(found) != answer["bare"]:
        faults.append(f"bare sides {bare(found)} here, {answer['bare']} in check.txt")
    for side in SIDES:
        if found["counts"][side] != answer["counts"][side]:
            faults.append(f"{side} {found['counts'][side]} contacts here,"
                          f" {answer['counts'][side]} in check.txt")
    return faults


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def planted(layers, gap):
    """A 4 um square ring around one gate, with one contact on each side."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("planted")
    sides = [db.Box(0, 0, 4000, 500), db.Box(0, 3500, 4000, 4000),
             db.Box(0, 500, 500, 3500), db.Box(3500, 500, 4000, 3500)]
    if gap:
        sides[3:] = [db.Box(3500, 500, 4000, 1800), db.Box(3500, 2200, 4000, 3500)]
    for name in ("Activ", "pSD"):
        for side in sides:
            top.shapes(layout.layer(*layers[name])).insert(side)
    for side in sides[:4]:
        centre = side.center()
        top.shapes(layout.layer(*layers["Cont"])).insert(db.Box(centre, centre).enlarged(80, 80))
    top.shapes(layout.layer(*layers["Activ"])).insert(db.Box(1500, 1800, 2500, 2200))
    top.shapes(layout.layer(*layers["GatPoly"])).insert(db.Box(1935, 1500, 2065, 2500))
    return layout, top


def expect(call, judge):
    """Faults of a case: JUDGE's text on CALL's result, or the error raised."""
    try:
        fault = judge(call())
    except (OSError, ValueError, RuntimeError) as error:
        return [str(error)]
    return [fault] if fault else []


def refused(call):
    try:
        call()
    except (OSError, ValueError):
        return []
    return ["the bad input was accepted"]


def main():
    results = []
    try:
        layers = kit_layers(PROPERTIES)
    except (OSError, ValueError, tree.ParseError) as error:
        results.append(("gds-guard-kit-layers", [str(error)]))
        layers = None

    if layers:
        counts = {side: 1 for side in SIDES}
        results.append(("gds-guard-planted-closed", expect(
            lambda: survey(*planted(layers, False), layers),
            lambda found: None if found["counts"] == counts else f"found {found}")))
        results.append(("gds-guard-planted-gap", expect(
            lambda: survey(*planted(layers, True), layers),
            lambda found: None if not found["closed"] else "the gap was not found")))

        def gds(variant, cell="inv_guarded"):
            return os.path.join(WORK, variant, "gds", cell + ".gds")

        # ring verdicts
        judges = {
            "clean": lambda found: None if found["closed"] and not bare(found) else f"found {found}",
            "cut": lambda found: None if not found["closed"] else f"found closed, {found['counts']}",
            "contacts": lambda found: None if found["closed"] and bare(found) == ["right"]
                        else f"found {found}",
        }
        for variant, judge in judges.items():
            faults = expect(lambda: survey_file(gds(variant), layers), judge)
            results.append((f"gds-guard-{variant}", faults))
        results.append(("gds-guard-no-ring", expect(
            lambda: survey_file(gds("clean", "inv_a1"), layers),
            lambda found: None if not found["closed"] else f"a ring was found, {found['counts']}")))

        # agreement with check.txt
        for variant in judges:
            listing = os.path.join(WORK, variant, "gds", "inv_guarded.check.txt")
            results.append((f"gds-guard-{variant}-agrees", expect(
                lambda: disagreements(survey_file(gds(variant), layers), read_answer(listing)),
                lambda faults: "; ".join(faults))))

        # bad inputs
        garbled = os.path.join("tests", "cases", "garbled.pins")
        results.append(("gds-guard-missing-gds",
                        refused(lambda: survey_file(os.path.join(WORK, "none.gds"), layers))))
        results.append(("gds-guard-garbled-gds", refused(lambda: survey_file(garbled, layers))))
        with tempfile.TemporaryDirectory() as scratch:
            listing = os.path.join(scratch, "check.txt")
            results.append(("gds-guard-missing-check", refused(lambda: read_answer(listing))))
            with open(listing, "w") as handle:
                handle.write("PASS guard ring closed: inv_guarded: p+ ring of 3 x 6 um, gates inside: 2 of 2\n"
                             "PASS guard ring contacts: inv_guarded: contacts by side: bottom 9\n")
            results.append(("gds-guard-garbled-check", refused(lambda: read_answer(listing))))

    for name, faults in results:
        print(f"PASS {name}" if not faults else f"FAIL {name}: {'; '.join(faults)}")
    print(f"cases: {len(results)}")
    return 1 if any(faults for _, faults in results) else 0


if __name__ == "__main__":
    sys.exit(main())
