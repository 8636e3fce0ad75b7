"""Typical values of the kit's device models, read from the kit's own ngspice library.

The views take their parameters from here: the library's `.lib tt` section is read with every file
it includes, its global `.param` statements and the `.param` and `.model` lines of one subcircuit
are evaluated as ngspice would at the typical corner with mismatch and process variation off, where
every random function (agauss, gauss, aunif, unif) gives its mean.
"""

import ast
import keyword
import math
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path


class ModelError(ValueError):
    pass


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's model library cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


ASSIGNMENT = re.compile(r"([A-Za-z_][\w.]*)\s*=(?!=)")


def _logical_lines(text):
    """Lines with continuations joined and comments removed, lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if lines:
                lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    return [line.lower() for line in lines]


def assignments(text):
    """name = value pairs of a parameter list, where a value may hold spaces, braces and calls."""
    starts = []
    depth = 0
    quote = False
    for index, char in enumerate(text):
        if char == "'":
            quote = not quote
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        elif not quote and depth == 0:
            match = ASSIGNMENT.match(text, index)
            if match and (index == 0 or not (text[index - 1].isalnum() or text[index - 1] in "_.")):
                starts.append(match)
    pairs = {}
    for number, match in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise ModelError(f"parameter {match.group(1)} has no value in '{text.strip()}'")
        pairs[match.group(1)] = value
    return pairs


def _mean(*args):
    if not args:
        raise ModelError("a random function without arguments")
    return args[0]


FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10,
    "abs": abs, "min": min, "max": max, "tanh": math.tanh, "pow": math.pow, "pwr": math.pow,
    "agauss": _mean, "gauss": _mean, "aunif": _mean, "unif": _mean,
}

OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
}


def evaluate(expression, lookup):
    """The value of a SPICE expression, with names resolved by lookup(name)."""
    text = expression.strip()
    while len(text) >= 2 and text[0] + text[-1] in ("{}", "''"):
        text = text[1:-1].strip()
    text = text.replace("^", "**").replace("{", "(").replace("}", ")")
    # a kit name may be a Python word, such as the bipolar model's is
    text = re.sub(r"\b(" + "|".join(keyword.kwlist) + r")\b", r"\1_", text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot read the expression '{expression}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            name = node.id[:-1] if node.id[:-1] in keyword.kwlist else node.id
            return lookup(name)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS and not node.keywords:
            return float(FUNCTIONS[node.func.id](*(value(arg) for arg in node.args)))
        raise ModelError(f"cannot evaluate '{ast.unparse(node)}' in '{expression}'")

    try:
        return value(tree)
    except (ZeroDivisionError, OverflowError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"'{expression}' has no value ({error})") from None


@dataclass
class Subckt:
    name: str
    pins: tuple
    defaults: dict
    params: dict
    models: dict
    elements: list


class Library:
    """The typical section of the kit's library, read once."""

    def __init__(self, path=None, section="tt"):
        self.path = Path(path) if path else default_library()
        self.section = section
        self.globals = {}
        self.subckts = {}
        self._values = {}
        self._busy = set()
        if not self.path.is_file():
            raise ModelError(f"{self.path}: the kit's model library is missing")
        self._read_section()

    def _read_section(self):
        lines = _logical_lines(self.path.read_text(errors="replace"))
        inside = False
        found = False
        for line in lines:
            words = line.split()
            if words[0] == ".lib" and len(words) == 2:
                inside = words[1] == self.section
                found = found or inside
                continue
            if words[0] == ".endl":
                inside = False
                continue
            if not inside:
                continue
            if words[0] == ".param":
                self.globals.update(assignments(line[len(".param"):]))
            elif words[0] == ".include":
                self._read_file(self.path.parent / line.split(None, 1)[1].strip("'\""))
        if not found:
            raise ModelError(f"{self.path}: no section .lib {self.section}")

    def _read_file(self, path):
        if not path.is_file():
            raise ModelError(f"{path}: included by {self.path} section {self.section}, but missing")
        current = None
        for line in _logical_lines(path.read_text(errors="replace")):
            words = line.split()
            head = words[0]
            if head == ".subckt":
                pins = [word for word in words[2:] if "=" not in word]
                first_assignment = ASSIGNMENT.search(line)
                defaults = assignments(line[first_assignment.start():]) if first_assignment else {}
                pins = [pin for pin in pins if pin not in defaults and not pin.startswith("{")]
                current = Subckt(words[1], tuple(pins), defaults, {}, {}, [])
            elif head == ".ends":
                if current is not None:
                    self.subckts[current.name] = current
                current = None
            elif head == ".param":
                target = current.params if current is not None else self.globals
                target.update(assignments(line[len(".param"):]))
            elif head == ".model" and current is not None and len(words) >= 3:
                rest = line.split(None, 3)[3] if len(words) > 3 else ""
                current.models[words[1]] = (words[2], assignments(rest))
            elif current is not None and not head.startswith("."):
                current.elements.append(line)

    def global_value(self, name):
        name = name.lower()
        if name in self._values:
            return self._values[name]
        if name not in self.globals:
            raise ModelError(f"the kit's section {self.section} of {self.path} defines no parameter {name}")
        if name in self._busy:
            raise ModelError(f"parameter {name} of the kit refers to itself")
        self._busy.add(name)
        try:
            result = evaluate(self.globals[name], self.global_value)
        finally:
            self._busy.discard(name)
        self._values[name] = result
        return result

    def subckt(self, name):
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise ModelError(f"the kit's section {self.section} of {self.path} has no subcircuit {name}") from None

    def instance(self, name, **given):
        """Every .param of a subcircuit and every parameter of its models, for one instance."""
        sub = self.subckt(name)
        texts = dict(sub.defaults)
        texts.update({key.lower(): repr(float(value)) for key, value in given.items()})
        texts.update(sub.params)
        values = {}
        busy = set()

        def lookup(key):
            key = key.lower()
            if key in values:
                return values[key]
            if key not in texts:
                return self.global_value(key)
            if key in busy:
                raise ModelError(f"parameter {key} of {name} refers to itself")
            busy.add(key)
            values[key] = evaluate(texts[key], lookup)
            busy.discard(key)
            return values[key]

        params = {key: lookup(key) for key in texts}
        models = {}
        for model, (kind, entries) in sub.models.items():
            models[model] = (kind, {key: lookup_text(text, lookup, f"{name}: model {model} parameter {key}")
                                    for key, text in entries.items()})
        return params, models


def lookup_text(text, lookup, where):
    try:
        return evaluate(text, lookup)
    except ModelError as error:
        raise ModelError(f"{where}: {error}") from None


_LIBRARIES = {}


def library(path=None):
    key = str(path or default_library())
    if key not in _LIBRARIES:
        _LIBRARIES[key] = Library(key)
    return _LIBRARIES[key]


def need(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{where} has no {', '.join(missing)} in the kit's typical model")
    return [values[name] for name in names]


# res_xhigh_po: two heads and a body. The kit gives both a temperature coefficient model, but ngspice 45
# applies only the heads' (reshead): the body is a resistor whose value depends on its own voltage, and
# for such a resistor the resbody coefficients are left out (at w=1.41 l=20 one stripe reads 29,590.7 Ohm
# at 27 C and 29,580.9 Ohm at 85 C in ngspice 45, the heads' change alone)
def resistor_stripe(width, length, path=None):
    params, models = library(path).instance("sky130_fd_pr__res_xhigh_po", w=width, l=length, mult=1)
    where = f"res_xhigh_po at w={width:g} l={length:g}"
    rhead, rbody = need(params, ("rhead", "rbody"), where)
    head = models.get("reshead", (None, {}))[1]
    head_tc1, head_tc2, head_tnom = need(head, ("tc1", "tc2", "tnom"), f"{where} model reshead")
    return {"rhead": rhead, "head_tc1": head_tc1, "head_tc2": head_tc2, "head_tnom": head_tnom, "rbody": rbody}


def stripe_ohm(stripe, temp_c):
    """Resistance of one stripe at a temperature as ngspice 45 gives it at a small voltage: the body at
    its value, the heads with their temperature coefficients; the voltage coefficients are left out."""
    dh = temp_c - stripe["head_tnom"]
    head = stripe["rhead"] * (1 + stripe["head_tc1"] * dh + stripe["head_tc2"] * dh * dh)
    return 2 * head + stripe["rbody"]


# cap_mim_m3_1: the area coefficient times the drawn sides, each grown by the kit's dw
def mim_unit(w, l, path=None):
    params, _ = library(path).instance("sky130_fd_pr__cap_mim_m3_1", w=w, l=l, mult=1)
    (carea,) = need(params, ("carea",), f"cap_mim_m3_1 at w={w:g} l={l:g}")
    lib = library(path)
    return {"c": carea, "ca": lib.global_value("sw_cap_mim_ca"), "dw_um": lib.global_value("sw_cap_mim_dw") * 1e6}


# pnp: the Gummel-Poon DC parameters of the model card inside the device's subcircuit
PNP_DC = ("is", "bf", "ise", "ne", "nf", "var", "ikf", "nkf", "tikf1", "xti", "xtb", "eg", "tref", "tnf1", "tnf2")


def pnp(device, path=None):
    _, models = library(path).instance(device, mult=1)
    cards = [entries for kind, entries in models.values() if kind == "pnp"]
    if len(cards) != 1:
        raise ModelError(f"{device} holds {len(cards)} pnp model cards in the kit, not one")
    values = dict(zip(PNP_DC, need(cards[0], PNP_DC, f"{device} model card")))
    return values
