"""quad_ctrl through the stock OpenROAD flow, then its route and corner timing as signoff figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "quad_ctrl" / "config.mk"
SDC = ROOT / "flow" / "quad_ctrl" / "constraint.sdc"
DESIGN = "quad_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ROUTE_METRIC = "detailedroute__route__drc_errors"

# One corner a session, on the final database with the flow's own extraction
TIMING_TCL = """\
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIBERTY)
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(QUAD_CTRL_SDC)
puts "corner $::env(CORNER)"
foreach library [get_libs *] { puts "liberty [get_name $library]" }
foreach instance [[ord::get_db_block] getInsts] {
  foreach terminal [$instance getITerms] {
    if {[$terminal isOutputSignal] && [$terminal getNet] eq "NULL"} {
      puts "unconnected [$instance getName]/[[$terminal getMTerm] getName]"
    }
  }
}
puts "setup checks:"
check_setup -verbose
puts "end of setup checks"
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
"""


class FlowError(Exception):
    pass


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def route_violations(metrics_path, report_path):
    """Violations left by the detailed router, from its stage metrics and its DRC report."""
    try:
        metrics = json.loads(_read(metrics_path))
    except json.JSONDecodeError as problem:
        raise FlowError(f"{metrics_path}: not JSON ({problem})") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{metrics_path}: no count under {ROUTE_METRIC}")

    listed = len(re.findall(r"^\s*violation type:", _read(report_path), re.M))
    if listed != value:
        raise FlowError(f"{report_path} lists {listed} violations, the metrics {value}")
    return value


def corner_slacks(report_path, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    text = _read(report_path)

    # The report must be the named corner's, read with that corner's Liberty alone
    if re.findall(r"^corner (\S+)$", text, re.M) != [corner]:
        raise FlowError(f"{report_path}: not the {corner} corner's report")
    libraries = re.findall(r"^liberty (\S+)$", text, re.M)
    other = [name for name in CORNERS if name != corner]
    if not libraries or any(corner not in name or any(o in name for o in other) for name in libraries):
        raise FlowError(f"{report_path}: Liberty {libraries or 'missing'} is not the {corner} corner's")
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"{report_path}: the timing run reported an error")

    # Every endpoint is constrained and no clock is missing
    checks = re.search(r"^setup checks:\n(.*?)^end of setup checks$", text, re.M | re.S)
    if not checks or checks.group(1).strip():
        raise FlowError(f"{report_path}: check_setup is not clean")

    # Every net carries extracted parasitics. The tree's dummy loads drive no net and are let pass.
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not unannotated:
        raise FlowError(f"{report_path}: no parasitic annotation report")
    drivers = unannotated.group(2).split()
    unconnected = set(re.findall(r"^unconnected (\S+)$", text, re.M))
    if len(drivers) != int(unannotated.group(1)) or not unconnected.issuperset(drivers):
        raise FlowError(f"{report_path}: parasitics missing on the nets of {' '.join(drivers)}")
    if not re.search(r"^Found 0 partially unannotated drivers\.$", text, re.M):
        raise FlowError(f"{report_path}: parasitics missing on parts of some nets")

    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{report_path}: no single worst {side} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{report_path}: worst {side} slack '{found[0]}' is no number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{report_path}: worst {side} slack {found[0]}, so nothing was timed")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run_flow(work, flow_home):
    log = work / "flow.log"
    cores = len(os.sched_getaffinity(0))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed (exit {}), see {}:\n{}".format(result.returncode, log, "\n".join(tail)))


def time_corner(work, flow_home, results, corner):
    script = work / "timing.tcl"
    script.write_text(TIMING_TCL)
    report = work / f"timing_{corner}.rpt"
    environment = dict(os.environ,
                       FINAL_ODB=str(results / "6_final.odb"),
                       FINAL_SPEF=str(results / "6_final.spef"),
                       CORNER=corner,
                       CORNER_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
                       QUAD_CTRL_SDC=str(SDC))
    for name in ("FINAL_ODB", "FINAL_SPEF", "CORNER_LIBERTY"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]}: missing")
    with open(report, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed (exit {result.returncode}), see {report}")
    return corner_slacks(report, corner)


def main():
    if not os.environ.get("FLOW_HOME"):
        print("control_flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    flow_home = Path(os.environ["FLOW_HOME"])
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        run_flow(work, flow_home)
        tail = Path(PLATFORM) / DESIGN / "base"
        figures = {"route_violations": route_violations(work / "logs" / tail / "5_2_route.json",
                                                        work / "reports" / tail / "5_route_drc.rpt")}
        for corner in CORNERS:
            setup, hold = time_corner(work, flow_home, work / "results" / tail, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
    except FlowError as problem:
        print(f"control_flow failed: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
