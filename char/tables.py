"""The decks of one cell at one corner, and how the values that they print become figures. Every deck is a Job:
its text, its points, and a reader that turns the values printed at each point into figures."""

from dataclasses import dataclass
from typing import Callable

from .decks import (EDGE_S, HOLD_SIEMENS, LOADS_PF, MEASURE_CAPACITANCE_LOAD_PF, MEASURE_CAPACITANCE_SLEW_NS,
                    RAMP_SHARE, SETTLE_OHM, SETTLE_S, SLEWS_NS, START_S, Deck, instance)


@dataclass
class Job:
    cell: str
    name: str
    text: str
    points: list
    read: Callable  # values printed at each point -> figures
    names: tuple = ()  # the values that every point prints

    @property
    def transients(self):
        """Transient analyses that the deck's control script runs, each tran line counted as often as the repeat
        blocks around it run it. An if block is counted as if it always ran."""
        count = 0
        blocks = []
        for line in self.text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0] == "repeat":
                blocks.append(int(words[1]))
            elif words[0] in ("if", "while", "foreach", "dowhile"):
                if words[0] != "if":
                    raise ValueError(f"{self.cell} {self.name}: a {words[0]} loop has no fixed count")
                blocks.append(1)
            elif words[0] == "end":
                blocks.pop()
            elif words[0] == "tran":
                times = 1
                for repeat in blocks:
                    times *= repeat
                count += times
        return count


TABLE_POINTS = [{"slew": s * 1e-9, "load": c * 1e-12} for s in SLEWS_NS for c in LOADS_PF]
SLEW_POINTS = [{"slew": s * 1e-9, "load": LOADS_PF[0] * 1e-12} for s in SLEWS_NS]
CAPACITANCE_POINTS = [{"slew": MEASURE_CAPACITANCE_SLEW_NS * 1e-9, "load": MEASURE_CAPACITANCE_LOAD_PF * 1e-12}]

PARAMETERS = [
    ".param slew=1.86e-11 load=1e-15",
    f".param ramp={{slew/{RAMP_SHARE}}}",
    f".param settle={{{SETTLE_S} + {SETTLE_OHM}*load}}",
    f".param t1={START_S}",
    ".param t2={t1 + ramp + settle}",
]


def times_of(point):
    """Edge times of a point: the related input leaves its rail at t1 and returns at t2. Energy windows start
    half an edge step before each edge, and the leakage after an edge is averaged over the last 0.3 ns before
    the next one."""
    ramp = point["slew"] / RAMP_SHARE
    settle = SETTLE_S + SETTLE_OHM * point["load"]
    t1 = START_S
    t2 = t1 + ramp + settle
    stop = t2 + ramp + settle
    return {"t1": t1, "t2": t2, "stop": stop, "ramp": ramp, "e1": t1 - EDGE_S / 2, "e2": t2 - EDGE_S / 2,
            "e3": stop - EDGE_S / 2, "l1": t2 - 0.3e-9, "l2": stop - 0.3e-9}


def other(direction):
    return "fall" if direction == "rise" else "rise"


def two_edge_source(name, node, vdd, first="rise"):
    a, b = (0, vdd) if first == "rise" else (vdd, 0)
    return f"{name} {node} 0 pwl(0 {a} {{t1}} {a} {{t1+ramp}} {b} {{t2}} {b} {{t2+ramp}} {a})"


def crossing(node, level, direction, count=1):
    return f"v({node}) val={level:.6g} {direction}={count}"


class CopyDeck(Deck):
    """A deck of copies of the cell, one for each side state, each with its own supplies and sources."""

    def copy(self, k, cell, levels, driven, output_node=None, load="{load}"):
        """Copy k with each input at its level, or driven by the source line that driven gives for it."""
        self.supplies(k)
        nets = {"VDD": f"vdd_{k}", "VSS": f"vss_{k}"}
        for pin in cell.inputs:
            nets[pin] = f"{pin.lower()}_{k}"
            source = f"v{pin.lower()}_{k}"
            if pin in driven:
                self.add(driven[pin](source, nets[pin]))
            else:
                self.add(f"{source} {nets[pin]} 0 {self.level(levels[pin])}")
        nets[cell.output] = output_node or f"out_{k}"
        if load is not None:
            self.add(f"cload_{k} {nets[cell.output]} 0 {load}")
        self.add(instance(k, cell.name, self.ports, nets))
        return nets

    def edge(self, k, edge, related, output, into, out, vdd):
        """Delay and slew of one output edge, and the supply charge and leakage of its window."""
        half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
        start, end = (low, high) if out == "rise" else (high, low)
        self.measure(f"d{edge}_{k}", f"meas tran d{edge}_{k} trig {crossing(related, half, into)} targ {crossing(output, half, out)}")
        self.measure(f"s{edge}_{k}", f"meas tran s{edge}_{k} trig {crossing(output, start, out)} targ {crossing(output, end, out)}")
        self.charge(k, edge)

    def charge(self, k, edge):
        window = ("{e1}", "{e2}") if edge == 1 else ("{e2}", "{e3}")
        quiet = ("{l1}", "{e2}") if edge == 1 else ("{l2}", "{e3}")
        self.measure(f"q{edge}_{k}", f"meas tran q{edge}_{k} integ i(vvdd_{k}) from={window[0]} to={window[1]}")
        self.measure(f"l{edge}_{k}", f"meas tran l{edge}_{k} avg i(vvdd_{k}) from={quiet[0]} to={quiet[1]}")


def energy(values, k, edge, times, vdd, load, output_rises):
    """Internal energy of one edge in joules: the supply's energy over the edge's window, less the leakage over
    the window and, where the supply charges the load, the load's CV2."""
    window = (times["e2"] - times["e1"]) if edge == 1 else (times["e3"] - times["e2"])
    drawn = -vdd * values[f"q{edge}_{k}"]
    leaking = -vdd * values[f"l{edge}_{k}"] * window
    return drawn - leaking - (load * vdd * vdd if output_rises else 0.0)


def slowest(candidates):
    """The figures of the side state with the largest delay: (delay, slew, energy)."""
    return max(candidates, key=lambda c: c[0])


def combinational(cell, corner, netlist, ports, arc, index):
    """Both output edges of an arc from one transient: the related input rises at t1 and falls at t2."""
    deck = CopyDeck(f"{cell.name} {arc.related} to {cell.output}, {arc.sense}, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    first = "rise" if arc.sense == "positive_unate" else "fall"
    for k, side in enumerate(arc.sides):
        nets = deck.copy(k, cell, side, {arc.related: lambda name, node: two_edge_source(name, node, vdd)})
        deck.edge(k, 1, nets[arc.related], nets[cell.output], "rise", first, vdd)
        deck.edge(k, 2, nets[arc.related], nets[cell.output], "fall", other(first), vdd)

    def read(printed):
        table = {"rise": [], "fall": []}
        for point, values in zip(TABLE_POINTS, printed):
            times = times_of(point)
            for edge, out in ((1, first), (2, other(first))):
                table[out].append(slowest([
                    (values[f"d{edge}_{k}"], values[f"s{edge}_{k}"], energy(values, k, edge, times, vdd, point["load"], out == "rise"))
                    for k in range(len(arc.sides))]))
        return table

    return Job(cell.name, f"{arc.related}_{cell.output}_{index}", deck.text(TABLE_POINTS, times_of), TABLE_POINTS, read, tuple(deck.names))


def enable(cell, corner, netlist, ports, arc, index):
    """The enable input rises at t1 in every copy. Each copy's side state sets the level that the output takes,
    and the output is held at the other rail until the enable edge begins."""
    deck = CopyDeck(f"{cell.name} {arc.related} enables {cell.output}, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    directions = []
    for k, side in enumerate(arc.sides):
        out = "rise" if cell.evaluate(dict(side, **{arc.related: 1})) else "fall"
        directions.append(out)
        nets = deck.copy(k, cell, side, {arc.related: lambda name, node: f"{name} {node} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {vdd})"})
        start = 0 if out == "rise" else vdd
        deck.add(f"vhold_{k} hold_{k} 0 pwl(0 {HOLD_SIEMENS:.6g} {{t1}} {HOLD_SIEMENS:.6g} {{t1+1e-12}} 0)",
                 f"bhold_{k} {nets[cell.output]} 0 i=v(hold_{k})*(v({nets[cell.output]})-({start}))")
        deck.edge(k, 1, nets[arc.related], nets[cell.output], "rise", out, vdd)

    def read(printed):
        table = {"rise": [], "fall": []}
        for point, values in zip(TABLE_POINTS, printed):
            times = times_of(point)
            for k, out in enumerate(directions):
                table[out].append((values[f"d1_{k}"], values[f"s1_{k}"], energy(values, k, 1, times, vdd, point["load"], out == "rise")))
        return table

    return Job(cell.name, f"{arc.related}_{cell.output}_enable_{index}", deck.text(TABLE_POINTS, times_of), TABLE_POINTS, read, tuple(deck.names))


def disable(cell, corner, netlist, ports, arc, index):
    """The enable input falls at t1 while a source holds the output at mid-supply. The delay runs from the enable
    input's 50% crossing until the current that the cell drives into the source has fallen to 10% of its enabled
    value, and the transition is the time from 80% to 20% of it. The held output takes no load, so the figures
    are the same at every load."""
    deck = CopyDeck(f"{cell.name} {arc.related} disables {cell.output}, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    directions = []
    for k, side in enumerate(arc.sides):
        driven = cell.evaluate(dict(side, **{arc.related: 1}))
        # cell_rise of a disable arc leaves a low output, cell_fall a high one
        directions.append("fall" if driven else "rise")
        nets = deck.copy(k, cell, side, {arc.related: lambda name, node: f"{name} {node} 0 pwl(0 {vdd} {{t1}} {vdd} {{t1+ramp}} 0)"},
                         output_node=f"held_{k}", load=None)
        deck.add(f"vheld_{k} held_{k} 0 {vdd / 2:.6g}")
        deck.measure(f"on_{k}", f"meas tran on_{k} avg i(vheld_{k}) from=0 to={{t1}}")
        for share in (80, 20, 10):
            deck.measures.append(f"let level{share}_{k} = {share / 100}*on_{k}")
            deck.measure(f"c{share}_{k}", f"meas tran c{share}_{k} when i(vheld_{k})=$&level{share}_{k} td={{t1}} cross=1")

    def read(printed):
        table = {"rise": [], "fall": []}
        for point, values in zip(SLEW_POINTS, printed):
            times = times_of(point)
            for k, out in enumerate(directions):
                delay = values[f"c10_{k}"] - (times["t1"] + times["ramp"] / 2)
                table[out] += [(delay, values[f"c20_{k}"] - values[f"c80_{k}"], 0.0)] * len(LOADS_PF)
        return table

    def plan(point):
        times = times_of(point)
        return {**times, "stop": times["t2"]}

    return Job(cell.name, f"{arc.related}_{cell.output}_disable_{index}", deck.text(SLEW_POINTS, plan), SLEW_POINTS, read, tuple(deck.names))


def passive(cell, corner, netlist, ports, pin, sides=None, extra=lambda k, side: []):
    """Energy of an input that switches no output: the pin rises at t1 and falls at t2 in each side state, and
    the larger energy of the side states is taken for each edge. extra gives more lines for each copy, such as
    the .ic of a stored value."""
    deck = CopyDeck(f"{cell.name} {pin} switching no output, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    sides = cell.passive[pin] if sides is None else sides
    for k, side in enumerate(sides):
        deck.copy(k, cell, side, {pin: lambda name, node: two_edge_source(name, node, vdd)})
        deck.add(*extra(k, side))
        deck.charge(k, 1)
        deck.charge(k, 2)

    def read(printed):
        table = {"rise": [], "fall": []}
        for point, values in zip(SLEW_POINTS, printed):
            times = times_of(point)
            for edge, into in ((1, "rise"), (2, "fall")):
                table[into].append(max(energy(values, k, edge, times, vdd, 0.0, False) for k in range(len(sides))))
        return table

    return Job(cell.name, f"{pin}_passive", deck.text(SLEW_POINTS, times_of), SLEW_POINTS, read, tuple(deck.names))


def capacitance(cell, corner, netlist, ports):
    """Charge over swing of each input in every state of the other inputs, from the charge that its source
    delivers while it rises and while it falls, and of a three-state output with its driver off."""
    deck = CopyDeck(f"{cell.name} pin capacitance, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    copies = []
    k = 0
    for pin in cell.inputs:
        for state in cell.states():
            if state[pin]:
                continue
            deck.copy(k, cell, state, {pin: lambda name, node: two_edge_source(name, node, vdd)})
            source = f"v{pin.lower()}_{k}"
            copies.append((pin, dict((p, v) for p, v in state.items() if p != pin), k, source))
            k += 1
    if cell.enable:
        for state in cell.states():
            if state[cell.enable]:
                continue
            deck.add(two_edge_source(f"vz_{k}", f"z_{k}", vdd))
            deck.copy(k, cell, state, {}, output_node=f"z_{k}", load=None)
            copies.append((cell.output, dict(state), k, f"vz_{k}"))
            k += 1
    return capacitance_job(cell, deck, copies, vdd)


def capacitance_job(cell, deck, copies, vdd):
    """The job of a capacitance deck whose copies are (pin, side state, copy, source of the pin)."""
    for pin, side, k, source in copies:
        deck.measure(f"up_{k}", f"meas tran up_{k} integ i({source}) from={{e1}} to={{e2}}")
        deck.measure(f"down_{k}", f"meas tran down_{k} integ i({source}) from={{e2}} to={{e3}}")

    def read(printed):
        values = printed[0]
        out = {}
        for pin, side, k, source in copies:
            out.setdefault(pin, []).append({"side": side, "rise": -values[f"up_{k}"] / vdd, "fall": values[f"down_{k}"] / vdd})
        return out

    return Job(cell.name, "capacitance", deck.text(CAPACITANCE_POINTS, times_of), CAPACITANCE_POINTS, read, tuple(deck.names))


def leakage(cell, corner, netlist, ports):
    """Power of every source in each leakage state at the operating point. A three-state output that is off is
    held at the state's rail by a source, whose power is counted with the others."""
    deck = CopyDeck(f"{cell.name} leakage, {corner.name}", corner, netlist, ports, cell.name)
    vdd = corner.vdd
    states = cell.leakage_states()
    for k, state in enumerate(states):
        sources = [(f"vvdd_{k}", vdd)] + [(f"v{pin.lower()}_{k}", deck.level(state[pin])) for pin in cell.inputs]
        if cell.output in state:
            deck.add(f"vheld_{k} held_{k} 0 {deck.level(state[cell.output])}")
            deck.copy(k, cell, state, {}, output_node=f"held_{k}", load=None)
            sources.append((f"vheld_{k}", deck.level(state[cell.output])))
        else:
            deck.copy(k, cell, state, {}, load=None)
        power = " + ".join(f"{level:.6g}*i({name})" for name, level in sources)
        deck.measures.append(f"let p_{k} = -({power})")
        deck.names.append(f"p_{k}")

    def read(printed):
        return [(state, printed[0][f"p_{k}"]) for k, state in enumerate(states)]

    return Job(cell.name, "leakage", deck.text([{}], lambda point: {}), [{}], read, tuple(deck.names))
