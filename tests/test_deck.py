# ==============================================================================
# test_deck.py  The code sweep's control lines set the right bits
# ==============================================================================

import math
import re
import subprocess

import pytest

import deck
import measure

LINE = re.compile(r"let level_(c[0-3]i) = @vdd\[dc\]\*\((.+)\)$")


def levels(code, vdd):
    """Evaluate the let lines of code_alter_lines as ngspice would."""
    found = {}
    for line in deck.code_alter_lines().splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = vdd * eval(match.group(2), {"floor": math.floor, "code": code})
    return found


@pytest.mark.parametrize("code", range(16))
def test_levels_are_the_bits_of_the_code(code):
    got = levels(code, 1.08)
    assert set(got) == {"c3i", "c2i", "c1i", "c0i"}
    for weight, name in zip((8, 4, 2, 1), ("c3i", "c2i", "c1i", "c0i")):
        assert got[name] == pytest.approx(1.08 * ((code // weight) % 2))


def test_most_significant_bit_first():
    # code 8 sets c3i alone, code 1 c0i alone: a swapped order fails here
    assert levels(8, 1.2) == pytest.approx({"c3i": 1.2, "c2i": 0, "c1i": 0, "c0i": 0})
    assert levels(1, 1.2) == pytest.approx({"c3i": 0, "c2i": 0, "c1i": 0, "c0i": 1.2})


def test_every_level_is_altered_on_its_source():
    lines = deck.code_alter_lines().splitlines()
    for name in ("c3i", "c2i", "c1i", "c0i"):
        assert f"  alter v{name} dc = $&level_{name}" in lines


def run_on_code_sources(tmp_path, name, circuit, control):
    """ngspice's output for the code sources on four resistors at 1.2 V,
    with the given circuit lines and control lines."""
    text = f"""* {name}
.param vdd=1.2 code=0
vdd vdd 0 {{vdd}}
{deck.code_sources()}
r3 c3i 0 1k
r2 c2i 0 1k
r1 c1i 0 1k
r0 c0i 0 1k
{circuit}
.control
{control}
.endc
.end
"""
    path = tmp_path / f"{name.replace(' ', '_')}.sp"
    path.write_text(text)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True).stdout


def test_sweep_in_ngspice_sets_the_code(tmp_path):
    """ngspice itself runs the sweep on four resistors and echoes the levels."""
    control = f"""let code = 0
while code < 16
  set code_now = "$&code"
{deck.code_alter_lines()}
  op
  let word = 8*v(c3i)/1.2 + 4*v(c2i)/1.2 + 2*v(c1i)/1.2 + v(c0i)/1.2
  echo "word_$code_now = $&word"
  let code = $code_now + 1
end"""
    output = run_on_code_sources(tmp_path, "code sweep", "", control)
    words = dict(re.findall(r"word_(\d+) = ([-\d.e+]+)", output))
    assert len(words) == 16, output[-2000:]
    for code, word in words.items():
        assert float(word) == pytest.approx(int(code), abs=1e-6)


def test_gain_sweep_reads_the_tank_against_the_ip_vss(tmp_path):
    """A tank of 1 V on an IP vss of 0.5 V (in phase) is 0.5 V to the mixer,
    0 dB against the 0.5 V reference, where the board's ground would read
    6 dB; the edges' tilt is zero because the sources are flat."""
    circuit = "vt tank 0 dc 0 ac 1\nvs vss_ip 0 dc 0 ac 0.5"
    output = run_on_code_sources(tmp_path, "gain sweep reference", circuit, deck.gain_sweep_control(2.40e9, 2.48e9))
    values = measure.figures(output, deck.gain_sweep_names())
    for code in range(16):
        assert values[f"gmid_{code}"] == pytest.approx(0.0, abs=1e-6)
        assert values[f"glow_{code}"] - values[f"ghigh_{code}"] == pytest.approx(0.0, abs=1e-9)
