# ---------------------------------------------------------------------------
# caparray.py  GDS cross-check of the capacitor arrays and their dummies
# ---------------------------------------------------------------------------

import itertools
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as tree

import klayout.db as db
import numpy as np

from gdsfile import PROPERTIES, named_cell

WORK       = os.environ.get("CAPARRAY_WORK", os.path.join("build", "test", "dummies"))
METALS     = ("Metal5", "TopMetal1", "TopMetal2")
PLATES     = ("MIM",) + METALS
CUTS       = {"TopVia1": ("Metal5", "TopMetal1"), "TopVia2": ("TopMetal1", "TopMetal2"),
              "Vmim": ("MIM", "TopMetal1")}
PURPOSES   = ("text", "label", "pin")
DIRECTIONS = [(dx, dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1) if (dx, dy) != (0, 0)]

# limits in nm, reach in pitches
TOLERANCE  = 1.0
APART      = 1000.0
REACH      = 1.5

ARRAYS = {
    "caparray_ca30cb20": {"groups": {"CA": 30, "CB": 20}, "dummies": 34, "centroids": "centre",
                          "complete": True, "short": 0},
    "caparray_a1b4c4":   {"groups": {"A": 1, "B": 4, "C": 4}, "dummies": 16, "centroids": "centre",
                          "complete": True, "short": 0},
    "caparray_block":    {"groups": {"A": 4, "B": 4}, "dummies": 16, "centroids": "apart",
                          "complete": True, "short": 0},
    "caparray_noring":   {"groups": {"A": 6, "B": 4}, "dummies": 0, "centroids": "centre",
                          "complete": False, "short": 10},
}


# ---------------------------------------------------------------------------
# Kit layers
# ---------------------------------------------------------------------------

def kit_layers(path):
    """(layer, datatype) of each plate and cut, and of the text purposes of each metal."""
    wanted = [name + ".drawing" for name in PLATES + tuple(CUTS)]
    wanted += [f"{metal}.{purpose}" for metal in METALS for purpose in PURPOSES]
    found = {}
    for entry in tree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"(\d+)/(\d+)", (entry.findtext("source") or "").strip())
        if name in wanted and source:
            found[name.removesuffix(".drawing")] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in wanted if name.removesuffix(".drawing") not in found]
    if missing:
        raise ValueError(f"{path} has no layer {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------
# Units and their nets
# ---------------------------------------------------------------------------

def box_key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top)


def overlaps(cuts, polygons):
    """{box of each polygon of CUTS: indices of the POLYGONS that it overlaps}"""
    found = {}
    for index, polygon in enumerate(polygons):
        for cut in cuts.overlapping(db.Region(polygon)).each():
            found.setdefault(box_key(cut), []).append(index)
    return found


def survey(layout, cell, layers):
    """MIM units of CELL: boxes in nm, kind, group, top and bottom net of each."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layers[name]))).merged()

    # plates and metals as nodes of one union-find
    polygons = {name: list(region(name).each()) for name in PLATES}
    if not polygons["MIM"]:
        raise ValueError(f"{cell.name} holds no MIM unit")
    first = dict(zip(PLATES, np.cumsum([0] + [len(polygons[name]) for name in PLATES[:-1]])))
    parent = list(range(sum(len(found) for found in polygons.values())))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # cuts join what lies on both sides of them
    for name, (lower, upper) in CUTS.items():
        cuts = region(name)
        below = overlaps(cuts, polygons[lower])
        above = overlaps(cuts, polygons[upper])
        for key in below.keys() & above.keys():
            nodes = [first[lower] + index for index in below[key]]
            nodes += [first[upper] + index for index in above[key]]
            for node in nodes[1:]:
                parent[root(node)] = root(nodes[0])

    # labels onto the nets of their metal
    labels = {}
    for metal, purpose in itertools.product(METALS, PURPOSES):
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(*layers[f"{metal}.{purpose}"])))
        for text in texts.each():
            point = db.Point(text.x, text.y)
            under = [index for index, polygon in enumerate(polygons[metal]) if polygon.inside(point)]
            if not under:
                raise ValueError(f"label {text.string} of {cell.name} lies on no {metal}")
            labels.setdefault(root(first[metal] + under[0]), set()).add(text.string)

    # each unit's top and bottom plate
    scale = layout.dbu * 1000.0
    beneath = overlaps(region("MIM"), polygons["Metal5"])
    boxes, kinds, groups, tops, bottoms = [], [], [], [], []
    for index, polygon in enumerate(polygons["MIM"]):
        box = np.array(box_key(polygon), dtype=float) * scale
        plates = {root(first["Metal5"] + below) for below in beneath.get(box_key(polygon), [])}
        if len(plates) != 1:
            place = ", ".join(f"{value / 1000:.3f}" for value in (box[:2] + box[2:]) / 2)
            raise ValueError(f"the unit at ({place}) um of {cell.name} lies on {len(plates)}"
                             f" Metal5 nets")
        bottom = plates.pop()
        top = root(first["MIM"] + index)
        names = labels.get(top, set())

        # A top net with two labels is a short between groups. Its units
        # count under the joined name, so they join none of the groups.
        if top == bottom:
            kinds.append("dummy")
            groups.append(None)
        elif names:
            kinds.append("active")
            groups.append("+".join(sorted(names)))
        else:
            kinds.append("loose")
            groups.append(None)
        boxes.append(box)
        tops.append(top)
        bottoms.append(bottom)
    return {"boxes": np.array(boxes), "kinds": np.array(kinds), "groups": np.array(groups, dtype=object),
            "tops": np.array(tops), "bottoms": np.array(bottoms)}


def survey_file(path, layers):
    """survey() of the cell named after the GDS file at PATH."""
    return survey(*named_cell(path), layers)


def centres(found):
    return (found["boxes"][:, :2] + found["boxes"][:, 2:]) / 2


def group_counts(found):
    groups = found["groups"][found["kinds"] == "active"]
    return {group: int((groups == group).sum()) for group in sorted(set(groups))}


# ---------------------------------------------------------------------------
# Centroids
# ---------------------------------------------------------------------------

def centroids(found):
    """Centre of the active units' extent and the centroid of each group, in nm."""
    active = found["kinds"] == "active"
    if not active.any():
        raise ValueError("no active unit")
    boxes = found["boxes"][active]
    centre = (boxes[:, :2].min(axis=0) + boxes[:, 2:].max(axis=0)) / 2
    places = centres(found)[active]
    groups = found["groups"][active]
    return centre, {group: places[groups == group].mean(axis=0) for group in sorted(set(groups))}


def offsets_note(centre, places):
    listed = ", ".join(f"{group} ({place[0] - centre[0]:.1f}, {place[1] - centre[1]:.1f})"
                       for group, place in places.items())
    return f"offsets from the centre ({centre[0] / 1000:.3f}, {centre[1] / 1000:.3f}) um in nm: {listed}"


def on_centre(found):
    centre, places = centroids(found)
    faults = [f"{group} lies {np.hypot(*(place - centre)):.1f} nm from the centre"
              for group, place in places.items() if np.hypot(*(place - centre)) > TOLERANCE]
    return faults, [offsets_note(centre, places)]


def apart(found):
    centre, places = centroids(found)
    faults, distances = [], []
    for (one, first), (other, second) in itertools.combinations(places.items(), 2):
        distance = np.hypot(*(first - second))
        distances.append(f"{one} to {other} {distance / 1000:.3f} um")
        if distance <= APART:
            faults.append(f"{one} and {other} lie {distance:.1f} nm apart")
    if len(places) < 2:
        faults.append(f"{len(places)} group found")
    return faults, [offsets_note(centre, places), "centroid distances: " + ", ".join(distances)]


# ---------------------------------------------------------------------------
# Dummy ring by unit pitch
# ---------------------------------------------------------------------------

def axis_pitch(values, side):
    """Least step between the rows (or columns) at VALUES, None for one row."""
    steps = np.diff(np.unique(values))
    steps = steps[steps > side / 2]
    return steps.min() if steps.size else None


def ring(found):
    """Active units short of a neighbour on one of their eight sides, and the ring around them."""
    places = centres(found)
    active = found["kinds"] == "active"
    if not active.any():
        raise ValueError("no active unit")
    side = np.median(found["boxes"][:, 2:] - found["boxes"][:, :2])
    pitch = [axis_pitch(places[active, axis], side) for axis in (0, 1)]

    # one row or one column borrows the other pitch
    pitch = [value if value is not None else other for value, other in zip(pitch, pitch[::-1])]
    if None in pitch:
        raise ValueError("one active unit has no pitch")

    # every unit's sector seen from every active unit
    steps = (places[None, :, :] - places[active][:, None, :]) / np.array(pitch)
    sectors = np.where(np.abs(steps) < 0.5, 0, np.where(np.abs(steps) <= REACH, np.sign(steps), np.nan))
    seen = np.stack([(sectors == direction).all(axis=2) for direction in DIRECTIONS], axis=1)
    short = ~seen.any(axis=2)
    around = seen.any(axis=(0, 1)) & ~active

    dummies = around & (found["kinds"] == "dummy")
    nets = len(set(found["tops"][dummies]))
    return {"short": places[active][short.any(axis=1)], "around": int(around.sum()),
            "dummies": int(dummies.sum()), "loose": int((found["kinds"][around] == "loose").sum()),
            "nets": nets, "complete": not short.any(),
            "tied": bool(around.any()) and dummies.sum() == around.sum() and nets == 1}


def ring_note(found):
    nets = f"{found['nets']} net" + ("" if found["nets"] == 1 else "s")
    return (f"{len(found['short'])} active units short, {found['around']} units around,"
            f" {found['dummies']} of them dummies on {nets}")


def places_text(places):
    if len(places) == 0:
        return "none"
    return ", ".join(f"({x / 1000:.3f}, {y / 1000:.3f})" for x, y in sorted(map(tuple, places)))


# ---------------------------------------------------------------------------
# The place of the missing dummy
# ---------------------------------------------------------------------------

def ranks(values, tolerance):
    """Row (or column) number of each of VALUES, values within TOLERANCE sharing one."""
    order = np.unique(values)
    levels = order[np.concatenate([[True], np.diff(order) > tolerance])]
    return np.searchsorted(levels, values + tolerance, side="right") - 1


def left_out(clean, copy):
    """Active units of CLEAN beside the one unit that COPY lacks, by row and column number."""
    whole, kept = centres(clean), centres(copy)
    near = np.abs(whole[:, None, :] - kept[None, :, :]).max(axis=2) <= TOLERANCE
    if not near.any(axis=0).all():
        raise ValueError("the copy holds units that the clean array does not")
    removed = np.flatnonzero(~near.any(axis=1))
    if removed.size != 1:
        raise ValueError(f"the copy lacks {removed.size} units of the clean array, not one")
    side = np.median(clean["boxes"][:, 2:] - clean["boxes"][:, :2])
    grid = np.column_stack([ranks(whole[:, axis], side / 2) for axis in (0, 1)])
    distance = np.abs(grid - grid[removed[0]]).max(axis=1)
    return whole[removed[0]], whole[(distance == 1) & (clean["kinds"] == "active")]


# ---------------------------------------------------------------------------
# The Magic check's answer
# ---------------------------------------------------------------------------

PLACE = r"\(-?[\d.]+, -?[\d.]+\) um"
HEAD = r"(\S+) array 1 of 1: "
AROUND = r"(\d+) active units, (?:(\d+) dummies around them|(\d+) units around them, (\d+) of them dummies)"
FORMS = {
    "complete":   re.compile(r"PASS dummy ring complete: " + HEAD + AROUND
                             + r", every active unit has a unit on all eight sides"),
    "incomplete": re.compile(r"FAIL dummy ring complete: " + HEAD + AROUND
                             + r", (\d+) of \2 active units lack a neighbour, the first at " + PLACE
                             + r" on its .+"),
    "tied":       re.compile(r"PASS dummy ring tied: " + HEAD
                             + r"(\d+) dummies, each shorted, all on one net"),
    "untied":     re.compile(r"FAIL dummy ring tied: " + HEAD + r"(.+)"),
    "via4":       re.compile(r"(?:PASS|FAIL) mim via4: (\S+): .+"),
}
UNTIED = {
    "none":  re.compile(r"no unit around its (\d+) active units"),
    "kind":  re.compile(r"(\d+) of (\d+) units around it (untied|unplated|split), the first at " + PLACE),
    "nets":  re.compile(r"its (\d+) dummies lie on (\d+) nets, the first of the second net at " + PLACE),
}


def read_answer(path, cell):
    """The check.txt at PATH as the ring verdicts and counts of CELL."""
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    found = {}
    for number, line in enumerate(lines, 1):
        kind = next((kind for kind, form in FORMS.items() if form.fullmatch(line)), None)
        if kind is None:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        if kind in found:
            raise ValueError(f"{path}:{number}: a second {kind} line")
        match = FORMS[kind].fullmatch(line)
        if match.group(1) != cell:
            raise ValueError(f"{path}:{number}: cell {match.group(1)}, not {cell}")
        found[kind] = match
    if not (("complete" in found) != ("incomplete" in found) and ("tied" in found) != ("untied" in found)
            and "via4" in found):
        raise ValueError(f"{path}: lines {sorted(found)} are not one verdict each of completeness, ties"
                         f" and via4")

    answer = {"complete": "complete" in found, "tied": "tied" in found}
    ring_line = found["complete"] if answer["complete"] else found["incomplete"]
    actives, plain, around, dummies = ring_line.group(2, 3, 4, 5)
    answer["active"] = int(actives)
    answer["around"] = int(plain if plain is not None else around)
    answer["dummies"] = int(plain if plain is not None else dummies)
    answer["short"] = 0 if answer["complete"] else int(ring_line.group(6))
    answer["loose"] = 0
    answer["nets"] = 1 if answer["dummies"] else 0
    if answer["tied"]:
        answer["tied dummies"] = int(found["tied"].group(2))
    else:
        for fault in found["untied"].group(2).split(", and "):
            kind = next((kind for kind, form in UNTIED.items() if form.fullmatch(fault)), None)
            if kind is None:
                raise ValueError(f"{path}: unparsed fault {fault!r} of the ties")
            match = UNTIED[kind].fullmatch(fault)
            if kind == "kind" and match.group(3) == "untied":
                answer["loose"] = int(match.group(1))
            elif kind == "nets":
                answer["nets"] = int(match.group(2))
    return answer


def disagreements(survey_found, answer):
    found = ring(survey_found)
    mine = {"complete": found["complete"], "tied": found["tied"],
            "active": int((survey_found["kinds"] == "active").sum()), "around": found["around"],
            "dummies": found["dummies"], "short": len(found["short"]), "loose": found["loose"],
            "nets": found["nets"]}
    if found["tied"]:
        mine["tied dummies"] = found["dummies"]
    faults = [f"{key} {mine.get(key)} here, {value} in check.txt"
              for key, value in answer.items() if mine.get(key) != value]
    return faults, [ring_note(found)]


# ---------------------------------------------------------------------------
# Planted arrays
# ---------------------------------------------------------------------------

def planted(layers, units, side=2000, sheets=None):
    """An array drawn by hand of SIDE nm units at {(x, y): group, "dummy" or "loose"}."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("planted")

    def draw(name, shape):
        top.shapes(layout.layer(*layers[name])).insert(shape)

    # units with their top plates
    margin = side // 10
    for (x, y), kind in units.items():
        plate = db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)
        draw("MIM", plate)
        draw("Vmim", plate.enlarged(-side // 4, -side // 4))
        draw("TopMetal1", plate.enlarged(-margin, -margin))
        if kind == "dummy":
            corner = db.Point(x + side // 4, y + side // 4)
            draw("TopVia1", db.Box(corner, corner + db.Vector(margin, margin)))
        elif kind != "loose":
            draw("TopMetal1.text", db.Text(kind, x, y))

    # the active sheet, or the boxes SHEETS in its place, and the ring's Metal5
    active = db.Region([db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)
                        for (x, y), kind in units.items() if kind not in ("dummy", "loose")])
    sheet = active.bbox().enlarged(margin, margin)
    sheets = [sheet] if sheets is None else sheets
    for box in sheets:
        draw("Metal5", box)
    draw("Metal5.text", db.Text("bottom", sheets[0].center().x, sheets[0].center().y))
    outer = [(x, y) for (x, y), kind in units.items() if kind in ("dummy", "loose")]
    if outer:
        extent = db.Region([db.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)
                            for x, y in outer]).bbox().enlarged(margin, margin)
        frame = db.Region(extent) - db.Region(sheet.enlarged(2 * margin, 2 * margin))
        for polygon in frame.each():
            draw("Metal5", polygon)
        draw("Metal5.text", db.Text("dummy", *outer[0]))
    return layout, top


def grid(groups, xs=(0, 3000), ys=(0, 3000)):
    """{place: group} of the rows of GROUPS at XS and YS, the bottom row first."""
    return {(xs[column], ys[row]): group
            for row, line in enumerate(groups) for column, group in enumerate(line)}


def with_ring(units, reach_x, reach_y, left=(), loose=None):
    """UNITS with a ring of dummies REACH_X and REACH_Y nm beyond them, less the places LEFT."""
    xs = sorted({x for x, _ in units})
    ys = sorted({y for _, y in units})
    xs = [xs[0] - reach_x] + xs + [xs[-1] + reach_x]
    ys = [ys[0] - reach_y] + ys + [ys[-1] + reach_y]
    ringed = dict(units)
    for place in itertools.product(xs, ys):
        if place not in units and place not in left:
            ringed[place] = "loose" if place == loose else "dummy"
    return ringed


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def expect(call, judge):
    """(faults, notes) of a case: JUDGE's verdict on CALL's result, or the error raised."""
    try:
        return judge(call())
    except (OSError, ValueError, RuntimeError) as error:
        return [str(error)], []


def refused(call):
    try:
        call()
    except (OSError, ValueError, tree.ParseError):
        return [], []
    return ["the bad input was accepted"], []


def judge_ring(complete, tied, short=0, loose=0):
    """Judge of a ring, SHORT being the count of the short units or their places."""
    def judge(survey_found):
        found = ring(survey_found)
        faults = []
        if found["complete"] != complete:
            faults.append(f"complete {found['complete']}, short at {places_text(found['short'])} um")
        if found["tied"] != tied:
            faults.append(f"tied {found['tied']}")
        if isinstance(short, int):
            if len(found["short"]) != short:
                faults.append(f"{len(found['short'])} units short, not {short}")
        elif sorted(map(tuple, found["short"])) != sorted(map(tuple, short)):
            faults.append(f"short at {places_text(found['short'])} um, not at {places_text(short)} um")
        if found["loose"] != loose:
            faults.append(f"{found['loose']} units around neither active nor dummy, not {loose}")
        return faults, [ring_note(found)]
    return judge


def judge_counts(groups, dummies):
    def judge(found):
        counts = group_counts(found)
        found_dummies = int((found["kinds"] == "dummy").sum())
        loose = int((found["kinds"] == "loose").sum())
        faults = []
        if counts != groups:
            faults.append(f"groups {counts}, not {groups}")
        if found_dummies != dummies:
            faults.append(f"{found_dummies} dummies, not {dummies}")
        if loose:
            faults.append(f"{loose} units neither active nor dummy")
        sheets = set(found["bottoms"][found["kinds"] == "active"])
        if len(sheets) != 1:
            faults.append(f"the active units' bottom plates lie on {len(sheets)} nets")
        if sheets & set(found["tops"][found["kinds"] == "dummy"]):
            faults.append("the dummies lie on the net of the active units' bottom plates")
        listed = ", ".join(f"{group} {count}" for group, count in counts.items())
        return faults, [f"units by group: {listed}, dummies {found_dummies}"]
    return judge


def judge_missing(clean):
    def judge(copy):
        removed, beside = left_out(clean, copy)
        faults, notes = judge_ring(False, True, beside)(copy)
        return faults, [f"the unit at ({removed[0] / 1000:.3f}, {removed[1] / 1000:.3f}) um is missing,"
                        f" {len(beside)} active units beside it"] + notes
    return judge


def planted_cases(layers):
    mirrored = grid([["A", "B"], ["B", "A"]])
    results = []

    def case(name, units, judge, side=2000, sheets=None):
        results.append((f"gds-caparray-planted-{name}",
                        expect(lambda: survey(*planted(layers, units, side, sheets), layers), judge)))

    def wanted(test, verdict, text):
        def judge(found):
            faults, notes = test(found)
            return ([] if (not faults) == verdict else [f"{text} {not verdict}"]), notes
        return judge

    # centroids
    case("mirrored", mirrored, on_centre)
    case("stacked", grid([["A", "A"], ["B", "B"]]), apart)
    for shift, name, verdict in ((1, "within", True), (3, "past", False)):
        shifted = {place: group for place, group in mirrored.items() if place != (0, 0)}
        shifted[(0, shift)] = "A"
        case(f"offset-{name}", shifted, wanted(on_centre, verdict, "on the centre"))
    for height, name, verdict in ((2200, "over", True), (1800, "under", False)):
        units = {(0, 0): "A", (6000, 0): "A", (3000, 0): "B", (3000, height): "B"}
        case(f"distance-{name}", units, wanted(apart, verdict, "apart"), 1000)

    # bottom plates split, or bridged to the ring
    def only(fault, dummies):
        def judge(found):
            faults, notes = judge_counts({"A": 2, "B": 2}, dummies)(found)
            return ([] if faults == [fault] else [f"found {faults}"]), notes
        return judge

    case("split-sheet", mirrored, only("the active units' bottom plates lie on 2 nets", 0),
         sheets=[db.Box(-1200, -1200, 1700, 4200), db.Box(1800, -1200, 4200, 4200)])
    case("bridged-sheet", with_ring(mirrored, 3600, 3600),
         only("the dummies lie on the net of the active units' bottom plates", 12),
         sheets=[db.Box(-1200, -1200, 4200, 4200), db.Box(-2000, 1400, -1100, 1600)])

    # rings
    case("ring", with_ring(mirrored, 3600, 3600), judge_ring(True, True))
    case("ring-gap", with_ring(mirrored, 3600, 3600, left=[(0, -3600)]),
         judge_ring(False, True, [(0, 0), (3000, 0)]))
    case("ring-loose", with_ring(mirrored, 3600, 3600, loose=(-3600, 0)), judge_ring(True, False, 0, 1))
    case("ring-near", with_ring(mirrored, 4350, 4350), judge_ring(True, True))
    case("ring-far", with_ring(mirrored, 4650, 4650), judge_ring(False, False, list(mirrored)))

    # The pitch is the least step between columns, whichever comes first. A
    # ring 5 um out lies within reach of a 3.6 um pitch but not of 3 um.
    for steps, name in (((0, 3000, 6600), "narrow-first"), ((0, 3600, 6600), "wide-first")):
        units = grid([["A", "B", "A"], ["B", "A", "B"]], xs=steps)
        sides = [place for place in units if place[0] in (0, 6600)]
        case(f"pitch-{name}", with_ring(units, 5000, 3600), judge_ring(False, True, sides))
    return results


def main():
    results = []
    try:
        layers = kit_layers(PROPERTIES)
    except (OSError, ValueError, tree.ParseError) as error:
        results.append(("gds-caparray-kit-layers", ([str(error)], [])))
        layers = None

    if layers:
        results.extend(planted_cases(layers))

        def gds(variant, cell="caparray_ca30cb20"):
            return os.path.join(WORK, variant, "gds", cell + ".gds")

        # showcase and block arrays
        for cell, wanted in ARRAYS.items():
            name = cell.removeprefix("caparray_")
            results.append((f"gds-caparray-{name}-counts", expect(
                lambda: survey_file(gds("clean", cell), layers),
                judge_counts(wanted["groups"], wanted["dummies"]))))
            results.append((f"gds-caparray-{name}-centroids", expect(
                lambda: survey_file(gds("clean", cell), layers),
                on_centre if wanted["centroids"] == "centre" else apart)))
            results.append((f"gds-caparray-{name}-ring", expect(
                lambda: survey_file(gds("clean", cell), layers),
                judge_ring(wanted["complete"], wanted["complete"], wanted["short"]))))

        # planted copies
        try:
            clean = survey_file(gds("clean"), layers)
        except (OSError, ValueError, RuntimeError) as error:
            results.append(("gds-caparray-missing-ring", ([f"clean array: {error}"], [])))
        else:
            results.append(("gds-caparray-missing-ring", expect(
                lambda: survey_file(gds("missing"), layers), judge_missing(clean))))
        results.append(("gds-caparray-untied-ring", expect(
            lambda: survey_file(gds("untied"), layers), judge_ring(True, False, 0, 1))))

        # agreement with check.txt
        copies = [("clean", cell) for cell in ARRAYS] + [("missing", "caparray_ca30cb20"),
                                                         ("untied", "caparray_ca30cb20")]
        for variant, cell in copies:
            listing = os.path.join(WORK, variant, "gds", cell + ".check.txt")
            results.append((f"gds-caparray-{variant}-{cell.removeprefix('caparray_')}-agrees", expect(
                lambda: (survey_file(gds(variant, cell), layers), read_answer(listing, cell)),
                lambda pair: disagreements(*pair))))

        # bad inputs
        garbled = os.path.join("tests", "cases", "garbled.pins")
        results.append(("gds-caparray-missing-gds",
                        refused(lambda: survey_file(os.path.join(WORK, "none.gds"), layers))))
        results.append(("gds-caparray-garbled-gds", refused(lambda: survey_file(garbled, layers))))
        results.append(("gds-caparray-no-units", refused(
            lambda: survey(*planted(layers, {}), layers))))
        with tempfile.TemporaryDirectory() as scratch:
            layout = db.Layout()
            layout.create_cell("caparray_other")
            stranger = os.path.join(scratch, "caparray_ca30cb20.gds")
            layout.write(stranger)
            results.append(("gds-caparray-missing-cell", refused(lambda: survey_file(stranger, layers))))

            shortened = os.path.join(scratch, "sg13g2.lyp")
            document = tree.parse(PROPERTIES)
            for parent in list(document.getroot().iter()):
                for entry in list(parent.findall("properties")):
                    if (entry.findtext("name") or "").startswith("TopVia2."):
                        parent.remove(entry)
            document.write(shortened)
            results.append(("gds-caparray-missing-layer", refused(lambda: kit_layers(shortened))))

            listing = os.path.join(scratch, "caparray_ca30cb20.check.txt")
            results.append(("gds-caparray-missing-check",
                            refused(lambda: read_answer(listing, "caparray_ca30cb20"))))
            with open(listing, "w") as handle:
                handle.write("PASS dummy ring complete: caparray_ca30cb20 array 1 of 1: 50 active units,"
                             " 34 dummies around them, every active unit has a unit on all eight sides\n"
                             "PASS dummy ring tied: caparray_ca30cb20 array 1 of 1: 34 dummies\n"
                             "PASS mim via4: caparray_ca30cb20: no via4 within 0.810 um of a MIM,"
                             " of 0 via4 in the cell\n")
            results.append(("gds-caparray-garbled-check",
                            refused(lambda: read_answer(listing, "caparray_ca30cb20"))))

    for name, (faults, notes) in results:
        print(f"PASS {name}" if not faults else f"FAIL {name}: {'; '.join(faults)}")
        for note in notes:
            print(f"    {note}")
    print(f"cases: {len(results)}")
    return 1 if any(faults for _, (faults, _) in results) else 0


if __name__ == "__main__":
    sys.exit(main())
