"""The largest voltage across any two terminals of any device of a cell hierarchy, as ngspice lines for a bench."""

import re
from itertools import combinations

from .elements import SUPPORT_KINDS, TERMINALS, SizingError

KIT_PREFIX = "sky130_fd_pr__"
GROUND = ("0", "gnd")
BLOCK = "device voltage"
FIGURE = "device_voltage_v"
VECTOR = "device_pair_v"


def _lines(source, text):
    """(line number, words) of each statement, continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise SizingError(f"{source}, line {number}: a continuation line with nothing to continue")
            words[0] = words[0][1:]
            statements[-1][1].extend(word for word in words if word)
            continue
        statements.append((number, words))
    return statements


def read_cells(texts):
    """{cell: (ports, [(instance, nets, target)])} from SPICE texts holding only .subckt blocks of x instances."""
    cells = {}
    for source, text in texts.items():
        current = None
        for number, words in _lines(source, text):
            where = f"{source}, line {number}"
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise SizingError(f"{where}: .subckt inside {current}")
                if len(words) < 2:
                    raise SizingError(f"{where}: .subckt without a name")
                current = words[1].lower()
                if current in cells:
                    raise SizingError(f"{where}: {current} is defined twice")
                cells[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                if current is None:
                    raise SizingError(f"{where}: .ends outside a .subckt")
                current = None
            elif keyword.startswith("x") and current is not None:
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise SizingError(f"{where}: {words[0]} has no nets or no cell")
                cells[current][1].append((keyword, nodes[:-1], nodes[-1]))
            else:
                raise SizingError(f"{where}: cannot read '{' '.join(words)}' (only .subckt blocks of x instances)")
        if current is not None:
            raise SizingError(f"{source}: {current} has no .ends")
    return cells


def _device_terminals(target):
    """Terminal count of a kit device, or None for anything else."""
    if not target.startswith(KIT_PREFIX):
        return None
    element = SUPPORT_KINDS.get(target[len(KIT_PREFIX):])
    return TERMINALS[element] if element else None


def terminal_pairs(cells, top, nets, path, within=()):
    """{(node, node): device} for every pair of distinct nodes that some device of top sits across.

    nets are top's ports as the parent names them, path is top's instance path (empty for a bench's own circuit);
    the nodes are ngspice names.
    """
    if top not in cells:
        raise SizingError(f"{path or top}: there is no cell {top}")
    if top in within:
        raise SizingError(f"{path}: {top} holds itself")
    ports, instances = cells[top]
    if len(nets) != len(ports):
        raise SizingError(f"{path}: {top} has {len(ports)} ports, and its instance gives {len(nets)} nets")
    outside = dict(zip(ports, nets))

    def node(net):
        if net in GROUND:
            return "0"
        return outside.get(net, f"{path}.{net}" if path else net)

    pairs = {}
    for instance, inner, target in instances:
        nodes = [node(net) for net in inner]
        where = f"{path}.{instance}" if path else instance
        if target in cells:
            for pair, device in terminal_pairs(cells, target, nodes, where, (*within, top)).items():
                pairs.setdefault(pair, device)
            continue
        count = _device_terminals(target)
        if count is None:
            raise SizingError(f"{where}: {target} is neither a cell of the hierarchy nor a kit device")
        if len(nodes) != count:
            raise SizingError(f"{where}: {target} has {count} terminals, and the instance gives {len(nodes)}")
        for pair in combinations(sorted(set(nodes)), 2):
            pairs.setdefault(pair, where)
    return pairs


def _circuit(bench, text):
    """The bench's circuit without its title line and .control block."""
    body = text.split("\n", 1)[1] if "\n" in text else ""
    return re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", body)


def bench_cells(bench, text, cells, top):
    """cells with the bench's own .subckt blocks added and its top level as the cell named by the bench.

    The top level keeps every x instance, of top, of the bench's own subcircuits and of kit devices; its other
    elements are the bench's ideal sources and loads, which no rating covers.
    """
    circuit = _circuit(bench, text)
    blocks = re.findall(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*$", circuit)
    # a deck may stand in for a kit device with a subcircuit of its name, which counts as that device
    blocks = [block for block in blocks if not block.split()[1].lower().startswith(KIT_PREFIX)]
    own = read_cells({bench: "\n".join(blocks)}) if blocks else {}
    clash = sorted(own.keys() & cells.keys())
    if clash:
        raise SizingError(f"{bench}: its own .subckt {clash[0]} has the name of a cell")
    rest = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b[^\n]*$", "", circuit)
    instances = []
    for number, words in _lines(bench, rest):
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise SizingError(f"{bench}, line {number}: {words[0]} has no nets or no cell")
        instances.append((words[0].lower(), ["0" if net in GROUND else net for net in nodes[:-1]], nodes[-1]))
    found = [instance for instance in instances if instance[2] == top]
    if len(found) != 1:
        raise SizingError(f"{bench}: expected one instance of {top}, found {len(found)}")
    return {**cells, **own, bench: ([], instances)}, found[0][0], len(instances) > 1


def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def block_lines(bench, text, cells, top, source):
    """The block's lines: |v(a) - v(b)| over every point of the current plot for each pair, and their largest.

    A pair whose node is missing stays at -1, and the block then prints an error line in place of the figure.
    The block leaves no vector behind, so that a later linearize finds only the plot's own; the figure stays in the
    variable of its name for lines that judge it, and that variable is unset when the figure is not printed.
    """
    everything, instance, others = bench_cells(bench, text, cells, top)
    pairs = sorted(terminal_pairs(everything, bench, [], ""))
    if not pairs:
        raise SizingError(f"{bench}: {top} holds no device with two distinct nodes")
    held = f"{instance} and of the bench's own devices" if others else instance
    lines = [
        f"* written by `serac-miller netlist` from {source}; rerun it to rewrite these lines\n",
        f"* each of the {len(pairs)} terminal pairs of the devices of {held}, over every point of the current plot\n",
        f"let {VECTOR} = vector({len(pairs)}) * 0 - 1\n",
    ]
    for index, (first, second) in enumerate(pairs):
        lines.append(f"let {VECTOR}[{index}] = vecmax(abs({_voltage(first)} - {_voltage(second)}))\n")
    lines += [
        f"if vecmin({VECTOR}) < 0\n",
        f'  echo "error: a terminal pair of {instance} was not found, so {FIGURE} is not printed"\n',
        f"  unset {FIGURE}\n",
        "else\n",
        f"  let {FIGURE} = vecmax({VECTOR})\n",
        f'  echo "{FIGURE} = $&{FIGURE}"\n',
        f"  set {FIGURE} = $&{FIGURE}\n",
        f"  unlet {FIGURE}\n",
        "end\n",
        f"unlet {VECTOR}\n",
    ]
    return "".join(lines)


def block_text(bench, text, cells, top, source):
    """The bench with its device voltage block rewritten; the block must be there once."""
    begin, end = f"* begin {BLOCK}\n", f"* end {BLOCK}\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(end) < text.index(begin):
        raise SizingError(f"{bench}: expected one '{begin.strip()}' line and one '{end.strip()}' line after it")
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    return head + begin + block_lines(bench, text, cells, top, source) + end + tail
