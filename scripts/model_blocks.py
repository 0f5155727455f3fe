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
SIGNALS = ("p2", "rst", "u1p", "u1n", "suma1", "sumb1", "u2p", "u2n", "suma2", "sumb2", "vdd")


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

IDLE = {"precise": 4, "fast": 0}
TOP = 0.75
WALK_COUNT = 7
WALK_STEP = 2 * TOP / WALK_COUNT
INPUT_STEP = 0.5 * FULL_SCALE
WINDOW = {"precise": (400e-9, 1e-9), "fast": (117e-9, 0.25e-9)}


def schedule(mode):
    """Input (differential volts) and decision (+1, -1, or 0 for an idle DAC) of both loops in every cycle after the release.

    Returns the cycles as ((x1, d1), (x2, d2)) and the index of each named cycle. The levels are planned with the
    nominal gains, so a loop whose DAC gain is off walks a little further.
    """
    marks = {"skip": 0}
    per_loop = []
    for gain in GAINS:
        cycles = [(0.0, 0), (INPUT_STEP, 0), (0.0, 1)]
        level = -gain * FULL_SCALE / 2
        if mode == "precise":
            cycles += [(0.0, -1), (-INPUT_STEP, 0)]
            level = 0.0

        # dive to the bottom of the walk, then walk up with the DAC against an input near full scale
        # A fast-mode dive in one cycle slews and leaves 1e-4 of its step in the first reading, so it takes two.
        for remaining in range(2 if mode == "fast" else 1, 0, -1):
            cycles.append((max(-FULL_SCALE, FULL_SCALE - (TOP + level) / (gain * remaining)), 1))
            level += gain * (cycles[-1][0] - FULL_SCALE)
        cycles += [(WALK_STEP / gain - FULL_SCALE, -1)] * WALK_COUNT
        level += WALK_COUNT * WALK_STEP

        # return to zero and idle, for the offset
        if mode == "precise":
            cycles.append((max(-FULL_SCALE, FULL_SCALE - level / gain), 1))
            cycles += [(0.0, 0)] * IDLE[mode]
        per_loop.append(cycles)
    marks.update(input_pos=1, dac_pos=2, walk=5 if mode == "precise" else 4)
    if mode == "precise":
        marks.update(dac_neg=3, input_neg=4, idle=len(per_loop[0]) - IDLE[mode])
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

SKIP = 1
WALK_COVER = 0.68
TAIL_LEVELS = (3e-2, 1e-3)
# Past this the tail's extrapolation to the final value is not trusted
SETTLED = 1e-3
# Largest distance, in tau, of the tail's middle point from the fitted exponential
TAIL_MATCH = 0.15
GAIN_RANGE = (0.8, 1.25)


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


def gains(steps, marks, nominal, input_step=INPUT_STEP, full_scale=FULL_SCALE):
    """Charge gains of the input and of both DAC decisions, and the input-referred offset."""
    # the first idle cycle still carries the return from the walk
    idle = steps[marks["idle"] + SKIP:]
    if idle.size < 2:
        raise BlockError("no idle cycle left for the offset")
    drift = float(numpy.mean(idle))
    values = {
        "input_gain": (steps[marks["input_pos"]] - steps[marks["input_neg"]]) / (2 * input_step),
        "dac_gain_pos": -(steps[marks["dac_pos"]] - drift) / full_scale,
        "dac_gain_neg": (steps[marks["dac_neg"]] - drift) / full_scale,
    }
    for name, value in values.items():
        if not GAIN_RANGE[0] * nominal <= value <= GAIN_RANGE[1] * nominal:
            raise BlockError(f"{name} = {value:.4f}, not within {GAIN_RANGE} of the nominal {nominal}")
    values = {name: float(value) for name, value in values.items()}
    values["offset_v"] = drift / values["input_gain"]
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


def noise_runs():
    """Name, output and input source of every .noise run, in order."""
    runs = []
    for loop in LOOP_NAMES:
        for mode in MODES:
            runs.append((f"ota{loop}{mode}", f"v(out{loop}{mode}p,out{loop}{mode}n)", "vcommon"))
    for loop in LOOP_NAMES:
        runs.append((f"input{loop}", f"v(bottom{loop},top{loop})", f"vsample{loop}"))
        runs.append((f"dac{loop}", f"v(plate{loop}p,plate{loop}n)", "vrefp"))
    return runs


def noise_fields():
    prints = []
    for loop in LOOP_NAMES:
        for mode in MODES:
            tag = f"{loop}{mode}"
            for side in "pn":
                prints.append(f"echo \"out{tag}{side} = $&v(out{tag}{side})\"")
            prints.append(f"echo \"cgg{tag} = $&@m.xloop{tag}.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[cgg]\"")
        prints.append(f"echo \"unit{loop} = $&@c.xloop{loop}precise.xsamplea1.c1[capacitance]\"")
        prints.append(f"echo \"dacunit{loop} = $&@c.xloop{loop}precise.xdac1.c1[capacitance]\"")
    prints.append("echo \"vdd = $&v(vdd)\"")
    noise = []
    for index, (name, output, source) in enumerate(noise_runs()):
        noise.append(f"noise {output} {source} {NOISE_SWEEP}")
        noise.append(f"wrdata noise_{name}.dat noise{2 * index + 2}.onoise_spectrum")
    return {"PRINTS": "\n".join(prints), "NOISE": "\n".join(noise)}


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

    loops = []
    for loop, (k1, k2) in enumerate(constants):
        u, e = differential(at, loop)
        walk = slice(marks["walk"] + 1, marks["walk"] + 2 + WALK_COUNT)
        curve_u, curve_e, shift = error_curve(u[walk], e[walk])
        steps = charge_steps(u, e - shift, k1, k2)
        output = numpy.interp(time, *columns[f"u{loop + 1}p"]) - numpy.interp(time, *columns[f"u{loop + 1}n"])
        tau, slew, _ = settling_fit(time, output, start, end)
        loops.append({"steps": steps, "marks": marks, "curve": [[float(a), float(b)] for a, b in zip(curve_u, curve_e)],
                      "tau_s": tau, "slew_v_per_s": slew, "phase2_s": float(numpy.median(widths))})
    return loops


def noise_results(folder, stdout, temperature, capacitors, constants):
    """Input-referred rms noise per sample of each loop in each mode, and the checks on the kit's noise."""
    kelvin = temperature + 273.15
    results = {}
    for index, loop in enumerate(LOOP_NAMES):
        caps = capacitors[index]
        k1, k2 = constants[index]

        # phase-1 sampling, two input sides and two DAC capacitors
        sampled = {}
        for name, capacitance in (("input", 4 * caps["unit"]), ("dac", caps["dacunit"])):
            frequency, density = noise_spectrum(folder / f"noise_{name}{loop}.dat")
            power = band_power(frequency, density, frequency[0], frequency[-1])
            expected = BOLTZMANN * kelvin / capacitance
            if not 0.5 * expected < power < 2 * expected:
                raise BlockError(f"{name}{loop}: .noise gives {power:.3g} V^2 across the capacitor, kT/C is {expected:.3g} V^2")
            sampled[name] = power
        cs, cd = caps["cs"], caps["cd"]
        ktc = 2 * sampled["input"] + 2 * (2 * cd / cs) ** 2 * sampled["dac"]

        # integrating phase: OTA and phase-2 switches, sampled onto the integrator state
        factor = (cs + 4 * cd) / (cs * k2)
        for mode in MODES:
            band = CLOCK_HZ[mode] / (2 * OSR)
            frequency, density = noise_spectrum(folder / f"noise_ota{loop}{mode}.dat")
            thermal = factor ** 2 * band_power(frequency, density, band, frequency[-1])
            # in-band noise scaled to the white per-sample noise of the same in-band power
            flicker = OSR * factor ** 2 * band_power(frequency, density, NOISE_LOW, band)
            total = ktc + thermal + flicker
            results[(index, mode)] = {"noise_v_rms": math.sqrt(total), "ktc": ktc, "thermal": thermal, "flicker": flicker}
    return results


def circuit_constants(folder, header, netlist, cpu):
    """Run the noise deck; its operating point gives the capacitor law, the capacitors and k1, k2 of both loops."""
    netlist_text = Path(netlist).read_text(errors="replace")
    say("running the noise deck (.noise, no KLU)")
    cpu["noise"], stdout = run_deck(folder, "noise", compose("model_noise.sp", header, netlist, noise_fields()))
    printed = echoed(stdout)
    needed = [f"{kind}{loop}" for loop in LOOP_NAMES for kind in ("unit", "dacunit")] + ["vdd"]
    needed += [f"{kind}{loop}{mode}{side}" for loop in LOOP_NAMES for mode in MODES for kind, side in (("out", "p"), ("out", "n"), ("cgg", ""))]
    missing = [name for name in needed if name not in printed or not math.isfinite(printed[name])]
    if missing:
        raise BlockError(f"noise deck: no value for {', '.join(missing)}")
    try:
        rail_guard({name: [printed[name]] for name in needed if name.startswith("out")}, printed["vdd"])
    except RailError as error:
        raise BlockError(f"noise deck: {error}") from None
    law = mim_law(printed["unit1"], printed["unit2"])
    capacitors, constants = [], []
    for index, cell in enumerate(("integrator1", "integrator2")):
        caps = integrator_capacitors(netlist_text, cell, law)
        caps["unit"], caps["dacunit"] = printed[f"unit{index + 1}"], printed[f"dacunit{index + 1}"]
        k1, k2, parasitic = charge_constants(caps, abs(printed[f"cgg{index + 1}precise"]))
        caps["parasitic"] = parasitic
        capacitors.append(caps)
        constants.append((k1, k2))
    return stdout, capacitors, constants


def loop_gains(precise, constants):
    """Input and DAC charge gains and offset of both loops from the precise-mode integrator run."""
    loops = []
    for index, nominal in enumerate(GAINS):
        k1, k2 = constants[index]
        loops.append({"k1": k1, "k2": k2, **gains(precise[index]["steps"], precise[index]["marks"], nominal)})
    return loops


def dac_ratios(loop):
    """DAC gain over input gain, less one, in %, for d = +1 and d = -1, and the one further from zero."""
    positive = 100 * (loop["dac_gain_pos"] / loop["input_gain"] - 1)
    negative = 100 * (loop["dac_gain_neg"] / loop["input_gain"] - 1)
    return positive, negative, max(positive, negative, key=abs)


def measure(folder, header, netlist, temperature=27.0):
    """Parameters of the model from the block runs at the corner whose models the header holds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}

    # noise first, its operating point also gives the capacitor law and the input pair's capacitance
    stdout, capacitors, constants = circuit_constants(folder, header, netlist, cpu)
    noise = noise_results(folder, stdout, temperature, capacitors, constants)

    # both integrator runs side by side, then the comparators
    say("running both integrators in precise and fast mode, and the comparators")
    started = []
    for mode in MODES:
        fields, *_ = integrator_fields(mode, f"integrators_{mode}.dat")
        started.append(start_deck(folder, f"integrators_{mode}", compose("model_integrators.sp", header, netlist, fields)))
    failure = None
    for item in started:
        try:
            cpu[item[0]], _ = finish_deck(folder, item)
        except BlockError as error:
            failure = failure or error
    if failure:
        raise failure
    fields, levels = comparator_fields("comparators.dat")
    cpu["comparators"], _ = run_deck(folder, "comparators", compose("model_comparators.sp", header, netlist, fields))

    # integrators
    results = {mode: integrator_results(folder / f"integrators_{mode}.dat", mode, constants) for mode in MODES}
    loops = loop_gains(results["precise"], constants)
    for index, loop in enumerate(loops):
        for mode in MODES:
            reading = results[mode][index]
            loop[mode] = {"error_curve": reading["curve"], "tau_s": reading["tau_s"], "slew_v_per_s": reading["slew_v_per_s"],
                          "phase2_s": reading["phase2_s"], "noise_v_rms": noise[(index, mode)]["noise_v_rms"]}

    # comparators
    columns = dict(zip(COMPARATOR_SIGNALS, read_wrdata(folder / "comparators.dat", len(COMPARATOR_SIGNALS))))
    comparators = []
    for decisions in comparator_decisions(columns, levels.size):
        offset, hysteresis = thresholds(levels, decisions)
        comparators.append({"offset_v": float(offset), "hysteresis_v": float(hysteresis)})

    params = {"full_scale_v": FULL_SCALE, "clock_hz": dict(CLOCK_HZ), "loops": loops, "comparators": comparators}
    check_finite(params)
    return params, {"cpu": cpu, "noise": noise, "capacitors": capacitors}


def check_finite(value, where="params"):
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            check_finite(item, f"{where}[{index}]")
    elif isinstance(value, float) and not math.isfinite(value):
        raise BlockError(f"{where} is not finite")


def figures(params, extra):
    """The 'name = number' lines printed at the end."""
    lines = []
    for index, loop in enumerate(params["loops"]):
        name = f"loop{index + 1}"
        dac = (loop["dac_gain_pos"] + loop["dac_gain_neg"]) / 2
        lines += [(f"{name}_k1", loop["k1"]), (f"{name}_k2", loop["k2"]),
                  (f"{name}_input_gain", loop["input_gain"]), (f"{name}_dac_gain_pos", loop["dac_gain_pos"]),
                  (f"{name}_dac_gain_neg", loop["dac_gain_neg"]), (f"{name}_dac_ratio_pct", 100 * (dac / loop["input_gain"] - 1)),
                  (f"{name}_offset_pct_fs", 100 * loop["offset_v"] / FULL_SCALE)]
        for mode in MODES:
            reading = loop[mode]
            noise = extra["noise"][(index, mode)]
            inband = noise["noise_v_rms"] ** 2 / OSR / (FULL_SCALE ** 2 / 2)
            lines += [(f"{name}_{mode}_tau_ns", 1e9 * reading["tau_s"]), (f"{name}_{mode}_slew_v_per_us", 1e-6 * reading["slew_v_per_s"]),
                      (f"{name}_{mode}_phase2_ns", 1e9 * reading["phase2_s"]), (f"{name}_{mode}_noise_uv_rms", 1e6 * noise["noise_v_rms"]),
                      (f"{name}_{mode}_noise_dbfs", 10 * math.log10(inband))]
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
    extracted = re.search(r"integrator1, extracted", Path(netlist).read_text(errors="replace"))
    params = {"source": f"block runs at {corner}, {'mismatch seed ' + seed if seed else 'no mismatch'}, "
                        f"integrator1 {'extracted' if extracted else 'schematic'}, other blocks schematic; "
                        "noise from .noise estimates", **params}
    path = folder / arguments.out
    path.write_text(json.dumps(params, indent=1) + "\n")
    say(f"wrote {path} after {clock.time() - started:.0f} s")
    for name, value in figures(params, extra):
        say(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
