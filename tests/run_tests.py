#!/usr/bin/env python3
"""Known-answer tests of the benches' measurement blocks, run on synthetic waveforms."""

import math
import importlib.util
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

LOAD_STEP_FIGURES = ["undershoot_mv", "overshoot_mv", "settle_us", "extrema", "ripple_mv"]
LINE_STEP_FIGURES = ["idle_on_mv", "idle_off_mv", "full_on_mv", "full_off_mv", "added_mv"]
BOOST_SHIFT_FIGURES = ["idle_shift_mv", "full_shift_mv", "shift_mv"]

# case: {figure: (value, tolerance)}; None as a value means the figure must not be printed
EXPECTED = {
    "startup_ready_last": {"t_ready_us": (18.75, 0.02), "code": (22, 0), "error_mv": (5.0, 0.05), "iq_ua": (100, 0.5)},
    "startup_stray_last": {"t_ready_us": (21.5, 0.02), "code": (18, 0), "error_mv": (8.0, 0.05), "iq_ua": (40, 0.5)},
    "startup_second_edge": {"t_ready_us": (18.0, 0.02), "code": (22, 0)},
    "startup_never_settles": {"t_ready_us": (None, 0), "error_mv": (100, 0.5)},
    "startup_ramp_known": {"t_ready_us": (23.25, 0.02), "code": (21, 0), "error_mv": (4.5, 0.05)},
    "startup_ramp_stray_last": {"t_ready_us": (27.5, 0.02), "code": (9, 0), "error_mv": (7.0, 0.05)},
    "startup_ramp_ready_twice": {"t_ready_us": (24.5, 0.02), "code": (21, 0)},
    "startup_ramp_never_ready": {"t_ready_us": (None, 0), "code": (0, 0), "error_mv": (2.0, 0.05)},
    "startup_ramp_ready_at_start": {"t_ready_us": (None, 0), "error_mv": (4.5, 0.05)},
    "startup_ramp_ready_drops": {"t_ready_us": (None, 0), "error_mv": (4.5, 0.05)},
    "startup_ramp_never_settles": {"t_ready_us": (None, 0), "error_mv": (100, 0.5)},
    "load_step_known": {"undershoot_mv": (50, 0.5), "overshoot_mv": (30, 0.5), "settle_us": (0.4617, 0.01),
                        "extrema": (1, 0), "ripple_mv": (0, 0.01)},
    "load_step_late_ring": {"undershoot_mv": (20, 0.5), "overshoot_mv": (63, 0.5), "settle_us": (2.5005, 0.01),
                            "extrema": (2, 0), "ripple_mv": (0, 0.01)},
    "load_step_ring_rise": {"undershoot_mv": (50, 0.5), "overshoot_mv": (30, 0.5), "settle_us": (0.3846, 0.01),
                            "extrema": (3, 0), "ripple_mv": (3.0, 0.05)},
    "load_step_ring_fall": {"undershoot_mv": (40, 0.5), "overshoot_mv": (35, 0.5), "settle_us": (0.4773, 0.01),
                            "extrema": (4, 0), "ripple_mv": (4.0, 0.05)},
    "load_step_stuck_high": {name: (None, 0) for name in LOAD_STEP_FIGURES},
    "load_step_low_at_full": {name: (None, 0) for name in LOAD_STEP_FIGURES},
    "loop_two_poles": {"ugf_hz": (0.995e6, 0.01e6), "pm_deg": (84.29, 0.3), "gm_db": (None, 0)},
    "loop_three_poles": {"ugf_hz": (0.7664e6, 0.002e6), "pm_deg": (67.60, 0.3), "gm_db": (12.04, 0.05)},
    "loop_double_injection": {"ugf_hz": (0.7664e6, 0.002e6), "pm_deg": (67.60, 0.3), "gm_db": (12.04, 0.1)},
    "loop_injection_sense_side": {"ugf_hz": (0.7664e6, 0.002e6), "pm_deg": (67.60, 0.3), "gm_db": (12.04, 0.1)},
    "loop_first_crossing_worst": {"ugf_hz": (1.005e6, 0.005e6), "pm_deg": (48.59, 0.3), "gm_db": (6.468, 0.05)},
    "loop_later_crossing_worst": {"ugf_hz": (1.010e6, 0.005e6), "pm_deg": (53.04, 0.3), "gm_db": (6.022, 0.05)},
    "loop_inverted": {"ugf_hz": (None, 0), "pm_deg": (None, 0), "gm_db": (None, 0)},
    "loop_not_regulating": {"ugf_hz": (None, 0), "pm_deg": (None, 0), "gm_db": (None, 0)},
    "psrr_known": {"psrr_db": (20.0, 0.05)},
    "psrr_not_regulating": {"psrr_db": (None, 0)},
    "noise_known": {"noise_uvrms": (0.910, 0.005)},
    "noise_not_regulating": {"noise_uvrms": (None, 0)},
    "leakage_known": {"leak_share_pct": (25.0, 0.01)},
    "divider_ratio_known": {"ratio": (0.7507478, 1e-6), "ratio_error_pct": (0.09970, 0.0001)},
    "divider_ratio_ends_swapped": {"ratio": (0.2492522, 1e-6), "ratio_error_pct": (-66.7664, 0.001)},
    "divider_ratio_dead_input": {"ratio": (None, 0), "ratio_error_pct": (None, 0)},
    "slope_bandpass": {"peak_db": (19.86, 0.05), "slope_pm_deg": (95.83, 0.1)},
    "slope_below_unity": {"peak_db": (-6.16, 0.05), "slope_pm_deg": (None, 0)},
    "leakage_reversed_divider": {"leak_share_pct": (None, 0)},
    "comparator_known": {"input_v": (0.5, 0.0001), "errors": (0, 0), "decision_ns": (60.8, 0.05), "kick_mv": (9, 0.01), "idle_na": (290, 0.5)},
    "comparator_slow_fall": {"errors": (0, 0), "decision_ns": (60.8, 0.05), "kick_mv": (7, 0.01), "idle_na": (150, 0.5)},
    "comparator_wrong_first": {"input_v": (0.85, 0.0001), "errors": (1, 0), "decision_ns": (50.8, 0.05), "kick_mv": (6, 0.01), "idle_na": (150, 0.5)},
    "comparator_kick_first_down": {"kick_mv": (8, 0.01)},
    "comparator_kick_middle_down": {"kick_mv": (8, 0.01)},
    "comparator_kick_last_up": {"kick_mv": (8, 0.01)},
    "fbswitch_forward_worse": {"r_on_ohm": (3000, 1), "off_leak_na": (0.9, 0.001), "tgate_off_leak_na": (0.4, 0.001),
                               "nb_v": (0.5, 0.001), "pb_v": (1.2, 0.001), "bias_ua": (6, 0.001), "pb_branch_ua": (1, 0.001),
                               "tail_ua": (15, 0.01), "dac_unit_na": (50, 0.05), "tgate_r_low_ohm": (750, 0.5),
                               "tgate_r_high_ohm": (800, 0.5), "tgate_r_max_ohm": (1000, 0.5), "tgate_off_ca_ff": (20, 0.01),
                               "fbswitch_c_ff": (40, 0.01), "pullup_ns": (238.44, 0.05), "gate_drop_uv": (500, 1),
                               "pass_leak_na": (250, 0.1), "tgate_kick_mv": (35, 0.01)},
    "fbswitch_reverse_worse": {"r_on_ohm": (3500, 1), "off_leak_na": (0.5, 0.001), "tgate_off_leak_na": (0.1, 0.001),
                               "nb_v": (0.45, 0.001), "pb_v": (0.7, 0.001), "bias_ua": (7, 0.001), "pb_branch_ua": (2, 0.001),
                               "tail_ua": (10, 0.01), "dac_unit_na": (100, 0.05), "tgate_r_low_ohm": (700, 0.5),
                               "tgate_r_high_ohm": (1060, 0.5), "tgate_r_max_ohm": (1140, 0.5), "tgate_off_ca_ff": (50, 0.01),
                               "fbswitch_c_ff": (10, 0.01), "pullup_ns": (633.44, 0.05), "gate_drop_uv": (2000, 1),
                               "pass_leak_na": (40000, 1), "tgate_kick_mv": (45, 0.01)},
    "cosim_known": {"code": (22, 0), "errors": (0, 0), "t_ready_us": (17.75, 0.002), "pulses": (5, 0.01), "reset_errors": (0, 0)},
    "cosim_wrong_code": {"code": (13, 0), "errors": (4, 0), "t_ready_us": (14.75, 0.002), "pulses": (4, 0.01), "reset_errors": (3, 0)},
    "core_gain_known": {"gain_db": (45.705, 0.02), "offset_mv": (2.980, 0.005)},
    "core_gain_inverted": {"gain_db": (None, 0), "offset_mv": (None, 0)},
    "core_gain_never_crosses": {"gain_db": (None, 0), "offset_mv": (None, 0)},
    "core_swing_known": {"gate_low": (0.3, 0.0005)},
    "core_swing_dip": {"gate_low": (0.25, 0.0005)},
    "core_swing_inverted": {"gate_low": (None, 0)},
    "core_swing_near_reference": {"gate_low": (None, 0)},
    "pass_drive_known": {"drive_ma": (12.5, 0.001)},
    "pass_drive_reversed": {"drive_ma": (None, 0)},
    "pass_drive_wrong_drop": {"drive_ma": (None, 0)},
    "pass_drive_low_gate": {"drive_ma": (None, 0)},
    "reducer_known": {"under_rest_ua": (0.02, 0.001), "over_rest_ua": (0.005, 0.001), "under_supply_ua": (10, 0.01),
                      "over_supply_ua": (6.5, 0.01), "under_5ns_ua": (5, 0.01), "under_10ns_ua": (30, 0.01),
                      "under_20ns_ua": (60, 0.01), "under_50ns_ua": (40, 0.01), "under_peak_ua": (80, 0.01), "under_after_ua": (1.01, 0.001),
                      "over_5ns_ua": (2, 0.01), "over_10ns_ua": (10, 0.01), "over_20ns_ua": (25, 0.01), "over_50ns_ua": (38, 0.01),
                      "over_peak_ua": (45, 0.01),
                      "over_after_ua": (1.6, 0.001), "under_wrong_edge_ua": (1, 0.001), "over_wrong_edge_ua": (0.5, 0.001),
                      "under_off_ua": (0.4, 0.001), "over_off_ua": (0.3, 0.001)},
    "reducer_swapped_edges": {"under_5ns_ua": (0.02, 0.001), "under_10ns_ua": (0.02, 0.001), "under_20ns_ua": (0.02, 0.001),
                              "under_50ns_ua": (0.02, 0.001), "under_peak_ua": (0.02, 0.001), "under_after_ua": (0.02, 0.001),
                              "over_5ns_ua": (0.005, 0.001), "over_10ns_ua": (0.005, 0.001), "over_20ns_ua": (0.005, 0.001),
                              "over_50ns_ua": (0.005, 0.001), "over_peak_ua": (0.005, 0.001),
                              "over_after_ua": (0.005, 0.001), "under_wrong_edge_ua": (80, 0.01), "over_wrong_edge_ua": (45, 0.01)},
    "reducer_late_burst": {"under_20ns_ua": (35, 0.01), "under_50ns_ua": (25, 0.01), "under_peak_ua": (70, 0.01),
                           "over_50ns_ua": (28, 0.01), "over_peak_ua": (50, 0.01),
                           "under_wrong_edge_ua": (0.02, 0.001), "over_wrong_edge_ua": (0.005, 0.001),
                           "under_off_ua": (0.6, 0.001), "over_off_ua": (0.5, 0.001)},
    "reducer_wrong_sign": {"under_rest_ua": (-0.02, 0.001), "under_supply_ua": (-10, 0.01), "under_5ns_ua": (-5, 0.01),
                           "under_20ns_ua": (-60, 0.01), "under_50ns_ua": (-40, 0.01), "under_peak_ua": (-0.02, 0.001), "over_20ns_ua": (-25, 0.01),
                           "over_50ns_ua": (-38, 0.01),
                           "over_peak_ua": (0, 0.001), "under_off_ua": (0.4, 0.001), "over_off_ua": (0.3, 0.001)},
    "line_step_known": {"idle_on_mv": (30, 0.01), "idle_off_mv": (22, 0.01), "full_on_mv": (31, 0.01), "full_off_mv": (28, 0.01),
                        "added_mv": (8, 0.01)},
    "line_step_full_worse": {"idle_on_mv": (12, 0.01), "idle_off_mv": (14, 0.01), "full_on_mv": (26, 0.01), "full_off_mv": (21, 0.01),
                             "added_mv": (5, 0.01)},
    "line_step_not_regulating": {name: (None, 0) for name in LINE_STEP_FIGURES},
    "line_step_short_run": {name: (None, 0) for name in LINE_STEP_FIGURES},
    "boost_shift_known": {"idle_shift_mv": (0.5, 0.01), "full_shift_mv": (-1.5, 0.01), "shift_mv": (1.5, 0.01)},
    "boost_shift_idle_worse": {"idle_shift_mv": (-2.0, 0.01), "full_shift_mv": (0.8, 0.01), "shift_mv": (2.0, 0.01)},
    "boost_shift_not_regulating": {name: (None, 0) for name in BOOST_SHIFT_FIGURES},
    "boost_shift_short_run": {name: (None, 0) for name in BOOST_SHIFT_FIGURES},
}
# cases whose input is missing or garbled, so that ngspice must report an error
MUST_FAIL = ["startup_missing_ready", "loop_injection_missing_source", "loop_injection_missing_driven", "startup_ramp_missing_ready", "load_step_missing_out", "loop_missing_vout",
             "leakage_missing_divider", "divider_ratio_missing_tap", "slope_missing_gain", "comparator_missing_strobe", "comparator_stuck",
             "fbswitch_missing_plot", "fbswitch_missing_current", "cosim_missing_strobe", "cosim_never_ready",
             "reducer_missing_vector", "reducer_short_run", "core_gain_missing_load", "core_swing_missing_out", "line_step_missing_vector",
             "boost_shift_missing_vector", "pass_drive_missing_current"]


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        found[name] = float(value)
    return found


def run(case):
    done = subprocess.run(["ngspice", "-b", f"{case}.sp"], cwd=CASES, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def check(case):
    text = run(case)
    errors = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR)\b", line)]
    if case in MUST_FAIL:
        return bool(errors), "ngspice reported " + (errors[0] if errors else "no error")
    if errors:
        return False, errors[0]
    got = figures(text)
    wrong = []
    for name, (value, tolerance) in EXPECTED[case].items():
        if value is None:
            if name in got:
                wrong.append(f"{name} printed as {got[name]} where it has no value")
        elif name not in got:
            wrong.append(f"{name} not printed")
        elif abs(got[name] - value) > tolerance:
            wrong.append(f"{name} = {got[name]}, expected {value}")
    return not wrong, "; ".join(wrong) or "as expected"


def schematic_known():
    """The generator's schematic, netlisted by xschem, gives back the described devices and ports."""
    with tempfile.TemporaryDirectory() as folder:
        made = subprocess.run([sys.executable, ROOT / "tools/mksch.py", CASES / "cell_known.cir", folder], capture_output=True, text=True)
        if made.returncode:
            return False, made.stderr.strip() or "mksch failed"
        (Path(folder) / "xschemrc").write_text((ROOT / "xschem/xschemrc").read_text())
        os.makedirs(Path(os.environ.get("HOME", "/tmp")) / ".xschem", exist_ok=True)
        subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", f"{folder}/xschemrc", "--tcl", "set undo_type memory; set top_is_subckt 1",
                        "-o", folder, "-N", "cell_known.spice", f"{folder}/cell_known.sch"], capture_output=True, text=True, timeout=120)
        netlist = Path(folder, "cell_known.spice")
        text = netlist.read_text() if netlist.exists() else ""
    wanted = [r"(?m)^\.subckt cell_known A B VSS$", r"(?m)^XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=2 ad=",
              r"(?m)^XR1 A B VSS sky130_fd_pr__res_high_po_1p41 L=10 ", r"(?m)^Cw1 A VSS 5f"]
    missing = [pattern for pattern in wanted if not re.search(pattern, text)]
    return not missing, "netlist as described" if not missing else f"netlist lacks {missing[0]}"


def schematic_garbled():
    """A description line that is no device must stop the generator."""
    with tempfile.TemporaryDirectory() as folder:
        made = subprocess.run([sys.executable, ROOT / "tools/mksch.py", CASES / "cell_garbled.cir", folder], capture_output=True, text=True)
    return made.returncode != 0, "refused: " + (made.stderr.strip().split("\n")[-1] if made.returncode else "accepted a garbled line")


SCRIPTS = {"schematic_known": schematic_known, "schematic_garbled": schematic_garbled}


# Calibration logic bench and reset test, run through their script on stand-ins for the RTL; the
# bench runs every sequence at three amplifier gains (37.1, 46 and 52.6 dB)
LOGIC_SWEEP_POINTS = 320
LOGIC_GAINS = 3


def logic_run(case):
    """Runs the logic benches on rtl/huldo_cal.sv with the case's patch applied to a copy. A case with no
    patch runs on a source that does not exist."""
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "huldo_cal.sv"
        patch = CASES / f"{case}.patch"
        if patch.is_file():
            applied = subprocess.run(["patch", "-s", "-o", source, ROOT / "rtl/huldo_cal.sv", patch],
                                     capture_output=True, text=True)
            if applied.returncode:
                raise SystemExit(f"{patch} does not apply to rtl/huldo_cal.sv: {applied.stdout}{applied.stderr}")
        done = subprocess.run(["bash", ROOT / "benches/logic/run.sh"], capture_output=True, text=True, timeout=600,
                              env={**os.environ, "HULDO_CAL_RTL": str(source), "SIGNOFF_DIR": folder})
    return done.returncode, figures(done.stdout)


def logic_expect(case, wanted):
    """Runs one stand-in and holds its figures to wanted, a function that returns what is wrong."""
    def test():
        code, got = logic_run(case)
        if code:
            return False, f"script exited {code}"
        wrong = wanted(got)
        return not wrong, wrong or ", ".join(f"{name} = {value:g}" for name, value in got.items())
    return test


def logic_refused(case):
    def test():
        code, got = logic_run(case)
        return code != 0 and "failures" not in got, f"script exited {code}" + (" and printed failures" if "failures" in got else "")
    return test


def unknown_outputs(count):
    return lambda got: "" if got.get("unknown_outputs") == count else f"unknown_outputs = {got.get('unknown_outputs')}, expected {count}"


def wrong_code(got):
    # every calibration is 16 codes out, and neither end of the range is held at any gain
    calibrations = got.get("calibrations", -1)
    if (got.get("code_failures") != calibrations or got.get("failures") != calibrations + 2 * LOGIC_GAINS
            or got.get("unknown_outputs") != 0):
        return f"code_failures {got.get('code_failures')}, failures {got.get('failures')} of {calibrations} calibrations"
    return ""


def code_plus_one(got):
    # Sweep offsets sit 1/16 code from every boundary, outside the noise window at 46 dB (1/20 code) and
    # 52.6 dB, so each is a failure at those gains; at 37.1 dB the window is 0.14 code and boundary runs
    # may pass. Code 31 wraps to 0, so both ends fail at every gain as well.
    if (got.get("code_failures", 0) < (LOGIC_GAINS - 1) * LOGIC_SWEEP_POINTS
            or got.get("failures") != got.get("code_failures") + 2 * LOGIC_GAINS):
        return f"code_failures {got.get('code_failures')}, failures {got.get('failures')}"
    return ""


def ready_early(got):
    # the edge count from EN and the wait after HOLD fail once per calibration, the code never
    calibrations = got.get("calibrations", -1)
    if got.get("failures") != 2 * calibrations or got.get("code_failures") != 0:
        return f"failures {got.get('failures')}, code_failures {got.get('code_failures')} of {calibrations} calibrations"
    return ""


def early_strobe(got):
    # five misplaced strobes per calibration, and codes that OUT's settling makes wrong
    calibrations = got.get("calibrations", -1)
    if got.get("code_failures", 0) < 1 or got.get("failures", 0) < 5 * calibrations + got.get("code_failures", 0):
        return f"failures {got.get('failures')}, code_failures {got.get('code_failures')} of {calibrations} calibrations"
    return ""


SCRIPTS.update({
    "logic_boost_unreset": logic_expect("logic_boost_unreset", unknown_outputs(1)),
    "logic_trim_unreset": logic_expect("logic_trim_unreset", unknown_outputs(5)),
    "logic_wrong_code": logic_expect("logic_wrong_code", wrong_code),
    "logic_code_plus_one": logic_expect("logic_code_plus_one", code_plus_one),
    "logic_ready_early": logic_expect("logic_ready_early", ready_early),
    "logic_early_strobe": logic_expect("logic_early_strobe", early_strobe),
    "logic_stops_early": logic_refused("logic_stops_early"),
    "logic_garbled": logic_refused("logic_garbled"),
    "logic_missing": logic_refused("logic_missing"),
})
# Flow reports (flow/reports.py) on typed-out OpenSTA, router and antenna reports

def project_module(path):
    """A Python script of the project (a path from its root), loaded as a module so a test can call its functions."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flow_reports():
    return project_module("flow/reports.py")


def flow_run(drc="flow_drc_three.rpt", route="flow_route_three.log", routed="flow_routed_known.log",
             timing=("flow_slow_setup.rpt", "flow_fast_hold.rpt"), power="flow_power_known.rpt"):
    done = subprocess.run([sys.executable, ROOT / "flow/reports.py", "--drc", CASES / drc, "--route-log", CASES / route,
                           "--routed", CASES / routed, "--timing", *(CASES / name for name in timing), "--power", CASES / power],
                          capture_output=True, text=True, timeout=60)
    return done.returncode, figures(done.stdout), done.stderr.strip()


def flow_known():
    """Three router violations and two antenna nets give 5; the fast hold path is the worst slack."""
    code, got, error = flow_run()
    if code:
        return False, error
    expected = {"violations": 5, "route_drc": 3, "antenna_nets": 2, "worst_slack_ns": 0.2, "setup_slow_ns": 0.5,
                "hold_slow_ns": 0.9, "setup_fast_ns": 3.0, "hold_fast_ns": 0.2, "cells": 112, "area_um2": 1181.1,
                "current_ua": 1.5947}
    wrong = [f"{name} = {got.get(name)}, expected {value}" for name, value in expected.items()
             if name not in got or abs(got[name] - value) > 1e-3]
    return not wrong, "; ".join(wrong) or "as expected"


def flow_worst_orders():
    """The worst is found whichever check and corner holds it, and in either order of the reports."""
    reports = flow_reports()
    try:
        timed = {name: reports.timing(CASES / f"flow_{name}.rpt") for name in ["slow_setup", "slow_hold", "fast_hold", "fast_setup"]}
    except reports.ReportError as error:
        return False, str(error)
    cases = [(("slow_setup", "fast_hold"), 0.2), (("fast_hold", "slow_setup"), 0.2), (("slow_hold", "fast_hold"), 0.1),
             (("fast_hold", "slow_hold"), 0.1), (("slow_setup", "fast_setup"), -0.3), (("fast_setup", "slow_hold"), -0.3)]
    wrong = [f"{pair} gave {reports.worst_slack([timed[name] for name in pair])['worst_slack_ns']}, expected {value}"
             for pair, value in cases if abs(reports.worst_slack([timed[name] for name in pair])["worst_slack_ns"] - value) > 1e-4]
    if timed["slow_setup"]["setup"] >= timed["slow_setup"]["hold"] or timed["slow_hold"]["hold"] >= timed["slow_hold"]["setup"]:
        wrong.append("setup and hold read swapped")
    return not wrong, "; ".join(wrong) or "worst picked in every order"


def flow_clean():
    """A clean router report with a last count of 0 gives no violation."""
    reports = flow_reports()
    try:
        count = reports.route_drc(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log")
    except reports.ReportError as error:
        return False, str(error)
    return count == 0, f"{count} violations"


def flow_refused():
    """Missing, truncated, garbled or inconsistent reports stop the parse."""
    reports = flow_reports()
    attempts = {
        "missing timing report": lambda: reports.timing(CASES / "flow_nothing.rpt"),
        "garbled slack": lambda: reports.timing(CASES / "flow_timing_garbled.rpt"),
        "no hold section": lambda: reports.timing(CASES / "flow_timing_truncated.rpt"),
        "unconstrained endpoints": lambda: reports.timing(CASES / "flow_timing_unconstrained.rpt"),
        "two slow corners": lambda: reports.worst_slack([reports.timing(CASES / "flow_slow_setup.rpt"), reports.timing(CASES / "flow_slow_hold.rpt")]),
        "power parts against total": lambda: reports.power(CASES / "flow_power_garbled.rpt"),
        "no power section": lambda: reports.power(CASES / "flow_power_missing.rpt"),
        "router report against its log": lambda: reports.route_drc(CASES / "flow_drc_three.rpt", CASES / "flow_route_clean.log"),
        "router log without a count": lambda: reports.route_drc(CASES / "flow_drc_clean.rpt", CASES / "flow_route_uncounted.log"),
        "missing router report": lambda: reports.route_drc(CASES / "flow_nothing.rpt", CASES / "flow_route_clean.log"),
        "antenna nets against pins": lambda: reports.routed(CASES / "flow_routed_garbled.log"),
    }
    accepted = []
    for name, attempt in attempts.items():
        try:
            attempt()
            accepted.append(name)
        except reports.ReportError:
            pass
    code, got, _ = flow_run(timing=("flow_timing_garbled.rpt", "flow_fast_hold.rpt"))
    if code == 0 or "worst_slack_ns" in got:
        accepted.append("command with a garbled report")
    return not accepted, "accepted: " + ", ".join(accepted) if accepted else f"{len(attempts) + 1} refused"


SCRIPTS.update({"flow_known": flow_known, "flow_worst_orders": flow_worst_orders, "flow_clean": flow_clean,
                "flow_refused": flow_refused})


# Datasheet table (tools/datasheet_table.py): worst per corner, and inputs that must be refused

def datasheet_table():
    return project_module("tools/datasheet_table.py")


def datasheet_worst():
    """PSRR keeps its lowest value and undershoot its highest, samples included, in either order."""
    table = datasheet_table()
    values = table.read(CASES / "datasheet_values_known.csv")
    got = {
        "psrr tt": table.cell("psrr", values["psrr"]["tt"]),
        "psrr ff_hot": table.cell("psrr", values["psrr"]["ff_hot"]),
        "undershoot tt": table.cell("undershoot", values["undershoot"]["tt"]),
        "undershoot ss_cold": table.cell("undershoot", values["undershoot"]["ss_cold"]),
        "undershoot ff_hot": table.cell("undershoot", values["undershoot"].get("ff_hot", [])),
    }
    want = {"psrr tt": "25.5 dB", "psrr ff_hot": "24 dB", "undershoot tt": "80 mV", "undershoot ss_cold": "90 mV",
            "undershoot ff_hot": "not run"}
    wrong = [f"{name}: {got[name]!r}, expected {want[name]!r}" for name in want if got[name] != want[name]]
    return not wrong, "; ".join(wrong) or "worst picked in both orders"


def datasheet_refused():
    """A garbled value, missing columns, a missing file or a missing row stop the table."""
    refused = []
    for name in ["datasheet_values_garbled.csv", "datasheet_values_no_unit.csv", "datasheet_nothing.csv",
                 "datasheet_values_known.csv"]:
        done = subprocess.run([sys.executable, ROOT / "tools/datasheet_table.py", CASES / name, "/dev/null", "--run", "test"],
                              capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            refused.append(name)
    return len(refused) == 4, f"refused {len(refused)} of 4"


SCRIPTS.update({"datasheet_worst": datasheet_worst, "datasheet_refused": datasheet_refused})


# Extraction table (tools/extraction_table.py): worst per corner in both runs, the change, the margin mark

def extraction_table():
    return project_module("tools/extraction_table.py")


def extraction_known():
    """PSRR (lower bar) keeps its lowest figure and undershoot (upper bar) its highest, in either order; a change
    past the first run's margin is marked, one inside it and one on a printed row are not."""
    table = extraction_table()
    limits = table.bars(CASES / "extraction_config/known.toml")
    lines = table.compare(table.read(CASES / "extraction_before_known.csv"), table.read(CASES / "extraction_after_known.csv"), limits)
    got = {(row, corner): (round(old, 3), round(new, 3), round(change, 3), past) for row, corner, old, new, change, _, past in lines}
    want = {("psrr", "tt"): (25.5, 24.0, -1.5, True), ("undershoot", "tt"): (50.0, 58.0, 8.0, False),
            ("undershoot", "ss_cold"): (40.0, 61.0, 21.0, True), ("undershoot_stretch", "tt"): (50.0, 95.0, 45.0, False)}
    wrong = [f"{key}: {got.get(key)}, expected {value}" for key, value in want.items() if got.get(key) != value]
    if set(got) != set(want):
        wrong.append(f"lines {sorted(got)}")
    if limits != {"psrr": (25, None), "undershoot": (None, 60), "undershoot_stretch": (None, None)}:
        wrong.append(f"bars {limits}")
    return not wrong, "; ".join(wrong) or "worst, change and margin as expected"


def extraction_refused():
    """A second run without a row or a corner of the first, a garbled run and a missing configuration stop the table."""
    refused = []
    cases = [("extraction_after_missing_row.csv", "extraction_config/known.toml"),
             ("extraction_after_missing_corner.csv", "extraction_config/known.toml"),
             ("datasheet_values_garbled.csv", "extraction_config/known.toml"),
             ("extraction_after_known.csv", "extraction_config/nothing.toml")]
    for after, config in cases:
        done = subprocess.run([sys.executable, ROOT / "tools/extraction_table.py", CASES / "extraction_before_known.csv", CASES / after,
                               CASES / config, "/dev/null", "--before-run", "a", "--after-run", "b"],
                              capture_output=True, text=True, timeout=60)
        if done.returncode != 0:
            refused.append(after)
    return len(refused) == len(cases), f"refused {len(refused)} of {len(cases)}"


SCRIPTS.update({"extraction_known": extraction_known, "extraction_refused": extraction_refused})
# Loop model fit (model/fit.py): known answers on synthetic data, and inputs that must be refused

def load_fit():
    sys.path.insert(0, str(ROOT / "model"))
    import fit
    return fit


def close(got, want, tolerance):
    return abs(got - want) <= tolerance * abs(want)


def accepted(attempts, error):
    """The message of the first attempt that runs without raising error, or None when every one is refused."""
    for call, message in attempts:
        try:
            call()
        except error:
            continue
        return message
    return None


def model_reading():
    fit = load_fit()
    found = fit.figures("undershoot_mv = 1.5e+02\nnoise\nsettle_us = 9.3e-01\n")
    if found != {"undershoot_mv": 150.0, "settle_us": 0.93}:
        return False, f"figures read {found}"
    wrong = accepted([(lambda case=case, columns=columns: fit.read_table(CASES / case, columns), f"{case} was accepted")
                      for case, columns in [("model_table_garbled.txt", 2), ("model_frame_known.txt", 3), ("model_missing.txt", 2)]],
                     fit.FitError)
    if wrong:
        return False, wrong
    return True, "figures read, garbled, short and missing tables refused"


def model_pass_law():
    fit = load_fit()
    ut = 0.02587
    law = {"ispec": 0.012, "vth": 0.9, "n_pass": 1.1, "dibl": 0.1, "lambda": 0.2, "alpha": 0.8}
    vsg, vsd = [array.ravel() for array in np.meshgrid(np.arange(0.4, 1.4, 0.01), [0.4, 0.6, 0.8])]
    got, error = fit.fit_pass_law(vsg, vsd, fit.pass_current(law, vsg, vsd, ut), ut)
    wrong = [key for key in law if not close(got[key], law[key], 0.02)]
    return not wrong and error < 1e-3, f"law recovered within 2 %" if not wrong else f"{wrong[0]} = {got[wrong[0]]:.4g}"


def model_admittance():
    fit = load_fit()
    frequency = 10 ** np.arange(4, 9.01, 0.1)
    s = 2j * np.pi * frequency
    cgs, cgd, cc, rz = 1.6e-12, 0.6e-12, 7.2e-12, 10.4e3
    branch = s * cc / (1 + s * rz * cc)
    got = fit.fit_admittance(frequency, s * (cgs + cgd) + branch, -0.015 + s * cgd + branch)
    want = {"cgs": cgs, "cgd": cgd, "cc": cc, "rz": rz}
    wrong = [key for key in want if not close(got[key], want[key], 0.03)]
    return not wrong, "capacitances and Rz within 3 %" if not wrong else f"{wrong[0]} = {got[wrong[0]]:.4g}"


def model_amplifier():
    fit = load_fit()
    ut = 0.02587
    fb = np.arange(0.8, 0.951, 0.002)
    current = 15e-6 * np.tanh((fb - 0.9 - 0.002) / (2 * 1.9 * ut))
    got, _ = fit.fit_amplifier(fb, current, 0.9, ut, 15e-6)
    if not (close(got["n_pair"], 1.9, 0.01) and abs(got["offset"] - 0.002) < 1e-4):
        return False, f"amplifier fit gave {got}"
    try:
        fit.fit_amplifier(fb, -current, 0.9, ut, 15e-6)
        return False, "an inverted amplifier was fitted"
    except fit.FitError:
        pass
    frequency = 10 ** np.arange(4, 9.01, 0.05)
    s = 2j * np.pi * frequency
    transconductance = 150e-6 / (1 + s * 8e-9) * fit.mirror_doublet(s, 25e-9)
    got = fit.fit_amplifier_ac(frequency, transconductance, -(0.9e-6 + s * 0.5e-12), 25e-9)
    want = {"gm": 150e-6, "tau_amp": 8e-9, "gout": 0.9e-6, "cout": 0.5e-12}
    wrong = [key for key in want if not close(got[key], want[key], 0.02)]
    if wrong:
        return False, f"{wrong[0]} = {got[wrong[0]]:.4g}"
    try:
        fit.fit_amplifier_ac(frequency, -transconductance, -(0.9e-6 + s * 0.5e-12), 25e-9)
        return False, "a negative transconductance was accepted"
    except fit.FitError:
        return True, "transfer, pair lag behind the mirror's doublet and admittance recovered, inverted amplifier refused"


def model_mirror():
    """Diode law from a DC sweep with the DAC's share, and the mirror's pole from the DIODE response."""
    fit = load_fit()
    ut = 0.02587
    itail, itrim = 14e-6, 0.7e-6
    vsg = np.arange(0.85, 1.05, 0.002)
    fb_current = itrim + 0.5 * itail * np.exp((vsg - 1.02) / (2.2 * ut))
    # points below the tenth of half the tail carry no weight, so a wrong one there must not move the fit
    fb_current[:5] = itrim + 0.1e-6
    got, _ = fit.fit_mirror(vsg, fb_current, itail, itrim, ut)
    if abs(got["vsg_mirror"] - 1.02) > 1e-3 or not close(got["n_mirror"], 2.2, 0.01):
        return False, f"mirror law gave {got}"
    wrong = accepted([(lambda: fit.fit_mirror(vsg, np.full_like(vsg, itrim + 0.1e-6), itail, itrim, ut),
                       "a sweep with the mirror off was fitted")], fit.FitError)
    if wrong:
        return False, wrong
    frequency = 10 ** np.arange(4, 9.01, 0.05)
    s = 2j * np.pi * frequency
    diode = -0.73 / ((1 + s * 23e-9) * (1 + s * 5e-9)) + 0.05
    tau = fit.fit_mirror_pole(frequency, diode)
    if not close(tau, 23e-9, 0.02):
        return False, f"mirror pole read as {tau * 1e9:.3f} ns against 23 ns"
    doublet = fit.mirror_doublet(np.array([0.0, 1e12j]), 23e-9)
    if abs(doublet[0] - 1) > 1e-9 or abs(doublet[1] - 0.5) > 1e-3:
        return False, f"the doublet runs from {doublet[0]:.3f} to {doublet[1]:.3f}, not 1 to 0.5"
    wrong = accepted([(lambda: fit.fit_mirror_pole(frequency, -diode), "a DIODE that rises with FB was fitted"),
                      (lambda: fit.fit_mirror_pole(frequency[frequency <= 5e6], diode[frequency <= 5e6]),
                       "a DIODE response ending at 5 MHz was fitted")], fit.FitError)
    if wrong:
        return False, wrong
    return True, "diode law and pole within 2 %, doublet from 1 to 0.5, an idle mirror, a reversed and a short response refused"


def model_feedback():
    """Feedback lag into FB and the capacitance of the gate network."""
    fit = load_fit()
    frequency = 10 ** np.arange(4, 9.01, 0.05)
    s = 2j * np.pi * frequency
    tap = 0.75 / (1 + s * 6e-9)
    tau = fit.fit_feedback_lag(frequency, tap, 0.75)
    if not close(tau, 6e-9, 0.02):
        return False, f"feedback lag read as {tau * 1e9:.3f} ns against 6 ns"
    wrong = accepted([(lambda: fit.fit_feedback_lag(frequency, 0.5 * tap, 0.75), "a tap at two thirds of the ratio was fitted"),
                      (lambda: fit.fit_feedback_lag(frequency[frequency <= 2e6], tap[frequency <= 2e6], 0.75),
                       "a sweep ending at 2 MHz was fitted")], fit.FitError)
    if wrong:
        return False, wrong
    got = fit.fit_network(frequency, 1e-9 + s * 0.37e-12)["cgate"]
    if not close(got, 0.37e-12, 0.01):
        return False, f"gate network read as {got * 1e12:.4f} pF against 0.37 pF"
    wrong = accepted([(lambda: fit.fit_network(frequency, -(s * 0.37e-12)), "a negative capacitance was accepted"),
                      (lambda: fit.fit_network(frequency[:8], s[:8] * 0.37e-12), "a sweep ending at 25 kHz was accepted")],
                     fit.FitError)
    if wrong:
        return False, wrong
    return True, "feedback lag and gate capacitance within 2 %, wrong ratio, negative and short sweeps refused"


def model_step():
    """Sink and source currents of the amplifier step, 10 and 200 ns past a 50 ns edge."""
    fit = load_fit()
    time_points = np.arange(0, 450.01e-9, 0.2e-9)
    after = np.maximum(time_points - 50e-9, 0.0)
    fall = -0.1e-6 - 10e-6 * (1 - np.exp(-after / 20e-9))
    rise = -0.1e-6 + 12e-6 * (1 - np.exp(-after / 40e-9))
    got = fit.step_figures(time_points, np.column_stack([fall, rise]), 50e-9, "x_")
    want = {"x_amp_sink_10ns_ua": 10 * (1 - math.exp(-0.5)), "x_amp_sink_200ns_ua": 10 * (1 - math.exp(-10)),
            "x_amp_source_10ns_ua": 12 * (1 - math.exp(-0.25)), "x_amp_source_200ns_ua": 12 * (1 - math.exp(-5))}
    wrong = [key for key in want if key not in got or not close(got[key], want[key], 0.005)]
    if wrong:
        return False, f"{wrong[0]} = {got.get(wrong[0])} against {want[wrong[0]]:.4f}"
    broken = [(time_points, np.column_stack([rise, fall]), "swapped fall and rise"),
              (time_points[:1000], np.column_stack([fall, rise])[:1000], "a step ending at 200 ns"),
              (time_points, np.column_stack([np.where(time_points > 100e-9, np.nan, fall), rise]), "a step with missing samples")]
    wrong = accepted([(lambda times=times, current=current: fit.step_figures(times, current, 50e-9, ""), f"{words} was measured")
                      for times, current, words in broken], fit.FitError)
    if wrong:
        return False, wrong
    return True, "sink and source at 10 and 200 ns within 0.5 %, swapped, short and broken steps refused"


def model_reducer():
    fit = load_fit()
    params = {"gain": 8e-6, "threshold": 0.3, "limit": 45e-6, "tau": 20e-9, "half": 1.5e-3, "power": 0.7}
    time_points = np.arange(0, 400e-9, 0.5e-9)
    cases = []
    for slope, load in [(1, 80e-6), (4, 80e-6), (15, 80e-6), (40, 80e-6), (4, 1e-3), (15, 1e-3), (4, 10e-3), (15, 10e-3)]:
        ramp = np.where((time_points >= 20e-9) & (time_points < 20e-9 + 0.2 / slope * 1e-6), slope, 0.0)
        cases.append((time_points, ramp, load, fit.reducer_response(params, time_points, ramp, load)))
    got, error = fit.fit_reducer(cases)
    if error > 0.01:
        return False, f"the fitted boost misses the known one by {100 * error:.2f} % of its peak"
    wrong = [key for key in params if not close(got[key], params[key], 0.1)]
    if wrong:
        return False, f"{wrong[0]} = {got[wrong[0]]:.4g} against {params[wrong[0]]:.4g}"
    late = fit.reducer_response(params, time_points, cases[1][1], 80e-6)
    if np.argmax(late) * 0.5e-9 < 40e-9:
        return False, "the boost peaks before its lag"
    full = fit.reducer_response(params, time_points, cases[1][1], 10e-3)
    if not 0.15 < np.max(full) / np.max(late) < 0.3:
        return False, f"10 mA leaves {np.max(full) / np.max(late):.3f} of the idle boost"
    for garble, words in [(lambda boost: -boost, "a boost of the wrong sense"),
                          (lambda boost: np.where(np.arange(len(boost)) == 100, np.nan, boost), "a boost with a missing sample")]:
        wrong = accepted([(lambda: fit.fit_reducer([(t, ramp, load, garble(boost)) for t, ramp, load, boost in cases]),
                           f"{words} was fitted")], fit.FitError)
        if wrong:
            return False, wrong
    return True, "every reducer parameter within 10 %, load division and lag kept, reversed and broken boosts refused"


def model_figures_finite():
    fit = load_fit()
    refused = []
    for value in ["nan", "inf", "-inf", "NaN"]:
        try:
            fit.figures(f"settle_us = 0.93\nundershoot_mv = {value}\n")
        except fit.FitError:
            refused.append(value)
    return len(refused) == 4, f"refused {', '.join(refused) or 'none'} of nan, inf, -inf and NaN"


def model_noise():
    fit = load_fit()
    frequency = 10 ** np.arange(2, 5.01, 0.05)
    density = np.sqrt(4e-16 + 1.3e-12 / frequency)
    got = fit.fit_noise(frequency, density)
    if not (close(got["noise_white"], 4e-16, 0.01) and close(got["noise_flicker"], 1.3e-12, 0.01)):
        return False, f"noise fit gave {got}"
    wrong = accepted([(lambda: fit.fit_noise(frequency, np.where(np.arange(len(density)) == 20, np.nan, density)),
                       "a density with a missing point was fitted"),
                      (lambda: fit.fit_noise(frequency, -density), "a negative density was fitted"),
                      (lambda: fit.fit_noise(frequency[:30], density[:30]), "a density that stops at 3 kHz was fitted")],
                     fit.FitError)
    if wrong:
        return False, wrong
    return True, "white and flicker recovered within 1 %, broken and short densities refused"


def model_loop_margins():
    """Three equal poles with a gain of 2 (computed by hand in the case), a two-pole loop whose phase never
    reaches -180 degrees and so has no gain margin, an inverted loop and a deck with no gain vector."""
    def measured(case):
        done = subprocess.run(["ngspice", "-b", case], cwd=CASES, capture_output=True, text=True, timeout=120)
        text = done.stdout + done.stderr
        return figures(text), [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR)\b", line)]

    got, errors = measured("loop_three_poles.sp")
    want = {"ugf_hz": (766.42e3, 1e3), "pm_deg": (67.60, 0.1), "gm_db": (12.04, 0.05)}
    wrong = [f"{name} = {got.get(name)}, expected {value}" for name, (value, tolerance) in want.items()
             if name not in got or abs(got[name] - value) > tolerance]
    if errors or wrong:
        return False, (errors or wrong)[0]
    got, _ = measured("loop_two_poles.sp")
    if "gm_db" in got or "pm_deg" not in got:
        return False, f"a loop that never reaches -180 degrees gave gm_db {got.get('gm_db')}"
    got, _ = measured("loop_inverted.sp")
    if "pm_deg" in got or "gm_db" in got:
        return False, f"an inverted loop gave pm_deg {got.get('pm_deg')}, gm_db {got.get('gm_db')}"
    got, errors = measured("model_loop_missing_gain.cir")
    if not errors or "gm_db" in got:
        return False, "a deck with no gain vector gave no error"
    return True, "margins of three poles, none for two, inverted loop and missing gain refused"


def model_loop_names():
    """The fit files each deck's margins under its own load, and refuses a deck that prints no gain margin."""
    fit = load_fit()

    class Decks:
        def __init__(self, printed):
            self.printed = printed

        def run(self, bench, params, name, **options):
            pm, gm = self.printed[params["iload"]]
            return f"pm_deg = {pm}\n" + (f"gm_db = {gm}\n" if gm is not None else "")

    for idle, full in [((71.0, 14.0), (52.0, 8.4)), ((52.0, 8.4), (71.0, 14.0))]:
        got = fit.loop_margins(Decks({0.0: idle, 10e-3: full}), "loop", "transistor_")
        if (got["transistor_pm_idle_deg"], got["transistor_gm_idle_db"], got["transistor_pm_full_deg"],
                got["transistor_gm_full_db"]) != idle + full:
            return False, f"margins filed as {got}"
    try:
        fit.loop_margins(Decks({0.0: (71.0, 14.0), 10e-3: (52.0, None)}), "loop", "")
        return False, "a deck with no gain margin was accepted"
    except fit.FitError:
        return True, "idle and full margins filed in both orders, missing gain margin refused"


def model_case(name):
    """Figures that a case deck prints when run on the compiled loop model, or None and the reason."""
    osdi = ROOT / "build/huldo_loop.osdi"
    if not osdi.exists():
        return None, f"{osdi} is missing: run make model"
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
        (Path(folder) / name).write_text((CASES / name).read_text())
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    return figures(done.stdout + done.stderr), ""


def model_figures_near(name, want, done):
    got, missing = model_case(name)
    if got is None:
        return False, missing
    wrong = [f"{figure} = {got.get(figure)}, expected {value}" for figure, value in want.items()
             if figure not in got or abs(got[figure] - value) > 0.01]
    return not wrong, "; ".join(wrong) or done


def model_sink():
    """The model's amplifier sinks OUT into VSS and sources it from VIN (tests/cases/model_sink.cir)."""
    want = {"sink_supply_ua": 1.679, "sink_ground_ua": 1.679, "source_supply_ua": 23.100, "source_ground_ua": 23.100}
    return model_figures_near("model_sink.cir", want, "sinks into VSS, sources from VIN")


def model_sensed_share():
    """The model divides its reducers' boost by the pass current at the drain voltage of regulation, as the
    replica and the gate-driven device do, whatever VOUT does during the step (tests/cases/model_sensed_share.cir)."""
    want = {"from_regulation_ua": -9.827, "from_above_ua": -9.827}
    return model_figures_near("model_sensed_share.cir", want, "half the boost at the half current, from either VOUT level")


def load_frame():
    sys.path.insert(0, str(ROOT / "model"))
    import frame
    return frame


def synthetic_frame(frame, settings, tau, sign=1.0):
    """A frame whose every edge adds 10 mV per mA of load change, decaying with tau, to a sloped load line."""
    time_points = np.arange(0, frame.frame_end(settings) + 1e-9, 1e-9)
    starts, currents = frame.frame_pattern(settings)
    changes = np.diff(np.concatenate([[settings["current_idle"]], currents]))
    level = lambda load: 1.2 - 0.2 * load
    out = level(frame.load_at(time_points, settings))
    for start, change in zip(starts, changes):
        after = time_points >= start
        out[after] -= sign * 10 * change * np.exp(-(time_points[after] - start) / tau)
    return time_points, out, level, changes


def model_frame():
    frame = load_frame()
    settings = dict(frame.FRAME, lines=3)
    starts, currents = frame.frame_pattern(settings)
    lengths = np.diff(starts)
    if len(starts) != 7 or currents[-1] != 0 or lengths.min() < 1e-6 or lengths.max() > 2e-6:
        return False, f"the pattern has {len(starts)} edges, phases of {lengths.min() * 1e6:.2f} to {lengths.max() * 1e6:.2f} us"
    if currents[:-1].min() < 2e-3 or currents[:-1].max() > 10e-3 or np.any(frame.frame_pattern(settings)[1] != currents):
        return False, "the pattern's currents leave 2 to 10 mA or change between calls"

    # droop and overshoot from the largest rise and fall, settling from the largest change
    for seed in [2026, 7]:
        settings = dict(frame.FRAME, lines=3, seed=seed)
        tau = 0.1e-6
        time_points, out, level, changes = synthetic_frame(frame, settings, tau)
        got = frame.frame_figures(time_points, out, level, settings)
        want = {"frame_droop_mv": 1e4 * changes.max(), "frame_line_droop_mv": 1e4 * changes[1:].max(),
                "frame_overshoot_mv": -1e4 * changes.min(),
                "frame_settle_us": 1e6 * tau * math.log(10 * np.abs(changes).max() / 6e-3), "frame_unsettled": 0}
        # the first sample after an edge comes up to 1 ns late, 1 % down on a 0.1 us decay
        wrong = [key for key in want if abs(got[key] - want[key]) > 0.002 + 0.012 * abs(want[key])]
        if wrong:
            return False, f"seed {seed}: {wrong[0]} = {got[wrong[0]]:.4g} against {want[wrong[0]]:.4g}"
        mirrored = frame.frame_figures(time_points, 2 * level(frame.load_at(time_points, settings)) - out, level, settings)
        if abs(mirrored["frame_droop_mv"] - got["frame_overshoot_mv"]) > 0.01 or abs(mirrored["frame_overshoot_mv"] - got["frame_droop_mv"]) > 0.01:
            return False, f"seed {seed}: the mirrored frame does not swap droop and overshoot"

    # the first edge rings past the second, 1.18 us later, and settles only in the next phase
    settings = dict(frame.FRAME, lines=3)
    time_points, out, level, changes = synthetic_frame(frame, settings, 0.1e-6)
    ringing = np.where(time_points >= starts[0], 0.03 * np.exp(-(time_points - starts[0]) / 0.8e-6), 0.0)
    want = 0.8 * math.log(0.03 / 6e-3)
    quiet = level(frame.load_at(time_points, settings))
    for sign in [1, -1]:
        got = frame.frame_figures(time_points, quiet + sign * ringing, level, settings)
        if got["frame_unsettled"] != 1 or abs(got.get("frame_settle_us", 0) - want) > 0.003:
            return False, f"ringing edge: {got['frame_unsettled']:.0f} unsettled, settle {got.get('frame_settle_us')} against {want:.3f} us"
    endless = np.where(time_points >= starts[-1], 0.03 * np.cos(2e7 * time_points), 0.0)
    got = frame.frame_figures(time_points, out + endless, level, settings)
    if "frame_settle_us" in got:
        return False, "a frame that rings to its end was given a settling time"
    cycle = np.where(time_points >= starts[-1], 0.0025 * np.sin(2 * np.pi * 3e6 * time_points), 0.0)
    settled = frame.frame_figures(time_points, quiet, level, settings)["frame_ripple_mv"]
    cycling = frame.frame_figures(time_points, quiet + cycle, level, settings)
    if abs(cycling["frame_ripple_mv"] - 5.0) > 0.02 or settled > 1e-6 or "frame_settle_us" not in cycling:
        return False, f"a 5 mV limit cycle reads {cycling['frame_ripple_mv']:.3f} mV of ripple, a quiet tail {settled:.3g} mV"

    # broken inputs
    time_points, out, level, _ = synthetic_frame(frame, settings, 0.1e-6)
    wrong = accepted([
        (lambda: frame.frame_figures(time_points[:-3000], out[:-3000], level, settings), "a frame missing its end was measured"),
        (lambda: frame.frame_figures(time_points, np.where(time_points > 8e-6, np.nan, out), level, settings),
         "a frame with missing samples was measured"),
        (lambda: frame.static_level([0, 1e-3, 5e-3], [1.2, 1.2, 1.199]), "a load line short of 10 mA was measured"),
        (lambda: frame.static_level([0, 5e-3, 10e-3], [1.2, 0.6, 0.3]), "a load line that does not regulate was measured")],
        frame.FrameError)
    if wrong:
        return False, wrong
    return True, "seeded pattern in range, droop, overshoot and settling of two seeds, mirrored frame swaps them, ringing edge settles in a later phase, endless ringing has no settling time, a limit cycle inside the band read as ripple, broken inputs refused"


SCRIPTS.update({"model_reading": model_reading, "model_pass_law": model_pass_law, "model_admittance": model_admittance,
                "model_amplifier": model_amplifier, "model_mirror": model_mirror, "model_feedback": model_feedback,
                "model_step": model_step, "model_reducer": model_reducer, "model_noise": model_noise,
                "model_frame": model_frame, "model_figures_finite": model_figures_finite,
                "model_loop_margins": model_loop_margins, "model_loop_names": model_loop_names, "model_sink": model_sink,
                "model_sensed_share": model_sensed_share})


def model_record():
    sys.path.insert(0, str(ROOT / "model"))
    import fit
    import records
    step = 2e-6
    times = np.arange(5000) * step
    tone = records.band_rms(0.01 * np.sin(2 * np.pi * 1e3 * times), step, 100, 100e3)
    outside = records.band_rms(0.01 * np.sin(2 * np.pi * 200e3 * times), step, 100, 100e3)
    if not close(tone, 0.01 / math.sqrt(2), 0.01) or outside > 1e-4:
        return False, f"a 10 mV tone reads {tone * 1e3:.3f} mV rms in band and {outside * 1e3:.3f} mV out of band"
    noise = records.input_noise(4e-16, 0.0, 50000, step, 1)
    white = records.band_rms(noise, step, 100, 100e3)
    if not close(white, math.sqrt(4e-16 * 99.9e3), 0.03):
        return False, f"white noise of 4e-16 V2/Hz reads {white * 1e6:.3f} uVrms"
    try:
        records.band_rms(np.array([1.0, float("nan")] * 100), step, 100, 100e3)
        return False, "a record with a missing sample was measured"
    except fit.FitError:
        return True, "tone, band edge and white density recovered, broken record refused"


SCRIPTS["model_record"] = model_record


def main():
    known = sorted(path.stem for path in CASES.glob("*.sp"))
    unlisted = [case for case in known if case not in EXPECTED and case not in MUST_FAIL]
    passed = failed = 0
    for case in sorted(EXPECTED) + MUST_FAIL + unlisted:
        ok, words = (False, "case has no expected answer") if case in unlisted else check(case)
        print(f"{'PASS' if ok else 'FAIL'} {case}: {words}")
        passed += ok
        failed += not ok
    for name, test in SCRIPTS.items():
        ok, words = test()
        print(f"{'PASS' if ok else 'FAIL'} {name}: {words}")
        passed += ok
        failed += not ok
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
