"""The sequencer through the stock OpenROAD flow, then its slack at the slow and fast Liberty corners."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA = ROOT / "flow" / "sta.tcl"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SLACK = re.compile(r"^(setup|hold)_slack = ([-+]?\d+\.\d+)$", re.MULTILINE)
COUNT = re.compile(r"^(max slew|max fanout|max cap) violation count (\d+)$", re.MULTILINE | re.IGNORECASE)
ANTENNA = re.compile(r"Found (\d+) antenna violations", re.IGNORECASE)


class FlowError(RuntimeError):
    pass


def slacks(text):
    """Setup and hold slack of one STA log; both must be there once."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{kind} slack printed twice")
        found[kind] = float(value)
    if set(found) != {"setup", "hold"}:
        raise FlowError("no setup or hold slack in the STA log")
    return found


def route_violations(report):
    """Detailed-route DRC violations: each one is a 'violation type' entry of the report."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    return sum(1 for line in report.read_text().splitlines() if line.strip().lower().startswith("violation type"))


def design_violations(finish_report, route_log):
    """Slew, fanout and capacitance violations at the end, and antenna violations after routing."""
    counts = COUNT.findall(finish_report.read_text()) if finish_report.is_file() else []
    if len(counts) != 3:
        raise FlowError(f"{finish_report}: no slew, fanout and capacitance counts")
    antennas = ANTENNA.findall(route_log.read_text()) if route_log.is_file() else []
    if not antennas:
        raise FlowError(f"{route_log}: no antenna count")
    return sum(int(count) for _, count in counts) + int(antennas[-1])


def run(folder):
    folder = Path(folder).resolve()
    work = folder / "flow"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    log = folder / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                               f"TAFCYC_ROOT={ROOT}", f"WORK_HOME={work}", "NUM_CORES=2"],
                              cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow exited {done.returncode}; see {log}")
    results = work / "results" / "ihp-sg13g2" / "sequencer" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "sequencer" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"

    found = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, FLOW_LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty),
                   FLOW_NETLIST=str(results / "6_final.v"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_SDC=str(results / "6_final.sdc"))
        sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA)], env=env,
                             capture_output=True, text=True, cwd=folder)
        (folder / f"sta_{corner}.log").write_text(sta.stdout + sta.stderr)
        if sta.returncode != 0 or "Error" in sta.stdout + sta.stderr:
            raise FlowError(f"STA at {corner} failed; see {folder / f'sta_{corner}.log'}")
        found[corner] = slacks(sta.stdout)
    violations = route_violations(reports / "5_route_drc.rpt")
    violations += design_violations(reports / "6_finish.rpt", logs / "5_2_route.log")
    return found, violations


def main():
    try:
        found, violations = run(os.environ.get("SIGNOFF_DIR", "build/logic_flow"))
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    for corner, values in found.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"setup_slack_ns = {min(values['setup'] for values in found.values()):.4f}")
    print(f"hold_slack_ns = {min(values['hold'] for values in found.values()):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
