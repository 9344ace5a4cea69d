"""Characterisation of one cell at one corner: side-state search, grid sweep, capacitance and leakage."""

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from .logic import Function
from .sim import Batch, CharError, Deck, run

# Index grid: input slew (20-80%, ns) and output load (pF)
SLEWS = [0.02, 0.05, 0.12, 0.3, 0.7, 1.5, 3.0]
LOADS = [0.0005, 0.002, 0.005, 0.012, 0.03, 0.07, 0.16]

# Grid points of the side-state search, as (slew index, load index) counted from
# either end, so that a shorter grid keeps its corner, a light, a middle and a heavy point.
# The corner is there because charge left on a stack's inner nodes decides the slowest
# state where the load is smallest.
SEARCH_POINTS = [(0, 0), (1, 1), (3, 3), (-2, -2)]

# A side state within this share of the slowest at some search point is swept too. Zero
# sweeps only the states that are the slowest somewhere: near-equal states (the other data
# inputs of a mux) would otherwise all be swept for a difference of a percent or two.
NEAR = 0.0

# Side states whose delays lie within this share of the slowest are not written apart
SPREAD = 0.05

# Point at which pin capacitance is taken
CAPACITANCE_POINT = (2, 0)


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    when: dict = None  # side state of a conditional arc
    states: dict = field(default_factory=dict)  # output direction -> side states swept for it
    tables: dict = field(default_factory=dict)  # name -> 7x7 list of lists


@dataclass
class Result:
    cell: str
    corner: str
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)  # pin -> (rise, fall) in pF
    leakage: list = field(default_factory=list)  # (state, watts)
    transients: int = 0


def scores(delays):
    """Each candidate's delays at the search points, each divided by the largest at its point and summed."""
    if not delays:
        raise CharError("no side state to choose from")
    points = len(delays[0])
    if points == 0 or any(len(row) != points for row in delays):
        raise CharError("side states measured at different numbers of points")
    if any(not (value > 0 and math.isfinite(value)) for row in delays for value in row):
        raise CharError(f"non-positive delay among side states: {delays}")
    peaks = [max(row[point] for row in delays) for point in range(points)]
    return [sum(row[point] / peaks[point] for point in range(points)) for row in delays]


def slowest(delays):
    """Index of the slowest candidate; the first one wins a tie."""
    score = scores(delays)
    return max(range(len(delays)), key=lambda index: (score[index], -index))


def fastest(delays):
    """Index of the fastest candidate; the first one wins a tie."""
    score = scores(delays)
    return min(range(len(delays)), key=lambda index: (score[index], index))


def candidates(delays, near=NEAR):
    """Indices of the states that are slowest, or within near of it, at some search point."""
    scores(delays)
    found = set()
    for point in range(len(delays[0])):
        peak = max(row[point] for row in delays)
        found |= {index for index, row in enumerate(delays) if row[point] >= (1 - near) * peak}
    return sorted(found)


def side_states(spec, pin):
    """Side states in which the pin can toggle between two legal input states."""
    sides = [other for other in spec.drivers() if other != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, bits))
        if spec.is_legal(spec.expand({**side, pin: 0})) and spec.is_legal(spec.expand({**side, pin: 1})):
            found.append(side)
    return found


def outputs_after(spec, pin, side):
    """Output values after the pin rises, for outputs that change."""
    low, high = spec.expand({**side, pin: 0}), spec.expand({**side, pin: 1})
    found = {}
    for output, text in spec.outputs.items():
        function = Function(text)
        if function(low) != function(high):
            found[output] = function(high)
    return found


def search(spec, corner, netlist, folder, arcs):
    """Delays of every side state of each arc at the search points, by output direction."""
    batch = Batch(spec, corner, netlist)
    plan = []
    for number, (pin, output, sense, states) in enumerate(arcs):
        if len(states) < 2:
            continue
        deck = batch.deck(f"arc{number}")
        for index, state in enumerate(states):
            for point, (slew, load) in enumerate(SEARCH_POINTS):
                key = f"s{number}x{index}x{point}"
                deck.transient(key, pin, state, SLEWS[slew] * 1e-9, LOADS[load] * 1e-12, {output: outputs_after(spec, pin, state)[output]})
                plan.append((number, index, point, key))
    measured = {}
    if not plan:
        return measured, 0
    values = batch.run(folder)
    for number, (pin, output, sense, states) in enumerate(arcs):
        if len(states) < 2:
            continue
        for direction in ("rise", "fall"):
            delays = []
            for index, _ in enumerate(states):
                delays.append([values[(key, f"{output}.delay_{direction}")]
                               for number2, index2, point, key in plan if (number2, index2) == (number, index)])
            measured[(number, direction)] = delays
    return measured, batch.transients


def characterise(spec, corner, netlist, folder, extremes=False):
    """Liberty figures of one cell at one corner.

    Each table point is the slowest of the side states that were slowest, or nearly, at some
    search point. With extremes, an arc whose side states differ is written once for each
    such state and for the fastest, within each sense and under its own when, so that hold
    timing sees the fastest path and setup the slowest.
    """
    folder = Path(folder)
    result = Result(spec.name, corner.name)
    if spec.physical:
        deck = Deck(spec, corner, netlist)
        deck.leakage("l0", {})
        values = run(deck, folder / "leakage")
        result.leakage.append(({}, values[("l0", "i_vdd")] * corner.vdd))
        return result

    arcs = spec.arcs()
    measured, count = search(spec, corner, netlist, folder / "search", arcs)
    result.transients += count

    batch = Batch(spec, corner, netlist)
    sweeps = {}

    def sweep(pin, state):
        signature = (pin, tuple(sorted(state.items())))
        if signature not in sweeps:
            sweeps[signature] = f"g{len(sweeps)}"
            deck = batch.deck(sweeps[signature])
            for row, slew in enumerate(SLEWS):
                for column, load in enumerate(LOADS):
                    key = f"{sweeps[signature]}r{row}c{column}"
                    deck.transient(key, pin, state, slew * 1e-9, load * 1e-12, outputs_after(spec, pin, state))

    for number, (pin, output, sense, states) in enumerate(arcs):
        if len(states) < 2:
            arcs_here = [Arc(pin, output, sense, states={"rise": states[:1], "fall": states[:1]})]
        elif not extremes:
            # One arc whose every point is the worst of the states that are slowest somewhere
            picked = {direction: [states[index] for index in candidates(measured[(number, direction)])]
                      for direction in ("rise", "fall")}
            arcs_here = [Arc(pin, output, sense, states=picked)]
        else:
            # One conditional arc per state that is slowest or fastest, within each sense
            arcs_here = []
            for after in (1, 0):
                group = [index for index, state in enumerate(states) if outputs_after(spec, pin, state)[output] == after]
                if not group:
                    continue
                chosen = set()
                for direction in ("rise", "fall"):
                    delays = [measured[(number, direction)][index] for index in group]
                    chosen |= {group[index] for index in candidates(delays)}
                    slow, fast = slowest(delays), fastest(delays)
                    if not all(delays[fast][point] >= (1 - SPREAD) * delays[slow][point] for point in range(len(SEARCH_POINTS))):
                        chosen.add(group[fast])
                for index in sorted(chosen):
                    unate = "positive_unate" if after else "negative_unate"
                    arcs_here.append(Arc(pin, output, unate, when=states[index],
                                         states={"rise": [states[index]], "fall": [states[index]]}))
        for arc in arcs_here:
            for direction_states in arc.states.values():
                for state in direction_states:
                    sweep(pin, state)
            result.arcs.append(arc)
    # Pin capacitance in every side state, reusing swept points where there are any
    row, column = CAPACITANCE_POINT
    probes = {}
    for pin in spec.drivers():
        probes[pin] = []
        for side in side_states(spec, pin):
            signature = (pin, tuple(sorted(side.items())))
            if signature in sweeps:
                key = f"{sweeps[signature]}r{row}c{column}"
            else:
                key = f"c{len(probes[pin])}{pin.lower()}"
                batch.deck(f"capacitance_{pin}").capacitance(key, pin, side, SLEWS[row] * 1e-9, LOADS[column] * 1e-12)
            probes[pin].append(key)

    states = spec.states()
    for index, state in enumerate(states):
        batch.deck("leakage").leakage(f"l{index}", state)
    values = batch.run(folder / "grid")
    result.transients += batch.transients

    leak = {}
    for index, state in enumerate(states):
        power = values[(f"l{index}", "i_vdd")] * corner.vdd
        power += sum(values[(f"l{index}", f"i_{pin}")] * corner.vdd * state[pin] for pin in spec.inputs)
        result.leakage.append((state, power))
        leak[tuple(sorted(state.items()))] = power

    for arc in result.arcs:
        for direction, states_here in arc.states.items():
            delay, slew, energy = [], [], []
            for row, _ in enumerate(SLEWS):
                delay.append([])
                slew.append([])
                energy.append([])
                for column, load in enumerate(LOADS):
                    # The slowest of the swept states at this point gives all three figures
                    options = []
                    for state in states_here:
                        key = f"{sweeps[(arc.pin, tuple(sorted(state.items())))]}r{row}c{column}"
                        options.append((values[(key, f"{arc.output}.delay_{direction}")], key, state))
                    worst, key, state = max(options, key=lambda option: option[0])
                    after_rise = outputs_after(spec, arc.pin, state)[arc.output]
                    settled = spec.expand({**state, arc.pin: after_rise if direction == "rise" else 1 - after_rise})
                    leak_power = leak.get(tuple(sorted(settled.items())), 0.0)
                    delay[-1].append(worst * 1e9)
                    slew[-1].append(values[(key, f"{arc.output}.slew_{direction}")] * 1e9)
                    charge = values[(key, f"{arc.output}.charge_{direction}")]
                    window = values[(key, f"{arc.output}.window_{direction}")]
                    joules = charge * corner.vdd - leak_power * window
                    if direction == "rise":
                        joules -= load * 1e-12 * corner.vdd**2
                    energy[-1].append(joules * 1e12)
            arc.tables[f"cell_{direction}"] = delay
            arc.tables[f"{direction}_transition"] = slew
            arc.tables[f"{direction}_power"] = energy

    # The largest charge over the side states, for each rail and edge
    for pin, keys in probes.items():
        rails = [(pin, "input")] + ([(spec.partner(pin), "partner")] if spec.partner(pin) else [])
        for rail, name in rails:
            rise = max(values[(key, f"{name}.charge_rise")] for key in keys)
            fall = max(values[(key, f"{name}.charge_fall")] for key in keys)
            result.capacitance[rail] = (rise / corner.vdd * 1e12, fall / corner.vdd * 1e12)
    for pin in spec.inputs:
        if pin not in result.capacitance:
            raise CharError(f"{spec.name}: no capacitance measured for pin {pin}")
    return result
