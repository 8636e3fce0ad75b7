from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from sielay import kit

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)


IMPLANT = 0.125
TAPS = ("psubdiff", "nsubdiff")
CONTACTS = ("psc", "nsc", "viali", "via1", "via2", "via3")


class LayoutError(ValueError):
    pass


def snap(value):
    return round(value / kit.GRID) * kit.GRID


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise LayoutError(f"empty box {self}")

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin):
        return Box(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def tcl(self):
        return " ".join(f"{snap(v):.3f}um" for v in (self.x1, self.y1, self.x2, self.y2))


@dataclass(frozen=True)
class Generated:
    key: str
    generator: str
    params: tuple


@dataclass(frozen=True)
class Instance:
    name: str
    key: str
    x: float
    y: float
    rotate: int


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    box: Box
    port: bool


@dataclass
class Drawing:
    name: str
    generated: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    paints: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    extent: list = field(default_factory=list)

    def device(self, generator, params, name, x, y, size, rotate=0):
        """Place a generator cell centred at (x, y); size is its drawn outline (width, height) in um."""
        key = generator + "".join(f"_{k}{v}" for k, v in params)
        key = key.replace(".", "p")
        self.generated.setdefault(key, Generated(key, generator, tuple(params)))
        self.instances.append(Instance(name, key, x, y, rotate))
        width, height = size
        if rotate in (90, 270):
            width, height = height, width
        self.extent.append(Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2))

    def paint(self, layer, box):
        self.paints.append((layer, box))
        # magic grows the tap implant 0.125 um past the diffusion in the GDS
        self.extent.append(box.grown(IMPLANT) if layer in TAPS else box)

    def label(self, text, layer, box, port=True):
        self.labels.append(Label(text, layer, box, port))

    def bbox(self):
        if not self.extent:
            raise LayoutError(f"{self.name} draws nothing")
        return Box(
            min(b.x1 for b in self.extent),
            min(b.y1 for b in self.extent),
            max(b.x2 for b in self.extent),
            max(b.y2 for b in self.extent),
        )

    def area_um2(self):
        box = self.bbox()
        return box.width * box.height

    def tcl(self):
        ports = []
        for label in self.labels:
            if label.port and label.text not in ports:
                ports.append(label.text)
        return TEMPLATES.get_template("cell.tcl.j2").render(drawing=self, ports=ports, contacts=CONTACTS)
