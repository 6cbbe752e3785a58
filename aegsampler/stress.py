"""Terminal voltages of every npn13G2 and lv nMOS over a transient, and the
intrinsic Vce and emitter current of every npn13G2.

Run in a run folder, python3 -m aegsampler.stress FILE writes the ngspice
script that lists the nodes and currents for the stress bench to save.
"""

import ast
import operator
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from .measure import CLOCK_PERIOD, MeasurementError
from .netlist import logical_lines, read_devices

CARD_CELL = "npn13g2"
CONDUCTING = 0.1e-3
SETTLING_PERIODS = 2


def _node(waves, name):
    if name in ("0", "gnd!"):
        return 0.0
    key = f"v({name})"
    if key not in waves:
        raise MeasurementError(f"node {name} is not in the waveform file")
    return waves[key]


def needed_nodes(devices):
    return sorted({node for device in devices for node in device.pins.values() if node != "0"})


def stress_figures(waves, devices):
    """Return {figure: (value, device)} for vce, emitter-base reverse and lv pairs."""
    worst = {"vce_max_v": (-np.inf, None), "veb_reverse_max_v": (-np.inf, None), "lv_max_v": (-np.inf, None)}

    def keep(figure, value, path):
        if value > worst[figure][0]:
            worst[figure] = (float(value), path)

    npn = [d for d in devices if d.kind == "npn13g2"]
    lv = [d for d in devices if d.kind == "sg13_lv_nmos"]
    if not npn:
        raise MeasurementError("the netlist holds no npn13G2")
    if not lv:
        raise MeasurementError("the netlist holds no sg13_lv_nmos")

    for device in npn:
        collector, base, emitter = (_node(waves, device.pins[p]) for p in ("c", "b", "e"))
        keep("vce_max_v", np.max(collector - emitter), device.path)
        keep("veb_reverse_max_v", np.max(emitter - base), device.path)

    for device in lv:
        voltages = [_node(waves, device.pins[p]) for p in ("d", "g", "s", "b")]
        for first, second in combinations(voltages, 2):
            keep("lv_max_v", np.max(np.abs(first - second)), device.path)

    return worst


# spice expressions

_SUFFIXES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
              ast.UAdd: operator.pos}
_PAIR = re.compile(r"(\w+)=('[^']*'|\{[^}]*\}|[^\s'{}()]+)")


def _pairs(text):
    return {name.lower(): value for name, value in _PAIR.findall(text)}


def evaluate(text, scope=None, seen=()):
    """Value of a SPICE expression whose names are looked up in scope ({name: expression})."""
    scope = scope or {}
    source = str(text).strip().strip("'{}").strip().lower().replace("^", "**")

    def scaled(match):
        suffix = next((key for key in _SUFFIXES if match[3].startswith(key)), None)
        if suffix is None:
            raise MeasurementError(f"{text!r}: {match[0]} is not a number")
        return f"({match[1]}{match[2] or ''}*{_SUFFIXES[suffix]!r})"

    source = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(?!e[-+]?\d)([a-z]+)", scaled, source)
    try:
        tree = ast.parse(source, mode="eval").body
    except SyntaxError as error:
        raise MeasurementError(f"{text!r} is not an expression that can be evaluated") from error

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id in seen:
                raise MeasurementError(f"{node.id} is defined in terms of itself")
            if node.id not in scope:
                raise MeasurementError(f"{text!r}: {node.id} is not defined")
            return evaluate(scope[node.id], scope, (*seen, node.id))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            try:
                return float(_OPERATORS[type(node.op)](value(node.left), value(node.right)))
            except (ArithmeticError, TypeError) as error:
                raise MeasurementError(f"{text!r} cannot be evaluated ({error})") from error
        raise MeasurementError(f"{text!r} holds {ast.unparse(node)}, which cannot be evaluated")

    return value(tree)


# model card

@dataclass(frozen=True)
class Card:
    """The npn13G2 subcircuit as a run loads it: its transistor and collector resistances."""
    source: str
    element: str
    resistances: tuple
    scope: dict

    def collector_resistance(self, nx):
        """rcx + rci in ohms for nx emitters, at the run's hbt corner and the card's tnom."""
        scope = dict(self.scope, nx=repr(float(nx)))
        return sum(evaluate(text, scope) for text in self.resistances)


def _subcircuit(path, cell):
    ports, block = None, None
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, block = [word for word in words[2:] if "=" not in word], []
        elif block is not None and words[0] == ".ends":
            return ports, block
        elif block is not None:
            block.append(line)
    if block is not None:
        raise MeasurementError(f"{path}: .subckt {cell} has no .ends")
    return None


def _card(path, cell, params):
    found = _subcircuit(path, cell)
    if found is None:
        return None
    ports, block = found
    defaults, models, transistors = {}, {}, []
    for line in block:
        words = line.lower().split()
        if words[0] == ".param":
            defaults.update(_pairs(line))
        elif words[0] == ".model" and len(words) > 1:
            models[words[1]] = _pairs(line)
        elif words[0].startswith("q"):
            transistors.append(words)
    if len(transistors) != 1:
        raise MeasurementError(f"{path}: {cell} holds {len(transistors)} transistors, not one")
    transistor = transistors[0]
    model = next((word for word in transistor[1:] if word in models), None)
    if model is None:
        raise MeasurementError(f"{path}: the model of {transistor[0]} is not in {cell}")

    # [ic] of the inner transistor is the pin current only while nothing sits between them
    if not ports or transistor[1] != ports[0]:
        raise MeasurementError(f"{path}: the collector of {transistor[0]} is not the pin {ports[:1]} of {cell}")
    missing = [name for name in ("rcx", "rci") if name not in models[model]]
    if missing:
        raise MeasurementError(f"{path}: model {model} has no {', '.join(missing)}")
    defaults.pop("nx", None)
    return Card(str(path), transistor[0], (models[model]["rcx"], models[model]["rci"]), {**params, **defaults})


def _section(library, section):
    if not library.is_file():
        raise MeasurementError(f"{library}: no such model library")
    params, includes, inside, seen = {}, [], False, False
    for line in logical_lines(library.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
            inside = seen = True
        elif inside and keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            params.update(_pairs(line))
        elif inside and keyword.startswith(".inc") and len(words) > 1:
            includes.append(library.parent / words[1].strip("'\""))
    if not seen:
        raise MeasurementError(f"{library}: no section {section}")
    return params, includes


def read_card(deck, cell=CARD_CELL):
    """The card of cell in the model libraries that the run deck's .lib lines select."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"{deck}: no such deck")
    cards = []
    for line in logical_lines(deck.read_text(errors="replace")):
        match = re.fullmatch(r"""\.lib\s+['"]?([^'"\s]+)['"]?\s+(\S+)""", line, re.IGNORECASE)
        if not match:
            continue
        library = Path(match[1]) if Path(match[1]).is_absolute() else deck.parent / match[1]
        params, includes = _section(library, match[2].lower())
        for include in includes:
            if not include.is_file():
                raise MeasurementError(f"{library}: {include} is not there")
            if re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", include.read_text(errors="replace")):
                card = _card(include, cell, params)
                if card is not None:
                    cards.append(card)
    if not cards:
        raise MeasurementError(f"{deck}: none of the sections that it loads defines {cell}")
    if len(cards) > 1:
        raise MeasurementError(f"{deck}: {cell} is defined in {', '.join(card.source for card in cards)}")
    return cards[0]


# collector currents

def emitters(device):
    """Nx of an npn13G2 instance, from its own line."""
    if "nx" not in device.params:
        raise MeasurementError(f"{device.path} has no nx on its instance line")
    nx = evaluate(device.params["nx"])
    if not nx > 0:
        raise MeasurementError(f"{device.path} has nx {nx:g}")
    if "m" in device.params and evaluate(device.params["m"]) != 1:
        raise MeasurementError(f"{device.path} has m={device.params['m']}, which the stress figures do not handle")
    return nx


def current_save(device, card):
    return f"@{card.element[0]}.{device.path}.{card.element}[ic]"


def current_name(device, card):
    return f"i({current_save(device, card)})"


def npn_devices(devices):
    npn = [device for device in devices if device.kind == CARD_CELL]
    if not npn:
        raise MeasurementError("the netlist holds no npn13G2")
    return npn


def save_script(devices, card):
    """ngspice script that sets stress_nodes and stress_currents, the lists to save."""
    nodes = " ".join(f"v({node})" for node in needed_nodes(devices))
    currents = " ".join(current_save(device, card) for device in npn_devices(devices))
    return f"*ng_script\nset stress_nodes = ( {nodes} )\nset stress_currents = ( {currents} )\n"


def _period_mean(time, wave, start, period):
    inside = (time > start) & (time < start + period)
    points = np.concatenate(([start], time[inside], [start + period]))
    values = np.interp(points, time, wave)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / period)


def running_figures(waves, devices, card, period=CLOCK_PERIOD, settling=SETTLING_PERIODS):
    """Return {figure: (value, device, detail)} for the intrinsic Vce and the emitter current.

    Both start after the first settling clock periods, which still settle from the
    operating point; the current is averaged over each whole period after them."""
    time = waves["time"]
    start = settling * period
    count = int(np.floor(time[-1] / period * (1 + 1e-9))) - settling
    if count < 1 or time[0] > start:
        raise MeasurementError(f"the run from {time[0]:.4g} to {time[-1]:.4g} s holds no whole clock period "
                               f"after the first {settling}")
    late = time >= start * (1 - 1e-9)
    lowest = (np.inf, None, "")
    highest = (-np.inf, None, "")

    for device in npn_devices(devices):
        nx = emitters(device)
        name = current_name(device, card)
        if name not in waves:
            raise MeasurementError(f"the collector current of {device.path} ({name}) is not in the waveform file")
        current = waves[name]
        per_emitter = current / nx
        vce = _node(waves, device.pins["c"]) - _node(waves, device.pins["e"]) + 0 * time
        intrinsic = vce - current * card.collector_resistance(nx)

        conducting = late & (per_emitter >= CONDUCTING)
        if conducting.any():
            index = int(np.argmin(np.where(conducting, intrinsic, np.inf)))
            if intrinsic[index] < lowest[0]:
                detail = (f"nx {nx:g}, {per_emitter[index] * 1e3:.3f} mA per emitter, "
                          f"pin vce {vce[index]:.4f} V, at {time[index] * 1e12:.1f} ps")
                lowest = (float(intrinsic[index]), device.path, detail)

        means = [_period_mean(time, per_emitter, start + number * period, period) for number in range(count)]
        worst = int(np.argmax(means))
        if means[worst] * 1e3 > highest[0]:
            detail = (f"nx {nx:g}, period from {(start + worst * period) * 1e12:.0f} ps, "
                      f"peak {np.max(per_emitter[late]) * 1e3:.3f} mA per emitter")
            highest = (means[worst] * 1e3, device.path, detail)

    if lowest[1] is None:
        raise MeasurementError(f"no npn13G2 carries {CONDUCTING * 1e3:g} mA per emitter after the first "
                               f"{settling} clock periods")
    return {"vce_int_min_v": lowest, "ic_emitter_max_ma": highest}


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m aegsampler.stress FILE (in the run folder)", file=sys.stderr)
        return 2
    script = Path(argv[1])
    script.unlink(missing_ok=True)
    try:
        devices = read_devices("cells.spice", "run.sp")
        script.write_text(save_script(devices, read_card("run.sp")))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
