# Second simulations of ud_tffr_1: its extracted netlist, released from reset

from conftest import ROOT
from udal import truth
from udal.characterise import corners

CELL = "ud_tffr_1"
CORNER = "typ_1p20V_25C"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / CORNER / f"{CELL}.lib"
RELEASE_NS = 0.3
STEP_NS = 0.002


def typical():
    return next(corner for corner in corners.load_corners(ROOT / corners.LIMITS) if corner.name == CORNER)


def head(corner, title, ramp):
    """Models, the cell as xflop on nets q clk t reset_b, its supply, and RESET_B released at RELEASE_NS."""
    library = truth.kit_file(None, truth.MODEL_LIBRARY)
    return [
        f"* {CELL} {title}",
        f".lib {library} {corner.model_section}",
        f".temp {corner.temp:g}",
        f".include {EXTRACTED}",
        f"xflop q clk t reset_b vdd 0 {CELL}",
        f"vdd vdd 0 {corner.vdd:g}",
        f"vreset reset_b 0 PWL(0 0 {RELEASE_NS}n 0 {RELEASE_NS + ramp:.6g}n {corner.vdd:g})",
    ]
