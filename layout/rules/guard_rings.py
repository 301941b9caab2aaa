# Guard-ring and matched-pair check

import argparse
import os
import re
import sys
from fractions import Fraction

import klayout.db as db

DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "hvi": (75, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "cap2m": (97, 44),
}

# Magic writes port text on the label datatype (5) and the port box on the
# pin datatype (16), so text on either is read as a label on its metal.
LABELS = {
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
    "met2": [(69, 5), (69, 16)],
    "met3": [(70, 5), (70, 16)],
    "met4": [(71, 5), (71, 16)],
    "met5": [(72, 5), (72, 16)],
}

NAME_PROPERTY = 61
GDS_HEADER = b"\x00\x06\x00\x02"
CENTROID_LIMIT_UM = Fraction(5, 1000)
SUPPLY = {"p-tap": "vss", "n-tap": "vdd"}
TAP_OF = {"nmos": "p-tap", "pmos": "n-tap"}


class Report:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failed = 0

    def passed(self, text):
        self.checks += 1
        print("pass  " + text, flush=True)

    def fail(self, text):
        self.checks += 1
        self.failed += 1
        print("FAIL  " + text, flush=True)

    def note(self, text):
        print("note  " + text, flush=True)

    def finish(self):
        print(f"guard_rings: {self.name}: {self.checks} checks, {self.failed} failed", flush=True)
        return 1 if self.failed else 0


class Device:
    def __init__(self, name, gates):
        self.name = name
        self.gates = gates
        self.kind = None

    def box(self):
        return self.gates.bbox()


class Ring:
    def __init__(self, kind, polygon):
        self.kind = kind
        self.polygon = polygon
        self.region = db.Region(polygon)
        hull = db.Polygon(list(polygon.each_point_hull()))
        self.holes = db.Region(hull) - self.region
        self.well = db.Region()
        self.number = 0

    def closed(self):
        return self.polygon.holes() > 0


class Usage(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Usage(message)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


def load(path, cell_name, report):
    if not os.path.isfile(path):
        report.fail(f"file {path} does not exist")
        return None, None

    # Refuse anything but GDS before KLayout guesses another format
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        report.fail(f"{path} is not a GDS file (no GDS header record)")
        return None, None

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        first = str(error).splitlines()[0] if str(error) else type(error).__name__
        report.fail(f"{path} cannot be read as GDS: {first}")
        return None, None

    # Pick the cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            report.fail(f"{path} has no cell {cell_name}")
            return None, None
    else:
        tops = layout.top_cells()
        if len(tops) == 0:
            report.fail(f"{path} has no top cell")
            return None, None
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            report.fail(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
            return None, None
        cell = tops[0]
    report.passed(f"{path} read, cell {cell.name}")
    return layout, cell


def flat(layout, cell, name):
    index = layout.layer(db.LayerInfo(*DRAWN[name]))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def find_devices(layout, cell, hvi):
    poly = layout.layer(db.LayerInfo(*DRAWN["poly"]))
    diff = layout.layer(db.LayerInfo(*DRAWN["diff"]))
    own = {}
    devices = []

    def own_gates(child):
        index = child.cell_index()
        if index not in own:
            own[index] = db.Region(child.shapes(poly)) & db.Region(child.shapes(diff))
        return own[index]

    def walk(parent, trans, prefix):
        for instance in parent.each_inst():
            name = instance.property(NAME_PROPERTY)
            path = prefix + (str(name) if name is not None else instance.cell.name)
            for member in instance.cell_inst.each_cplx_trans():
                total = trans * member
                gates = own_gates(instance.cell)
                if not gates.is_empty():
                    thick = gates.transformed(total) & hvi
                    if not thick.is_empty():
                        devices.append(Device(path, thick.merged()))
                walk(instance.cell, total, path + "/")

    walk(cell, db.ICplxTrans(), "")
    return devices


def classify(devices, nwell, report, dbu):
    kept = []
    for device in devices:
        outside = device.gates - nwell
        if outside.is_empty():
            device.kind = "pmos"
        elif (device.gates & nwell).is_empty():
            device.kind = "nmos"
        else:
            report.fail(f"device {device.name} straddles the n-well edge at {box_text(device.box(), dbu)}")
            continue
        kept.append(device)
    return kept


def find_rings(layers):
    rings = []
    candidates = []
    for kind in ("p-tap", "n-tap"):
        for polygon in layers[kind].each():
            ring = Ring(kind, polygon)
            if kind == "n-tap":
                ring.well = layers["nwell"].interacting(ring.region)
            candidates.append(ring)
    candidates.sort(key=lambda ring: (ring.kind != "p-tap", ring.polygon.bbox().bottom, ring.polygon.bbox().left))
    for ring in candidates:
        if ring.closed():
            rings.append(ring)
            ring.number = sum(1 for other in rings if other.kind == ring.kind)
    return rings, candidates


def check_closure(candidates, devices, report, dbu):
    for ring in candidates:
        bounds = db.Region(ring.polygon.bbox())
        stray = []
        for device in devices:
            if TAP_OF[device.kind] != ring.kind:
                continue
            if (device.gates & bounds).is_empty():
                continue
            if not (device.gates - ring.holes).is_empty():
                stray.append(device.name)
        where = box_text(ring.polygon.bbox(), dbu)
        if not ring.closed() and not stray:
            continue
        if stray:
            shape = f"{ring.kind} ring {ring.number}" if ring.closed() else f"{ring.kind} at {where}"
            report.fail(f"{shape} is open: its loop does not enclose {', '.join(stray)}")
        else:
            report.passed(f"{ring.kind} ring {ring.number} at {where} is closed")


def check_membership(devices, rings, report):
    for device in devices:
        kind = TAP_OF[device.kind]
        enclosing = [ring for ring in rings if ring.kind == kind and (device.gates - ring.holes).is_empty()]
        if not enclosing:
            report.fail(f"device {device.name} ({device.kind}) lies outside every {kind} ring")
            continue
        if device.kind == "pmos":
            tied = [ring for ring in enclosing if (device.gates - ring.well).is_empty()]
            if not tied:
                numbers = ", ".join(str(ring.number) for ring in enclosing)
                report.fail(f"device {device.name} (pmos) is inside n-tap ring {numbers} but not in its n-well")
                continue
            enclosing = tied
        report.passed(f"device {device.name} ({device.kind}) inside {kind} ring {enclosing[0].number}")


def read_labels(layout, cell):
    labels = []
    for metal, pairs in LABELS.items():
        for pair in pairs:
            index = layout.find_layer(*pair)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                labels.append((metal, shape.text.string, point))
    return labels


def build_nets(layout, cell, layers):
    conductors = {name: layers[name] for name in ("p-tap", "n-tap", "capm", "cap2m")}
    for name in ("li1", "met1", "met2", "met3", "met4", "met5"):
        conductors[name] = flat(layout, cell, name)

    # Split vias landing on MIM top plates from those landing on metal
    licon = flat(layout, cell, "licon")
    via3 = flat(layout, cell, "via3")
    via4 = flat(layout, cell, "via4")
    links = [
        (licon, "p-tap", "li1"),
        (licon, "n-tap", "li1"),
        (flat(layout, cell, "mcon"), "li1", "met1"),
        (flat(layout, cell, "via"), "met1", "met2"),
        (flat(layout, cell, "via2"), "met2", "met3"),
        (via3 - layers["capm"], "met3", "met4"),
        (via3 & layers["capm"], "capm", "met4"),
        (via4 - layers["cap2m"], "met4", "met5"),
        (via4 & layers["cap2m"], "cap2m", "met5"),
    ]
    return conductors, links


def reach(ring, conductors, links):
    reached = {name: db.Region() for name in conductors}
    reached[ring.kind] = ring.region.dup()
    changed = True
    while changed:
        changed = False
        for via, lower, upper in links:
            for source, target in ((lower, upper), (upper, lower)):
                if reached[source].is_empty():
                    continue
                hits = via.overlapping(reached[source])
                if hits.is_empty():
                    continue
                grown = conductors[target].overlapping(hits + reached[target])
                if grown.count() > reached[target].count():
                    reached[target] = grown
                    changed = True
    return reached


def check_ties(rings, conductors, links, labels, report):
    for ring in rings:
        supply = SUPPLY[ring.kind]
        reached = reach(ring, conductors, links)
        names = set()
        for metal, string, point in labels:
            if any(polygon.inside(point) for polygon in reached[metal].each()):
                names.add(string)
        if supply in names:
            report.passed(f"{ring.kind} ring {ring.number} tied to {supply}")
        elif names:
            report.fail(f"{ring.kind} ring {ring.number} reaches {', '.join(sorted(names))} but not {supply}")
        else:
            report.fail(f"{ring.kind} ring {ring.number} is tied to no label, {supply} expected")


def moments(region):
    twice_area = 0
    sum_x = 0
    sum_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            area = 0
            moment_x = 0
            moment_y = 0
            for here, after in zip(points, points[1:] + points[:1]):
                cross = here.x * after.y - after.x * here.y
                area += cross
                moment_x += (here.x + after.x) * cross
                moment_y += (here.y + after.y) * cross
            sign = 1 if area >= 0 else -1
            if number > 0:
                sign = -sign
            twice_area += sign * area
            sum_x += sign * moment_x
            sum_y += sign * moment_y
    return twice_area, sum_x, sum_y


def rows_of(fingers):
    rows = []
    for name, device in sorted(fingers, key=lambda finger: finger[1].box().bottom):
        box = device.box()
        if rows and box.bottom < rows[-1]["box"].top:
            rows[-1]["box"] += box
        else:
            rows.append({"box": box, "fingers": {}})
        rows[-1]["fingers"].setdefault(name, []).append(device)
    return rows


def separation(first_devices, second_devices, dbu):
    scale = Fraction(str(dbu))
    centroids = []
    for group in (first_devices, second_devices):
        region = db.Region()
        for device in group:
            region += device.gates
        centroids.append(centroid(moments(region)))
    delta_x = (centroids[0][0] - centroids[1][0]) * scale
    delta_y = (centroids[0][1] - centroids[1][1]) * scale
    return delta_x * delta_x + delta_y * delta_y


def judge_centroids(title, first_devices, second_devices, report, dbu):
    squared = separation(first_devices, second_devices, dbu)
    distance = float(squared) ** 0.5 * 1000
    counts = f"{len(first_devices)} and {len(second_devices)} fingers"
    text = f"{title} ({counts}): gate centroids {distance:.2f} nm apart, limit {float(CENTROID_LIMIT_UM) * 1000:g} nm"
    if squared <= CENTROID_LIMIT_UM * CENTROID_LIMIT_UM:
        report.passed(text)
    else:
        report.fail(text)


def check_pair(devices, first, second, report, dbu):
    groups = {}
    for name in (first, second):
        pattern = re.compile(re.escape(name) + r"_f[0-9]+")
        groups[name] = [device for device in devices if pattern.fullmatch(device.name)]
    missing = [name for name in (first, second) if not groups[name]]
    if missing:
        for name in missing:
            report.fail(f"pair {first} {second}: no fingers named {name}_f1, {name}_f2, ...")
        return

    # Compare gate-area centroids
    judge_centroids(f"pair {first} {second}", groups[first], groups[second], report, dbu)

    # Compare them again in every row of a folded pair
    rows = rows_of([(name, device) for name in (first, second) for device in groups[name]])
    if len(rows) > 1:
        for number, row in enumerate(rows, 1):
            title = f"pair {first} {second} row {number}"
            first_row = row["fingers"].get(first, [])
            second_row = row["fingers"].get(second, [])
            absent = [name for name in (first, second) if name not in row["fingers"]]
            if absent:
                counts = f"{len(first_row)} and {len(second_row)} fingers"
                report.fail(f"{title} ({counts}): no fingers of {absent[0]} in the row")
                continue
            judge_centroids(title, first_row, second_row, report, dbu)
        check_folded_dummies(devices, first, second, rows, report, dbu)
        return

    # Find the dummies at both row ends
    row = rows[0]["box"]
    for side in ("L", "R"):
        dummy_name = f"{first}_dummy{side}"
        found = [device for device in devices if device.name == dummy_name]
        if not found:
            report.fail(f"pair {first} {second}: dummy {dummy_name} is missing")
            continue
        box = found[0].box()
        in_row = box.bottom < row.top and box.top > row.bottom
        at_end = box.right <= row.left if side == "L" else box.left >= row.right
        end = "left" if side == "L" else "right"
        if len(found) == 1 and in_row and at_end:
            report.passed(f"pair {first} {second}: dummy {dummy_name} at the {end} end of the row")
        elif len(found) > 1:
            report.fail(f"pair {first} {second}: dummy {dummy_name} is drawn {len(found)} times")
        else:
            report.fail(f"pair {first} {second}: dummy {dummy_name} at {box_text(box, dbu)} is not at the {end} end of the row {box_text(row, dbu)}")


def check_folded_dummies(devices, first, second, rows, report, dbu):
    title = f"pair {first} {second}"

    # Find the numbered dummies at both ends of every row
    for number, row in enumerate(rows, 1):
        row = row["box"]
        for side, end in (("L", "left"), ("R", "right")):
            dummy_name = f"{first}_dummy{side}{number}"
            found = [device for device in devices if device.name == dummy_name]
            if not found:
                report.fail(f"{title}: dummy {dummy_name} is missing")
                continue
            box = found[0].box()
            in_row = box.bottom < row.top and box.top > row.bottom
            at_end = box.right <= row.left if side == "L" else box.left >= row.right
            if len(found) > 1:
                report.fail(f"{title}: dummy {dummy_name} is drawn {len(found)} times")
            elif in_row and at_end:
                report.passed(f"{title}: dummy {dummy_name} at the {end} end of row {number}")
            else:
                report.fail(f"{title}: dummy {dummy_name} at {box_text(box, dbu)} is not at the {end} end of row {number} {box_text(row, dbu)}")

    # Flag dummies that belong to no row
    pattern = re.compile(re.escape(first) + r"_dummy[LR]([0-9]*)")
    expected = {f"{first}_dummy{side}{number}" for number in range(1, len(rows) + 1) for side in "LR"}
    strays = sorted({device.name for device in devices if pattern.fullmatch(device.name)} - expected)
    for name in strays:
        if pattern.fullmatch(name).group(1):
            report.fail(f"{title}: dummy {name} is numbered outside rows 1 to {len(rows)} of the folded pair")
        else:
            report.fail(f"{title}: dummy {name} is unnumbered in a pair folded over {len(rows)} rows")


def stacks_of(devices, name):
    pattern = re.compile(re.escape(name) + r"(?:_[0-9]+)?_f([0-9]+)")
    stacks = {}
    for device in devices:
        found = pattern.fullmatch(device.name)
        if found:
            stacks.setdefault(int(found.group(1)), []).append(device)
    return [stacks[number] for number in sorted(stacks)]


def centroid(moment):
    twice_area, sum_x, sum_y = moment
    return Fraction(sum_x, 3 * twice_area), Fraction(sum_y, 3 * twice_area)


def check_matched(devices, names, report, dbu):
    title = "interdigitated " + " ".join(names)
    found = {name: stacks_of(devices, name) for name in names}
    missing = [name for name in names if not found[name]]
    for name in missing:
        report.fail(f"{title}: no stacks named {name}_f1 or {name}_1_f1, ...")
    if missing:
        return

    # Gate moments of every stack, which must all be equal in area
    scale = Fraction(str(dbu))
    moments_of = {}
    areas = set()
    for name in names:
        moments_of[name] = []
        for stack in found[name]:
            region = db.Region()
            for device in stack:
                region += device.gates
            moment = moments(region)
            moments_of[name].append(moment)
            areas.add(moment[0])
    if len(areas) > 1:
        sizes = ", ".join(f"{float(Fraction(area, 2) * scale * scale):.3f}" for area in sorted(areas))
        report.fail(f"{title}: stacks have unequal gate areas ({sizes} um2)")
        return
    report.passed(f"{title}: {sum(len(found[name]) for name in names)} stacks of equal gate area")

    # Measure every device from the group's centre
    total = [sum(moment[index] for name in names for moment in moments_of[name]) for index in range(3)]
    centre_x, centre_y = centroid(total)
    offsets = {}
    for name in names:
        x, y = centroid([sum(moment[index] for moment in moments_of[name]) for index in range(3)])
        offsets[name] = float(((x - centre_x) ** 2 + (y - centre_y) ** 2) * scale * scale) ** 0.5

    # Find the columns and bands of stacks, and the distances of their
    # places from the middle of that grid at its mean pitches
    places = []
    for name in names:
        for stack, moment in zip(found[name], moments_of[name]):
            box = db.Box()
            for device in stack:
                box += device.box()
            places.append((centroid(moment), box))
    spans = []
    for axis in (0, 1):
        values = sorted(place[0][axis] for place in places)
        tolerance = min(place[1].width() if axis == 0 else place[1].height() for place in places) / 2
        groups = [[values[0]]]
        for value in values[1:]:
            if value - groups[-1][-1] > tolerance:
                groups.append([])
            groups[-1].append(value)
        means = [sum(group) / len(group) for group in groups]
        pitch = (means[-1] - means[0]) / (len(means) - 1) if len(means) > 1 else 0
        spans.append([float((number - (len(means) - 1) / 2) * pitch * scale) for number in range(len(means))])
    distances = sorted((x * x + y * y) ** 0.5 for x in spans[0] for y in spans[1])

    # An odd count keeps one stack unpaired, and those of the fewest stacks
    # may take the innermost places in turn
    bounds = {name: 0.0 for name in names}
    odd = sorted((name for name in names if len(found[name]) % 2), key=lambda name: (len(found[name]), offsets[name]))
    for place, name in enumerate(odd):
        bounds[name] = distances[place] / len(found[name])
    for name in names:
        count = len(found[name])
        distance = offsets[name]
        limit = bounds[name] + float(CENTROID_LIMIT_UM)
        stacks = "stack" if count == 1 else "stacks"
        text = f"{title}: {name} ({count} {stacks}) centroid {distance * 1000:.2f} nm from the group centre, limit {limit * 1000:.2f} nm"
        if distance <= limit + 1e-9:
            report.passed(text)
        else:
            report.fail(text)

    # Find a dummy at both ends of every row of units
    rows = []
    for name in names:
        for stack in found[name]:
            for device in stack:
                box = device.box()
                for number, row in enumerate(rows):
                    if box.bottom < row.top and box.top > row.bottom:
                        rows[number] = row + box
                        break
                else:
                    rows.append(box)
    rows.sort(key=lambda box: box.bottom)
    pattern = re.compile(re.escape(names[0]) + r"_dummy([LR])[0-9]+")
    dummies = [(pattern.fullmatch(device.name).group(1), device) for device in devices if pattern.fullmatch(device.name)]
    for number, row in enumerate(rows, 1):
        for side, end in (("L", "left"), ("R", "right")):
            at_end = [device for kind, device in dummies if kind == side
                      and device.box().bottom < row.top and device.box().top > row.bottom
                      and (device.box().right <= row.left if side == "L" else device.box().left >= row.right)]
            if at_end:
                report.passed(f"{title}: row {number} has dummy {at_end[0].name} at its {end} end")
            else:
                report.fail(f"{title}: row {number} {box_text(row, dbu)} has no {names[0]}_dummy{side} at its {end} end")


def run(arguments):
    report = Report(arguments.gds)
    layout, cell = load(arguments.gds, arguments.cell, report)
    if layout is None:
        return report.finish()
    dbu = layout.dbu

    # Derive tap kinds and gates
    layers = {name: flat(layout, cell, name) for name in ("nwell", "tap", "hvi", "nsdm", "psdm", "capm", "cap2m")}
    layers["p-tap"] = ((layers["tap"] & layers["psdm"]) - layers["nwell"]).merged()
    layers["n-tap"] = (layers["tap"] & layers["nsdm"] & layers["nwell"]).merged()
    gates = flat(layout, cell, "poly") & flat(layout, cell, "diff")

    # Flag gates without the thick-oxide marker
    for polygon in (gates - layers["hvi"]).merged().each():
        report.fail(f"gate at {box_text(polygon.bbox(), dbu)} has no thick-oxide marker (hvi)")

    # Collect devices, named or not
    devices = find_devices(layout, cell, layers["hvi"])
    covered = db.Region()
    for device in devices:
        covered += device.gates
    for polygon in ((gates & layers["hvi"]) - covered).merged().each():
        centre = polygon.bbox().center()
        devices.append(Device(f"gate@({um(centre.x, dbu)},{um(centre.y, dbu)})", db.Region(polygon)))
    devices = classify(devices, layers["nwell"], report, dbu)

    rings, candidates = find_rings(layers)
    if not rings:
        report.fail(f"cell {cell.name} has no closed guard ring of p-tap or n-tap")
    else:
        kinds = [ring.kind for ring in rings]
        report.passed(f"cell {cell.name} has {kinds.count('p-tap')} p-tap and {kinds.count('n-tap')} n-tap rings")

    check_closure(candidates, devices, report, dbu)
    check_membership(devices, rings, report)

    conductors, links = build_nets(layout, cell, layers)
    check_ties(rings, conductors, links, read_labels(layout, cell), report)

    if not arguments.pair and not arguments.interdigitated:
        report.note("no --pair given, so the centroid and dummy checks were not run")
    for first, second in arguments.pair or []:
        check_pair(devices, first, second, report, dbu)
    for names in arguments.interdigitated or []:
        check_matched(devices, names, report, dbu)
    return report.finish()


def main():
    parser = Parser(description="Check guard rings, their supply ties and common-centroid pairs in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--pair", nargs=2, metavar=("A", "B"), action="append")
    parser.add_argument("--interdigitated", nargs="+", metavar="DEVICE", action="append")
    try:
        arguments = parser.parse_args()
    except Usage as error:
        parser.print_usage(sys.stderr)
        print(f"guard_rings: {error}", file=sys.stderr)
        return 1
    for first, second in arguments.pair or []:
        if first == second:
            print("guard_rings: --pair needs two different device names", file=sys.stderr)
            return 1
    for names in arguments.interdigitated or []:
        if len(names) < 2 or len(set(names)) != len(names):
            print("guard_rings: --interdigitated needs two or more different device names", file=sys.stderr)
            return 1
    return run(arguments)


if __name__ == "__main__":
    sys.exit(main())
