"""Magic Tcl writer."""
from dataclasses import dataclass, field

from lacon.draw.rules import snap


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty box {self}")

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Box(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


@dataclass
class Use:
    cell: "Layout"
    name: str
    x: float
    y: float


@dataclass
class Layout:
    name: str
    paints: list = field(default_factory=list)     # (layer, Box)
    labels: list = field(default_factory=list)     # (net, layer, Box)
    uses: list = field(default_factory=list)
    ports: dict = field(default_factory=dict)      # net -> (layer, Box) where it may be reached
    edges: dict = field(default_factory=dict)      # net -> [(layer, Box)] on the cell's boundary

    def paint(self, layer, box):
        self.paints.append((layer, box))
        return box

    def label(self, net, layer, box):
        self.labels.append((net, layer, box))

    def edge(self, net, layer, box):
        self.edges.setdefault(net, []).append((layer, box))
        self.ports.setdefault(net, (layer, box))

    def place(self, cell, name, x=0.0, y=0.0):
        self.uses.append(Use(cell, name, x, y))

    def bbox(self):
        boxes = [b for _, b in self.paints]
        for use in self.uses:
            boxes.append(use.cell.bbox().moved(use.x, use.y))
        out = boxes[0]
        for b in boxes[1:]:
            out = out.union(b)
        return out

    def cells(self):
        """Every cell below this one and this one, children first."""
        out = []
        for use in self.uses:
            for cell in use.cell.cells():
                if cell.name not in [c.name for c in out]:
                    out.append(cell)
        out.append(self)
        return out

    def tcl(self):
        lines = [f"load {self.name} -silent", "box values 0 0 0 0"]
        for layer, box in self.paints:
            lines.append(f"box {_um(box)}")
            lines.append(f"paint {layer}")
        for use in self.uses:
            lines.append(f"getcell {use.cell.name} child 0 0 parent {snap(use.x):g}um {snap(use.y):g}um")
            lines.append(f"identify {use.name}")
        for index, (net, layer, box) in enumerate(self.labels, 1):
            lines.append(f"box {_um(box)}")
            lines.append(f"label {net} FreeSans 0.2um 0 0 0 c {layer}")
            lines.append(f"port make {index}")
        lines.append("select clear")
        lines.append(f"save {self.name}")
        return "\n".join(lines) + "\n"


def _um(box):
    return " ".join(f"{snap(v):g}um" for v in (box.x0, box.y0, box.x1, box.y1))


def script(top, gds_path, mag_dir):
    """Magic script that draws every cell of top, saves .mag files and writes one GDS."""
    lines = ["drc off", f"cd {mag_dir}"]
    for cell in top.cells():
        lines.append(cell.tcl())
    lines += [f"load {top.name}", "select top cell", f"gds write {gds_path}", "quit -noprompt"]
    return "\n".join(lines) + "\n"
