#!/usr/bin/env python3
"""Real-number model of the modulator in Verilator or Icarus, with its spectrum figures."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/modulator.sv", "model/testbench.sv", "rtl/cancel.sv", "rtl/sinc3.sv", "rtl/decimator.sv"]
SIMULATORS = ("verilator", "icarus")
# Verilator's run-time library is compiled unoptimised, because its compile costs more CPU than it saves
VERILATOR_MAKE = "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"
# A Verilator build costs about 17 CPU-s and then runs some 15 times faster than Icarus (about 87 us a cycle),
# so it pays from about 200000 cycles in one folder; both give the same record.
VERILATOR_FROM = 200000
MODES = ("precise", "fast")
# Lead-in cycles between the release of reset and the analysed record, more than the cancellation's two unfilled samples
LEAD_CYCLES = 16
LOOP_KEYS = ("k1", "k2", "input_gain", "dac_gain_pos", "dac_gain_neg", "offset_v", "offset_alternating_v",
             "input_decision_gain")
MODE_KEYS = ("tau_s", "slew_v_per_s", "phase2_s", "noise_v_rms", "output_gain")


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or outside what the model can simulate."""


class ModelError(RuntimeError):
    """The run of the model failed or left an incomplete record."""


@dataclass
class Record:
    rst: numpy.ndarray
    c1: numpy.ndarray
    c2: numpy.ndarray
    y: numpy.ndarray
    y_valid: numpy.ndarray
    u1: numpy.ndarray = None
    u2: numpy.ndarray = None
    words: list = field(default_factory=list)
    cpu_s: float = 0.0

    def last(self, count):
        """The last count samples of y, refused if any of them is not a valid cancelled sample."""
        if count > len(self.y):
            raise ModelError(f"the record holds {len(self.y)} samples, {count} asked for")
        tail = slice(len(self.y) - count, None)
        if not numpy.all(self.y_valid[tail]) or numpy.any(self.rst[tail]):
            raise ModelError("the analysed samples include reset or unfilled cancellation samples")
        return self.y[tail].astype(float)


# Parameters

def _number(value, where, low=-math.inf, high=math.inf, low_open=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value < low or value > high or (low_open and value == low):
        raise ParameterError(f"{where}: {value!r} is out of range")
    return value


def _field(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ParameterError(f"{where}: no '{key}'")
    return table[key]


def check_params(params, modes=MODES):
    """Refuse a parameter set that is incomplete, not finite or that the charge equation cannot solve in the given modes."""
    if not isinstance(params, dict):
        raise ParameterError("the parameter file does not hold an object")
    _number(_field(params, "full_scale_v", "top"), "full_scale_v", 0.0, low_open=True)
    clocks = _field(params, "clock_hz", "top")
    for mode in MODES:
        _number(_field(clocks, mode, "clock_hz"), f"clock_hz.{mode}", 0.0, low_open=True)
    loops = _field(params, "loops", "top")
    if not isinstance(loops, list) or len(loops) != 2:
        raise ParameterError("loops: two loops are needed")
    for index, loop in enumerate(loops, 1):
        where = f"loop {index}"
        values = {key: _number(_field(loop, key, where), f"{where}.{key}") for key in LOOP_KEYS}
        if values["k1"] < 1.0 or values["k2"] < values["k1"]:
            raise ParameterError(f"{where}: k1 = {values['k1']} and k2 = {values['k2']} need 1 <= k1 <= k2")
        if values["input_gain"] == 0.0:
            raise ParameterError(f"{where}: the input gain is zero")
        for mode in modes:
            table = _field(loop, mode, where)
            _number(_field(table, "tau_s", f"{where}.{mode}"), f"{where}.{mode}.tau_s", 0.0)
            _number(_field(table, "slew_v_per_s", f"{where}.{mode}"), f"{where}.{mode}.slew_v_per_s", 0.0, low_open=True)
            _number(_field(table, "phase2_s", f"{where}.{mode}"), f"{where}.{mode}.phase2_s", 0.0, low_open=True)
            _number(_field(table, "noise_v_rms", f"{where}.{mode}"), f"{where}.{mode}.noise_v_rms", 0.0)
            _number(_field(table, "output_gain", f"{where}.{mode}"), f"{where}.{mode}.output_gain", -0.1, 0.1)
            _check_curve(_field(table, "error_curve", f"{where}.{mode}"), values["k2"], f"{where}.{mode}.error_curve")
    comparators = _field(params, "comparators", "top")
    if not isinstance(comparators, list) or len(comparators) != 2:
        raise ParameterError("comparators: two comparators are needed")
    for index, comparator in enumerate(comparators, 1):
        _number(_field(comparator, "offset_v", f"comparator {index}"), f"comparator {index}.offset_v")
        _number(_field(comparator, "hysteresis_v", f"comparator {index}"), f"comparator {index}.hysteresis_v")
    return params


def _check_curve(curve, k2, where):
    if not isinstance(curve, list) or not 2 <= len(curve) <= 256:
        raise ParameterError(f"{where}: 2 to 256 points of [u, e] are needed")
    points = []
    for number, point in enumerate(curve):
        if not isinstance(point, list) or len(point) != 2:
            raise ParameterError(f"{where}[{number}]: not a pair [u, e]")
        points.append((_number(point[0], f"{where}[{number}]"), _number(point[1], f"{where}[{number}]")))
    for (u0, e0), (u1, e1) in zip(points, points[1:]):
        if u1 <= u0:
            raise ParameterError(f"{where}: u must rise from point to point ({u0} then {u1})")
        # The charge equation has one solution only while u + k2 e(u) rises, the end slopes included.
        if (u1 + k2 * e1) <= (u0 + k2 * e0):
            raise ParameterError(f"{where}: u + k2 e(u) falls between u = {u0} and {u1}")


def load_params(path, modes=MODES):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    return check_params(params, modes)


def parameter_text(params, mode):
    """The mode's parameters as the 'name value' lines that the SystemVerilog reads, in its order."""
    lines = [("full_scale_v", params["full_scale_v"])]
    for index, loop in enumerate(params["loops"], 1):
        table = loop[mode]
        lines += [(f"loop{index}_{key}", loop[key]) for key in LOOP_KEYS]
        lines += [(f"loop{index}_{key}", table[key]) for key in MODE_KEYS]
        lines.append((f"loop{index}_curve_points", len(table["error_curve"])))
        for u, e in table["error_curve"]:
            lines += [(f"loop{index}_curve_u", u), (f"loop{index}_curve_e", e)]
    for index, comparator in enumerate(params["comparators"], 1):
        lines += [(f"comparator{index}_offset_v", comparator["offset_v"]),
                  (f"comparator{index}_hysteresis_v", comparator["hysteresis_v"])]
    lines.append(("end", 0))
    return "".join(f"{name} {float(value):.17g}\n" for name, value in lines)


# Stimuli

def sine(amplitude_dbfs, samples, signal_bin=None):
    return {"kind": "sine", "amplitude_dbfs": float(amplitude_dbfs), "length": int(samples),
            "bin": spectrum.default_bin(samples) if signal_bin is None else int(signal_bin)}


def dc(level_fs):
    return {"kind": "dc", "level_fs": float(level_fs)}


def _stimulus_arguments(stimulus, full_scale):
    if stimulus["kind"] == "sine":
        amplitude = full_scale * 10 ** (stimulus["amplitude_dbfs"] / 20)
        return ["+kind=sine", f"+amplitude={amplitude:.17g}", f"+bin={stimulus['bin']}", f"+length={stimulus['length']}"]
    if stimulus["kind"] == "dc":
        return ["+kind=dc", f"+level={full_scale * stimulus['level_fs']:.17g}"]
    raise ValueError(f"unknown stimulus {stimulus['kind']!r}")


# Simulation

def compile_model(folder, simulator="verilator"):
    """Compile the model and the RTL into the folder, again only when a source is newer than the binary."""
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator {simulator!r} is neither verilator nor icarus")
    folder = Path(folder)
    sources = [str(ROOT / path) for path in SOURCES]
    binary = folder / ("model.vvp" if simulator == "icarus" else "verilated/model")
    newest = max((ROOT / path).stat().st_mtime for path in SOURCES)
    if binary.is_file() and binary.stat().st_mtime >= newest:
        return binary
    if simulator == "icarus":
        command = ["iverilog", "-g2012", "-o", str(binary), *sources]
    else:
        command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", "testbench",
                   "-Mdir", str(binary.parent), "-o", binary.name, "-MAKEFLAGS", VERILATOR_MAKE, *sources]
    before = _children_cpu()
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"{simulator} failed to build the model: {(done.stdout + done.stderr).strip()[-2000:]}")
    print(f"built the model in {simulator} in {_children_cpu() - before:.1f} CPU-s", flush=True)
    return binary


def simulate(params, mode, cycles, stimulus, seed, folder, reset_cycles=0, trace=False, words=True, simulator=None):
    """Run reset_cycles with the reset held, then cycles of the stimulus, and return the per-cycle record.

    words=False leaves the decimator unclocked, for runs that read y alone. simulator None takes Verilator
    for runs of VERILATOR_FROM cycles or more and Icarus for shorter ones."""
    if simulator is None:
        simulator = "verilator" if reset_cycles + cycles >= VERILATOR_FROM else "icarus"
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is neither precise nor fast")
    check_params(params, (mode,))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder, simulator)

    # Write the mode's parameters as the SystemVerilog reads them
    stem = f"model_{mode}_{stimulus['kind']}"
    parameter_file = folder / f"{stem}_params.txt"
    parameter_file.write_text(parameter_text(params, mode))
    record_file, word_file = folder / f"{stem}.txt", folder / f"{stem}_words.txt"
    for path in (record_file, word_file):
        path.unlink(missing_ok=True)

    # Run the model and read back its record
    arguments = [*(["vvp", "-n"] if simulator == "icarus" else []), str(binary), f"+params={parameter_file}",
                 f"+record={record_file}", *([f"+words={word_file}"] if words else []), f"+cycles={int(cycles)}",
                 f"+reset={int(reset_cycles)}", f"+seed={int(seed) % 2 ** 31}", f"+trace={int(trace)}",
                 *_stimulus_arguments(stimulus, params["full_scale_v"])]
    before = _children_cpu()
    done = subprocess.run(arguments, capture_output=True, text=True)
    cpu = _children_cpu() - before
    output = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in output.upper() or f"done cycles={reset_cycles + cycles}" not in output:
        raise ModelError(f"the model run failed (code {done.returncode}): {output.strip()[:2000]}")
    record = read_record(record_file, reset_cycles + cycles, trace)
    record.words = read_words(word_file) if words else []
    record.cpu_s = cpu
    return record


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def read_record(path, cycles, trace):
    """Per-cycle record: lines of 'rst c1 c2 y y_valid u1 u2' when traced, else one byte a cycle.

    A byte holds 65 + rst + 2 c1 + 4 c2 + 8 y_valid + 16 (y + 5)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no record")
    if trace:
        try:
            table = numpy.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise ModelError(f"{path}: unreadable record ({error})") from None
        if table.shape != (cycles, 7) or not numpy.all(numpy.isfinite(table)):
            raise ModelError(f"{path}: {table.shape} values, expected {cycles} finite lines of 7")
        bits = table[:, :5].astype(int)
    else:
        codes = numpy.frombuffer(path.read_bytes(), dtype=numpy.uint8).astype(int) - 65
        if codes.size != cycles or numpy.any((codes < 0) | (codes > 175)):
            raise ModelError(f"{path}: {codes.size} bytes, expected {cycles} record bytes")
        bits = numpy.column_stack([codes & 1, (codes >> 1) & 1, (codes >> 2) & 1, (codes >> 4) - 5, (codes >> 3) & 1])
    record = Record(rst=bits[:, 0], c1=bits[:, 1], c2=bits[:, 2], y=bits[:, 3], y_valid=bits[:, 4])
    if trace:
        record.u1, record.u2 = table[:, 5], table[:, 6]
    return record


def read_words(path):
    text = Path(path).read_text() if Path(path).is_file() else ""
    words = []
    for line in text.splitlines():
        sample, value = line.split()
        words.append((int(sample), int(value)))
    return words


def write_bits(record, path):
    """Bitstreams as lines 'rst c1 c2', one a cycle, as the decimator testbench reads them."""
    Path(path).write_text("".join(f"{r} {a} {b}\n" for r, a, b in zip(record.rst, record.c1, record.c2)))


# Figures

def sine_figures(params, mode, samples, seed, folder, amplitude_dbfs=-6.0, signal_bin=None, reset_cycles=0, parts=1,
                 simulator=None):
    """SNDR and THD of a coherent sine record of the given length, after the lead-in cycles.

    With parts > 1 the tone sits on a bin that each of that many equal parts of the record holds whole, by default
    the default bin of one part, and the figures of each part come back under 'parts'."""
    if samples % parts:
        raise ValueError(f"{samples} samples do not split into {parts} equal parts")
    if signal_bin is None:
        signal_bin = parts * spectrum.default_bin(samples // parts)
    if signal_bin % parts:
        raise ValueError(f"bin {signal_bin} is not whole in each of {parts} parts")
    stimulus = sine(amplitude_dbfs, samples, signal_bin)
    record = simulate(params, mode, LEAD_CYCLES + samples, stimulus, seed, folder, reset_cycles, words=False,
                      simulator=simulator)
    y = record.last(samples)
    figures = spectrum.analyse(y, signal_bin)
    if parts > 1:
        figures["parts"] = [spectrum.analyse(piece, signal_bin // parts) for piece in numpy.split(y, parts)]
    return figures, record


def dynamic_range(params, mode, samples, seed, folder, parts=1, simulator=None):
    """Full-scale sine power against the in-band noise of a zero-input record, and of each of its parts."""
    if samples % parts:
        raise ValueError(f"{samples} samples do not split into {parts} equal parts")
    record = simulate(params, mode, LEAD_CYCLES + samples, dc(0.0), seed, folder, words=False, simulator=simulator)
    y = record.last(samples)
    values = [spectrum.dynamic_range(piece) for piece in numpy.split(y, parts)] if parts > 1 else []
    return spectrum.dynamic_range(y), values, record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file (params.json form)")
    parser.add_argument("--mode", choices=MODES, default="precise")
    parser.add_argument("--stimulus", choices=("sine", "dc"), default="sine")
    parser.add_argument("--amplitude-dbfs", type=float, default=-6.0, help="sine amplitude, 0 dBFS being a peak of full scale")
    parser.add_argument("--bin", type=int, help="sine frequency in bins of the record (default: about a quarter of the band)")
    parser.add_argument("--level", type=float, default=0.0, help="DC input in units of full scale")
    parser.add_argument("--samples", type=int, default=65536, help="analysed record length, run after the reset and lead-in cycles")
    parser.add_argument("--reset-cycles", type=int, default=0)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--bits", help="write every simulated cycle as 'rst c1 c2' to this file")
    parser.add_argument("--dynamic-range", action="store_true", help="also run a zero-input record for the dynamic range")
    parser.add_argument("--plot", help="write the sine record's spectrum as a PNG")
    parser.add_argument("--parts", type=int, default=1,
                        help="also give the figures of this many equal parts of the record, the tone whole in each")
    parser.add_argument("--simulator", choices=SIMULATORS, help=f"default: Verilator from {VERILATOR_FROM} cycles, else Icarus")
    parser.add_argument("--dir", help="work folder (default: a temporary one)")
    args = parser.parse_args(argv)
    if args.samples < 1024 or args.reset_cycles < 0:
        parser.error("--samples must be 1024 or more and --reset-cycles not negative")
    if args.parts < 1 or args.samples % args.parts or (args.parts > 1 and args.samples // args.parts < spectrum.SHORTEST):
        parser.error(f"--parts must split --samples into equal parts of at least {spectrum.SHORTEST} samples")
    if args.bin is None and args.stimulus == "sine":
        args.bin = args.parts * spectrum.default_bin(args.samples // args.parts)
    if args.bin is not None and args.bin % args.parts:
        parser.error("--bin must be whole in each part")
    analysed = args.samples >= spectrum.SHORTEST
    if not analysed and (not args.bits or args.dynamic_range or args.plot):
        parser.error(f"a record shorter than {spectrum.SHORTEST} samples can only be written with --bits")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.dir or scratch)
        try:
            # Run the record
            params = load_params(args.params)
            stimulus = (sine(args.amplitude_dbfs, args.samples, args.bin) if args.stimulus == "sine"
                        else dc(args.level))
            describe = (f"{args.amplitude_dbfs:g} dBFS sine in bin {stimulus['bin']}" if args.stimulus == "sine"
                        else f"DC at {args.level:g} of full scale")
            print(f"model: {args.mode} mode, {describe}, {args.samples} samples after {args.reset_cycles} reset "
                  f"and {LEAD_CYCLES} lead-in cycles, seed {args.seed}", flush=True)
            record = simulate(params, args.mode, LEAD_CYCLES + args.samples, stimulus, args.seed, folder,
                              args.reset_cycles, words=False, simulator=args.simulator)
            print(f"model run took {record.cpu_s:.2f} CPU-s", flush=True)
            if args.bits:
                write_bits(record, args.bits)
                print(f"wrote {len(record.rst)} lines of 'rst c1 c2' to {args.bits}", flush=True)

            # Take the figures of the record
            results = {}
            y = record.last(args.samples)
            if not analysed:
                print(f"no spectrum figures: the record is shorter than {spectrum.SHORTEST} samples", flush=True)
            elif args.stimulus == "sine":
                figures = spectrum.analyse(y, stimulus["bin"])
                clock = params["clock_hz"][args.mode]
                print(f"test tone {stimulus['bin'] * clock / args.samples:.1f} Hz, band {clock / (2 * spectrum.OSR):.0f} Hz, "
                      f"harmonics in band: {', '.join(str(h) for h in figures['harmonics_in_band'])}", flush=True)
                results.update(sndr_db=figures["sndr_db"], thd_db=figures["thd_db"], signal_dbfs=figures["signal_dbfs"])
                if args.parts > 1:
                    parts = [spectrum.analyse(piece, stimulus["bin"] // args.parts)["sndr_db"]
                             for piece in numpy.split(y, args.parts)]
                    results.update({f"sndr_part{number}_db": value for number, value in enumerate(parts, 1)})
                    results["sndr_part_range_db"] = max(parts) - min(parts)
                if args.plot:
                    spectrum.plot(y, args.plot, f"model, {args.mode} mode, {describe}, {args.samples} samples",
                                  clock, figures)
                    print(f"wrote {args.plot}", flush=True)
            else:
                results["mean_fs"] = float(numpy.mean(y))
            if args.dynamic_range:
                value, parts, zero = dynamic_range(params, args.mode, args.samples, args.seed, folder, args.parts,
                                                   args.simulator)
                print(f"zero-input run took {zero.cpu_s:.2f} CPU-s (dynamic range: full-scale sine power "
                      "against the in-band noise of that record)", flush=True)
                results["dr_db"] = value
                results.update({f"dr_part{number}_db": part for number, part in enumerate(parts, 1)})
        except (ParameterError, ModelError, ValueError, OSError) as error:
            print(f"no figure: {error}", file=sys.stderr)
            return 1

    for name, value in results.items():
        if not math.isfinite(value):
            print(f"no figure: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
