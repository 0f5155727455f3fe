#!/usr/bin/env python3
"""Model parameters from short block runs at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, crossings, falling_edges, rail_guard, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FULL_SCALE = 0.9
CLOCK_HZ = {"precise": 1.024e6, "fast": 4.096e6}
MODES = ("precise", "fast")
GAINS = (0.5, 0.4)
OSR = 128
HOLD = 2
MARGIN = 1e-9
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|no such vector"
                     r"|unknown subckt|could not find", re.I | re.M)
SIGNALS = ("p2", "rst", "chop", "u1p", "u1n", "suma1", "sumb1", "u2p", "u2n", "suma2", "sumb2", "vdd")


class BlockError(RuntimeError):
    """A block run failed or gave a reading that no parameter can be taken from."""


def say(text):
    print(text, flush=True)


# Deck composition and runs

def compose(template, header, netlist, fields=None):
    """The template deck with the corner's models and signoff's cells in place of its own includes."""
    path = BENCHES / template
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and include[1].startswith("../circuits/"):
            continue
        body.append(line)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"
    for name, value in (fields or {}).items():
        text = text.replace(f"<<{name}>>", str(value))
    left = re.search(r"<<\w+>>", text)
    if left:
        raise BlockError(f"{template}: field {left[0]} is not filled in")
    return text


def start_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return name, subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish_deck(folder, started):
    """Wait for one ngspice run; return its CPU seconds and output, or raise BlockError on any failure."""
    name, process, log = started
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    cpu = usage.ru_utime + usage.ru_stime
    path = folder / f"{name}.log"
    output = path.read_text(errors="replace")
    if process.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with code {process.returncode}; see {path}")
    bad = FAILURE.search(output)
    if bad:
        raise BlockError(f"{name}: ngspice reported '{bad[0].strip()}'; see {path}")
    say(f"  {name}: {cpu:.1f} s of CPU")
    return cpu, output


def run_deck(folder, name, text):
    return finish_deck(folder, start_deck(folder, name, text))


# Integrator deck

IDLE = {"precise": 5, "fast": 0}
TOP = 0.75
WALK_COUNT = 7
WALK_STEP = 2 * TOP / WALK_COUNT
INPUT_STEP = 0.5 * FULL_SCALE
# Input at both signs under each decision, twice, from the bottom of the walk back to it
# The second run takes the four in another order after two idle cycles, so that over the eight the
# products of input and decision sum to zero against the input, the decision, the output, its square,
# the chopper state, its products with the decision, the input and the output, and nearly the step before.
CROSS = [(INPUT_STEP, -1), (-INPUT_STEP, -1), (INPUT_STEP, 1), (-INPUT_STEP, 1), (0.0, 0), (0.0, 0),
         (-INPUT_STEP, -1), (INPUT_STEP, -1), (-INPUT_STEP, 1), (INPUT_STEP, 1)]
WINDOW = {"precise": (400e-9, 2e-9), "fast": (117e-9, 0.5e-9)}


def schedule(mode):
    """Input (differential volts) and decision (+1, -1, or 0 for an idle DAC) of both loops in every cycle after the release.

    Returns the cycles as ((x1, d1), (x2, d2)) and the index of each named cycle. The levels are planned with the
    nominal gains, so a loop whose DAC gain is off walks a little further.
    """
    idle = IDLE[mode]
    start = max(idle, 1)
    per_loop = []
    for gain in GAINS:
        # idle first, for the offset, then step the input and each DAC; fast mode steps one DAC, for the settling
        if mode == "precise":
            cycles = [(0.0, 0)] * start + [(INPUT_STEP, 0), (0.0, 1), (0.0, -1), (-INPUT_STEP, 0)]
            level = 0.0
        else:
            cycles = [(0.0, 0)] * start + [(0.0, 1)]
            level = -gain * FULL_SCALE

        # dive to the bottom of the walk, walk up with the DAC against an input near full scale, then back down
        # The dive takes two cycles. In fast mode one slews and leaves 1e-4 of its step in the first reading, and
        # loop 2's one, at the full-scale input, ends 30 mV short of the bottom, which its offset's drift over
        # the cycles before can take to the walk's least cover.
        for remaining in range(2, 0, -1):
            cycles.append((max(-FULL_SCALE, FULL_SCALE - (TOP + level) / (gain * remaining)), 1))
            level += gain * (cycles[-1][0] - FULL_SCALE)
        cycles += [(WALK_STEP / gain - FULL_SCALE, -1)] * WALK_COUNT
        cycles += [(FULL_SCALE - WALK_STEP / gain, 1)] * WALK_COUNT
        if mode == "precise":
            cycles += CROSS
        per_loop.append(cycles)
    if mode == "precise":
        marks = {"input_pos": start, "dac_pos": start + 1, "dac_neg": start + 2, "input_neg": start + 3, "walk": start + 5,
                 "idle": 0, "idle_end": idle}
    else:
        marks = {"dac_pos": start, "walk": start + 2}
    marks["walk_down"] = marks["walk"] + 1 + WALK_COUNT
    if mode == "precise":
        marks["cross"] = marks["walk_down"] + WALK_COUNT
    return list(zip(*per_loop)), marks


def pwl(levels, changes):
    """PWL points of a level held from 0 and changed with 1 ns edges at the given times."""
    points = [(0.0, levels[0])]
    for instant, old, new in zip(changes, levels[:-1], levels[1:]):
        if new != old:
            points += [(instant, old), (instant + 1e-9, new)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def integrator_fields(mode, output):
    period = 1 / CLOCK_HZ[mode]
    cycles, marks = schedule(mode)
    count = HOLD + len(cycles)
    fields = {"PERIOD": f"{period:.9e}", "SPEED": 0 if mode == "precise" else 1, "HOLD": HOLD, "OUTPUT": output}

    # inputs change in mid phase 2 before their cycle, decisions in phase 1 of theirs
    input_changes = [(HOLD + index - 0.25) * period for index in range(len(cycles))]
    decision_changes = [(HOLD + index + 0.25) * period for index in range(len(cycles))] + [(count + 0.25) * period]
    for loop in (0, 1):
        x = [0.0] + [cycle[loop][0] for cycle in cycles]
        d = [0] + [cycle[loop][1] for cycle in cycles] + [0]
        fields[f"INPUT{loop + 1}P"] = pwl([round(0.9 + value / 2, 6) for value in x], input_changes)
        fields[f"INPUT{loop + 1}N"] = pwl([round(0.9 - value / 2, 6) for value in x], input_changes)
        fields[f"DECISION{loop + 1}"] = pwl(["{vdd}" if value >= 0 else 0 for value in d], decision_changes)
        fields[f"DECISION{loop + 1}B"] = pwl(["{vdd}" if value <= 0 else 0 for value in d], decision_changes)

    # fine steps over the phase 2 of the full-scale DAC step
    span, step = WINDOW[mode]
    start = (HOLD + marks["dac_pos"] + 0.5) * period
    fields.update({"WINDOW_START": f"{start - 5e-9:.9e}", "WINDOW_END": f"{start + span:.9e}",
                   "WINDOW_STEP": f"{step:.3e}", "STOP": f"{(count + 0.1) * period:.9e}"})
    return fields, cycles, marks


# Integrator readings

WALK_COVER = 0.68
TAIL_LEVELS = (3e-2, 1e-3)
# Past this the tail's extrapolation to the final value is not trusted
SETTLED = 1e-3
# Largest distance, in tau, of the tail's middle point from the fitted exponential
TAIL_MATCH = 0.15
GAIN_RANGE = (0.8, 1.25)
# Largest input-decision term, as a share of the nominal gain, that a working loop can show
CROSS_LIMIT = 0.05


def phase2_readings(columns, count):
    """Every signal just before each p2 fall from the release cycle on; count cycles must follow the release."""
    vdd = float(numpy.median(columns["vdd"][1]))
    release = falling_edges(*columns["rst"], vdd / 2)
    if release.size != 1:
        raise BlockError(f"reset falls {release.size} times, expected once")
    ends = falling_edges(*columns["p2"], vdd / 2)
    instants = ends[ends > release[0]] - MARGIN
    if instants.size < count + 1:
        raise BlockError(f"{instants.size} phase-2 ends after the release, expected {count + 1}")
    instants = instants[:count + 1]
    return vdd, instants, {name: numpy.interp(instants, *columns[name]) for name in columns}


def differential(at, loop):
    """Output u and summing-node error e of one loop; e = v(sumb) - v(suma) has the sign of u."""
    number = loop + 1
    return at[f"u{number}p"] - at[f"u{number}n"], at[f"sumb{number}"] - at[f"suma{number}"]


def charge_steps(u, e, k1, k2):
    """Charge step of each cycle, step[n] = u[n+1] + k2 e[n+1] - u[n] - k1 e[n]."""
    return u[1:] + k2 * e[1:] - u[:-1] - k1 * e[:-1]


def error_curve(u, e):
    """Sorted (u, e) points of the walk, shifted so that e(0) = 0; the shift is returned beside them."""
    order = numpy.argsort(u)
    u, e = u[order], e[order]
    if numpy.any(numpy.diff(u) <= 0):
        raise BlockError("the walk repeats an output level")
    if u[0] > -WALK_COVER or u[-1] < WALK_COVER:
        raise BlockError(f"the walk covers {u[0]:+.3f} V to {u[-1]:+.3f} V, not +-{WALK_COVER} V")
    slope = numpy.polyfit(u, e, 1)[0]
    if not slope > 0:
        raise BlockError(f"the summing-node error falls with the output (slope {slope:.3g}); a sign is swapped")
    shift = float(numpy.interp(0.0, u, e))
    return u, e - shift, shift


def chop_signs(chop, vdd):
    """+1 where OTA1's chopper is straight (chop low) and -1 where it is crossed, at each reading.

    The states are read, not assumed, because the block runs have seen the chop divider skip a toggle; the
    fits below take whatever order they find, and missed_toggles counts the skips."""
    chop = numpy.asarray(chop, dtype=float)
    if chop.size < 2 or numpy.any((chop > 0.1 * vdd) & (chop < 0.9 * vdd)):
        raise BlockError("chop sits between the rails at the end of a phase 2")
    return numpy.where(chop > vdd / 2, -1.0, 1.0)


def missed_toggles(signs):
    """Readings at which the chopper kept the state of the reading before."""
    return int(numpy.sum(signs[1:] == signs[:-1]))


def alternating_error(u, e, signs):
    """Part of the summing-node error that follows the chopper, from a fit of a cubic in u and a term in signs."""
    design = numpy.column_stack([numpy.ones_like(u), u, u ** 2, u ** 3, signs])
    solution, *_ = numpy.linalg.lstsq(design, e, rcond=None)
    return float(solution[-1])


def offset_fit(steps, signs):
    """Residual and alternating charge of idle steps, steps = residual + alternating * signs."""
    if min(numpy.sum(signs > 0), numpy.sum(signs < 0)) < 2:
        raise BlockError("fewer than two idle cycles of each chopper state for the offset")
    design = numpy.column_stack([numpy.ones_like(steps), signs])
    (residual, alternating), *_ = numpy.linalg.lstsq(design, steps, rcond=None)
    return float(residual), float(alternating)


def walk_cycles(marks):
    """Cycles of the walk up and of the walk down, as index arrays into the steps."""
    up = numpy.arange(marks["walk"] + 1, marks["walk_down"])
    return up, numpy.arange(marks["walk_down"], marks["walk_down"] + WALK_COUNT)


def output_slope(values, u, signs, marks):
    """Slope of a per-cycle quantity against the output that the cycle starts from, over both walks.

    The input and decision are held within each walk, so each walk gets a constant of its own, and the
    chopper state of the cycle's phase 2 a term of its own. values, u and signs are indexed by cycle."""
    up, down = walk_cycles(marks)
    cycles = numpy.concatenate([up, down])
    if cycles[-1] >= len(values) or len(u) < len(values):
        raise BlockError("the readings end before the walk down does")
    spread = numpy.ptp(u[cycles])
    if spread < 2 * WALK_COVER:
        raise BlockError(f"the walks span {spread:.3f} V of output, less than {2 * WALK_COVER} V")
    design = numpy.column_stack([numpy.isin(cycles, up), numpy.isin(cycles, down), u[cycles], signs[cycles]]).astype(float)
    solution, *_ = numpy.linalg.lstsq(design, values[cycles], rcond=None)
    return float(solution[2])


def cycle_gain(u, signs, marks):
    """Per-cycle gain of a loop on its own output, u[n+1] = p u[n] + ..., from the readings of both walks."""
    return 1.0 + output_slope(numpy.diff(u), u[:-1], signs[1:], marks)


def loop_steps(u, e, signs, marks, k1, k2):
    """Charge steps, error curve, the chopper's share of the summing-node error, and the output's charge gain.

    The chopper's share is taken out of e first, so that the curve holds the OTA's gain alone and the steps
    carry the offset's alternating charge. signs holds the chopper state of each reading. The output's charge
    gain is the charge that a cycle adds in proportion to the output it starts from, beyond what the OTA's
    gain gives through e (the chop edge of OTA1 moves such a charge onto the summing nodes); it is fitted on
    both walks and taken out of the steps, which then hold the input, DAC and offset charges alone."""
    walk = slice(marks["walk"] + 1, marks["walk"] + 2 + WALK_COUNT)
    chopped = alternating_error(u[walk], e[walk], signs[walk])
    e = e - chopped * signs
    curve_u, curve_e, shift = error_curve(u[walk], e[walk])
    steps = charge_steps(u, e - shift, k1, k2)
    output_gain = output_slope(steps, u[:-1], signs[1:], marks)
    steps = steps - output_gain * u[:-1]
    return steps, [[float(a), float(b)] for a, b in zip(curve_u, curve_e)], chopped, output_gain


def gains(steps, marks, nominal, signs, input_step=INPUT_STEP, full_scale=FULL_SCALE):
    """Charge gains of the input and of both DAC decisions, the input-referred offset, and the input-decision term.

    signs gives the chopper state of each step (+1 straight). The offset is a residual plus a part whose
    sign follows the chopper; both come from the idle steps and are taken out of every step before the gains.
    The input-decision term is charge in proportion to input times decision (input_decision_gain x d), which
    a stray from a sampling capacitor's bottom plate to the DAC plates gives when it is not balanced between
    the decisions; it is the projection of the cross cycles' steps on their products of input and decision."""
    idle = slice(marks["idle"], marks["idle_end"])
    residual, alternating = offset_fit(steps[idle], signs[idle])
    corrected = steps - residual - alternating * signs
    values = {
        "input_gain": (corrected[marks["input_pos"]] - corrected[marks["input_neg"]]) / (2 * input_step),
        "dac_gain_pos": -corrected[marks["dac_pos"]] / full_scale,
        "dac_gain_neg": corrected[marks["dac_neg"]] / full_scale,
    }
    for name, value in values.items():
        if not GAIN_RANGE[0] * nominal <= value <= GAIN_RANGE[1] * nominal:
            raise BlockError(f"{name} = {value:.4f}, not within {GAIN_RANGE} of the nominal {nominal}")
    values = {name: float(value) for name, value in values.items()}
    products = numpy.array([x * d for x, d in CROSS])
    cross = corrected[marks["cross"]:marks["cross"] + len(CROSS)]
    values["input_decision_gain"] = float(products @ cross / (products @ products))
    if abs(values["input_decision_gain"]) > CROSS_LIMIT * nominal:
        raise BlockError(f"input_decision_gain = {values['input_decision_gain']:.4g}, beyond {CROSS_LIMIT} of the nominal "
                         f"gain {nominal}; the input or the decision is not where the schedule puts it")
    values["offset_v"] = residual / values["input_gain"]
    values["offset_alternating_v"] = alternating / values["input_gain"]
    return values


def tail_times(time, error, level):
    """Last instant at which the error exceeds level, interpolated; None when it never does."""
    above = numpy.nonzero(error > level)[0]
    if above.size == 0:
        return None
    last = above[-1]
    if last + 1 >= error.size:
        raise BlockError("the step has not settled by the end of its phase")
    share = (error[last] - level) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last])


def effective_slew(delta, tau, amplitude):
    """Slew rate for which the model's slew-then-exponential response has the measured tail amplitude.

    The model's error after slewing is slew*tau*exp(-(t - t_lin)/tau) with t_lin = |delta|/slew - tau, so
    amplitude/|delta| = exp(r - 1)/r with r = |delta|/(slew*tau). A tail no larger than the step is linear settling.
    """
    ratio = amplitude / abs(delta)
    if ratio <= 1:
        return abs(delta) / tau
    low, high = 1.0, 2.0
    while math.exp(high - 1) / high < ratio:
        high *= 2
    for _ in range(100):
        middle = (low + high) / 2
        if math.exp(middle - 1) / middle < ratio:
            low = middle
        else:
            high = middle
    return abs(delta) / (tau * (low + high) / 2)


def settling_fit(time, output, start, end, levels=TAIL_LEVELS):
    """tau, effective slew rate and peak slope of one step response inside [start, end]."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 50:
        raise BlockError("too few points in the step phase")
    time, output = time[inside], output[inside]
    delta = output[-1] - output[0]
    if abs(delta) < 0.2:
        raise BlockError(f"the step phase holds a step of {delta:.3f} V, not a full-scale one")

    # take the final value from the end of the phase, corrected by the tail that is still left there
    left = 0.0
    for _ in range(40):
        final = output[-1] + math.copysign(left, delta)
        error = numpy.abs(output - final)
        first, second = (tail_times(time, error, level * abs(delta)) for level in levels)
        if first is None or second is None or second <= first:
            raise BlockError("the step response has no exponential tail to fit")
        tau = (second - first) / math.log(levels[0] / levels[1])
        amplitude = levels[1] * abs(delta) * math.exp((second - start) / tau)
        previous, left = left, amplitude * math.exp(-(end - start) / tau)
        if abs(left - previous) <= 1e-3 * left:
            break
    if left > SETTLED * abs(delta):
        raise BlockError(f"the step is {left / abs(delta):.1e} of its size from its final value at the end of its phase")

    # A fit against a wrong final value can be self-consistent, so check the tail between its two points
    middle = math.sqrt(levels[0] * levels[1])
    measured = tail_times(time, error, middle * abs(delta))
    expected = first + tau * math.log(levels[0] / middle)
    if measured is None or abs(measured - expected) > TAIL_MATCH * tau:
        raise BlockError("the step's tail is not exponential between its fitting points, so no final value can be taken")
    slope = numpy.abs(numpy.diff(output) / numpy.diff(time))
    return tau, effective_slew(delta, tau, amplitude), float(slope.max())


# Comparator deck

RAMP_INNER = (2e-3, 0.5e-3)
RAMP_OUTER = (12e-3, 2e-3)
RAMP_START = 2
COMPARATOR_SIGNALS = ("clk", "d1", "d2", "vdd")


def ramp_levels(inner=RAMP_INNER, outer=RAMP_OUTER):
    """Differential input at each decision, up and back down: fine steps near zero, coarse ones beyond."""
    # no level at exactly zero, where a perfect comparator would keep its last decision
    fine = numpy.arange(-inner[0] + inner[1] / 2, inner[0], inner[1])
    coarse = numpy.arange(fine[-1] + outer[1], outer[0] + outer[1] / 2, outer[1])
    rising = numpy.concatenate([-coarse[::-1], fine, coarse])
    return numpy.concatenate([rising, rising[-2::-1]])


def comparator_fields(output):
    period = 1 / CLOCK_HZ["fast"]
    levels = ramp_levels()
    # hold each level from mid phase 2 before its decision
    changes = [(RAMP_START + index - 0.25) * period for index in range(1, levels.size)]
    fields = {"PERIOD": f"{period:.9e}", "OUTPUT": output, "STEP": "1e-9",
              "STOP": f"{(RAMP_START + levels.size + 0.25) * period:.9e}"}
    for side, sign in (("P", 1), ("N", -1)):
        points = [(0.0, levels[0])]
        for instant, old, new in zip(changes, levels[:-1], levels[1:]):
            points += [(instant, old), (instant + 1e-9, new)]
        fields[f"RAMP{side}"] = " ".join(f"{t:.6e} {{vdd/2{sign * v / 2:+.6e}}}" for t, v in points)
    return fields, levels


def thresholds(levels, decisions):
    """Offset and hysteresis from decisions along a ramp up and back down.

    The model decides d = +1 when u > offset - (previous d) * hysteresis / 2, so the rising ramp trips at
    offset + hysteresis/2 and the falling ramp at offset - hysteresis/2. A negative hysteresis makes the decision
    toggle between the two, so only the first change of each ramp is taken.
    """
    levels, decisions = numpy.asarray(levels, float), numpy.asarray(decisions)
    turn = int(numpy.argmax(levels))
    trips = []
    for part, rising in ((slice(0, turn + 1), True), (slice(turn, None), False)):
        level, decision = levels[part], decisions[part]
        direction = 1 if rising else -1
        changes = numpy.nonzero(decision[1:] != decision[:-1])[0]
        if changes.size == 0:
            raise BlockError(f"the decision never changes on the {'rising' if rising else 'falling'} ramp")
        index = changes[0]
        if decision[index + 1] != direction or decision[-1] != direction:
            raise BlockError("the decision moves against the ramp; a sign is swapped")
        trips.append((level[index] + level[index + 1]) / 2)
    rise, fall = trips
    return (rise + fall) / 2, rise - fall


def comparator_decisions(columns, count, start=RAMP_START):
    """Bit of each comparator at the end of phase 1 of every ramp decision, as +1 or -1."""
    vdd = float(numpy.median(columns["vdd"][1]))
    ends = falling_edges(*columns["clk"], vdd / 2) - MARGIN
    ends = ends[start:start + count]
    if ends.size != count:
        raise BlockError(f"{ends.size} decisions on the ramp, expected {count}")
    result = []
    for name in ("d1", "d2"):
        level = numpy.interp(ends, *columns[name])
        if numpy.any((level > 0.1 * vdd) & (level < 0.9 * vdd)):
            raise BlockError(f"{name} sits between the rails at the end of a phase 1")
        result.append(numpy.where(level > vdd / 2, 1, -1))
    return result


# Noise deck

NOISE_SWEEP = "dec 8 10 1e10"
NOISE_LOW = 10.0
BOLTZMANN = 1.380649e-23
LOOP_NAMES = ("1", "2")
CELLS = ("integrator1", "integrator2")
# Loop 1's OTA is chopped once a cycle, so its flicker noise moves to fs/2
CHOPPED = ("1",)
KTC_WINDOW = (0.8, 1.2)
# Nets of each integrator that the noise deck reaches from outside, in the schematic and the extraction alike
REACHED = ("suma", "sumb", "cmfb", "bottoma", "topa", "dac1p", "dac1n")
# Other summing-node capacitance over Ci at nominal sizes, for the DC feedback of each loop
DIVIDER = {"1": 1.2, "2": 1.06}
# Feedback resistors of 10 ms with the nominal Ci, low enough that picoamperes of switch leakage
# move no output by more than a few millivolts
FEEDBACK_OHM = {"1": 2e9, "2": 4e9}
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIZES = (17.53, 11.03)


# Held states of the noise deck, in order: name, bias mode and phase
NOISE_STATES = (("precise", "precise", 2), ("fast", "fast", 2), ("sample", "precise", 1))
PHASE_NODES = ("p1", "p1d", "p2", "p2d", "p1b", "p1db", "p2b", "p2db", "chop", "chopb", "dpos", "dneg", "rst")
PHASE_HIGH = {1: {"p1", "p1d", "p2b", "p2db", "chopb"}, 2: {"p2", "p2d", "p1b", "p1db", "chopb", "dpos"}}


def noise_states(modes=MODES):
    """The held states that the given modes need; the sampling phase is always held."""
    return [(state, mode, phase) for state, mode, phase in NOISE_STATES if phase == 1 or mode in modes]


def noise_runs(state=None, modes=MODES):
    """Name, output and input source of every .noise run, in order, or of one held state's runs."""
    runs = []
    for name, mode, phase in noise_states(modes):
        if state not in (None, name):
            continue
        for loop in LOOP_NAMES:
            if phase == 2:
                runs.append((f"ota{loop}{mode}", f"v(out{loop}p,out{loop}n)", "vinput"))
            else:
                runs.append((f"input{loop}", f"v(xloop{loop}.bottoma,xloop{loop}.topa)", "vinput"))
                runs.append((f"dac{loop}", f"v(xloop{loop}.dac1p,xloop{loop}.dac1n)", "vinput"))
        if phase == 1:
            runs.append(("reference", "v(referenceplate)", "vinput"))
    return runs


def subcircuits(netlist_text):
    """Element lines of every subcircuit by lower-case name, continuation lines joined; ngspice keeps the first of a name."""
    text = re.sub(r"\n\+", " ", netlist_text)
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.I | re.M | re.S):
        lines = [line.split("$")[0].split() for line in match[2].splitlines()]
        cells.setdefault(match[1].lower(), [[word.lower() for word in words] for words in lines
                                            if words and not words[0].startswith(("*", "."))])
    return cells


def instance_parts(words):
    """Nodes, cell and parameters of one X line."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return plain[:-1], plain[-1], parameters


def find_instances(cells, cell, wanted, path=()):
    """Paths, nodes and parameters of the X instances below cell for which wanted(cell, parameters) holds."""
    if cell not in cells:
        raise BlockError(f"no subcircuit {cell} in the netlist")
    found = []
    for words in cells[cell]:
        if not words[0].startswith("x"):
            continue
        nodes, child, parameters = instance_parts(words)
        if wanted(child, parameters):
            found.append((path + (words[0],), nodes, parameters))
        elif child in cells:
            found += find_instances(cells, child, wanted, path + (words[0],))
    return found


def size_is(parameters, key, value):
    try:
        return abs(spice_number(parameters.get(key, "0")) - value) < 1e-6
    except BlockError:
        return False


def noise_probes(netlist_text):
    """Paths of the input pair's devices and of one MIM unit of each loop, as ngspice names them.

    The input pair is every low-threshold PMOS of L = 1 that shares the first one's gate and parent, which
    finds the schematic's one device and an extraction's halves alike."""
    cells = subcircuits(netlist_text)
    for cell in CELLS:
        nets = {word for words in cells.get(cell, []) for word in words[1:] if "=" not in word}
        missing = [net for net in REACHED if net not in nets]
        if missing:
            raise BlockError(f"{cell}: no net {', '.join(missing)} in the netlist, so the noise deck cannot hold it")
    pairs, units = {}, {}
    for loop, cell in zip(LOOP_NAMES, CELLS):
        pair = find_instances(cells, cell, lambda child, values: child == PAIR_MODEL and size_is(values, "l", 1.0))
        if not pair:
            raise BlockError(f"{cell}: no input pair ({PAIR_MODEL}, L = 1) in the netlist")
        first_path, first_nodes, _ = pair[0]
        pairs[loop] = [".".join((f"xloop{loop}",) + path) for path, nodes, _ in pair
                       if path[:-1] == first_path[:-1] and nodes[1] == first_nodes[1]]
        size = UNIT_SIZES[int(loop) - 1]
        found = find_instances(cells, cell, lambda child, values: child == MIM_MODEL and size_is(values, "w", size)
                               and size_is(values, "l", size))
        if not found:
            raise BlockError(f"{cell}: no MIM unit of {size} um in the netlist")
        units[loop] = ".".join((f"xloop{loop}",) + found[0][0])
    return pairs, units


def boosted_nodes(cells, cell):
    """Boosted top plate of each bootstrapped switch in the cell, by instance in a schematic or by net name in an extraction."""
    found = []
    for words in cells.get(cell, []):
        if words[0].startswith("x"):
            _, child, _ = instance_parts(words)
            if child == "bootswitch" and any("top" in line[1:] for line in cells.get(child, [])):
                found.append(f"{words[0]}.top")
    if not found:
        nets = {word for words in cells.get(cell, []) for word in words[1:] if "=" not in word}
        found = sorted(net for net in nets if re.fullmatch(r"x?(inputa|inputb|share)_top", net))
    if len(found) != 3:
        raise BlockError(f"{cell}: {len(found)} bootstrapped switches found in the netlist, expected 3")
    return found


def noise_fields(netlist_text, modes=MODES):
    pairs, units = noise_probes(netlist_text)
    cells = subcircuits(netlist_text)
    anchors = []
    for loop in LOOP_NAMES:
        instance = f"xloop{loop}"
        feedback, ground = FEEDBACK_OHM[loop], FEEDBACK_OHM[loop] / DIVIDER[loop]
        anchors += [f"Rfeedbacka{loop} out{loop}p {instance}.suma {feedback:.4g} noisy=0",
                    f"Rgrounda{loop} {instance}.suma 0 {ground:.4g} noisy=0",
                    f"Rfeedbackb{loop} out{loop}n {instance}.sumb {feedback:.4g} noisy=0",
                    f"Rgroundb{loop} {instance}.sumb 0 {ground:.4g} noisy=0",
                    f"Rsensep{loop} out{loop}p sense{loop} 1e9 noisy=0",
                    f"Rsensen{loop} out{loop}n sense{loop} 1e9 noisy=0",
                    f"Vshift{loop} sense{loop} {instance}.cmfb 0",
                    # the bottom plates are shared with each other alone in phase 2
                    f"Rbottom{loop} {instance}.bottoma input 1e9 noisy=0"]
        anchors += [f"Rboosted{loop}{number} {instance}.{node} boosted 1e8 noisy=0"
                    for number, node in enumerate(boosted_nodes(cells, CELLS[int(loop) - 1]))]

    # The deck starts in the first state, whose operating point gives the supply and the precise bias.
    # Variables keep the levels, because a vector lives in its plot and each .noise run makes new plots.
    settle = ["let level = v(vdd)", "set high = $&level"]
    sequence, index = ["op"], 0
    for number, (state, mode, phase) in enumerate(noise_states(modes)):
        # hold the state, with the quiet vcmi and the CMFB shifts of its bias mode
        if number > 0:
            sequence.append(f"alter vspeed dc = {'$high' if mode == 'fast' else 0}")
        if number == 0 or (mode == "fast" and phase == 2):
            if number > 0:
                sequence.append("op")
            sequence += settle + ["let level = v(vcmi)", f"set quiet{mode} = $&level",
                                  "let level = v(vocm) - v(vbn)", f"set shift{mode} = $&level"]
            settle = []
        if number > 0:
            sequence += [f"alter v{node} dc = {'$high' if node in PHASE_HIGH[phase] else 0}" for node in PHASE_NODES]
        sequence.append(f"alter vquiet dc = $quiet{mode}")
        sequence += [f"alter vshift{loop} dc = $shift{mode}" for loop in LOOP_NAMES]
        sequence.append("op")

        # echo the readings of the state
        for loop in LOOP_NAMES:
            sequence += [f'echo "out{loop}{state}{side} = $&v(out{loop}{side})"' for side in "pn"]
            if phase == 2:
                sequence += [f'echo "cgg{loop}{state}_{half} = $&@m.{device}.m{PAIR_MODEL}[cgg]"'
                             for half, device in enumerate(pairs[loop])]
        if index == 0:
            sequence += [f'echo "unit{loop} = $&@c.{units[loop]}.c1[capacitance]"' for loop in LOOP_NAMES]
            sequence.append('echo "reference = $&@c.xreferencecap.c1[capacitance]"')
            sequence.append('echo "vdd = $&v(vdd)"')

        # the state's .noise runs, each in plots noiseN (integrated) and noiseN+1 (spectrum)
        for name, output, source in noise_runs(state):
            sequence += [f"noise {output} {source} {NOISE_SWEEP}", f"wrdata noise_{name}.dat noise{2 * index + 2}.onoise_spectrum"]
            index += 1
    return {"ANCHORS": "\n".join(anchors), "SEQUENCE": "\n".join(sequence)}


def echoed(stdout):
    """The 'name = value' lines that a deck echoed, as floats."""
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise BlockError(f"unreadable value in '{line.strip()}'") from None
    return values


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high, trapezoidal in log frequency on the sweep's own points."""
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise BlockError(f"the noise sweep covers {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz, not {low:.3g} Hz to {high:.3g} Hz")
    grid = numpy.unique(numpy.concatenate([[low, high], frequency[(frequency > low) & (frequency < high)]]))
    logarithm = numpy.log(grid)
    power = numpy.exp(numpy.interp(logarithm, numpy.log(frequency), numpy.log(density ** 2))) * grid
    return float(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(logarithm)))


def noise_spectrum(path):
    frequency, density = read_wrdata(path, 1)[0]
    if numpy.any(density <= 0):
        raise BlockError(f"{path.name}: the noise density is zero or negative somewhere")
    return frequency, density


# Capacitors from the netlist

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)$", text.lower())
    if not match:
        raise BlockError(f"unreadable number '{text}'")
    return float(match[1]) * SUFFIX.get(match[2][:1], 1.0)


def mim_law(unit_large, unit_small, sizes=(17.53, 11.03)):
    """Area capacitance and edge bias of the kit's MIM capacitor from two square units."""
    ratio = math.sqrt(unit_large / unit_small)
    bias = (sizes[0] - ratio * sizes[1]) / (ratio - 1)
    return unit_large / (sizes[0] + bias) ** 2, bias


def integrator_capacitors(netlist, cell, law):
    """Per-side capacitances of one integrator (F): Ci, Cs, one DAC unit, the return capacitor and the summing-node wiring."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.I | re.M | re.S)
    if not match:
        raise BlockError(f"no subcircuit {cell} in the netlist")
    text = re.sub(r"\n\+", " ", match[0])
    per_area, bias = law
    found = {"ci": 0.0, "cs": 0.0, "cd": 0.0, "return": 0.0, "wire": 0.0}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        nodes = set(words[1:3])
        if words[0][0] in "Xx" and len(words) > 3 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            size = {key.lower(): spice_number(value) for key, value in (word.split("=") for word in words[4:] if "=" in word)}
            value = per_area * (size["w"] + bias) * (size["l"] + bias)
            key = {frozenset({"suma", "outp"}): "ci", frozenset({"topa", "bottoma"}): "cs",
                   frozenset({"dac1p", "dac1n"}): "cd", frozenset({"returna", "vss"}): "return"}.get(frozenset(nodes))
            if key:
                found[key] += value
        elif words[0][0] in "Cc" and "suma" in nodes:
            found["ci" if "outp" in nodes else "wire"] += spice_number(words[3])
    for key in ("ci", "cs", "cd"):
        if found[key] <= 0:
            raise BlockError(f"{cell}: no {key} capacitor found")
    return found


def charge_constants(capacitors, input_capacitance):
    """k1 = 1 + Cp/Ci and k2 = 1 + (Cs + Cdac_total + Cp + Creturn)/Ci, with two DAC capacitors across the summing nodes."""
    parasitic = capacitors["wire"] + input_capacitance
    ci = capacitors["ci"]
    k1 = 1 + parasitic / ci
    k2 = 1 + (capacitors["cs"] + 4 * capacitors["cd"] + parasitic + capacitors["return"]) / ci
    return k1, k2, parasitic


# Whole measurement

def integrator_results(path, mode, constants):
    """Readings, gains, error curves and settling of both loops from one integrator run."""
    columns = dict(zip(SIGNALS, read_wrdata(path, len(SIGNALS))))
    cycles, marks = schedule(mode)
    vdd, instants, at = phase2_readings(columns, len(cycles))
    try:
        rail_guard({name: at[name][1:] for name in ("u1p", "u1n", "u2p", "u2n")}, vdd)
    except RailError as error:
        raise BlockError(f"{mode}: {error}") from None

    # phase 2 of a normal cycle and of the full-scale step
    time = columns["p2"][0]
    rises = crossings(time, columns["p2"][1], vdd / 2, rising=True)
    falls = crossings(time, columns["p2"][1], vdd / 2, rising=False)
    widths = [fall - rises[rises < fall][-1] for fall in falls if (rises < fall).any()]
    if not widths:
        raise BlockError(f"{mode}: no complete phase 2")
    end = instants[marks["dac_pos"] + 1]
    start = rises[rises < end][-1]

    signs = chop_signs(at["chop"], vdd)
    loops = []
    for loop, (k1, k2) in enumerate(constants):
        u, e = differential(at, loop)
        steps, curve, chopped, output_gain = loop_steps(u, e, signs, marks, k1, k2)
        output = numpy.interp(time, *columns[f"u{loop + 1}p"]) - numpy.interp(time, *columns[f"u{loop + 1}n"])
        tau, slew, _ = settling_fit(time, output, start, end)
        loops.append({"steps": steps, "signs": signs[1:], "chopped_error_v": chopped, "marks": marks, "curve": curve,
                      "output_gain": output_gain, "cycle_gain": cycle_gain(u, signs, marks),
                      "missed_toggles": missed_toggles(signs),
                      "tau_s": tau, "slew_v_per_s": slew, "phase2_s": float(numpy.median(widths))})
    return loops


def ota_parts(frequency, density, clock_hz, factor):
    """Input-referred per-sample variances of the integrating phase (V^2), from its output noise density.

    thermal is the noise above the band, which sampling folds into white noise. flicker is the in-band noise,
    scaled to the white per-sample noise of the same in-band power. fs2 estimates the in-band noise of a chopped
    OTA: chopping at fs/2 swaps the OTA's baseband and its noise around fs/2, so the density there, taken over
    the band's width, stands in for flicker. The cascodes and the CMFB sit outside the choppers, so their own
    flicker is left out of this estimate."""
    band = clock_hz / (2 * OSR)
    half = clock_hz / 2
    thermal = factor ** 2 * band_power(frequency, density, band, frequency[-1])
    flicker = OSR * factor ** 2 * band_power(frequency, density, NOISE_LOW, band)
    around = band_power(frequency, density, half - band, half + band) / (2 * band)
    fs2 = OSR * factor ** 2 * around * (band - NOISE_LOW)
    return thermal, flicker, fs2


def roll_off_tail(name, frequency, density):
    """Noise power above the sweep's end, for a spectrum that falls as f^-m over its last decade.

    The integral of S(f_end)^2 (f_end / f)^(2m) from f_end on is S(f_end)^2 f_end / (2m - 1). A sampled
    network's roll-off is one pole (m = 1); at ff a lone switch's pole lies near 0.4 GHz, and the 10 GHz
    sweep alone would leave 2 % to 3 % of kT/C out. A spectrum that has not begun to fall is refused."""
    last = frequency >= frequency[-1] / 10
    slope = -numpy.polyfit(numpy.log(frequency[last]), numpy.log(density[last]), 1)[0]
    if slope < 0.75:
        raise BlockError(f"{name}: the noise falls as f^-{slope:.2f} over the sweep's last decade, so the sweep ends before the roll-off")
    return float(density[-1] ** 2 * frequency[-1] / (2 * slope - 1))


def sampled_power(folder, name, capacitance, kelvin, scale=1.0):
    """Noise power across one sampling capacitor (V^2), refused outside KTC_WINDOW of scale kT/C."""
    frequency, density = noise_spectrum(folder / f"noise_{name}.dat")
    power = band_power(frequency, density, frequency[0], frequency[-1]) + roll_off_tail(name, frequency, density)
    expected = scale * BOLTZMANN * kelvin / capacitance
    if not KTC_WINDOW[0] * expected < power < KTC_WINDOW[1] * expected:
        raise BlockError(f"{name}: .noise gives {power:.3g} V^2 across the capacitor, {scale:.3f} kT/C is {expected:.3g} V^2")
    return power


def noise_results(folder, temperature, capacitors, constants, reference, modes=MODES):
    """Input-referred rms noise per sample of each loop in each mode, its parts, and the checks on the kit's noise.

    The kit's switches give less than the 4kT/R of a resistor in .noise (16 % less at tt), so every sampling
    network is judged against kT/C times the share that a lone kit switch on a kit capacitor gives."""
    kelvin = temperature + 273.15
    share = sampled_power(folder, "reference", reference, kelvin) / (BOLTZMANN * kelvin / reference)
    results = {"switch_share": share}
    for index, loop in enumerate(LOOP_NAMES):
        caps = capacitors[index]
        k1, k2 = constants[index]
        cs, cd = caps["cs"], caps["cd"]

        # phase-1 sampling, both input sides and both DAC capacitors
        sampled = {name: sampled_power(folder, f"{name}{loop}", capacitance, kelvin, share)
                   for name, capacitance in (("input", cs), ("dac", cd))}
        ktc = 2 * sampled["input"] + 2 * (2 * cd / cs) ** 2 * sampled["dac"]

        # integrating phase: OTA and phase-2 switches, sampled onto the integrator state
        # Every capacitor that phase 1 resets carries its share of the noise charge away each cycle, the
        # return capacitor too; only the summing node's own parasitic keeps it.
        factor = (cs + 4 * cd + caps["return"]) / (cs * k2)
        for mode in modes:
            frequency, density = noise_spectrum(folder / f"noise_ota{loop}{mode}.dat")
            thermal, flicker, fs2 = ota_parts(frequency, density, CLOCK_HZ[mode], factor)
            chopped = loop in CHOPPED
            total = ktc + thermal + (fs2 if chopped else flicker)
            results[(index, mode)] = {"noise_v_rms": math.sqrt(total), "ktc": ktc, "thermal": thermal,
                                      "flicker": flicker, "fs2": fs2, "chopped": chopped}
    return results


def noise_constants(printed, netlist_text, modes=MODES):
    """Capacitors and k1, k2 of both loops from the noise deck's echoed readings, which must all be there."""
    states = [state for state, _, _ in noise_states(modes)]
    needed = [f"unit{loop}" for loop in LOOP_NAMES] + ["vdd", "reference"]
    needed += [f"out{loop}{state}{side}" for loop in LOOP_NAMES for state in states for side in "pn"]
    for loop in LOOP_NAMES:
        for mode in modes:
            halves = [name for name in printed if name.startswith(f"cgg{loop}{mode}_")]
            needed += halves or [f"cgg{loop}{mode}_0"]
    missing = [name for name in needed if name not in printed or not math.isfinite(printed[name])]
    if missing:
        raise BlockError(f"noise deck: no value for {', '.join(missing)}")
    try:
        rail_guard({name: [printed[name]] for name in needed if name.startswith("out")}, printed["vdd"])
    except RailError as error:
        raise BlockError(f"noise deck: {error}") from None
    law = mim_law(printed["unit1"], printed["unit2"])
    capacitors, constants = [], []
    for loop, cell in zip(LOOP_NAMES, CELLS):
        caps = integrator_capacitors(netlist_text, cell, law)
        pair = sum(abs(value) for name, value in printed.items() if name.startswith(f"cgg{loop}precise_"))
        k1, k2, parasitic = charge_constants(caps, pair)
        caps["parasitic"] = parasitic
        capacitors.append(caps)
        constants.append((k1, k2))
    return capacitors, constants


def circuit_constants(folder, header, netlist, cpu, modes=("precise",)):
    """Run the noise deck; its operating point gives the capacitor law, the capacitors and k1, k2 of both loops."""
    if "precise" not in modes:
        raise BlockError("the noise deck needs precise mode, whose input pair gives k1 and k2")
    netlist_text = Path(netlist).read_text(errors="replace")
    say("running the noise deck (.noise, no KLU)")
    text = compose("model_noise.sp", header, netlist, noise_fields(netlist_text, modes))
    cpu["noise"], stdout = run_deck(folder, "noise", text)
    capacitors, constants = noise_constants(echoed(stdout), netlist_text, modes)
    return stdout, capacitors, constants


def loop_gains(precise, constants):
    """Input and DAC charge gains and offset of both loops from the precise-mode integrator run."""
    loops = []
    for index, nominal in enumerate(GAINS):
        k1, k2 = constants[index]
        reading = precise[index]
        loops.append({"k1": k1, "k2": k2, **gains(reading["steps"], reading["marks"], nominal, reading["signs"])})
    return loops


def dac_ratios(loop):
    """DAC gain over input gain, less one, in %, for d = +1 and d = -1, and the one further from zero."""
    positive = 100 * (loop["dac_gain_pos"] / loop["input_gain"] - 1)
    negative = 100 * (loop["dac_gain_neg"] / loop["input_gain"] - 1)
    return positive, negative, max(positive, negative, key=abs)


def run_side_by_side(folder, decks, cpu):
    """Run the named decks two at a time, and raise the first failure once all have ended."""
    failure = None
    for first in range(0, len(decks), 2):
        started = [start_deck(folder, name, text) for name, text in decks[first:first + 2]]
        for item in started:
            try:
                cpu[item[0]], _ = finish_deck(folder, item)
            except BlockError as error:
                failure = failure or error
    if failure:
        raise failure


def measure(folder, header, netlist, temperature=27.0, modes=MODES):
    """Parameters of the model from the block runs at the corner whose models the header holds.

    modes limits the mode-dependent runs and parameters, for example to precise mode on a mismatch sample."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    modes = tuple(mode for mode in MODES if mode in modes)
    if "precise" not in modes:
        raise BlockError("the block runs need precise mode, which gives the gains, the offset and k1, k2")
    cpu = {}

    # compose every deck, then run them two at a time
    netlist_text = Path(netlist).read_text(errors="replace")
    decks = [("noise", compose("model_noise.sp", header, netlist, noise_fields(netlist_text, modes)))]
    for mode in modes:
        fields, *_ = integrator_fields(mode, f"integrators_{mode}.dat")
        decks.append((f"integrators_{mode}", compose("model_integrators.sp", header, netlist, fields)))
    fields, levels = comparator_fields("comparators.dat")
    decks.append(("comparators", compose("model_comparators.sp", header, netlist, fields)))
    say(f"running the noise deck (.noise, no KLU), both integrators in {' and '.join(modes)} mode, and the comparators")
    run_side_by_side(folder, decks, cpu)

    # noise, whose operating point also gives the capacitor law and the input pair's capacitance
    printed = echoed((folder / "noise.log").read_text(errors="replace"))
    capacitors, constants = noise_constants(printed, netlist_text, modes)
    noise = noise_results(folder, temperature, capacitors, constants, printed["reference"], modes)

    # integrators
    results = {mode: integrator_results(folder / f"integrators_{mode}.dat", mode, constants) for mode in modes}
    loops = loop_gains(results["precise"], constants)
    for index, loop in enumerate(loops):
        for mode in modes:
            reading = results[mode][index]
            loop[mode] = {"error_curve": reading["curve"], "tau_s": reading["tau_s"], "slew_v_per_s": reading["slew_v_per_s"],
                          "phase2_s": reading["phase2_s"], "noise_v_rms": noise[(index, mode)]["noise_v_rms"],
                          "output_gain": reading["output_gain"]}

    # comparators
    columns = dict(zip(COMPARATOR_SIGNALS, read_wrdata(folder / "comparators.dat", len(COMPARATOR_SIGNALS))))
    comparators = []
    for decisions in comparator_decisions(columns, levels.size):
        offset, hysteresis = thresholds(levels, decisions)
        comparators.append({"offset_v": float(offset), "hysteresis_v": float(hysteresis)})

    params = {"full_scale_v": FULL_SCALE, "clock_hz": dict(CLOCK_HZ), "loops": loops, "comparators": comparators}
    check_finite(params)
    chopped = {(index, mode): results[mode][index]["chopped_error_v"] for index in range(len(loops)) for mode in modes}
    cycle_gains = {(index, mode): results[mode][index]["cycle_gain"] for index in range(len(loops)) for mode in modes}
    missed = {mode: results[mode][0]["missed_toggles"] for mode in modes}
    return params, {"cpu": cpu, "noise": noise, "capacitors": capacitors, "chopped_error": chopped, "modes": modes,
                    "missed_toggles": missed, "cycle_gain": cycle_gains}


def netlist_kind(netlist_text):
    """Whether signoff's netlist holds integrator1's extraction or its schematic."""
    return "extracted" if re.search(r"integrator1, extracted", netlist_text) else "schematic"


def check_finite(value, where="params"):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            check_finite(item, f"{where}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise BlockError(f"{where} is not finite")


def inband_dbfs(variance):
    """In-band level of a white per-sample input noise of the given variance, in dB of a full-scale sine."""
    return 10 * math.log10(variance / OSR / (FULL_SCALE ** 2 / 2))


def noise_lines(extra):
    """Printed parts of each loop's in-band noise; every one is a .noise estimate."""
    lines = [("noise_switch_share", extra["noise"]["switch_share"])]
    for (index, mode), parts in sorted((key, value) for key, value in extra["noise"].items() if isinstance(key, tuple)):
        name = f"loop{index + 1}_{mode}_estimate"
        lines += [(f"{name}_ktc_dbfs", inband_dbfs(parts["ktc"])), (f"{name}_ota_thermal_dbfs", inband_dbfs(parts["thermal"])),
                  (f"{name}_ota_flicker_dbfs", inband_dbfs(parts["flicker"]))]
        if parts["chopped"]:
            lines.append((f"{name}_ota_chopped_fs2_dbfs", inband_dbfs(parts["fs2"])))
    return lines


def figures(params, extra):
    """The 'name = number' lines printed at the end."""
    modes = extra.get("modes", MODES)
    lines = []
    for index, loop in enumerate(params["loops"]):
        name = f"loop{index + 1}"
        dac = (loop["dac_gain_pos"] + loop["dac_gain_neg"]) / 2
        lines += [(f"{name}_k1", loop["k1"]), (f"{name}_k2", loop["k2"]),
                  (f"{name}_input_gain", loop["input_gain"]), (f"{name}_dac_gain_pos", loop["dac_gain_pos"]),
                  (f"{name}_dac_gain_neg", loop["dac_gain_neg"]), (f"{name}_dac_ratio_pct", 100 * (dac / loop["input_gain"] - 1)),
                  (f"{name}_offset_pct_fs", 100 * loop["offset_v"] / FULL_SCALE),
                  (f"{name}_offset_alternating_pct_fs", 100 * loop["offset_alternating_v"] / FULL_SCALE),
                  (f"{name}_input_decision_ppm", 1e6 * loop["input_decision_gain"])]
        for mode in modes:
            reading = loop[mode]
            noise = extra["noise"][(index, mode)]
            lines += [(f"{name}_{mode}_tau_ns", 1e9 * reading["tau_s"]), (f"{name}_{mode}_slew_v_per_us", 1e-6 * reading["slew_v_per_s"]),
                      (f"{name}_{mode}_phase2_ns", 1e9 * reading["phase2_s"]),
                      (f"{name}_{mode}_chopped_error_uv", 1e6 * extra["chopped_error"][(index, mode)]),
                      (f"{name}_{mode}_output_gain_ppm", 1e6 * reading["output_gain"]),
                      (f"{name}_{mode}_cycle_gain_ppm", 1e6 * (extra["cycle_gain"][(index, mode)] - 1)),
                      (f"{name}_{mode}_noise_uv_rms", 1e6 * noise["noise_v_rms"]),
                      (f"{name}_{mode}_noise_dbfs", inband_dbfs(noise["noise_v_rms"] ** 2))]
    lines += [(f"chop_missed_toggles_{mode}", count) for mode, count in extra.get("missed_toggles", {}).items()]
    lines += noise_lines(extra)
    for index, comparator in enumerate(params["comparators"]):
        lines += [(f"comparator{index + 1}_offset_mv", 1e3 * comparator["offset_v"]),
                  (f"comparator{index + 1}_hysteresis_mv", 1e3 * comparator["hysteresis_v"])]
    lines += [(f"cpu_{name}_s", value) for name, value in extra["cpu"].items()]
    lines.append(("cpu_total_s", sum(extra["cpu"].values())))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="params.json", help="parameter file, relative to $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except (KeyError, ValueError) as error:
        print(f"model_blocks: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    seed = os.environ.get("SIGNOFF_SEED") or ""
    say(f"block runs at {corner}, {'mismatch seed ' + seed if seed else 'no mismatch'}, {temperature} C")
    started = clock.time()
    try:
        params, extra = measure(folder, header, netlist, temperature)
    except (BlockError, ValueError) as error:
        print(f"model_blocks: no figure: {error}", file=sys.stderr)
        return 1
    kind = netlist_kind(Path(netlist).read_text(errors="replace"))
    params = {"source": f"block runs at {corner}, {'mismatch seed ' + seed if seed else 'no mismatch'}, "
                        f"integrator1 {kind}, other blocks schematic; noise from .noise estimates, "
                        "loop 1's chopped OTA taken at its density around fs/2", **params}
    path = folder / arguments.out
    path.write_text(json.dumps(params, indent=1) + "\n")
    say(f"wrote {path} after {clock.time() - started:.0f} s")
    for name, value in figures(params, extra):
        say(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
