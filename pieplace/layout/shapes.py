from dataclasses import dataclass, field


class LayoutError(ValueError):
    """A cell that the writer can't draw, with the reason."""


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x0 >= self.x1 or self.y0 >= self.y1:
            raise LayoutError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, by):
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def apart(self, other, space):
        """At least space between this box and other, in x or in y."""
        return (self.x1 + space <= other.x0 or other.x1 + space <= self.x0
                or self.y1 + space <= other.y0 or other.y1 + space <= self.y0)

    def flipped(self, axis):
        """Mirrored in y, so that y = 0 and y = axis change places."""
        return Box(self.x0, axis - self.y1, self.x1, axis - self.y0)


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str = ""


@dataclass(frozen=True)
class Label:
    net: str
    layer: str
    box: Box
    port: int = 0


@dataclass
class Drawing:
    """One Magic cell: painted shapes, placed subcells and labels, which are ports when numbered."""

    name: str
    shapes: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def paint(self, layer, box, net=""):
        self.shapes.append(Shape(layer, box, net))
        return box
