from dataclasses import dataclass

RATIOS = (1, 2, 3, 5, 7, 10, 14, 20, 50, 100, 200)
LETTER_RATIOS = (1, 2, 3, 5, 7, 10, 14, 20)
MN_LENGTHS = (0.45, 1.0, 2.0, 5.0, 10.0)
TEMPERATURES = (-40, 0, 27, 85, 125, 150)
HEADER_BODIES = ("va", "vss")
MP_BODIES = ("vddh", "va")

# the junction models state -40 to 125 C
MODEL_RANGE_C = (-40, 125)

W_MN = 0.30
L_MH = 0.45
W_MP = 0.30
L_MP = 0.40


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vddh: float
    vddl: float


CORNERS = {
    "tt": Corner("tt", "tt", 3.3, 1.20),
    "ss": Corner("ss", "ss", 3.0, 1.08),
    "ff": Corner("ff", "ff", 3.6, 1.32),
    "sf": Corner("sf", "sf", 3.3, 1.20),
    "fs": Corner("fs", "fs", 3.3, 1.20),
}


@dataclass(frozen=True)
class Sizes:
    r: float
    l_mn: float
    w_mn: float = W_MN
    l_mh: float = L_MH
    w_mp: float = W_MP
    l_mp: float = L_MP

    @property
    def w_mh(self):
        return round(self.r * self.w_mn, 4)

    @property
    def tag(self):
        return f"r{self.r:g}_l{self.l_mn:g}".replace(".", "p")


def stretch(temp):
    low, high = MODEL_RANGE_C
    return not low <= temp <= high
