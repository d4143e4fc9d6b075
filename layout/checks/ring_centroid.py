"""Guard ring, common centroids and end dummies of the Miller amplifier, checked on its GDS.

    $PYTHON_EXE layout/checks/ring_centroid.py [--kit sky130|ihp-sg13g2] LAYOUT.gds

Without --kit, the kit is the one whose diffusion layer the GDS holds.
"""
import sys

import klayout.db as db

from gds import Miss, read

# GDS layers of each kit (sky130A.lyp, sg13g2.lyp): the drawn layers by role, the poly resistor's body,
# the label layers of each conductor, and the conductors from the contacts' top upwards. IHP has no tap
# layer of its own (its taps are Activ), and its stack leaves out the MIM and its via (Vmim), which
# would join Cc's plates.
KITS = {
    "sky130": {
        "drawn": {
            "nwell": (64, 20),
            "diff": (65, 20),
            "tap": (65, 44),
            "poly": (66, 20),
            "licon": (66, 44),
            "li": (67, 20),
            "mcon": (67, 44),
            "met1": (68, 20),
            "via": (68, 44),
            "met2": (69, 20),
            "via2": (69, 44),
            "met3": (70, 20),
            "via3": (70, 44),
            "met4": (71, 20),
            "psdm": (94, 20),
        },
        "roles": {"nwell": "nwell", "diff": "diff", "tap": "tap", "poly": "poly", "contact": "licon",
                  "implant": "psdm"},
        "poly_res": (66, 13),
        "labelled": {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)},
        "stack": ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"],
    },
    "ihp-sg13g2": {
        "drawn": {
            "NWell": (31, 0),
            "Activ": (1, 0),
            "GatPoly": (5, 0),
            "Cont": (6, 0),
            "Metal1": (8, 0),
            "Via1": (19, 0),
            "Metal2": (10, 0),
            "Via2": (29, 0),
            "Metal3": (30, 0),
            "Via3": (49, 0),
            "Metal4": (50, 0),
            "Via4": (66, 0),
            "Metal5": (67, 0),
            "TopVia1": (125, 0),
            "TopMetal1": (126, 0),
            "pSD": (14, 0),
        },
        "roles": {"nwell": "NWell", "diff": "Activ", "tap": None, "poly": "GatPoly", "contact": "Cont",
                  "implant": "pSD"},
        "poly_res": (128, 0),
        "labelled": {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
                     "Metal5": (67, 25), "TopMetal1": (126, 25)},
        "stack": ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                  "TopVia1", "TopMetal1"],
    },
}

PORTS = ("vdd", "vss", "inp", "inn")
SUPPLIES = ("vdd", "vss")
# Limits in nm: the centroid offset, and how far beyond a row's last gate its end dummy's gate may
# stand (the generator draws it 1180 nm out)
GRID = 5
DUMMY_REACH = 3000


def um(value):
    return value / 1000.0


def kit_of(layout, wanted):
    """The kit named, or else the one whose diffusion layer the GDS holds."""
    if wanted is not None:
        if wanted not in KITS:
            raise Miss(f"no kit '{wanted}': the check knows {', '.join(KITS)}")
        return wanted
    found = [name for name, kit in KITS.items()
             if layout.find_layer(*kit["drawn"][kit["roles"]["diff"]]) is not None]
    if len(found) != 1:
        raise Miss(f"the GDS holds the diffusion layer of {' and '.join(found) if found else 'no known kit'}, "
                   "so its kit can't be told (give --kit)")
    return found[0]


class Connectivity:
    """Nets of diffusion, poly, contacts and the metal stack, named by the labels on the conductors."""

    def __init__(self, layout, top, kit):
        spec = KITS[kit]
        drawn, role = spec["drawn"], spec["roles"]
        missing = [f"{name} ({number}/{purpose})" for name, (number, purpose) in drawn.items()
                   if layout.find_layer(number, purpose) is None]
        if missing:
            raise Miss("layers missing from the GDS: " + ", ".join(missing))

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        layers = {name: self.l2n.make_polygon_layer(layout.find_layer(*number), name)
                  for name, number in drawn.items()}
        # The body of the poly resistor is poly as well, so it is cut out to keep n1 and nz apart
        poly = layers[role["poly"]]
        res = layout.find_layer(*spec["poly_res"])
        if res is not None:
            poly = poly - self.l2n.make_polygon_layer(res, "poly_res")
            self.l2n.register(poly, "poly_wire")

        # Gates and their source and drain areas; on IHP the taps are part of the diffusion
        diff, nwell, contact = layers[role["diff"]], layers[role["nwell"]], layers[role["contact"]]
        self.gate = diff & poly
        self.sd = diff - poly
        self.tap = layers[role["tap"]] if role["tap"] else self.sd
        self.ptap = (self.tap & layers[role["implant"]]) - nwell
        for name, region in (("gate", self.gate), ("sd", self.sd), ("ptap", self.ptap)):
            self.l2n.register(region, name)

        # Connections
        stack = spec["stack"]
        for region in (poly, self.gate, self.sd, self.tap, self.ptap, contact, *(layers[name] for name in stack)):
            self.l2n.connect(region)
        self.l2n.connect(self.gate, poly)
        self.l2n.connect(self.ptap, self.tap)
        for region in (poly, self.sd, self.tap):
            self.l2n.connect(region, contact)
        self.l2n.connect(contact, layers[stack[0]])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(layers[lower], layers[upper])

        # Labels
        self.labels = set()
        for name, (number, purpose) in spec["labelled"].items():
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            texts = self.l2n.make_text_layer(index, name + "_label")
            self.labels.update(text.string for text in texts.each())
            self.l2n.connect(layers[name], texts)

        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.nets = list(circuit.each_net())

    def shapes(self, net, region):
        return self.l2n.shapes_of_net(net, region, True)

    def named(self, label):
        found = [net for net in self.nets if label in net.name.split(",")]
        if label not in self.labels:
            raise Miss(f"no label {label} in the GDS")
        if not found:
            raise Miss(f"label {label} lies on no net of the connectivity")
        return found


def boxes(region):
    return [polygon.bbox() for polygon in region.each_merged()]


def centroid(gates):
    area = sum(box.area() for box in gates)
    x = sum(box.area() * (box.left + box.right) / 2.0 for box in gates) / area
    y = sum(box.area() * (box.bottom + box.top) / 2.0 for box in gates) / area
    return x, y


def rows(gates):
    bands = []
    for box in sorted(gates, key=lambda box: box.bottom):
        if bands and box.bottom < bands[-1]["top"]:
            bands[-1]["gates"].append(box)
            bands[-1]["top"] = max(bands[-1]["top"], box.top)
        else:
            bands.append({"bottom": box.bottom, "top": box.top, "gates": [box]})
    return bands


class Check:
    def __init__(self, path, kit=None):
        self.misses = []
        self.path = path
        layout, top = read(path)
        self.kit = kit_of(layout, kit)
        print(f"kit: {self.kit}")
        self.net = Connectivity(layout, top, self.kit)

        # Every gate with its poly net and the nets of the diffusion beside it
        self.port = {label: self.net.named(label) for label in PORTS}
        joined = [label for label in PORTS if len(self.port[label]) == 1 and "," in self.port[label][0].name]
        if joined:
            raise Miss("labels on one net: " + ", ".join(sorted({self.port[label][0].name for label in joined})))
        self.gates = []
        for net in self.net.nets:
            for box in boxes(self.net.shapes(net, self.net.gate)):
                self.gates.append({"box": box, "net": net, "beside": set()})
        if not self.gates:
            raise Miss("no gates in the GDS")
        for net in self.net.nets:
            diffusion = self.net.shapes(net, self.net.sd)
            if diffusion.is_empty():
                continue
            for gate in self.gates:
                if not diffusion.interacting(db.Region(gate["box"].enlarged(1, 1))).is_empty():
                    gate["beside"].add(net)

    def on(self, gate, label):
        return gate["net"] in self.port[label]

    def miss(self, message):
        self.misses.append(message)
        print("MISS " + message)

    # Input pair and mirror gates, nmir and n1 found from the pair's drains
    def devices(self):
        inn = [gate for gate in self.gates if self.on(gate, "inn")]
        inp = [gate for gate in self.gates if self.on(gate, "inp")]
        if not inn or not inp:
            raise Miss(f"no gates on {'inn' if not inn else 'inp'}")
        tails = set.intersection(*(gate["beside"] for gate in inn + inp))
        if len(tails) != 1:
            raise Miss("the gates on inp and inn share no single source net (tail)")
        tail = tails.pop()
        drains = {}
        for name, gates in (("nmir", inn), ("n1", inp)):
            nets = set.union(*(gate["beside"] for gate in gates)) - {tail}
            if len(nets) != 1:
                raise Miss(f"no single drain net ({name}) beside the gates on {'inn' if name == 'nmir' else 'inp'}")
            drains[name] = nets.pop()
        if drains["nmir"] is drains["n1"]:
            raise Miss("nmir and n1 are one net")
        mirror = [gate for gate in self.gates if gate["net"] is drains["nmir"]]
        m3 = [gate for gate in mirror if drains["nmir"] in gate["beside"] and drains["n1"] not in gate["beside"]]
        m4 = [gate for gate in mirror if drains["n1"] in gate["beside"] and drains["nmir"] not in gate["beside"]]
        if not m3 or not m4 or len(m3) + len(m4) != len(mirror):
            raise Miss(f"the {len(mirror)} gates on nmir don't split into M3 (drain nmir) and M4 (drain n1)")
        return {"M1": inn, "M2": inp, "M3": m3, "M4": m4}

    # Substrate ring around the pair
    def ring(self, pair):
        inside = db.Region([gate["box"] for gate in pair])
        around = None
        for polygon in self.net.ptap.merged().each():
            for hole in range(polygon.holes()):
                opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (inside - opening).is_empty():
                    around = polygon
        if around is None:
            self.miss(f"no closed p+ tap ring encloses the {len(pair)} gates of M1 and M2")
            return
        ring = db.Region(around)
        vss = db.Region()
        for net in self.port["vss"]:
            vss += self.net.shapes(net, self.net.ptap)
        box = around.bbox()
        print(f"ring: closed p+ tap ring of {um(box.width()):.3f} x {um(box.height()):.3f} um "
              f"around the {len(pair)} gates of M1 and M2")
        if (ring - vss).is_empty():
            print("ring: on vss")
        else:
            owners = sorted({net.name or "unnamed" for net in self.net.nets
                             if not (self.net.shapes(net, self.net.ptap) & ring).is_empty()})
            self.miss(f"the p+ tap ring around M1 and M2 is on {', '.join(owners)}, not vss")

    def matched(self, name, first, second, devices):
        (ax, ay), (bx, by) = (centroid([gate["box"] for gate in devices[side]]) for side in (first, second))
        dx, dy = ax - bx, ay - by
        offset = (dx * dx + dy * dy) ** 0.5
        print(f"{name}: centroid offset {offset:.1f} nm ({first} to {second}: dx {dx:.1f}, dy {dy:.1f} nm), "
              f"{len(devices[first])} and {len(devices[second])} gates")
        if offset > GRID + 1e-6:
            self.miss(f"{name}: centroids of {first} and {second} {offset:.1f} nm apart, more than {GRID} nm")

    # A supply-tied gate at each end of every row
    def dummies(self, name, gates):
        units = [gate["box"] for gate in gates]
        for index, band in enumerate(rows(units), 1):
            left = min(box.left for box in band["gates"])
            right = max(box.right for box in band["gates"])
            level = [gate for gate in self.gates if gate["box"] not in units
                     and gate["box"].bottom < band["top"] and gate["box"].top > band["bottom"]]
            ends = {
                "left": max((gate for gate in level if gate["box"].right <= left),
                            key=lambda gate: gate["box"].right, default=None),
                "right": min((gate for gate in level if gate["box"].left >= right),
                             key=lambda gate: gate["box"].left, default=None),
            }
            for side, gate in ends.items():
                where = f"{name} row {index} from the bottom ({len(band['gates'])} gates), {side} end"
                if gate is None:
                    self.miss(f"{where}: no dummy gate")
                    continue
                gap = gate["box"].left - right if side == "right" else left - gate["box"].right
                supply = [label for label in SUPPLIES if self.on(gate, label)]
                print(f"dummies: {where}: gate {um(gap):.3f} um out, on {gate['net'].name or 'an unnamed net'}")
                if not supply or gap > DUMMY_REACH:
                    self.miss(f"{where}: no dummy gate tied to a supply")

    def run(self):
        devices = self.devices()
        self.ring(devices["M1"] + devices["M2"])
        self.matched("pair", "M1", "M2", devices)
        self.matched("mirror", "M3", "M4", devices)
        self.dummies("pair", devices["M1"] + devices["M2"])
        self.dummies("mirror", devices["M3"] + devices["M4"])
        return not self.misses


def main(arguments):
    kit = None
    if arguments[:1] == ["--kit"] and len(arguments) > 1:
        kit, arguments = arguments[1], arguments[2:]
    if len(arguments) != 1 or arguments[0].startswith("-"):
        sys.exit(__doc__.strip())
    path = arguments[0]
    try:
        check = Check(path, kit)
        passed = check.run()
    except Miss as error:
        print(f"MISS {error}")
        passed = False
        check = None
    misses = len(check.misses) if check else 1
    if passed:
        print(f"ring_centroid {path}: pass")
        return 0
    print(f"ring_centroid {path}: {misses} miss{'es' if misses > 1 else ''}")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
