from dataclasses import dataclass

from .bench import Run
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

    def _run(self, waves, stop, shifts=()):
        return Run(waveforms=tuple((pin, wave.result(stop)) for pin, wave in waves.items()),
                   stop=stop, step=self.conventions.step, load=self.conventions.load,
                   shifts=tuple(shifts))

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
