"""LU.b of IHP SG13G2 on a GDS: every part of N+ Activ outside an NWell lies within LU_b of a substrate tie.

    $PYTHON_EXE layout/checks/lu_b.py LAYOUT.gds [--rules RULES.json]
"""
import math
import sys

import klayout.db as db

import sg13g2
from sg13g2 import Miss

# The ties are grown by a polygon inscribed in the circle. A first search with few points brackets the
# distance within 0.12 % (24 nm at 20 um), and a second one with many points narrows it to 1 nm.
COARSE_POINTS = 64
FINE_POINTS = 512


def disk(radius, points):
    return db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), points)


def grown(ties, radius, points):
    """The ties grown by a radius: each tie with a disk on every vertex and a band along every edge."""
    shapes = ties.dup()
    if radius == 0:
        return shapes
    circle = disk(radius, points)
    for polygon in ties.each():
        for edge in polygon.each_edge():
            shapes.insert(circle.moved(edge.p1.x, edge.p1.y))
            normal_x = -edge.dy() * radius / edge.length()
            normal_y = edge.dx() * radius / edge.length()
            band = [(edge.p1.x + normal_x, edge.p1.y + normal_y), (edge.p2.x + normal_x, edge.p2.y + normal_y),
                    (edge.p2.x - normal_x, edge.p2.y - normal_y), (edge.p1.x - normal_x, edge.p1.y - normal_y)]
            shapes.insert(db.Polygon([db.Point(round(x), round(y)) for x, y in band]))
    shapes.merge()
    return shapes


def distance(ties, point):
    """The distance from a point to the nearest tie, in database units."""
    nearest = math.inf
    for polygon in ties.each():
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            run_x, run_y = edge.dx(), edge.dy()
            along = ((point.x - edge.p1.x) * run_x + (point.y - edge.p1.y) * run_y) / (run_x ** 2 + run_y ** 2)
            along = min(max(along, 0.0), 1.0)
            nearest = min(nearest, math.hypot(point.x - edge.p1.x - along * run_x, point.y - edge.p1.y - along * run_y))
    return nearest


class Check:
    def __init__(self, path, rules):
        self.path = path
        self.limit = sg13g2.rule_values(rules, ["LU_b"])["LU_b"]
        self.rules = rules

    def areas(self):
        layout, top = sg13g2.read(self.path)
        activ = sg13g2.region(layout, top, "Activ")
        if activ.is_empty():
            raise Miss(f"no Activ ({sg13g2.layer_name('Activ')}) in the layout")

        # N+ and substrate ties as the kit's deck derives them, outside NWell and PWell.block
        well = sg13g2.region(layout, top, "NWell") + sg13g2.region(layout, top, "PWell.block")
        psd = sg13g2.region(layout, top, "pSD")
        nplus = activ - psd - sg13g2.region(layout, top, "nSD.block") - well
        ties = (activ & psd) - well
        if nplus.is_empty():
            raise Miss("no N+ Activ outside an NWell, so LU.b has nothing to judge")
        print(f"LU.b: {nplus.count()} N+ area{'s' if nplus.count() != 1 else ''} outside an NWell, "
              f"{ties.count()} substrate tie{'s' if ties.count() != 1 else ''}")
        if ties.is_empty():
            raise Miss("N+ Activ outside an NWell, but no substrate tie (Activ under pSD outside an NWell)")
        return layout, nplus, ties

    def search(self, nplus, ties, short, covered, points):
        """Narrows a radius that leaves part of N+ uncovered by the grown ties and one that covers it all
        to one database unit apart."""
        while covered - short > 1:
            middle = (covered + short) // 2
            if (nplus - grown(ties, middle, points)).is_empty():
                covered = middle
            else:
                short = middle
        return short, covered

    def largest_distance(self, nplus, ties):
        box = nplus.bbox() + ties.bbox()
        bound = int(math.ceil(math.hypot(box.width(), box.height()))) + 1
        short, covered = self.search(nplus, ties, 0, bound, COARSE_POINTS)

        # The bracket is checked with the fine disk, because vertices on the grid can move its ends by 1 nm
        short = max(int(short * math.cos(math.pi / COARSE_POINTS)) - 1, 0)
        covered += 2
        if (nplus - grown(ties, short, FINE_POINTS)).is_empty():
            short = 0
        if not (nplus - grown(ties, covered, FINE_POINTS)).is_empty():
            covered = bound
        short, covered = self.search(nplus, ties, short, covered, FINE_POINTS)
        return self.farthest(nplus - grown(ties, short, FINE_POINTS), ties)

    def farthest(self, uncovered, ties):
        """The distance of the corners of the N+ left uncovered that lie farthest from a tie, and their middle.

        These corners are corners of the N+ itself, or lie within 1 nm of the farthest point."""
        corners = [point for polygon in uncovered.each() for point in polygon.each_point_hull()]
        distances = [distance(ties, point) for point in corners]
        box = db.Box()
        for point, reach in zip(corners, distances):
            if reach > max(distances) - 1:
                box += point
        return max(distances), box.center()

    def run(self):
        print(f"LU.b: limit {self.limit:g} um (LU_b of {self.rules})")
        layout, nplus, ties = self.areas()
        reach, place = self.largest_distance(nplus, ties)
        reach = sg13g2.um(layout, reach)
        where = f"({sg13g2.um(layout, place.x):.3f}, {sg13g2.um(layout, place.y):.3f}) um"
        if reach > self.limit + 1e-9:
            print(f"MISS LU.b: largest distance to a substrate tie {reach:.3f} um at {where}, more than {self.limit:g} um")
            return False
        print(f"LU.b: largest distance to a substrate tie {reach:.3f} um at {where}")
        return True


def main(arguments):
    rules = None
    if len(arguments) == 3 and arguments[1] == "--rules":
        rules = arguments[2]
    elif len(arguments) != 1:
        sys.exit(__doc__.strip())
    path = arguments[0]
    try:
        passed = Check(path, rules or sg13g2.default_rules()).run()
    except Miss as error:
        print(f"MISS {error}")
        passed = False
    print(f"lu_b {path}: {'pass' if passed else '1 miss'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
