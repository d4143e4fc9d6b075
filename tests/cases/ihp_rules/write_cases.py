"""Writes the cases of layout/checks/lu_b.py and metal_space.py, one GDS each, into a folder.

    $PYTHON_EXE tests/cases/ihp_rules/write_cases.py FOLDER

Each case is also placed as a cell in kit_lu_b.gds or kit_metal.gds, on which the kit's own deck runs
once for all of them.
"""
import json
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "layout", "checks"))
import sg13g2  # noqa: E402

STEP = 0.005

# Space rules: layer, key of the rule values, and the width of the narrow line beside the wide one
# (legal on its layer and under the rule's width)
SPACE_RULES = {
    "m1e": ("Metal1", "M1_e", 0.2),
    "m1f": ("Metal1", "M1_f", 2.0),
    "mne": ("Metal2", "Mn_e", 0.2),
    "mnf": ("Metal2", "Mn_f", 2.0),
    "tm2br": ("TopMetal2", "TM2_bR", 2.0),
}

# Cells of the kit's deck run stand this far apart, beyond the reach of any rule here
CELL_GAP = 100.0


def nm(microns):
    return int(round(microns * 1000))


class Case:
    def __init__(self, name, family):
        self.name = name
        self.family = family
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(nm(left), nm(bottom), nm(right), nm(top))))

    def pair(self, layer, first, second, gap, first_span, second_span, x=0.0):
        """Two lines side by side in x: widths, the gap between them, and their spans in y."""
        self.box(layer, x, first_span[0], x + first, first_span[1])
        self.box(layer, x + first + gap, second_span[0], x + first + gap + second, second_span[1])

    def tie(self, left, bottom, right, top):
        self.box("Activ", left, bottom, right, top)
        self.box("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def anchor(self):
        """A lone Metal1 square, because a layout without Metal1 is refused."""
        box = db.Box()
        for _, shape in self.shapes:
            box += shape
        self.shapes.append(("Metal1", db.Box(box.left - nm(10), box.bottom - nm(10), box.left - nm(9), box.bottom - nm(9))))

    def write(self, layout_folder):
        layout = db.Layout()
        layout.dbu = 0.001
        self.place(layout)
        layout.write(os.path.join(layout_folder, self.name + ".gds"))

    def place(self, layout):
        cell = layout.create_cell(self.name)
        for layer, box in self.shapes:
            cell.shapes(layout.layer(*sg13g2.LAYERS[layer])).insert(box)
        return cell


def metal_cases(values):
    cases = []

    def case(name):
        cases.append(Case(name, "metal"))
        return cases[-1]

    # Per rule: the space, the width and the run, each 5 nm inside and 5 nm past its limit. One line
    # of every pair is wider than twice the rule's width and the other narrow, which is enough for the
    # rule ("at least one line is wider").
    for prefix, (layer, key, narrow) in SPACE_RULES.items():
        space, width, run = values[key], values[key + "_w"], values[key + "_cr"]
        wide = 2 * width
        full = (0.0, 2 * run)
        case(f"{prefix}_space_inside").pair(layer, wide, narrow, space + STEP, full, full)
        case(f"{prefix}_space_past").pair(layer, wide, narrow, space - STEP, full, full)
        case(f"{prefix}_width_under").pair(layer, width - STEP, narrow, space - STEP, full, full)
        case(f"{prefix}_width_over").pair(layer, width + STEP, narrow, space - STEP, full, full)
        for name, overlap in (("run_under", run - STEP), ("run_over", run + STEP)):
            case(f"{prefix}_{name}").pair(layer, wide, narrow, space - STEP, full, (2 * run - overlap, 4 * run - overlap))

        # Both lines wide (for M1.f, the V5 pair below)
        if prefix != "m1f":
            case(f"{prefix}_both_wide").pair(layer, wide, wide, space - STEP, full, full)

    # TM2.bR is not checked inside IND, so the pair of tm2br_space_past passes with its wide line under
    # an inductor marker
    inductor = case("tm2br_under_ind")
    space, width, run = values["TM2_bR"], values["TM2_bR_w"], values["TM2_bR_cr"]
    inductor.pair("TopMetal2", 2 * width, SPACE_RULES["tm2br"][2], space - STEP, (0.0, 2 * run), (0.0, 2 * run))
    inductor.box("IND", -1.0, -1.0, 2 * width + 0.5, 2 * run + 1.0)

    # The fifth review's pairs on Metal1
    case("v5_short_run").pair("Metal1", 0.5, 0.5, 0.21, (0.0, 0.8), (0.0, 0.8))
    case("v5_wide_pair").pair("Metal1", 12.0, 12.0, 0.4, (0.0, 12.0), (0.0, 12.0))

    # Mn.e and Mn.f past on each of Metal2 to Metal5
    each = case("mn_each_layer")
    for level in range(2, 6):
        each.pair(f"Metal{level}", 2 * values["Mn_e_w"], 0.2, values["Mn_e"] - STEP, (0.0, 2.0), (0.0, 2.0))
        each.pair(f"Metal{level}", 2 * values["Mn_f_w"], 2.0, values["Mn_f"] - STEP, (0.0, 20.0), (0.0, 20.0), x=10.0)

    # Two M1.e misses of 0.19 and 0.20 um, the worse one first in the file and leftmost, then last and
    # rightmost
    for name, gaps in (("m1e_worse_first", (0.19, 0.2)), ("m1e_worse_second", (0.2, 0.19))):
        worst = case(name)
        for index, gap in enumerate(gaps):
            worst.pair("Metal1", 0.6, 0.2, gap, (0.0, 2.0), (0.0, 2.0), x=5.0 * index)

    for metal in cases:
        if not any(layer == "Metal1" for layer, _ in metal.shapes):
            metal.anchor()

    # Metal2 only, every space legal
    case("metal_no_metal1").pair("Metal2", 2 * values["Mn_e_w"], 0.2, values["Mn_e"] + STEP, (0.0, 2.0), (0.0, 2.0))
    return cases


def lu_b_cases(values):
    cases = []
    limit = values["LU_b"]
    strip = 0.15

    def case(name, tie=(-1.0, -5.0, 0.0, 5.0)):
        cases.append(Case(name, "lu_b"))
        if tie:
            cases[-1].tie(*tie)
        return cases[-1]

    # An N+ strip beside a tall tie, so every distance is in x. Our script reads the strip's far edge
    # and the kit's deck its near edge.
    case("lu_b_inside").box("Activ", limit - STEP - strip, -1.0, limit - STEP, 1.0)
    case("lu_b_past").box("Activ", limit + STEP, -1.0, limit + STEP + strip, 1.0)
    case("lu_b_far_part").box("Activ", limit + STEP - strip, -1.0, limit + STEP, 1.0)

    # The near corner 21 um from the tie's corner at 22.5 degrees, where the deck's octagon reaches 21.65 um
    angle = math.radians(22.5)
    x, y = round(21.0 * math.cos(angle), 3), round(21.0 * math.sin(angle), 3)
    case("lu_b_diagonal", tie=(-1.0, -1.0, 0.0, 0.0)).box("Activ", x, y, x + strip, y + strip)

    # N+ from 18 to 40 um with an NWell over it from 19.9 um on
    nwell = case("lu_b_nwell")
    nwell.box("Activ", 18.0, -1.0, 40.0, 1.0)
    nwell.box("NWell", 19.9, -3.0, 45.0, 3.0)

    # Two strips past the limit with far edges at 22.15 and 25.15 um. The worse one comes second in the
    # file and right of the tie, then first and left of it.
    second = case("lu_b_worse_second")
    second.box("Activ", 22.0, -1.0, 22.0 + strip, 1.0)
    second.box("Activ", 25.0, -1.0, 25.0 + strip, 1.0)
    first = case("lu_b_worse_first", tie=(0.0, -5.0, 1.0, 5.0))
    first.box("Activ", -25.0 - strip, -1.0, -25.0, 1.0)
    first.box("Activ", -22.0 - strip, -1.0, -22.0, 1.0)

    # N+ and no pSD anywhere
    case("lu_b_no_tie", tie=None).box("Activ", 5.0, -1.0, 5.0 + strip, 1.0)

    # A tie and N+ only inside an NWell
    inside = case("lu_b_no_nplus")
    inside.box("Activ", 10.0, -1.0, 12.0, 1.0)
    inside.box("NWell", 9.0, -2.0, 13.0, 2.0)
    return cases


def rules_without(values_file, key, path):
    with open(values_file, encoding="utf-8") as channel:
        table = json.load(channel)
    del table["drc_rules"][key]
    with open(path, "w", encoding="utf-8") as channel:
        json.dump(table, channel, indent=1)


def kit_layout(cases, path):
    """Every case as a cell of one layout, placed in a row."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cases")
    x = 0
    for case in cases:
        cell = case.place(layout)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, 0)))
        x += box.width() + nm(CELL_GAP)
    layout.write(path)


def main(arguments):
    if len(arguments) != 1:
        sys.exit(__doc__.strip())
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)
    values_file = sg13g2.default_rules()
    keys = ["LU_b"] + [key + suffix for _, key, _ in SPACE_RULES.values() for suffix in ("", "_w", "_cr")]
    values = sg13g2.rule_values(values_file, keys)

    cases = metal_cases(values) + lu_b_cases(values)
    for case in cases:
        case.write(folder)
    for family in ("metal", "lu_b"):
        kit_layout([case for case in cases if case.family == family], os.path.join(folder, f"kit_{family}.gds"))

    # Inputs that are not a layout, and rule values without a key
    with open(os.path.join(folder, "not_a_layout.gds"), "w", encoding="utf-8") as channel:
        channel.write("miller_opamp: not a layout\n")
    with open(os.path.join(folder, "lu_b_inside.gds"), "rb") as channel:
        head = channel.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as channel:
        channel.write(head[:len(head) // 2])
    rules_without(values_file, "LU_b", os.path.join(folder, "rules_without_lu_b.json"))
    rules_without(values_file, "TM2_bR_cr", os.path.join(folder, "rules_without_tm2_br_cr.json"))

    for case in cases:
        print(case.family, case.name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
