"""Flow bench: the test-mode logic through ORFS to a routed layout, then its timing and idle current."""
import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "shuteye_testmode"
PLATFORM = "ihp-sg13g2"
FLOW_FILES = Path(__file__).resolve().parent.parent / "flow"
CORES = 2

FLOW_MINUTES = 20
CHECK_MINUTES = 5

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout", "min_pulse_width")

_FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(RuntimeError):
    pass


def run_folder(argv):
    parser = argparse.ArgumentParser(description="ORFS flow of the test-mode logic, with its own sign-off timing.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("no run folder: give one or run this through signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(folder, name, command, minutes, env=None):
    """Run one tool with its output in NAME.log; returns that output."""
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        # Its own session, so that a time-out ends the tools that make started too
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{name} timed out after {minutes} minutes (see {log})")
    if status != 0:
        raise FlowError(f"{name} exited with {status} (see {log})")
    return log.read_text()


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise FlowError(f"{source}: no number for {name}")
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise FlowError(f"{source}: {name} = {found[name]}")
    return values


def executable(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def orfs(folder, flow_home):
    """Synthesis to the final GDS and SPEF in folder/orfs, which starts empty."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    env = dict(os.environ)
    for variable, name in (("OPENROAD_EXE", "openroad"), ("YOSYS_EXE", "yosys"), ("OPENSTA_EXE", "sta")):
        env.setdefault(variable, executable(name))
    tool(folder, "orfs", [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW_FILES / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
        "finish",
    ], FLOW_MINUTES, env)
    return work / "results" / PLATFORM / DESIGN / "base", work / "logs" / PLATFORM / DESIGN / "base"


def routing_violations(logs):
    """Detailed router's violations and antenna violations after its last pass, from its log."""
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"no detailed-routing log in {logs}")
    text = log.read_text()
    routing = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    antennas = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    if not routing or not antennas:
        raise FlowError(f"{log}: no count of routing or antenna violations")
    return int(routing[-1]), int(antennas[-1])


def layout_violations(folder, flow_home, gds):
    """Markers of the platform's KLayout deck on the final GDS, less its density rules."""
    # The density rules hold for the whole die after its fill, which a block
    # of this size cannot meet alone, so they are left to the chip. The deck
    # runs on one thread, because with two KLayout 0.30.8 crashed on start in
    # about one run of five.
    deck = flow_home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    report = folder / "drc.lyrdb"
    report.unlink(missing_ok=True)
    tool(folder, "drc", [
        executable("klayout"), "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
        "-rd", "densityRules=false", "-r", str(deck),
    ], CHECK_MINUTES)
    if not report.is_file():
        raise FlowError("the KLayout deck wrote no report")
    try:
        items = ElementTree.parse(report).getroot().find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"{report}: {error}")
    if items is None:
        raise FlowError(f"{report}: no item list")
    return len(items.findall("item"))


def sta(folder, flow_home, results, mode, corner):
    name = f"sta_{corner}"
    reports = folder / name
    reports.mkdir(exist_ok=True)
    env = dict(os.environ,
               STA_MODE=mode,
               LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
               NETLIST=str(results / "6_final.v"),
               SPEF=str(results / "6_final.spef"),
               SDC=str(FLOW_FILES / f"{DESIGN}.sdc"),
               REPORT_DIR=str(reports))
    return tool(folder, name, [
        executable("sta"), "-no_init", "-no_splash", "-exit", str(FLOW_FILES / "signoff_sta.tcl"),
    ], CHECK_MINUTES, env)


def main(argv=None):
    folder = run_folder(argv)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    start = time.monotonic()

    results, logs = orfs(folder, flow_home)
    for name in ("6_final.v", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    routing, antennas = routing_violations(logs)
    layout = layout_violations(folder, flow_home, results / "6_final.gds")

    # Setup and hold at both Liberty corners, on the flow's extracted SPEF
    electrical = 0
    constraints = 0
    setup = []
    hold = []
    for corner in ("slow", "fast"):
        names = ["setup_slack_ns", "hold_slack_ns", "constraint_problems"]
        names += [f"{check}_violations" for check in ELECTRICAL]
        found = figures(sta(folder, flow_home, results, "setup_hold", corner), names, f"sta_{corner}")
        setup.append(found["setup_slack_ns"])
        hold.append(found["hold_slack_ns"])
        electrical += sum(int(found[f"{check}_violations"]) for check in ELECTRICAL)
        constraints += int(found["constraint_problems"])
        print(f"# {corner}: setup {found['setup_slack_ns']:.3f} ns, hold {found['hold_slack_ns']:.3f} ns")

    idle = figures(sta(folder, flow_home, results, "idle", "typical"),
                   ["idle_current_na", "idle_leakage_w"], "sta_typical")

    violations = routing + antennas + layout + electrical + constraints
    print(f"# violations: routing {routing}, antenna {antennas}, KLayout deck {layout}, "
          f"electrical {electrical}, constraint problems {constraints}")
    print(f"# idle: leakage {idle['idle_leakage_w'] * 1e9:.2f} nW at 1.2 V, typical Liberty")
    print(f"# flow and checks took {time.monotonic() - start:.0f} s on {CORES} threads")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"idle_current_na = {idle['idle_current_na']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
