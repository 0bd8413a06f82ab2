import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_units import NetlistError, merge  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_units.py"

UNITS = [
    ".subckt core a b vdd",
    "X0 a g s vdd sg13_hv_pmos ad=1p pd=4u as=3p ps=8u w=1u l=10u",
    "X1 s g a vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=1u l=10u",
    "X2 a g s vdd sg13_hv_pmos ad=2p pd=6u as=2p ps=6u w=1u l=10u",
    "X3 a g s vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=2u",
    "C0 a b 1f",
    ".ends",
]


def devices(lines):
    return [line.split() for line in lines if line.startswith("Xmerged")]


def test_parallel_units_become_one_device():
    merged, units, count = merge(UNITS)
    assert (units, count) == (4, 2)
    first, second = devices(merged)
    assert first[1:6] == ["a", "g", "s", "vdd", "sg13_hv_pmos"]
    assert "m=3" in first and "m=1" in second
    assert "l=10u" in first and "l=2u" in second


def test_swapped_drain_keeps_total_areas():
    merged, _, _ = merge(UNITS)
    first = dict(word.split("=") for word in devices(merged)[0][6:])
    # drain a: 1p, 1p (swapped from as), 2p; source s: 3p, 3p, 2p
    assert float(first["ad"]) == pytest.approx(4e-12 / 3)
    assert float(first["as"]) == pytest.approx(8e-12 / 3)
    assert float(first["pd"]) == pytest.approx(14e-6 / 3)


def test_other_lines_are_kept_in_place():
    merged, _, _ = merge(UNITS)
    assert merged[0] == ".subckt core a b vdd"
    assert "C0 a b 1f" in merged
    assert merged[-1] == ".ends"


def test_device_with_m_is_refused():
    with pytest.raises(NetlistError):
        merge(["X0 a g s vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=2u m=2"])


def test_garbled_value_is_refused():
    with pytest.raises(NetlistError):
        merge(["X0 a g s vdd sg13_hv_pmos ad=1x pd=4u as=1p ps=4u w=1u l=2u"])


def test_command_fails_on_missing_and_empty_files(tmp_path):
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out")],
                             capture_output=True, text=True)
    assert missing.returncode == 2
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt core a\n.ends\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("\n".join(UNITS) + "\n")
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "transistors = 4" in result.stdout and "merged_devices = 2" in result.stdout
    assert len(devices(target.read_text().splitlines())) == 2
