#!/usr/bin/env python3
"""Datasheet tables from sign-off runs."""

import argparse
import csv
import sys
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", required=True, help="sign-off run folder with the core extracted")
    parser.add_argument("--schematic", required=True, help="signoff sim folder with every block on its schematic")
    parser.add_argument("--extracted-run", required=True, help="words that name the extracted run")
    parser.add_argument("--schematic-run", required=True, help="words that name the schematic run")
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet_figures.rst"))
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
        ("Active supply current", "1 Gb/s, zero density 0.5; tt", "1500 max", "uA", none,
         spread(schematic.row("active_current"), 0), spread(extracted.row("active_current"), 0)),
        ("Power-down supply current", "data toggling; ff_hot", "5 max", "uA", none,
         spread(schematic.row("powerdown_current"), 2), spread(extracted.row("powerdown_current"), 2)),
    ]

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
            ("Loop", "The loop rows run the whole macro with the counter on transistors.", loop),
            ("Wake-up and supply", "Supply currents exclude the DAC's output and the reference's own current.", supply),
            ("Blocks", "The rest level, the capacitance, the mirror and the DAC are read by the model bench's "
                       "operating points and edges bench on the extracted core.", blocks)):
        text += [title, "~" * len(title), "",
                 f"Model and extracted-core figures: {args.extracted_run}. Schematic figures: {args.schematic_run}. "
                 + words, "", table(rows), ""]
    Path(args.out).write_text("\n".join(text))
    print(f"tables: wrote {args.out}")


if __name__ == "__main__":
    main()
