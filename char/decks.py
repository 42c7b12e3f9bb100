"""ngspice decks of the characteriser. A deck holds one copy of the cell for each side state, each with its own
supply source, so that one transient gives every side state's figures. A table deck sweeps its points with
alterparam and reset, so the models are read once per deck."""

from dataclasses import dataclass

# The kit's table index: input transitions (20% to 80%, ns) and loads (pF)
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# A straight ramp whose 20% to 80% time is the table's transition runs rail to rail in that time over 0.6.
RAMP_SHARE = 0.6

# Timing of a transient. An output edge is given 1 ns and 40 kOhm times its load to settle before the next edge,
# which is far more than the slowest edge of these cells needs.
START_S = 0.1e-9
SETTLE_S = 1e-9
SETTLE_OHM = 40e3
EDGE_S = 20e-12
LARGEST_STEP_S = 5e-12

# A three-state output that an enable arc turns on starts at the other rail, held there by a conductance that is
# released as the enable edge begins.
HOLD_SIEMENS = 1 / 650

MEASURE_CAPACITANCE_SLEW_NS = 0.3294
MEASURE_CAPACITANCE_LOAD_PF = 0.001


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def header(title, corner, netlist):
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        ".option method=gear",
        "",
    ])


def ports_of(netlist_text, cell):
    """The port order of the cell's subcircuit in the extracted netlist."""
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{cell}: the extracted netlist has no .subckt {cell}")


def instance(k, cell, ports, nets):
    """One copy of the cell; nets maps a port to its node, and the supplies get a source of their own."""
    nodes = [nets.get(port, f"{port.lower()}_{k}") for port in ports]
    return f"xdut_{k} {' '.join(nodes)} {cell}"


def pwl(points):
    return "pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"


class Deck:
    """Lines of one deck, with the measures that its control script runs at every point. A measure is a format
    string over the point's times (t1, t2, stop and the like), so that every window is a number in the deck."""

    def __init__(self, title, corner, netlist, ports, cell):
        self.corner, self.ports, self.cell = corner, ports, cell
        self.lines = [header(title, corner, netlist)]
        self.measures = []
        self.names = []

    def add(self, *lines):
        self.lines += lines

    def supplies(self, k):
        self.add(f"vvdd_{k} vdd_{k} 0 {self.corner.vdd}", f"vvss_{k} vss_{k} 0 0")

    def level(self, value):
        return self.corner.vdd if value else 0

    def measure(self, name, text):
        """A measure that sets the vector name, printed at every point."""
        self.measures.append(text)
        self.names.append(name)

    def text(self, points, plan):
        """The whole deck: for each point (a dict of parameter values), alterparam and reset, then a transient to
        plan(point)["stop"], at its "largest_step" where it gives one, or where plan gives no stop an operating point,
        then the measures and one line that names every measured value."""
        control = [".control", "set num_threads=1"]
        for index, point in enumerate(points):
            times = plan(point)
            for name, value in point.items():
                control.append(f"alterparam {name} = {value:.6g}")
            control.append("reset")
            if "stop" in times:
                largest = times.get("largest_step", LARGEST_STEP_S)
                control.append(f"tran {EDGE_S / 4:.4g} {times['stop']:.6g} 0 {largest:.4g}")
            else:
                control.append("op")
            control += [m.format(**{k: f"{v:.6g}" for k, v in times.items()}) for m in self.measures]
            values = " ".join(f"{name}=$&{name}" for name in self.names)
            control.append(f"echo point {index} {values}")
            control.append("destroy all")
        control += ["quit", ".endc", ".end", ""]
        return "\n".join(self.lines + control)
