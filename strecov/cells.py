import itertools
from dataclasses import dataclass, field
from types import MappingProxyType

PREFIX = "sky130_fd_sc_hd__"


class CellError(KeyError):
    pass


@dataclass(frozen=True)
class AsyncPin:
    name: str
    role: str  # clear or preset

    @property
    def asserted_q(self):
        return 0 if self.role == "clear" else 1


@dataclass(frozen=True)
class Cell:
    name: str
    storage: str  # ff or latch
    clock: str
    launching_edge: str  # ff: the active edge; latch: the edge that opens
    closing_edge: str
    asynchronous: tuple
    data: str
    side_inputs: MappingProxyType  # held while the data path is measured
    outputs: MappingProxyType  # pin -> function
    storage_group: MappingProxyType  # the ff or latch group's attributes but its clock
    group_names: tuple = ("IQ", "IQ_N")
    inputs: tuple = field(default=())

    @property
    def group(self):
        """the ff or latch group, its clock attribute taken from the edges"""
        if self.storage == "ff":
            clock = ("clocked_on", self.clock if self.launching_edge == "rise" else f"!{self.clock}")
        else:
            clock = ("enable", self.clock if self.launching_edge == "rise" else f"!{self.clock}")
        return MappingProxyType(dict(sorted([*self.storage_group.items(), clock])))

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    @property
    def active_clock_level(self):
        """clock level at which a flop's slave (a latch itself) is transparent"""
        return 1 if self.launching_edge == "rise" else 0

    def async_pin(self, name):
        for pin in self.asynchronous:
            if pin.name == name:
                return pin
        raise CellError(f"{self.name} has no asynchronous pin {name}")

    def edge_suffix(self, edge):
        return "rising" if edge == "rise" else "falling"

    def constraint_type(self, arc):
        """recovery and removal are taken against the closing edge"""
        return f"{arc}_{self.edge_suffix(self.closing_edge)}"

    def clock_pulses(self):
        """min_pulse_width tables of the clock: (table, level of the pulse)

        rise_constraint is the high pulse and fall_constraint the low one.  A
        latch is measured on its transparent pulse only, since the opaque pulse
        cannot fail.
        """
        if self.storage == "ff":
            return (("rise_constraint", 1), ("fall_constraint", 0))
        transparent = 0 if self.launching_edge == "fall" else 1
        return (("fall_constraint" if transparent == 0 else "rise_constraint", transparent),)

    def async_pulse_levels(self):
        """clock levels an asynchronous pulse is measured at

        An open latch follows D again after the release, so its pulse can only
        be held, and is only measured, while the latch is closed.
        """
        if self.storage == "ff":
            return (0, 1)
        return (1 if self.launching_edge == "fall" else 0,)

    def failing_state(self, pin):
        """side inputs under which a release of PIN can fail: data opposite to the asserted value"""
        asserted = self.async_pin(pin).asserted_q
        state = {self.data: 1 - asserted}
        state.update(self.side_inputs)
        if "SCD" in state:
            state["SCD"] = asserted  # a wrongly selected scan input would show
        for other in self.asynchronous:
            if other.name != pin:
                state[other.name] = 1
        return state


def _cell(name, storage, clock, launching, closing, asynchronous, outputs, group,
          side_inputs=None, inputs=()):
    return Cell(
        name=PREFIX + name, storage=storage, clock=clock, launching_edge=launching,
        closing_edge=closing, asynchronous=tuple(AsyncPin(*pin) for pin in asynchronous),
        data="D", side_inputs=MappingProxyType(dict(side_inputs or {})),
        outputs=MappingProxyType(dict(outputs)), storage_group=MappingProxyType(dict(group)),
        inputs=tuple(inputs))


CELLS = {cell.name: cell for cell in (
    _cell("dfrtp_1", "ff", "CLK", "rise", "rise", [("RESET_B", "clear")], {"Q": "IQ"},
          {"clear": "!RESET_B", "next_state": "D"},
          inputs=("CLK", "D", "RESET_B")),
    _cell("dfrtp_4", "ff", "CLK", "rise", "rise", [("RESET_B", "clear")], {"Q": "IQ"},
          {"clear": "!RESET_B", "next_state": "D"},
          inputs=("CLK", "D", "RESET_B")),
    _cell("dfstp_2", "ff", "CLK", "rise", "rise", [("SET_B", "preset")], {"Q": "IQ"},
          {"next_state": "D", "preset": "!SET_B"},
          inputs=("CLK", "D", "SET_B")),
    _cell("dfbbn_2", "ff", "CLK_N", "fall", "fall", [("RESET_B", "clear"), ("SET_B", "preset")],
          {"Q": "IQ", "Q_N": "IQ_N"},
          {"clear": "!RESET_B", "clear_preset_var1": "H", "clear_preset_var2": "L",
           "next_state": "D", "preset": "!SET_B"},
          inputs=("CLK_N", "D", "RESET_B", "SET_B")),
    _cell("sdfrtn_1", "ff", "CLK_N", "fall", "fall", [("RESET_B", "clear")], {"Q": "IQ"},
          {"clear": "!RESET_B", "next_state": "(D&!SCE) | (SCD&SCE)"},
          side_inputs={"SCE": 0, "SCD": 0}, inputs=("CLK_N", "D", "RESET_B", "SCD", "SCE")),
    _cell("dlrtn_1", "latch", "GATE_N", "fall", "rise", [("RESET_B", "clear")], {"Q": "IQ"},
          {"clear": "!RESET_B", "data_in": "D"},
          inputs=("D", "GATE_N", "RESET_B")),
)}


def cell(name):
    full = name if name.startswith(PREFIX) else PREFIX + name
    try:
        return CELLS[full]
    except KeyError:
        raise CellError(f"unknown cell {name}; the cell table holds "
                        + ", ".join(c.short for c in CELLS.values())) from None


# logic of the storage group, for the side states of delay arcs

def evaluate(expression, values):
    """a Liberty boolean expression (!, &, |, parentheses) over 0/1 pin values"""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = {name: bool(level) for name, level in values.items()}
    try:
        return int(bool(eval(text, {"__builtins__": {}}, names)))
    except (NameError, SyntaxError) as error:
        raise CellError(f"cannot evaluate {expression!r} with {sorted(values)}: {error}") from None


_PRESET_VALUES = {"H": 1, "L": 0}


def settle(cell, inputs, state):
    """(IQ, IQ_N) under static inputs, from the stored state"""
    group = cell.storage_group
    clear = "clear" in group and evaluate(group["clear"], inputs)
    preset = "preset" in group and evaluate(group["preset"], inputs)
    if clear and preset:
        return (_PRESET_VALUES[group["clear_preset_var1"]], _PRESET_VALUES[group["clear_preset_var2"]])
    if clear:
        return (0, 1)
    if preset:
        return (1, 0)
    if cell.storage == "latch" and evaluate(cell.group["enable"], inputs):
        value = evaluate(group["data_in"], inputs)
        return (value, 1 - value)
    return (state[0], 1 - state[0])


def step(cell, before, after, state):
    """the state after the inputs move from before to after"""
    state = settle(cell, before, state)
    if cell.storage == "ff":
        clock = cell.group["clocked_on"]
        if not evaluate(clock, before) and evaluate(clock, after):
            forced = settle(cell, before, (1 - state[0], state[0])) == settle(cell, before, state)
            if not forced:
                value = evaluate(cell.storage_group["next_state"], before)
                state = (value, 1 - value)
    return settle(cell, after, state)


def output_value(cell, pin, state):
    return state[0] if cell.outputs[pin] == "IQ" else state[1]


@dataclass(frozen=True)
class DelayArc:
    output: str
    related: str
    timing_type: str  # rising_edge, falling_edge, clear, preset or combinational
    sense: str

    def related_edge(self, output_rises, cell):
        """(level before, level after) of the related pin for an output edge"""
        if self.timing_type in ("rising_edge", "falling_edge"):
            return (0, 1) if self.timing_type == "rising_edge" else (1, 0)
        rises = output_rises if self.sense == "positive_unate" else not output_rises
        return (0, 1) if rises else (1, 0)


def side_states(cell, arc, output_rises):
    """every (input levels before the edge, stored state) whose related edge moves the output

    Levels hold every input but the related pin, which sits at its level before
    the edge. A state forced by the inputs appears once. An edge of one
    asynchronous pin is taken with the other inactive wherever it can move the
    output so: entering or leaving the joint assertion of dfbbn_2 is a fight
    between both paths, slower than either, and it stands for an edge only
    where no other state makes that edge.
    """
    before_level, after_level = arc.related_edge(output_rises, cell)
    others = [pin for pin in cell.inputs if pin != arc.related]
    found = []
    seen = set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        before = dict(zip(others, levels))
        before[arc.related] = before_level
        after = dict(before, **{arc.related: after_level})
        for stored in (0, 1):
            state = settle(cell, before, (stored, 1 - stored))
            if (levels, state) in seen:
                continue
            seen.add((levels, state))
            start = output_value(cell, arc.output, state)
            end = output_value(cell, arc.output, step(cell, before, after, state))
            if start == (0 if output_rises else 1) and end == (1 if output_rises else 0):
                found.append((dict(before), state))
    others = [pin.name for pin in cell.asynchronous if pin.name != arc.related]
    if arc.related in {pin.name for pin in cell.asynchronous}:
        alone = [(levels, state) for levels, state in found if all(levels[pin] == 1 for pin in others)]
        return alone or found
    return found


DELAY_TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}


def delay_tables(cell, arc):
    """the tables of a delay arc: those of each output edge that some side state can make"""
    return tuple(table for rises in (True, False) if side_states(cell, arc, rises)
                 for table in DELAY_TABLES[rises])


def delay_arcs(cell):
    """every delay arc of the cell, as the kit's Liberty gives them"""
    found = []
    edge = "rising_edge" if cell.launching_edge == "rise" else "falling_edge"
    for output in cell.outputs:
        if cell.storage == "latch":
            found.append(DelayArc(output, cell.data, "combinational",
                                  "positive_unate" if cell.outputs[output] == "IQ" else "negative_unate"))
        found.append(DelayArc(output, cell.clock, edge, "non_unate"))
        for pin in cell.asynchronous:
            pulls = pin.asserted_q if cell.outputs[output] == "IQ" else 1 - pin.asserted_q
            found.append(DelayArc(output, pin.name, "clear" if pulls == 0 else "preset",
                                  "positive_unate" if pulls == 0 else "negative_unate"))
    return tuple(found)


@dataclass(frozen=True)
class ConstraintArc:
    pin: str
    related: str
    kind: str  # setup, hold, non_seq_setup or non_seq_hold

    def timing_type(self, cell):
        if self.kind.startswith("non_seq"):
            return f"{self.kind}_rising"
        return cell.constraint_type(self.kind)

    @property
    def tables(self):
        # a non-sequential check is taken on the release of the constrained pin only
        return ("rise_constraint",) if self.kind.startswith("non_seq") else ("rise_constraint", "fall_constraint")


def data_constraints(cell):
    """setup and hold of the data and scan pins, and the non-sequential checks between asynchronous pins"""
    found = []
    for pin in (cell.data, "SCD", "SCE"):
        if pin in cell.inputs:
            found += [ConstraintArc(pin, cell.clock, "setup"), ConstraintArc(pin, cell.clock, "hold")]
    if len(cell.asynchronous) == 2:
        for pin, other in itertools.permutations([pin.name for pin in cell.asynchronous]):
            found += [ConstraintArc(pin, other, "non_seq_setup"), ConstraintArc(pin, other, "non_seq_hold")]
    return tuple(found)


# side states

def side_levels(text):
    """(input levels, stored IQ) of a side column such as 'CLK=0 D=1 IQ=1'"""
    levels = {}
    for item in text.split():
        pin, equals, level = item.partition("=")
        if not equals or not pin or level not in ("0", "1") or pin in levels:
            raise CellError(f"garbled side state {text!r}")
        levels[pin] = int(level)
    if "IQ" not in levels:
        raise CellError(f"side state {text!r} names no stored IQ")
    return levels, levels.pop("IQ")


# conditions of the delay groups

def condition_pins(cell, edges):
    """the inputs whose level tells the side states of one output edge apart, in the cell's pin order

    EDGES holds, for each output edge of an arc, the input levels of its side
    states. A pin that is fixed within every edge (the other asynchronous pin
    of dfbbn_2, say) is implied by the edge and enters no condition.
    """
    varying = set()
    for states in edges:
        for pin in {pin for levels in states for pin in levels}:
            if len({levels.get(pin) for levels in states}) > 1:
                varying.add(pin)
    return tuple(pin for pin in cell.inputs if pin in varying)


def when(pins, levels):
    """Liberty condition of the levels of PINS, such as '!CLK&D'"""
    return "&".join(pin if levels[pin] else f"!{pin}" for pin in pins)


def sdf_cond(pins, levels):
    """the same condition as SDF writes it, such as "CLK == 1'b0 && D == 1'b1" """
    return " && ".join(f"{pin} == 1'b{levels[pin]}" for pin in pins)
