#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_budget.py    phase noise and jitter budget of the loop
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

# integration band and offsets at the 2 GHz output
BAND = (100e3, 62.5e6)
OFFSETS = ((100e3, "100k"), (1e6, "1m"), (10e6, "10m"))
POINTS = 4000

LOOP_KEYS = ("icp", "ip", "kz", "kp", "rp", "cz", "cp", "ratio", "period", "overlap")
SCALAR_KEYS = LOOP_KEYS + ("tail_white", "reference_floor", "edge_reference", "edge_feedback", "isf_fall")
SPECTRUM_KEYS = ("pump_integral_on", "pump_integral_idle", "pump_proportional_on",
                 "pump_proportional_idle", "vcm_voltage", "gate_voltage", "tail_current")
ISF_KEYS = ("isf_phase", "isf_value")
BIAS_KEYS = ("bias_phase", "bias_isf", "bias_white", "bias_flicker")
SHARES = ("pump", "oscillator", "filter", "v_var", "reference", "divider")


class BudgetError(Exception):
    pass


# ==============================================================================
# Input
# ==============================================================================

def parse(text):
    """Reads 'name value ...' lines; '#' starts a comment. Every key listed
    above must appear once, with numbers only, except corner."""
    entries = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        name = fields[0]
        if name in entries:
            raise BudgetError(f"line {number}: {name} is given twice")
        if name == "corner":
            entries[name] = " ".join(fields[1:])
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise BudgetError(f"line {number}: {name} holds a value that is not a number")
        if not values:
            raise BudgetError(f"line {number}: {name} has no value")
        if not all(math.isfinite(value) for value in values):
            raise BudgetError(f"line {number}: {name} holds a value that is not finite")
        entries[name] = np.array(values)
    return check(entries)


def check(entries):
    for key in SCALAR_KEYS + ("grid",) + SPECTRUM_KEYS + ISF_KEYS + BIAS_KEYS:
        if key not in entries:
            raise BudgetError(f"the input has no {key}")
    known = set(SCALAR_KEYS + ("grid", "corner") + SPECTRUM_KEYS + ISF_KEYS + BIAS_KEYS)
    for key in entries:
        if key not in known:
            raise BudgetError(f"the input holds an unknown key {key}")
    data = {"corner": entries.get("corner", "")}
    for key in SCALAR_KEYS:
        if entries[key].size != 1:
            raise BudgetError(f"{key} must be one number")
        data[key] = float(entries[key][0])
    for key in ("ratio", "period", "cz", "rp", "overlap"):
        if data[key] <= 0:
            raise BudgetError(f"{key} must be positive")
    for key in ("icp", "ip", "cp", "tail_white", "edge_reference", "edge_feedback"):
        if data[key] < 0:
            raise BudgetError(f"{key} must not be negative")
    if data["overlap"] >= data["period"]:
        raise BudgetError("the overlap must be shorter than the reference period")
    if not 0 < data["isf_fall"] < 2 * math.pi:
        raise BudgetError("isf_fall must lie between 0 and 2 pi")

    grid = entries["grid"]
    if grid.size < 2 or np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise BudgetError("grid must hold two or more rising positive frequencies")
    if grid[0] > BAND[0] or grid[-1] < BAND[1]:
        raise BudgetError("grid does not cover 100 kHz to 62.5 MHz")
    data["grid"] = grid
    for key in SPECTRUM_KEYS:
        if entries[key].size != grid.size:
            raise BudgetError(f"{key} holds {entries[key].size} values for {grid.size} frequencies")
        if np.any(entries[key] < 0):
            raise BudgetError(f"{key} holds a negative density")
        data[key] = entries[key]

    for group in (ISF_KEYS, BIAS_KEYS):
        size = entries[group[0]].size
        if size < 3:
            raise BudgetError(f"{group[0]} needs three phases or more")
        for key in group:
            if entries[key].size != size:
                raise BudgetError(f"{key} holds {entries[key].size} values, {group[0]} {size}")
            data[key] = entries[key]
        phases = entries[group[0]]
        if np.any(phases < 0) or np.any(phases >= 2 * math.pi):
            raise BudgetError(f"{group[0]} lies outside 0 to 2 pi")
        if np.unique(phases).size != phases.size:
            raise BudgetError(f"{group[0]} repeats a phase")
    for key in ("bias_white", "bias_flicker"):
        if np.any(data[key] < 0):
            raise BudgetError(f"{key} holds a negative density")
    return data


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")
    return parse(text)


# ==============================================================================
# Cycle averages
# ==============================================================================

def cycle_mean(phases, values):
    """Mean over one cycle by the trapezoidal rule on the phases sorted
    around the circle."""
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 2 * math.pi)
    y = np.append(values[order], values[order][0])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi))


def switched_mean(phases, values, fall):
    """Mean over one cycle of the samples, joined linearly around the circle,
    times -1 from the rising crossing (phase 0) to the falling one and +1
    after it. The sign's jumps fall between samples, so the samples are
    joined first and the product integrated on a fine grid."""
    order = np.argsort(phases)
    x = np.linspace(0, 2 * math.pi, 20001)
    y = np.interp(x, phases[order], values[order], period=2 * math.pi) * np.where(x < fall, -1.0, 1.0)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi))


# ==============================================================================
# Loop
# ==============================================================================
# The open-loop gain is that of the model bench's loop equations,
#
#     G(s) = 1/(N s) [ Icp Kz / (s Cz) + Ip Kp Rp / (1 + s Rp Cp) ] exp(-s T/2)
#
# with Kz and Kp in Hz/V. Phases are those of the 4 GHz oscillator.

def open_loop(data, f):
    s = 2j * math.pi * f
    impedance = data["rp"] / (1 + s * data["rp"] * data["cp"])
    paths = data["icp"] * data["kz"] / (s * data["cz"]) + data["ip"] * data["kp"] * impedance
    return paths / (data["ratio"] * s) * np.exp(-s * data["period"] / 2), impedance


def transfers(data, f):
    """Squared magnitudes from each injection point to the oscillator's
    phase: the PFD input (rad), a current into vz or vp (A), a voltage on vp
    (V), a varactor gate voltage (V) and the oscillator's own phase."""
    gain, impedance = open_loop(data, f)
    s = 2j * math.pi * f
    error = 1 / (1 + gain)
    return {
        "input": np.abs(data["ratio"] * gain * error) ** 2,
        "vz_current": np.abs(2 * math.pi * data["kz"] / (s * s * data["cz"]) * error) ** 2,
        "vp_current": np.abs(2 * math.pi * data["kp"] * impedance / s * error) ** 2,
        "vp_voltage": np.abs(2 * math.pi * data["kp"] / s * error) ** 2,
        "gate_voltage": np.abs(2 * math.pi * (abs(data["kz"]) + abs(data["kp"])) / s * error) ** 2,
        "oscillator": np.abs(error) ** 2,
    }


# ==============================================================================
# Sources
# ==============================================================================

def spectrum(data, key, f):
    return np.interp(np.log(f), np.log(data["grid"]), data[key])


def free_oscillator(data, f):
    """Phase noise of the free-running oscillator (rad^2/Hz), from the ISF
    and the tank's noise at the cycle's bias points. The tail's current
    reaches the tank through the switching pair as a differential current of
    half the tail's, its sign set by the side that conducts, which changes at
    the tank's zero crossings."""
    omega = 2 * math.pi * f
    white = cycle_mean(data["bias_phase"], data["bias_isf"] ** 2 * data["bias_white"])
    flicker = cycle_mean(data["bias_phase"], data["bias_isf"] * np.sqrt(data["bias_flicker"])) ** 2
    tail_rms = cycle_mean(data["isf_phase"], data["isf_value"] ** 2) / 4
    tail_dc = switched_mean(data["isf_phase"], data["isf_value"], data["isf_fall"]) ** 2 / 4
    tail = tail_rms * data["tail_white"] + tail_dc * spectrum(data, "tail_current", f)
    return (white + flicker / f + tail) / omega ** 2


def shares(data, f):
    """Phase noise of the 4 GHz oscillator in the loop, by share (rad^2/Hz)."""
    path = transfers(data, f)
    duty = data["overlap"] / data["period"]

    def gated(on, idle):
        return duty * np.clip(spectrum(data, on, f) - spectrum(data, idle, f), 0, None)

    pump = (path["vz_current"] * (gated("pump_integral_on", "pump_integral_idle")
                                  + spectrum(data, "pump_integral_idle", f))
            + path["vp_current"] * gated("pump_proportional_on", "pump_proportional_idle"))
    filter_ = (path["vp_current"] * spectrum(data, "pump_proportional_idle", f)
               + path["vp_voltage"] * spectrum(data, "vcm_voltage", f))
    reference = path["input"] * 2 * 10 ** (data["reference_floor"] / 10) * np.ones_like(f)
    edges = data["edge_reference"] ** 2 + data["edge_feedback"] ** 2
    divider = path["input"] * 8 * math.pi ** 2 * edges / data["period"] * np.ones_like(f)
    return {
        "pump": pump,
        "oscillator": path["oscillator"] * free_oscillator(data, f),
        "filter": filter_,
        "v_var": path["gate_voltage"] * spectrum(data, "gate_voltage", f),
        "reference": reference,
        "divider": divider,
    }


# ==============================================================================
# Integration
# ==============================================================================

def integrate(f, density):
    """Integral of a density over f, trapezoidal in log f."""
    u = np.log(f)
    y = density * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(u)))


def jitter(f, density, carrier):
    """rms jitter in seconds of a phase noise density (rad^2/Hz, one-sided)
    at the carrier frequency."""
    return math.sqrt(integrate(f, density)) / (2 * math.pi * carrier)


def budget(data):
    """Jitter at the 2 GHz output by share and in total, and L(f) there. The
    oscillator's phase is halved by the divider, so its density is quartered."""
    oscillator = data["ratio"] / data["period"]
    output = oscillator / 2
    f = np.geomspace(BAND[0], BAND[1], POINTS)
    parts = {name: density / 4 for name, density in shares(data, f).items()}
    total = sum(parts.values())
    result = {"jitter_ps": jitter(f, total, output) * 1e12}
    for name in SHARES:
        result[f"jitter_{name}_ps"] = jitter(f, parts[name], output) * 1e12
    for offset, label in OFFSETS:
        point = np.array([offset])
        density = sum(shares(data, point).values())[0] / 4
        result[f"phase_noise_{label}_dbc"] = 10 * math.log10(density / 2)
    return result


def plot_table(data, points=200):
    """L(f) at the 2 GHz output over the grid, total and by share, in dBc/Hz."""
    f = np.geomspace(data["grid"][0], data["grid"][-1], points)
    parts = {name: density / 4 for name, density in shares(data, f).items()}
    columns = [f, 10 * np.log10(sum(parts.values()) / 2)]
    columns += [10 * np.log10(np.maximum(parts[name], 1e-300) / 2) for name in SHARES]
    lines = ["# frequency total " + " ".join(SHARES)]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


def main(argv):
    arguments = argv[1:]
    plot = None
    if len(arguments) == 3 and arguments[1] == "--plot":
        plot = arguments[2]
        arguments = arguments[:1]
    if len(arguments) != 1:
        print("usage: noise_budget.py INPUT [--plot TABLE]", file=sys.stderr)
        return 2
    try:
        data = read(arguments[0])
        result = budget(data)
        if plot is not None:
            with open(plot, "w") as handle:
                handle.write(plot_table(data))
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"noise_budget: cannot write {plot}: {error.strerror}", file=sys.stderr)
        return 1
    print("Estimate from simulated sensitivities (ISF kicks) and device noise (.noise at "
          "bias points); ngspice has no periodic noise analysis and its devices are silent "
          "in transient.")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
