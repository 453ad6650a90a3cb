"""Datasheet curve plots"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
RANGES = ("high", "low")
POWERS = (-40.0, -30.0, -25.0, -20.0, -15.0, -10.0)
RIPPLES = (1.0, 3.0, 10.0, 30.0, 100.0)
STYLE = {"high": "tab:blue", "low": "tab:orange"}


class CurveError(Exception):
    pass


def figures(log):
    """Read every "name = number" line of a run log, the last value of each name winning."""
    if not log.is_file():
        raise CurveError(f"{log} is missing")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CurveError(f"{log}: unparsed value in '{line.strip()}'") from None
    return values


def need(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise CurveError(f"{where}: no finite {name}")
    return values[name]


def table(path, columns):
    """Read a two-column wrdata file with a header line."""
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != columns:
        raise CurveError(f"{path}: header {header}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append(tuple(float(field) for field in fields))
        except ValueError:
            raise CurveError(f"{path}:{number}: unparsed line") from None
        if len(fields) != len(columns):
            raise CurveError(f"{path}:{number}: {len(fields)} fields")
    if len(rows) < 10:
        raise CurveError(f"{path}: only {len(rows)} points")
    return [row[0] for row in rows], [row[1] for row in rows]


def run_folders(root, bench, count):
    folders = sorted(path for path in (root / "spec" / bench).glob("tt*") if path.is_dir())
    if len(folders) != count:
        raise CurveError(f"{root}: {len(folders)} runs of {bench}, expected {count}")
    return folders


def finish(figure, axes, path):
    if axes.get_xscale() == "log":
        axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=110, metadata={"Description": "Made by make curves (scripts/curves/run.sh, plot.py)"})
    plt.close(figure)
    print(f"plot: wrote {path}")


def if_response(runs, pictures):
    folder = runs / "ac" / "spec" / "if_response" / "tt"
    values = figures(folder / "run.log")
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    axes.axhline(-3, color="0.6", linewidth=0.8, linestyle="--")
    for name in RANGES:
        frequency, relative = table(folder / f"if_response_{name}.txt", ["frequency", "relative_db"])
        reference = need(values, f"gain_10mhz_{name}_db", folder)
        low = need(values, f"edge_low_{name}_mhz", folder)
        high = need(values, f"edge_high_{name}_mhz", folder)
        at_5mhz = need(values, f"gain_5mhz_{name}_rel_db", folder)
        print(f"if_response: {name} range, {reference:.2f} dB at 10 MHz, -3 dB at {low:.3g} and {high:.4g} MHz, "
              f"5 MHz against 10 MHz {at_5mhz:+.2f} dB")
        axes.semilogx([value / 1e6 for value in frequency], relative, color=STYLE[name],
                      label=f"{name} range ({reference:.1f} dB at 10 MHz), -3 dB at {low:.2f} and {high:.0f} MHz")
        axes.plot([low, high], [-3, -3], "o", color=STYLE[name], markersize=5)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("Gain referred to 10 MHz (dB)")
    axes.set_title("IF response, tt")
    axes.set_xlim(0.1, 1000)
    axes.set_ylim(-25, 3)
    finish(figure, axes, pictures / "if_response.png")


def s11(runs, pictures):
    folder = runs / "ac" / "spec" / "s11_sweep" / "tt"
    values = figures(folder / "run.log")
    frequency, reflection = table(folder / "s11_sweep.txt", ["frequency", "s11_db"])
    carrier = need(values, "s11_2g44_db", folder)
    low = need(values, "band_low_ghz", folder)
    high = need(values, "band_high_ghz", folder)
    print(f"s11: {carrier:.1f} dB at 2.44 GHz, below -10 dB from {low:.3f} to {high:.3f} GHz")
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    axes.axhline(-10, color="0.6", linewidth=0.8, linestyle="--")
    axes.plot([value / 1e9 for value in frequency], reflection, color=STYLE["high"], label="S11")
    axes.plot([2.44], [carrier], "o", color=STYLE["high"], markersize=5,
              label=f"{carrier:.1f} dB at 2.44 GHz")
    axes.plot([low, high], [-10, -10], "s", color="0.3", markersize=5,
              label=f"-10 dB band {low:.2f} to {high:.2f} GHz")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input match, tt")
    axes.set_xlim(1.5, 3.5)
    finish(figure, axes, pictures / "s11.png")


def ripple(runs, pictures):
    points = []
    for folder in run_folders(runs / "ripple", "ripple", len(RIPPLES)):
        values = figures(folder / "run.log")
        points.append((need(values, "ripple_mhz", folder), need(values, "psrr_db", folder)))
    points.sort()
    found = [round(frequency, 6) for frequency, _ in points]
    if found != list(RIPPLES):
        raise CurveError(f"ripple frequencies {found}, expected {list(RIPPLES)}")
    for frequency, rejection in points:
        print(f"ripple: {rejection:.1f} dB at {frequency:g} MHz")
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    lowest = min(point[1] for point in points)
    highest = max(point[1] for point in points)
    axes.set_ylim(10 * math.floor(lowest / 10) - 10, 10 * math.ceil(highest / 10))
    axes.semilogx([point[0] for point in points], [point[1] for point in points], "o-",
                  color=STYLE["high"], label="nominal (no mismatch), high range")
    axes.set_xlabel("Ripple frequency (MHz)")
    axes.set_ylabel("Supply rejection (dB)")
    axes.set_title("Supply rejection, tt, 20 mV ripple")
    axes.set_xlim(0.7, 140)
    finish(figure, axes, pictures / "supply_rejection.png")


def compression_point(points):
    """Available power where the gain first falls 1 dB below its -40 dBm value, or None."""
    reference = points[0][1]
    for (power_a, gain_a), (power_b, gain_b) in zip(points, points[1:]):
        if reference - gain_b >= 1:
            drop_a = reference - gain_a
            drop_b = reference - gain_b
            return power_a + (1 - drop_a) * (power_b - power_a) / (drop_b - drop_a)
    return None


def model_points(path):
    points = {name: [] for name in RANGES}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"range", "p_avail_dbm", "gain_db"} <= set(reader.fieldnames):
            raise CurveError(f"{path}: needs the columns range, p_avail_dbm and gain_db")
        for number, row in enumerate(reader, start=2):
            if row["range"] not in points:
                raise CurveError(f"{path}:{number}: range '{row['range']}' is neither high nor low")
            try:
                points[row["range"]].append((float(row["p_avail_dbm"]), float(row["gain_db"])))
            except (TypeError, ValueError):
                raise CurveError(f"{path}:{number}: unparsed row") from None
    if not any(points.values()):
        raise CurveError(f"{path}: no points")
    return {name: sorted(rows) for name, rows in points.items()}


def gain_power(runs, pictures, model):
    points = {name: [] for name in RANGES}
    for folder in run_folders(runs / "power", "power_sweep", len(RANGES) * len(POWERS)):
        values = figures(folder / "run.log")
        name = "high" if need(values, "high_range", folder) == 1 else "low"
        points[name].append((need(values, "p_avail_dbm", folder), need(values, "gain_db", folder)))
    figure, axes = plt.subplots(figsize=(7.5, 4.5))
    for name in RANGES:
        rows = sorted(points[name])
        if [row[0] for row in rows] != list(POWERS):
            raise CurveError(f"{name} range powers {[row[0] for row in rows]}, expected {list(POWERS)}")
        for power, gain in rows:
            print(f"power: {name} range, {gain:.2f} dB at {power:g} dBm")
        point = compression_point(rows)
        if point is None:
            drop = rows[0][1] - rows[-1][1]
            print(f"power: {name} range, 1 dB compression not reached up to {POWERS[-1]:g} dBm "
                  f"({drop:.2f} dB down there)")
            label = f"{name} range, not 1 dB down at {POWERS[-1]:g} dBm"
        else:
            print(f"power: {name} range, 1 dB compression at {point:.1f} dBm available")
            label = f"{name} range, 1 dB compression at {point:.1f} dBm"
        axes.plot([row[0] for row in rows], [row[1] for row in rows], "o-", color=STYLE[name], label=label)
        if point is not None:
            axes.plot([point], [rows[0][1] - 1], "v", color=STYLE[name], markersize=8)
        if model and model[name]:
            axes.plot([row[0] for row in model[name]], [row[1] for row in model[name]], "--",
                      color=STYLE[name], label=f"{name} range, model")
    axes.set_xlabel("Available RF power (dBm)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Gain against input power, tt")
    finish(figure, axes, pictures / "gain_vs_power.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, required=True)
    parser.add_argument("--pictures", type=Path, required=True)
    parser.add_argument("--model", type=Path)
    arguments = parser.parse_args()
    arguments.pictures.mkdir(parents=True, exist_ok=True)
    try:
        model = model_points(arguments.model) if arguments.model else None
        if_response(arguments.runs, arguments.pictures)
        s11(arguments.runs, arguments.pictures)
        ripple(arguments.runs, arguments.pictures)
        gain_power(arguments.runs, arguments.pictures, model)
    except CurveError as error:
        print(f"plot: error, {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
