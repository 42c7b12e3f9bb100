"""Liberty text of the characterised cells, in the kit's units, thresholds and table templates."""

from .cells import Sequential
from .decks import LOADS_PF, SLEWS_NS
from .sequential import CONSTRAINT_SLEWS_NS
from .sweep import LATCH

PROCESS_WORDS = {"tt": "typ", "ss": "slow", "ff": "fast"}


def library_name(corner):
    """bosk_typ_1p20V_25C and the like, as the kit names its own libraries."""
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"bosk_{PROCESS_WORDS[corner.process]}_{corner.vdd:.2f}".replace(".", "p") + f"V_{temp}C"


def number(value):
    return f"{value:.6g}"


def index(values):
    return ", ".join(number(v) for v in values)


INDEX_1 = index(SLEWS_NS)
INDEX_2 = index(LOADS_PF)
INDEX_CONSTRAINT = index(CONSTRAINT_SLEWS_NS)


def header(corner):
    name = library_name(corner)
    return f"""library ({name}) {{
  comment : "BOSK cells, written by char from the extracted netlists";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {corner.temp:g};
  nom_voltage : {corner.vdd:g};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {corner.temp:g};
    voltage : {corner.vdd:g};
  }}
  default_operating_conditions : {name};
  power_lut_template (POWER_7x7ds1) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{INDEX_1}");
    index_2 ("{INDEX_2}");
  }}
  lu_table_template (TIMING_DELAY_7x7ds1) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{INDEX_1}");
    index_2 ("{INDEX_2}");
  }}
  power_lut_template (passive_POWER_7x1ds1) {{
    variable_1 : input_transition_time;
    index_1 ("{INDEX_1}");
  }}
  lu_table_template (CONSTRAINT_4x4) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{INDEX_CONSTRAINT}");
    index_2 ("{INDEX_CONSTRAINT}");
  }}
"""


def table(group, template, values, indent, loads=INDEX_2):
    """A 7 x 7 table from 49 values in slew-major order over the loads given, or a table of one row over the
    transitions from 7."""
    pad = " " * indent
    first, second = INDEX_1, loads
    if template.startswith("CONSTRAINT"):
        size = len(CONSTRAINT_SLEWS_NS)
        if len(values) != size * size:
            raise ValueError(f"{group}: {len(values)} values do not fit a {size} x {size} table")
        width = size
        first = second = INDEX_CONSTRAINT
        rows = [", ".join(number(v) for v in values[r * width:(r + 1) * width]) for r in range(size)]
    elif len(values) == len(SLEWS_NS) * len(LOADS_PF):
        width = len(LOADS_PF)
        rows = [", ".join(number(v) for v in values[r * width:(r + 1) * width]) for r in range(len(SLEWS_NS))]
    elif len(values) == len(SLEWS_NS):
        width = 1
        rows = [", ".join(number(v) for v in values)]
    else:
        raise ValueError(f"{group}: {len(values)} values fit neither a {len(SLEWS_NS)} x {len(LOADS_PF)} table nor one row")
    lines = [f"{pad}{group} ({template}) {{", f'{pad}  index_1 ("{first}");']
    if width > 1:
        lines.append(f'{pad}  index_2 ("{second}");')
    lines.append(f"{pad}  values ( \\")
    lines += [f'{pad}    "{row}"' + (", \\" if r < len(rows) - 1 else " \\") for r, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return "\n".join(lines)


TIMING_TYPES = {"combinational": "combinational", "enable": "three_state_enable", "disable": "three_state_disable"}


def timing_group(arc, figures, loads=INDEX_2):
    """figures: {"rise": [(delay s, slew s, energy J)] * 49, "fall": [...]}"""
    lines = ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
             f"        timing_type : {TIMING_TYPES[arc.kind]};"]
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    for out in ("rise", "fall"):
        lines.append(table(f"cell_{out}", "TIMING_DELAY_7x7ds1", [d * 1e9 for d, s, e in figures[out]], 8, loads))
        lines.append(table(f"{out}_transition", "TIMING_DELAY_7x7ds1", [s * 1e9 for d, s, e in figures[out]], 8, loads))
    lines.append("      }")
    return "\n".join(lines)


def power_group(arc, figures, loads=INDEX_2):
    lines = ["      internal_power () {", f'        related_pin : "{arc.related}";']
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    for out in ("rise", "fall"):
        lines.append(table(f"{out}_power", "POWER_7x7ds1", [e * 1e12 for d, s, e in figures[out]], 8, loads))
    lines.append("      }")
    return "\n".join(lines)


def when_of(state):
    return "&".join(("" if level else "!") + pin for pin, level in state.items())


def cell_text(cell, area, figures):
    """figures: "arcs" (one per cell.arcs), "passive" {pin: {"rise": [J]*7, "fall": [...]}}, "capacitance"
    {pin: [{"side", "rise", "fall"} in F]}, "leakage" [(state, W)]."""
    leakage = figures["leakage"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(max(w for s, w in leakage) * 1e12)};"]
    for state, watts in leakage:
        lines += ["    leakage_power () {", f"      value : {number(watts * 1e12)};", f'      when : "{when_of(state)}";', "    }"]
    for pin in cell.inputs:
        rise = max(c["rise"] for c in figures["capacitance"][pin]) * 1e12
        fall = max(c["fall"] for c in figures["capacitance"][pin]) * 1e12
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      max_transition : 2.5074;",
                  f"      capacitance : {number(max(rise, fall))};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};"]
        if pin in figures["passive"]:
            lines.append("      internal_power () {")
            for edge in ("rise", "fall"):
                lines.append(table(f"{edge}_power", "passive_POWER_7x1ds1", [e * 1e12 for e in figures["passive"][pin][edge]], 8))
            lines.append("      }")
        lines.append("    }")
    lines += [f"    pin ({cell.output}) {{", "      direction : output;", f'      function : "{cell.function}";',
              "      max_capacitance : 0.3;"]
    loads = INDEX_2
    if cell.three_state:
        off = max(max(c["rise"], c["fall"]) for c in figures["capacitance"][cell.output]) * 1e12
        lines += [f'      three_state : "{cell.three_state}";', f"      capacitance : {number(off)};"]

        # OpenSTA adds an output pin's own capacitance to the net that it drives, so Z's tables are indexed on that
        # total, as the kit's are. Each point is simulated with its index less Z's capacitance as the external
        # load, and its internal energy leaves out only that external load's CV^2.
        loads = index(c + float(number(off)) for c in LOADS_PF)
    for arc, arc_figures in zip(cell.arcs, figures["arcs"]):
        lines.append(timing_group(arc, arc_figures, loads))
    for arc, arc_figures in zip(cell.arcs, figures["arcs"]):
        if arc.kind != "disable":
            lines.append(power_group(arc, arc_figures, loads))
    lines += ["    }", "  }"]
    return "\n".join(lines)


def pin_capacitance(pin, capacitances):
    rise = max(c["rise"] for c in capacitances) * 1e12
    fall = max(c["fall"] for c in capacitances) * 1e12
    return [f"      capacitance : {number(max(rise, fall))};", f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};"]


def passive_power(tables):
    lines = ["      internal_power () {"]
    for edge in ("rise", "fall"):
        lines.append(table(f"{edge}_power", "passive_POWER_7x1ds1", [e * 1e12 for e in tables[edge]], 8))
    return lines + ["      }"]


def constraint_group(cell, timing_type, tables):
    """tables: {"rise": [[s] * 4] * 4 by data transition then clock transition, "fall": ...}"""
    lines = ["      timing () {", f'        related_pin : "{cell.clock}";', f"        timing_type : {timing_type};"]
    for edge in ("rise", "fall"):
        values = [v * 1e9 for row in tables[edge] for v in row]
        lines.append(table(f"{edge}_constraint", "CONSTRAINT_4x4", values, 8))
    return lines + ["      }"]


def sequential_text(cell, area, figures):
    """figures: "clock" {"arc": {"rise", "fall"}, "passive": {"rise", "fall"}}, "data_arc" (a latch's D to Q),
    "setup" and "hold" {"rise", "fall"}, "passive" {"rise", "fall"} of D, "capacitance", "leakage"."""
    leakage = figures["leakage"]
    edge = "falling" if cell.capturing == "fall" else "rising"
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(max(w for s, w in leakage) * 1e12)};"]
    for (levels, stored), watts in leakage:
        lines += ["    leakage_power () {", f"      value : {number(watts * 1e12)};",
                  f'      when : "{cell.when(levels, stored)}";', "    }"]
    if cell.kind == LATCH:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{cell.clock}";', f'      data_in : "{cell.data}";', "    }"]
    else:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{cell.clock}";', f'      next_state : "{cell.data}";', "    }"]
    lines += [f"    pin ({cell.data}) {{", "      direction : input;", "      max_transition : 2.5074;"]
    lines += pin_capacitance(cell.data, figures["capacitance"][cell.data])
    lines += constraint_group(cell, f"setup_{edge}", figures["setup"])
    lines += constraint_group(cell, f"hold_{edge}", figures["hold"])
    lines += passive_power(figures["passive"]) + ["    }"]
    lines += [f"    pin ({cell.clock}) {{", "      direction : input;", "      clock : true;", "      max_transition : 2.5074;"]
    lines += pin_capacitance(cell.clock, figures["capacitance"][cell.clock])
    lines += passive_power(figures["clock"]["passive"]) + ["    }"]
    lines += [f"    pin ({cell.output}) {{", "      direction : output;", '      function : "IQ";',
              "      max_capacitance : 0.3;"]
    arcs = [(cell.clock, "non_unate", "rising_edge", figures["clock"]["arc"])]
    if cell.kind == LATCH:
        arcs.append((cell.data, "positive_unate", "combinational", figures["data_arc"]))
    for related, sense, kind, arc in arcs:
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for out in ("rise", "fall"):
            lines.append(table(f"cell_{out}", "TIMING_DELAY_7x7ds1", [d * 1e9 for d, s, e in arc[out]], 8))
            lines.append(table(f"{out}_transition", "TIMING_DELAY_7x7ds1", [s * 1e9 for d, s, e in arc[out]], 8))
        lines.append("      }")
    for related, sense, kind, arc in arcs:
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        for out in ("rise", "fall"):
            lines.append(table(f"{out}_power", "POWER_7x7ds1", [e * 1e12 for d, s, e in arc[out]], 8))
        lines.append("      }")
    lines += ["    }", "  }"]
    return "\n".join(lines)


def library_text(corner, cells):
    """cells: [(Cell or Sequential, area, figures)]"""
    texts = [sequential_text(*c) if isinstance(c[0], Sequential) else cell_text(*c) for c in cells]
    return header(corner) + "\n".join(texts) + "\n}\n"
