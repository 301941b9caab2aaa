# Layout report test layouts

import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "hvi": (75, 20),
}


class Case:
    def __init__(self, name="report_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(db.LayerInfo(*LAYERS[layer]))
        box = db.DBox(left, bottom, right, top).to_itype(self.layout.dbu)
        (cell or self.top).shapes(index).insert(box)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


# Draw a 4 x 10 um cell with one 2 x 1 um thick-oxide gate
def tall():
    case = Case()
    case.rect("hvi", 0, 0, 4, 10)
    case.rect("diff", 1, 2, 3, 8)
    case.rect("poly", 0.5, 4, 3.5, 5)
    return case


def wide():
    case = Case()
    case.rect("hvi", 0, 0, 10, 4)
    case.rect("diff", 2, 1, 8, 3)
    case.rect("poly", 4, 0.5, 5, 3.5)
    return case


# Draw a 0.5 x 2 um gate in a cell of its own
def finger(case):
    cell = case.layout.create_cell("finger")
    case.rect("diff", 0, 0, 1, 2, cell)
    case.rect("poly", 0.25, -0.5, 0.75, 2.5, cell)
    return cell


def two_gates():
    case = Case()
    cell = finger(case)
    case.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    case.rect("hvi", -1, -1, 9, 4)
    case.rect("diff", 4, 0, 8, 3)
    case.rect("poly", 5, -0.5, 6, 3.5)
    return case


def array():
    case = Case()
    cell = finger(case)
    case.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), db.Vector(2000, 0), db.Vector(0, 0), 3, 1))
    case.rect("hvi", -1, -1, 6, 3)
    return case


def overlap():
    case = tall()
    case.rect("diff", 1, 2, 3, 8)
    case.rect("poly", 0.5, 4.5, 3.5, 5)
    return case


# Cover a tap on diff with poly, as a butted tap would be
def tap():
    case = tall()
    case.rect("diff", 1, 8.5, 3, 9.5)
    case.rect("tap", 1, 8.5, 3, 9.5)
    case.rect("poly", 0.5, 8.5, 3.5, 9.5)
    case.rect("tap", 1, 0.5, 3, 1.5)
    case.rect("poly", 0.5, 0.5, 3.5, 1.5)
    return case


def thin():
    case = tall()
    case.rect("diff", 6, 2, 8, 8)
    case.rect("poly", 5.5, 4, 8.5, 5)
    return case


def no_gate():
    case = Case()
    case.rect("diff", 1, 2, 3, 8)
    case.rect("poly", 0.5, 4, 3.5, 5)
    return case


def empty():
    return Case()


def two_tops():
    case = tall()
    other = case.layout.create_cell("other")
    case.rect("hvi", 0, 0, 1, 1, other)
    return case


def main():
    if len(sys.argv) != 2:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 1
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    builders = {
        "tall": tall,
        "wide": wide,
        "two_gates": two_gates,
        "array": array,
        "overlap": overlap,
        "tap": tap,
        "thin": thin,
        "no_gate": no_gate,
        "empty": empty,
        "two_tops": two_tops,
    }
    for name, builder in builders.items():
        builder().write(folder, name)
        print(f"make_cases: wrote {name}.gds", flush=True)

    # Write a file that is not GDS and a GDS cut short
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is not a GDS stream\n")
    with open(os.path.join(folder, "tall.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    print("make_cases: wrote garbled.gds and truncated.gds", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
