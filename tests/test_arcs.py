import pytest

from strecov.arcs import (ArcError, AsyncPulse, ClockPulse, Conventions, Point, Recovery, Removal,
                          Wave, constraint_arcs)

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DFBBN = "sky130_fd_sc_hd__dfbbn_2"
LATCH = "sky130_fd_sc_hd__dlrtn_1"
VDD = 1.8
RULES = Conventions(vdd=VDD, largest_slew=1.5e-9, smallest_slew=1e-11)
POINT = Point(related_slew=3e-10, constrained_slew=1.2e-10)


# (time, 1 rising or -1 falling) at share * VDD
def crossings(points, share=0.5):
    level = share * VDD
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def wave(trial, pin):
    return trial.run.waveform(pin)


def t50(points, sense):
    times = [time for time, direction in crossings(points) if direction == sense]
    assert len(times) == 1
    return times[0]


# conventions

def test_full_swing_of_a_slew():
    # 20%-80% slew 300 ps: the full swing takes 300 / 0.6 = 500 ps
    assert RULES.full(3e-10) == pytest.approx(5e-10)
    assert RULES.unit == pytest.approx(2.5e-9)


# edges

@pytest.mark.parametrize("level", [0, 1])
def test_edge_slew_and_middle(level):
    points = Wave(level, RULES).edge(1e-9, 3e-10).result(3e-9)
    sense = 1 if level == 0 else -1
    assert t50(points, sense) == pytest.approx(1e-9, abs=1e-18)
    twenty = [time for time, direction in crossings(points, 0.2) if direction == sense][0]
    eighty = [time for time, direction in crossings(points, 0.8) if direction == sense][0]
    assert abs(eighty - twenty) == pytest.approx(3e-10, abs=1e-18)
    assert points[0][1] == level * VDD and points[-1] == (3e-9, (1 - level) * VDD)


def test_overlapping_edges_raise():
    with pytest.raises(ArcError, match="overlap"):
        Wave(0, RULES).edge(1e-9, 3e-10).edge(0.5e-9, 3e-10)


# pulses

@pytest.mark.parametrize("level", [0, 1])
def test_full_swing_pulse(level):
    points = Wave(level, RULES).pulse(1e-9, 8e-10, 3e-10).result(4e-9)
    sense = 1 if level == 0 else -1
    assert crossings(points) == [(pytest.approx(1e-9, abs=1e-18), sense),
                                 (pytest.approx(1.8e-9, abs=1e-18), -sense)]
    assert max(value for _, value in points) == VDD
    assert min(value for _, value in points) == 0.0


def test_triangular_high_pulse():
    # width 200 ps below the full swing of 500 ps: peak 1.8 * (0.5 + 200 / (2 * 500)) = 1.26 V
    points = Wave(0, RULES).pulse(1e-9, 2e-10, 3e-10).result(4e-9)
    assert crossings(points) == [(pytest.approx(1e-9, abs=1e-18), 1),
                                 (pytest.approx(1.2e-9, abs=1e-18), -1)]
    assert max(value for _, value in points) == pytest.approx(1.26)
    rise = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    assert rise == pytest.approx(VDD / 5e-10)


def test_triangular_low_pulse():
    # the same width from the high rail dips to 1.8 - 1.26 = 0.54 V
    points = Wave(1, RULES).pulse(1e-9, 2e-10, 3e-10).result(4e-9)
    assert crossings(points) == [(pytest.approx(1e-9, abs=1e-18), -1),
                                 (pytest.approx(1.2e-9, abs=1e-18), 1)]
    assert min(value for _, value in points) == pytest.approx(0.54)


# recovery and removal

@pytest.mark.parametrize("argument", [2e-10, -2e-10])
def test_recovery_places_clock_after_release(argument):
    trial = Recovery(DFRTP, "RESET_B", RULES).trial(argument, POINT)
    clock = t50(wave(trial, "CLK"), 1)
    release = t50(wave(trial, "RESET_B"), 1)
    assert clock - release == pytest.approx(argument, abs=1e-18)
    assert trial.edge == pytest.approx(clock, abs=1e-18)
    assert trial.expect == 1
    assert all(value == VDD for _, value in wave(trial, "D"))
    assert min(time for time, _ in wave(trial, "CLK")[1:]) >= 0
    assert min(time for time, _ in wave(trial, "RESET_B")[1:]) >= 0


@pytest.mark.parametrize("argument", [2e-10, -2e-10])
def test_removal_places_release_after_clock(argument):
    trial = Removal(DFRTP, "RESET_B", RULES).trial(argument, POINT)
    clock = t50(wave(trial, "CLK"), 1)
    release = t50(wave(trial, "RESET_B"), 1)
    assert release - clock == pytest.approx(argument, abs=1e-18)
    assert trial.edge == pytest.approx(clock, abs=1e-18)
    assert trial.expect == 0
    assert all(value == VDD for _, value in wave(trial, "D"))


def test_edges_use_their_own_slews():
    trial = Recovery(DFRTP, "RESET_B", RULES).trial(0.0, POINT)
    for pin, slew in (("CLK", POINT.related_slew), ("RESET_B", POINT.constrained_slew)):
        points = wave(trial, pin)
        twenty = crossings(points, 0.2)[0][0]
        eighty = crossings(points, 0.8)[0][0]
        assert eighty - twenty == pytest.approx(slew, abs=1e-18)


def test_falling_clock_cell_recovery():
    trial = Recovery(DFBBN, "RESET_B", RULES).trial(1e-10, POINT)
    clock = t50(wave(trial, "CLK_N"), -1)
    release = t50(wave(trial, "RESET_B"), 1)
    assert clock - release == pytest.approx(1e-10, abs=1e-18)
    assert all(value == VDD for _, value in wave(trial, "SET_B"))


@pytest.mark.parametrize("cell, suffix", [(DFRTP, "rising"), (DFBBN, "falling")])
def test_timing_types(cell, suffix):
    assert Recovery(cell, "RESET_B", RULES).timing_type == f"recovery_{suffix}"
    assert Removal(cell, "RESET_B", RULES).timing_type == f"removal_{suffix}"


# clock pulses

def test_high_clock_pulse():
    arc = ClockPulse(DFRTP, 1, RULES)
    trial = arc.trial(6e-10, POINT)
    points = wave(trial, "CLK")
    assert points[0][1] == 0.0
    (rise, first), (fall, second) = crossings(points)
    assert (first, second) == (1, -1)
    assert fall - rise == pytest.approx(6e-10, abs=1e-18)
    assert trial.edge == pytest.approx(rise, abs=1e-18)
    assert arc.table == "rise_constraint"


def test_low_clock_pulse():
    arc = ClockPulse(DFRTP, 0, RULES)
    trial = arc.trial(6e-10, POINT)
    points = wave(trial, "CLK")
    assert points[0][1] == VDD
    (fall, first), (rise, second) = crossings(points)
    assert (first, second) == (-1, 1)
    assert rise - fall == pytest.approx(6e-10, abs=1e-18)
    assert trial.edge == pytest.approx(rise, abs=1e-18)
    assert arc.table == "fall_constraint"


def test_clock_pulse_follows_release():
    trial = ClockPulse(DFRTP, 1, RULES).trial(6e-10, POINT)
    release = t50(wave(trial, "RESET_B"), 1)
    assert release < crossings(wave(trial, "CLK"))[0][0] - RULES.settle
    assert all(value == VDD for _, value in wave(trial, "D"))
    assert trial.expect == 1


# asynchronous pulses

@pytest.mark.parametrize("level", [0, 1])
def test_async_pulse_clock_level(level):
    arc = AsyncPulse(DFRTP, "RESET_B", level, RULES)
    trial = arc.trial(4e-10, POINT)
    reset = wave(trial, "RESET_B")
    (release, _), (fall, falling), (rise, rising) = crossings(reset)
    assert (falling, rising) == (-1, 1)
    assert rise - fall == pytest.approx(4e-10, abs=1e-18)
    assert trial.edge == pytest.approx(fall, abs=1e-18)
    assert trial.expect == 0
    full = RULES.full(POINT.related_slew)
    clock = wave(trial, "CLK")
    for time in (fall - full, fall, rise, rise + full):
        assert value_at(clock, time) == level * VDD
    assert arc.table == "fall_constraint"
    assert arc.side == {"CLK": level}


# latches

def test_latch_recovery_is_timed_from_the_release():
    arc = Recovery(LATCH, "RESET_B", RULES)
    trial = arc.trial(2e-10, POINT)
    gate, reset = wave(trial, "GATE_N"), wave(trial, "RESET_B")

    # the latch starts open (GATE_N low) and closes on the rising edge
    assert gate[0][1] == 0.0
    close = t50(gate, 1)
    release = t50(reset, 1)
    assert close - release == pytest.approx(2e-10, abs=1e-18)
    assert trial.edge == pytest.approx(release, abs=1e-18)
    assert value_at(wave(trial, "D"), close) == VDD
    assert arc.timing_type == "recovery_rising" and arc.related_pin == "GATE_N"


def test_latch_removal_follows_the_closing_edge():
    arc = Removal(LATCH, "RESET_B", RULES)
    trial = arc.trial(1.5e-10, POINT)
    close, release = t50(wave(trial, "GATE_N"), 1), t50(wave(trial, "RESET_B"), 1)
    assert release - close == pytest.approx(1.5e-10, abs=1e-18)
    assert trial.expect == 0
    assert arc.timing_type == "removal_rising"


def test_latch_gate_pulse_is_the_transparent_one():
    assert [arc.table for arc in constraint_arcs(LATCH, RULES) if arc.pin == "GATE_N"] == ["fall_constraint"]
    arc = ClockPulse(LATCH, 0, RULES)
    trial = arc.trial(4e-10, POINT)
    gate = wave(trial, "GATE_N")
    opening, closing = t50(gate, -1), t50(gate, 1)
    assert closing - opening == pytest.approx(4e-10, abs=1e-18)
    assert trial.edge == pytest.approx(opening, abs=1e-18)
    assert trial.expect == 1


def test_latch_reset_pulse_only_while_closed():
    pulses = [arc for arc in constraint_arcs(LATCH, RULES) if isinstance(arc, AsyncPulse)]
    assert [arc.side for arc in pulses] == [{"GATE_N": 1}]
    trial = pulses[0].trial(3e-10, POINT)
    gate, reset = wave(trial, "GATE_N"), wave(trial, "RESET_B")
    start = [time for time, sense in crossings(reset) if sense == -1][-1]
    assert value_at(gate, start) == VDD
    assert [sense for _, sense in crossings(gate)] == [-1, 1]


def test_flop_tables():
    names = [(arc.name, arc.pin, arc.table) for arc in constraint_arcs(DFRTP, RULES)]
    assert names == [
        ("recovery", "RESET_B", "rise_constraint"),
        ("removal", "RESET_B", "rise_constraint"),
        ("min_pulse_width", "CLK", "rise_constraint"),
        ("min_pulse_width", "CLK", "fall_constraint"),
        ("min_pulse_width", "RESET_B", "fall_constraint"),
        ("min_pulse_width", "RESET_B", "fall_constraint"),
    ]
