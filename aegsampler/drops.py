"""Supply drops on the drawn vcc and gnd straps: python3 -m aegsampler.drops STRAPS CURRENTS."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

NETS = ("vcc", "gnd")
LAYERS = ("metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7")
LAYER_NAMES = {"metal6": "TopMetal1", "metal7": "TopMetal2"}

# Magic's SG13G2 extraction table, typical and worst, in mohm per square
SHEET_MOHM = {
    "metal1": (110, 135),
    "metal2": (88, 103),
    "metal3": (88, 103),
    "metal4": (88, 103),
    "metal5": (88, 103),
    "metal6": (18, 21),
    "metal7": (11, 15),
}
HOT = 1.3
PITCH_UM = 0.5
LIMIT_MV = 15.0

FIELDS = {"strap": 7, "via": 8, "pin": 7, "tap": 8}
CURRENT_LINE = re.compile(r"^\s*i_(vcc|gnd)_(\w+)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"\bmeas\w*\s+\w+\s+(i_(?:vcc|gnd)_\w+)\b.*\bfailed\b", re.IGNORECASE)

# grid snapping slack, in cells, for edges that sit on the grid up to rounding
SNAP = 1e-6


class DropsError(Exception):
    pass


def sheet_ohm(layer):
    return SHEET_MOHM[layer][1] * HOT * 1e-3


def layer_title(layer):
    return f"{layer} ({LAYER_NAMES[layer]})" if layer in LAYER_NAMES else layer


@dataclass(frozen=True)
class Record:
    kind: str
    net: str
    layer: str
    box: tuple
    where: str
    upper: str = ""
    block: str = ""


def number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise DropsError(f"{where}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise DropsError(f"{where}: '{token}' is not a finite number")
    return value


def layer_of(token, where):
    if token not in LAYERS:
        raise DropsError(f"{where}: unknown layer '{token}', expected one of {', '.join(LAYERS)}")
    return token


def parse_straps(text, name="straps"):
    """Records of a strap file, in file order."""
    records = []
    for count, raw in enumerate(text.splitlines(), start=1):
        where = f"{name} line {count}"
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tokens = line.split()
        kind = tokens[0]
        if kind not in FIELDS:
            raise DropsError(f"{where}: unknown keyword '{kind}'")
        if len(tokens) != FIELDS[kind]:
            raise DropsError(f"{where}: '{kind}' takes {FIELDS[kind] - 1} fields, found {len(tokens) - 1}")
        net = tokens[1]
        if net not in NETS:
            raise DropsError(f"{where}: unknown net '{net}', expected vcc or gnd")

        x1, y1, x2, y2 = (number(token, where) for token in tokens[-4:])
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box[2] - box[0] <= 0 or box[3] - box[1] <= 0:
            raise DropsError(f"{where}: the rectangle has no area")

        if kind == "via":
            lower = layer_of(tokens[2], where)
            upper = layer_of(tokens[3], where)
            if LAYERS.index(lower) >= LAYERS.index(upper):
                raise DropsError(f"{where}: a via's lower layer must lie below its upper layer")
            records.append(Record(kind, net, lower, box, where, upper=upper))
        elif kind == "tap":
            records.append(Record(kind, net, layer_of(tokens[3], where), box, where, block=tokens[2]))
        else:
            records.append(Record(kind, net, layer_of(tokens[2], where), box, where))
    if not records:
        raise DropsError(f"{name}: no records")
    return records


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DropsError(f"{path}: no such file")
    return path.read_text()


def read_straps(path):
    return parse_straps(read_text(path), str(path))


def parse_currents(text, name="currents"):
    """Block currents in A from the i_vcc_BLOCK and i_gnd_BLOCK lines of an ngspice log."""
    currents = {}
    for count, line in enumerate(text.splitlines(), start=1):
        where = f"{name} line {count}"
        failed = FAILED_MEASURE.search(line)
        if failed:
            raise DropsError(f"{where}: the measure of {failed.group(1)} failed")
        match = CURRENT_LINE.match(line)
        if not match:
            continue
        net, block, token = match.groups()
        value = number(token, where)
        if (net, block) in currents and currents[net, block] != value:
            raise DropsError(f"{where}: i_{net}_{block} is given twice with different values")
        currents[net, block] = value
    if not currents:
        raise DropsError(f"{name}: no i_vcc_ or i_gnd_ lines")
    return currents


def read_currents(path):
    return parse_currents(read_text(path), str(path))


def cell_span(low, high, origin, pitch):
    """Cell index range, relative to origin, that a rectangle side covers, rounded outward."""
    first = math.floor(low / pitch + SNAP)
    last = max(math.ceil(high / pitch - SNAP), first + 1)
    return first - origin, last - origin


class Grid:
    """One net's metal, one boolean plane a layer, square cells of one pitch."""

    def __init__(self, net, straps, pitch):
        self.net = net
        self.pitch = pitch
        self.origin = (
            min(math.floor(record.box[0] / pitch + SNAP) for record in straps),
            min(math.floor(record.box[1] / pitch + SNAP) for record in straps),
        )
        width = max(math.ceil(record.box[2] / pitch - SNAP) for record in straps) - self.origin[0]
        height = max(math.ceil(record.box[3] / pitch - SNAP) for record in straps) - self.origin[1]
        self.shape = (max(width, 1), max(height, 1))

        self.metal = {}
        for record in straps:
            plane = self.metal.setdefault(record.layer, np.zeros(self.shape, dtype=bool))
            plane[self.window(record.box)] = True

        # node numbers, layer by layer, -1 off the metal
        self.nodes = {}
        count = 0
        for layer in LAYERS:
            if layer in self.metal:
                plane = self.metal[layer]
                numbers = np.full(self.shape, -1, dtype=np.int64)
                numbers[plane] = np.arange(count, count + np.count_nonzero(plane))
                count += np.count_nonzero(plane)
                self.nodes[layer] = numbers
        self.count = count

    def window(self, box):
        x0, x1 = cell_span(box[0], box[2], self.origin[0], self.pitch)
        y0, y1 = cell_span(box[1], box[3], self.origin[1], self.pitch)
        x0, y0 = max(x0, 0), max(y0, 0)
        x1, y1 = min(x1, self.shape[0]), min(y1, self.shape[1])
        return slice(x0, max(x0, x1)), slice(y0, max(y0, y1))

    def covered(self, layer, box):
        """Node numbers of the layer's metal cells under a rectangle."""
        if layer not in self.nodes:
            return np.zeros(0, dtype=np.int64)
        numbers = self.nodes[layer][self.window(box)]
        return numbers[numbers >= 0]

    def joined(self, record):
        """Pairs of lower and upper nodes under a via rectangle."""
        window = self.window(record.box)
        lower = self.nodes.get(record.layer)
        upper = self.nodes.get(record.upper)
        for layer, numbers in ((record.layer, lower), (record.upper, upper)):
            if numbers is None or not np.any(numbers[window] >= 0):
                raise DropsError(f"{record.where}: the {self.net} via covers no {layer_title(layer)} strap")
        lower, upper = lower[window], upper[window]
        both = (lower >= 0) & (upper >= 0)
        if not np.any(both):
            raise DropsError(
                f"{record.where}: the {self.net} via has no cell where {record.layer} and {record.upper} overlap")
        return lower[both], upper[both]

    def resistors(self):
        """Conductance between neighbouring cells of each layer, as (first, second, siemens)."""
        firsts, seconds, conductances = [], [], []
        for layer, numbers in self.nodes.items():
            conductance = 1.0 / sheet_ohm(layer)
            for first, second in ((numbers[:-1, :], numbers[1:, :]), (numbers[:, :-1], numbers[:, 1:])):
                both = (first >= 0) & (second >= 0)
                firsts.append(first[both])
                seconds.append(second[both])
                conductances.append(np.full(np.count_nonzero(both), conductance))
        return np.concatenate(firsts), np.concatenate(seconds), np.concatenate(conductances)


def merged_nodes(count, pairs):
    """A label for every node, one label for nodes that vias join without resistance."""
    if not pairs:
        return np.arange(count), count
    first = np.concatenate([pair[0] for pair in pairs])
    second = np.concatenate([pair[1] for pair in pairs])
    links = sparse.coo_matrix((np.ones(first.size), (first, second)), shape=(count, count))
    merged, labels = csgraph.connected_components(links, directed=False)
    return labels, merged


def solve_net(net, records, currents, pitch=PITCH_UM):
    """Largest drop in V over each block's tap cells, and each block's current in A."""
    straps = [record for record in records if record.kind == "strap"]
    pins = [record for record in records if record.kind == "pin"]
    taps = [record for record in records if record.kind == "tap"]

    # every tapped block has a current, every current a tap
    tapped = sorted({record.block for record in taps})
    listed = sorted(block for other, block in currents if other == net)
    for block in tapped:
        if (net, block) not in currents:
            raise DropsError(f"{net}: no current i_{net}_{block} for the taps of {block}")
    for block in listed:
        if block not in tapped:
            raise DropsError(
                f"{net}: {block} carries {currents[net, block] * 1e3:.4g} mA but has no {net} tap")
    if not tapped:
        raise DropsError(f"{net}: no taps")
    if not straps:
        raise DropsError(f"{net}: no straps")
    if not pins:
        raise DropsError(f"{net}: no pin")

    grid = Grid(net, straps, pitch)
    pairs = [grid.joined(record) for record in records if record.kind == "via"]
    labels, count = merged_nodes(grid.count, pairs)

    first, second, conductance = grid.resistors()
    first, second = labels[first], labels[second]
    keep = first != second
    first, second, conductance = first[keep], second[keep], conductance[keep]
    mesh = sparse.coo_matrix((conductance, (first, second)), shape=(count, count)).tocsr()
    mesh = mesh + mesh.T
    laplacian = sparse.diags(np.asarray(mesh.sum(axis=1)).ravel()) - mesh

    held = np.zeros(count, dtype=bool)
    for record in pins:
        cells = grid.covered(record.layer, record.box)
        if not cells.size:
            raise DropsError(f"{record.where}: the {net} pin covers no {layer_title(record.layer)} strap")
        held[labels[cells]] = True

    # each block's current spread evenly over the metal cells of its taps
    cells_of = {block: [] for block in tapped}
    for record in taps:
        cells = grid.covered(record.layer, record.box)
        if not cells.size:
            raise DropsError(
                f"{record.where}: the {net} tap of {record.block} covers no {layer_title(record.layer)} strap")
        cells_of[record.block].append(labels[cells])
    injected = np.zeros(count)
    for block in tapped:
        cells = np.concatenate(cells_of[block])
        np.add.at(injected, cells, currents[net, block] / cells.size)

    parts, part = csgraph.connected_components(mesh, directed=False)
    pinned = np.zeros(parts, dtype=bool)
    pinned[part[held]] = True
    for block in tapped:
        loose = ~pinned[part[np.concatenate(cells_of[block])]]
        if np.any(loose):
            raise DropsError(f"{net}: a tap of {block} sits on metal that reaches no {net} pin")

    free = pinned[part] & ~held
    voltage = np.zeros(count)
    if np.any(free):
        reduced = laplacian.tocsr()[free][:, free].tocsc()
        solution = spsolve(reduced, injected[free])
        voltage[free] = np.atleast_1d(solution)
    if not np.all(np.isfinite(voltage)):
        raise DropsError(f"{net}: the resistor grid has no solution")

    return {block: (float(np.max(voltage[np.concatenate(cells_of[block])])), currents[net, block])
            for block in tapped}


def drops(records, currents, pitch=PITCH_UM):
    """Per net, each block's (largest drop in V, current in A)."""
    nets = [net for net in NETS
            if any(record.net == net for record in records) or any(other == net for other, _ in currents)]
    return {net: solve_net(net, [record for record in records if record.net == net], currents, pitch)
            for net in nets}


def worst(results):
    """Per net, the block with the largest drop."""
    return {net: max(blocks, key=lambda block: blocks[block][0]) for net, blocks in results.items()}


def sheet_sentence():
    groups = [("metal1", "metal1"), ("metal2", "metal2 to metal5"), ("metal6", "TopMetal1"),
              ("metal7", "TopMetal2")]
    parts = [f"{label} {sheet_ohm(layer) * 1e3:.1f}" for layer, label in groups]
    return (f"{', '.join(parts[:-1])} and {parts[-1]} mohm per square, "
            f"the worst column of Magic's SG13G2 table raised by {round((HOT - 1) * 100)} % for 105 C")


def rows(results):
    for net, blocks in results.items():
        for block in sorted(blocks):
            drop, current = blocks[block]
            yield net, block, current, drop


def text_report(results, limit_mv):
    lines = [f"{'net':<4} {'block':<18} {'current mA':>10} {'drop mV':>8}"]
    for net, block, current, drop in rows(results):
        lines.append(f"{net:<4} {block:<18} {current * 1e3:>10.3f} {drop * 1e3:>8.3f}")
    lines.append("")
    for net, block in worst(results).items():
        drop = results[net][block][0] * 1e3
        verdict = "over" if drop > limit_mv else "within"
        lines.append(f"worst {net} drop {drop:.3f} mV at {block}, {verdict} the {limit_mv:g} mV limit")
    lines.append(f"sheet resistance: {sheet_sentence()}")
    return "\n".join(lines)


def markdown(results, currents_name):
    lines = ["| net | block | current (mA) | drop (mV) |", "|---|---|---|---|"]
    for net, block, current, drop in rows(results):
        lines.append(f"| {net} | {block} | {current * 1e3:.2f} | {drop * 1e3:.2f} |")
    lines.append("")
    lines.append(f"The drops are solved on the drawn straps with the block currents of `{currents_name}` "
                 f"and a sheet resistance of {sheet_sentence()}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aegsampler.drops",
                                     description="Supply drops on the drawn vcc and gnd straps.")
    parser.add_argument("straps", help="strap file written by the top layout")
    parser.add_argument("currents", help="ngspice log of benches/supply.sp")
    parser.add_argument("--markdown", help="write the table here as Markdown")
    parser.add_argument("--pitch", type=float, default=PITCH_UM, help="grid pitch in um")
    parser.add_argument("--limit", type=float, default=LIMIT_MV, help="largest drop allowed in mV")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.pitch > 0:
            raise DropsError("the pitch must be positive")
        records = read_straps(arguments.straps)
        currents = read_currents(arguments.currents)
        results = drops(records, currents, arguments.pitch)
    except DropsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(text_report(results, arguments.limit))
    if arguments.markdown:
        Path(arguments.markdown).write_text(markdown(results, arguments.currents))
    over = [net for net, block in worst(results).items() if results[net][block][0] * 1e3 > arguments.limit]
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
