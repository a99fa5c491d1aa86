import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, interpolate, optimize

BOLTZMANN = 1.380649e-23
GROUPS_VCO = ("pair", "fai", "fai_mirror", "bias", "band_dac", "amp_dac")
GROUPS_LOOP = ("pump", "filter", "reference")


class BudgetError(Exception):
    pass


# INPUT FILES

def read_raw(path):
    """Vectors of an ngspice ASCII raw file, checked for completeness."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    variables = points = None
    start = None
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.strip() == "Values:":
            start = index + 1
            break
    if variables is None or points is None or start is None:
        raise BudgetError(f"{path} has no raw-file header")
    names_at = lines.index("Variables:") + 1
    names = [lines[names_at + k].split()[1] for k in range(variables)]

    values = []
    for line in lines[start:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1].split(",")[0]))
        except ValueError as error:
            raise BudgetError(f"{path}: unreadable value '{line.strip()}'") from error
    if len(values) != variables * points:
        raise BudgetError(f"{path} holds {len(values)} values, its header promises {variables * points}")
    data = np.array(values).reshape(points, variables)
    if not np.all(np.isfinite(data)):
        raise BudgetError(f"{path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(names)}


def read_inputs(path):
    """Key-value lines; keys that repeat (loop, group, static) become lists."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} is missing")
    result = {"loop": [], "group": [], "static": {}, "quiet": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key, rest = fields[0], fields[1:]
        try:
            if key == "loop":
                name, fref, icp, kvco = rest
                result["loop"].append((name, float(fref), float(icp), float(kvco)))
            elif key == "group":
                deck, prefix, group = rest
                result["group"].append((deck, prefix, group))
            elif key == "static":
                result["static"][rest[0]] = float(rest[1])
            elif key == "quiet":
                result["quiet"].extend(rest)
            else:
                (value,) = rest
                result[key] = float(value)
        except ValueError as error:
            raise BudgetError(f"{path}:{number}: cannot read '{line.strip()}'") from error
    for key in ("f0_hz", "temp_c", "n", "offset_low_hz", "offset_high_hz", "reference_dbc",
                "r_ohm", "c1_f", "c2_f", "pump_duty"):
        if key not in result:
            raise BudgetError(f"{path} sets no {key}")
    if not result["loop"]:
        raise BudgetError(f"{path} names no lock point")
    return result


def read_isf(path):
    """Node ISF in rad/C against the phase of the cycle, sorted by phase."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise BudgetError(f"{path}:{number}: expected node, phase and ISF")
        node, phase, value = fields[0], float(fields[1]), float(fields[2])
        if not 0 <= phase < 1:
            raise BudgetError(f"{path}:{number}: phase {phase} outside one cycle")
        table.setdefault(node, []).append((phase, value))
    return {node: np.array(sorted(rows)) for node, rows in table.items()}


def read_devices(path):
    devices = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise BudgetError(f"{path}:{number}: expected name, kind, group and two nets")
        devices.append(tuple(fields))
    return devices


# SPECTRA

def device_totals(vectors):
    """Each device's total noise power per bias point: {(point, device): array}.

    A vector is a part of another when its name is that name plus a suffix
    (.1overf, _thermal), so only whole-device vectors are summed.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    whole = set(names)
    for name in names:
        for other in names:
            if len(name) > len(other) and name.startswith(other) and name[len(other)] in "._":
                whole.discard(name)
                break
    totals = {}
    pattern = re.compile(r"^onoise[._][a-z]\.x(\d+)_([^.]+)\.")
    for name in whole:
        match = pattern.match(name)
        if not match:
            continue
        key = (int(match.group(1)), match.group(2))
        totals[key] = totals.get(key, 0.0) + vectors[name] ** 2
    return totals


def group_totals(vectors, groups):
    """Noise power of each group of instances, matched by path prefix."""
    result = {}
    pattern = re.compile(r"^onoise[._][a-z]\.(.+)\.[^.]+$")
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    whole = set(names)
    for name in names:
        for other in names:
            if len(name) > len(other) and name.startswith(other) and name[len(other)] in "._":
                whole.discard(name)
                break
    for name in whole:
        match = pattern.match(name)
        if not match:
            continue
        path = match.group(1)
        for prefix, group in groups:
            if path.startswith(prefix + "."):
                result[group] = result.get(group, 0.0) + vectors[name] ** 2
                break
    return result


def periodic(table, phases):
    """ISF at the given phases, linear between kicks and across the cycle's end."""
    x = np.concatenate([table[:, 0] - 1, table[:, 0], table[:, 0] + 1])
    y = np.tile(table[:, 1], 3)
    return np.interp(phases, x, y)


def core_phase_noise(frequency, totals, devices, isf, static, quiet, points):
    """L(f) of each core device, free running, as a fraction per Hz."""
    phases = np.arange(points) / points
    result = {}
    unweighted = []
    for name, _kind, group, net_a, net_b in devices:
        weights = []
        for net in (net_a, net_b):
            if net in quiet:
                weights.append(np.zeros(points))
            elif net in isf:
                weights.append(periodic(isf[net], phases))
            elif net in static:
                weights.append(np.full(points, 2 * math.pi * static[net]))
            else:
                weights.append(None)
        if net_a == net_b or all(net in quiet for net in (net_a, net_b)):
            continue
        if any(weight is None for weight in weights):
            unweighted.append(name)
            continue
        h = weights[1] - weights[0]
        spectra = []
        for point in range(points):
            if (point, name) not in totals:
                raise BudgetError(f"no noise of device {name} at bias point {point}")
            spectra.append(totals[(point, name)])
        spectra = np.array(spectra)
        omega = 2 * math.pi * frequency
        if all(net in quiet or net in static for net in (net_a, net_b)):
            rate = np.mean(h[:, None] ** 2 * spectra, axis=0)
        else:
            white = spectra[:, -1]
            flicker = np.clip(spectra - white[:, None], 0, None)
            rate = np.mean(h ** 2 * white) + np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
        result[(group, name)] = rate / (2 * omega ** 2)
    return result, unweighted


# LOOP

def filter_impedance(s, r, c1, c2):
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency, fref, icp, kvco, r, c1, c2, n):
    s = 2j * math.pi * frequency
    return icp * kvco * filter_impedance(s, r, c1, c2) / (n * s) * np.exp(-s / (2 * fref))


def crossover(fref, icp, kvco, r, c1, c2, n):
    """Unity-gain frequency and phase margin in degrees."""
    def excess(log_f):
        return abs(open_loop(10 ** log_f, fref, icp, kvco, r, c1, c2, n)) - 1
    low, high = 2.0, math.log10(fref / 2)
    if excess(low) <= 0 or excess(high) >= 0:
        raise BudgetError("the loop gain does not cross unity between 100 Hz and fref/2")
    fc = 10 ** optimize.brentq(excess, low, high, xtol=1e-12)
    margin = 180 + math.degrees(np.angle(open_loop(fc, fref, icp, kvco, r, c1, c2, n)))
    return fc, margin


# INTEGRATION

def check_band(frequency, low, high):
    if not low < high:
        raise BudgetError(f"offset band {low:g} to {high:g} Hz is empty or swapped")
    if low < frequency[0] or high > frequency[-1]:
        raise BudgetError(f"offset band {low:g} to {high:g} Hz lies outside the data "
                          f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(np.diff(frequency) <= 0):
        raise BudgetError("spectrum frequencies must increase")


def on_grid(frequency, level, grid):
    """Log-log interpolation of a spectrum onto a finer grid; zero stays zero."""
    level = np.asarray(level, dtype=float)
    if np.any(level < 0):
        raise BudgetError("a noise spectrum is negative")
    if not np.any(level > 0):
        return np.zeros_like(grid)
    shape = interpolate.interp1d(np.log(frequency), np.log(np.maximum(level, 1e-300)))
    return np.exp(shape(np.log(grid)))


def fine_grid(low, high):
    return np.exp(np.linspace(math.log(low), math.log(high), 4001))


def grid_jitter(grid, level, carrier):
    # L df = L f d(ln f)
    power = integrate.simpson(level * grid, x=np.log(grid))
    return math.sqrt(2 * power) / (2 * math.pi * carrier)


def integrate_jitter(frequency, level, low, high, carrier):
    """RMS jitter in seconds of a single-sideband L(f) (fraction per Hz), from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    check_band(frequency, low, high)
    if np.any(np.asarray(level) <= 0):
        raise BudgetError("spectrum must be positive")
    grid = fine_grid(low, high)
    return grid_jitter(grid, on_grid(frequency, level, grid), carrier)


def dbc(level):
    return 10 * math.log10(level)


# BUDGET

def write_spectra(path, grid, closed, name, every=40):
    """Closed-loop L(f) of each source at the worst lock point, in dBc/Hz."""
    groups = list(closed)
    total = sum(closed.values())
    with open(path, "w") as handle:
        handle.write(f"# worst lock point {name}, estimate from device noise\n")
        handle.write("offset_hz total " + " ".join(groups) + "\n")
        for k in range(0, len(grid), every):
            levels = [total[k]] + [closed[group][k] for group in groups]
            handle.write(f"{grid[k]:.6e} " + " ".join(f"{10 * math.log10(max(level, 1e-300)):.3f}"
                                                     for level in levels) + "\n")


def budget(folder):
    folder = Path(folder)
    inputs = read_inputs(folder / "inputs.txt")
    low, high = inputs["offset_low_hz"], inputs["offset_high_hz"]
    if not low < high:
        raise BudgetError(f"offset band {low:g} to {high:g} Hz is empty or swapped")
    isf = read_isf(folder / "isf.txt")
    devices = read_devices(folder / "devices.txt")
    core = read_raw(folder / "core_noise.raw")
    bias = read_raw(folder / "bias_noise.raw")
    pump = read_raw(folder / "pump_noise.raw")
    points = int(inputs.get("bias_points", 16))
    carrier = inputs["f0_hz"]

    frequency = core["frequency"]
    for other in (bias, pump):
        if not np.allclose(other["frequency"], frequency):
            raise BudgetError("the noise decks were run on different frequency grids")

    # Free-running oscillator: core devices by ISF, bias and DACs by sensitivity
    free = {group: np.zeros_like(frequency) for group in GROUPS_VCO}
    core_terms, unweighted = core_phase_noise(
        frequency, device_totals(core), devices, isf, inputs["static"], set(inputs["quiet"]), points)
    for (group, _name), level in core_terms.items():
        free.setdefault(group, np.zeros_like(frequency))
        free[group] = free[group] + level
    groups = [(prefix, group) for deck, prefix, group in inputs["group"] if deck == "bias"]
    for group, power in group_totals(bias, groups).items():
        free[group] = free.get(group, np.zeros_like(frequency)) + power / (2 * frequency ** 2)
    total_free = sum(free.values())

    # Pump (duty-cycled), filter resistor and reference, before the loop
    groups = [(prefix, group) for deck, prefix, group in inputs["group"] if deck == "pump"]
    pump_power = sum(group_totals(pump, groups).values(), np.zeros_like(frequency)) * inputs["pump_duty"]
    resistor_power = 4 * BOLTZMANN * (inputs["temp_c"] + 273.15) * inputs["r_ohm"]
    reference = 10 ** (inputs["reference_dbc"] / 10) * inputs["n"] ** 2

    def at_1mhz(level):
        if not np.any(level > 0):
            return 0.0
        return float(np.exp(np.interp(math.log(1e6), np.log(frequency), np.log(level + 1e-300))))

    figures = {}
    figures["pn_1mhz_dbc"] = dbc(at_1mhz(total_free))
    for group in free:
        figures[f"pn_share_{group}_pct"] = 100 * at_1mhz(free[group]) / at_1mhz(total_free)
    figures["unweighted_devices"] = len(unweighted)
    rows = sorted(((at_1mhz(level), group, name) for (group, name), level in core_terms.items()), reverse=True)
    with open(folder / "devices_pn.txt", "w") as handle:
        for level, group, name in rows:
            handle.write(f"{name} {group} {dbc(level):.1f}\n")

    # Closed loop, on a fine grid so that the peaking near fc is resolved
    check_band(frequency, low, high)
    grid = fine_grid(low, high)
    free_grid = {group: on_grid(frequency, level, grid) for group, level in free.items()}
    pump_grid = on_grid(frequency, pump_power, grid)
    s = 2j * math.pi * grid
    worst = None
    r, c1, c2, n = inputs["r_ohm"], inputs["c1_f"], inputs["c2_f"], inputs["n"]
    for name, fref, icp, kvco in inputs["loop"]:
        g = open_loop(grid, fref, icp, kvco, r, c1, c2, n)
        tuning = np.abs(2 * math.pi * kvco / (s * (1 + g))) ** 2
        z = filter_impedance(s, r, c1, c2)
        divider = np.abs((1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))) ** 2
        closed = {group: level * np.abs(1 / (1 + g)) ** 2 for group, level in free_grid.items()}
        closed["pump"] = pump_grid * np.abs(z) ** 2 * tuning / 2
        closed["filter"] = resistor_power * divider * tuning / 2
        closed["reference"] = reference * np.abs(g / (1 + g)) ** 2
        jitter = grid_jitter(grid, sum(closed.values()), carrier)
        fc, _margin = crossover(fref, icp, kvco, r, c1, c2, n)
        figures[f"jitter_{name}_ps"] = jitter * 1e12
        figures[f"fc_{name}_mhz"] = fc / 1e6
        if worst is None or jitter > worst[0]:
            worst = (jitter, name, closed)

    jitter, name, closed = worst
    figures["jitter_ps"] = jitter * 1e12
    write_spectra(folder / "spectra.txt", grid, closed, name)
    for group, level in closed.items():
        share = grid_jitter(grid, level, carrier) ** 2 / jitter ** 2
        figures[f"jitter_share_{group}_pct"] = 100 * share
    return figures, unweighted, name, rows


def main(argv):
    if len(argv) != 2:
        print("usage: budget.py FOLDER", file=sys.stderr)
        return 2
    try:
        figures, unweighted, worst, rows = budget(argv[1])
    except (BudgetError, OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"budget: worst lock point {worst}; every figure is an estimate", file=sys.stderr)
    for level, group, name in rows[:5]:
        print(f"budget: core device {name} ({group}) {dbc(level):.1f} dBc/Hz at 1 MHz", file=sys.stderr)
    if unweighted:
        print(f"budget: devices with no measured ISF, left out: {' '.join(sorted(unweighted))}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
