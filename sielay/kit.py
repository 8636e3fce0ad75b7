KIT = "sky130"

# res_xhigh_po widths that the kit models and Magic's generators draw
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# the least stripe length that Magic's res_xhigh_po generators draw, in um
XHIGH_PO_LEAST_LENGTH = 0.5

# poly.2, the least space between two stripes
POLY_SPACE = 0.21

# latch-up: every diffusion lies closer than this to a tap of its well or substrate (LU.2, LU.3), in um
LATCHUP_TAP = 15.0

# least metal3 spacing (met3.2), in um
MET3_SPACE = 0.3

GRID = 0.005

# least drawn width and length per MOS device
MOS = {
    "pfet_01v8_lvt": {"wmin": 0.42, "lmin": 0.35, "polarity": "p"},
    "pfet_01v8": {"wmin": 0.42, "lmin": 0.15, "polarity": "p"},
    "nfet_01v8": {"wmin": 0.42, "lmin": 0.15, "polarity": "n"},
    "nfet_01v8_lvt": {"wmin": 0.42, "lmin": 0.15, "polarity": "n"},
}


def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def model_name(device):
    return "sky130_fd_pr__" + device


def resistor_model(width):
    return "sky130_fd_pr__res_xhigh_po_" + f"{width:.2f}".replace(".", "p")


# cap_mim_m3_1 sides that Magic's generator accepts; it rounds a side up to the next 0.01 um
MIM_LEAST = 2.0
MIM_MOST = 30.0
MIM_GRID = 0.01

# the typical conditions at which the views' parameters are taken
TYPICAL_VDD = 1.8
TYPICAL_TEMP = 27
