from sielay.drawing import Box

# met3 strap and metal4 drop places across a column
PITCH = 0.90
FIRST_PLACE = 0.6

# metal4 drops from the array's channel to the switch rows
VIA2 = 0.28
VIA3 = 0.32
PATCH = 0.44
# met3.6 asks for 0.24 um^2
METAL3_PATCH = 0.50


def places(zone_left, count):
    return [zone_left + FIRST_PLACE + index * PITCH for index in range(count)]


def tie_to_metal4(drawing, segment, x):
    """Extend a met2 segment to x and stack via2, met3, via3 and a met4 landing there."""
    y = segment.y
    half = segment.height / 2
    if x + PATCH / 2 > segment.x2:
        drawing.paint(segment.layer, Box(segment.x2 - 0.01, y - half, x + PATCH / 2, y + half))
    if x - PATCH / 2 < segment.x1:
        drawing.paint(segment.layer, Box(x - PATCH / 2, y - half, segment.x1 + 0.01, y + half))
    patch = Box(x - PATCH / 2, y - PATCH / 2, x + PATCH / 2, y + PATCH / 2)
    drawing.paint("metal2", patch)
    drawing.paint("metal3", Box(x - METAL3_PATCH / 2, y - METAL3_PATCH / 2, x + METAL3_PATCH / 2, y + METAL3_PATCH / 2))
    drawing.paint("metal4", patch)
    drawing.paint("via2", Box(x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2))
    drawing.paint("via3", Box(x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2))
