# Device flavours of the stack matrix and their sizes
from dataclasses import dataclass

PREFIX = "sky130_fd_pr__"
# Stack depths that the matrix builds; the paper finds stacks deeper than four rare
DEPTHS = (1, 2, 3, 4)


@dataclass(frozen=True)
class Flavour:
    name: str
    polarity: str
    w: float
    l: float

    @property
    def model(self):
        return PREFIX + self.name


# Sizes of the architecture's stack matrix section in microns: the 1.8 V devices as in the hd _1 cells,
# the 5 V devices at W = 1.0 and L = 0.5
FLAVOURS = {flavour.name: flavour for flavour in (
    Flavour("nfet_01v8", "n", 0.65, 0.15),
    Flavour("nfet_01v8_lvt", "n", 0.65, 0.15),
    Flavour("pfet_01v8", "p", 1.0, 0.15),
    Flavour("pfet_01v8_hvt", "p", 1.0, 0.15),
    Flavour("nfet_g5v0d10v5", "n", 1.0, 0.5),
    Flavour("pfet_g5v0d10v5", "p", 1.0, 0.5),
)}
