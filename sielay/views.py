"""Verilog-A views and ngspice bench decks of a request, from the templates under templates/veriloga and
templates/benches, with every value taken from the request, the kit's typical model (sielay.kitmodel)
and the switch characterisation (sielay.characterise)."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy

from sielay import characterise, kit, kitmodel
from sielay import request as requests
from sielay.drawing import TEMPLATES
from sielay import attenuator, feedback_dac, mim_array, switch_pair

# the modulator's operating point: virtual grounds at half the typical supply, references 0.75 V either side
VCM = kit.TYPICAL_VDD / 2
VREFP = VCM + 0.75
VREFM = VCM - 0.75

# the resistor bench drives each port this far above its reference port, as the DAC's units see
RESISTOR_DROP = 0.75

# the capacitor bench's frequency
CAP_FREQUENCY = 1e6

# current into each emitter of the pnp tile
PNP_CURRENT = 1e-6

# names that Verilog-A reserves and a net or unit name must not take
VERILOG_A_WORDS = frozenset("""
abs absdelay ac_stim acos acosh analog analysis and asin asinh assign atan atan2 atanh begin branch
buf bufif0 bufif1 case casex casez ceil cmos connectrules cos cosh cross ddt ddx deassign default
defparam disable discipline domain edge else end endcase endconnectrules enddiscipline endfunction
endmodule endnature endprimitive endspecify endtable endtask event exclude exp final_step flicker_noise
floor flow for force forever fork from function generate genvar ground highz0 highz1 hypot idt idtmod if
ifnone inf initial initial_step inout input integer join laplace_nd laplace_np laplace_pz laplace_zd
laplace_zp large last_crossing limexp ln log macromodule max medium min module nand nature negedge net_resolution
nmos noise_table nor not notif0 notif1 or output parameter pmos posedge potential pow primitive pull0 pull1
pulldown pullup rcmos real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared sin sinh
slew small specify specparam sqrt strobe strong0 strong1 supply0 supply1 table tan tanh task time timer
tran tranif0 tranif1 transition tri tri0 tri1 triand trior trireg vectored wait wand weak0 weak1 while white_noise
units wire wor wreal xnor xor zi_nd zi_np zi_pd zi_pz zi_zd zi_zp electrical
""".split())


class ViewError(ValueError):
    pass


def _number(value):
    if isinstance(value, jinja2.Undefined):
        str(value)  # a strict undefined value raises here with its own name
    if isinstance(value, bool) or not isinstance(value, (int, float, numpy.floating)) or not math.isfinite(value):
        raise ViewError(f"a view value is not a finite number: {value!r}")
    return f"{float(value):.7g}"


def _positive(value):
    text = _number(value)
    if float(value) <= 0:
        raise ViewError(f"a view value must be positive, not {value!r}")
    return text


def _um(value):
    return f"{float(_number(value)):g}"


def environment(folder=None):
    loader = jinja2.FileSystemLoader(Path(folder)) if folder else TEMPLATES.loader
    env = jinja2.Environment(loader=loader, trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                             undefined=jinja2.StrictUndefined)
    env.filters.update(number=_number, positive=_positive, um=_um)
    return env


PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*(\S+?)(\s+from\s+\S+)?\s*;\s*$")


def check_view(name, text):
    """Every parameter line of a rendered view holds one finite number."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if re.match(r"^\s*parameter\b", line):
            match = PARAMETER.match(line)
            if not match:
                raise ViewError(f"{name}: line {number} is not a parameter with one value: {line.strip()}")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ViewError(f"{name}: line {number}: {match.group(2)} is not a number") from None
            if not math.isfinite(value):
                raise ViewError(f"{name}: line {number}: {match.group(2)} is not a finite number")
            count += 1
    if not count:
        raise ViewError(f"{name}: the view has no parameter")
    return text


def check_names(spec, names):
    for name in names:
        if name.lower() in VERILOG_A_WORDS:
            raise ViewError(f"{spec.cell}: {name} is a Verilog-A word and cannot name a net or unit of the view")


# resistor units


def unit_values(request, unit, library=None):
    stripe = kitmodel.resistor_stripe(request.width, request.length_of(unit.name), library)
    stripes = request.stripes_per_unit
    return {
        "name": unit.name,
        "nets": unit.nets,
        "body": stripes * stripe["rbody"],
        "heads": stripes * 2 * stripe["rhead"],
        "ohm": stripes * kitmodel.stripe_ohm(stripe, kit.TYPICAL_TEMP),
        "stripe": stripe,
    }


def head_coefficients(units):
    first = units[0]["stripe"]
    return {"head_tc1": first["head_tc1"], "head_tc2": first["head_tc2"], "head_tnom": first["head_tnom"]}


def effective_resistance(units, nets, one, other):
    """Resistance between two nets of a network of units, by the pseudo-inverse of its Laplacian."""
    index = {net: number for number, net in enumerate(nets)}
    laplacian = numpy.zeros((len(nets), len(nets)))
    for unit in units:
        a, b = (index[net] for net in unit["nets"])
        g = 1 / unit["ohm"]
        laplacian[a, a] += g
        laplacian[b, b] += g
        laplacian[a, b] -= g
        laplacian[b, a] -= g
    pick = numpy.zeros(len(nets))
    pick[index[one]], pick[index[other]] = 1, -1
    return float(pick @ numpy.linalg.pinv(laplacian) @ pick)


def connected(units, one, other):
    groups = {}

    def root(net):
        while groups.get(net, net) != net:
            net = groups[net]
        return net

    for unit in units:
        a, b = (root(net) for net in unit["nets"])
        if a != b:
            groups[a] = b
    return root(one) == root(other)


@dataclass
class Views:
    veriloga: str
    benches: dict


def resistor_array(spec, ports, source, env, folder):
    request = spec
    signal = [port for port in ports if port != "vss"]
    inner = [net for net in _nets(request) if net not in ports]
    check_names(spec, signal + inner + [unit.name for unit in request.units])
    units = [unit_values(request, unit) for unit in request.units]
    values = dict(cell=spec.cell, source=source, ports=ports, inner=inner, units=units, stripes=request.stripes_per_unit,
                  width=request.width, **head_coefficients(units))
    va = env.get_template("veriloga/resistor_array.va.j2").render(values)

    if len(signal) < 2:
        raise ViewError(f"{spec.cell}: the resistor bench needs two ports besides vss, the request has {len(signal)}")
    reference = signal[-1]
    nets = _nets(request)
    driven = []
    for port in signal[:-1]:
        if not connected(units, port, reference):
            raise ViewError(f"{spec.cell}: port {port} has no path through the units to port {reference}")
        nodes = []
        for other in ports:
            if other == port:
                nodes.append(f"drive_{port}")
            elif other == reference:
                nodes.append("ref")
            elif other == "vss":
                nodes.append("vss")
            else:
                nodes.append(f"open_{port}_{other}")
        driven.append({"name": port, "nodes": nodes, "expected": effective_resistance(units, nets, port, reference)})
    common = dict(cell=spec.cell, source=source, reference=reference, drop=RESISTOR_DROP, vref=VCM, temp=kit.TYPICAL_TEMP)
    bench = env.get_template("benches/resistor_array.sp.j2").render(common, driven=driven)
    first = driven[0]
    view_nodes = ["view_drive" if node == f"drive_{first['name']}" else ("view_" + node if node.startswith("open_") else node)
                  for node in first["nodes"]]
    model = env.get_template("benches/resistor_array_model.sp.j2").render(common, port=first, view_nodes=view_nodes)
    return Views(va, {spec.cell: bench, f"{spec.cell}_model": model})


def _nets(request):
    names = []
    for unit in request.units:
        names.extend(net for net in unit.nets if net not in names)
    return names


def mim_wires(spec, ports, wiring):
    """The drawn wiring between each pair of ports in port order, the plate term of the extraction left out."""
    wires = []
    for one, other in wiring.pairs():
        missing = [net for net in (one, other) if net not in ports]
        if missing:
            raise ViewError(f"{spec.cell}: the layout's net {missing[0]} is not a port of the view")
    for index, one in enumerate(ports):
        for other in ports[index + 1:]:
            if wiring.couplings.between(one, other):
                wires.append({"one": one, "other": other, "c": wiring.wire(one, other)})
    return wires


def mim(spec, ports, source, env, folder, wiring=None):
    """Without the layout's wiring the bench decks alone are made: the view carries the drawn wiring."""
    check_names(spec, ports + [group.name for group in spec.groups])
    unit = kitmodel.mim_unit(spec.w, spec.l)
    groups = []
    for group in spec.groups:
        nodes = [f"drive_{group.name}" if port == group.top else "0" for port in ports]
        groups.append({"name": group.name, "units": group.units, "top": group.top, "bottom": group.bottom,
                       "c": group.units * unit["c"], "nodes": nodes})
    values = dict(cell=spec.cell, source=source, ports=ports, groups=groups, w=spec.w, l=spec.l, ca=unit["ca"], dw=unit["dw_um"],
                  frequency=CAP_FREQUENCY)
    va = None
    if wiring is not None:
        va = env.get_template("veriloga/mim_array.va.j2").render(values, wires=mim_wires(spec, ports, wiring),
                                                                 unit_plate=wiring.unit)
    bench = env.get_template("benches/mim_array.sp.j2").render(values)
    first = groups[0]
    view_nodes = ["view_drive" if node == f"drive_{first['name']}" else node for node in first["nodes"]]
    model = env.get_template("benches/mim_array_model.sp.j2").render(values, group=first, view_nodes=view_nodes)
    return Views(va, {spec.cell: bench, f"{spec.cell}_model": model})


def switch_values(spec, folder):
    ron, origin = characterise.finger_ron(spec.device, spec.finger_w, spec.l, folder)
    return ron / spec.fingers, origin


def switches(spec, ports, source, env, folder):
    rsw, origin = switch_values(spec, folder)
    values = dict(cell=spec.cell, source=source, fingers=spec.fingers, device=spec.device, finger_w=spec.finger_w, l=spec.l,
                  vdd=kit.TYPICAL_VDD, temp=kit.TYPICAL_TEMP, source_v=VCM, drop=characterise.DROP, rsw=rsw, origin=origin,
                  polarity=kit.MOS[spec.device]["polarity"], vlogic=kit.TYPICAL_VDD / 2)
    va = env.get_template("veriloga/switch_pair.va.j2").render(values)
    bench = env.get_template("benches/switch_pair.sp.j2").render(values)
    model = env.get_template("benches/switch_pair_model.sp.j2").render(values)
    return Views(va, {spec.cell: bench, f"{spec.cell}_model": model})


def pnp(spec, ports, source, env, folder):
    check_names(spec, list(spec.ports))
    card = kitmodel.pnp(spec.device)
    values = dict(cell=spec.cell, source=source, device=spec.device, unit_count=spec.ratio[0], group_count=spec.ratio[1],
                  card=list(card.items()), unit_emitter=spec.unit_emitter, group_emitter=spec.group_emitter, base=spec.base,
                  collector=spec.collector, current=PNP_CURRENT)
    va = env.get_template("veriloga/pnp_tile.va.j2").render(values)
    bench = env.get_template("benches/pnp_tile.sp.j2").render(values)
    model = env.get_template("benches/pnp_tile_model.sp.j2").render(values)
    return Views(va, {spec.cell: bench, f"{spec.cell}_model": model})


def block_values(spec, folder):
    units = [unit_values(spec.resistors, unit) for unit in spec.resistors.units]
    steering = spec.steering
    rsw, origin = switch_values(steering, folder)
    rdump, dump_origin = characterise.finger_ron(spec.dump.device, spec.dump.w, spec.dump.l, folder)
    origins = origin if origin == dump_origin else f"{origin}; dump {dump_origin}"
    return dict(cell=spec.cell, units=units, stripes=spec.resistors.stripes_per_unit, width=spec.resistors.width,
                steering_fingers=steering.fingers, steering_device=steering.device, steering_w=steering.finger_w,
                steering_l=steering.l, dump_device=spec.dump.device, dump_w=spec.dump.w, dump_l=spec.dump.l,
                rsw=rsw, rdump=rdump, origin=origins, vrefp=VREFP, vrefm=VREFM, vcm=VCM, **head_coefficients(units))


def element(spec, ports, source, env, folder):
    values = block_values(spec, folder)
    by_net = {unit["nets"][0]: unit for unit in values["units"]}
    missing = [net for net in ("vrefp", "vrefm") if net not in by_net]
    if missing or [unit["nets"][1] for unit in (by_net.get("vrefp"), by_net.get("vrefm")) if unit] != ["np", "nm"]:
        raise ViewError(f"{spec.cell}: the element's view needs one unit from vrefp to np and one from vrefm to nm")
    values["units"] = [by_net["vrefp"], by_net["vrefm"]]
    va = env.get_template("veriloga/dac_element.va.j2").render(values, source=source)
    bench = env.get_template("benches/dac_element.sp.j2").render(values, source=source)
    return Views(va, {spec.cell: bench})


def dac(spec, ports, source, env, folder):
    values = block_values(spec, folder)
    count = spec.elements
    plus, minus = spec.names
    code = min(count, count // 2 + 2)
    view_ports = ["view_outp" if port == "outp" else "view_outn" if port == "outn" else port for port in ports]
    extra = dict(
        source=source, elements=count, code=code, ports=ports, view_ports=view_ports,
        data=[f"d_{k}" for k in range(count)], enables=[f"en_{k}" for k in range(count)],
        inner_p=[feedback_dac.own("np", k) for k in range(count)], inner_m=[feedback_dac.own("nm", k) for k in range(count)],
        plus=[f"{plus}_{k}" for k in range(count)], minus=[f"{minus}_{k}" for k in range(count)],
    )
    va = env.get_template("veriloga/feedback_dac.va.j2").render(values, **extra)
    bench = env.get_template("benches/feedback_dac.sp.j2").render(values, **extra)
    return Views(va, {spec.cell: bench})


# the attenuator's bench point: a differential input of 0.6 V around the virtual grounds, a middle step and trim word
ATTENUATOR_INPUT = 0.6


def attenuator_view(spec, ports, source, env, folder, trim_table=None, trim_source=None):
    """trim_table, {step: word} of one part, fixes the view's word at each step and the bench deck's trim inputs;
    without it the view takes the word from its trim inputs."""
    switch = spec.tap_switch
    ron, origin = characterise.finger_ron(switch.device, switch.finger_w, switch.l, folder)
    request = attenuator.array(spec, ron)
    units = {unit.name: unit_values(request, unit) for unit in request.units}
    sides = [(pin, out, [units[f"{name}_{step}"] for step in range(spec.steps + 1)])
             for (pin, name, _), out in zip(requests.ATTENUATOR_SIDES, ("outp", "outn"))]
    step = spec.steps // 2 - 1
    word = 2 ** switch.trim_bits // 2 - 1 if trim_table is None else trim_table[step]
    fixed = [-1 if trim_table is None else trim_table[each] for each in range(spec.steps + 1)]
    view_ports = ["view_outp" if port == "outp" else "view_outn" if port == "outn" else port for port in ports]
    values = dict(
        cell=spec.cell, source=source, ports=ports, view_ports=view_ports, sides=sides, steps=spec.steps,
        step_nets=attenuator.step_nets(spec), trim_nets=attenuator.trim_nets(spec), stripes=request.stripes_per_unit,
        width=request.width, device=switch.device, finger_w=switch.finger_w, l=switch.l, base=switch.base_fingers,
        ron=ron, origin=origin, step=step, word=word, vcm=VCM, drive=ATTENUATOR_INPUT / 2, fixed=fixed,
        trim_source=trim_source,
        levels=[(net, step >> bit & 1) for bit, net in enumerate(attenuator.step_nets(spec))]
        + [(net, word >> bit & 1) for bit, net in enumerate(attenuator.trim_nets(spec))],
        **head_coefficients(list(units.values())),
    )
    va = env.get_template("veriloga/attenuator.va.j2").render(values)
    bench = env.get_template("benches/attenuator.sp.j2").render(values)
    return Views(va, {spec.cell: bench})


MAKERS = {
    requests.ResistorArrayRequest: resistor_array,
    requests.SwitchPairRequest: switches,
    requests.PnpTileRequest: pnp,
    requests.ElementSpec: element,
    requests.FeedbackDacSpec: dac,
}


# requests whose Verilog-A view carries the wiring of the drawn layout, so it is made after the GDS
WIRED = (requests.MimArrayRequest,)


def make(spec, ports, source, folder, templates=None, trim_table=None, trim_source=None, wiring=None):
    """The Verilog-A view and the bench decks of one request, as text; nothing is written. A trim table applies
    to an attenuator alone, and the layout's wiring (sielay.wiring) to a MiM array alone, whose view is None
    without it."""
    env = environment(templates)
    try:
        if isinstance(spec, requests.AttenuatorSpec):
            views = attenuator_view(spec, list(ports), source, env, folder, trim_table, trim_source)
        elif isinstance(spec, WIRED):
            views = mim(spec, list(ports), source, env, folder, wiring)
        else:
            views = MAKERS[type(spec)](spec, list(ports), source, env, folder)
    except (ViewError, kitmodel.ModelError, characterise.CharacterisationError):
        raise
    except jinja2.TemplateError as error:
        raise ViewError(f"{spec.cell}: a view template cannot be rendered ({error})") from None
    except Exception as error:  # an expression of a template's own that fails while it renders
        raise ViewError(f"{spec.cell}: a view template cannot be rendered ({type(error).__name__}: {error})") from None
    if views.veriloga is not None:
        check_view(f"{spec.cell}.va", views.veriloga)
    return views
