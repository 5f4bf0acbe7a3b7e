#!/usr/bin/env python3
# Body-pin currents of tspc_div2 at 125 C in the low-power mode, by hand from the kit's junction model

import argparse
import ast
import csv
import math
import operator
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL, BENCH, ROW, UNIT = "tspc_div2", "bias", "bias_current_125c", "uA"
TEMPERATURE, VDD, VFBB = 125.0, 0.8, 0.4
NETLISTS = ("schematic", "layout")

# clock level: raw file, clock voltage
POINTS = {"low": ("bias_low.raw", 0.0), "high": ("bias_high.raw", VDD)}

# kit device: the pin that its body must sit on
DEVICES = {"sg13_lv_nmos": "VNB", "sg13_lv_pmos": "VPB"}
PINS = ("VNB", "VPB")
PORTS = ("CLK", "Q", "VDD", "VSS", "VNB", "VPB")

# the bench's bias sources and figures
SOURCES = {"VNB": "i(vnb)", "VPB": "i(vpb)"}
FIGURES = {"VNB": "ivnb_na", "VPB": "ivpb_na"}

# On the schematic at all seven corners (125 C) the hand figures came within 0.017 % of I(VNB) and
# 0.085 % of I(VPB), the trap-assisted tunnelling that they leave out. A factor of 2 is 50 to 100 %.
TOLERANCE = 0.005

# operating point: supply and bias within 1 mV, and no node further outside the rails than 50 mV
SETTLED, RAILS = 1e-3, 0.05

KBOL, QELE = 1.3806505e-23, 1.6021918e-19
EPSSI = 8.8541878176e-12 * 11.8
KELVIN = 273.15
COMPONENTS = ("bot", "sti", "gat")

# JUNCAP2 parameters and the range that the model uses unclipped
RANGES = {"trj": (-250.0, math.inf), "imax": (1e-12, math.inf),
          "cjorbot": (1e-12, math.inf), "cjorsti": (1e-18, math.inf), "cjorgat": (1e-18, math.inf),
          "vbirbot": (0.05, math.inf), "vbirsti": (0.05, math.inf), "vbirgat": (0.05, math.inf),
          "pbot": (0.05, 0.95), "psti": (0.05, 0.95), "pgat": (0.05, 0.95),
          "phigbot": (0.0, math.inf), "phigsti": (0.0, math.inf), "phiggat": (0.0, math.inf),
          "idsatrbot": (0.0, math.inf), "idsatrsti": (0.0, math.inf), "idsatrgat": (0.0, math.inf),
          "csrhbot": (0.0, math.inf), "csrhsti": (0.0, math.inf), "csrhgat": (0.0, math.inf),
          "xjunsti": (1e-9, math.inf), "xjungat": (1e-9, math.inf),
          "wot": (-math.inf, math.inf), "wvaro": (-math.inf, math.inf),
          "wvarl": (-math.inf, math.inf), "wvarw": (-math.inf, math.inf)}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
             ast.Lt: operator.lt, ast.LtE: operator.le, ast.Gt: operator.gt, ast.GtE: operator.ge,
             ast.Eq: operator.eq, ast.NotEq: operator.ne}
FUNCTIONS = {"floor": math.floor, "max": max, "min": min, "abs": abs, "sqrt": math.sqrt}


class Failure(Exception):
    pass


def shown(path):
    """A path inside the project relative to it, any other as given."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path} ({error})")


def finite(value, what, low=-math.inf, high=math.inf):
    if not (math.isfinite(value) and low <= value <= high):
        raise Failure(f"{what} is {value}, outside {low:g} to {high:g}")
    return value


# SPICE text

def spice_number(text, what):
    match = re.fullmatch(rf"({NUMBER})(meg|[afpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise Failure(f"cannot read {what} = {text}")
    return finite(float(match.group(1)) * SUFFIX[match.group(2) or ""], what)


def evaluate(text, names, what):
    """A SPICE parameter expression: numbers, names, arithmetic, comparisons, floor, max, min."""
    # Names get a prefix because the kit uses "as", a Python keyword.
    source = re.sub(r"(?<![\w.])([a-z_]\w*)", r"_\1", text.strip().strip("'{}").lower())

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id[1:] not in names:
                raise Failure(f"{what} = {text} names {node.id[1:]}, which is not set")
            return names[node.id[1:]]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id[1:] in FUNCTIONS
                and not node.keywords):
            return float(FUNCTIONS[node.func.id[1:]](*[walk(argument) for argument in node.args]))
        raise Failure(f"cannot evaluate {what} = {text}")

    try:
        return finite(walk(ast.parse(source, mode="eval")), what)
    except (SyntaxError, ZeroDivisionError, ValueError, TypeError, OverflowError):
        raise Failure(f"cannot evaluate {what} = {text}")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Failure(f"a continuation line opens the file: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(text):
    return [(name.lower(), value) for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)", text)]


def subcircuits(text):
    """name: (ports, element lines), for every subcircuit of a netlist."""
    found, body, name = {}, None, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if body is not None or len(fields) < 2:
                raise Failure(f"cannot read \"{line}\"")
            name, body = fields[1].lower(), []
            ports = [field for field in fields[2:] if "=" not in field]
        elif keyword == ".ends":
            if body is None:
                raise Failure(f".ends without .subckt: \"{line}\"")
            found[name] = (ports, body)
            body = None
        elif body is not None:
            body.append(line)
    if body is not None:
        raise Failure(f"subcircuit {name} has no .ends")
    return found


# kit

def corner_parameters(kit, process):
    text = read(kit / "libs.tech/ngspice/models/cornerMOSlv.lib")
    section = re.search(rf"^\.lib\s+mos_{process}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
    if not section:
        raise Failure(f"cornerMOSlv.lib has no section mos_{process}")
    names = {}
    for line in logical_lines(section.group(1)):
        if line.lower().startswith(".param"):
            for name, value in assignments(line[6:]):
                names[name] = spice_number(value, f"{name} of mos_{process}")
    return names


def model_card(kit, name, corner):
    """The junction and width parameters of one PSP model card, corner parameters applied."""
    for line in logical_lines(read(kit / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".model" and fields[1].lower() == name:
            card = dict(assignments(" ".join(fields[3:])))
            break
    else:
        raise Failure(f"sg13g2_moslv_parm.lib has no model {name}")

    def value(parameter, low=-math.inf, high=math.inf):
        if parameter not in card:
            raise Failure(f"model {name} has no {parameter}")
        return finite(evaluate(card[parameter], corner, f"{parameter} of {name}"), f"{parameter} of {name}", low, high)

    flags = {flag: value(flag) for flag in ("type", "swgeo", "swjuncap", "swjunasym", "swjunexp")}
    expected = {"swgeo": (1,), "swjuncap": (2, 3), "swjunasym": (0,), "swjunexp": (0,), "type": (1, -1)}
    for flag, allowed in expected.items():
        if flags[flag] not in allowed:
            raise Failure(f"model {name} has {flag} = {flags[flag]:g}, where the hand calculation knows {allowed}")
    return flags | {parameter: value(parameter, *limits) for parameter, limits in RANGES.items()}


class KitDevice:
    """The kit's wrapper subcircuit of a MOS device: defaults, and the branches that pick the PSP instance."""

    def __init__(self, kit, name):
        cells = subcircuits(read(kit / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"))
        if name not in cells:
            raise Failure(f"sg13g2_moslv_mod.lib has no subcircuit {name}")
        ports, self.body = cells[name]
        if [port.lower() for port in ports] != ["d", "g", "s", "b"]:
            raise Failure(f"subcircuit {name} has ports {ports}, not d g s b")
        self.name = name
        header = next(line for line in logical_lines(read(kit / "libs.tech/ngspice/models/sg13g2_moslv_mod.lib"))
                      if line.lower().split()[:2] == [".subckt", name])
        self.defaults = {key: spice_number(value, f"{key} of {name}") for key, value in assignments(header)}

    def instance(self, given, what):
        """Model name and evaluated PSP parameters for instance parameters given as numbers."""
        unknown = sorted(set(given) - set(self.defaults))
        if unknown:
            raise Failure(f"{what}: {self.name} has no parameter {', '.join(unknown)}")
        names = self.defaults | given
        stack, chosen = [], []
        for line in self.body:
            keyword = line.split()[0].lower()
            active = all(taken for taken, _ in stack)
            if keyword == ".if":
                stack.append((active and evaluate(line[3:], names, f"{self.name} {line}") != 0, active))
            elif keyword == ".else":
                if not stack:
                    raise Failure(f"{self.name}: .else without .if")
                taken, outer = stack.pop()
                stack.append((outer and not taken, outer))
            elif keyword == ".endif":
                if not stack:
                    raise Failure(f"{self.name}: .endif without .if")
                stack.pop()
            elif keyword.startswith("n") and active:
                chosen.append(line)
            elif keyword != ".include" and not keyword.startswith("n"):
                raise Failure(f"{self.name}: cannot read \"{line}\"")
        if stack:
            raise Failure(f"{self.name}: .if without .endif")
        if len(chosen) != 1:
            raise Failure(f"{what}: {self.name} gives {len(chosen)} PSP instances, not one")
        fields = chosen[0].split()
        if [field.lower() for field in fields[1:5]] != ["d", "g", "s", "b"]:
            raise Failure(f"{self.name}: the PSP instance is not on d g s b")
        parameters = {key: evaluate(value, names, f"{key} of {what}") for key, value in assignments(" ".join(fields[6:]))}
        for key in ("w", "l", "nf", "mult", "as", "ad", "ps", "pd"):
            if key not in parameters:
                raise Failure(f"{what}: the PSP instance of {self.name} has no {key}")
        return fields[5].lower(), parameters


# JUNCAP2

def bandgap_shift(kelvin):
    return -(7.02e-4 * kelvin * kelvin) / (1108.0 + kelvin)


def hyperbolic_minimum(x, x0, epsilon):
    return 0.5 * (x + x0 - math.sqrt((x - x0) ** 2 + 4.0 * epsilon * epsilon))


class Junction:
    """JUNCAP2 ideal and SRH currents of one model card at one temperature."""

    def __init__(self, card, celsius):
        reference = KELVIN + card["trj"]
        device = max(KELVIN + celsius, KELVIN - 250.0)
        ratio = device / reference
        self.thermal = KBOL / QELE * device
        thermal_reference = KBOL / QELE * reference
        self.imax = card["imax"]
        self.terms = {}
        for part in COMPONENTS:
            gap = card["phig" + part]
            scale = ratio ** 1.5 * math.exp(0.5 * ((gap + bandgap_shift(reference)) / thermal_reference
                                                    - (gap + bandgap_shift(device)) / self.thermal))
            unlimited = card["vbir" + part] * ratio - 2.0 * self.thermal * math.log(scale)
            builtin = unlimited + self.thermal * math.log(1.0 + math.exp((0.05 - unlimited) / self.thermal))
            depletion = EPSSI / card["cjorbot"] if part == "bot" else card["xjun" + part] * EPSSI / card["cjor" + part]
            self.terms[part] = {"scale": scale, "saturation": card["idsatr" + part] * scale * scale,
                                "builtin": builtin, "depletion": depletion, "grading": card["p" + part],
                                "reference": card["vbir" + part], "srh": card["csrh" + part]}

    def current(self, lengths, voltage):
        """Forward current (A) of a junction of bottom area and STI and gate edge lengths (m2, m, m)."""
        size = dict(zip(COMPONENTS, lengths))
        terms = {part: term for part, term in self.terms.items() if size[part] > 0}
        if not terms:
            return {"ideal": 0.0, "srh": 0.0}

        # linear above VMAX, where the ideal current reaches IMAX
        limits = [self.thermal * math.log(self.imax / (term["saturation"] * size[part]) + 1.0)
                  for part, term in terms.items() if term["saturation"] > 0]
        vmax = min(limits, default=1e8)
        if voltage < vmax:
            root = math.exp(0.5 * voltage / self.thermal)
            excess = root * root - 1.0
        else:
            excess = (1.0 + (voltage - vmax) / self.thermal) * math.exp(vmax / self.thermal)
            root = math.sqrt(excess)
            excess -= 1.0

        # a component of zero size stands in with the sum of the other two built-in voltages
        builtin = {part: term["builtin"] for part, term in self.terms.items()}
        lowest = min(sum(builtin[other] for other in COMPONENTS if other != part) if size[part] <= 0 else builtin[part]
                     for part in COMPONENTS)
        if voltage > 0:
            inverse = 1.0 / root
            psi = 2.0 * self.thermal * math.log(2.0 + inverse + math.sqrt((inverse + 1.0) * (inverse + 3.0)))
        else:
            psi = -voltage + 2.0 * self.thermal * math.log(2.0 * root + 1.0 + math.sqrt((1.0 + root) * (1.0 + 3.0 * root)))
        clamped = hyperbolic_minimum(voltage, lowest - psi, self.thermal)

        ideal = srh = 0.0
        for part, term in terms.items():
            ideal += size[part] * term["saturation"] * excess
            if term["srh"] == 0:
                continue
            span = term["builtin"] - clamped
            step = 1.0 - math.sqrt(1.0 - psi / span)
            width = step
            if term["grading"] != 0.5:
                width += (step * step * math.log(step) / (1.0 - step) + step) * (1.0 - 2.0 * term["grading"])
            depletion = term["depletion"] * (span / term["reference"]) ** term["grading"]
            srh += size[part] * term["srh"] * term["scale"] * (root - 1.0) * depletion * width
        return {"ideal": ideal, "srh": srh}


def geometry(card, parameters, what):
    """Bottom area and STI and gate edge lengths of the source and drain of one finger, and the finger count."""
    fingers = math.floor(max(parameters["nf"], 1.0) + 0.5)
    width = max(parameters["w"] / fingers, 1e-9)
    length = max(parameters["l"], 1e-9)
    offset = card["wvaro"] * (1.0 + card["wvarl"] * 1e-6 / length) * (1.0 + card["wvarw"] * 1e-6 / width)
    effective = max(width + offset - 2.0 * card["wot"], 1e-9)
    gate = effective if card["swjuncap"] == 3 else 0.0
    sides = {}
    for side, area, perimeter in (("s", "as", "ps"), ("d", "ad", "pd")):
        for key in (area, perimeter):
            finite(parameters[key], f"{key} of {what}", 0.0)
        sides[side] = (parameters[area] / fingers, max(parameters[perimeter] / fingers - gate, 0.0), effective)
    return sides, max(parameters["mult"] * fingers, 0.0)


# netlist and deck

def flatten(cells, cell, prefix, nets, what):
    """Devices of a cell as (name, model, {terminal: node}, parameter text)."""
    if cell not in cells:
        raise Failure(f"{what} holds no subcircuit {cell}")
    ports, body = cells[cell]
    local = dict(zip([port.lower() for port in ports], nets))
    node = lambda net: local.get(net.lower(), f"{prefix}.{net.lower()}")
    devices = []
    for line in body:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind in "rc":
            continue
        if kind != "x":
            raise Failure(f"{what}: {cell} holds \"{line}\", whose body current the hand calculation cannot give")
        nodes = [field for field in fields[1:] if "=" not in field]
        model, nodes = nodes[-1].lower(), nodes[:-1]
        if model in DEVICES:
            if len(nodes) != 4:
                raise Failure(f"{what}: {fields[0]} has {len(nodes)} terminals")
            terminals = dict(zip("dgsb", (node(net) for net in nodes)))
            text = " ".join(field for field in fields[1:] if "=" in field)
            devices.append((f"{prefix}.{fields[0].lower()}", model, terminals, text))
        elif model in cells:
            if len(nodes) != len(cells[model][0]):
                raise Failure(f"{what}: {fields[0]} joins {len(nodes)} nets to the {len(cells[model][0])} ports of {model}")
            devices += flatten(cells, model, f"{prefix}.{fields[0].lower()}", [node(net) for net in nodes], what)
        else:
            raise Failure(f"{what}: {fields[0]} is a {model}, whose body current the hand calculation cannot give")
    return devices


def deck(run):
    """MOS corner section, temperature and the cell's instance line of the run's deck."""
    path = run / "run.sp"
    sections, temperatures, instances = [], [], []
    for line in logical_lines(read(path)):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 3 and fields[1].endswith("cornerMOSlv.lib"):
            sections.append(fields[2].lower())
        elif keyword == ".temp" and len(fields) == 2:
            temperatures.append(spice_number(fields[1], f".temp of {path}"))
        elif keyword.startswith("x") and fields[-1].lower() == CELL:
            instances.append(fields)
    if len(sections) != 1 or len(temperatures) != 1 or len(instances) != 1:
        raise Failure(f"{path} has {len(sections)} cornerMOSlv.lib sections, {len(temperatures)} temperatures "
                      f"and {len(instances)} instances of {CELL}, not one each")
    return sections[0], temperatures[0], instances[0]


def corner_process(limits, corner):
    try:
        table = tomllib.loads(read(limits))
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"cannot read {limits} ({error})")
    match = [entry for entry in table.get("corner", []) if entry.get("name") == corner]
    if len(match) != 1 or "process" not in match[0]:
        raise Failure(f"{limits} has {len(match)} corners named {corner}")
    return match[0]["process"]


def read_point(path):
    """Vectors of a one-point ascii raw file from ngspice."""
    lines = read(path).splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise Failure(f"{path} has no Variables section")
    if header.get("Plotname") != "Operating Point" or header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise Failure(f"{path} is not one real operating point")
    try:
        count = int(header["No. Variables"])
        values = lines.index("Values:", index)
    except (KeyError, ValueError):
        raise Failure(f"{path} lacks its variable count or its Values section")
    names = []
    for line in lines[index + 1:values]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise Failure(f"{path}: cannot read the variable \"{line.strip()}\"")
        names.append(fields[1].lower())
    numbers = []
    for number, line in enumerate(lines[values + 1:]):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != (2 if number == 0 else 1):
            raise Failure(f"{path}: cannot read the value \"{line.strip()}\"")
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise Failure(f"{path}: cannot read the value \"{line.strip()}\"")
    if len(names) != count or len(numbers) != count or len(set(names)) != count:
        raise Failure(f"{path} holds {len(names)} variables and {len(numbers)} values, not {count} of each")
    table = np.array(numbers)
    if not np.isfinite(table).all():
        bad = [name for name, value in zip(names, table) if not math.isfinite(value)]
        raise Failure(f"{path} holds values that are not finite: {', '.join(bad)}")
    return dict(zip(names, table.tolist()))


def voltage(vectors, node, path):
    if node == "0":
        return 0.0
    name = f"v({node})"
    if name not in vectors:
        raise Failure(f"{path} has no {name}")
    value = vectors[name]
    if not -RAILS <= value <= VDD + RAILS:
        raise Failure(f"{path}: {name} is {value} V, outside the rails")
    return value


# hand calculation

class Hand:
    def __init__(self, kit, process, temperature, netlist, instance):
        corner = corner_parameters(kit, process)
        cells = subcircuits(read(netlist))
        if CELL not in cells:
            raise Failure(f"{netlist} holds no subcircuit {CELL}")
        ports = [port.upper() for port in cells[CELL][0]]
        top = [net.lower() for net in instance[1:-1]]
        if sorted(ports) != sorted(PORTS) or len(top) != len(ports):
            raise Failure(f"{netlist}: {CELL} has ports {' '.join(ports)}, and the run joins {len(top)} nets to them")
        self.pins = dict(zip(ports, top))
        prefix = instance[0].lower()
        self.problems = []
        self.devices = []
        models, junctions, wrappers = {}, {}, {}
        for name, kind, terminals, text in flatten(cells, CELL, prefix, top, netlist):
            pin = DEVICES[kind]
            # With rc extraction a net's other pieces are NET__N.
            if terminals["b"] != self.pins[pin] and not terminals["b"].startswith(f"{prefix}.{pin.lower()}__"):
                self.problems.append(f"{name} has its body on {terminals['b']}, not on {pin}")
            if kind not in wrappers:
                wrappers[kind] = KitDevice(kit, kind)
            given = {}
            for key, value in assignments(text):
                given[key] = (evaluate(value, {}, f"{key} of {name}") if value.startswith(("'", "{"))
                              else spice_number(value, f"{key} of {name}"))
            model, parameters = wrappers[kind].instance(given, name)
            if model not in models:
                models[model] = model_card(kit, model, corner)
            card = models[model]
            if (card["type"] > 0) != (pin == "VNB"):
                raise Failure(f"{name}: model {model} has type {card['type']:g}, while its body belongs on {pin}")
            celsius = temperature + parameters.get("dta", 0.0)
            if (model, celsius) not in junctions:
                junctions[model, celsius] = Junction(card, celsius)
            sides, multiplier = geometry(card, parameters, name)
            self.devices.append((name, pin, card["type"], terminals, sides, multiplier, junctions[model, celsius]))
        for pin in PINS:
            if not any(device[1] == pin for device in self.devices):
                raise Failure(f"{netlist}: {CELL} has no device whose body belongs on {pin}")

    def currents(self, vectors, path):
        """Signed source currents by hand, as ngspice gives them, with their ideal and srh parts."""
        totals = {pin: {"ideal": 0.0, "srh": 0.0} for pin in PINS}
        for name, pin, polarity, terminals, sides, multiplier, junction in self.devices:
            body = voltage(vectors, self.pins[pin], path)
            for side, lengths in sides.items():
                forward = polarity * (body - voltage(vectors, terminals[side], path))
                for part, value in junction.current(lengths, forward).items():
                    # NMOS forward current leaves VNB (negative source current), PMOS current enters VPB
                    totals[pin][part] -= polarity * multiplier * value
        return totals


def operating_point(vectors, pins, clock, path):
    expected = {pins["VDD"]: VDD, pins["VNB"]: VFBB, pins["VPB"]: VDD - VFBB, pins["CLK"]: clock}
    for net, level in expected.items():
        found = voltage(vectors, net, path)
        if abs(found - level) > SETTLED:
            raise Failure(f"{path}: v({net}) is {found:.4f} V, not {level:g} V")


def simulated(vectors, path):
    found = {}
    for pin, name in SOURCES.items():
        if name not in vectors:
            raise Failure(f"{path} has no {name}")
        found[pin] = vectors[name]
    return found


def printed(log):
    """Figures that the bench printed as name = number, once each."""
    found = {}
    for line in read(log).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in (*FIGURES.values(), "ibias_ua"):
            if match.group(1) in found:
                raise Failure(f"{log} prints {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Failure(f"{log}: {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in (*FIGURES.values(), "ibias_ua") if name not in found]
    if missing:
        raise Failure(f"{log} does not print {', '.join(missing)}")
    return found


def reported(values_csv, where):
    """bias_current_125c in uA as signoff recorded it, and the netlist it was measured on."""
    try:
        with Path(values_csv).open() as file:
            rows = [line for line in csv.DictReader(file) if line.get("row") == ROW and line.get("where") == where]
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise Failure(f"cannot read {values_csv} ({error})")
    if len(rows) != 1:
        raise Failure(f"{values_csv} has {len(rows)} values for {ROW} at {where}")
    line = rows[0]
    if line.get("unit") != UNIT:
        raise Failure(f"{ROW} at {where} is in {line.get('unit')}, not {UNIT}")
    if line.get("netlist") not in NETLISTS:
        raise Failure(f"{ROW} at {where} was measured on the {line.get('netlist')} netlist")
    try:
        value = float(line["value"])
    except (TypeError, ValueError):
        raise Failure(f"{ROW} at {where} is not a number: {line['value']}")
    return value, line["netlist"]


def compare(hand, found, tolerance=TOLERANCE):
    """Problems of signed currents {(level, pin): amperes}, simulated against hand."""
    problems = []
    for key in sorted(hand):
        level, pin = key
        own, theirs = hand[key], found.get(key, math.nan)
        if not (math.isfinite(own) and math.isfinite(theirs)):
            problems.append(f"I({pin}) clock {level}: {theirs} A simulated, {own} A by hand, not both finite")
        elif own == 0 or theirs == 0 or (own > 0) != (theirs > 0):
            problems.append(f"I({pin}) clock {level}: {theirs * 1e9:.4f} nA simulated, {own * 1e9:.4f} nA by hand, "
                            f"not of one sign")
        elif abs(theirs - own) > tolerance * abs(own):
            problems.append(f"I({pin}) clock {level}: {theirs * 1e9:.4f} nA simulated, {own * 1e9:.4f} nA by hand, "
                            f"{100 * abs(theirs / own - 1):.2f} % apart, more than {100 * tolerance:g} %")
    return problems


def magnitudes(hand):
    """The bench's figures from signed currents: each pin's largest magnitude (nA) and the largest sum (uA)."""
    figures = {FIGURES[pin]: 1e9 * max(abs(hand[level, pin]) for level in POINTS) for pin in PINS}
    figures["ibias_ua"] = 1e6 * max(sum(abs(hand[level, pin]) for pin in PINS) for level in POINTS)
    return figures


def compare_figures(own, theirs, source, tolerance=TOLERANCE):
    problems = []
    for name, value in theirs.items():
        if not (math.isfinite(value) and value > 0):
            problems.append(f"{name} in {source} is {value}, not a finite positive magnitude")
        elif abs(value - own[name]) > tolerance * own[name]:
            problems.append(f"{name} in {source} is {value:.6g}, {own[name]:.6g} by hand, "
                            f"{100 * abs(value / own[name] - 1):.2f} % apart, more than {100 * tolerance:g} %")
    return problems


def check(signoff, corner, kit, limits, netlist=None):
    """Printed lines and problems, or a Failure where the check cannot run."""
    where = f"{corner} temp={TEMPERATURE:g} vdd={VDD:g} vfbb={VFBB:g}"
    run = signoff / "spec" / BENCH / where.replace(" ", "_").replace("=", "_")
    if not kit.is_dir():
        raise Failure(f"the kit {kit} does not exist")
    process = corner_process(limits, corner)
    section, temperature, instance = deck(run)
    if section != f"mos_{process}":
        raise Failure(f"{run / 'run.sp'} takes cornerMOSlv.lib section {section}, not mos_{process} of corner {corner}")
    if temperature != TEMPERATURE:
        raise Failure(f"{run / 'run.sp'} runs at {temperature:g} C, not {TEMPERATURE:g} C")
    netlist = Path(netlist) if netlist else run / "cells.spice"
    hand = Hand(kit, process, temperature, netlist, instance)
    problems = list(hand.problems)

    value, measured = reported(signoff / "spec/values.csv", where)
    lines = [f"body-current run: {CELL} at {where} on {shown(netlist)}, section {section} of "
             f"{Path(os.path.abspath(kit)).name}/libs.tech/ngspice/models/cornerMOSlv.lib, "
             f"{ROW} measured by signoff on the {measured} netlist"]
    own, found = {}, {}
    for level, (name, clock) in POINTS.items():
        vectors = read_point(run / name)
        operating_point(vectors, hand.pins, clock, run / name)
        totals = hand.currents(vectors, run / name)
        for pin, current in simulated(vectors, run / name).items():
            own[level, pin] = totals[pin]["ideal"] + totals[pin]["srh"]
            found[level, pin] = current
            error = abs(current / own[level, pin] - 1) if own[level, pin] else math.inf
            lines.append(f"body-current clock {level}: I({pin}) {current * 1e9:.4f} nA simulated, "
                         f"{own[level, pin] * 1e9:.4f} nA by hand (ideal {totals[pin]['ideal'] * 1e9:.4f}, "
                         f"SRH {totals[pin]['srh'] * 1e9:.4f}), {100 * error:.3f} % apart")
    problems += compare(own, found)

    figures = magnitudes(own)
    problems += compare_figures(figures, printed(run / "run.log"), "run.log")
    problems += compare_figures(figures, {"ibias_ua": value}, "values.csv")
    lines.append(f"body-current figures: ivnb_na {figures['ivnb_na']:.4f}, ivpb_na {figures['ivpb_na']:.4f} and "
                 f"ibias_ua {figures['ibias_ua']:.6f} by hand, {ROW} {value:g} {UNIT} in values.csv")
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description="Body-pin currents of tspc_div2 by hand against signoff's bias run")
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/hantile"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit", help="the kit's folder, by default ihp-sg13g2 under $PDK_ROOT")
    parser.add_argument("--limits", default=str(ROOT / "signoff/hantile.limits.toml"))
    parser.add_argument("--netlist", help="the cell's netlist, by default the one that the run simulated")
    arguments = parser.parse_args()
    try:
        if arguments.kit:
            kit = Path(arguments.kit)
        elif os.environ.get("PDK_ROOT"):
            kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        else:
            raise Failure("no --kit given and PDK_ROOT is not set")
        lines, problems = check(Path(arguments.signoff), arguments.corner, kit, Path(arguments.limits),
                                arguments.netlist)
    except (Failure, ArithmeticError, ValueError) as error:
        print(f"body-current: FAIL, {error}")
        print("body-current: 0 passed, 1 failed")
        return 1
    for line in lines:
        print(line)
    for problem in problems:
        print(f"body-current: FAIL, {problem}")
    print(f"body-current: {0 if problems else 1} passed, {1 if problems else 0} failed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
