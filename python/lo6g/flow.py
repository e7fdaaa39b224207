"""The flow bench: the trim logic through the stock OpenROAD flow, timed at the slow and the fast library corner."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
DESIGN = "lo6g_trim"
PLATFORM = "ihp-sg13g2"
MAX_CORES = 4

# the flow's CORNERS, timed one at a time
CORNERS = (("slow", "sg13g2_stdcell_slow_1p08V_125C.lib"), ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib"))
DERATE = {"early": 0.95, "late": 1.05}
DRC_DECK = "drc/sg13g2_minimal.lydrc"


class FlowError(Exception):
    """A flow run, a log or a report that the bench can't use."""


def cores():
    return min(len(os.sched_getaffinity(0)), MAX_CORES)


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME {home} holds no Makefile")
    return Path(home)


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no file {path}")
    return path.read_text(errors="replace")


def _tail(path, lines=20):
    return "\n".join(_text(path).splitlines()[-lines:])


def _run(command, log, cwd=None, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, the end of {log}:\n{_tail(log)}")


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"no {name} on PATH")
    return path


# Readers

def read_violations(text):
    """The detailed router's last count, which is the routed design's."""
    counts = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the route log holds no 'Number of violations = N'")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"the route log's violation count {counts[-1]!r} is not a whole number")
    return int(counts[-1])


def read_antenna_nets(text):
    """Nets that break the antenna rule at the router's last check."""
    counts = re.findall(r"Found\s+(\S+)\s+net violations\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise FlowError("the route log holds no antenna check 'Found N net violations'")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"the route log's antenna count {counts[-1]!r} is not a whole number")
    return int(counts[-1])


def read_drc_errors(text):
    counts = re.findall(r"^Number of DRC errors:\s*(\S+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"the DRC log holds {len(counts)} lines 'Number of DRC errors: N', expected one")
    if not re.fullmatch(r"\d+", counts[0]):
        raise FlowError(f"the DRC log's error count {counts[0]!r} is not a whole number")
    return int(counts[0])


def read_slacks(text):
    """Worst setup and hold slack from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the timing log holds {len(values)} lines 'worst slack {kind}', expected one")
        try:
            slacks[kind] = float(values[0])
        except ValueError:
            raise FlowError(f"the worst {kind} slack {values[0]!r} is not a number") from None
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"the worst {kind} slack is {values[0]}, so no path is timed")
    return slacks["max"], slacks["min"]


def check_derate(sdc_text):
    """Both derates on cell and net delays, in the SDC that the timing reads."""
    found = {}
    for line in re.findall(r"^set_timing_derate\b.*$", sdc_text, re.MULTILINE):
        words = line.split()
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"the SDC line {line!r} ends in no number") from None
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
        for sense in DERATE:
            if f"-{sense}" in words:
                for kind in kinds:
                    found[sense, kind] = value
    for sense, value in DERATE.items():
        for kind in ("cell_delay", "net_delay"):
            if not math.isclose(found.get((sense, kind), math.nan), value):
                raise FlowError(f"the SDC sets no -{sense} derate of {value} on {kind.replace('_', ' ')}s")


# Steps

def run_flow(folder, rtl, home):
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stage, ignore_errors=True)
    # Yosys's abc can hang where TERM is unset and TMPDIR is long, as under CI.
    environment = dict(os.environ, TMPDIR="/tmp")
    _run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}",
          f"NUM_CORES={cores()}", f"VERILOG_FILES={rtl}"], folder / "flow.log", cwd=folder, env=environment)


def corner_slacks(results, liberty, log):
    environment = dict(os.environ, TIMING_LIBERTY=str(liberty), TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SDC=str(results / "6_final.sdc"), TIMING_SPEF=str(results / "6_final.spef"))
    for name in ("TIMING_LIBERTY", "TIMING_ODB", "TIMING_SDC", "TIMING_SPEF"):
        _text(environment[name])
    _run([_tool("openroad"), "-no_splash", "-no_init", "-exit", "-threads", "1", str(FLOW / "corner_timing.tcl")],
         log, env=environment)
    return read_slacks(_text(log))


def drc_errors(gds, deck, folder):
    """The platform's deck without its density and fill rules, which are rules for the whole chip."""
    _text(gds)
    _run([_tool("klayout"), "-b", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={folder / 'drc.lyrdb'}",
          "-rd", "densityRules=false", "-rd", "threads=1", "-r", str(deck)], folder / "drc.log")
    return read_drc_errors(_text(folder / "drc.log"))


def measure(folder, rtl):
    folder, rtl = Path(folder).resolve(), Path(rtl).resolve()
    if not rtl.is_file():
        raise FlowError(f"no RTL file {rtl}")
    home = flow_home()
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(folder, rtl, home)

    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    results = folder / "results" / PLATFORM / DESIGN / "base"
    check_derate(_text(results / "6_final.sdc"))
    route_log = _text(logs / "5_2_route.log")
    route, antenna = read_violations(route_log), read_antenna_nets(route_log)
    drc = drc_errors(results / "6_final.gds", home / "platforms" / PLATFORM / DRC_DECK, folder)

    lines, setup, hold = [], [], []
    for corner, liberty in CORNERS:
        corner_setup, corner_hold = corner_slacks(results, home / "platforms" / PLATFORM / "lib" / liberty,
                                                  folder / f"timing_{corner}.log")
        setup.append(corner_setup)
        hold.append(corner_hold)
        lines.append(f"{corner} setup_slack_ns {corner_setup:.4f} hold_slack_ns {corner_hold:.4f}")

    report = json.loads(_text(logs / "6_report.json"))
    lines += [f"route_violations {route}", f"antenna_nets {antenna}", f"drc_errors {drc}"]
    lines += [f"{name} {report.get(key, 'missing')}" for name, key in
              (("cells", "finish__design__instance__count__stdcell"),
               ("cell_area_um2", "finish__design__instance__area__stdcell"),
               ("core_area_um2", "finish__design__core__area"))]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")

    return {"setup_slack_ns": min(setup), "hold_slack_ns": min(hold), "violations": route + antenna + drc}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lo6g.flow",
        description="Runs the trim logic through the stock OpenROAD flow on ihp-sg13g2 and prints the worst setup "
                    "and hold slack of the routed design over the slow and the fast library corner, and the count "
                    "of routing, antenna and DRC violations.")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "lo6g_trim.sv"), help="the trim logic")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.dir, arguments.rtl)
    except (FlowError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
