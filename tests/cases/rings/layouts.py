"""Ring-check cases, one GDS each: `python layouts.py FOLDER`."""

import sys
from pathlib import Path

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NWELL = (64, 20)
DNWELL = (64, 18)
HVI = (75, 20)

IMPLANT_ENC = 125
PTAP_BOX = (-1500, -1500, 5500, 3500)
NTAP_BOX = (-3900, -3900, 7900, 5900)
NWELL_BOX = (-4400, -4400, 8400, 6400)
DNWELL_BOX = (-4000, -4000, 8000, 6000)
TAP_W = 300
NWELL_W = 2000


def grow(box, by):
    x1, y1, x2, y2 = box
    return (x1 - by, y1 - by, x2 + by, y2 + by)


def frame(box, width):
    """A ring as one rectangle with a hole."""
    return db.Region(db.Box(*box)) - db.Region(db.Box(*grow(box, -width)))


def pieces(box, width):
    """A ring as four abutting rectangles: full-height sides, top and bottom between them."""
    x1, y1, x2, y2 = box
    return db.Region([
        db.Box(x1, y1, x1 + width, y2), db.Box(x2 - width, y1, x2, y2),
        db.Box(x1 + width, y1, x2 - width, y1 + width), db.Box(x1 + width, y2 - width, x2 - width, y2),
    ])


def corners(box, width):
    """Four rectangles that only touch at their corners."""
    x1, y1, x2, y2 = box
    return db.Region([
        db.Box(x1, y1 + width, x1 + width, y2 - width), db.Box(x2 - width, y1 + width, x2, y2 - width),
        db.Box(x1 + width, y1, x2 - width, y1 + width), db.Box(x1 + width, y2 - width, x2 - width, y2),
    ])


def gap(ring, box):
    """Cuts a 500 nm slot through the right side of a ring."""
    x1, y1, x2, y2 = box
    middle = (y1 + y2) // 2
    return ring - db.Region(db.Box(x2 - 1000, middle - 250, x2 + 1000, middle + 250))


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def draw(self, layer, region, dx=0, dy=0):
        self.top.shapes(self.layout.layer(*layer)).insert(region.moved(dx, dy))

    def array(self, dx=0, dy=0, length=4000, thick=False):
        self.draw(DIFF, db.Region(db.Box(0, 0, length, 2000)), dx, dy)
        for k in range(4):
            self.draw(POLY, db.Region(db.Box(500 + 1000 * k, -200, 650 + 1000 * k, 2200)), dx, dy)
        if thick:
            self.draw(HVI, db.Region(db.Box(-200, -200, length + 200, 2200)), dx, dy)

    def ptap(self, ring=frame, cut=False, dx=0, dy=0):
        tap = ring(PTAP_BOX, TAP_W)
        self.draw(TAP, gap(tap, PTAP_BOX) if cut else tap, dx, dy)
        self.draw(PSDM, frame(grow(PTAP_BOX, IMPLANT_ENC), TAP_W + 2 * IMPLANT_ENC), dx, dy)

    def dnwell(self, ring=frame, cut=False, dx=0, dy=0):
        self.draw(DNWELL, db.Region(db.Box(*DNWELL_BOX)), dx, dy)
        self.draw(NWELL, ring(NWELL_BOX, NWELL_W), dx, dy)
        tap = ring(NTAP_BOX, TAP_W)
        self.draw(TAP, gap(tap, NTAP_BOX) if cut else tap, dx, dy)
        self.draw(NSDM, frame(grow(NTAP_BOX, IMPLANT_ENC), TAP_W + 2 * IMPLANT_ENC), dx, dy)


def build(name, array=True, ptap=True, dnwell=True, **options):
    sketch = Sketch(name)
    if array:
        sketch.array(length=options.get("length", 4000), thick=options.get("thick", False))
    else:
        sketch.draw(DIFF, db.Region(db.Box(0, 0, 4000, 2000)))
    if ptap:
        sketch.ptap(ring=options.get("ptap_ring", frame), cut=options.get("ptap_cut", False))
    if dnwell:
        sketch.dnwell(ring=options.get("ring", frame), cut=options.get("ntap_cut", False))
    if options.get("second"):
        sketch.array(dx=12000)
    return sketch


CASES = {
    "ringed": {},
    "ringed_pieces": {"ring": pieces, "ptap_ring": pieces, "thick": True},
    "no_ptap": {"ptap": False},
    "no_dnwell": {"dnwell": False},
    "ptap_gap": {"ptap_cut": True},
    "ntap_gap": {"ntap_cut": True},
    "ptap_corners": {"ptap_ring": corners},
    "two_arrays": {"second": True},
    "straddle": {"length": 7000},
    "no_array": {"array": False},
}


def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for name, options in CASES.items():
        build(name, **options).layout.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1])
