"""A small Magic Tcl writer.  Coordinates are integers in nm; no geometry is decided here."""


def _um(nm: int) -> str:
    if int(nm) != nm:
        raise ValueError(f"coordinate {nm} nm is not a whole nm")
    return f"{int(nm) / 1000:.3f}um"


class Cell:
    """Magic commands that draw one cell; `script()` gives the Tcl."""

    def __init__(self, name: str):
        self.name = name
        self.lines: list[str] = [f"load {name} -silent", "select top cell"]
        self.ports: list[str] = []
        self.boxes: list[tuple[str, tuple[int, int, int, int]]] = []

    def box(self, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box ({x0}, {y0}) ({x1}, {y1}) nm in {self.name}")
        self.lines.append(f"box {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)}")

    def paint(self, layer: str, *rect):
        if rect:
            self.box(*rect)
            self.boxes.append((layer, tuple(rect)))
        self.lines.append(f"paint {layer}")

    def bbox(self) -> tuple[int, int, int, int]:
        """Outline of everything painted with a box, in nm."""
        if not self.boxes:
            raise ValueError(f"nothing painted in {self.name}")
        rects = [r for _, r in self.boxes]
        return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))

    def erase(self, layer: str, *rect):
        if rect:
            self.box(*rect)
        self.lines.append(f"erase {layer}")

    def label(self, text: str, layer: str, *rect):
        if rect:
            self.box(*rect)
        self.lines.append(f"label {text} c {layer}")

    def port(self, text: str, layer: str, *rect):
        """A label made a port, numbered in the order given."""
        self.label(text, layer, *rect)
        self.ports.append(text)
        self.lines.append(f"port make {len(self.ports)}")

    def use(self, cell: str, instance: str, x: int, y: int):
        self.lines.append(f"box {_um(x)} {_um(y)} {_um(x)} {_um(y)}")
        self.lines.append(f"getcell {cell} child 0 0 parent {_um(x)} {_um(y)}")
        self.lines.append(f"identify {instance}")

    def save(self, gds: str | None = None):
        """Write NAME.mag in the run folder, and the GDS at GDS (Magic names a cell after its .mag path)."""
        self.lines.append(f"save {self.name}")
        if gds:
            self.lines.append(f"gds write {gds}")

    def script(self) -> str:
        """The whole Tcl file: drawing commands, stopped with exit 3 on the first Tcl error."""
        body = "\n".join("    " + line for line in ["drc off"] + self.lines)
        return (f"# Written by wicpa.tcl for cell {self.name}\n"
                "if {[catch {\n" + body + "\n} err]} {\n"
                "    puts stderr \"WICPA-TCL-ERROR: $err\"\n    exit 3\n}\n"
                "quit -noprompt\n")
