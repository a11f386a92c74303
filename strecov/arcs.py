import math
from dataclasses import dataclass

import numpy as np

from .bench import Run
from . import cells
from .cells import cell as find_cell

CRITERIA = ("pass_fail", "pushout")

# Q is loaded with 0.0248204 pF in every constraint run of every cell and corner.
# The kit does not state the load of its constraint runs; of the seven loads of
# dfrtp_1's delay tables at tt this one brings its pushout recovery closest to
# the kit (8.3% median against 14.4% at 0.5 fF, reports/tt_025C_1v80.md), so it
# is a fitted number, not a position on another cell's load axis.
CONSTRAINT_LOAD = 0.0248204e-12


class ArcError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conventions:
    vdd: float
    largest_slew: float
    smallest_slew: float
    threshold: float = 0.5
    slew_low: float = 0.2
    slew_high: float = 0.8
    derate: float = 1.0
    degrade: float = 0.10
    load: float = CONSTRAINT_LOAD
    observed: str = "Q"  # the output timed and judged, where the cell has it
    reference_share: float = 1.0  # pushout reference: release or widening in largest full swings
    pulse_outputs: str = "both"  # a clock pulse stores each state, or "away" from the asynchronous one only
    capture: str = "data"  # a release is captured through D, or through the scan input ("scan")
    latch_edge: str = "closing"  # a latch's recovery is taken against its closing edge, or "opening"
    latch_data_lead: float = 0.0  # a latch's D changes this long before the closing edge (0: D held)
    settle_share: float = 0.6
    lead_share: float = 0.02
    step: float = 20e-12

    def full(self, slew):
        """full-swing time of a straight ramp whose measured slew is slew"""
        return slew * self.derate / (self.slew_high - self.slew_low)

    @property
    def unit(self):
        return self.full(self.largest_slew)

    @property
    def settle(self):
        return self.settle_share * self.unit

    @property
    def lead(self):
        return self.lead_share * self.unit

    @property
    def fast(self):
        return self.smallest_slew


class Wave:
    def __init__(self, level, conventions):
        self.conventions = conventions
        self.level = level
        self.points = [(0.0, level * conventions.vdd)]

    def _add(self, time, value):
        last_time, last_value = self.points[-1]
        if time < last_time - 1e-18:
            raise ArcError("edges overlap in time")
        if time - last_time < 1e-16:
            time = last_time + 1e-16
        self.points.append((time, value))

    def edge(self, middle, slew):
        """an edge to the other level whose threshold crossing is at middle"""
        full = self.conventions.full(slew)
        share = self.conventions.threshold
        rising = self.level == 0
        before = share if rising else 1 - share
        vdd = self.conventions.vdd
        self._add(middle - before * full, self.level * vdd)
        self.level = 1 - self.level
        self._add(middle + (1 - before) * full, self.level * vdd)
        return self

    def pulse(self, middle, width, slew):
        """a pulse away from the present level, width taken at the threshold

        Below the full-swing time the pulse is a triangle with the same slopes,
        which peaks short of the rail.
        """
        full = self.conventions.full(slew)
        if width >= full:
            return self.edge(middle, slew).edge(middle + width, slew)
        vdd = self.conventions.vdd
        start = self.level * vdd
        peak_share = 0.5 + width / (2 * full)
        peak = start + (vdd - 2 * start) * peak_share
        self._add(middle - full / 2, start)
        self._add(middle + width / 2, peak)
        self._add(middle + width + full / 2, start)
        return self

    def result(self, stop):
        if self.points[-1][0] < stop:
            self.points.append((stop, self.points[-1][1]))
        return tuple(self.points)


@dataclass(frozen=True)
class Point:
    related_slew: float
    constrained_slew: float


@dataclass(frozen=True)
class Trial:
    run: Run
    edge: float  # threshold time of the edge the delay is taken from
    expect: int  # state Q must end in
    start: float  # outputs are judged from here


class Arc:
    """one constraint table of one cell: stimulus for an argument, and the criteria"""

    family = ""
    floor_at_full = False

    def __init__(self, cell_name, pin, conventions, side=None):
        self.cell = find_cell(cell_name)
        self.pin = pin
        self.conventions = conventions
        self.side = dict(side or {})

    def _waves(self, state):
        return {pin: Wave(state[pin], self.conventions) for pin in self.cell.inputs}

    def _run(self, waves, stop, shifts=(), watch=0.0):
        return Run(waveforms=tuple((pin, wave.result(stop)) for pin, wave in waves.items()),
                   stop=stop, step=self.conventions.step, load=self.conventions.load,
                   shifts=tuple(shifts), watch=watch)

    def reference_argument(self, point):
        raise NotImplementedError

    @property
    def observed(self):
        return self.conventions.observed if self.conventions.observed in self.cell.outputs else "Q"

    def observed_state(self, state):
        """the state of the observed output when Q is in state"""
        return state if self.cell.outputs[self.observed] == "IQ" else 1 - state

    def levels(self, record):
        return record["outputs"][self.observed]

    def ends_in(self, record, state):
        vdd = self.conventions.vdd
        for pin, function in self.cell.outputs.items():
            want = state if function == "IQ" else 1 - state
            final = record["outputs"][pin]["final"]
            if abs(final - want * vdd) > 0.1 * vdd:
                return False
        return True

    def delay(self, record, trial):
        """time from the trial's edge to the observed output's last crossing toward its expected state"""
        direction = 1 if self.observed_state(trial.expect) == 1 else -1
        crossings = [time for time, sense in self.levels(record)["crossings"]["0.5"]
                     if sense == direction and time >= trial.start]
        if not crossings:
            return None
        return crossings[-1] - trial.edge

    def works(self, record, trial):
        return self.ends_in(record, trial.expect)

    def passes(self, record, trial, criterion, reference):
        if not self.works(record, trial):
            return False
        if criterion == "pass_fail":
            return True
        if criterion == "pushout":
            delay = self.delay(record, trial)
            if delay is None:
                return False
            return delay <= (1 + self.conventions.degrade) * reference
        raise ArcError(f"unknown criterion {criterion}")

    def reference(self, simulate, point):
        trial = self.trial(self.reference_argument(point), point)
        record = simulate(trial.run)
        if not self.works(record, trial):
            raise ArcError(f"{self.cell.short} {self.name}: the reference run at {point} does not work")
        delay = self.delay(record, trial)
        if delay is None or delay <= 0:
            raise ArcError(f"{self.cell.short} {self.name}: no reference delay at {point}")
        return delay


class Recovery(Arc):
    """release of an asynchronous pin before the closing clock edge; argument t_clock - t_release"""

    family = "recovery"
    name = "recovery"

    @property
    def related_pin(self):
        return self.cell.clock

    @property
    def timing_type(self):
        return self.cell.constraint_type("recovery")

    table = "rise_constraint"

    @property
    def _opening(self):
        return self.cell.storage == "latch" and self.conventions.latch_edge == "opening"

    @property
    def _data_lead(self):
        return self.conventions.latch_data_lead if self.cell.storage == "latch" else 0.0

    def _state(self):
        asserted = self.cell.async_pin(self.pin).asserted_q
        state = self.cell.failing_state(self.pin)
        state[self.pin] = 0
        state[self.cell.clock] = 0 if self.cell.closing_edge == "rise" else 1
        if self._opening:
            state[self.cell.clock] = 1 - state[self.cell.clock]
        if self.conventions.capture == "scan" and "SCD" in state:
            state.update(SCE=1, SCD=1 - asserted)
            state[self.cell.data] = asserted
        if self._data_lead:
            state[self.cell.data] = asserted
        return state, asserted

    @property
    def _room(self):
        """time the clock edge leaves after the start for the latch's D edge"""
        return self._data_lead + self.conventions.full(self.conventions.fast) if self._data_lead else 0.0

    def _data_edge(self, waves, clock):
        """the latch's D moves to the captured state while the gate is open"""
        if self._data_lead:
            waves[self.cell.data].edge(clock - self._data_lead, self.conventions.fast)

    def trial(self, argument, point):
        c = self.conventions
        state, asserted = self._state()
        waves = self._waves(state)
        clock_full, release_full = c.full(point.related_slew), c.full(point.constrained_slew)
        clock = c.lead + max(clock_full / 2, argument + release_full / 2, self._room)
        release = clock - argument
        self._data_edge(waves, clock)
        waves[self.cell.clock].edge(clock, point.related_slew)
        waves[self.pin].edge(release, point.constrained_slew)
        stop = max(clock + clock_full / 2, release + release_full / 2) + c.settle
        # an open latch passes the release on to Q, so its delay is taken from the release
        edge = release if self.cell.storage == "latch" and not self._opening else clock
        return Trial(self._run(waves, stop), edge=edge, expect=1 - asserted, start=0.0)

    def reference_argument(self, point):
        return self.conventions.reference_share * self.conventions.unit

    def seed(self, point):
        span = self.conventions.full(point.related_slew) + self.conventions.full(point.constrained_slew)
        return -span, span


class Removal(Recovery):
    """release after the closing clock edge; argument t_release - t_clock"""

    family = "removal"
    name = "removal"

    @property
    def timing_type(self):
        return self.cell.constraint_type("removal")

    def trial(self, argument, point):
        c = self.conventions
        if self._opening:
            raise ArcError("a latch has no removal against its opening edge: the open latch follows D")
        state, asserted = self._state()
        waves = self._waves(state)
        clock_full, release_full = c.full(point.related_slew), c.full(point.constrained_slew)
        clock = c.lead + max(clock_full / 2, -argument + release_full / 2, self._room)
        release = clock + argument
        self._data_edge(waves, clock)
        waves[self.cell.clock].edge(clock, point.related_slew)
        waves[self.pin].edge(release, point.constrained_slew)
        stop = max(clock + clock_full / 2, release + release_full / 2) + c.settle
        return Trial(self._run(waves, stop), edge=clock, expect=asserted, start=0.0)

    def works(self, record, trial):
        levels = self.levels(record)
        return not levels["crossings"]["0.5"] and self.ends_in(record, trial.expect)

    def passes(self, record, trial, criterion, reference):
        if criterion == "pass_fail":
            return self.works(record, trial)
        if criterion == "pushout":
            vdd = self.conventions.vdd
            levels = self.levels(record)
            rail = self.observed_state(trial.expect) * vdd
            excursion = max(abs(levels["high"] - rail), abs(levels["low"] - rail))
            return excursion < self.conventions.degrade * vdd and self.ends_in(record, trial.expect)
        raise ArcError(f"unknown criterion {criterion}")

    def reference(self, simulate, point):
        return None


class ClockPulse(Arc):
    """a clock pulse at one level that must still store new data; argument is the width"""

    family = "pulse"
    name = "min_pulse_width"
    timing_type = "min_pulse_width"
    floor_at_full = True

    def __init__(self, cell_name, level, conventions, stored=None):
        cell = find_cell(cell_name)
        super().__init__(cell_name, cell.clock, conventions, {} if stored is None else {"Q": stored})
        self.level = level
        self.table = "rise_constraint" if level == 1 else "fall_constraint"
        self.stored = 1 - cell.asynchronous[0].asserted_q if stored is None else stored

    @property
    def related_pin(self):
        return self.pin

    def trial(self, argument, point):
        """Q starts at the other state and the pulse must store self.stored

        Q is set by an asynchronous pin whose asserted state it is, or else by
        one wide clock pulse with the data at that state.
        """
        c = self.conventions
        cell = self.cell
        starting = [pin for pin in cell.asynchronous if pin.asserted_q == 1 - self.stored]
        pin = starting[0] if starting else cell.asynchronous[0]
        state = cell.failing_state(pin.name)
        state[pin.name] = 0
        state[cell.clock] = 1 - self.level
        state[cell.data] = self.stored if starting else 1 - self.stored
        waves = self._waves(state)
        release = c.lead + c.full(c.fast) / 2
        waves[pin.name].edge(release, c.fast)
        ready = release + c.settle
        if not starting:
            # one wide pulse away from rest holds exactly one active edge
            waves[cell.clock].pulse(ready, c.settle, c.fast)
            waves[cell.data].edge(ready + 2.5 * c.settle, c.fast)
            ready += 3 * c.settle
        start = ready + c.full(point.related_slew) / 2
        waves[cell.clock].pulse(start, argument, point.related_slew)
        edge = start if self.level == cell.active_clock_level else start + argument
        stop = start + max(argument, 0) + c.full(point.related_slew) / 2 + c.settle
        return Trial(self._run(waves, stop), edge=edge, expect=self.stored, start=start)

    def reference_argument(self, point):
        return self.conventions.full(point.related_slew) + self.conventions.reference_share * self.conventions.unit

    def seed(self, point):
        full = self.conventions.full(point.related_slew)
        return full, full + 0.2 * self.conventions.unit


class AsyncPulse(Arc):
    """a low pulse on an asynchronous pin that must set the asynchronous state and keep it"""

    family = "pulse"
    name = "min_pulse_width"
    timing_type = "min_pulse_width"
    table = "fall_constraint"
    floor_at_full = True

    def __init__(self, cell_name, pin, clock_level, conventions):
        super().__init__(cell_name, pin, conventions, {find_cell(cell_name).clock: clock_level})
        self.clock_level = clock_level

    @property
    def related_pin(self):
        return self.pin

    def trial(self, argument, point):
        c = self.conventions
        target = self.cell.async_pin(self.pin)
        state = self.cell.failing_state(self.pin)
        state[self.pin] = 0
        inactive = 0 if self.cell.launching_edge == "rise" else 1
        state[self.cell.clock] = inactive
        waves = self._waves(state)
        release = c.lead + c.full(c.fast) / 2
        waves[self.pin].edge(release, c.fast)
        capture = release + c.settle
        waves[self.cell.clock].edge(capture, c.fast)
        start = capture + c.settle
        if self.clock_level != 1 - inactive:
            waves[self.cell.clock].edge(start, c.fast)
            start += c.settle
        start += c.full(point.related_slew) / 2
        waves[self.pin].pulse(start, argument, point.related_slew)
        stop = start + max(argument, 0) + c.full(point.related_slew) / 2 + c.settle
        return Trial(self._run(waves, stop), edge=start, expect=target.asserted_q, start=start)

    def delay(self, record, trial):
        direction = 1 if self.observed_state(trial.expect) == 1 else -1
        crossings = [time for time, sense in self.levels(record)["crossings"]["0.5"]
                     if sense == direction and time >= trial.start]
        if not crossings:
            return None
        return crossings[0] - trial.edge

    def works(self, record, trial):
        return self.delay(record, trial) is not None and self.ends_in(record, trial.expect)

    reference_argument = ClockPulse.reference_argument
    seed = ClockPulse.seed


def constraint_arcs(cell_name, conventions):
    """every constraint table of a cell, with the side states each is measured at"""
    cell = find_cell(cell_name)
    arcs = []
    for pin in cell.asynchronous:
        arcs.append(Recovery(cell.name, pin.name, conventions))
        arcs.append(Removal(cell.name, pin.name, conventions))
    for table, level in cell.clock_pulses():
        arcs.append(ClockPulse(cell.name, level, conventions))
    for pin in cell.asynchronous:
        for clock_level in cell.async_pulse_levels():
            arcs.append(AsyncPulse(cell.name, pin.name, clock_level, conventions))
    return arcs


def prepared(cell, conventions, levels, stored, wait=None):
    """waves that store a value, then hold every input at its level; returns them and the time they are ready

    The value is taken by one wide pulse of the clock (a latch opens and
    closes) with the data at it; the clock then moves to its level and the
    other inputs follow together, each step WAIT (default the settling time)
    after the last.
    """
    c = conventions
    wait = wait or c.settle
    inactive = 1 - cell.active_clock_level
    start = {pin: 1 for pin in cell.inputs}
    for pin in cell.asynchronous:
        start[pin.name] = 1
    start[cell.clock] = inactive
    start[cell.data] = stored
    if "SCE" in cell.inputs:
        start.update(SCE=0, SCD=stored)
    waves = {pin: Wave(start[pin], c) for pin in cell.inputs}
    middle = c.lead + c.full(c.fast) / 2
    waves[cell.clock].pulse(middle, wait, c.fast)
    ready = middle + 2 * wait
    if levels[cell.clock] != inactive:
        waves[cell.clock].edge(ready, c.fast)
        ready += wait
    moved = [pin for pin in cell.inputs if pin != cell.clock and levels[pin] != start[pin]]
    for pin in moved:
        waves[pin].edge(ready, c.fast)
    if moved:
        ready += wait
    return waves, ready


def densified(points, start, end, spacing):
    """the same piecewise-linear wave with corners every SPACING from START to END"""
    times = [time for time, _ in points]
    values = [value for _, value in points]
    count = max(1, math.ceil(round((end - start) / spacing, 9)))
    added = [start + number * (end - start) / count for number in range(count + 1)]
    merged = sorted(set(times) | {time for time in added if times[0] < time < times[-1]})
    result = []
    for time in merged:
        if result and time - result[-1][0] < 1e-16:
            continue
        result.append((time, float(np.interp(time, times, values))))
    return tuple(result)


class Delay:
    """one output edge of a delay arc in one side state: delay at the output threshold, slew between the slew thresholds"""

    family = "delay"

    def __init__(self, cell_name, arc, rises, levels, state, conventions):
        self.cell = find_cell(cell_name)
        self.arc = arc
        self.rises = rises
        self.levels = dict(levels)
        self.state = tuple(state)
        self.conventions = conventions

    @property
    def tables(self):
        return ("cell_rise", "rise_transition") if self.rises else ("cell_fall", "fall_transition")

    @property
    def side(self):
        levels = {pin: level for pin, level in self.levels.items() if pin != self.arc.related}
        return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items())) + f" IQ={self.state[0]}"

    @property
    def wait(self):
        """settling time of a loaded output: a full swing of the largest slew beyond the usual"""
        return self.conventions.settle + self.conventions.unit

    def trial(self, slew, load, dense=None):
        """the run and its edge; DENSE (start, end, spacing) puts corners on the related wave there

        ngspice steps over a fast output edge with the wide steps it takes
        elsewhere, and a rise of 32.4 ps came out 38.1 ps. A corner of a PWL
        source is a breakpoint, so corners that do not change the wave force
        time points where the output moves.
        """
        c = self.conventions
        waves, ready = prepared(self.cell, c, self.levels, self.state[0], self.wait)
        full = c.full(slew)
        edge = ready + full / 2
        waves[self.arc.related].edge(edge, slew)
        stop = edge + full / 2 + self.wait
        others = tuple((pin, 0.0) for pin in self.cell.outputs if pin != self.arc.output)
        shapes = {pin: wave.result(stop) for pin, wave in waves.items()}
        if dense:
            shapes[self.arc.related] = densified(shapes[self.arc.related], *dense)
        run = Run(waveforms=tuple(shapes.items()), stop=stop, step=c.step, load=load, loads=others,
                  levels=(c.slew_low, c.slew_high))
        return run, edge

    def measure(self, record, edge, slew):
        """(delay, transition) in seconds; ArcError where the output does not make its edge"""
        c = self.conventions
        output = record["outputs"][self.arc.output]
        want = 1 if self.rises else 0
        if abs(output["final"] - want * c.vdd) > 0.1 * c.vdd:
            raise ArcError(f"{self.cell.short} {self.arc.output} from {self.arc.related} ({self.side}) ends at "
                           f"{output['final']:.3f} V, not at {'vdd' if want else '0'}")
        direction = 1 if self.rises else -1
        begin = edge - c.full(slew) / 2

        def times(level):
            return [time for time, sense in output["crossings"][f"{level:g}"] if sense == direction and time >= begin]

        middles = times(c.threshold)
        if not middles:
            raise ArcError(f"{self.cell.short} {self.arc.output} does not cross {c.threshold:g} of vdd after the edge")
        middle = middles[0]
        first, last = (c.slew_low, c.slew_high) if self.rises else (c.slew_high, c.slew_low)
        before = [time for time in times(first) if time <= middle]
        after = [time for time in times(last) if time >= middle]
        if not before or not after:
            raise ArcError(f"{self.cell.short} {self.arc.output}: no slew thresholds around its crossing")
        return middle - edge, (after[0] - before[-1]) / c.derate


class Sequenced(Arc):
    """a constrained pin against a related edge, judged on the value stored after both

    Where the output moves with the related or the constrained edge, the
    pushout criterion takes that delay against a wide separation; where it must
    not move, any excursion beyond the degrade share of the supply fails.
    """

    def __init__(self, cell_name, pin, rises, conventions, stored=None):
        super().__init__(cell_name, pin, conventions, {} if stored is None else {"stores": stored})
        self.rises = rises
        self.stored = stored
        self.table = "rise_constraint" if rises else "fall_constraint"

    @property
    def related_pin(self):
        return self.cell.clock

    @property
    def timing_type(self):
        return self.cell.constraint_type(self.name)

    def _levels(self):
        """(input levels before the constrained edge, its level after, the value captured)"""
        cell = self.cell
        levels = {pin: 1 for pin in cell.inputs}
        levels[cell.clock] = self._clock_before()
        after = 1 if self.rises else 0
        before = 1 - after
        if self.pin == "SCE":
            # the select moves to the other source, which holds the other value
            selected = self.stored if self.name == "setup" else 1 - self.stored
            source, other = ("SCD", "D") if self.rises else ("D", "SCD")
            levels[source], levels[other] = selected, 1 - selected
            levels["SCE"] = before
            captured = levels[source] if self.name == "setup" else levels[other]
            return levels, after, captured
        levels[self.pin] = before
        if "SCE" in cell.inputs:
            levels["SCE"] = 1 if self.pin == "SCD" else 0
            levels["D" if self.pin == "SCD" else "SCD"] = before if self.name == "setup" else after
        captured = after if self.name == "setup" else before
        return levels, after, captured

    def _clock_before(self):
        """a flop's clock rests before its active edge; a latch is open before it closes"""
        return 0 if self.cell.closing_edge == "rise" else 1

    @property
    def _latch(self):
        return self.cell.storage == "latch"

    def reference_argument(self, point):
        return self.conventions.reference_share * self.conventions.unit

    def seed(self, point):
        span = self.conventions.full(point.related_slew) + self.conventions.full(point.constrained_slew)
        return -span, span

    def passes(self, record, trial, criterion, reference):
        if criterion == "pass_fail":
            return self.ends_in(record, trial.expect) and (trial.moves or self._still(record, trial, 0.5))
        if criterion == "pushout":
            if not self.ends_in(record, trial.expect):
                return False
            if not trial.moves:
                return self._still(record, trial, self.conventions.degrade)
            delay = self.delay(record, trial)
            return delay is not None and delay <= (1 + self.conventions.degrade) * reference
        raise ArcError(f"unknown criterion {criterion}")

    def _still(self, record, trial, share):
        levels = self.levels(record)
        rail = self.observed_state(trial.expect) * self.conventions.vdd
        excursion = max(abs(levels["high"] - rail), abs(levels["low"] - rail))
        return excursion < share * self.conventions.vdd

    def reference(self, simulate, point):
        trial = self.trial(self.reference_argument(point), point)
        if not trial.moves:
            return None
        return super().reference(simulate, point)


@dataclass(frozen=True)
class SequencedTrial(Trial):
    moves: bool = True


class Setup(Sequenced):
    """the constrained pin moves before the closing edge; argument t_related - t_constrained"""

    family = "setup"
    name = "setup"

    def trial(self, argument, point):
        c = self.conventions
        levels, after, captured = self._levels()
        waves, ready = prepared(self.cell, c, levels, 1 - captured)
        clock_full, data_full = c.full(point.related_slew), c.full(point.constrained_slew)
        clock = ready + max(clock_full / 2, argument + data_full / 2)
        data = clock - argument
        waves[self.pin].edge(data, point.constrained_slew)
        waves[self.cell.clock].edge(clock, point.related_slew)
        stop = max(clock + clock_full / 2, data + data_full / 2) + c.settle
        # an open latch passes the data on, so its delay is taken from the data edge
        edge = data if self._latch else clock
        return SequencedTrial(self._run(waves, stop, watch=ready), edge=edge, expect=captured, start=ready, moves=True)


class Hold(Sequenced):
    """the constrained pin moves after the closing edge; argument t_constrained - t_related"""

    family = "hold"
    name = "hold"

    def trial(self, argument, point):
        c = self.conventions
        levels, after, captured = self._levels()
        # a flop first holds the other value, so that the edge moves its output; an open latch already follows
        stored = captured if self._latch else 1 - captured
        waves, ready = prepared(self.cell, c, levels, stored)
        clock_full, data_full = c.full(point.related_slew), c.full(point.constrained_slew)
        clock = ready + max(clock_full / 2, -argument + data_full / 2)
        data = clock + argument
        waves[self.cell.clock].edge(clock, point.related_slew)
        waves[self.pin].edge(data, point.constrained_slew)
        stop = max(clock + clock_full / 2, data + data_full / 2) + c.settle
        return SequencedTrial(self._run(waves, stop, watch=ready), edge=clock, expect=captured, start=ready,
                              moves=not self._latch)


class NonSequential(Sequenced):
    """release of one asynchronous pin against the release of the other, both asserted before

    The pin released last decides the state. Setup: the constrained pin is
    released first by the argument; hold: it is released last by the argument.
    """

    def __init__(self, cell_name, pin, conventions):
        super().__init__(cell_name, pin, True, conventions)
        self.other = next(other.name for other in self.cell.asynchronous if other.name != pin)

    @property
    def related_pin(self):
        return self.other

    @property
    def timing_type(self):
        return f"{self.name}_rising"

    def trial(self, argument, point):
        c = self.conventions
        cell = self.cell
        levels = {pin: 1 for pin in cell.inputs}
        levels[cell.clock] = 1 - cell.active_clock_level
        levels[cell.data] = 0
        for pin in cell.asynchronous:
            levels[pin.name] = 0
        both = cells.settle(cell, levels, (0, 1))
        waves, ready = prepared(cell, c, levels, both[0])
        related_full, constrained_full = c.full(point.related_slew), c.full(point.constrained_slew)
        lead = argument if self.name == "non_seq_setup" else -argument
        related = ready + max(related_full / 2, lead + constrained_full / 2)
        constrained = related - lead
        waves[self.pin].edge(constrained, point.constrained_slew)
        waves[self.other].edge(related, point.related_slew)
        stop = max(related + related_full / 2, constrained + constrained_full / 2) + c.settle
        last = self.other if self.name == "non_seq_setup" else self.pin
        final = cell.async_pin(last).asserted_q
        moves = cells.output_value(cell, self.observed, both) != self.observed_state(final)
        first = constrained if last == self.other else related
        return SequencedTrial(self._run(waves, stop, watch=ready), edge=first, expect=final, start=ready, moves=moves)


class NonSequentialSetup(NonSequential):
    family = "setup"
    name = "non_seq_setup"


class NonSequentialHold(NonSequential):
    family = "hold"
    name = "non_seq_hold"
