# ==============================================================================
# test_package.py  The ac bench simulates the IP behind its package
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

import measure

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CELLS = ("lna_core", "tune_bank", "env_detector", "track_hold", "strongarm")
NAMES = ("package_vdd_nh", "package_vss_nh")
CHECK_END = "* end of the package check"

# the bondwires of the board, 1 nH to vdd and a 0.3 nH downbond
VDD_NH = 1.0
VSS_NH = 0.3


def ac_deck_with_package_check(fixture_text):
    """benches/ac.sp with the schematic cells at tt, its .control cut after
    the package check, and the given text in place of benches/fixture.sp."""
    text = (ROOT / "benches/ac.sp").read_text()
    if CHECK_END not in text:
        raise AssertionError("benches/ac.sp has no package check")
    text = text[:text.index(CHECK_END)] + ".endc\n.end\n"
    text = text.replace(".include benches/fixture.sp", fixture_text)
    text = re.sub(r"^\.include (\S+)$", lambda match: f".include {ROOT / match[1]}", text, flags=re.M)
    header = [f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ",
              f".lib {MODELS}/cornerCAP.lib cap_typ", ".temp 27", ".param vdd=1.2 coil=1.0",
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    header += [f".include {ROOT}/cells/{cell}.sp" for cell in CELLS]
    title, rest = text.split("\n", 1)
    return "\n".join([title, *header, rest])


def package_figures(tmp_path, fixture_text):
    init = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = tmp_path / "package.sp"
    deck.write_text(ac_deck_with_package_check(fixture_text))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    if done.returncode != 0:
        raise measure.MeasureError(f"ngspice exit {done.returncode}")
    return measure.figures(done.stdout + done.stderr, NAMES)


def supply_pins(fixture_text):
    """The last two nodes of the IP's instance line, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", fixture_text)
    line = next(line for line in joined.splitlines() if line.startswith("xdut"))
    return line.split()[-3:-1]


FIXTURE = (ROOT / "benches/fixture.sp").read_text()


def test_ip_rails_are_the_package_side():
    assert supply_pins(FIXTURE) == ["vdd_ip", "vss_ip"]
    assert re.search(r"^xpkg\s+vdd 0 vdd_ip vss_ip package\s*$", FIXTURE, re.M)


def test_bondwires_read_their_inductance(tmp_path):
    found = package_figures(tmp_path, FIXTURE)
    assert found["package_vdd_nh"] == pytest.approx(VDD_NH, rel=0.01)
    assert found["package_vss_nh"] == pytest.approx(VSS_NH, rel=0.01)


def test_check_fails_without_the_package(tmp_path):
    bare = re.sub(r"^xpkg .*$", "", FIXTURE, flags=re.M).replace("vdd_ip", "vdd").replace("vss_ip", "0")
    assert supply_pins(bare) == ["vdd", "0"]
    with pytest.raises(measure.MeasureError):
        package_figures(tmp_path, bare)


def test_swapped_bondwires_are_seen(tmp_path):
    # the 0.3 nH on vdd and 1 nH on vss must not read as the board's values
    swapped = FIXTURE.replace("vdd_ip vss_ip package", "vdd_ip vss_ip package l_vdd=0.3n l_vss=1n")
    found = package_figures(tmp_path, swapped)
    assert found["package_vdd_nh"] == pytest.approx(VSS_NH, rel=0.01)
    assert found["package_vss_nh"] == pytest.approx(VDD_NH, rel=0.01)
