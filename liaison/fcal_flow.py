"""Command of the bench "fcal_flow": fcal through the stock OpenROAD flow, then its slack and checks."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "fcal_flow"
RESULTS = WORK / "results" / "sky130hd" / "fcal" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "fcal" / "base"

# Two cores, fixed, so that the routed result does not depend on the machine.
FLOW_CORES = 2

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    """A flow step or a reading that failed or left no usable result."""


def folder(variable: str) -> Path:
    value = os.environ.get(variable, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"{variable} is not set to a folder")
    return Path(value)


def run(command: list[str], log: Path, environment: dict[str, str]) -> str:
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True,
                                env=environment, cwd=ROOT)
    text = log.read_text()
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with status {result.returncode}; see {log}")
    return text


def figures(text: str, names: list[str]) -> dict[str, float]:
    """Lines 'name value' from a tool's output, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{len(values)} lines give {name}, expected one")
        found[name] = float(values[0])
    return found


def route_drc(report: Path) -> int:
    """Violations that detailed routing left, from its marker report (empty when clean)."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def main() -> int:
    try:
        flow_home = folder("FLOW_HOME")
        pdk = folder("PDK_ROOT")
        environment = {**os.environ, "LIAISON_ROOT": str(ROOT)}

        # flow, from an empty work folder
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        make = ["make", "-C", str(flow_home), f"FLOW_HOME={flow_home}",
                f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
                f"NUM_CORES={FLOW_CORES}"]
        run(make, WORK / "flow.log", environment)
        run(make + ["generate_abstract"], WORK / "abstract.log", environment)
        for built in ("6_final.gds", "6_final.odb", "6_final.v", "6_final.spef"):
            if not (RESULTS / built).is_file():
                raise FlowError(f"the flow wrote no {built}")

        # slack, one corner at a time
        setup, hold = [], []
        for corner, liberty in LIBERTY.items():
            timing = {**environment,
                      "STA_LIBERTY": str(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
                      "STA_NETLIST": str(RESULTS / "6_final.v"),
                      "STA_SPEF": str(RESULTS / "6_final.spef"),
                      "STA_SDC": str(ROOT / "flow" / "fcal.sdc")}
            text = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "sta.tcl")],
                       WORK / f"sta_{corner}.log", timing)
            if re.search(r"^(Error|Warning)", text, re.MULTILINE):
                raise FlowError(f"OpenSTA reported a warning or an error at the {corner} corner")
            slack = figures(text, ["setup_slack_ns", "hold_slack_ns"])
            print(f"setup_slack_{corner}_ns = {slack['setup_slack_ns']:.4g}")
            print(f"hold_slack_{corner}_ns = {slack['hold_slack_ns']:.4g}")
            setup.append(slack["setup_slack_ns"])
            hold.append(slack["hold_slack_ns"])

        # routed block
        checks = figures(run(["openroad", "-no_init", "-no_splash", "-exit",
                              str(ROOT / "flow" / "checks.tcl")], WORK / "checks.log",
                             {**environment, "CHECK_ODB": str(RESULTS / "6_final.odb")}),
                         ["unrouted_nets", "antenna_nets", "cells", "width_um", "height_um"])
        drc = route_drc(REPORTS / "5_route_drc.rpt")
    except (FlowError, OSError, ValueError) as error:
        print(f"fcal_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(setup):.4g}")
    print(f"hold_slack_ns = {min(hold):.4g}")
    print(f"route_drc = {drc}")
    print(f"unrouted_nets = {checks['unrouted_nets']:.0f}")
    print(f"antenna_nets = {checks['antenna_nets']:.0f}")
    print(f"violations = {drc + checks['unrouted_nets'] + checks['antenna_nets']:.0f}")
    print(f"cells = {checks['cells']:.0f}")
    print(f"width_um = {checks['width_um']:.4g}")
    print(f"height_um = {checks['height_um']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
