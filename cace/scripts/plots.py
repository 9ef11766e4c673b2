#!/usr/bin/env python3
# Curves and Monte Carlo histograms of the conveyor's CACE datasheet, schematic against extracted

import argparse
import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

RUNS_HEADER = ["source", "parameter", "corner", "temperature", "vdd", "iteration", "folder"]
RESULTS_HEADER = ["source", "parameter", "result", "corner", "temperature", "vdd", "iteration", "value"]
LABELS = {"schematic": "schematic", "rcx": "extracted"}
STYLES = {"schematic": {"color": "C0", "linestyle": "-"}, "rcx": {"color": "C1", "linestyle": "--"}}
CORNER = "tt_27"
TEMPERATURE = 27.0
VDD = 3.3
NEEDED = ["vx_vy_gain", "iz_ix_gain", "rx", "noise", "psrr"]

# Matplotlib writes its version into a PNG's Software chunk, so a new version would change
# every plot. No other chunk carries a date or a path.
METADATA = {"Software": None}
FIGSIZE = (6, 4)
DPI = 80


class PlotError(Exception):
    pass


def number(text, where, field):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {field} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {field} '{text}' is not a number")
    return value


def read_table(path, header, what):
    """Data lines of a CSV file with an exact header, as (line number, fields)."""
    if not os.path.isfile(path):
        raise PlotError(f"no {what} file {path}")
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != header:
        raise PlotError(f"{path} does not start with the header {','.join(header)}")
    rows = []
    for line, fields in enumerate(lines[1:], 2):
        if not fields or all(not field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path} line {line} has {len(fields)} fields, not {len(header)}")
        rows.append((line, fields))
    if not rows:
        raise PlotError(f"{path} holds no lines")
    return rows


def source_of(rows, path, seen):
    """The one source of a file's lines; no source comes from two files."""
    sources = {fields[0] for _, fields in rows}
    for source in sorted(sources):
        if source not in LABELS:
            raise PlotError(f"{path}: source '{source}' is neither {' nor '.join(LABELS)}")
    if len(sources) != 1:
        raise PlotError(f"{path} holds the figures of {' and '.join(sorted(sources))}, not of one netlist")
    source = sources.pop()
    if source in seen:
        raise PlotError(f"{seen[source]} and {path} both hold the {source} lines")
    seen[source] = path
    return source


# runs and results

def read_runs(paths):
    """Folder of each needed run at tt_27 and 3.3 V, as {source: {parameter: folder}}."""
    runs = {}
    seen = {}
    for path in paths:
        rows = read_table(path, RUNS_HEADER, "runs")
        source = source_of(rows, path, seen)
        folders = {}
        for line, fields in rows:
            where = f"{path} line {line}"
            _, parameter, corner, temperature, vdd, iteration, folder = fields
            temperature = number(temperature, where, "temperature")
            vdd = number(vdd, where, "vdd")
            if iteration and not iteration.isdigit():
                raise PlotError(f"{where}: iteration '{iteration}' is not a sample number")
            if corner != CORNER or abs(vdd - VDD) > 1e-9 or iteration or parameter not in NEEDED:
                continue
            if temperature != TEMPERATURE:
                raise PlotError(f"{where}: {corner} at {temperature:g} C")
            if parameter in folders:
                raise PlotError(f"{where} repeats the {parameter} run at {CORNER}, {VDD} V")
            if not os.path.isabs(folder):
                raise PlotError(f"{where}: run folder '{folder}' is not an absolute path")
            folders[parameter] = folder
        for parameter in NEEDED:
            if parameter not in folders:
                raise PlotError(f"{path} has no {parameter} run at {CORNER}, {VDD} V")
        runs[source] = folders
    return runs


def read_results(paths):
    """Monte Carlo samples and sigmas, as {source: {(parameter, result): [values] or value}}."""
    results = {}
    seen = {}
    for path in paths:
        rows = read_table(path, RESULTS_HEADER, "results")
        source = source_of(rows, path, seen)
        found = {("offset_mc", "offset"): {}, ("iz_ix_mc", "gain_1k"): {}}
        for line, fields in rows:
            where = f"{path} line {line}"
            _, parameter, result, corner, temperature, vdd, iteration, value = fields
            number(temperature, where, "temperature")
            number(vdd, where, "vdd")
            value = number(value, where, "value")
            if iteration and not iteration.isdigit():
                raise PlotError(f"{where}: iteration '{iteration}' is not a sample number")
            key = (parameter, result)
            if key in found and iteration:
                if iteration in found[key]:
                    raise PlotError(f"{where} repeats sample {iteration} of {parameter} {result}")
                found[key][iteration] = value
            elif key in (("offset_mc", "offset_sigma"), ("iz_ix_mc", "iz_ix_sigma")) and not iteration:
                if key in found:
                    raise PlotError(f"{where} repeats {parameter} {result}")
                found[key] = value
        for parameter, result, sigma in (("offset_mc", "offset", "offset_sigma"), ("iz_ix_mc", "gain_1k", "iz_ix_sigma")):
            if not found[(parameter, result)]:
                raise PlotError(f"{path} has no Monte Carlo sample of {parameter} {result}")
            if (parameter, sigma) not in found:
                raise PlotError(f"{path} has no {parameter} {sigma}")
            samples = found[(parameter, result)]
            found[(parameter, result)] = [samples[key] for key in sorted(samples, key=int)]
        results[source] = found
    return results


def read_curve(folder, name, columns):
    """Scale and the named columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise PlotError(f"no curve file {path}")
    with open(path) as f:
        lines = [(line, text.split()) for line, text in enumerate(f.read().splitlines(), 1) if text.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    names = lines[0][1]
    for column in columns:
        if column not in names[1:]:
            raise PlotError(f"{path} has no vector {column} (its header names {' '.join(names)})")
    if len(lines) < 3:
        raise PlotError(f"{path} holds {len(lines) - 1} points, too few for a curve")
    data = []
    for line, fields in lines[1:]:
        if len(fields) != len(names):
            raise PlotError(f"{path} line {line} has {len(fields)} columns, not {len(names)}")
        data.append([number(field, f"{path} line {line}", "entry") for field in fields])
    data = np.array(data)
    return [data[:, 0]] + [data[:, names.index(column)] for column in columns]


# The curve files of each run, their vectors, and those of them that go on a log axis
CURVES = {
    "vxvy_sweep.txt": ("vx_vy_gain", ["vx"], []),
    "vxvy_ac.txt": ("vx_vy_gain", ["gain_db", "phase_deg"], ["scale"]),
    "izix_sweep_pos.txt": ("iz_ix_gain", ["iz"], []),
    "izix_sweep_neg.txt": ("iz_ix_gain", ["iz"], []),
    "izix_ac.txt": ("iz_ix_gain", ["gain_db", "phase_deg"], ["scale"]),
    "izix_zz.txt": ("iz_ix_gain", ["zz_mag"], ["scale", "zz_mag"]),
    "rx_zx.txt": ("rx", ["zx_mag"], ["scale", "zx_mag"]),
    "noise_density.txt": ("noise", ["vn_density"], ["scale", "vn_density"]),
    "psrr_ac.txt": ("psrr", ["psrr_db", "psrr_vss_db"], ["scale"]),
}


def read_curves(runs):
    """Every curve of every netlist, read before anything is drawn, so that a bad file leaves
    no plots half written. {source: {file: [scale, vectors...]}}"""
    curves = {}
    for source, folders in runs.items():
        curves[source] = {}
        for name, (parameter, columns, logged) in CURVES.items():
            arrays = read_curve(folders[parameter], name, columns)
            path = os.path.join(folders[parameter], name)
            for column, values in zip(["scale"] + columns, arrays):
                if column in logged and np.any(values <= 0):
                    what = "the scale" if column == "scale" else column
                    raise PlotError(f"{path}: {what} is not positive at every point, so it has no log axis")
            curves[source][name] = arrays
    return curves


# figures

def figure(rows=1, columns=1, sharex=True):
    fig, axes = plt.subplots(rows, columns, figsize=FIGSIZE, dpi=DPI, sharex=sharex, squeeze=False)
    return fig, axes.ravel()


def save(fig, out, name):
    path = out + name
    fig.tight_layout()
    fig.savefig(path + ".new", format="png", dpi=DPI, metadata=METADATA)
    plt.close(fig)
    os.replace(path + ".new", path)


def finish(ax, xlabel, ylabel, title=None):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    if title:
        ax.set_title(title, fontsize=10)
    ax.grid(True, which="both", linewidth=0.4, alpha=0.6)
    ax.legend(fontsize=8)


def plot_sweeps(curves, out):
    fig, (ax,) = figure()
    for source, found in curves.items():
        vy, vx = found["vxvy_sweep.txt"]
        ax.plot(vy, vx, label=LABELS[source], **STYLES[source])
    finish(ax, "Vy (V)", "Vx (V)", f"Vx against Vy, {CORNER}, {VDD} V")
    save(fig, out, "vx_vy.png")

    # the two sweeps both start at Ix = 0, one up and one down
    fig, (ax,) = figure()
    for source, found in curves.items():
        rising, falling = found["izix_sweep_pos.txt"], found["izix_sweep_neg.txt"]
        ix = np.concatenate([falling[0], rising[0]])
        iz = np.concatenate([falling[1], rising[1]])
        order = np.argsort(ix, kind="stable")
        ax.plot(ix[order] * 1e6, iz[order] * 1e6, label=LABELS[source], **STYLES[source])
    finish(ax, "Ix (uA)", "Iz (uA)", f"Iz against Ix, {CORNER}, {VDD} V")
    save(fig, out, "iz_ix.png")


def plot_transfer(curves, out, file, name, title):
    fig, (gain, phase) = figure(2, 1)
    for source, found in curves.items():
        frequency, gain_db, phase_deg = found[file]
        gain.semilogx(frequency, gain_db, label=LABELS[source], **STYLES[source])
        phase.semilogx(frequency, phase_deg, label=LABELS[source], **STYLES[source])
    finish(gain, "", "Gain (dB)", f"{title}, {CORNER}, {VDD} V")
    finish(phase, "Frequency (Hz)", "Phase (degrees)")
    save(fig, out, name)


def plot_log(curves, out, file, scale, name, ylabel, title):
    fig, (ax,) = figure()
    for source, found in curves.items():
        frequency, values = found[file]
        ax.loglog(frequency, values * scale, label=LABELS[source], **STYLES[source])
    finish(ax, "Frequency (Hz)", ylabel, f"{title}, {CORNER}, {VDD} V")
    save(fig, out, name)


def plot_psrr(curves, out):
    fig, (vdd, vss) = figure(2, 1)
    for source, found in curves.items():
        frequency, from_vdd, from_vss = found["psrr_ac.txt"]
        vdd.semilogx(frequency, from_vdd, label=LABELS[source], **STYLES[source])
        vss.semilogx(frequency, from_vss, label=LABELS[source], **STYLES[source])
    finish(vdd, "", "From VDD (dB)", f"Supply rejection at X, {CORNER}, {VDD} V")
    finish(vss, "Frequency (Hz)", "From VSS (dB)")
    save(fig, out, "psrr.png")


def plot_histograms(results, out, key, sigma_key, scale, xlabel, sigma_text, name):
    fig, axes = figure(1, len(results), sharex=False)
    for ax, (source, found) in zip(axes, results.items()):
        samples = np.array(found[key]) * scale
        bins = max(5, int(round(math.sqrt(len(samples)))))
        ax.hist(samples, bins=bins, color=STYLES[source]["color"], edgecolor="black", linewidth=0.5)
        ax.set_xlabel(xlabel)
        ax.set_ylabel("Samples")
        ax.set_title(f"{LABELS[source]}, {sigma_text(found[sigma_key])}, {len(samples)} samples", fontsize=9)
        ax.grid(True, linewidth=0.4, alpha=0.6)
    save(fig, out, name)


def main(argv):
    parser = argparse.ArgumentParser(description="Plots of the conveyor's CACE datasheet")
    parser.add_argument("--runs", action="append", default=[], help="runs.csv of one netlist")
    parser.add_argument("--results", action="append", default=[], help="results.csv of one netlist")
    parser.add_argument("--histograms-only", action="store_true", help="only the Monte Carlo histograms, from --results")
    parser.add_argument("--prefix", default="", help="put before every file name")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    args = parser.parse_args(argv)

    try:
        if args.histograms_only and args.runs:
            raise PlotError("--runs given with --histograms-only")
        if not args.histograms_only and not args.runs:
            raise PlotError("no --runs file given")
        if not args.results:
            raise PlotError("no --results file given")
        order = list(LABELS)
        runs = read_runs(args.runs)
        runs = {source: runs[source] for source in order if source in runs}
        results = read_results(args.results)
        results = {source: results[source] for source in order if source in results}
        curves = read_curves(runs)

        matplotlib.rcdefaults()
        os.makedirs(args.out, exist_ok=True)
        out = os.path.join(args.out, args.prefix)
        names = []
        if not args.histograms_only:
            plot_sweeps(curves, out)
            plot_transfer(curves, out, "vxvy_ac.txt", "vx_vy_ac.png", "Vx/Vy")
            plot_transfer(curves, out, "izix_ac.txt", "iz_ix_ac.png", "Iz/Ix")
            plot_log(curves, out, "rx_zx.txt", 1, "zx.png", "|Zx| (Ohm)", "Impedance at X")
            plot_log(curves, out, "izix_zz.txt", 1, "zz.png", "|Zz| (Ohm)", "Impedance at Z")
            plot_log(curves, out, "noise_density.txt", 1e9, "noise_density.png",
                     "Noise density (nV/sqrt(Hz))", "Input-referred noise at Y")
            plot_psrr(curves, out)
            names += ["vx_vy", "iz_ix", "vx_vy_ac", "iz_ix_ac", "zx", "zz", "noise_density", "psrr"]
        plot_histograms(results, out, ("offset_mc", "offset"), ("offset_mc", "offset_sigma"), 1e3,
                        "Vx - Vy (mV)", lambda sigma: f"sigma {sigma * 1e3:.4g} mV", "mc_offset.png")
        plot_histograms(results, out, ("iz_ix_mc", "gain_1k"), ("iz_ix_mc", "iz_ix_sigma"), 1,
                        "Iz/Ix at 1 kHz", lambda sigma: f"sigma/mean {sigma * 100:.4g} %", "mc_iz_ix.png")
        names += ["mc_offset", "mc_iz_ix"]
    except PlotError as error:
        print(f"plots: FAIL, {error}")
        return 1
    sources = sorted(set(runs) | set(results), key=order.index)
    print(f"plots: {len(names)} plots of {' and '.join(LABELS[source] for source in sources)} written into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
