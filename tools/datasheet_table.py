#!/usr/bin/env python3
"""Types out doc/results_table.rst, the datasheet's results per corner, from a sign-off run's spec/values.csv."""

import argparse
import csv
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]

# row: (words, limit, source)
ROWS = {
    "output_error": ("Output error after trim, 0 and 10 mA", "at most 6 mV", "extracted blocks"),
    "output_error_mismatch": ("Output error after trim, 20 mismatch samples (worst)", "at most 6 mV", "extracted blocks"),
    "output_error_untrimmed": ("Output error before trim, code 16", "printed", "extracted blocks"),
    "startup": ("Enable to calibration done and VOUT within 1 %", "at most 30 us", "extracted blocks, logic in d_cosim"),
    "startup_ramp": ("Start of a 10 us VIN ramp, EN tied to VIN, to calibration done and VOUT within 1 %", "at most 30 us",
                     "extracted blocks, logic in d_cosim"),
    "output_error_ramp": ("Output error after the VIN-ramp start-up, 0 and 10 mA", "at most 6 mV", "extracted blocks"),
    "iq": ("No-load quiescent current, without the logic", "at most 120 uA at tt", "extracted blocks"),
    "undershoot": ("Undershoot, 0 to 10 mA in 0.3 us", "at most 60 mV", "extracted blocks"),
    "overshoot": ("Overshoot, 10 to 0 mA in 0.3 us", "at most 60 mV", "extracted blocks"),
    "noise": ("Output noise, 100 Hz to 100 kHz, 10 mA", "at most 60 uVrms", "extracted blocks"),
    "psrr": ("PSRR at 100 kHz, 10 mA, worst of 1.6, 1.8 and 2.0 V", "at least 25 dB", "extracted blocks"),
    "phase_margin": ("Phase margin, worst of 0 and 10 mA", "at least 50 deg", "extracted blocks"),
    "phase_margin_between": ("Phase margin under a 1, 1.5 and 2 mA current sink at 2.0 V", "at least 50 deg",
                             "extracted blocks"),
    "phase_margin_between_mismatch": ("That phase margin at 1.5 mA, 20 mismatch samples (worst)", "at least 50 deg",
                                      "extracted blocks"),
    "gain_margin_between": ("Gain margin under a 1, 1.5 and 2 mA current sink at 2.0 V", "printed", "extracted blocks"),
    "settle": ("Settling into 6 mV after each load edge", "at most 2 us", "extracted blocks"),
    "extrema": ("Extrema beyond 6 mV after each load edge", "at most 2", "extracted blocks"),
    "ripple": ("Steady ripple at 0 and 10 mA", "at most 2 mV", "extracted blocks"),
    "extrema_mismatch": ("Extrema after each load edge, 20 mismatch samples (worst)", "at most 2", "extracted blocks"),
    "undershoot_1ma": ("Undershoot, 0 to 1 mA in 0.3 us", "printed", "extracted blocks"),
    "overshoot_1ma": ("Overshoot, 1 to 0 mA in 0.3 us", "printed", "extracted blocks"),
    "extrema_1ma": ("Extrema beyond 6 mV after each 1 mA edge", "at most 2", "extracted blocks"),
    "ripple_1ma": ("Steady ripple at 0 and 1 mA", "at most 2 mV", "extracted blocks"),
    "undershoot_3ma": ("Undershoot, 0 to 3 mA in 0.3 us", "printed", "extracted blocks"),
    "overshoot_3ma": ("Overshoot, 3 to 0 mA in 0.3 us", "printed", "extracted blocks"),
    "extrema_3ma": ("Extrema beyond 6 mV after each 3 mA edge", "at most 2", "extracted blocks"),
    "ripple_3ma": ("Steady ripple at 0 and 3 mA", "at most 2 mV", "extracted blocks"),
    "line_step_added": ("Line step 1.6 to 2.0 V in 1 us and back, reducers enabled minus disabled", "at most 1 mV",
                        "extracted blocks"),
    "boost_shift": ("Shift of VOUT when BOOST_EN falls", "at most 1 mV", "extracted blocks"),
    "pass_leakage": ("Pass leak with its gate at VIN, share of the divider current", "at most 50 %", "extracted pass stage and divider"),
    "comparator_decision": ("Comparator decision on 1 mV at the calibration level", "at most 250 ns", "extracted comparator"),
    "model_agreement": ("Model undershoot against the transistors", "at most 20 %", "model and extracted blocks"),
    "frame_droop": ("Worst droop over one readout frame, below the model's load line", "at most 60 mV", "model"),
    "frame_settle": ("Worst settling over one readout frame", "at most 2 us", "model"),
    "frame_ripple": ("Ripple at no load after the readout frame", "at most 2 mV", "model"),
    "logic_bench": ("Logic bench failures", "0", "RTL in Icarus"),
    "logic_reset": ("Unknown outputs after reset", "0", "RTL in Icarus"),
    "flow_routed": ("Routing and antenna violations of the logic", "0", "routed logic"),
    "flow_slack": ("Worst setup or hold slack, slow and fast, 5 % derate", "at least 0 ns", "routed logic"),
}

# rows where the larger value is the worse one
LOWER_IS_WORSE = {"psrr", "phase_margin", "phase_margin_between", "phase_margin_between_mismatch", "gain_margin_between",
                  "flow_slack"}


def read(path):
    if not path.is_file():
        raise SystemExit(f"missing {path}: run signoff on signoff/huldo.toml first")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise SystemExit(f"{path} has no row, where, value and unit columns")
        for record in reader:
            corner = record["where"].split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: {record['row']} at {record['where']} is not a number: {record['value']!r}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["unit"]))
    return values


def worst(row, entries):
    numbers = [value for value, _ in entries]
    return min(numbers) if row in LOWER_IS_WORSE else max(numbers)


def cell(row, entries):
    if not entries:
        return "not run"
    unit = entries[0][1]
    return f"{worst(row, entries):.4g} {unit}".strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a sign-off run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--run", required=True, help="the run, named in the table's caption")
    arguments = parser.parse_args()
    values = read(arguments.values)

    missing = [row for row in ROWS if row not in values]
    if missing:
        raise SystemExit(f"{arguments.values} has no figure for {', '.join(missing)}")

    lines = [
        ".. Generated by tools/datasheet_table.py (make datasheet-plots) from spec/values.csv; do not edit.",
        "",
        ".. list-table:: Results per corner, " + arguments.run + ". A sample's figure counts at its corner.",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines.append("     - Source")
    for row, (words, limit, source) in ROWS.items():
        by_corner = values[row]
        lines.append(f"   * - {words}")
        lines.append(f"     - {limit}")
        for corner in CORNERS:
            lines.append(f"     - {cell(row, by_corner.get(corner, []))}")
        lines.append(f"     - {source}")
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
