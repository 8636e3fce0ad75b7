from sielay.column import METAL3_PATCH, PATCH, VIA2, VIA3
from sielay.drawing import Box, LayoutError, snap
from sielay.mim_array import BOTTOM_CONTACT, BOTTOM_END, BOTTOM_PLAIN, GENERATOR, MODEL, PLATE_INSET, STRIP
from sielay.request import SLACK
from sielay.resistor_array import PAD_Y, VIA1

# capm.11: unrelated metal3 keeps this far from a capacitor
CAP_SPACE = 1.34
MARGIN = 0.05
WIRE = 0.3
# the inner end's via stack sits in the stripe's bottom pad, above its stub to the channel
FOOT = 1.5


def lines(request, bridge, prefix=""):
    """One capacitor per unit, top plate on the unit's inner end and bottom plate on its stripes' strap."""
    found = []
    for unit in request.units:
        found.append(f"XC{prefix}{unit.name} {unit.nets[1]} {prefix}{unit.name}_1 {MODEL} w={bridge.w:g} l={bridge.l:g}")
    return found


def draw(drawing, request, plan, bridge, y0):
    """Each unit's capacitor over the top of its stripes, in two tiers, with a wire up from its inner end.

    The generator cell is turned by 270 degrees, so the capacitor's w runs up the stripes and its
    bottom-plate contact strip lies above it, under the strap that joins the unit's two stripes."""
    by_unit = {}
    for stripe in plan.stripes:
        if stripe.unit is not None:
            by_unit.setdefault(stripe.unit, []).append(stripe)
    if any(len(members) != 2 for members in by_unit.values()):
        raise LayoutError(f"{drawing.name}: a bridge needs two stripes per unit")

    width = request.width
    height = max(stripe.height for stripe in plan.stripes)
    strap_y = y0 + height - (PAD_Y[0] + PAD_Y[1]) / 2
    foot_y = y0 + FOOT
    w, l = bridge.w, bridge.l

    # capacitor tops: the upper tier one capacitor space under the stacks, the lower one under the upper's plate
    upper_top = strap_y - METAL3_PATCH / 2 - CAP_SPACE - MARGIN
    lower_top = upper_top - w - CAP_SPACE - MARGIN - BOTTOM_CONTACT

    # neighbouring units alternate between the tiers, and every second unit's capacitor keeps the capacitor space
    # from the bottom plate of the one before it; that spacing also leaves each wire room beside the contact
    # strips of the other tier
    order = sorted(by_unit, key=lambda name: by_unit[name][-1].x)
    centres = [by_unit[name][-1].x + width / 2 for name in order]
    for left, right in zip(centres, centres[2:]):
        if right - left < l + BOTTOM_END + CAP_SPACE - SLACK:
            raise LayoutError(f"{drawing.name}: bridge capacitors {l:g} um wide, {right - left:.2f} um apart in a "
                              f"tier, come closer than {CAP_SPACE:g} um to the next one's bottom plate")

    params = (("w", f"{w:g}"), ("l", f"{l:g}"), ("nx", 1), ("ny", 1))
    size = (w + BOTTOM_PLAIN + BOTTOM_CONTACT, l + 2 * BOTTOM_END)
    for number, (name, x) in enumerate(zip(order, centres)):
        top = upper_top if number % 2 else lower_top
        bottom = top - w
        centre_y = bottom - BOTTOM_PLAIN + size[0] / 2
        drawing.device(GENERATOR, params, f"C{name}", snap(x), snap(centre_y), size, rotate=270)

        # inner end up to the top plate, on metal2 for the lower tier and metal4 for the upper, so that no two
        # neighbouring wires share a layer; a lower wire climbs to metal4 one capacitor space under its plate
        plate = bottom + PLATE_INSET + WIRE
        if number % 2:
            stack(drawing, x, foot_y)
            drawing.paint("metal4", Box(x - WIRE / 2, foot_y, x + WIRE / 2, plate))
        else:
            rise = bottom - BOTTOM_PLAIN - CAP_SPACE - METAL3_PATCH / 2 - MARGIN
            stack(drawing, x, foot_y, highest="metal2")
            drawing.paint("metal2", Box(x - WIRE / 2, foot_y, x + WIRE / 2, rise))
            stack(drawing, x, rise, lowest="metal2")
            drawing.paint("metal4", Box(x - WIRE / 2, rise, x + WIRE / 2, plate))

        # bottom plate to the strap: an upper capacitor's plate reaches the strap's stack on metal3, and a lower
        # one's contact strip rises on metal4 between the upper capacitors
        if number % 2:
            stack(drawing, x, strap_y, highest="metal3")
        else:
            drawing.paint("metal4", Box(x - WIRE / 2, top + STRIP[0], x + WIRE / 2, strap_y))
            stack(drawing, x, strap_y)


LAYERS = ("metal1", "metal2", "metal3", "metal4")
CUTS = {"metal1": VIA1, "metal2": VIA2, "metal3": VIA3}


def stack(drawing, x, y, lowest="metal1", highest="metal4"):
    """Metal patches and the vias between them at one spot, from the lowest metal to the highest."""
    layers = LAYERS[LAYERS.index(lowest):LAYERS.index(highest) + 1]
    for layer in layers:
        if layer != "metal1":
            half = METAL3_PATCH / 2 if layer == "metal3" else PATCH / 2
            drawing.paint(layer, Box(x - half, y - half, x + half, y + half))
    for layer in layers[:-1]:
        cut = CUTS[layer]
        drawing.paint(f"via{LAYERS.index(layer) + 1}", Box(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2))
