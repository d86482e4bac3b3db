# Model bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tac import codes, fits, interval
from tac.post import CODE_COLUMNS, HOLD_SAMPLE, charge_pulse, ramp_start, read_parameters, supply
from tac.waves import MeasurementError, crossings, read_wrdata, value_at

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_SOURCES = ["rtl/tac_ctrl.sv", "model/tac_model.sv", "benches/model_tb.sv"]

PERIODS = {0: 6.25e-9, 1: 25e-9}
RANGES = (0, 1)
PATH_PHASES = (0.5, 15.5)
CAPACITANCE_WINDOW = (10e-9, 90e-9)
RAMP_RUN = 8e-6
RAMP_STEP = 1e-9
STEADY_RAMP = (0.4, 0.9)
RAMPSTART_CHARGE_START = 30e-9
SOURCE_EDGE = 50e-12
CONVERSIONS = 4
DENSITY_EVENTS = 8192
DENSITY_SEED = 20261220
SPICE_ERRORS = ("error", "failed", "aborted", "timestep too small", "singular matrix")

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
INSTANCE = re.compile(r"^\s*x\S*\s.*?\b(sky130_fd_sc_hd__\w+)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CONVERSION = re.compile(
    r"^conversion (\d+) interval_ns (\S+) code (\d+) held_mv (\S+)$", re.MULTILINE)
HITS = re.compile(r"^hits (\d+) (\d+)$", re.MULTILINE)
MISMATCHES = re.compile(r"^mismatches (\d+)$", re.MULTILINE)


def log(message):
    print(f"tac.model: {message}", file=sys.stderr, flush=True)


# Deck assembly

def subckt_names(text):
    return {match.group(1).lower() for line in text.splitlines() if (match := SUBCKT.match(line))}


def subckt_blocks(text):
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            name, lines = match.group(1).lower(), [line]
        elif name is not None:
            lines.append(line)
            if ENDS.match(line):
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def expand(path, supplied, seen=()):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    if path.resolve() in seen:
        raise MeasurementError(f"{path}: included twice")
    seen = (*seen, path.resolve())

    # Inline includes and drop the cells that the sign-off netlist supplies
    lines, dropping = [], False
    for line in path.read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in supplied:
            dropping = True
        if dropping:
            if ENDS.match(line):
                dropping = False
            continue
        include = INCLUDE.match(line)
        if include:
            lines += expand(path.parent / include.group(1), supplied, seen)
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    if dropping:
        raise MeasurementError(f"{path}: .subckt without .ends")
    return lines


def substitute(lines, pattern, replacement):
    matcher = re.compile(pattern)
    found = [index for index, line in enumerate(lines) if matcher.match(line)]
    if len(found) != 1:
        raise MeasurementError(f"deck has {len(found)} lines matching {pattern!r}, expected one")
    lines = list(lines)
    lines[found[0]] = replacement
    return lines


def kit_cells(lines, defined, kit_text):
    blocks = subckt_blocks(kit_text)
    wanted, added = [], set()
    for line in lines:
        match = INSTANCE.match(line)
        if match:
            name = match.group(1).lower()
            if name in defined or name in added:
                continue
            if name not in blocks:
                raise MeasurementError(f"kit cell {name} not found")
            added.add(name)
            wanted.append(blocks[name])
    return wanted


def compose(deck, name, folder, header, netlist, kit_text, changes=()):
    netlist_text = Path(netlist).read_text()
    supplied = subckt_names(netlist_text)
    title, *body = expand(deck, supplied)
    for pattern, replacement in changes:
        body = substitute(body, pattern, replacement)
    defined = supplied | subckt_names("\n".join(body))
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += kit_cells(body, defined, kit_text)
    lines += body
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path):
    folder = path.parent
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{path.stem}.log").write_text(output)
    if result.returncode != 0:
        raise MeasurementError(f"{path.name}: ngspice exited with {result.returncode}")
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in SPICE_ERRORS) and "warning" not in lowered:
            raise MeasurementError(f"{path.name}: {line.strip()}")
    return output


def printed(output, names, source):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{source}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]


# Block measurements

def capacitance(waves, current, start, stop):
    time = waves["time"]
    first, last = start + CAPACITANCE_WINDOW[0], start + CAPACITANCE_WINDOW[1]
    if not last < stop:
        raise MeasurementError("capacitance window runs past the bench current")
    rise = (value_at(time, waves["cap"] - waves["rep"], last, "cap")
            - value_at(time, waves["cap"] - waves["rep"], first, "cap"))
    if not rise > 0:
        raise MeasurementError("the bench current does not charge the capacitor")
    return current * (last - first) / rise


def charge_path(name, waves, vdd, period):
    time = waves["time"]
    trigger = interval.triggers(time, waves["trig"], vdd)
    if trigger.size != 1:
        raise MeasurementError(f"{name}: trig rises {trigger.size} times, expected once")
    edges = interval.clock_edges(time, waves["clk"], vdd)
    length, _, _ = interval.spec_interval(edges, trigger[0])
    rise, fall = charge_pulse(name, time, waves["chg"], vdd)
    held = value_at(time, waves["cap"] - waves["rep"], fall + HOLD_SAMPLE * period, "cap - rep")
    return {"interval": length, "width": fall - rise, "delay": rise - trigger[0], "held": held}


def charge_parameters(runs, cap):
    # Current from the two widths, then the part of the held level that the width does not carry
    short, long = sorted(runs, key=lambda run: run["width"])
    if not long["width"] > short["width"] or not long["held"] > short["held"]:
        raise MeasurementError("the held level does not grow with the charge time")
    current = cap * (long["held"] - short["held"]) / (long["width"] - short["width"])
    offset = np.mean([run["width"] - run["interval"] for run in runs])
    pedestal = np.mean([run["held"] - current * run["width"] / cap for run in runs])
    delay = np.mean([run["delay"] for run in runs])
    return float(current), float(offset), float(pedestal), float(delay)


def ramp(name, waves, vdd, source_edge):
    edge, above, loss, _ = ramp_start(name, waves, vdd)
    time = waves["time"]
    falls = crossings(time, waves["cap"] - waves["rep"], 0.0, "fall")
    falls = falls[falls > edge]
    if falls.size == 0:
        raise MeasurementError(f"{name}: the capacitor never returns to the replica")
    duration = float(falls[0]) - edge

    # Take the steady slope late in the ramp, after the nodes that the ramp start disturbed have settled
    inside = (time >= edge + STEADY_RAMP[0] * duration) & (time <= edge + STEADY_RAMP[1] * duration)
    slope, _, _ = fits.linear_fit(time[inside], waves["cap"][inside])
    if not slope < 0:
        raise MeasurementError(f"{name}: the capacitor does not ramp down")
    return {"held": above, "start_loss": loss, "duration": duration, "slope": slope,
            "offset": edge - source_edge}


def ramp_parameters(low, high, cap):
    # Steady current from the long ramp, and the loss that it leaves at each level's crossing
    if not high["held"] > low["held"] or not high["duration"] > low["duration"]:
        raise MeasurementError("the ramp does not lengthen with the held level")
    current = -cap * high["slope"]
    losses = [level["held"] - current * level["duration"] / cap for level in (low, high)]
    growth = (losses[1] - losses[0]) / (high["held"] - low["held"])
    loss = losses[0] - growth * low["held"]
    offset = (low["offset"] + high["offset"]) / 2
    return float(current), float(loss), float(growth), float(offset)


def transistor_codes(waves, vdd, count=CONVERSIONS):
    time = waves["time"]
    triggers = interval.triggers(time, waves["trig"], vdd)
    edges = interval.clock_edges(time, waves["clk"], vdd)
    pulses = codes.valid_pulses(time, waves["valid"], vdd)
    bits = [waves[name] for name in CODE_COLUMNS]
    if count is not None and triggers.size != count:
        raise MeasurementError(f"{triggers.size} triggers, expected {count}")

    found = []
    for index, trigger in enumerate(triggers):
        following = triggers[index + 1] if index + 1 < triggers.size else None
        length, _, _ = interval.spec_interval(edges, trigger)
        rise, fall = codes.first_valid(pulses, trigger, following)
        found.append((length, codes.read_bus(time, bits, (rise + fall) / 2, vdd)))
    return found


# Model runs

def model_output(text):
    mismatches = MISMATCHES.findall(text)
    if len(mismatches) != 1:
        raise MeasurementError("model run printed no single mismatch count")
    if int(mismatches[0]) != 0:
        raise MeasurementError(f"the control's code differs from the model's own {mismatches[0]} times")
    conversions = [(int(index), float(length) * 1e-9, int(code), float(held) * 1e-3)
                   for index, length, code, held in CONVERSION.findall(text)]
    hits = {int(code): int(count) for code, count in HITS.findall(text)}
    return conversions, hits


def density_dnl(hits):
    # Leave out the two end codes, which the upper half of the range only partly covers
    if len(hits) < 4:
        raise MeasurementError(f"code density hit {len(hits)} codes")
    ordered = sorted(hits)
    if ordered[-1] - ordered[0] + 1 != len(ordered):
        missing = sorted(set(range(ordered[0], ordered[-1] + 1)) - set(ordered))
        raise MeasurementError(f"code density missed codes {missing[:5]}")
    inner = np.array([hits[code] for code in ordered[1:-1]], dtype=float)
    return inner / inner.mean() - 1


def code_errors(model, transistor):
    if len(model) != len(transistor):
        raise MeasurementError(f"{len(model)} model codes against {len(transistor)} transistor codes")
    return [model_code - transistor_code for model_code, transistor_code in zip(model, transistor)]


# Parameters as printed figures, in the units of the datasheet
UNITS = {
    "CAPACITANCE": ("capacitance_pf", 1e12),
    "TRIGGER_DELAY": ("trigger_delay_ps", 1e12),
    "CHARGE_CURRENT": ("charge_current_r{}_ua", 1e6),
    "CHARGE_OFFSET": ("charge_offset_r{}_ps", 1e12),
    "PEDESTAL": ("pedestal_r{}_mv", 1e3),
    "DISCHARGE_CURRENT": ("discharge_current_r{}_na", 1e9),
    "LOSS": ("loss_r{}_mv", 1e3),
    "LOSS_GROWTH": ("loss_growth_r{}_pct", 1e2),
    "RAMP_OFFSET": ("ramp_offset_r{}_ps", 1e12),
    "TRIP_DELAY": ("trip_delay_r{}_ns", 1e9),
}


def reported(parameters):
    figures = []
    for name, value in sorted(parameters.items()):
        stem, _, selected = name.rpartition("_")
        if name in UNITS:
            label, scale = UNITS[name]
        elif stem in UNITS and selected in ("0", "1"):
            label, scale = UNITS[stem][0].format(selected), UNITS[stem][1]
        else:
            raise MeasurementError(f"parameter {name} has no unit")
        figures.append((label, value * scale))
    return figures


def conversion_changes(selected, name):
    # The conv deck in one range, left from reset in that range
    return [
        (r"^\.param first_range=", f".param first_range={selected}"),
        (r"^\.param range_change=", ".param range_change=0"),
        (r"^wrdata ", f"wrdata {name}.dat trig clk valid rng {' '.join(CODE_COLUMNS)}"),
    ]


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if not self.folder.is_dir() or not self.header or not self.netlist:
            raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        kit = os.environ.get("PDK_ROOT")
        if not kit or not (Path(kit) / KIT_CELLS).is_file():
            raise MeasurementError("PDK_ROOT has no sky130_fd_sc_hd cell netlists")
        self.kit_text = (Path(kit) / KIT_CELLS).read_text()
        self.vdd = supply()
        (self.folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")

    def run(self, deck, name, changes=()):
        log(f"simulating {name}")
        path = compose(ROOT / "benches" / deck, name, self.folder, self.header, self.netlist,
                       self.kit_text, changes)
        return simulate(path)

    def read(self, name, columns):
        return read_wrdata(self.folder / name, columns)


def measure_blocks(bench):
    parameters = {}

    # Capacitance
    bench.run("model_cap.sp", "model_cap")
    current, start, stop = read_parameters(
        bench.folder / "model_cap.par", "bench_current", "current_start", "current_stop")
    cap = capacitance(bench.read("model_cap.dat", ["cap", "rep"]), current, start, stop)
    parameters["CAPACITANCE"] = cap
    log(f"capacitance {cap * 1e12:.4f} pF")

    # Charge path at two phases a range
    delays = []
    for selected in RANGES:
        runs = []
        for phase in PATH_PHASES:
            name = f"model_path_r{selected}_p{phase:g}".replace(".", "_")
            bench.run("model_path.sp", name, [
                (r"^\.param range_select=", f".param range_select={selected}"),
                (r"^\.param phase=", f".param phase={phase}"),
                (r"^wrdata ", f"wrdata {name}.dat clk trig chg cap rep"),
            ])
            waves = bench.read(f"{name}.dat", ["clk", "trig", "chg", "cap", "rep"])
            runs.append(charge_path(name, waves, bench.vdd, PERIODS[selected]))
        current, offset, pedestal, delay = charge_parameters(runs, cap)
        parameters[f"CHARGE_CURRENT_{selected}"] = current
        parameters[f"CHARGE_OFFSET_{selected}"] = offset
        parameters[f"PEDESTAL_{selected}"] = pedestal
        delays.append(delay)
        log(f"range {selected}: charge {current * 1e6:.4f} uA, offset {offset * 1e12:.1f} ps, "
            f"pedestal {pedestal * 1e3:.3f} mV")
    parameters["TRIGGER_DELAY"] = float(np.mean(delays))

    # Ramp start, discharge current and ramp offset at two levels a range
    bench.run("rampstart.sp", "model_ramp", [
        (r"^let ramp_run = ", f"let ramp_run = {RAMP_RUN:g}"),
        (r"^let max_step = ", f"let max_step = {RAMP_STEP:g}"),
    ])
    for selected in RANGES:
        period = PERIODS[selected]
        levels = {}
        for level, fill in (("low", 0.25), ("high", 1.0)):
            name = f"rampstart_r{selected}_{level}.dat"
            source_edge = RAMPSTART_CHARGE_START + (fill * 2 + 4) * period + SOURCE_EDGE
            levels[level] = ramp(name, bench.read(name, ["cap", "rep", "dis"]), bench.vdd, source_edge)
            log(f"range {selected} {level}: {levels[level]['held'] * 1e3:.2f} mV held, "
                f"{levels[level]['start_loss'] * 1e3:.4f} mV lost at the ramp start")
        current, loss, growth, offset = ramp_parameters(levels["low"], levels["high"], cap)
        parameters[f"DISCHARGE_CURRENT_{selected}"] = current
        parameters[f"LOSS_{selected}"] = loss
        parameters[f"LOSS_GROWTH_{selected}"] = growth
        parameters[f"RAMP_OFFSET_{selected}"] = offset
        log(f"range {selected}: discharge {current * 1e9:.3f} nA, loss at the crossing {loss * 1e3:.4f} mV "
            f"+ {growth * 100:.4f}% of held, dis {offset * 1e12:.1f} ps after its source")

    # Comparator on each range's own slope
    slopes = [parameters[f"DISCHARGE_CURRENT_{selected}"] / cap for selected in RANGES]
    output = bench.run("comp_ramp.sp", "model_comp", [
        (r"^\.param slope_r0=", f".param slope_r0={slopes[0]:.6g}"),
        (r"^\.param slope_r1=", f".param slope_r1={slopes[1]:.6g}"),
    ])
    trip = printed(output, ["trip_delay_r0_ns", "trip_delay_r1_ns"], "comp_ramp")
    for selected in RANGES:
        parameters[f"TRIP_DELAY_{selected}"] = trip[selected] * 1e-9
        log(f"range {selected}: trip {trip[selected]:.3f} ns after the crossing")
    return parameters


def run_model(bench, parameters):
    # Build once, with every parameter on the command line
    binary = bench.folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)]
    command += [f"-Pmodel_tb.{name}={value:.9g}" for name, value in sorted(parameters.items())]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (bench.folder / "model_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")

    def simulate_model(name, arguments):
        log(f"running the model, {name}")
        result = subprocess.run(["vvp", "-n", str(binary), *arguments],
                                capture_output=True, text=True, cwd=bench.folder)
        (bench.folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasurementError(f"vvp exited with {result.returncode} in {name}")
        return model_output(result.stdout)

    conversions = {}
    for selected in RANGES:
        found, _ = simulate_model(f"model_r{selected}", [f"+range={selected}"])
        if len(found) != CONVERSIONS:
            raise MeasurementError(f"model range {selected} gave {len(found)} conversions")
        conversions[selected] = sorted((length, code) for _, length, code, _ in found)
    _, hits = simulate_model("model_density", ["+range=0", f"+events={DENSITY_EVENTS}", f"+seed={DENSITY_SEED}"])
    return conversions, density_dnl(hits)


def main():
    try:
        bench = Bench()
        parameters = measure_blocks(bench)

        # Transistor conversions
        transistor = {}
        for selected in RANGES:
            name = f"model_conv_r{selected}"
            bench.run("conv.sp", name, conversion_changes(selected, name))
            waves = bench.read(f"{name}.dat", ["trig", "clk", "valid", "rng", *CODE_COLUMNS])
            transistor[selected] = sorted(transistor_codes(waves, bench.vdd))

        # Model at the same intervals, and its code density
        model, dnl = run_model(bench, parameters)
        figures, errors, table = [], [], []
        for selected in RANGES:
            model_codes = [code for _, code in model[selected]]
            transistor_codes_found = [code for _, code in transistor[selected]]
            errors += code_errors(model_codes, transistor_codes_found)
            for index, ((length, code), (_, model_code)) in enumerate(
                    zip(transistor[selected], model[selected])):
                table.append(f"{selected},{length * 1e9:.4f},{code},{model_code}")
                figures += [(f"code_r{selected}_{index}", code), (f"model_code_r{selected}_{index}", model_code)]
                log(f"range {selected}, interval {length * 1e9:.4f} ns: transistors {code}, model {model_code}")
        (bench.folder / "model_codes.csv").write_text(
            "range,interval_ns,transistor,model\n" + "\n".join(table) + "\n")

        figures = [("error_lsb", int(max(abs(error) for error in errors))),
                   ("dnl_lsb", fits.worst(dnl))] + figures
        figures += reported(parameters)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        log(f"error: {error}")
        return 1

    for name, value in figures:
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


def table(folder):
    # Print the codes of every model run under a folder side by side
    found = sorted(Path(folder).glob("**/model_codes.csv"))
    if not found:
        print(f"tac.model: no model_codes.csv under {folder}", file=sys.stderr)
        return 1
    for path in found:
        print(f"{path.parent.name}: range  interval (ns)  transistors  model")
        for line in path.read_text().splitlines()[1:]:
            selected, length, transistor, model_code = line.split(",")
            print(f"{'':{len(path.parent.name) + 1}}  {selected:>5}  {float(length):13.4f}  {transistor:>11}  {model_code:>5}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--table":
        sys.exit(table(sys.argv[2]))
    if len(sys.argv) != 1:
        print("usage: python3 -m tac.model [--table FOLDER]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main())
