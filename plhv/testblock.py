"""A test block of a scope's row cells, a netlist that uses every one of them, and its row plan: python -m plhv.testblock ..."""

import argparse
import re
import sys
from pathlib import Path

from plhv.layout import row
from plhv.rows import Plan, RowError, read_widths, row_orientation, segments, write_plan

NAME = "testblock"
TRIM = "pl_inv_1"


class Netlist:
    def __init__(self, name):
        self.name = name
        self.inputs, self.outputs, self.wires = [], [], []
        self.instances = []  # (name, master, {pin: net})
        self.count = {}

    def taken(self, name):
        return name in self.inputs or name in self.outputs or name in self.wires

    def unique(self, prefix):
        while True:
            self.count[prefix] = self.count.get(prefix, -1) + 1
            name = f"{prefix}{self.count[prefix]}"
            if not self.taken(name):
                return name

    def bus(self, name, width):
        return [self.input(f"{name}{index}") for index in range(width)]

    def input(self, name):
        if self.taken(name):
            raise RowError(f"net {name} is declared twice")
        self.inputs.append(name)
        return name

    def wire(self, prefix):
        name = self.unique(prefix)
        self.wires.append(name)
        return name

    def add(self, master, prefix, pins):
        name = self.unique(prefix)
        self.instances.append((name, master, pins))
        return name

    def output(self, port, net):
        """Drive a port from a net by renaming the net, so that no buffer is needed."""
        self.wires.remove(net)
        self.outputs.append(port)
        for _, _, pins in self.instances:
            for pin, connected in pins.items():
                if connected == net:
                    pins[pin] = port

    def masters(self):
        return {master for _, master, _ in self.instances}

    def verilog(self):
        ports = self.inputs + self.outputs
        lines = [f"// {self.name}: written by plhv.testblock; regenerate, do not edit.",
                 f"module {self.name} ({', '.join(ports)});"]
        lines += [f"  input {port};" for port in self.inputs]
        lines += [f"  output {port};" for port in self.outputs]
        lines += [f"  wire {wire};" for wire in self.wires]
        for name, master, pins in self.instances:
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {master} {name} ({connections});")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


# Stages, one per cell

def inverter(netlist, net):
    out = netlist.wire("n")
    netlist.add("pl_inv_1", "inv", {"A": net, "Y": out})
    return out


def dual_rail(netlist, net):
    return net, inverter(netlist, net)


def xor2_cpl(netlist, a, b):
    y, y_n = netlist.wire("x"), netlist.wire("x")
    netlist.add("pl_xor2_cpl_1", "xor", {"A": a[0], "A_N": a[1], "B": b[0], "B_N": b[1], "Y": y, "Y_N": y_n})
    return y, y_n


def mux4(netlist, data, select):
    y = netlist.wire("m")
    pins = {f"D{index}": net for index, net in enumerate(data)}
    pins.update({"S0": select[0], "S1": select[1], "Y": y})
    netlist.add("pl_mux4_1", "mux", pins)
    return y


def drive(netlist, pair):
    """A pl_inv_4 on each rail with the rails crossed: the same dual-rail value, driven at the pass-input drive rule."""
    true, complement = pair
    y, y_n = netlist.wire("d"), netlist.wire("d")
    netlist.add("pl_inv_4", "drv", {"A": complement, "Y": y})
    netlist.add("pl_inv_4", "drv", {"A": true, "Y": y_n})
    return y, y_n


def buffer(netlist, pair):
    """A pl_buf_2 on each rail of a select pair, as in the register bank's select trees."""
    found = []
    for net in pair:
        out = netlist.wire("b")
        netlist.add("pl_buf_2", "buf", {"A": net, "Y": out})
        found.append(out)
    return tuple(found)


def register(netlist, data, clock, reset):
    """A flip-flop whose Q and Q_N make a dual rail."""
    q, q_n = netlist.wire("q"), netlist.wire("q")
    netlist.add("pl_dfrbp_1", "reg", {"D": data, "CLK": clock, "RESET_B": reset, "Q": q, "Q_N": q_n})
    return q, q_n


def mux4_cpl(netlist, data, select):
    y, y_n = netlist.wire("r"), netlist.wire("r")
    pins = {}
    for index, (true, complement) in enumerate(data):
        pins[f"D{index}"], pins[f"D{index}_N"] = true, complement
    for index, (true, complement) in enumerate(select):
        pins[f"S{index}"], pins[f"S{index}_N"] = true, complement
    pins.update({"Y": y, "Y_N": y_n})
    netlist.add("pl_mux4_cpl_1", "cmux", pins)
    return y, y_n


def build(cells=None):
    """Inverters make the inputs' dual rails, a tree of CPL XORs takes their parity, and the static mux
    reads the first XOR level. Two flip-flops feed a CPL XOR from Q and Q_N, and two more the selects of
    a CPL mux that reads the first XOR level.

    Where the cells include them (all but the central scope), a pl_inv_4 on each rail stands between the
    first two flip-flops and their XOR, as the drive rule for pass inputs asks, and a pl_buf_2 on each
    rail between the other two and the mux's selects.
    """
    has = (lambda cell: True) if cells is None else (lambda cell: cell in cells)
    netlist = Netlist(NAME)
    a = [dual_rail(netlist, net) for net in netlist.bus("a", 4)]
    b = [dual_rail(netlist, net) for net in netlist.bus("b", 4)]
    select = netlist.bus("s", 2)

    first = [xor2_cpl(netlist, left, right) for left, right in zip(a, b)]
    second = [xor2_cpl(netlist, first[0], first[1]), xor2_cpl(netlist, first[2], first[3])]
    parity = xor2_cpl(netlist, *second)
    netlist.output("parity", parity[0])
    netlist.output("parity_n", parity[1])

    netlist.output("mux", mux4(netlist, [y for y, _ in first], select))

    clock, reset = netlist.input("clk"), netlist.input("rst_n")
    stored = [register(netlist, net, clock, reset) for net in netlist.bus("c", 2)]
    if has("pl_inv_4"):
        stored = [drive(netlist, pair) for pair in stored]
    registered = xor2_cpl(netlist, *stored)
    netlist.output("reg_parity", registered[0])
    netlist.output("reg_parity_n", registered[1])

    selects = [register(netlist, net, clock, reset) for net in netlist.bus("sel", 2)]
    if has("pl_buf_2"):
        selects = [buffer(netlist, pair) for pair in selects]
    readback = mux4_cpl(netlist, first, selects)
    netlist.output("readback", readback[0])
    netlist.output("readback_n", readback[1])
    return netlist


# Rows

def fill(space, widths):
    """Trim inverters and spare taps that fill a stretch of free sites exactly."""
    inverter_sites, tap = widths[TRIM], widths[row.TAP_CELL]
    for taps in range(0, space // tap + 1):
        rest = space - taps * tap
        if rest % inverter_sites == 0:
            return rest // inverter_sites, taps
    raise RowError(f"{space} free sites cannot be filled with {TRIM} ({inverter_sites} sites) and {row.TAP_CELL} ({tap})")


def fits(space, width, widths):
    if width > space:
        return False
    try:
        fill(space - width, widths)
    except RowError:
        return False
    return True


def plan_rows(netlist, widths, stretches_per_row=1):
    """Rows of the netlist's cells in their order, each stretch between taps closed with a trim chain.

    There is no filler cell yet, and a gap of two sites breaks TGO.e or NW.b, so every stretch is
    filled exactly. The trim inverters form one chain from trim_in to trim_out, so that none of
    them floats, and a leftover that inverters cannot fill takes one or two spare taps.
    """
    sites = stretches_per_row * row.TAP_PITCH_SITES + row.TAP_SITES
    queue = [(name, master) for name, master, _ in netlist.instances]
    for name, master in queue:
        if master not in widths:
            raise RowError(f"no LEF macro for {master} ({name})")

    rows, chain = [], []
    spares = 0
    while queue:
        cells = []
        for start, stop in segments(sites):
            space = stop - start
            index = 0
            while index < len(queue):
                name, master = queue[index]
                if fits(space, widths[master], widths):
                    cells.append((name, master))
                    space -= widths[master]
                    queue.pop(index)
                else:
                    index += 1
            trims, taps = fill(space, widths)
            for _ in range(trims):
                chain.append(f"trim{len(chain)}")
                cells.append((chain[-1], TRIM))
            for _ in range(taps):
                cells.append((f"spare_tap{spares}", row.TAP_CELL))
                spares += 1
        if not any(master != row.TAP_CELL for _, master in cells):
            raise RowError("a cell is wider than the stretch between two taps")
        orientation = row_orientation(len(rows))
        flipped = {"N": "FN", "FS": "S"}[orientation]
        rows.append([(name, master, flipped if index % 2 else orientation) for index, (name, master) in enumerate(cells)])

    if chain:
        net = netlist.input("trim_in")
        for name in chain:
            out = netlist.wire("t")
            netlist.instances.append((name, TRIM, {"A": net, "Y": out}))
            net = out
        netlist.output("trim_out", net)
    return Plan(sites, rows, "testblock")


def library_cells(path):
    text = Path(path).read_text()
    match = re.search(r"^cells\s*=\s*\[([^\]]*)\]", text, re.M)
    if not match:
        raise RowError(f"{path}: no 'cells = [...]' list")
    return re.findall(r'"([^"]+)"', match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plhv.testblock")
    parser.add_argument("--cells", type=Path, required=True, help="scope file with the library's cell list")
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--verilog", type=Path, required=True)
    parser.add_argument("--plan", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        cells = library_cells(args.cells)
        widths = read_widths(args.lef)
        netlist = build(set(cells))

        # A row cell of the library without a stage stops the build, so that the routed block
        # never leaves a new cell out. Every cell needs a stage above and a line in build().
        missing = sorted(set(cells) - netlist.masters() - {row.TAP_CELL})
        if missing:
            raise RowError(f"the test block has no stage for {', '.join(missing)}; add one in plhv/testblock.py")
        strangers = sorted(netlist.masters() - set(cells))
        if strangers:
            raise RowError(f"the test block uses {', '.join(strangers)}, which {args.cells} does not list")
        plan = plan_rows(netlist, widths)
    except RowError as error:
        print(f"testblock: FAIL {error}", file=sys.stderr)
        return 1
    args.verilog.parent.mkdir(parents=True, exist_ok=True)
    args.verilog.write_text(netlist.verilog())
    write_plan(plan, args.plan)
    print(f"testblock: {len(netlist.instances)} cells in {len(plan.rows)} rows of {plan.sites} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
