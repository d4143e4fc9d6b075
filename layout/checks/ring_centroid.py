"""Guard ring, common centroids and end dummies of the Miller amplifier, checked on its GDS.

    $PYTHON_EXE layout/checks/ring_centroid.py LAYOUT.gds
"""
import sys

import klayout.db as db

# SKY130 GDS layers (sky130A.lyp), drawing and label purposes
DRAWN = {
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
}
OPTIONAL = {"poly_res": (66, 13)}
LABELLED = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]

PORTS = ("vdd", "vss", "inp", "inn")
SUPPLIES = ("vdd", "vss")
# Limits in nm: the centroid offset, and how far beyond a row's last gate its end dummy's gate may
# stand (the generator draws it 1180 nm out)
GRID = 5
DUMMY_REACH = 3000


class Miss(Exception):
    pass


def um(value):
    return value / 1000.0


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Miss(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Miss(f"{path}: {len(tops)} top cells, where one is expected")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise Miss(f"{path}: a database unit of {layout.dbu} um, where 0.001 is expected")
    return layout, tops[0]


class Connectivity:
    """Nets of diffusion, poly, contacts, li and metals 1 to 4, named by the labels on li and metal."""

    def __init__(self, layout, top):
        missing = [f"{name} ({number}/{purpose})" for name, (number, purpose) in DRAWN.items()
                   if layout.find_layer(number, purpose) is None]
        if missing:
            raise Miss("layers missing from the GDS: " + ", ".join(missing))

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        layers = {name: self.l2n.make_polygon_layer(layout.find_layer(*spec), name)
                  for name, spec in DRAWN.items()}
        # The body of the xhigh resistor is poly as well, so it is cut out to keep n1 and nz apart
        poly = layers["poly"]
        res = layout.find_layer(*OPTIONAL["poly_res"])
        if res is not None:
            poly = poly - self.l2n.make_polygon_layer(res, "poly_res")
            self.l2n.register(poly, "poly_wire")

        # Gates and their source and drain areas
        self.gate = layers["diff"] & poly
        self.sd = layers["diff"] - poly
        self.ptap = (layers["tap"] & layers["psdm"]) - layers["nwell"]
        self.tap = layers["tap"]
        for name, region in (("gate", self.gate), ("sd", self.sd), ("ptap", self.ptap)):
            self.l2n.register(region, name)

        # Connections
        for region in (poly, self.gate, self.sd, self.tap, self.ptap, layers["licon"], *(layers[name] for name in STACK)):
            self.l2n.connect(region)
        self.l2n.connect(self.gate, poly)
        self.l2n.connect(self.ptap, self.tap)
        for region in (poly, self.sd, self.tap):
            self.l2n.connect(region, layers["licon"])
        self.l2n.connect(layers["licon"], layers["li"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(layers[lower], layers[upper])

        # Labels
        self.labels = set()
        for name, (number, purpose) in LABELLED.items():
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
    def __init__(self, path):
        self.misses = []
        self.path = path
        layout, top = read(path)
        self.net = Connectivity(layout, top)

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
    if len(arguments) != 1:
        sys.exit(__doc__.strip())
    path = arguments[0]
    try:
        check = Check(path)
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
