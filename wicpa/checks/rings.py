"""Counts the closed p-tap and deep n-well rings around every switch array of a GDS."""

import sys
import traceback
from pathlib import Path

import klayout.db as db

from wicpa.tech import DIFF_W, NW_W

# GDS layers as Magic writes them
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DNWELL = (64, 18)

# A ring is closed when one connected shape runs all the way round the array with no gap, and
# stays at least its layer's minimum width (tap DIFF_W, nwell NW_W) everywhere on the way.
# We test that by eroding the shape by just under half that width: a gap, a sliver bridge or two
# pieces that only touch at a corner all break the loop, so the eroded shape keeps no hole
# around the array. The array must also lie wholly inside the hole of the ring as drawn.


class Cell:
    def __init__(self, layout, top):
        self.name = top.name
        self.dbu = layout.dbu

        def region(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        self.diff = region(DIFF)
        self.poly = region(POLY)
        tap = region(TAP)
        self.ptap = (tap & region(PSDM)).merged()
        self.ntap = (tap & region(NSDM)).merged()
        self.nwell = region(NWELL)
        self.dnwell = region(DNWELL)

    def arrays(self):
        gates = self.diff & self.poly
        found = [db.Region(p) for p in self.diff.each() if not (db.Region(p) & gates).is_empty()]
        return sorted(found, key=lambda r: (r.bbox().bottom, r.bbox().left))

    def erosion(self, width_nm):
        return max(1, round(width_nm / 2 / (self.dbu * 1000)) - 1)

    def box(self, array):
        b = array.bbox()
        um = [v * self.dbu for v in (b.left, b.bottom, b.right, b.top)]
        return "({:.3f}, {:.3f})-({:.3f}, {:.3f}) um".format(*um)


def inside(region, polygon):
    return (region - db.Region(polygon)).is_empty()


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]


def around(polygon, array):
    return any(inside(array, hole) for hole in holes(polygon))


def closed(polygon, array, erosion):
    eroded = db.Region(polygon).sized(-erosion)
    return around(polygon, array) and any(around(p, array) for p in eroded.each())


def rings(shapes, array, erosion):
    return [p for p in shapes.each() if closed(p, array, erosion)]


def fault(shapes, array, what):
    if not shapes.interacting(array).is_empty():
        return f"the {what} crosses the array"
    box = array.bbox()
    if any(box.inside(p.bbox()) for p in shapes.each()):
        return f"the {what} is open"
    return ""


def ptap_rings(cell, array):
    return len(rings(cell.ptap, array, cell.erosion(DIFF_W)))


def dnwell_rings(cell, array):
    """Returns the count of deep n-well rings, and the reason when there is none."""
    covers = [p for p in cell.dnwell.each() if inside(array, p)]
    if not covers:
        return 0, "no deep n-well under it"

    # nwell ring on that deep n-well
    closed_wells = rings(cell.nwell, array, cell.erosion(NW_W))
    if not closed_wells:
        return 0, fault(cell.nwell, array, "nwell ring") or "no nwell ring"
    wells = [p for p in closed_wells if not db.Region(covers).interacting(db.Region(p)).is_empty()]
    if not wells:
        return 0, "the nwell ring is off the deep n-well"

    # n-tap ring in the nwell ring
    taps = rings(cell.ntap, array, cell.erosion(DIFF_W))
    count = sum(1 for well in wells if any(inside(db.Region(tap), well) for tap in taps))
    if count == 0:
        return 0, fault(cell.ntap & db.Region(wells), array, "n-tap ring") or "no n-tap ring in the nwell ring"
    return count, ""


def check(path):
    """Prints the file's arrays and returns their count and the failures among them."""
    layout = db.Layout()
    layout.read(str(path))
    failures = 0
    arrays = 0
    for top in layout.top_cells():
        cell = Cell(layout, top)
        for index, array in enumerate(cell.arrays()):
            arrays += 1
            ptap = ptap_rings(cell, array)
            dnwell, dnwell_reason = dnwell_rings(cell, array)
            print(f"{cell.name} array {index} {cell.box(array)}: p-tap rings {ptap}, deep n-well rings {dnwell}")
            missing = []
            if ptap == 0:
                reason = fault(cell.ptap, array, "p-tap ring")
                missing.append(f"no closed p-tap ring ({reason})" if reason else "no closed p-tap ring")
            if dnwell == 0:
                missing.append(f"no closed deep n-well ring ({dnwell_reason})")
            if missing:
                failures += 1
                print(f"check-rings: FAIL {cell.name} array {index} at {cell.box(array)}: {', '.join(missing)}")
    return arrays, failures


def main(argv=None) -> int:
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("check-rings: FAIL no GDS given (usage: python -m wicpa.checks.rings GDS...)")
        return 2
    bad_files = 0
    bad_arrays = 0
    arrays = 0
    for path in map(Path, paths):
        print(f"{path}:")
        if not path.is_file():
            print(f"check-rings: FAIL {path}: {'not a file' if path.exists() else 'no such file'}")
            bad_files += 1
            continue
        try:
            count, failures = check(path)
        except Exception as error:
            traceback.print_exc()
            print(f"check-rings: FAIL {path}: cannot be checked ({error})")
            bad_files += 1
            continue
        if count == 0:
            print(f"check-rings: FAIL {path}: no switch array (no diffusion under poly)")
            bad_files += 1
        arrays += count
        bad_arrays += failures
    if bad_files or bad_arrays:
        print(f"check-rings: FAIL, arrays short of a ring {bad_arrays} of {arrays}, unusable files {bad_files} of {len(paths)}")
        return 1
    print(f"check-rings: PASS, arrays {arrays}, files {len(paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
