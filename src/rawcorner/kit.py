# ----------------------------------------------------------------------
# kit.py  Paths and names of the sky130A kit and the build tree
# ----------------------------------------------------------------------

import os
from dataclasses import dataclass
from pathlib import Path

CELLS = (
    "sky130_fd_sc_hd__a2bb2o_1",
    "sky130_fd_sc_hd__mux2i_2",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__ebufn_4",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__buf_8",
)

# ---- device corners ----------------------------------------------------
# section of the combined models, supply, temperature, shipped Liberty
DEVICE_CORNERS = {
    "tt_025C_1v80": {"process": "tt", "vdd": 1.80, "temp": 25.0},
    "ss_100C_1v60": {"process": "ss", "vdd": 1.60, "temp": 100.0},
    "ff_n40C_1v95": {"process": "ff", "vdd": 1.95, "temp": -40.0},
}

INTERCONNECT_SUFFIXES = ("cmax", "cmin")

# the ten library corners of the architecture's section 3.2
LIBRARY_CORNERS = ("tt_025C_1v80", "tt_025C_1v80_cmax", "tt_025C_1v80_cmin",
                   "ss_100C_1v60", "ss_100C_1v60_cmax", "ss_100C_1v60_cmin",
                   "ff_n40C_1v95", "ff_n40C_1v95_cmax", "ff_n40C_1v95_cmin",
                   "ss_150C_1v60_cmax")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class LibraryCorner:
    name: str
    device: str
    interconnect: str
    process: str
    vdd: float
    temp: float

    @property
    def grid_name(self):
        return self.process

    @property
    def extrapolated(self):
        """Whether the corner lies beyond the conditions of every table that the kit ships."""
        return self.temp != DEVICE_CORNERS[self.device]["temp"]


def library_corner(name):
    """Device and interconnect corner of a library corner's name."""
    device, _, interconnect = name.partition("_c")
    interconnect = "c" + interconnect if interconnect else "nominal"
    if interconnect != "nominal" and interconnect not in INTERCONNECT_SUFFIXES:
        raise KitError(f"unknown interconnect corner in {name}")

    # the 150 C library takes the ss device corner's header and grid
    temp = None
    if device == "ss_150C_1v60":
        device, temp = "ss_100C_1v60", 150.0
    if device not in DEVICE_CORNERS:
        raise KitError(f"unknown library corner {name}")
    conditions = DEVICE_CORNERS[device]
    return LibraryCorner(
        name=name, device=device, interconnect=interconnect,
        process=conditions["process"], vdd=conditions["vdd"],
        temp=conditions["temp"] if temp is None else temp,
    )


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"no sky130A kit under {root}")
    return path


def cell_library():
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd"


def mag_dir():
    return cell_library() / "mag"


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def combined_models():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def shipped_liberty(device_corner):
    if device_corner not in DEVICE_CORNERS:
        raise KitError(f"no shipped Liberty for corner {device_corner}")
    return cell_library() / "lib" / f"sky130_fd_sc_hd__{device_corner}.lib"


def short_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def full_name(cell):
    return cell if cell.startswith("sky130_fd_sc_hd__") else f"sky130_fd_sc_hd__{cell}"
