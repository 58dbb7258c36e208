# ==============================================================================
# test_gate_ohm.py  Known answers for layout/gate_ohm.py
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "gate_ohm.py"
_spec = importlib.util.spec_from_file_location("gate_ohm", SCRIPT)
gate_ohm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gate_ohm)

# Two fingers behind 2 ohm of gate wiring, their sources 1 ohm from the port,
# the second finger extracted with its diffusions the other way round.
EXTRACTED = """* lna_core, extracted
.subckt lna_core rf_in rf_s tank iref wake vdd vss
X7 rf_in__t0 gate__p cap_cmim l=22.5u w=22.5u
Rw0 gate__p gate__a 2.0
Rw1 rf_s rf_s__b 1.0
X1 drain1 gate__a rf_s__b vss sg13_lv_nmos w=2.5u l=0.13u rfmode=1
X2 rf_s__b gate__a drain1
+ vss sg13_lv_nmos w=2.5u l=0.13u rfmode=1
X3 tank vdd drain1 vss sg13_lv_nmos w=2.5u l=0.13u rfmode=1
.ends lna_core
"""


def show(values, instance="xdut.xcore"):
    """ngspice's show table, three devices a block, names cut at 21."""
    names = [f"n.{instance}.{name}.nsg13_lv_nmos"[:21] for name in values]
    rows = []
    items = list(values.items())
    for start in range(0, len(items), 3):
        block = items[start:start + 3]
        rows.append(" device " + " ".join(names[start:start + len(block)]))
        rows.append("  model " + " ".join("sg13g2_lv_nmos" for _ in block))
        rows.append("     rg " + " ".join(str(value) for _, value in block))
        rows.append("")
    return "\n".join(rows)


def test_extracted_known_answer():
    count, gate, source = gate_ohm.gate_and_source(EXTRACTED, show({"x1": 10.0, "x2": 30.0, "x3": 99.0}))
    assert count == 2
    assert gate == pytest.approx(2.0 + 10.0 * 30.0 / 40.0, rel=1e-6)
    assert source == pytest.approx(1.0, rel=1e-5)


def test_finger_values_in_both_orders():
    first = gate_ohm.gate_and_source(EXTRACTED, show({"x1": 10.0, "x2": 50.0}))
    second = gate_ohm.gate_and_source(EXTRACTED, show({"x2": 10.0, "x1": 50.0}))
    assert first[1] == pytest.approx(second[1], rel=1e-9)
    assert first[1] == pytest.approx(2.0 + 500.0 / 60.0, rel=1e-6)


def test_schematic_units_in_parallel():
    units = "\n".join(f"xm1_{unit:02d} drain1 gate rf_s vss sg13_lv_nmos w=17.5u l=0.13u ng=7 rfmode=1"
                      for unit in range(16))
    netlist = f".subckt lna_core rf_in rf_s tank iref wake vdd vss\nxcblock rf_in gate cap_cmim w=45u l=45u\n{units}\n.ends\n"
    count, gate, source = gate_ohm.gate_and_source(netlist, show({f"xm1_{unit:02d}": 46.4 for unit in range(16)}))
    assert count == 16
    assert gate == pytest.approx(2.9, rel=1e-6)
    assert source < 1e-5


def test_spice_suffixes():
    assert gate_ohm.spice_number("2k") == pytest.approx(2000.0)
    assert gate_ohm.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert gate_ohm.spice_number("3m") == pytest.approx(3e-3)
    assert gate_ohm.spice_number("0.0342268") == pytest.approx(0.0342268)


def test_other_instance_path():
    _, gate, _ = gate_ohm.gate_and_source(EXTRACTED, show({"x1": 10.0, "x2": 30.0}, "xdut"), "xdut")
    assert gate == pytest.approx(9.5, rel=1e-6)


def run(tmp_path, netlist, table):
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "show.txt").write_text(table)
    return subprocess.run([sys.executable, str(SCRIPT), "cells.spice", "show.txt"],
                          cwd=tmp_path, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run(tmp_path, EXTRACTED, show({"x1": 10.0, "x2": 30.0}))
    assert result.returncode == 0
    assert "m1_fingers = 2" in result.stdout
    assert "m1_gate_ohm = 9.5" in result.stdout


@pytest.mark.parametrize("netlist, table", [
    (EXTRACTED, show({"x1": 10.0})),                                # a finger missing
    (EXTRACTED, show({"x1": 10.0, "x2": "?????????"})),             # value not printed
    (EXTRACTED.replace("lna_core", "other_cell"), show({"x1": 1})),  # no lna_core
    (EXTRACTED.replace("gate__a 2.0", "gate__a two"), show({"x1": 10.0, "x2": 30.0})),  # bad value
    (EXTRACTED.replace("Rw0 gate__p gate__a 2.0", ""), show({"x1": 10.0, "x2": 30.0})),  # gate cut
])
def test_garbled_input_fails(tmp_path, netlist, table):
    result = run(tmp_path, netlist, table)
    assert result.returncode == 2
    assert "m1_gate_ohm" not in result.stdout


def test_cut_name_fails(tmp_path):
    table = " device n.xdut.xcore.x123456\n     rg 10\n"
    result = run(tmp_path, EXTRACTED, table)
    assert result.returncode == 2


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "none.spice", "none.txt"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 2
