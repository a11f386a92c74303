import queue
import threading
from dataclasses import dataclass
from functools import cached_property
from string import Template

from .. import cache as cache_module
from ..bench import (DECKS, OPTIONS, SUPPLIES, BenchError, measure, read_nominal, read_value, stimulus,
                     supplies, transient)
from ..cells import cell as find_cell
from ..ngspice import NgSpice


@dataclass(frozen=True)
class Copies:
    """COUNT copies of a bench's cell in one deck, each with its own sources and load"""

    bench: object
    count: int
    section: str  # the kit's mismatch section, such as tt_mm

    def instance(self, copy):
        return f"x{copy + 1}"

    def node(self, pin, copy):
        return f"{pin}_{copy + 1}".lower()

    @cached_property
    def deck(self):
        bench = self.bench
        cell = find_cell(bench.cell)
        circuit = bench.circuit
        blocks = []
        for copy in range(self.count):
            lines = [f"* copy {copy + 1}"]
            lines += [f"v{self.node(pin, copy)} {self.node(pin, copy)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
            lines += [f"c{self.node(pin, copy)} {self.node(pin, copy)} 0 0.5f" for pin in cell.outputs]
            ports = [port if port in SUPPLIES else self.node(port, copy) for port in circuit.ports]
            lines.append(f"{self.instance(copy)} {' '.join(ports)} {bench.cell}")
            blocks.append("\n".join(lines))
        saves = " ".join(f"v({self.node(pin, copy)})" for copy in range(self.count) for pin in cell.outputs)
        return Template((DECKS / "copies.sp").read_text()).substitute(
            count=self.count, cell=bench.cell, corner=bench.corner, netlist=bench.netlist,
            models=cache_module.models_file(), section=self.section,
            temperature=f"{bench.temperature:g}", options=OPTIONS, supplies=supplies(bench.vdd),
            copies="\n\n".join(blocks), subckt=circuit.text.strip(), saves=saves)


def read_draws(spice, copies):
    """each copy's delvto and varied model parameters as its parse drew them

    The model bins are found on the first copy; every copy of a device has its
    geometry, so its card is the same bin under its own instance.
    """
    first = copies.instance(0)
    delvto, models = read_nominal(spice, copies.bench.circuit, first)
    draws = [(delvto, {key: value for key, (_, value) in models.items()})]
    for copy in range(1, copies.count):
        instance = copies.instance(copy)
        delvto = {device.name: read_value(spice, f"@{device.spice_path(instance)}[delvto]")
                  for device in copies.bench.circuit.devices}
        cards = {key: read_value(spice, f"@{instance}{card[len(first):]}[{key[1]}]")
                 for key, (card, _) in models.items()}
        draws.append((delvto, cards))
    bins = {key: card[len(first):] for key, (card, _) in models.items()}
    return draws, bins


class CopiesRunner:
    """one loaded copies deck; a round runs one trial of every copy in one transient"""

    def __init__(self, copies, seed):
        self.copies = copies
        self.spice = NgSpice()
        # ngspice seeds AGAUSS from setseed; set rndseed does not repeat a draw
        self.spice.checked(f"setseed {seed}")
        self.spice.load(copies.deck)
        self.runs = 0

    def round(self, trials):
        """{copy: run} to {copy: record or exception}"""
        copies, bench, spice = self.copies, self.copies.bench, self.spice
        cell = find_cell(bench.cell)
        steps = {run.step for run in trials.values()}
        if len(steps) != 1:
            raise BenchError(f"the copies of one round must share their time step, not {sorted(steps)}")
        step = steps.pop()
        stop = max(run.stop for run in trials.values())
        for copy, run in trials.items():
            if run.shifts or run.model_shifts or run.length_shifts:
                raise BenchError("a reference copy takes its mismatch from its own draw, not from shifts")
            for line in stimulus(bench, run, lambda pin: copies.node(pin, copy)):
                spice.checked(line)
        names = {copy: {f"v({pin.lower()})": f"v({copies.node(pin, copy)})" for pin in cell.outputs}
                 for copy in trials}
        _, time, found = transient(spice, step, stop, [name for own in names.values() for name in own.values()])
        vectors = {copy: {pin: found[name] for pin, name in own.items()} for copy, own in names.items()}
        self.runs += 1
        records = {}
        for copy, run in trials.items():
            try:
                records[copy] = measure(time, vectors[copy], run, bench.vdd, cell)
            except BenchError as error:
                records[copy] = error
        return records


def lockstep(searches, simulate_round):
    """Run each search(simulate) in a thread of its own, its trials gathered into rounds.

    A round waits until every unfinished search has asked for one trial, and
    simulate_round runs them together. Returns each search's result or the
    exception it raised.
    """
    requests = queue.Queue()
    replies = [queue.Queue() for _ in searches]
    results = [None] * len(searches)

    def body(index, search):
        def simulate(run):
            requests.put((index, run))
            outcome = replies[index].get()
            if isinstance(outcome, BaseException):
                raise outcome
            return outcome
        try:
            results[index] = search(simulate)
        except Exception as error:
            results[index] = error
        finally:
            requests.put((index, None))

    threads = [threading.Thread(target=body, args=(index, search), daemon=True)
               for index, search in enumerate(searches)]
    for thread in threads:
        thread.start()
    active = set(range(len(searches)))
    while active:
        trials = {}
        while set(trials) != active:
            index, run = requests.get()
            if run is None:
                active.discard(index)
            else:
                trials[index] = run
        if not trials:
            break
        try:
            outcomes = simulate_round(trials)
        except Exception as error:
            outcomes = dict.fromkeys(trials, error)
        for index in trials:
            replies[index].put(outcomes[index])
    for thread in threads:
        thread.join()
    return results
