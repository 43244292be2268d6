import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "sequencer.sdc"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_PATH = Path("sky130hd") / "sequencer" / "base"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TYPICAL_LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL_VDD = 1.8
RCX_RULES = PDK_ROOT / "sky130A/libs.tech/openlane"
CORNER_RULES = {"slow": "max", "fast": "min"}

# ACTIVITY
# Frames without SLEEP run back to back, which is the most a frame costs in supply current. A
# frame is 122 cycles. START pulses once a frame, SLEEP and READ stay low and the counts are
# held. Register outputs make 284 transitions a frame: the 22 output changes, about 18 in the
# phase register, and the cycle counter, which as a binary down counter averages 2 transitions
# a cycle. A SLEEP frame read at once is 3 cycles and 6 output changes longer, about 2% more a
# cycle in the registers.
FRAME_CYCLES = 122
START_TRANSITIONS = 2
REGISTER_TRANSITIONS = 22 + 18 + 2 * FRAME_CYCLES

TIMING_TCL = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {folder}/parasitics.spef
read_spef {folder}/parasitics.spef
report_parasitic_annotation -report_unannotated

# CONSTRAINTS AS APPLIED
write_sdc {folder}/applied.sdc
check_setup -verbose > {folder}/check_setup.rpt

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 4 > {folder}/checks.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 >> {folder}/checks.rpt
report_worst_slack -max -digits 4 >> {folder}/checks.rpt
report_worst_slack -min -digits 4 >> {folder}/checks.rpt
"""

POWER_TCL = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {folder}/parasitics.spef
read_spef {folder}/parasitics.spef

# ACTIVITY
set registers [all_registers -cells]
set start_activity [expr {{{start_transitions}.0 / {cycles}}}]
set register_activity [expr {{{register_transitions}.0 / {cycles} / [llength $registers]}}]
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports start] -activity $start_activity
set_power_activity -pins [get_pins -of_objects $registers -filter "direction == output"] \\
    -activity $register_activity -duty 0.5

set report [open {folder}/power.rpt w]
puts $report "Sequencer at tt, 25 C, {vdd} V, 1 MHz clock, frames of {cycles} cycles back to back"
puts $report "Activity in transitions a clock cycle: clock 2, start [format %.4f $start_activity], other inputs 0"
puts $report "[llength $registers] register outputs at [format %.4f $register_activity] each ({register_transitions} a frame)"
puts $report ""
close $report
report_power -digits 4 >> {folder}/power.rpt
"""


class FlowError(RuntimeError):
    """A flow run, a report or a figure that is missing or cannot be read."""


# READING

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def one_match(pattern, text, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} in the report")
    if len(matches) > 1:
        raise FlowError(f"{what} appears {len(matches)} times")
    return matches[0]


# PARSERS

def route_violations(route_log, drc_report):
    """Violations after the last detailed routing pass, agreed between its log and its report."""
    if "DRT-0198" not in route_log:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", route_log,
                        flags=re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"violation count is not a whole number: {counts[-1]!r}")
    logged = int(counts[-1])
    reported = len(re.findall(r"^violation type:", drc_report, flags=re.MULTILINE))
    if logged != reported:
        raise FlowError(f"the router's log counts {logged} violations and its report lists {reported}")
    return logged


def worst_slack_ns(checks):
    """The worse of the setup and hold slack in one corner's report (ns)."""
    setup = number(one_match(r"^worst slack max (\S+)\s*$", checks, "setup slack"), "setup slack")
    hold = number(one_match(r"^worst slack min (\S+)\s*$", checks, "hold slack"), "hold slack")
    return min(setup, hold)


def derate_pct(applied_sdc):
    """Least on-chip variation derate, early or late, on cell and net delays (%)."""
    factors = {}
    for line in re.findall(r"^set_timing_derate\b.*$", applied_sdc, flags=re.MULTILINE):
        words = line.split()
        edges = [edge for edge in ("early", "late") if f"-{edge}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        if len(edges) != 1:
            raise FlowError(f"derate line without one edge: {line!r}")
        if "-cell_check" in words:
            continue
        factor = number(words[-1], "derate")
        for kind in kinds:
            factors.setdefault((edges[0], kind), []).append(factor)
    margins = []
    for edge in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (edge, kind) not in factors:
                raise FlowError(f"no {edge} derate on {kind.replace('_', ' ')}s")
            for factor in factors[(edge, kind)]:
                margins.append(1 - factor if edge == "early" else factor - 1)
    return round(100 * min(margins), 6)


def supply_ua(power_report, vdd=TYPICAL_VDD):
    """Average supply current from the total of the power report (uA)."""
    row = one_match(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", power_report, "power total")
    total = number(row[3], "total power")
    if total <= 0:
        raise FlowError(f"total power is not positive: {row[3]!r}")
    return total / vdd * 1e6


def corner_libraries(report_log):
    """The Liberty file that the flow read for each corner, from its final report's log."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", report_log, flags=re.MULTILINE):
        if libraries.setdefault(corner, path) != path:
            raise FlowError(f"the flow read two libraries for corner {corner}")
    if sorted(libraries) != sorted(CORNER_RULES):
        raise FlowError(f"the flow's corners are {sorted(libraries)}, not {sorted(CORNER_RULES)}")
    return libraries


# RUNS

def flow_folders(out):
    return {name: out / name / FLOW_PATH for name in ORFS_FOLDERS}


def run_flow(out):
    for name in ORFS_FOLDERS + ("timing", "power"):
        shutil.rmtree(out / name, ignore_errors=True)
    with open(out / "flow.log", "w") as log:
        status = subprocess.run([str(RUN_SCRIPT), str(out)], stdout=log, stderr=subprocess.STDOUT,
                                cwd=ROOT).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with exit status {status}; see {out / 'flow.log'}")


def openroad(script_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text(script_text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                stdout=log, stderr=subprocess.STDOUT, cwd=folder).returncode
    text = read_report(folder / "run.log")
    if status != 0 or re.search(r"^\[ERROR", text, flags=re.MULTILINE):
        raise FlowError(f"OpenROAD failed in {folder}; see {folder / 'run.log'}")


def timing(out, corner, library):
    folder = out / "timing" / corner
    odb = flow_folders(out)["results"] / "6_final.odb"
    rules = RCX_RULES / f"rules.openrcx.sky130A.{CORNER_RULES[corner]}.calibre"
    openroad(TIMING_TCL.format(library=library, odb=odb, sdc=SDC, rules=rules, folder=folder), folder)
    unconstrained = read_report(folder / "check_setup.rpt").strip()
    if unconstrained:
        raise FlowError(f"check_setup at corner {corner}: {unconstrained.splitlines()[0]}")
    return worst_slack_ns(read_report(folder / "checks.rpt")), derate_pct(read_report(folder / "applied.sdc"))


def power(out):
    folder = out / "power"
    odb = flow_folders(out)["results"] / "6_final.odb"
    rules = RCX_RULES / "rules.openrcx.sky130A.nom.calibre"
    openroad(POWER_TCL.format(library=TYPICAL_LIBRARY, odb=odb, sdc=SDC, rules=rules, folder=folder,
                              vdd=TYPICAL_VDD, cycles=FRAME_CYCLES, start_transitions=START_TRANSITIONS,
                              register_transitions=REGISTER_TRANSITIONS), folder)
    return supply_ua(read_report(folder / "power.rpt"))


def figures(out):
    folders = flow_folders(out)
    result = {"route_violations": route_violations(read_report(folders["logs"] / "5_2_route.log"),
                                                   read_report(folders["reports"] / "5_route_drc.rpt"))}
    libraries = corner_libraries(read_report(folders["logs"] / "6_report.log"))
    derates = []
    for corner in CORNER_RULES:
        result[f"slack_{corner}_ns"], derate = timing(out, corner, libraries[corner])
        derates.append(derate)
    result["derate_pct"] = min(derates)
    result["supply_ua"] = power(out)
    return result


def print_figures(result):
    print(f"route_violations = {result['route_violations']}")
    for name in ("slack_slow_ns", "slack_fast_ns", "derate_pct", "supply_ua"):
        print(f"{name} = {result[name]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m choral.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="run the flow in $SIGNOFF_DIR (or build/flow) and print its figures")
    report = commands.add_parser("report", help="print the figures of a finished flow run")
    report.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
            out.mkdir(parents=True, exist_ok=True)
            run_flow(out)
        else:
            out = args.out.resolve()
        print_figures(figures(out))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
