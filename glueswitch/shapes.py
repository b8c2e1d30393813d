from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str          # kit name and purpose, e.g. "Metal1.drawing"
    x0: int             # nm
    y0: int
    x1: int
    y1: int
    net: str | None = None

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int              # nm
    y: int


@dataclass
class CellLayout:
    name: str
    width: int          # nm
    height: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    pins: dict[str, list[Rect]] = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net=None):
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect
