#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py   lane clock phase noise and random jitter estimate
# ----------------------------------------------------------------------------

import argparse
import json
import math
import subprocess
import sys

import numpy as np

KINDS = ("vco", "vtune_v", "vtune_i", "ref", "lane_hp", "lane")
LOOP_KEYS = ("icp", "r1", "c1", "c2", "kvco", "ratio", "f_ref", "divide")
POINTS_PER_DECADE = 400


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------- loop

def filter_impedance(s, r1, c1, c2):
    """Series R1-C1 beside C2."""
    series = r1 + 1.0 / (s * c1)
    return series / (1.0 + s * c2 * series)


def open_loop(frequency, loop):
    """G(s) = Icp Z(s) Kvco / (N s) exp(-s T / 2), as the model fits it."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    z = filter_impedance(s, loop["r1"], loop["c1"], loop["c2"])
    return loop["icp"] * z * loop["kvco"] / (loop["ratio"] * s) * np.exp(-s / (2.0 * loop["f_ref"]))


def transfer(kind, frequency, loop):
    """Power gain from a source's own units to lane clock phase (rad^2)."""
    f = np.asarray(frequency, dtype=float)
    g = open_loop(f, loop)
    low = np.abs(g / (1.0 + g)) ** 2
    high = np.abs(1.0 / (1.0 + g)) ** 2
    divide = loop["divide"]
    if kind == "vco":
        return high / divide ** 2
    if kind == "vtune_v":
        return (loop["kvco"] / f) ** 2 * high / divide ** 2
    if kind == "vtune_i":
        s = 2j * math.pi * f
        z = filter_impedance(s, loop["r1"], loop["c1"], loop["c2"])
        return np.abs(z) ** 2 * (loop["kvco"] / f) ** 2 * high / divide ** 2
    if kind == "ref":
        return (loop["ratio"] / divide) ** 2 * low
    if kind == "lane_hp":
        return high
    if kind == "lane":
        return np.ones_like(f)
    raise BudgetError(f"unknown source kind '{kind}'")


# ---------------------------------------------------------------- integration

def fine_grid(f_low, f_high):
    count = max(2, int(round(math.log10(f_high / f_low) * POINTS_PER_DECADE)) + 1)
    return np.logspace(math.log10(f_low), math.log10(f_high), count)


def resample(frequency, psd, grid):
    """Log-log interpolation of a density onto the grid, which it must cover."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise BudgetError(
            f"the source covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not the band "
            f"{grid[0]:.4g} to {grid[-1]:.4g} Hz")
    floor = 1e-300
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))


def integrate(grid, psd):
    """Trapezoidal integral of a single-sided density over the grid."""
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(grid)))


def jitter_ps(variance, f_lane):
    """rms jitter in ps from a phase variance in rad^2 at the lane clock."""
    return math.sqrt(variance) / (2 * math.pi * f_lane) * 1e12


# ---------------------------------------------------------------- input

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where} is '{value}', not a finite number")
    return float(value)


def read_sources(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error.msg} at line {error.lineno}")
    if not isinstance(data, dict):
        raise BudgetError(f"{path} holds no object")
    for key in ("loop", "band", "sources"):
        if key not in data:
            raise BudgetError(f"{path} has no '{key}'")

    loop = {}
    for key in LOOP_KEYS:
        if key not in data["loop"]:
            raise BudgetError(f"the loop has no '{key}'")
        loop[key] = number(data["loop"][key], f"loop {key}")
        if loop[key] <= 0:
            raise BudgetError(f"loop {key} must be positive, not {loop[key]}")

    band = data["band"]
    if not isinstance(band, list) or len(band) != 2:
        raise BudgetError("the band must hold two frequencies")
    f_low, f_high = (number(value, "band edge") for value in band)
    if not 0 < f_low < f_high:
        raise BudgetError(f"the band {f_low} to {f_high} Hz is empty")

    sources = []
    if not isinstance(data["sources"], list) or not data["sources"]:
        raise BudgetError(f"{path} lists no source")
    names = set()
    for entry in data["sources"]:
        for key in ("name", "kind", "frequency", "psd"):
            if key not in entry:
                raise BudgetError(f"a source has no '{key}'")
        name = str(entry["name"])
        if name in names:
            raise BudgetError(f"source {name} is listed twice")
        names.add(name)
        if entry["kind"] not in KINDS:
            raise BudgetError(f"source {name} has unknown kind '{entry['kind']}'")
        frequency = [number(v, f"source {name} frequency") for v in entry["frequency"]]
        psd = [number(v, f"source {name} density") for v in entry["psd"]]
        if len(frequency) < 2 or len(frequency) != len(psd):
            raise BudgetError(f"source {name} has {len(frequency)} frequencies and {len(psd)} densities")
        if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
            raise BudgetError(f"source {name} frequencies must be positive and rising")
        if any(value < 0 for value in psd):
            raise BudgetError(f"source {name} has a negative density")
        sources.append({"name": name, "kind": entry["kind"], "frequency": frequency, "psd": psd})
    return loop, (f_low, f_high), sources


# ---------------------------------------------------------------- budget

def budget(loop, band, sources):
    """Each source's lane clock density on the grid and its jitter."""
    grid = fine_grid(*band)
    f_lane = loop["ratio"] * loop["f_ref"] / loop["divide"]
    results = []
    total = np.zeros_like(grid)
    for source in sources:
        lane = resample(source["frequency"], source["psd"], grid) * transfer(source["kind"], grid, loop)
        total += lane
        variance = integrate(grid, lane)
        results.append({"name": source["name"], "psd": lane, "variance": variance,
                        "jitter_ps": jitter_ps(variance, f_lane)})
    variance = integrate(grid, total)
    for result in results:
        result["share_pct"] = 100.0 * result["variance"] / variance if variance > 0 else 0.0
    return grid, results, {"psd": total, "variance": variance, "jitter_ps": jitter_ps(variance, f_lane)}


def write_table(path, grid, results, total, step=10):
    """Lane clock phase noise in dBc/Hz (S_phi / 2) for gnuplot."""
    with open(path, "w") as handle:
        handle.write("# frequency " + " ".join(r["name"] for r in results) + " total\n")
        for k in range(0, len(grid), step):
            values = [r["psd"][k] for r in results] + [total["psd"][k]]
            handle.write(f"{grid[k]:.6e} " + " ".join(
                f"{10 * math.log10(max(v / 2, 1e-300)):.3f}" for v in values) + "\n")


def write_plot(path, table, names, title, band):
    """gnuplot script beside the table and PNG of it, one line for each source."""
    script = table + ".gp"
    lines = [
        "set terminal pngcairo size 800,450 font 'sans,10' noenhanced",
        f"set output '{path}'",
        "set logscale x",
        f"set xrange [{band[0]:g}:{band[1]:g}]",
        "set format x '%.0s%c'",
        "set xlabel 'offset from the lane clock (Hz)'",
        "set ylabel 'phase noise (dBc/Hz)'",
        "set grid",
        "set key outside right",
        f"set title '{title}'",
    ]
    series = [f"'{table}' using 1:{k + 2} with lines lw 1.5 title '{name}'" for k, name in enumerate(names)]
    series.append(f"'{table}' using 1:{len(names) + 2} with lines lw 3 lc rgb 'black' title 'total'")
    lines.append("plot " + ", \\\n     ".join(series))
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["gnuplot", script], capture_output=True, text=True)
    if result.returncode != 0:
        raise BudgetError(f"gnuplot failed: {result.stderr.strip()}")


def main(argv):
    parser = argparse.ArgumentParser(description="lane clock random jitter estimate")
    parser.add_argument("sources", help="JSON file of the loop and the noise sources")
    parser.add_argument("--table", help="file for the lane clock phase noise table")
    parser.add_argument("--plot", help="PNG of the table, which needs --table")
    parser.add_argument("--title", default="Lane clock phase noise by source (estimate)")
    arguments = parser.parse_args(argv)
    try:
        loop, band, sources = read_sources(arguments.sources)
        grid, results, total = budget(loop, band, sources)
        if not math.isfinite(total["variance"]):
            raise BudgetError("the integrated phase noise is not finite")
        if arguments.plot and not arguments.table:
            raise BudgetError("a plot needs a table")
        if arguments.table:
            write_table(arguments.table, grid, results, total)
        if arguments.plot:
            write_plot(arguments.plot, arguments.table, [r["name"] for r in results], arguments.title, band)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"source {result['name']} {result['jitter_ps']:.4f} ps {result['share_pct']:.2f} %")
    print(f"total {total['jitter_ps']:.4f} ps (estimate, {band[0]:.3g} to {band[1]:.3g} Hz)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
