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
