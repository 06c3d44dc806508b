"""Writes the synthesized sequencer as an ngspice subcircuit of XSPICE digital gates.

Input: the Yosys JSON netlist of `make logic`, mapped to the simple gates $_AND_, $_NAND_,
$_OR_, $_NOR_, $_XOR_, $_XNOR_, $_NOT_, $_BUF_ and the flip-flop $_DFF_PN0_ (rising clock,
reset to 0 while R is low). Each becomes the XSPICE primitive of the same function, whose
state ngspice saves and restores with the analog time step, so a rejected step can never
lose or repeat a switch edge. Output: one .subckt with the module's ports as digital nodes,
inputs first, in the order of the module's ports, the highest bit of a vector first.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells import port_bits  # noqa: E402  the same port order as the kit-cell netlist

# Yosys cell: (XSPICE model name, input pins in the order the primitive takes them)
GATES = {
    "$_AND_": ("seq_and", ["A", "B"]),
    "$_NAND_": ("seq_nand", ["A", "B"]),
    "$_OR_": ("seq_or", ["A", "B"]),
    "$_NOR_": ("seq_nor", ["A", "B"]),
    "$_XOR_": ("seq_xor", ["A", "B"]),
    "$_XNOR_": ("seq_xnor", ["A", "B"]),
    "$_NOT_": ("seq_inv", ["A"]),
    "$_BUF_": ("seq_buf", ["A"]),
}
VECTOR_GATES = {"seq_and", "seq_nand", "seq_or", "seq_nor", "seq_xor", "seq_xnor"}

# Delays: the flip-flop's 1 ns matches the d_cosim delay that the benches were built with;
# the gates' 0.1 ns keeps every next state settled long before the next edge of a 1 us
# clock; the port buffers only fan one net out to several ports.
MODELS = """\
.model seq_dff d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0
.model seq_and d_and rise_delay=0.1n fall_delay=0.1n
.model seq_nand d_nand rise_delay=0.1n fall_delay=0.1n
.model seq_or d_or rise_delay=0.1n fall_delay=0.1n
.model seq_nor d_nor rise_delay=0.1n fall_delay=0.1n
.model seq_xor d_xor rise_delay=0.1n fall_delay=0.1n
.model seq_xnor d_xnor rise_delay=0.1n fall_delay=0.1n
.model seq_inv d_inverter rise_delay=0.1n fall_delay=0.1n
.model seq_buf d_buffer rise_delay=0.1n fall_delay=0.1n
.model seq_port d_buffer rise_delay=1p fall_delay=1p
.model seq_one d_pullup
.model seq_zero d_pulldown"""


class NetlistError(Exception):
    pass


def convert(design, top):
    if top not in design.get("modules", {}):
        raise NetlistError(f"the netlist has no module {top}")
    module = design["modules"][top]
    lines, inputs, outputs = [], [], []
    nodes = {}          # Yosys bit -> node that carries it
    constants = {}      # "0" or "1" -> node

    def node_of(bit):
        if isinstance(bit, str):
            if bit not in ("0", "1"):
                raise NetlistError(f"a pin is tied to the undefined bit {bit!r}")
            if bit not in constants:
                constants[bit] = f"const{bit}"
                model = "seq_one" if bit == "1" else "seq_zero"
                lines.append(f"a{model[4:]} const{bit} {model}")
            return constants[bit]
        if bit not in nodes:
            nodes[bit] = f"n{bit}"
        return nodes[bit]

    # PORTS: an input port names its net; an output port is a buffer from its net,
    # because synthesis merges equal registers and one net may drive several ports.
    driven_ports = []
    for port_name, port in module["ports"].items():
        direction = port.get("direction")
        for node, bit in port_bits(port_name, port):
            if direction == "input":
                if isinstance(bit, str) or bit in nodes:
                    raise NetlistError(f"input {node} is not a net of its own")
                nodes[bit] = node
                inputs.append(node)
            elif direction == "output":
                outputs.append(node)
                driven_ports.append((node, bit))
            else:
                raise NetlistError(f"port {port_name} is {direction}; the sequencer has inputs and outputs only")
    if len(set(inputs + outputs)) != len(inputs + outputs):
        raise NetlistError("two ports share a node name")

    # CELLS
    needs_reset_inverter = set()
    driven = set()
    read = set()
    for count, (cell_name, cell) in enumerate(module["cells"].items(), 1):
        kind = cell["type"]
        pins = cell["connections"]

        def single(pin):
            bits = pins.get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{cell_name} ({kind}) has no single bit on pin {pin}")
            return bits[0]

        if kind == "$_DFF_PN0_":
            # d_dff resets while its reset input is high, so R (active low) goes through one inverter
            reset = single("R")
            needs_reset_inverter.add(reset)
            read |= {node_of(single("D")), node_of(single("C")), node_of(reset)}
            q = single("Q")
            if isinstance(q, str):
                raise NetlistError(f"{cell_name} drives the constant {q}")
            lines.append(f"a{count} {node_of(single('D'))} {node_of(single('C'))} null "
                         f"{node_of(reset)}_b {node_of(q)} null seq_dff")
            driven.add(node_of(q))
        elif kind in GATES:
            model, inputs_of_gate = GATES[kind]
            y = single("Y")
            if isinstance(y, str):
                raise NetlistError(f"{cell_name} drives the constant {y}")
            ins = [node_of(single(pin)) for pin in inputs_of_gate]
            read |= set(ins)
            if model in VECTOR_GATES:
                lines.append(f"a{count} [{' '.join(ins)}] {node_of(y)} {model}")
            else:
                lines.append(f"a{count} {' '.join(ins)} {node_of(y)} {model}")
            driven.add(node_of(y))
        else:
            raise NetlistError(f"{cell_name} is a {kind}, which has no XSPICE primitive here")
        unknown = set(pins) - {"A", "B", "C", "D", "Q", "R", "Y"}
        if unknown:
            raise NetlistError(f"{cell_name} ({kind}) has pins {sorted(unknown)} that its primitive lacks")

    for bit in sorted(needs_reset_inverter, key=str):
        lines.append(f"a{node_of(bit)}_inv {node_of(bit)} {node_of(bit)}_b seq_inv")
    for node, bit in driven_ports:
        lines.append(f"a{node}_port {node_of(bit)} {node} seq_port")

    driven |= set(constants.values()) | set(inputs)
    for node, bit in driven_ports:
        if node_of(bit) not in driven:
            raise NetlistError(f"output {node} has no driver")
    undriven = sorted(read - driven)
    if undriven:
        raise NetlistError(f"net {undriven[0]} is read but has no driver")

    header = [
        f"* Generated by logic/xspice.py from the Yosys netlist of {top} (make logic); do not edit.",
        f".subckt {top}_gates {' '.join(inputs + outputs)}",
    ]
    return "\n".join(header + lines + [MODELS, f".ends {top}_gates", ""])


def main(argv):
    if len(argv) != 3:
        print("usage: xspice.py NETLIST.json TOP OUTPUT.spice", file=sys.stderr)
        return 2
    netlist, top, output = argv
    try:
        text = convert(json.loads(Path(netlist).read_text()), top)
    except (NetlistError, KeyError, ValueError) as error:
        print(f"xspice.py: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
