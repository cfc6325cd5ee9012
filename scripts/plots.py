#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import json
import math
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from apc import limits, results  # noqa: E402

DESIGNS = ("compensated", "uncompensated")
BURSTS = 8
CODE_LINE = re.compile(r"^\s*(model_)?code_burst(\d+)\b")
WAVE_COLUMNS = ("time", "iref_current", "dac_current", "node_x", "node_r", "ncas")
WAVE_TIMES = ("release_ns", "rst_fall_ns", "smp_fall_ns", "start_ns", "end_ns")
WAVE_FILE = "wakeup_waves.txt"
# The wake-up bench reads the final DAC current over the last 30 ns of its burst
FINAL_WINDOW_NS = 30
SPECIFICATION_BAND_UA = 15
SHOWN_BITS_NS = 12
CURRENT_AXIS_PERCENT = (-5, 150)
RATE_TICKS_MBPS = (50, 100, 200, 500, 1000)
SIZE_INCHES = (6.4, 4.0)
DPI = 100
SOURCE_WIDTH = 125


class InputError(Exception):
    """An input file that is missing or cannot be read as expected."""


# Readers

def number(value, what):
    """A finite float, or InputError naming what it was."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{what} is {value!r}, not a finite number")
    return float(value)


def number_list(values, length, what, allow_none=False):
    if not isinstance(values, list) or len(values) != length:
        raise InputError(f"{what} must be a list of {length} values")
    return [None if value is None and allow_none else number(value, f"{what}[{index}]")
            for index, value in enumerate(values)]


def code_list(values, what):
    if not isinstance(values, list) or not values:
        raise InputError(f"{what} must be a list of codes")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= 63:
            raise InputError(f"{what}[{index}] is {value!r}, not a code from 0 to 63")
    return list(values)


def sweep_entry(sweep, zero_density):
    """A zero density's list, under the key that the records script writes (str of the number)."""
    for key in (str(zero_density), f"{zero_density:g}"):
        if key in sweep:
            return sweep[key]
    raise InputError(f"zero density {zero_density:g} is missing")


def read_records(path):
    """The model's records file, checked for every field that the plots use."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"records file {path} does not exist")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"records file {path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise InputError(f"records file {path} holds no object")
    missing = [key for key in ("corner", "bits", "rates", "zero_densities", "differences_ua", "difference_rate",
                               "rate_sweep", "difference_sweep", "loop") if key not in data]
    if missing:
        raise InputError(f"records file {path} lacks {', '.join(missing)}")

    # Axes
    rates = data["rates"]
    if not isinstance(rates, list) or len(rates) < 2:
        raise InputError(f"records file {path}: rates must list at least two rates")
    rates = [number(rate, "rate") for rate in rates]
    if any(rate <= 0 for rate in rates) or rates != sorted(rates):
        raise InputError(f"records file {path}: rates must be positive and rising")
    densities = data["zero_densities"]
    if not isinstance(densities, list) or not densities:
        raise InputError(f"records file {path}: zero_densities must be a list")
    densities = [number(density, "zero density") for density in densities]
    differences = data["differences_ua"]
    if not isinstance(differences, list) or len(differences) < 2:
        raise InputError(f"records file {path}: differences_ua must list at least two currents")
    differences = [number(difference, "difference current") for difference in differences]
    difference_rate = number(data["difference_rate"], "difference_rate")
    bits = int(number(data["bits"], "bits"))

    # Sweeps of both designs
    rate_sweep, difference_sweep = {}, {}
    for design in DESIGNS:
        try:
            by_rate = data["rate_sweep"][design]
            by_difference = data["difference_sweep"][design]
        except (KeyError, TypeError):
            raise InputError(f"records file {path} has no {design} sweeps") from None
        try:
            rate_sweep[design] = {density: number_list(sweep_entry(by_rate, density), len(rates),
                                                       f"rate_sweep {design} {density:g}", allow_none=True)
                                  for density in densities}
            difference_sweep[design] = {density: number_list(sweep_entry(by_difference, density), len(differences),
                                                             f"difference_sweep {design} {density:g}")
                                        for density in densities}
        except (InputError, TypeError) as error:
            raise InputError(f"records file {path}: {error}") from None

    # Noisy loop
    loop = data["loop"]
    if not isinstance(loop, dict):
        raise InputError(f"records file {path}: loop is not an object")
    try:
        codes = code_list(loop.get("codes"), "loop codes")
        quiet = code_list(loop.get("codes_without_noise"), "loop codes_without_noise")
        if len(codes) != len(quiet):
            raise InputError("loop codes and codes_without_noise differ in length")
        looped = {"codes": codes, "codes_without_noise": quiet, "noise_ua": number(loop.get("noise_ua"), "noise_ua"),
                  "rate": number(loop.get("rate"), "loop rate"),
                  "zero_density": number(loop.get("zero_density"), "loop zero_density"),
                  "bits": int(number(loop.get("bits"), "loop bits")),
                  "start": int(number(loop.get("start"), "loop start")),
                  "seed": int(number(loop.get("seed"), "loop seed"))}
    except InputError as error:
        raise InputError(f"records file {path}: {error}") from None

    return {"corner": str(data["corner"]), "bits": bits, "rates": rates, "zero_densities": densities,
            "differences_ua": differences, "difference_rate": difference_rate,
            "rate_sweep": rate_sweep, "difference_sweep": difference_sweep, "loop": looped}


def read_loop_log(path):
    """Transistor and model codes after bursts 1 to 8 from one loop bench log."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"loop log {path} does not exist")
    found = {"": {}, "model_": {}}
    for number_of_line, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = CODE_LINE.match(line)
        if not match:
            continue
        parsed = results.LINE.match(line)
        prefix, burst = match[1] or "", int(match[2])
        if not parsed or not re.fullmatch(r"\d+", parsed[2]):
            raise InputError(f"{path}, line {number_of_line}: cannot read a code from {line.strip()!r}")
        if burst in found[prefix]:
            raise InputError(f"{path}, line {number_of_line}: {prefix}code_burst{burst} printed twice")
        found[prefix][burst] = int(parsed[2])
    codes = {}
    for prefix, name, owner in (("", "transistors", "transistor loop's"), ("model_", "model", "model's")):
        missing = [burst for burst in range(1, BURSTS + 1) if burst not in found[prefix]]
        if missing:
            raise InputError(f"{path}: the {owner} codes after bursts {', '.join(map(str, missing))} "
                             f"({prefix}code_burstN) were not printed")
        codes[name] = [found[prefix][burst] for burst in range(1, BURSTS + 1)]
    return codes


def read_loop_run(folder, corners):
    """Codes of the loop bench at every corner of a sign-off run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise InputError(f"sign-off run folder {folder} does not exist")
    return {corner: read_loop_log(folder / "spec/loop" / corner / "command.log") for corner in corners}


def wave_folder(folder):
    """The run folder of the wake-up waveform bench: the folder itself or signoff's spec/plot_wakeup/tt under it."""
    folder = Path(folder)
    for candidate in (folder, folder / "spec/plot_wakeup/tt"):
        if (candidate / WAVE_FILE).is_file():
            return candidate
    raise InputError(f"no {WAVE_FILE} in {folder} or in {folder / 'spec/plot_wakeup/tt'}")


def read_waves(path):
    """Columns of the wake-up bench's wrdata file, by name."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"waveform file {path} does not exist")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"waveform file {path} is empty")
    names = lines[0].split()
    missing = [name for name in WAVE_COLUMNS if name not in names]
    if missing:
        raise InputError(f"waveform file {path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number_of_line, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}, line {number_of_line}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}, line {number_of_line}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}, line {number_of_line}: a field is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 100:
        raise InputError(f"waveform file {path} holds {len(time)} points, at least 100 expected")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise InputError(f"waveform file {path}: time does not rise")
    return columns


def read_wakeup(folder):
    """Waveforms and the sequence's times (ns) from the wake-up waveform bench's run folder."""
    run = wave_folder(folder)
    columns = read_waves(run / WAVE_FILE)
    try:
        found = results.read_log(run)
        times = {name: results.last(found, name) for name in WAVE_TIMES}
    except results.MissingFigure as error:
        raise InputError(f"{run}: {error}") from None
    if not times["release_ns"] < times["start_ns"] < times["end_ns"]:
        raise InputError(f"{run}: release, first bit and end of burst are out of order")
    if columns["time"][-1] * 1e9 < times["end_ns"]:
        raise InputError(f"{run}: the waveforms end before the burst does")
    return columns, times


def final_value(time_ns, values, end_ns):
    """Mean over the last FINAL_WINDOW_NS before the end of the burst."""
    window = [value for moment, value in zip(time_ns, values) if end_ns - FINAL_WINDOW_NS <= moment <= end_ns]
    if not window:
        raise InputError("no points in the final window of the burst")
    final = sum(window) / len(window)
    if final == 0:
        raise InputError("a current's final value is zero")
    return final


# Plots

def plotting():
    """pyplot on the file-only backend, with small fonts for 640 by 400 pixels."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return pyplot


def source_line(drawing, source):
    """The source in small print along the bottom edge; returns the height that it takes."""
    lines = textwrap.wrap(source, SOURCE_WIDTH)
    drawing.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom")
    return 0.01 + 0.03 * len(lines)


def figure(title, source):
    drawing, axes = plotting().subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title)
    drawing.source_height = source_line(drawing, source)
    return drawing, axes


def save(drawing, path, source):
    drawing.tight_layout(rect=(0, drawing.source_height, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.savefig(path, dpi=DPI)
    plotting().close(drawing)
    print(f"plots: wrote {path} ({source})", flush=True)


def matplotlib_formatter(blank=False):
    """Plain numbers on a log axis."""
    from matplotlib.ticker import FuncFormatter
    return FuncFormatter(lambda value, _: "" if blank else f"{value:g}")


def colours(count):
    import matplotlib
    palette = matplotlib.colormaps["tab10"]
    return [palette(index) for index in range(count)]


def records_source(records, path):
    return (f"Model at {records['corner']}, {path}. Compensated: parameters from the extracted core. "
            f"Uncompensated: from the core's schematic with the compensation switch taken out.")


def design_legend(axes, densities, extra=()):
    """One colour a zero density, one line style a design."""
    from matplotlib.lines import Line2D
    handles = list(extra)
    handles += [Line2D([], [], color=colour, label=f"zero density {density:g}")
                for colour, density in zip(colours(len(densities)), densities)]
    handles += [Line2D([], [], color="black", linestyle=style, label=design)
                for design, style in zip(DESIGNS, ("-", "--"))]
    axes.legend(handles=handles, loc="upper left", ncol=2)


def plot_decision_rate(records, path, out):
    source = records_source(records, path)
    drawing, axes = figure(f"Decision-point error against data rate, {records['corner']}, "
                           f"{records['bits']}-bit bursts", source)
    band = axes.axhspan(-SPECIFICATION_BAND_UA, SPECIFICATION_BAND_UA, color="0.85",
                        label=f"specification, within {SPECIFICATION_BAND_UA} uA")
    rates_mbps = [rate / 1e6 for rate in records["rates"]]
    gaps = False
    for colour, density in zip(colours(len(records["zero_densities"])), records["zero_densities"]):
        for design, style in zip(DESIGNS, ("-", "--")):
            errors = records["rate_sweep"][design][density]
            gaps |= any(error is None for error in errors)
            axes.plot(rates_mbps, [math.nan if error is None else error for error in errors], style, color=colour,
                      marker="o", markersize=2.5)
    axes.set_xscale("log")
    axes.set_xlim(rates_mbps[0], rates_mbps[-1])
    axes.set_xticks([tick for tick in RATE_TICKS_MBPS if rates_mbps[0] <= tick <= rates_mbps[-1]])
    axes.xaxis.set_major_formatter(matplotlib_formatter())
    axes.xaxis.set_minor_formatter(matplotlib_formatter(blank=True))
    axes.set_xlabel("Data rate (Mb/s)")
    axes.set_ylabel("Decision-point error (uA)")
    axes.grid(True, which="both", color="0.92", linewidth=0.5)
    design_legend(axes, records["zero_densities"], [band])
    if gaps:
        axes.text(0.99, 0.02, "gaps: no decision point (X on a clamp)", transform=axes.transAxes,
                  ha="right", va="bottom", fontsize=6.5)
    save(drawing, out / "plot_decision_rate.png", source)


def plot_difference(records, path, out):
    source = records_source(records, path)
    rate = records["difference_rate"]
    drawing, axes = figure(f"X - R at the strobe against the difference current, {rate / 1e6:g} Mb/s, "
                           f"{records['corner']}", source)
    for colour, density in zip(colours(len(records["zero_densities"])), records["zero_densities"]):
        for design, style in zip(DESIGNS, ("-", "--")):
            axes.plot(records["differences_ua"], records["difference_sweep"][design][density], style, color=colour)
    axes.axhline(0, color="0.5", linewidth=0.6)
    axes.axvline(0, color="0.5", linewidth=0.6)
    axes.set_xlim(records["differences_ua"][0], records["differences_ua"][-1])
    axes.set_xlabel("Monitor current minus reference (uA)")
    axes.set_ylabel("X - R at the strobe (mV)")
    axes.grid(True, color="0.92", linewidth=0.5)
    design_legend(axes, records["zero_densities"])
    save(drawing, out / "plot_difference.png", source)


def plot_loop_noise(records, path, out):
    looped = records["loop"]
    source = (f"Model at {records['corner']}, {path}; noise estimated from .noise of the latch and mirror, "
              f"seed {looped['seed']}")
    drawing, axes = figure(f"Model loop with noise, {looped['rate'] / 1e9:g} Gb/s, zero density "
                           f"{looped['zero_density']:g}, {looped['bits']}-bit bursts, from code {looped['start']}",
                           source)
    bursts = range(1, len(looped["codes"]) + 1)
    axes.step(bursts, looped["codes_without_noise"], where="mid", color="0.55", linestyle="--",
              label="without noise")
    axes.step(bursts, looped["codes"], where="mid", color="tab:blue",
              label=f"with noise, {looped['noise_ua']:.3g} uA rms (estimate)")
    axes.set_xlim(0.5, len(looped["codes"]) + 0.5)
    axes.set_xlabel("Burst")
    axes.set_ylabel("Code after the burst")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.grid(True, color="0.92", linewidth=0.5)
    axes.legend(loc="lower right")
    save(drawing, out / "plot_loop_noise.png", source)


def plot_loop_corners(codes, folder, out):
    source = f"Sign-off run {folder}, loop bench: extracted core with schematic blocks (markers), model (lines)"
    drawing, axes = figure("Whole loop at every corner, 1 Gb/s, zero density 0.5, 32-bit bursts", source)
    # Offset each corner a little along the burst axis, so that equal codes stay visible
    spread = 0.3
    count = len(codes)
    for index, (colour, (corner, found)) in enumerate(zip(colours(count), codes.items())):
        shift = (index - (count - 1) / 2) * spread / max(count - 1, 1)
        bursts = [burst + shift for burst in range(1, BURSTS + 1)]
        axes.plot(bursts, found["model"], "-", color=colour, linewidth=1, label=f"{corner}, model")
        axes.plot(bursts, found["transistors"], "o", color=colour, markersize=4, markerfacecolor="none",
                  label=f"{corner}, transistors")
    axes.axhline(30, color="0.5", linewidth=0.6, linestyle=":")
    axes.set_xticks(range(1, BURSTS + 1))
    axes.set_xlabel("Burst (corners offset sideways for legibility)")
    axes.set_ylabel("Code after the burst")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.grid(True, color="0.92", linewidth=0.5)
    axes.legend(ncol=2, loc="lower right")
    save(drawing, out / "plot_loop_corners.png", source)


def plot_wakeup(columns, times, folder, out):
    source = f"Wake-up waveform bench at tt, {folder}: extracted core with schematic blocks"
    drawing, (upper, lower) = plotting().subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    drawing.source_height = source_line(drawing, source)
    upper.set_title("Wake-up at tt, code 30, monitor current 6 uA above the code-30 current")

    # Window from just before release to the first bits of the burst
    release = times["release_ns"]
    time_ns = [moment * 1e9 for moment in columns["time"]]
    shown = [index for index, moment in enumerate(time_ns) if moment <= times["start_ns"] + SHOWN_BITS_NS]
    since = [time_ns[index] - release for index in shown]

    # Currents against their final values, clipped so that the 2 % band stays readable
    for name, label, colour in (("iref_current", "iref pin current", "tab:purple"),
                                ("dac_current", "DAC total output current", "tab:blue")):
        final = final_value(time_ns, columns[name], times["end_ns"])
        percent = [100 * columns[name][index] / final for index in shown]
        peak = max(percent)
        note = f", peak {peak:.0f} %" if peak > CURRENT_AXIS_PERCENT[1] else ""
        upper.plot(since, percent, color=colour, label=f"{label} (final {final * 1e6:.0f} uA{note})")
    upper.axhspan(98, 102, color="0.8", label="within 2 % of final")
    upper.set_ylim(*CURRENT_AXIS_PERCENT)
    upper.set_ylabel("Of final (%)")
    upper.legend(loc="lower right")

    # Node voltages
    # X dashed over R, since R tracks X until smp falls
    for name, label, colour, style in (("node_r", "R", "tab:green", "-"), ("node_x", "X (mon)", "tab:red", "--"),
                                       ("ncas", "ncas", "tab:orange", "-")):
        lower.plot(since, [columns[name][index] for index in shown], style, color=colour, label=label)
    lower.set_ylabel("Voltage (V)")
    lower.set_xlabel("Time from pwr_dn release (ns)")
    lower.legend(loc="lower right", ncol=3)

    # Sequence marks
    for axes in (upper, lower):
        for name in ("rst_fall_ns", "smp_fall_ns", "start_ns"):
            axes.axvline(times[name] - release, color="0.4", linewidth=0.6, linestyle=":")
        axes.grid(True, color="0.92", linewidth=0.5)
    for name, label in (("rst_fall_ns", "rst_int"), ("smp_fall_ns", "smp"), ("start_ns", "first bit")):
        upper.text(times[name] - release - 0.3, 0.97, label, transform=upper.get_xaxis_transform(), fontsize=6.5,
                   rotation=90, ha="right", va="top")
    lower.set_xlim(since[0], since[-1])
    save(drawing, out / "plot_wakeup.png", source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", help="records file of scripts/model_records.py")
    parser.add_argument("--signoff", help="sign-off run folder of signoff/apc.toml, for the loop bench's logs")
    parser.add_argument("--wakeup", help="output folder of the plot_wakeup bench")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files (doc)")
    args = parser.parse_args()
    if not (args.records or args.signoff or args.wakeup):
        parser.error("give at least one of --records, --signoff and --wakeup")
    out = Path(args.out)

    # Read every input before drawing, so that a bad one stops the script with nothing half written
    try:
        records = read_records(args.records) if args.records else None
        loops = read_loop_run(args.signoff, limits.corners()) if args.signoff else None
        waves = read_wakeup(args.wakeup) if args.wakeup else None
        if records:
            print(f"plots: read {args.records}", flush=True)
            plot_decision_rate(records, args.records, out)
            plot_difference(records, args.records, out)
            plot_loop_noise(records, args.records, out)
        if loops:
            print(f"plots: read the loop bench at {', '.join(loops)} from {args.signoff}", flush=True)
            plot_loop_corners(loops, args.signoff, out)
        if waves:
            print(f"plots: read {len(waves[0]['time'])} wake-up points from {args.wakeup}", flush=True)
            plot_wakeup(*waves, args.wakeup, out)
    except InputError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
