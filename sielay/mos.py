from dataclasses import dataclass

from sielay import kit

# generator geometry of the sky130 MOS cells with the gate contact on top (topc 1 botc 0),
# measured on Magic's own cells; the cell is centred on its poly
COLUMN = 0.23
CONTACT_EXTENT = 0.145
DIFF_OFFSET = {"p": 0.18, "n": 0.155}
PAD_GAP = {"p": 0.205, "n": 0.16}
PAD_HEIGHT = 0.23
NWELL_MARGIN = 0.18
IMPLANT_MARGIN = 0.125


def pad_half_width(l):
    return 0.155 if l >= 0.35 else 0.145


@dataclass(frozen=True)
class Mos:
    """One generator device: gates lists each finger's gate net, columns the nf + 1 diffusion nets."""

    name: str
    device: str
    w: float
    l: float
    gates: tuple
    columns: tuple
    x: float = 0.0

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError(f"{self.name}: {len(self.gates)} fingers need {len(self.gates) + 1} column nets")

    @property
    def nf(self):
        return len(self.gates)

    @property
    def polarity(self):
        return kit.MOS[self.device]["polarity"]

    @property
    def pitch(self):
        return self.l + 0.29

    @property
    def half_width(self):
        return self.nf * self.pitch / 2 + CONTACT_EXTENT

    def column_x(self, index):
        return self.x + (index - self.nf / 2) * self.pitch

    def finger_x(self, index):
        return self.x + (index + 0.5 - self.nf / 2) * self.pitch

    def centre_y(self, bottom):
        """The cell centre for a diffusion whose lower edge is at bottom."""
        return bottom + self.w / 2 + DIFF_OFFSET[self.polarity]

    def pad_y(self, bottom):
        low = bottom + self.w + PAD_GAP[self.polarity]
        return low, low + PAD_HEIGHT

    def outline(self, bottom):
        margin = NWELL_MARGIN if self.polarity == "p" else IMPLANT_MARGIN
        return (
            self.x - self.half_width - margin,
            bottom - 0.31,
            self.x + self.half_width + margin,
            self.pad_y(bottom)[1] + 0.065,
        )

    def params(self):
        return (("w", f"{self.w:g}"), ("l", f"{self.l:g}"), ("nf", self.nf), ("guard", 0), ("topc", 1), ("botc", 0))

    def netlist_lines(self, body):
        model = kit.model_name(self.device)
        lines = []
        for finger, gate in enumerate(self.gates):
            left, right = self.columns[finger], self.columns[finger + 1]
            lines.append(f"XM{self.name}_{finger} {left} {gate} {right} {body} {model} w={self.w:g} l={self.l:g}")
        return lines
