from sielay.mos import Mos

PORTS = ("s", "d1", "d2", "g1", "g2", "vdd")


def fingers(request, gate_a="g1", gate_b="g2", tie="vdd"):
    """Gate net of every finger, dummies outermost, the two switches in ABBA groups."""
    active = []
    for index in range(2 * request.fingers):
        active.append(gate_a if index % 4 in (0, 3) else gate_b)
    return [tie] * request.dummies + active + [tie] * request.dummies


def columns(request, source="s", drain_a="d1", drain_b="d2", gate_a="g1"):
    """Diffusion nets: drains between fingers of one switch, the shared source between the two."""
    gates = fingers(request, gate_a=gate_a, gate_b="_b", tie="_tie")
    first = request.dummies
    last = len(gates) - request.dummies
    nets = [None] * (len(gates) + 1)
    for index in range(first, last + 1):
        if (index - first) % 2:
            nets[index] = source
        else:
            neighbour = gates[index] if index < last else gates[index - 1]
            nets[index] = drain_a if neighbour == gate_a else drain_b
    for index in range(first):
        nets[index] = nets[first]
    for index in range(last + 1, len(nets)):
        nets[index] = nets[last]
    return nets


def device(request, name, nets=None):
    nets = nets or {}
    source = nets.get("s", "s")
    drain_a, drain_b = nets.get("d1", "d1"), nets.get("d2", "d2")
    gate_a, gate_b = nets.get("g1", "g1"), nets.get("g2", "g2")
    tie = nets.get("vdd", "vdd")
    return Mos(
        name,
        request.device,
        request.finger_w,
        request.l,
        tuple(fingers(request, gate_a, gate_b, tie)),
        tuple(columns(request, source, drain_a, drain_b, gate_a)),
    )
