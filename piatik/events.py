# ----------------------------------------------------------------------------
# events.py   Mapped packetizer as XSPICE digital primitives
# ----------------------------------------------------------------------------

import os
import re
import sys
from bisect import bisect_right

from piatik.netlist import PORTS, SUPPLY, cell_order, cell_pins, kit_library, read_module

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SUBCIRCUIT = "packetizer_events"
OUTPUTS = ["data", "ring_en"]

SLEW          = 0.1         # ns, 20-80% at every cell input
PORT_LOAD     = 0.008       # pF of wiring on data and ring_en
SLEW_SPAN     = 0.6         # 20-80% of a full ramp
SHORTEST      = 1e-12       # s, bridges, inverters and the flip-flop's own clock delay
DIGITAL_NET   = "d_"


# ----------------------------------------------------------------------------
# Liberty reading
# ----------------------------------------------------------------------------

TOKEN = re.compile(r'\s+|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+|\\')


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"Liberty: cannot read {text[position:position + 40]!r}")
        position = match.end()
        word = match.group()
        if word.isspace() or word in ("\\\n", "\\"):
            continue
        yield word[1:-1] if word.startswith('"') else word


def parse_group(words, index, group):
    """Statements of one group up to its closing brace; returns the next index."""
    while index < len(words):
        name = words[index]
        if name == "}":
            return index + 1
        if words[index + 1] == ":":
            group.attributes[name] = words[index + 2]
            if words[index + 3] != ";":
                raise ValueError(f"Liberty: attribute {name} not ended by ';'")
            index += 4
            continue
        if words[index + 1] != "(":
            raise ValueError(f"Liberty: unexpected {words[index + 1]!r} after {name}")
        close = words.index(")", index + 2)
        arguments = [word for word in words[index + 2:close] if word != ","]
        index = close + 1
        if index < len(words) and words[index] == "{":
            child = Group(name, arguments)
            index = parse_group(words, index + 1, child)
            group.groups.append(child)
        else:
            group.complex[name] = arguments
            if index < len(words) and words[index] == ";":
                index += 1
    raise ValueError(f"Liberty: group {group.kind} {group.arguments} is not closed")


def read_cells(path, names):
    """The named cells of a Liberty file as groups; a missing cell fails."""
    with open(path) as handle:
        text = handle.read()
    cells = {}
    for name in names:
        match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not match:
            raise ValueError(f"{name} is not in {path}")
        depth, end = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, end)
            if not brace:
                raise ValueError(f"{name}: unbalanced braces in {path}")
            depth += 1 if brace.group() == "{" else -1
            end = brace.end()
        words = list(tokens(text[match.end():end]))
        cell = Group("cell", [name])
        parse_group(words, 0, cell)
        cells[name] = cell
    return cells


# ----------------------------------------------------------------------------
# Boolean functions
# ----------------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()])")


def parse_function(text, pins):
    """Expression tree of a Liberty function in !, &, |, ^ and parentheses.

    Any other operator (the +, * or postfix ' forms, a space for AND) and any
    name that is not an input pin fail. ^ beside & or | at the same level
    fails too, so that no precedence is assumed.
    """
    words = []
    position = 0
    while position < len(text.rstrip()):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise ValueError(f"function {text!r}: cannot read {text[position:]!r}")
        words.append(match.group(1))
        position = match.end()

    def operand(index):
        word = words[index] if index < len(words) else None
        if word == "!":
            tree, index = operand(index + 1)
            return ("not", tree), index
        if word == "(":
            tree, index = expression(index + 1)
            if index >= len(words) or words[index] != ")":
                raise ValueError(f"function {text!r}: unbalanced parentheses")
            return tree, index + 1
        if word is None or not re.fullmatch(r"[A-Za-z_]\w*", word):
            raise ValueError(f"function {text!r}: operand expected at {word!r}")
        if word not in pins:
            raise ValueError(f"function {text!r}: {word} is not an input pin")
        return ("pin", word), index + 1

    def expression(index):
        tree, index = operand(index)
        terms, operators = [tree], []
        while index < len(words) and words[index] in ("&", "|", "^"):
            operators.append(words[index])
            tree, index = operand(index + 1)
            terms.append(tree)
        if index < len(words) and words[index] != ")":
            raise ValueError(f"function {text!r}: unexpected {words[index]!r}")
        if "^" in operators and set(operators) != {"^"}:
            raise ValueError(f"function {text!r}: ^ beside & or | without parentheses")
        if not operators:
            return terms[0], index
        if operators[0] == "^":
            return ("xor", terms), index

        # & binds tighter than |
        products = [[terms[0]]]
        for operator, term in zip(operators, terms[1:]):
            if operator == "&":
                products[-1].append(term)
            else:
                products.append([term])
        return ("or", [product[0] if len(product) == 1 else ("and", product)
                       for product in products]), index

    tree, index = expression(0)
    if index != len(words):
        raise ValueError(f"function {text!r}: unexpected {words[index]!r}")
    return tree


def evaluate(tree, values):
    kind, content = tree
    if kind == "pin":
        return values[content]
    if kind == "not":
        return not evaluate(content, values)
    results = [evaluate(term, values) for term in content]
    if kind == "and":
        return all(results)
    if kind == "or":
        return any(results)
    return sum(results) % 2 == 1


def truth_table(function, inputs):
    """d_lut table_values, the first input being the index's least significant bit."""
    tree = parse_function(function, inputs)
    table = ""
    for index in range(2 ** len(inputs)):
        values = {pin: bool(index >> bit & 1) for bit, pin in enumerate(inputs)}
        table += "1" if evaluate(tree, values) else "0"
    return table


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

class Cell:
    """A kit cell as inputs, one output and either a function or a flip-flop."""

    def __init__(self, group):
        self.name = group.arguments[0]
        self.group = group
        pins = group.children("pin")
        if group.children("bus") or group.children("latch") or group.children("statetable"):
            raise ValueError(f"{self.name}: buses, latches and state tables are not translated")
        self.inputs = [pin.arguments[0] for pin in pins if pin.attributes.get("direction") == "input"]
        outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
        if len(outputs) != 1 or len(self.inputs) + 1 != len(pins):
            raise ValueError(f"{self.name}: only cells of inputs and one output are translated")
        self.output = outputs[0]
        self.capacitance = {pin.arguments[0]: float(pin.attributes["capacitance"])
                            for pin in pins if pin.attributes.get("direction") == "input"}
        function = self.output.attributes.get("function")
        if function is None:
            raise ValueError(f"{self.name}: output {self.output.arguments[0]} has no function")

        flops = group.children("ff")
        if not flops:
            self.flop = None
            self.table = truth_table(function, self.inputs)
            return
        self.table = None
        self.flop = self.read_flop(flops, function)

    def read_flop(self, flops, function):
        """clock, data and active-low clear pins of a rising-edge D flip-flop."""
        flop = flops[0]
        state, _ = flop.arguments
        attributes = dict(flop.attributes)
        clock = attributes.pop("clocked_on", "")
        data = attributes.pop("next_state", "")
        clear = attributes.pop("clear", None)
        if len(flops) != 1 or attributes or function != state:
            raise ValueError(f"{self.name}: only a D flip-flop with a clear is translated")
        if clock not in self.inputs or data not in self.inputs:
            raise ValueError(f"{self.name}: clock {clock!r} or data {data!r} is not a pin")
        match = re.fullmatch(r"!\s*(\w+)", clear or "")
        if not match or match.group(1) not in self.inputs:
            raise ValueError(f"{self.name}: clear {clear!r} is not an active-low pin")
        if len(self.inputs) != 3:
            raise ValueError(f"{self.name}: pins beyond clock, data and clear")
        return {"clock": clock, "data": data, "clear": match.group(1)}

    def arcs(self, table, related=None):
        """Every table of one kind on the output, from one pin or from all."""
        found = []
        for timing in self.output.children("timing"):
            pin = timing.attributes.get("related_pin")
            if related is not None and pin != related:
                continue
            found += timing.children(table)
        return found

    def delay(self, load, slew=SLEW, related=None):
        """Worst rise and fall delay (ns) from the given pin, or over every arc."""
        rises = [lookup(table, slew, load) for table in self.arcs("cell_rise", related)]
        falls = [lookup(table, slew, load) for table in self.arcs("cell_fall", related)]
        if not rises or not falls:
            raise ValueError(f"{self.name}: no rise and fall delay tables")
        return max(rises), max(falls)

    def transition(self, load, slew=SLEW):
        rises = [lookup(table, slew, load) for table in self.arcs("rise_transition")]
        falls = [lookup(table, slew, load) for table in self.arcs("fall_transition")]
        if not rises or not falls:
            raise ValueError(f"{self.name}: no transition tables")
        return max(rises), max(falls)


def numbers(arguments):
    return [float(value) for argument in arguments for value in argument.split(",") if value.strip()]


def lookup(table, slew, load):
    """Bilinear interpolation in a table of input transition by output load."""
    transitions = numbers(table.complex["index_1"])
    loads = numbers(table.complex["index_2"])
    values = numbers(table.complex["values"])
    if len(values) != len(transitions) * len(loads):
        raise ValueError(f"table {table.arguments}: {len(values)} values")

    def between(axis, value):
        index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, across = between(transitions, slew)
    column, down = between(loads, load)
    width = len(loads)

    def at(r, c):
        return values[r * width + c]

    top = at(row, column) * (1 - down) + at(row, column + 1) * down
    bottom = at(row + 1, column) * (1 - down) + at(row + 1, column + 1) * down
    return top * (1 - across) + bottom * across


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def seconds(value):
    return f"{max(value * 1e-9, SHORTEST):.4g}"


def convert(json_path, library_path, liberty_path):
    module, names = read_module(json_path)
    pins = cell_pins(library_path)
    instances = sorted(module["cells"].items(), key=lambda item: cell_order(item[0]))
    kinds = sorted({cell["type"] for _, cell in instances})
    for kind in kinds:
        if kind not in pins:
            raise ValueError(f"{kind} has no transistor subcircuit in {library_path}")
    cells = {name: Cell(group) for name, group in read_cells(liberty_path, kinds).items()}
    for kind, cell in cells.items():
        signals = [pin for pin in pins[kind] if pin not in SUPPLY]
        if sorted(signals) != sorted(cell.inputs + [cell.output.arguments[0]]):
            raise ValueError(f"{kind}: Liberty pins differ from the kit subcircuit's {signals}")

    # nets of every instance
    placed = []
    for instance, entry in instances:
        cell = cells[entry["type"]]
        nets = {}
        for pin in cell.inputs + [cell.output.arguments[0]]:
            if pin not in entry["connections"]:
                raise ValueError(f"{instance} ({cell.name}): pin {pin} is not connected")
            bit = entry["connections"][pin][0]
            if not isinstance(bit, int):
                raise ValueError(f"{instance} ({cell.name}): pin {pin} tied to constant {bit!r}")
            nets[pin] = names.get(bit, f"n{bit}")
        extra = set(entry["connections"]) - set(nets) - set(SUPPLY)
        if extra:
            raise ValueError(f"{instance} ({cell.name}): pins {sorted(extra)} not in the Liberty cell")
        placed.append((cell, nets))

    # loads
    load = {}
    for cell, nets in placed:
        for pin in cell.inputs:
            load[nets[pin]] = load.get(nets[pin], 0.0) + cell.capacitance[pin]
    for port in OUTPUTS:
        load[port] = load.get(port, 0.0) + PORT_LOAD
    drivers = [nets[cell.output.arguments[0]] for cell, nets in placed]
    inputs = [port for port in PORTS if port not in OUTPUTS]
    for port in OUTPUTS:
        if drivers.count(port) != 1:
            raise ValueError(f"{port} is driven by {drivers.count(port)} cells")
    for port in inputs:
        if port in drivers:
            raise ValueError(f"input {port} is driven by a cell")

    def digital(net):
        return DIGITAL_NET + net

    lines = [
        "* Generated by piatik/events.py from the Yosys netlist of rtl/packetizer.sv"
        " and the kit's tt Liberty, do not edit",
        f".subckt {SUBCIRCUIT} {' '.join(PORTS)} vdd vss",
        "",
        "* inputs at half the rail, with their pins' capacitance",
        f"ain [{' '.join(inputs)}] [{' '.join(digital(port) for port in inputs)}] threshold",
        f".model threshold adc_bridge(in_low={{vdd / 2}} in_high={{vdd / 2}}"
        f" rise_delay={SHORTEST:g} fall_delay={SHORTEST:g})",
    ]
    for port in inputs:
        if load.get(port, 0.0) > 0:
            lines.append(f"Cin_{port} {port} vss {load[port] * 1e3:.4g}f")

    # outputs as ramps of the driving cell's transition
    ramps = {}
    for cell, nets in placed:
        net = nets[cell.output.arguments[0]]
        if net in OUTPUTS:
            rise, fall = cell.transition(load[net])
            ramps[net] = (rise / SLEW_SPAN, fall / SLEW_SPAN)
    lines.append("")
    lines.append("* outputs as ramps of their cells' transitions into their loads")
    for port in OUTPUTS:
        rise, fall = ramps[port]
        lines.append(f"aout_{port} [{digital(port)}] [{port}] ramp_{port}")
        lines.append(f".model ramp_{port} dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd / 2}}"
                     f" t_rise={seconds(rise)} t_fall={seconds(fall)})")

    # flip-flops clear on the inverse of their reset pin
    clears = sorted({nets[cell.flop["clear"]] for cell, nets in placed if cell.flop})
    if clears:
        lines.append("")
        lines.append("* clears")
        lines.append(f".model clear d_inverter(rise_delay={SHORTEST:g} fall_delay={SHORTEST:g})")
    for net in clears:
        lines.append(f"aclear_{net} {digital(net)} {digital(net)}_clear clear")

    lines.append("")
    lines.append("* cells at their tt delays into their fanout")
    for number, (cell, nets) in enumerate(placed, start=1):
        output = nets[cell.output.arguments[0]]
        kind = cell.name.split("__")[-1]
        model = f"{kind}_{number}"

        # a bridged output crosses half the rail half a ramp after its event
        rise_shift, fall_shift = [ramp / 2 for ramp in ramps.get(output, (0.0, 0.0))]
        if cell.flop:
            rise, fall = cell.delay(load[output], related=cell.flop["clock"])
            lines.append(f"a{number} {digital(nets[cell.flop['data']])}"
                         f" {digital(nets[cell.flop['clock']])} NULL"
                         f" {digital(nets[cell.flop['clear']])}_clear {digital(output)} NULL {model}")
            lines.append(f".model {model} d_dff(clk_delay={SHORTEST:g} set_delay={SHORTEST:g}"
                         f" reset_delay={SHORTEST:g} rise_delay={seconds(rise - rise_shift)}"
                         f" fall_delay={seconds(fall - fall_shift)})")
            continue

        # XSPICE keeps a queued output event when a later input schedules an
        # earlier one, so a gate with a faster fall than rise can end a glitch
        # on the wrong level. Each gate therefore takes one delay, the mean.
        delay = sum(cell.delay(load[output])) / 2 - (rise_shift + fall_shift) / 2
        vector = " ".join(digital(nets[pin]) for pin in cell.inputs)
        lines.append(f"a{number} [{vector}] {digital(output)} {model}")
        lines.append(f".model {model} d_lut(table_values=\"{cell.table}\""
                     f" rise_delay={seconds(delay)} fall_delay={seconds(delay)})")

    lines.append(".ends")
    return "\n".join(lines) + "\n"


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return os.path.join(root, LIBERTY)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m piatik.events DESIGN.json OUTPUT.spice", file=sys.stderr)
        return 2
    text = convert(arguments[0], kit_library(), kit_liberty())
    with open(arguments[1], "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
