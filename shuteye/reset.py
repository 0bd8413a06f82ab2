"""Reset test: outputs of the test-mode logic after reset from an unknown start, RTL and gate level."""
import os
import re
import sys
from pathlib import Path

from shuteye.logic import RTL, BenchError, compile_bench, run_folder, source, stdcell_models, tool

BENCH = "benches/testmode_reset_tb.sv"
TOP = "testmode_reset_tb"
LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

_DONE = re.compile(r"^done unknown_outputs (\d+) answers (\d+) value (\d+) time_ms ([0-9.]+)$")


def liberty():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise BenchError("FLOW_HOME is not set")
    path = Path(flow) / LIBERTY
    if not path.is_file():
        raise BenchError(f"no {path}")
    return str(path)


def synthesise(folder):
    """Gate-level netlist of the RTL on sg13g2_stdcell at the typical corner."""
    lib = liberty()
    netlist = folder / "shuteye_testmode_gates.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {lib}",
        f"read_slang {source(RTL)}",
        "synth -top shuteye_testmode -flatten",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$*",
        f"stat -liberty {lib}",
        f"write_verilog -noattr -noexpr {netlist}",
        "",
    ]))
    tool(folder, "synth", ["yosys", "-q", "-l", str(folder / "synth_yosys.log"), "-s", str(script)])
    return netlist


def parse(name, text):
    """Unknown outputs and the count sent after release, from the bench's one line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not (match := _DONE.match(lines[0])):
        raise BenchError(f"{name}: expected one closing line, got {lines[:3]!r}")
    unknown, answers, value = (int(match.group(index)) for index in (1, 2, 3))

    # A run in which no count came out never drove the shift path
    if answers != 1:
        raise BenchError(f"{name}: {answers} answers after reset, expected one")
    return unknown, value


def unknowns(folder, name, design):
    image = compile_bench(folder, name, TOP, [source(BENCH), design, *stdcell_models()])
    unknown, value = parse(name, tool(folder, name, ["vvp", "-n", str(image)]))
    print(f"# {name}: count {value} after release")
    return unknown


def main(argv=None):
    folder = run_folder(argv, "Reset test of the test-mode logic, RTL and gate level.")
    rtl = unknowns(folder, "reset_rtl", source(RTL))
    gates = unknowns(folder, "reset_gates", str(synthesise(folder)))
    print(f"unknown_outputs = {rtl + gates}")
    print(f"rtl_unknown_outputs = {rtl}")
    print(f"gate_unknown_outputs = {gates}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
