# Diffusion sides of a device
from dataclasses import dataclass


@dataclass(frozen=True)
class Side:
    """Area in um2 and perimeter in um of one diffusion of a device."""
    area: float
    perimeter: float


@dataclass(frozen=True)
class Geometry:
    drain: Side
    source: Side

    def words(self):
        """The instance parameters as a deck writes them, in the models' micron units."""
        return (f"ad={number(self.drain.area)} as={number(self.source.area)} "
                f"pd={number(self.drain.perimeter)} ps={number(self.source.perimeter)}")

    def swapped(self):
        return Geometry(self.source, self.drain)


def number(value):
    return f"{value:.10g}"
