from dataclasses import dataclass

GRID_NM = 5


def snap(value_um):
    """Nearest point of the 5 nm manufacturing grid, in integer nm."""
    return int(round(value_um * 1000.0 / GRID_NM)) * GRID_NM


def um(value_nm):
    return value_nm / 1000.0


def check_grid(value_nm):
    if value_nm % GRID_NM:
        raise ValueError(f"{value_nm} nm is off the {GRID_NM} nm grid")
    return value_nm


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise TypeError(f"rectangle corner {value!r} is not an integer nm value")
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rectangle {self} has negative size")

    @classmethod
    def from_um(cls, x0, y0, x1, y1):
        return cls(snap(x0), snap(y0), snap(x1), snap(y1))

    @classmethod
    def around(cls, cx, cy, width, height):
        x0 = cx - width // (2 * GRID_NM) * GRID_NM
        y0 = cy - height // (2 * GRID_NM) * GRID_NM
        return cls(x0, y0, x0 + width, y0 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // (2 * GRID_NM) * GRID_NM

    @property
    def cy(self):
        return (self.y0 + self.y1) // (2 * GRID_NM) * GRID_NM

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return Rect(self.x0 - left, self.y0 - bottom, self.x1 + right, self.y1 + top)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def touches(self, other):
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def on_grid(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            check_grid(value)
        return self

    def as_um(self):
        return [um(self.x0), um(self.y0), um(self.x1), um(self.y1)]


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box
