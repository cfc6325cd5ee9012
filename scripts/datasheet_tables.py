#!/usr/bin/env python3
"""Datasheet tables from sign-off runs."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from apc import limits, results  # noqa: E402

CASES = [(rate, zd) for rate in (5e8, 1e9) for zd in (0, 0.25, 0.5, 0.75)]
LOOP_CASES = [(rate, zd) for rate in (5e8, 1e9) for zd in (0, 0.5, 0.75)]
GROUPS = ("Model", "Schematic", "Extracted core")


def rate_text(rate):
    return "500 Mb/s" if rate == 5e8 else "1 Gb/s"


def case_key(rate, zd):
    return f"rate{rate / 1e6:.0f}_zd{zd * 100:.0f}"


class Run:
    """The rows' values of one sign-off run, and the model bench's printed figures at each corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "spec/values.csv"
        if not path.is_file():
            sys.exit(f"tables: {path} does not exist")
        self.values = {}
        self.logs = {}
        with open(path, newline="") as stream:
            for row in csv.DictReader(stream):
                try:
                    value = float(row["value"])
                except (KeyError, ValueError):
                    sys.exit(f"tables: {path} has a row that is not a number: {row}")
                self.values.setdefault(row["row"], []).append((row["where"], value))

    def row(self, name, **at):
        """Values of a row by corner, where its 'at' settings match."""
        found = {}
        for where, value in self.values.get(name, []):
            words = where.split(",")[0].split()
            settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if all(float(settings.get(key, "nan")) == value_ for key, value_ in at.items()):
                found[words[0]] = value
        return found

    def printed(self, bench, name):
        """A figure that a command bench printed, by corner."""
        if bench not in self.logs:
            self.logs[bench] = {}
            for corner in limits.corners():
                log = self.folder / "spec" / bench / corner / "command.log"
                if log.is_file():
                    self.logs[bench][corner] = results.read(log.read_text(errors="replace"))
        return {corner: results.last(figures, name) for corner, figures in self.logs[bench].items() if name in figures}


def spread(by_corner, digits):
    """Min, typ (tt) and max over the corners, as text."""
    if not by_corner:
        return ["–"] * 3
    low, high = min(by_corner.values()), max(by_corner.values())
    typical = by_corner.get("tt")
    text = [f"{low:.{digits}f}", "–" if typical is None else f"{typical:.{digits}f}", f"{high:.{digits}f}"]
    return text


def table(rows):
    """A grid table with the three column groups, each of Min, Typ and Max, under one header."""
    head = ["Parameter", "Conditions", "Limit", "Unit"]
    body = [[name, conditions, limit, unit, *model, *schematic, *extracted]
            for name, conditions, limit, unit, model, schematic, extracted in rows]
    widths = [max(len(head[column]) if column < 4 else 3, *(len(row[column]) for row in body))
              for column in range(13)]
    widths[4:] = [max(width, 8) for width in widths[4:]]

    def cells(values, spans):
        out, index = "|", 0
        for value, span in zip(values, spans):
            width = sum(widths[index:index + span]) + 3 * (span - 1)
            out += f" {value:<{width}} |"
            index += span
        return out

    border = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [border, cells(head + list(GROUPS), [1, 1, 1, 1, 3, 3, 3]),
             "|" + "|".join(" " * (width + 2) for width in widths[:4]) + "+"
             + "+".join("-" * (width + 2) for width in widths[4:]) + "+",
             cells(["", "", "", ""] + ["Min", "Typ", "Max"] * 3, [1] * 13),
             border.replace("-", "=")]
    for row in body:
        lines += [cells(row, [1] * 13), border]
    return "\n".join(lines)


# Rows of the README's results table: label, limit text, the row's name,
# the digits, and what the model column shows (None, or a model bench figure)
README_ROWS = [
    ("Decision-point error, 500 Mb/s and 1 Gb/s, zero density 0 to 0.75", "within 15 uA", "decision_error", 2,
     "model_error"),
    ("Decision-point mismatch, sigma of 30 samples, tt and ss_cold", "13.3 uA (40 uA at 3 sigma)",
     "decision_mismatch", 2, None),
    ("Decision-point mismatch goal, sigma", "8.3 uA (25 uA at 3 sigma)", "decision_mismatch_stretch", 2, None),
    ("Whole loop at typical, 64-bit bursts, from code 26", "1 LSB from code 30", "loop_typical", 0, None),
    ("Whole loop at every corner against the model's codes, 1 Gb/s, zero density 0.5, 32-bit bursts", "1 LSB",
     "loop_corners", 0, None),
    ("Wake-up, release to mirror current within 2 %", "25 ns", "wakeup_time", 1, None),
    ("Decision of the first burst after release", "within 15 uA", "wakeup_decision", 2, None),
    ("Active supply current, vdda and vddd, 1 Gb/s, zero density 0.5", "1500 uA", "active_current", 0, None),
    ("Power-down current, 1.98 V, 85 C, data toggling", "5 uA", "powerdown_current", 2, None),
    ("Model against transistors, 1 Gb/s, zero density 0.5", "within 5 uA", "model_agreement", 2, None),
    ("Counter bench failures", "0", "logic_bench", 0, None),
    ("Counter outputs unknown after reset", "0", "logic_reset", 0, None),
    ("Counter flow violations", "0", "flow_violations", 0, None),
    ("Counter setup slack, 5 % derate, slow and fast", ">= 0 ns", "flow_setup_slack", 3, None),
    ("Counter hold slack, 5 % derate, slow and fast", ">= 0 ns", "flow_hold_slack", 3, None),
    ("S1 overdrive at V_R, NMOS", "> 0", "core_overdrive_n", 0, None),
    ("S1 overdrive at V_R, PMOS", "> 0", "core_overdrive_p", 0, None),
    ("Mirror saturation margin, S1 closed", "100 mV", "core_mirror_margin_closed", 1, None),
    ("Hold error of A with S1 open, operating point", "within 8 mV", "core_hold_error", 2, None),
    ("A in zeros against A in ones, first burst, 1 Gb/s", "within 8 mV", "decision_hold_transient", 1, None),
    ("A's lowest point below its level in ones, 1 Gb/s", "50 mV", "decision_dip", 1, None),
    ("Mirror cascode margin at A's lowest point, 1 Gb/s", ">= 0", "decision_cascode_margin", 0, None),
    ("Laser current at mid-bit of each isolated one against its settled value", "within 3 %",
     "decision_laser_isolated", 2, None),
    ("Laser current at mid-bit of each one in runs of ones against its settled value", "within 3 %",
     "decision_laser_run", 2, None),
    ("iref ripple at mid-bit over the first burst, peak to peak", "1 mV", "decision_iref_ripple", 3, None),
    ("Active supply current, vdda and vddd, 1 Gb/s, zero density 0 and 0.75", "1500 uA", "active_current_density",
     0, None),
    ("Supply current while parked between bursts, vdda and vddd", "1200 uA", "parked_current", 0, None),
    ("Lower clamp current at rest", "0.12 uA", "core_clamp_rest", 2, None),
    ("Lower clamp current at V_R - 250 mV", "0.12 uA", "core_clamp_low", 1, None),
    ("Upper clamp current at V_R + 250 mV", "0.12 uA", "core_upper_clamp_high", 3, None),
    ("Mirror margin with the lower clamp carrying the reference", ">= 0", "core_mirror_margin_clamped", 1, None),
    ("Swing of X in the decision cases", "250 mV", "decision_x_swing", 0, None),
    ("Overload at code 63: vdda minus highest X", ">= 0", "overload_x_high", 1, None),
    ("Overload at code 0: lowest X", ">= 0", "overload_x_low", 0, None),
    ("Overload at code 0: mirror margin", ">= 0", "overload_mirror_margin", 1, None),
    ("Latch trip point", "within 1 mV", "latch_trip_point", 2, None),
    ("Latch delay at 1 mV", "2 ns", "latch_delay", 2, None),
    ("Driver overlap above mid-supply", ">= 100 mV", "databuf_crossing", 0, None),
    ("S1 against the DAC pulse", "within 5 ps", "databuf_pulse", 2, None),
    ("DAC pair's common node at the hand-over", "100 mV", "dac_sum_dip", 1, None),
    ("D parked in power-down, data toggling", "within 100 mV", "powerdown_d_parked", 2, None),
    ("Bias nodes within 2 mV of final after release", "24 ns", "startup_settle", 1, None),
    ("Keeper level against V_R", "within 20 mV", "startup_keeper_offset", 1, None),
]
BEGIN = "<!-- Results table: generated by scripts/datasheet_tables.py --readme; do not edit by hand -->"
END = "<!-- End of the generated results table -->"


def row_bounds():
    """min and max of every row, from the locked limits and the project's configuration."""
    found = {}
    for path in (ROOT / "signoff/apc.limits.toml", ROOT / "signoff/apc.toml"):
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                found.setdefault(spec["name"], (spec.get("min"), spec.get("max")))
    return found


def worst(values, low, high):
    """The value nearest its limit, or farthest over it."""
    def room(value):
        return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))
    return min(values, key=lambda item: room(item[1]))


def readme_table(extracted, schematic, pending):
    lines = ["| Row | Limit | Model | Schematic | Extracted core | Where (extracted) | Status |",
             "|---|---|---|---|---|---|---|"]
    limits_of = row_bounds()
    for label, limit, name, digits, model in README_ROWS:
        if name not in limits_of:
            sys.exit(f"tables: no row {name}")
        low, high = limits_of[name]
        found = extracted.values.get(name, [])
        if not found:
            sys.exit(f"tables: the extracted run has no row {name}")
        where, value = worst(found, low, high)
        values = [item[1] for item in found]
        text = f"{value:.{digits}f}"
        if len(values) > 1:
            text += f" (range {min(values):.{digits}f} to {max(values):.{digits}f})"
        sch = schematic.values.get(name, [])
        sch_text = f"{worst(sch, low, high)[1]:.{digits}f}" if sch else "not run"
        model_text = ""
        if model == "model_error":
            errors = [v for case in CASES for v in extracted.printed("model", f"model_error_ua_{case_key(*case)}").values()]
            model_text = f"{min(errors):.{digits}f} to {max(errors):.{digits}f}" if errors else "not run"
        met = all((low is None or v >= low) and (high is None or v <= high) for v in values)
        status = "met" if met else ("pending" if f"apc:spec:{name}" in pending else "missed")
        if name.startswith("logic_"):
            where = "Icarus"
        elif name.startswith("flow_"):
            where = "slow and fast"
        where = where.replace("rate=500000000.0", "500 Mb/s").replace("rate=1000000000.0", "1 Gb/s").replace("zd=", "zero density ")
        lines.append(f"| {label} | {limit} | {model_text} | {sch_text} | {text} | {where} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", required=True, help="sign-off run folder with the core extracted")
    parser.add_argument("--schematic", required=True, help="signoff sim folder with every block on its schematic")
    parser.add_argument("--extracted-run", required=True, help="words that name the extracted run")
    parser.add_argument("--schematic-run", required=True, help="words that name the schematic run")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_figures.rst"))
    parser.add_argument("--readme", help="also rewrite the results table of this README")
    args = parser.parse_args()
    extracted, schematic = Run(args.extracted), Run(args.schematic)
    none = ["–"] * 3
    print(f"tables: reading {args.extracted} and {args.schematic}")

    decision = []
    for rate, zd in CASES:
        decision.append(("Decision-point error", f"{rate_text(rate)}, zero density {zd:g}", "-15 to +15", "uA",
                         spread(extracted.printed("model", f"model_error_ua_{case_key(rate, zd)}"), 2),
                         spread(schematic.row("decision_error", rate=rate, zd=zd), 2),
                         spread(extracted.row("decision_error", rate=rate, zd=zd), 2)))
    decision.append(("Decision-point mismatch, sigma", "1 Gb/s, zero density 0.5; tt and ss_cold, 30 samples",
                     "13.3 max", "uA", none, none, spread(extracted.row("decision_mismatch"), 2)))
    decision.append(("Model against transistors", "1 Gb/s, zero density 0.5; model less extracted core",
                     "-5 to +5", "uA", spread(extracted.row("model_agreement"), 2), none, none))
    decision.append(("Decision slope", "1 Gb/s, zero density 0.5", "–", "mV/uA",
                     spread(extracted.printed("model", "model_slope_mv_per_ua_rate1000_zd50"), 3), none,
                     spread(extracted.printed("model", "transistor_slope_mv_per_ua"), 3)))
    decision.append(("Input-referred noise, rms (estimate from .noise)", "1 Gb/s, zero density 0.5", "–", "uA",
                     spread(extracted.printed("model", "model_noise_ua_rate1000_zd50"), 2), none, none))

    loop = [("Whole loop at typical", f"{rate_text(rate)}, zero density {zd:g}; 64-bit bursts from code 26",
             "1 max", "LSB", none, none, spread(extracted.row("loop_typical", rate=rate, zd=zd), 0))
            for rate, zd in LOOP_CASES]
    loop.append(("Whole loop against the model", "1 Gb/s, zero density 0.5; 32-bit bursts from code 26",
                 "1 max", "LSB", none, none, spread(extracted.row("loop_corners"), 0)))

    supply = [
        ("Wake-up time", "pwr_dn release to mirror current within 2 %", "25 max", "ns", none,
         spread(schematic.row("wakeup_time"), 1), spread(extracted.row("wakeup_time"), 1)),
        ("Bias nodes within 2 mV", "pwr_dn release; rst_int falls at 24 ns", "24 max", "ns", none,
         spread(schematic.row("startup_settle"), 1), spread(extracted.row("startup_settle"), 1)),
        ("First burst after release", "1 Gb/s, zero density 0.5, decision-point error", "-15 to +15", "uA", none,
         spread(schematic.row("wakeup_decision"), 2), spread(extracted.row("wakeup_decision"), 2)),
        ("Active supply current", "vdda and vddd, 1 Gb/s, zero density 0.5; tt", "1500 max", "uA", none,
         spread(schematic.row("active_current"), 0), spread(extracted.row("active_current"), 0)),
        ("Active supply current", "vdda and vddd, 1 Gb/s, zero density 0; tt", "1500 max", "uA", none,
         spread(schematic.row("active_current_density", zd=0), 0),
         spread(extracted.row("active_current_density", zd=0), 0)),
        ("Active supply current", "vdda and vddd, 1 Gb/s, zero density 0.75; tt", "1500 max", "uA", none,
         spread(schematic.row("active_current_density", zd=0.75), 0),
         spread(extracted.row("active_current_density", zd=0.75), 0)),
        ("Parked supply current", "vdda and vddd, between bursts, reset closed, data low; tt", "1200 max", "uA", none,
         spread(schematic.row("parked_current"), 0), spread(extracted.row("parked_current"), 0)),
        ("Power-down supply current", "data toggling; ff_hot", "5 max", "uA", none,
         spread(schematic.row("powerdown_current"), 2), spread(extracted.row("powerdown_current"), 2)),
    ]

    laser = []
    for rate, zd in CASES:
        row = "decision_laser_isolated" if zd >= 0.5 else "decision_laser_run"
        kind = "isolated ones" if zd >= 0.5 else "runs of ones"
        laser.append(("Laser current at mid-bit", f"{rate_text(rate)}, zero density {zd:g}, {kind}; "
                      "against its settled value", "-3 to +3", "%", none,
                      spread(schematic.row(row, rate=rate, zd=zd), 2), spread(extracted.row(row, rate=rate, zd=zd), 2)))
    laser.append(("iref ripple at mid-bit, peak to peak", "first burst, every case", "1 max", "mV", none,
                  spread(schematic.row("decision_iref_ripple"), 3), spread(extracted.row("decision_iref_ripple"), 3)))

    blocks = [
        ("Latch trip point", "x - r, 10.5 pF on x, 2 pF on r", "-1 to +1", "mV", none,
         spread(schematic.row("latch_trip_point"), 2), spread(extracted.row("latch_trip_point"), 2)),
        ("Latch delay", "strobe to dec, 1 mV overdrive", "2 max", "ns", none,
         spread(schematic.row("latch_delay"), 2), spread(extracted.row("latch_delay"), 2)),
        ("Rest level V_R", "node parked, data high", "–", "mV", none, none,
         spread(extracted.printed("model", "rest_mv"), 0)),
        ("Integrating capacitance", "X with S1 closed, 10 pF photodiode", "–", "pF", none, none,
         spread(extracted.printed("model", "capacitance_pf"), 2)),
        ("Mirror current less iref", "in the ones, 1 Gb/s", "–", "uA", none, none,
         spread({corner: value - extracted.printed("model", "reference_ua")[corner]
                 for corner, value in extracted.printed("model", "mirror_ua").items()}, 2)),
        ("DAC current at code 30", "iout, data high", "–", "uA", none, none,
         spread(extracted.printed("model", "laser30_ua"), 1)),
        ("DAC LSB", "codes 29 to 31", "–", "uA", none, none, spread(extracted.printed("model", "lsb_ua"), 2)),
    ]

    text = [".. Generated by scripts/datasheet_tables.py from the runs named below; do not edit by hand.", ""]
    for title, words, rows in (
            ("Decision point", "The model's figures come from the model bench of that run, which measures its "
                               "parameters at each corner.", decision),
            ("Loop", "The loop rows run the analog blocks on transistors and the counter from its RTL in "
                     "co-simulation, with standard-cell buffers on its outputs.", loop),
            ("Wake-up and supply", "Supply currents count vdda and the counter's vddd together, with the "
                                   "counter's routed netlist on transistors; they exclude the DAC's output and the "
                                   "reference's own current.", supply),
            ("Laser current", "Each one of the first burst of the decision bench is read at mid-bit, a fixed "
                              "code 30, against the laser current settled before the burst.", laser),
            ("Blocks", "The rest level, the capacitance, the mirror and the DAC are read by the model bench's "
                       "operating points and edges bench on the extracted core.", blocks)):
        text += [title, "~" * len(title), "",
                 f"Model and extracted-core figures: {args.extracted_run}. Schematic figures: {args.schematic_run}. "
                 + words, "", table(rows), ""]
    Path(args.out).write_text("\n".join(text))
    print(f"tables: wrote {args.out}")
    if args.readme:
        readme = Path(args.readme).read_text()
        if BEGIN not in readme or END not in readme:
            sys.exit(f"tables: {args.readme} has no generated results table")
        pending = (ROOT / "signoff/pending").read_text()
        head, rest = readme.split(BEGIN, 1)
        _, tail = rest.split(END, 1)
        Path(args.readme).write_text(head + BEGIN + "\n" + readme_table(extracted, schematic, pending) + "\n" + END + tail)
        print(f"tables: wrote the results table of {args.readme}")


if __name__ == "__main__":
    main()
