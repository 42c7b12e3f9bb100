"""Decks of a latch or flip-flop. The stored value is loaded with .ic on the inner storage nodes, so that every
transient holds only the edges that it measures. Setup and hold come from a bisection in the deck's own control
script: each grid point starts from a bracket around the result of the grid point before it, checks both ends of
the bracket and halves it a fixed number of times, and the end that keeps the cell working is the figure."""

from .cells import Arc, Sequential
from . import decks
from .decks import EDGE_S, LOADS_PF, RAMP_SHARE, SETTLE_OHM, SETTLE_S, START_S, Deck, instance, pwl
from .run import CharError
from .sweep import DISTURBANCE, GROWTH, LATCH
from .tables import (PARAMETERS, TABLE_POINTS, CopyDeck, Job, capacitance_job, combinational, energy, passive,
                     times_of, two_edge_source)

# The kit's constraint index, for the data and the clock transition alike (ns)
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)

# Q carries the tdq bench's load while a constraint is searched.
SEARCH_LOAD_PF = 0.0234

# Halvings of each bracket. The first grid point's bracket is 500 ps wide, so eight halvings leave 1.95 ps. A later
# bracket between neighbours of the smallest transitions is 60 ps wide and leaves 0.25 ps, and one between the
# largest about 8 ps.
SEARCH_STEPS = 8

# Bracket of the first grid point (centre, half width) and the half width added to every later one. A later bracket
# also widens by half of the change in each ramp from the grid point before, because a slower edge moves its 50%
# crossing against the cell's switching threshold by at most that much.
SEED_S = {"setup": (0.1e-9, 0.25e-9), "hold": (0.0, 0.25e-9)}
WIDEN_S = 30e-12

# The reference run of a setup search places D this long before the clock's ramp begins.
REFERENCE_MARGIN_S = 1e-9

# The clock sequence of a leakage state is followed by a quiet run to this time, and the supplies are averaged over
# its last tenth. The nodes between two off devices settle over microseconds, so a run of a few nanoseconds reads
# ten times the leakage.
LEAKAGE_STOP_S = 1e-4


def constraint_points():
    """Grid points in the order searched: the data transition slowest, the clock transition in a snake, so that the
    point before each one is its neighbour on the grid."""
    order = []
    for i, data in enumerate(CONSTRAINT_SLEWS_NS):
        row = list(enumerate(CONSTRAINT_SLEWS_NS))
        if i % 2:
            row.reverse()
        order += [(i, j, data, clock) for j, clock in row]
    return order


def ramp(slew_ns):
    return slew_ns * 1e-9 / RAMP_SHARE


def bracket_half_width(before, point):
    if before is None:
        return None
    return WIDEN_S + (abs(ramp(point[2]) - ramp(before[2])) + abs(ramp(point[3]) - ramp(before[3]))) / 2


def ic_lines(cell, k, levels, stored, vdd):
    nodes = cell.storage(levels, stored)
    return ".ic " + " ".join(f"v(xdut_{k}.{node})={vdd * level:.6g}" for node, level in nodes.items())


def constraint(cell: Sequential, corner, netlist, ports, which, edge):
    """A setup or hold search of one data edge over the constraint grid. The data input leaves its old level at
    the offset from the capturing clock edge. Setup passes where Q takes the new level within the growth limit,
    hold where Q keeps the old level, which the clock edge captured, within the disturbance limit."""
    vdd = corner.vdd
    half = vdd / 2
    old, new = (0, 1) if edge == "rise" else (1, 0)
    idle = 1 if cell.capturing == "fall" else 0
    deck = Deck(f"{cell.name} {which} of D {edge} against the {cell.capturing} of {cell.clock}, {corner.name}", corner,
                netlist, ports, cell.name)
    deck.add(f".param dslew=1.86e-11 cslew=1.86e-11 offset=0 tclk=1e-9 load={SEARCH_LOAD_PF * 1e-12:.6g}",
             f".param dramp={{dslew/{RAMP_SHARE}}} cramp={{cslew/{RAMP_SHARE}}}")
    deck.supplies(0)
    data, clock, out = "d_0", "clk_0", "out_0"
    deck.add(f"vd_0 {data} 0 pwl(0 {old * vdd} {{tclk-offset-dramp/2}} {old * vdd} {{tclk-offset+dramp/2}} {new * vdd})",
             f"vclk_0 {clock} 0 pwl(0 {idle * vdd} {{tclk-cramp/2}} {idle * vdd} {{tclk+cramp/2}} {(1 - idle) * vdd})",
             f"cload_0 {out} 0 {{load}}")
    deck.add(instance(0, cell.name, ports, {"VDD": "vdd_0", "VSS": "vss_0", cell.data: data, cell.clock: clock,
                                             cell.output: out}))
    # A flip-flop's hold is searched with Q storing the other value, so that Q must move to the captured one
    changes = which == "hold" and cell.kind != LATCH
    deck.add(ic_lines(cell, 0, {cell.data: old, cell.clock: idle}, new if changes else old, vdd))

    # Q within the disturbance of the captured level, which is D's old level for hold. A flip-flop's Q is judged
    # from the time at which it has come that near in a run without the return of D, lengthened by the growth
    # that setup allows.
    near = DISTURBANCE * vdd if old == 0 else (1 - DISTURBANCE) * vdd
    control = [".control", "set num_threads=1"]
    for name in ("good", "bad", "mid", "x", "off", "a", "b", "tclk", "stop", "reference", "okgood", "okbad", "pass",
                 "settled"):
        control.append(f"let {name} = 0")

    def evaluate(variable, times, judge=True):
        """One transient with D at the offset in the vector variable; sets the vector pass, or where judge is false
        leaves the transient's vectors for the caller to measure and destroy."""
        sign = "" if which == "setup" else "-"
        dh, ch, settle = times
        lines = [f"let off = {sign}{variable}", f"let a = off + {dh:.6g}", f"if a < {ch:.6g}", f"let a = {ch:.6g}", "end",
                 f"let tclk = {START_S:.6g} + a", f"let b = {dh:.6g} - off", f"if b < {ch:.6g}", f"let b = {ch:.6g}",
                 "end", f"let stop = tclk + b + {settle:.6g}",
                 "alterparam offset = $&off", "alterparam tclk = $&tclk", "reset",
                 f"tran {EDGE_S / 4:.4g} $&stop 0 {decks.LARGEST_STEP_S:.4g}"]
        if not judge:
            return lines
        if which == "setup":
            start = f"when v({data})={half:.6g} cross=1" if cell.kind == LATCH else f"when v({clock})={half:.6g} cross=1"
            lines += [f"meas tran tstart {start}", f"let tq = tstart + {1 + GROWTH:.6g}*reference",
                      f"meas tran qat find v({out}) at=$&tq",
                      f"let pass = qat {'gt' if new else 'lt'} {half:.6g}"]
        else:
            extreme = "max" if old == 0 else "min"
            window = f"{START_S:.6g}"
            if changes:
                lines.append(f"let settled = tclk + {1 + GROWTH:.6g}*reference")
                window = "$&settled"
            lines += [f"meas tran qx {extreme} v({out}) from={window} to=$&stop",
                      f"let pass = qx {'lt' if old == 0 else 'gt'} {near:.6g}"]
        return lines + ["destroy all"]

    # the reference run of a point: the capture time of a flip-flop whose Q moves in a hold search, else clock-to-Q
    # or a latch's tD-Q
    if changes:
        reference = [f"meas tran treach when v({out})={near:.6g} cross=1", "let reference = treach - tclk"]
    elif which == "setup":
        start = f"v({data}) val={half:.6g} cross=1" if cell.kind == LATCH else f"v({clock}) val={half:.6g} cross=1"
        reference = [f"meas tran tref trig {start} targ v({out}) val={half:.6g} cross=1", "let reference = tref"]
    else:
        reference = []

    points = constraint_points()
    settle = SETTLE_S + SETTLE_OHM * SEARCH_LOAD_PF * 1e-12
    before = None
    for index, point in enumerate(points):
        i, j, data_slew, clock_slew = point
        dh, ch = ramp(data_slew) / 2, ramp(clock_slew) / 2
        times = (dh, ch, settle)
        control += [f"alterparam dslew = {data_slew * 1e-9:.6g}", f"alterparam cslew = {clock_slew * 1e-9:.6g}"]
        if reference:
            control += [f"let x = {dh + ch + REFERENCE_MARGIN_S:.6g}"] + evaluate("x", times, judge=False)
            control += reference + ["destroy all"]
        width = bracket_half_width(before, point)
        if width is None:
            centre, width = SEED_S[which]
            control += [f"let good = {centre + width:.6g}", f"let bad = {centre - width:.6g}"]
        else:
            control += [f"let mid = good", f"let good = mid + {width:.6g}", f"let bad = mid - {width:.6g}"]
        control += ["let x = good"] + evaluate("x", times) + ["let okgood = pass"]
        control += ["let x = bad"] + evaluate("x", times) + ["let okbad = 1 - pass"]
        control += [f"repeat {SEARCH_STEPS}", "let x = (good + bad)/2"] + evaluate("x", times)
        control += ["if pass > 0.5", "let good = x", "else", "let bad = x", "end", "end"]
        control.append(f"echo point {index} good=$&good bad=$&bad reference=$&reference okgood=$&okgood okbad=$&okbad")
        before = point
    control += ["quit", ".endc", ".end", ""]

    def read(printed):
        table = [[None] * len(CONSTRAINT_SLEWS_NS) for _ in CONSTRAINT_SLEWS_NS]
        for (i, j, data_slew, clock_slew), values in zip(points, printed):
            where = f"data transition {data_slew} ns, clock transition {clock_slew} ns"
            if values["okgood"] < 0.5:
                raise CharError(f"{cell.name} {which} of D {edge}, {where}: the cell fails at the working end of the "
                                f"bracket, {values['good']:.4g} s")
            if values["okbad"] < 0.5:
                raise CharError(f"{cell.name} {which} of D {edge}, {where}: the cell works at the failing end of the "
                                f"bracket, {values['bad']:.4g} s")
            table[i][j] = values["good"]
        return table

    return Job(cell.name, f"{which}_{edge}", "\n".join(deck.lines + control), points, read,
               ("good", "bad", "reference", "okgood", "okbad"))


def clock_table(cell: Sequential, corner, netlist, ports):
    """Q's delay, transition and energy from the clock's rising edge over the 7 x 7 grid, with the clock's own
    energy on both edges where Q does not move. Copies 0 and 1 store the value that Q leaves, copies 2 and 3 the
    one that D gives."""
    deck = CopyDeck(f"{cell.name} {cell.clock} to {cell.output}, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    copies = [(1, 0), (0, 1), (0, 0), (1, 1)]
    for k, (data, stored) in enumerate(copies):
        levels = {cell.data: data, cell.clock: 0}
        nets = deck.copy(k, cell, levels, {cell.clock: lambda name, node: two_edge_source(name, node, vdd)})
        deck.add(ic_lines(cell, k, levels, stored, vdd))
        if k < 2:
            deck.edge(k, 1, nets[cell.clock], nets[cell.output], "rise", "rise" if data else "fall", vdd)
            deck.charge(k, 2)
        else:
            deck.charge(k, 1)
            deck.charge(k, 2)

    def read(printed):
        arc = {"rise": [], "fall": []}
        clock = {"rise": [], "fall": []}
        for index, (point, values) in enumerate(zip(TABLE_POINTS, printed)):
            times = times_of(point)
            for k, out in ((0, "rise"), (1, "fall")):
                arc[out].append((values[f"d1_{k}"], values[f"s1_{k}"],
                                 energy(values, k, 1, times, vdd, point["load"], out == "rise")))
            if index % len(LOADS_PF) == 0:
                clock["rise"].append(max(energy(values, k, 1, times, vdd, 0.0, False) for k in (2, 3)))
                clock["fall"].append(max(energy(values, k, 2, times, vdd, 0.0, False) for k in range(4)))
        return {"arc": arc, "passive": clock}

    return Job(cell.name, f"{cell.clock}_{cell.output}", deck.text(TABLE_POINTS, times_of), TABLE_POINTS, read,
               tuple(deck.names))


def data_passive(cell: Sequential, corner, netlist, ports):
    """Energy of D where Q does not move: the clock held at each level that does not pass D to Q, with each stored
    value; the larger of the copies is taken for each edge."""
    sides = [{cell.data: 0, cell.clock: clock, cell.output: stored} for clock in (0, 1) for stored in (0, 1)
             if not (cell.kind == LATCH and clock == 1)]

    def stored(k, side):
        return [ic_lines(cell, k, side, side[cell.output], corner.vdd)]

    return passive(cell, corner, netlist, ports, cell.data, sides, stored)


def capacitance(cell: Sequential, corner, netlist, ports):
    """Charge over swing of each input in every legal state of the other input and the stored value, from the
    charge that its source delivers while it rises and while it falls."""
    deck = CopyDeck(f"{cell.name} pin capacitance, {corner.name}", corner, netlist, ports, cell.name)
    deck.add(*PARAMETERS)
    vdd = corner.vdd
    copies = []
    k = 0
    for pin in cell.inputs:
        for levels, stored in cell.states():
            if levels[pin]:
                continue
            deck.copy(k, cell, levels, {pin: lambda name, node: two_edge_source(name, node, vdd)})
            deck.add(ic_lines(cell, k, levels, stored, vdd))
            side = {p: v for p, v in levels.items() if p != pin}
            side[cell.output] = stored
            copies.append((pin, side, k, f"v{pin.lower()}_{k}"))
            k += 1
    return capacitance_job(cell, deck, copies, vdd)


def write_sequence(cell: Sequential, levels, stored, vdd):
    """Sources that write the stored value with a clock edge and then set the inputs to the state, as
    (data pwl points, clock pwl points)."""
    edge = EDGE_S
    d, c = levels[cell.data] * vdd, levels[cell.clock] * vdd
    q = stored * vdd
    if cell.kind == LATCH:
        clock = [(0, vdd)] if levels[cell.clock] else [(0, vdd), (0.3e-9, vdd), (0.3e-9 + edge, 0)]
    else:
        clock = [(0, 0), (0.3e-9, 0), (0.3e-9 + edge, vdd)]
        if not levels[cell.clock]:
            clock += [(0.6e-9, vdd), (0.6e-9 + edge, c)]
    data = [(0, q), (1.0e-9, q), (1.0e-9 + edge, d)]
    return data, clock


def leakage(cell: Sequential, corner, netlist, ports):
    """Power of every source in each state, averaged over the end of a transient in which a clock sequence has
    written the stored value and set the inputs."""
    deck = CopyDeck(f"{cell.name} leakage, {corner.name}", corner, netlist, ports, cell.name)
    vdd = corner.vdd
    states = cell.states()
    window = (0.9 * LEAKAGE_STOP_S, LEAKAGE_STOP_S)
    for k, (levels, stored) in enumerate(states):
        data, clock = write_sequence(cell, levels, stored, vdd)
        sources = {cell.data: data, cell.clock: clock}
        deck.copy(k, cell, levels, {pin: (lambda points: lambda name, node: f"{name} {node} 0 {pwl(points)}")(points)
                                    for pin, points in sources.items()}, load=None)
        terms = [(f"vvdd_{k}", vdd)] + [(f"v{pin.lower()}_{k}", levels[pin] * vdd) for pin in cell.inputs]
        for name, level in terms:
            deck.measures.append(f"meas tran a_{name} avg i({name}) from={window[0]:.6g} to={window[1]:.6g}")
        power = " + ".join(f"{level:.6g}*a_{name}" for name, level in terms)
        deck.measures.append(f"let p_{k} = -({power})")
        deck.names.append(f"p_{k}")

    def read(printed):
        return [((levels, stored), printed[0][f"p_{k}"]) for k, (levels, stored) in enumerate(states)]

    return Job(cell.name, "leakage", deck.text([{}], lambda point: {"stop": LEAKAGE_STOP_S, "largest_step": LEAKAGE_STOP_S / 100}), [{}], read,
               tuple(deck.names))


def jobs(cell: Sequential, corner, netlist, ports):
    out = [clock_table(cell, corner, netlist, ports)]
    if cell.kind == LATCH:
        arc = Arc(cell.data, "combinational", "positive_unate", ({cell.clock: 1},))
        out.append(combinational(cell, corner, netlist, ports, arc, 0))
    for which in ("setup", "hold"):
        for edge in ("rise", "fall"):
            out.append(constraint(cell, corner, netlist, ports, which, edge))
    out += [data_passive(cell, corner, netlist, ports), capacitance(cell, corner, netlist, ports),
            leakage(cell, corner, netlist, ports)]
    return out
