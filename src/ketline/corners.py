# Corner table
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vccd: float
    vddio: float
    temp: float
    extrapolated: bool = False

    @property
    def vdd(self):
        return self.vccd

    # VDDA, VSWITCH and VDDIO_Q follow VDDIO, and VCCHIB follows VCCD
    @property
    def supplies(self):
        return {
            "VCCD": self.vccd,
            "VCCHIB": self.vccd,
            "VDDIO": self.vddio,
            "VDDIO_Q": self.vddio,
            "VDDA": self.vddio,
            "VSWITCH": self.vddio,
        }


_PROCESS_SUPPLIES = {
    "tt": (1.80, 3.30),
    "ss": (1.60, 3.00),
    "ff": (1.95, 3.60),
}
_TEMPERATURES = {"n40": -40.0, "027": 27.0, "125": 125.0}


def _build():
    table = {}
    for process, (vccd, vddio) in _PROCESS_SUPPLIES.items():
        for suffix, temp in _TEMPERATURES.items():
            name = f"{process}_{suffix}"
            table[name] = Corner(name, process, vccd, vddio, temp)
    # ss_150 lies beyond the models' temperature range
    table["ss_150"] = Corner("ss_150", "ss", 1.60, 3.00, 150.0, extrapolated=True)
    return table


CORNERS = _build()
STANDARD = tuple(name for name in CORNERS if not CORNERS[name].extrapolated)

# CI holds the whole chain at tt_027, where the kit ships tables for the hd cells and the pad;
# `make full` adds the cold corners that the kit ships for the hd cells, and the hot corner
CI_CELL_CORNERS = ("tt_027",)
CI_PAD_CORNERS = ("tt_027",)
FULL_CELL_CORNERS = ("ss_n40", "ff_n40", "ss_125")
FULL_PAD_CORNERS = ("ss_125",)
# The device fit and the line driver run in CI where signoff/driver.toml judges them; `make full`
# fits every corner
CI_FIT_CORNERS = ("tt_027", "ss_125")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(CORNERS)
        raise ValueError(f"unknown corner '{name}'; the corners are {known}") from None


def parse_list(text):
    names = [part.strip() for part in text.split(",") if part.strip()]
    if not names:
        raise ValueError("no corner given")
    return [corner(name) for name in names]
