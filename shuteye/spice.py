"""ngspice runs of the command benches, which include signoff's header and netlist."""
import glob
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_OSDI = ROOT / "build/model/shuteye_osc.osdi"

_FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def stdcells():
    return os.path.join(environment("PDK_ROOT"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def spiceinit(folder, model=False):
    """ngspice reads .spiceinit from the folder it runs in."""
    models = sorted(glob.glob(os.path.join(environment("PDK_ROOT"),
                                           "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not models:
        raise BenchError("no OSDI models under PDK_ROOT")
    if model:
        if not MODEL_OSDI.is_file():
            raise BenchError(f"{MODEL_OSDI} is missing; run make model")
        models.append(str(MODEL_OSDI))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def header(keep_supply=True):
    """The corner's models and options; supply and temperature kept or dropped."""
    kept = []
    for line in Path(environment("SIGNOFF_HEADER")).read_text().splitlines():
        word = line.split()[:2]
        if not keep_supply:
            if word and word[0].lower() == ".temp":
                continue
            if len(word) == 2 and word[0].lower() == ".param" and word[1].split("=")[0] in ("vdd", "vddl"):
                continue
        kept.append(line)
    return "\n".join(kept)


def osc_circuit():
    """benches/osc.sp without its title, includes, code, analysis and .end."""
    lines = (ROOT / "benches/osc.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        text = line.strip().lower()
        if text == ".control":
            return "\n".join(body)
        if text.startswith(".include") or text.startswith(".param code"):
            continue
        body.append(line)
    raise BenchError("benches/osc.sp has no .control block")


# A run that stops with 'timestep too small' is run once more with the step
# held to 50 ns, which costs about six times the run time. ngspice names the
# reference's pnpMPA in these stops only because it is the one device of the
# netlist with a convergence test of its own (design notes, Stops named after
# the PNP).
RETRY_STEP = "50n"


def run_retried(folder, name, deck, names):
    """Figures of the first run that prints every name; deck(step) writes each run."""
    for attempt, step in enumerate(("1u", RETRY_STEP)):
        tag = name if attempt == 0 else f"{name}_retry"
        found = run(folder, tag, deck(step))
        if found is not None and all(key in found for key in names):
            if attempt:
                print(f"# {name}: finished on the retry with a {RETRY_STEP}s step limit", flush=True)
            return {key: number(found, key, tag) for key in names}
    raise BenchError(f"{name}: no {', '.join(names)} after one retry (see {name}*.log)")


def osc_includes():
    return [f".include {environment('SIGNOFF_NETLIST')}",
            f".include {stdcells()}",
            f".include {ROOT / 'circuits/shuteye_osc.spice'}",
            f".include {ROOT / 'benches/clk_load.spice'}"]


def run(folder, name, deck, timeout=1800):
    """Run a deck; its figures, or None when ngspice failed."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None
    return figures(result.stdout)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def number(found, name, where):
    """A figure as a finite float, or BenchError."""
    if name not in found:
        raise BenchError(f"{where}: no '{name} = ...' line")
    try:
        value = float(found[name])
    except ValueError:
        raise BenchError(f"{where}: '{name} = {found[name]}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{where}: {name} is {found[name]}")
    return value
