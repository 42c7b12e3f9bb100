"""What the characteriser measures on each cell: its pins, the side states of every arc, and its leakage states."""

from dataclasses import dataclass
from itertools import product
from typing import Callable


@dataclass(frozen=True)
class Arc:
    """A timing arc from one input to the output. Each side state holds the other inputs at fixed levels; the
    table takes the slowest of them at every point. An enable arc starts the output at the other rail, and a
    disable arc is taken with the output held at mid-supply."""

    related: str
    kind: str  # combinational, enable or disable
    sense: str  # positive_unate or negative_unate
    sides: tuple  # of dicts: input -> 0 or 1
    when: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    arcs: tuple
    passive: dict  # input -> side states in which it switches no output
    three_state: str = ""
    enable: str = ""  # the input that enables a three-state output, active high

    def evaluate(self, levels):
        """The output's level for the input levels, or None where a three-state output is off."""
        if self.enable and not levels[self.enable]:
            return None
        python = self.function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        return int(bool(eval(python, {"__builtins__": {}}, dict(levels))))

    def states(self):
        """Every input state, as dicts, in the order of the inputs with the first input changing fastest."""
        out = []
        for values in product((0, 1), repeat=len(self.inputs)):
            out.append(dict(zip(self.inputs, reversed(values))))
        return out

    def leakage_states(self):
        """Input states, and for a three-state output that is off, the output held at each rail."""
        out = []
        for state in self.states():
            if self.evaluate(state) is None:
                out += [dict(state, **{self.output: level}) for level in (0, 1)]
            else:
                out.append(state)
        return out


def when(state):
    return "&".join(("" if level else "!") + pin for pin, level in state.items())


TINV_X1 = Cell(
    name="TINV_X1", inputs=("A", "EN"), output="Z", function="!A", three_state="!EN", enable="EN",
    arcs=(
        Arc("A", "combinational", "negative_unate", ({"EN": 1},)),
        Arc("EN", "enable", "positive_unate", ({"A": 0}, {"A": 1})),
        Arc("EN", "disable", "negative_unate", ({"A": 1}, {"A": 0})),
    ),
    passive={"A": ({"EN": 0},)},
)

EBUF_X8 = Cell(
    name="EBUF_X8", inputs=("A", "EN"), output="Z", function="A", three_state="!EN", enable="EN",
    arcs=(
        Arc("A", "combinational", "positive_unate", ({"EN": 1},)),
        Arc("EN", "enable", "positive_unate", ({"A": 1}, {"A": 0})),
        Arc("EN", "disable", "negative_unate", ({"A": 0}, {"A": 1})),
    ),
    passive={"A": ({"EN": 0},)},
)

MUX2_X1 = Cell(
    name="MUX2_X1", inputs=("A0", "A1", "S"), output="X", function="(A0&!S)|(A1&S)",
    arcs=(
        Arc("A0", "combinational", "positive_unate", ({"A1": 0, "S": 0}, {"A1": 1, "S": 0})),
        Arc("A1", "combinational", "positive_unate", ({"A0": 0, "S": 1}, {"A0": 1, "S": 1})),
        Arc("S", "combinational", "positive_unate", ({"A0": 0, "A1": 1},), when="!A0&A1"),
        Arc("S", "combinational", "negative_unate", ({"A0": 1, "A1": 0},), when="A0&!A1"),
    ),
    passive={"A0": ({"A1": 0, "S": 1}, {"A1": 1, "S": 1}), "A1": ({"A0": 0, "S": 0}, {"A0": 1, "S": 0}),
             "S": ({"A0": 0, "A1": 0}, {"A0": 1, "A1": 1})},
)



@dataclass(frozen=True)
class Sequential:
    """A latch or a flip-flop with one data input, one clock input and Q. The clock's rising edge drives Q (a latch
    opens, a flip-flop captures), and the constraints of D are taken against the capturing edge: the falling edge of
    a latch's enable, the rising edge of a flip-flop's clock. storage gives the levels of the inner storage nodes
    for input levels and a stored value, for the .ic lines that load a state."""

    name: str
    kind: str  # latch or flip_flop
    data: str
    clock: str
    output: str
    storage: Callable  # (levels, stored) -> {node: 0 or 1}

    @property
    def inputs(self):
        return (self.data, self.clock)

    @property
    def capturing(self):
        return "fall" if self.kind == "latch" else "rise"

    def legal(self, levels, stored):
        """A transparent latch stores what D gives."""
        return not (self.kind == "latch" and levels[self.clock] and stored != levels[self.data])

    def states(self):
        """Every legal (input levels, stored value), the data input changing fastest, then the clock, then Q."""
        out = []
        for stored, clock, data in product((0, 1), repeat=3):
            levels = {self.data: data, self.clock: clock}
            if self.legal(levels, stored):
                out.append((levels, stored))
        return out

    def when(self, levels, stored):
        return "&".join(("" if level else "!") + pin for pin, level in
                        [(self.clock, levels[self.clock]), (self.data, levels[self.data]), (self.output, stored)])


def latch_storage(levels, stored):
    value = levels["D"] if levels["GATE"] else stored
    return {"m": 1 - value, "mb": value}


def flip_flop_storage(levels, stored):
    master = stored if levels["CLK"] else levels["D"]
    return {"ma": 1 - master, "mb": master, "sa": stored, "sb": 1 - stored}


DLAT_C2MOS_X1 = Sequential(name="DLAT_C2MOS_X1", kind="latch", data="D", clock="GATE", output="Q",
                           storage=latch_storage)
DFF_TGMS_X1 = Sequential(name="DFF_TGMS_X1", kind="flip_flop", data="D", clock="CLK", output="Q",
                         storage=flip_flop_storage)

CELLS = {cell.name: cell for cell in (TINV_X1, MUX2_X1, EBUF_X8)}
SEQUENTIAL = {cell.name: cell for cell in (DLAT_C2MOS_X1, DFF_TGMS_X1)}
ALL = {**CELLS, **SEQUENTIAL}
