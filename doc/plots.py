"""Generates the datasheet's plots in doc/ from the runs of the plot benches (make plots).

doc/vref_temperature.png, doc/trim_transfer.png, doc/startup.png and doc/settling.png are drawn
from the CSV files and printed figures that the benches plot_temperature, plot_trim, plot_startup
and plot_settling of design/design.toml leave in build/signoff.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "trim" / "datasheet.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
REVISION = re.compile(r"^[0-9a-f]{4,40}$")
EXTRACTED = re.compile(r"^\* sc_core, extracted", re.MULTILINE)

SIZE_IN = (7.0, 3.9)
DPI = 100
OUTPUT = "vrefp − vrefn (V)"

# the floor keeps the exact zero at the held end off the log axis
ERROR_FLOOR_PCT = 1e-7
SETTLING_SPAN_NS = 1500
SETTLING_POINT_NS = 800
SETTLING_LIMIT_PCT = 0.01


class PlotError(Exception):
    """A run that no plot may be drawn from."""


def read_table(path, columns, least=2):
    """The named columns of a CSV file as lists of finite numbers."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as failure:
        raise PlotError(f"{path} cannot be read: {failure.strerror or failure}") from None
    except (csv.Error, UnicodeDecodeError) as failure:
        raise PlotError(f"{path} is not a readable table: {failure}") from None
    if rows and any(name not in rows[0] for name in columns):
        raise PlotError(f"{path} lacks a column of {', '.join(columns)}")

    table = {name: [] for name in columns}
    for number, row in enumerate(rows, 2):
        for name in columns:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise PlotError(f"{path}, line {number}: garbled {name} {row[name]!r}") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}, line {number}: non-finite {name}")
            table[name].append(value)
    if len(rows) < least:
        raise PlotError(f"{path} holds {len(rows)} rows, fewer than {least}")
    return table


def read_figures(path):
    """Every 'name = number' line that a bench printed, the last of each name."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise PlotError(f"{path} cannot be read: {failure.strerror or failure}") from None
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, text.splitlines()) if match}


def netlist_words(path):
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise PlotError(f"{path} cannot be read: {failure.strerror or failure}") from None
    return "schematic with sc_core extracted" if EXTRACTED.search(text) else "schematic"


class Run:
    """A bench's printed figures, its tables and its netlist, all read before anything is drawn."""

    def __init__(self, runs, bench, corner, tables, figures):
        self.bench = bench
        self.corner = corner
        self.folder = Path(runs) / f"design.sim.{bench}" / "spec" / bench / corner
        self.figures = read_figures(self.folder / "command.log")
        self.netlist = netlist_words(self.folder / "cells.spice")
        self.tables = {name: read_table(self.folder / name, columns, least)
                       for name, (columns, least) in tables.items()}
        for name in figures:
            self.figure(name)

    def figure(self, name):
        value = self.figures.get(name)
        if value is None or not math.isfinite(value):
            raise PlotError(f"{self.bench} printed no finite {name}")
        return value

    def caption(self, revision):
        return (f"Bench {self.bench} at {self.corner}, revision {revision}, simulated on the "
                f"{self.netlist} (make plots)")


def datasheet_target():
    try:
        with open(DATASHEET, "rb") as handle:
            target = float(tomllib.load(handle)["trim"]["target_v"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as failure:
        raise PlotError(f"{DATASHEET} gives no target: {failure}") from None
    if not math.isfinite(target):
        raise PlotError(f"{DATASHEET} gives a non-finite target")
    return target


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.2)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.tick_params(labelsize=8)
    return figure, axes


def save(figure, axes, run, revision, path, **legend):
    figure.text(0.01, 0.015, run.caption(revision), fontsize=7.5, color="0.3")
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=8, frameon=False, **legend)
    figure.savefig(path, dpi=DPI, metadata={
        "Title": path.name,
        "Description": f"generated by doc/plots.py from {run.bench} at {run.corner}, "
                       f"revision {revision}"})
    plt.close(figure)


def draw_temperature(run, revision, path):
    data = run.tables["plot_temperature.csv"]
    code = int(run.figure("code"))
    figure, axes = new_figure(f"Output against temperature at trim code {code}, 3.3 V "
                              f"(box drift {run.figure('drift_ppm'):.1f} ppm/°C)")
    axes.plot(data["temp_c"], data["vout_v"], marker="o", markersize=4, color="tab:blue")
    axes.set_xlabel("Temperature (°C)", fontsize=9)
    axes.set_ylabel(OUTPUT, fontsize=9)
    axes.yaxis.set_major_formatter(FormatStrFormatter("%.4f"))
    save(figure, axes, run, revision, path)


def draw_trim(run, revision, path):
    data = run.tables["plot_trim.csv"]
    figure, axes = new_figure(f"Output against trim code at 27 °C, 3.3 V "
                              f"(step {run.figure('step_mv'):.3f} mV)")
    axes.plot(data["code"], data["vout_v"], marker="o", markersize=4, color="tab:blue",
              label="output")
    axes.axhline(datasheet_target(), color="0.4", linestyle="--", linewidth=0.8,
                 label="datasheet target")
    axes.set_xlabel("Trim code", fontsize=9)
    axes.set_ylabel(OUTPUT, fontsize=9)
    axes.set_xticks(range(0, 32, 4))
    axes.yaxis.set_major_formatter(FormatStrFormatter("%.3f"))
    save(figure, axes, run, revision, path)


def draw_startup(run, revision, path):
    wave = run.tables["plot_startup.csv"]
    samples = run.tables["plot_startup_samples.csv"]
    code = int(run.figure("code"))
    figure, axes = new_figure(f"Start-up on a 1 µs supply ramp at trim code {code} "
                              f"(within 1 mV after {run.figure('settle_us'):.2f} µs)")
    micro = [time * 1e6 for time in wave["time_s"]]
    axes.plot(micro, wave["vdd_v"], color="0.55", linewidth=0.9, label="vdd")
    axes.plot(micro, wave["vout_v"], color="tab:blue", linewidth=0.7, label="vrefp − vrefn")
    axes.plot([time * 1e6 for time in samples["time_s"]], samples["vout_v"], linestyle="none",
              marker="o", markersize=3, color="tab:red", label="end of φ2")
    axes.set_xlabel("Time (µs)", fontsize=9)
    axes.set_ylabel("Voltage (V)", fontsize=9)
    axes.set_xlim(0, micro[-1])
    save(figure, axes, run, revision, path, loc="upper right", bbox_to_anchor=(1, 0.88))


def draw_settling(run, revision, path):
    data = run.tables["plot_settling.csv"]
    code = int(run.figure("code"))
    window = [(time * 1e9, max(error, ERROR_FLOOR_PCT))
              for time, error in zip(data["time_s"], data["error_pct"])
              if time * 1e9 <= SETTLING_SPAN_NS]
    if len(window) < 2:
        raise PlotError(f"{run.bench} has no samples in the first {SETTLING_SPAN_NS} ns")
    figure, axes = new_figure(f"Settling after φ2 rises at trim code {code} "
                              f"({run.figure('error_800ns_pct'):.2g} % at 800 ns)")
    axes.semilogy([time for time, _ in window], [error for _, error in window],
                  color="tab:blue", linewidth=0.8, label="error against the held value")
    axes.axvline(SETTLING_POINT_NS, color="0.4", linestyle=":", linewidth=0.8)
    axes.axhline(SETTLING_LIMIT_PCT, color="0.4", linestyle="--", linewidth=0.8,
                 label=f"specified, {SETTLING_LIMIT_PCT} % at {SETTLING_POINT_NS} ns")
    axes.set_xlabel("Time after φ2 rises (ns)", fontsize=9)
    axes.set_ylabel("|error| (%)", fontsize=9)
    axes.set_xlim(0, SETTLING_SPAN_NS)
    axes.set_ylim(ERROR_FLOOR_PCT, 1e3)
    save(figure, axes, run, revision, path)


# each plot's bench, its tables with their columns and least rows, and the figures in its title
PLOTS = {
    "vref_temperature.png": ("plot_temperature", draw_temperature,
                             {"plot_temperature.csv": (["temp_c", "vout_v"], 3)},
                             ["code", "drift_ppm"]),
    "trim_transfer.png": ("plot_trim", draw_trim,
                          {"plot_trim.csv": (["code", "vout_v"], 3)},
                          ["step_mv"]),
    "startup.png": ("plot_startup", draw_startup,
                    {"plot_startup.csv": (["time_s", "vout_v", "vdd_v"], 10),
                     "plot_startup_samples.csv": (["time_s", "vout_v"], 5)},
                    ["code", "settle_us"]),
    "settling.png": ("plot_settling", draw_settling,
                     {"plot_settling.csv": (["time_s", "error_pct"], 10)},
                     ["code", "error_800ns_pct"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--revision", required=True, help="git rev-parse --short HEAD of the runs")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append")
    args = parser.parse_args(argv)

    try:
        if not REVISION.match(args.revision):
            raise PlotError(f"revision {args.revision!r} is not a git hash")
        chosen = {name: PLOTS[name] for name in args.only or PLOTS}
        runs = {name: Run(args.runs, bench, args.corner, tables, figures)
                for name, (bench, _, tables, figures) in chosen.items()}
        datasheet_target()
        for name, (_, draw, _, _) in chosen.items():
            draw(runs[name], args.revision, args.out / name)
    except PlotError as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    for name in chosen:
        print(f"wrote {args.out / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
