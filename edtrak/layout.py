"""Cell geometry and Magic layout"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import magic

# Magic internal unit with magscale 1 2
UNIT_NM = 5

# Painting order, so that gates compose from poly over diffusion and contacts come last
ORDER = ("nwell", "pwell", "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff", "ndiff", "pdiff", "nsubdiff", "poly",
         "pfethvt", "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "ndiffc", "pdiffc", "nsubdiffcont",
         "polycont", "locali", "viali", "metal1")


class LayoutError(Exception):
    """A shape is off the manufacturing grid or the layout cannot be written."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""

    def __post_init__(self):
        if self.x0 >= self.x1 or self.y0 >= self.y1:
            raise LayoutError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    rect: tuple
    direction: str
    use: str
    index: int


@dataclass
class Layout:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    properties: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net=""):
        self.rects.append(Rect(layer, x0, y0, x1, y1, net))

    def pin(self, name, layer, rect, direction, use):
        self.pins.append(Pin(name, layer, tuple(rect), direction, use, 0))

    def number(self, ports):
        """Number the ports in the schematic's order."""
        missing = {pin.name for pin in self.pins} ^ set(ports)
        if missing:
            raise LayoutError(f"{self.name}: ports {sorted(missing)} are not both drawn and in the schematic")
        self.pins = [Pin(pin.name, pin.layer, pin.rect, pin.direction, pin.use, ports.index(pin.name) + 1)
                     for pin in self.pins]

    def hint(self, layer, x0, y0, x1, y1):
        self.hints.setdefault(layer, []).append((x0, y0, x1, y1))

    def layers(self, layer):
        return [rect for rect in self.rects if rect.layer == layer]


def internal(value):
    if value % UNIT_NM:
        raise LayoutError(f"{value} nm is off the {UNIT_NM} nm grid")
    return value // UNIT_NM


def box(x0, y0, x1, y1):
    return " ".join(str(internal(value)) for value in (x0, y0, x1, y1))


def script(layout, mag_path):
    """The Magic Tcl that draws one cell and saves it."""
    lines = ["snap internal", f"load {layout.name} -silent"]

    # Paint layers in order
    for layer in ORDER:
        for rect in layout.layers(layer):
            lines.append(f"box {box(rect.x0, rect.y0, rect.x1, rect.y1)}")
            lines.append(f"paint {layer}")
    unknown = {rect.layer for rect in layout.rects} - set(ORDER)
    if unknown:
        raise LayoutError(f"{layout.name}: no painting order for {sorted(unknown)}")

    # Label ports
    if any(pin.index == 0 for pin in layout.pins):
        raise LayoutError(f"{layout.name}: ports are not numbered")
    for pin in sorted(layout.pins, key=lambda pin: pin.index):
        lines.append(f"box {box(*pin.rect)}")
        lines.append(f"label {pin.name} FreeSans 0.2um 0 0 0 c {pin.layer}")
        lines.append(f"port make {pin.index}")
        lines.append(f"port class {pin.direction}")
        lines.append(f"port use {pin.use}")

    # Mark the cell
    for key, value in layout.properties.items():
        lines.append(f"property {key} {{{value}}}")
    lines.append(f"property FIXED_BBOX {{{box(0, 0, layout.width, layout.height)}}}")

    # Give mask hints as separate words, because Magic reads a braced list as an empty plane
    for layer, rects in sorted(layout.hints.items()):
        lines.append(f"property MASKHINTS_{layer} {' '.join(box(*rect) for rect in rects)}")
    lines.append(f"save {Path(mag_path).resolve()}")
    return "\n".join(lines) + "\n"


def write_mag(layout, path, work):
    """Draw the cell in Magic and write its .mag with a fixed timestamp."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    magic.run(script(layout, path), work, f"draw_{layout.name}")
    if not path.is_file():
        raise LayoutError(f"magic wrote no {path}")

    # Fix the timestamp, since signoff compares committed and rebuilt views
    text = re.sub(r"^timestamp \d+$", "timestamp 0", path.read_text(), count=1, flags=re.M)
    path.write_text(text)
    return path
