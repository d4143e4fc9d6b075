"""Wide-metal spacing of IHP SG13G2 on a GDS (M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5, TM2.bR).

    $PYTHON_EXE layout/checks/metal_space.py LAYOUT.gds [--rules RULES.json]
"""
import sys

import klayout.db as db

import sg13g2
from sg13g2 import Miss

# Rule, layer and the key of its space in the rule values. KEY_w is the width a line must pass and
# KEY_cr the parallel run.
RULES = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
RULES += [(f"M{level}.{kind}", f"Metal{level}", f"Mn_{kind}") for level in range(2, 6) for kind in "ef"]
RULES += [("TM2.bR", "TopMetal2", "TM2_bR")]

# A layout without Metal1 was written on the wrong layer numbers or holds nothing to judge. The upper
# metals may be left out.
REQUIRED = "Metal1"

# Spaces are searched up to this many times the rule's space, so a layout that passes still reports
# its closest space
WINDOW = 4


def rule_keys():
    return [key + suffix for _, _, key in RULES for suffix in ("", "_w", "_cr")]


class Check:
    def __init__(self, path, rules):
        self.path = path
        self.rules = rules
        self.values = sg13g2.rule_values(rules, rule_keys())
        self.misses = 0

    def closest(self, layout, metal, wide, key):
        """The closest space between any line and a part wider than KEY_w over a run above KEY_cr."""
        window = sg13g2.dbu(layout, WINDOW * self.values[key])
        run = sg13g2.dbu(layout, self.values[key + "_cr"])

        # The deck checks the metal against its wide parts, where the edges that a wide line shares with
        # the metal shield it from another wide line. So the wide parts are also checked among themselves.
        options = {"metrics": db.Region.Euclidian, "min_projection": run + 1}
        pairs = metal.separation_check(wide, window, **options) + wide.space_check(window, **options)
        if pairs.is_empty():
            return None
        return min(pairs.each(), key=lambda pair: (pair.distance(), pair.bbox().center().y, pair.bbox().center().x))

    def judge(self, layout, rule, layer, key, metal):
        space, width, run = (self.values[key + suffix] for suffix in ("", "_w", "_cr"))
        condition = f"beside a line wider than {width:g} um over a run above {run:g} um"
        if metal.is_empty():
            print(f"{rule} {layer}: not drawn")
            return

        # Parts wider than the width, as the deck finds them: the metal shrunk and grown by half the width
        source = metal - self.ind if rule == "TM2.bR" else metal
        half = sg13g2.dbu(layout, width / 2)
        wide = source.sized(-half).sized(half)

        pair = self.closest(layout, metal, wide, key)
        if pair is None:
            print(f"{rule} {layer}: no space under {WINDOW * space:g} um {condition}")
            return
        distance = sg13g2.um(layout, pair.distance())
        center = pair.bbox().center()
        where = f"({sg13g2.um(layout, center.x):.3f}, {sg13g2.um(layout, center.y):.3f}) um"
        if pair.distance() < sg13g2.dbu(layout, space):
            print(f"MISS {rule} {layer}: closest space {distance:.3f} um at {where} {condition}, under {space:g} um")
            self.misses += 1
        else:
            print(f"{rule} {layer}: closest space {distance:.3f} um at {where} {condition}, limit {space:g} um")

    def run(self):
        print(f"rule values from {self.rules}")
        layout, top = sg13g2.read(self.path)
        self.ind = sg13g2.region(layout, top, "IND")
        metals = {layer: sg13g2.region(layout, top, layer) for _, layer, _ in RULES}
        if metals[REQUIRED].is_empty():
            print(f"MISS no {REQUIRED} ({sg13g2.layer_name(REQUIRED)}) in the layout")
            self.misses += 1
        for rule, layer, key in RULES:
            self.judge(layout, rule, layer, key, metals[layer])
        return self.misses == 0


def main(arguments):
    rules = None
    if len(arguments) == 3 and arguments[1] == "--rules":
        rules = arguments[2]
    elif len(arguments) != 1:
        sys.exit(__doc__.strip())
    path = arguments[0]
    misses = 1
    try:
        check = Check(path, rules or sg13g2.default_rules())
        check.run()
        misses = check.misses
    except Miss as error:
        print(f"MISS {error}")
    if not misses:
        print(f"metal_space {path}: pass")
        return 0
    print(f"metal_space {path}: {misses} miss{'es' if misses > 1 else ''}")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
