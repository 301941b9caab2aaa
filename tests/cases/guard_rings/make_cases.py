# Guard-ring test layouts

import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

RING_WIDTH = 500
PITCH = 1500
NAME_PROPERTY = 61


class Case:
    def __init__(self, options):
        self.options = options
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_case")
        self.cells = {}

    def rect(self, cell, layer, left, bottom, right, top):
        index = self.layout.layer(db.LayerInfo(*LAYERS[layer]))
        cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def text(self, layer, string, x, y):
        index = self.layout.layer(db.LayerInfo(*LAYERS[layer]))
        self.top.shapes(index).insert(db.Text(string, db.Trans(x, y)))

    # Build one finger cell, drawn the way the kit generator draws it
    def device_cell(self, kind, thick):
        key = (kind, thick)
        if key in self.cells:
            return self.cells[key]
        cell = self.layout.create_cell(f"{kind}_{'hv' if thick else 'lv'}")
        self.rect(cell, "diff", 0, 0, 1000, 2000)
        self.rect(cell, "poly", 250, -300, 750, 2300)
        self.rect(cell, "nsdm" if kind == "nfet" else "psdm", -130, -130, 1130, 2130)
        if thick:
            self.rect(cell, "hvi", -200, -200, 1200, 2200)
        if kind == "pfet":
            self.rect(cell, "nwell", -180, -180, 1180, 2180)
        self.cells[key] = cell
        return cell

    def place(self, kind, name, x, y, thick=True):
        if name in self.options.get("omit", ()):
            return
        name = self.options.get("rename", {}).get(name, name)
        dx, dy = self.options.get("shift", {}).get(name, (0, 0))
        cell = self.device_cell(kind, thick)
        instance = self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x + dx, y + dy)))
        instance.set_property(NAME_PROPERTY, name)

    # Draw a tap ring with optional bars, a gap in the tap or a gap in its implant
    def ring(self, kind, left, bottom, right, top, bars=(), gap=None, implant_gap=None):
        implant = "psdm" if kind == "p-tap" else "nsdm"
        width = RING_WIDTH
        sides = [
            (left, bottom, right, bottom + width),
            (left, top - width, right, top),
            (left, bottom, left + width, top),
            (right - width, bottom, right, top),
        ]
        sides += [(left, bar, right, bar + width) for bar in bars]

        for x0, y0, x1, y1 in sides:
            self.rect(self.top, "li1", x0 + 40, y0 + 40, x1 - 40, y1 - 40)
            self.rect(self.top, "met1", x0 + 40, y0 + 40, x1 - 40, y1 - 40)
            self.rect(self.top, "hvi", x0 - 100, y0 - 100, x1 + 100, y1 + 100)

        # Cut the tap or the implant on one side
        grown = [(x0 - 125, y0 - 125, x1 + 125, y1 + 125) for x0, y0, x1, y1 in sides]
        for box in cut(sides, gap):
            self.rect(self.top, "tap", *box)
        for box in cut(grown, implant_gap):
            self.rect(self.top, implant, *box)

        # Contact the bottom side
        y = bottom + width // 2
        for x in range(left + 1000, right - 500, 1000):
            self.rect(self.top, "licon", x - 85, y - 85, x + 85, y + 85)
            self.rect(self.top, "mcon", x - 85, y - 85, x + 85, y + 85)


def cut(boxes, gap):
    if gap is None:
        return boxes
    side, start, size = gap
    boxes = list(boxes)
    x0, y0, x1, y1 = boxes.pop(side)
    if side < 2:
        return boxes + [(x0, y0, start, y1), (start + size, y0, x1, y1)]
    return boxes + [(x0, y0, x1, start), (x0, start + size, x1, y1)]


def stack(case, x, y, via2=True):
    case.rect(case.top, "via", x - 130, y - 130, x + 130, y + 130)
    case.rect(case.top, "met2", x - 300, y - 300, x + 300, y + 300)
    if via2:
        case.rect(case.top, "via2", x - 140, y - 140, x + 140, y + 140)
    case.rect(case.top, "met3", x - 300, y - 300, x + 300, y + 300)
    case.rect(case.top, "met3.pin", x - 300, y - 300, x + 300, y + 300)


def build(options):
    case = Case(options)
    bar = options.get("bar", False)
    ptap_top = 9000 if bar else 5000
    base = ptap_top + 2000
    taps = not options.get("no_taps", False)

    # Substrate ring and its NMOS devices
    if taps:
        bars = (4250,) if bar else ()
        case.ring("p-tap", 0, 0, 6000, ptap_top, bars=bars,
                  gap=options.get("ptap_gap"), implant_gap=options.get("ptap_implant_gap"))
        stack(case, 3000, 250, via2=options.get("tie_via2", True))
    case.place("nfet", "M3", 2500, 1500, thick=options.get("thick_m3", True))
    if bar:
        case.place("nfet", "M5", 2500, 5500)
    for name, x, y in options.get("extra_nfets", ()):
        case.place("nfet", name, x, y)

    # N-well group with its ring, M4 and the pair row
    right = 13000
    if options.get("well", "group") == "group":
        case.rect(case.top, "nwell", -500, base - 500, right + 500, base + 5500)
    else:
        region = db.Region(db.Box(-500, base - 500, right + 500, base + 5500))
        region -= db.Region(db.Box(RING_WIDTH, base + RING_WIDTH, right - RING_WIDTH, base + 5000 - RING_WIDTH))
        index = case.layout.layer(db.LayerInfo(*LAYERS["nwell"]))
        case.top.shapes(index).insert(region)
    if taps:
        case.ring("n-tap", 0, base, right, base + 5000, gap=options.get("ntap_gap"))
    case.place("pfet", "M4", 1000, base + 1500)
    row = ["M1_dummyL", "M1_f1", "M2_f1", "M2_f2", "M1_f2", "M1_dummyR"]
    for index, name in enumerate(row):
        case.place("pfet", name, 3000 + index * PITCH, base + 1500)
    for name, x, y in options.get("extra_pfets", ()):
        case.place("pfet", name, x, y)

    # Label the supplies
    ground, power = ("vdd", "vss") if options.get("swap_labels") else ("vss", "vdd")
    case.text("met3.label", ground, 3000, 250)
    case.text("met1.label", power, 6500, base + 250)

    if options.get("extra_top"):
        case.layout.create_cell("spare")
    return case.layout


# Interdigitated stacks of two units as columns, source end at the bottom
def build_matched(options):
    case = Case(options)
    order = options.get("order", ["A", "B", "C", "B", "A"])
    units = 2
    right = 1000 + (len(order) + 2) * PITCH + 1000
    case.ring("p-tap", 0, 0, right, (units + 1) * 3000)
    stack(case, 3000, 250)
    numbers = []
    seen = {}
    for name in order:
        seen[name] = seen.get(name, 0) + 1
        numbers.append(seen[name])
    for row in range(units):
        y = 1500 + row * 3000
        unit = units - row
        case.place("nfet", f"A_dummyL{row + 1}", 1000, y)
        for index, (name, number) in enumerate(zip(order, numbers)):
            case.place("nfet", f"{name}_{unit}_f{number}", 1000 + (index + 1) * PITCH, y)
        case.place("nfet", f"A_dummyR{row + 1}", 1000 + (len(order) + 1) * PITCH, y)
    case.text("met3.label", "vss", 3000, 250)
    return case.layout


# A common-centroid pair folded over rows, one pattern a row from the bottom
def build_folded(options):
    case = Case(options)
    rows = options.get("rows", ["ABBAABBA", "ABBAABBA"])
    width = max(len(pattern) for pattern in rows)
    right = 1000 + (width + 2) * PITCH + 1000
    case.ring("p-tap", 0, 0, right, (len(rows) + 1) * 3000)
    stack(case, 3000, 250)
    names = {"A": "M1", "B": "M2"}
    counts = {"A": 0, "B": 0}
    for row, pattern in enumerate(rows):
        y = 1500 + row * 3000
        case.place("nfet", f"M1_dummyL{row + 1}", 1000, y)
        for index, letter in enumerate(pattern):
            counts[letter] += 1
            case.place("nfet", f"{names[letter]}_f{counts[letter]}", 1000 + (index + 1) * PITCH, y)
        case.place("nfet", f"M1_dummyR{row + 1}", 1000 + (len(pattern) + 1) * PITCH, y)
    case.text("met3.label", "vss", 3000, 250)
    return case.layout


FOLDED = {
    "folded_clean": {},
    "folded_row_6nm": {"shift": {"M1_f1": (24, 0)}},
    "folded_row_4nm": {"shift": {"M1_f1": (16, 0)}},
    "folded_all_6nm": {"shift": {"M1_f1": (48, 0)}},
    "folded_unbalanced": {"rows": ["AABBAABB", "BBAABBAA"]},
    "folded_one_device": {"rows": ["ABBAABBA", "AAAA"]},
    "folded_dummy_missing": {"omit": {"M1_dummyR2"}},
    "folded_dummy_unnumbered": {"rename": {"M1_dummyL1": "M1_dummyL"}},
    "folded_dummy_beyond": {"rename": {"M1_dummyR2": "M1_dummyR3"}},
    "folded_dummy_swapped": {"rename": {"M1_dummyL1": "M1_dummyL2", "M1_dummyL2": "M1_dummyL1"}},
}

MATCHED = {
    "matched_clean": {},
    "matched_a_5p5nm": {"shift": {"A_1_f1": (22, 0), "B_1_f1": (-22, 0)}},
    "matched_a_minus_5p5nm": {"shift": {"A_1_f1": (-22, 0), "B_1_f1": (22, 0)}},
    "matched_a_5nm": {"shift": {"A_1_f1": (20, 0), "B_1_f1": (-20, 0)}},
    "matched_y_5p5nm": {"shift": {"A_1_f1": (0, 22), "B_1_f1": (0, -22)}},
    "matched_c_5p5nm": {"shift": {"C_1_f1": (11, 0), "A_1_f1": (-11, 0)}},
    "matched_c_5nm": {"shift": {"C_1_f1": (10, 0), "A_1_f1": (-10, 0)}},
    "matched_odd_clean": {"order": ["A", "B", "C", "A"]},
    "matched_odd_out": {"order": ["B", "A", "C", "A"]},
    "matched_stack_short": {"omit": {"A_2_f2"}},
    "matched_dummy_missing": {"omit": {"A_dummyR2"}},
}

CASES = {
    "clean": {},
    "gap_ptap_1nm": {"ptap_gap": (3, 2000, 1)},
    "gap_ptap_200nm": {"ptap_gap": (3, 2000, 200)},
    "gap_ntap_1nm": {"ntap_gap": (0, 6500, 1)},
    "implant_gap_ptap": {"ptap_implant_gap": (3, 2000, 200)},
    "bar_clean": {"bar": True},
    "bar_gap": {"bar": True, "ptap_gap": (2, 6000, 200)},
    "untied_ptap": {"tie_via2": False},
    "swapped_labels": {"swap_labels": True},
    "centroid_a_6nm": {"shift": {"M1_f2": (12, 0)}},
    "centroid_b_6nm": {"shift": {"M2_f2": (12, 0)}},
    "centroid_y_6nm": {"shift": {"M1_f2": (0, 12)}},
    "centroid_a_5p5nm": {"shift": {"M1_f2": (11, 0)}},
    "centroid_a_5nm": {"shift": {"M1_f2": (10, 0)}},
    "centroid_a_4nm": {"shift": {"M1_f2": (8, 0)}},
    "dummy_missing_l": {"omit": {"M1_dummyL"}},
    "dummy_missing_r": {"omit": {"M1_dummyR"}},
    "dummy_swapped": {"rename": {"M1_dummyL": "M1_dummyR", "M1_dummyR": "M1_dummyL"}},
    "dummy_twice": {"rename": {"M1_dummyR": "M1_dummyL"}},
    "nmos_outside": {"extra_nfets": [("M5", 7500, 1500)]},
    "pmos_outside": {"extra_pfets": [("M6", 15000, 8500)]},
    "pmos_own_well": {"well": "donut"},
    "straddle": {"extra_nfets": [("M7", 13200, 8000)]},
    "thin_gate": {"thick_m3": False},
    "no_rings": {"no_taps": True},
    "two_tops": {"extra_top": True},
}


def main():
    if len(sys.argv) != 2:
        print("usage: make_cases.py OUTDIR", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    for name, options in CASES.items():
        build(options).write(os.path.join(folder, name + ".gds"))
        print(f"make_cases: wrote {name}.gds", flush=True)
    for name, options in MATCHED.items():
        build_matched(options).write(os.path.join(folder, name + ".gds"))
        print(f"make_cases: wrote {name}.gds", flush=True)
    for name, options in FOLDED.items():
        build_folded(options).write(os.path.join(folder, name + ".gds"))
        print(f"make_cases: wrote {name}.gds", flush=True)

    # Write an empty library, a cut-off GDS and a text file
    db.Layout().write(os.path.join(folder, "empty.gds"))
    with open(os.path.join(folder, "clean.gds"), "rb") as source:
        head = source.read(300)
    with open(os.path.join(folder, "truncated.gds"), "wb") as target:
        target.write(head)
    with open(os.path.join(folder, "garbled.gds"), "w") as target:
        target.write("this is not a layout\n")
    print("make_cases: wrote empty.gds, truncated.gds, garbled.gds", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
