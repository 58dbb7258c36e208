# ==============================================================================
# test_noise_source.py  Known answers for the noise bench's source and F
# ==============================================================================

import re
from pathlib import Path

import pytest

import deck
import measure

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = (27, 85, -40)


def bench_lines(fixture, noise):
    """The fixture's source resistor, and the noise bench's analysis and F lines."""
    found = []
    for text, pattern in ((fixture, r"^rs\s.*$"), (noise, r"^\s*noise\s.*$"), (noise, r"^\s*let nf = .*$")):
        lines = re.findall(pattern, text, re.M)
        if len(lines) != 1:
            raise measure.MeasureError(f"{len(lines)} lines match {pattern!r}, not one")
        found.append(lines[0].strip())
    return found


def noise_figure_db(tmp_path, two_port, temp, fixture=None, noise=None):
    """The bench's source and arithmetic around a two-port between in and
    ground, whose node in drives tank through an ideal gain of 10."""
    fixture = fixture if fixture is not None else (ROOT / "benches/fixture.sp").read_text()
    noise = noise if noise is not None else (ROOT / "benches/noise.sp").read_text()
    source, analysis, arithmetic = bench_lines(fixture, noise)
    text = f"""* noise bench source at {temp} C
.temp {temp}
vsrc  src 0 dc 0 ac 1
{source}
{two_port}
etank tank 0 in 0 10
.control
{analysis}
{arithmetic}
echo "nf_db = $&nf"
.endc
.end
"""
    return measure.figures(deck.run(text, tmp_path, f"source_{temp}"), ["nf_db"])["nf_db"]


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_noiseless_two_port_reads_0_db(tmp_path, temp):
    assert noise_figure_db(tmp_path, "rdut in 0 50 noisy=0", temp) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_matched_resistor_at_290_k_reads_3_01_db(tmp_path, temp):
    # dtemp lifts the resistor from the circuit's temperature to 290 K
    two_port = f"rdut in 0 50 dtemp={290 - 273.15 - temp:.2f}"
    assert noise_figure_db(tmp_path, two_port, temp) == pytest.approx(10 * 0.30103, abs=0.01)


def test_matched_resistor_at_the_circuit_temperature(tmp_path):
    # 358.15 K against the 290 K source: F = 1 + 358.15/290
    assert noise_figure_db(tmp_path, "rdut in 0 50", 85) == pytest.approx(3.4927, abs=0.01)


def test_fixture_without_its_source_fails(tmp_path):
    fixture = re.sub(r"^rs\s.*$", "", (ROOT / "benches/fixture.sp").read_text(), flags=re.M)
    with pytest.raises(measure.MeasureError):
        noise_figure_db(tmp_path, "rdut in 0 50 noisy=0", 27, fixture=fixture)


def test_noise_bench_without_its_arithmetic_fails(tmp_path):
    noise = re.sub(r"^\s*let nf = .*$", "", (ROOT / "benches/noise.sp").read_text(), flags=re.M)
    with pytest.raises(measure.MeasureError):
        noise_figure_db(tmp_path, "rdut in 0 50 noisy=0", 27, noise=noise)
