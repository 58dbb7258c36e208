# ==============================================================================
# deck.py  Deck assembly and ngspice runs for the command benches
# ==============================================================================

import os
import subprocess
import time
from pathlib import Path

import measure

# the raw logic inputs of benches/fixture.sp, in the order of logic_buffers
LOGIC_INPUTS = ("c3i", "c2i", "c1i", "c0i", "hsi", "rgi", "toi", "tli", "thi", "sli", "sti", "cei")


def preamble(root, title):
    """Title, the corner's header and cells, and the board with the IP."""
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {root}/{path}" for path in ("benches/board.sp", "cells/balsa.sp", "benches/fixture.sp")]
    return "\n".join(lines) + "\n"


def cosim(root):
    """The co-simulation wrapper, with the project's root put in its image path."""
    return (Path(root) / "benches/cal_sar_cosim.sp").read_text().replace("$ROOT", str(root))


def code_sources(prefix="v"):
    """DC sources that set the four code inputs from the parameter code.

    A sweep over the codes alters them (code_alter_lines) rather than
    changing code and resetting the extracted netlist.
    """
    return "\n".join([
        f"{prefix}c3i c3i 0 {{vdd*floor(code/8)}}",
        f"{prefix}c2i c2i 0 {{vdd*(floor(code/4)-2*floor(code/8))}}",
        f"{prefix}c1i c1i 0 {{vdd*(floor(code/2)-2*floor(code/4))}}",
        f"{prefix}c0i c0i 0 {{vdd*(code-2*floor(code/2))}}",
    ])


def code_alter_lines(prefix="v", indent="  "):
    """Control lines that set code_sources to the bits of the vector code,
    with the supply read from the source vdd."""
    bits = {"c3i": "floor(code/8)", "c2i": "floor(code/4)-2*floor(code/8)",
            "c1i": "floor(code/2)-2*floor(code/4)", "c0i": "code-2*floor(code/2)"}
    lines = []
    for name, bit in bits.items():
        lines.append(f"{indent}let level_{name} = @vdd[dc]*({bit})")
        lines.append(f"{indent}alter {prefix}{name} dc = $&level_{name}")
    return "\n".join(lines)


def run(text, folder, name):
    """Write and run one deck in folder; its log text, or MeasureError.

    No time limit is set here: the bench's own minutes in the sign-off
    configuration bound the whole command.
    """
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    log, errors = Path(folder) / f"{name}.log", Path(folder) / f"{name}.err"
    began = time.time()
    # stderr goes to a file of its own, because ngspice's notes on it would
    # otherwise land in the middle of echoed figure lines
    with open(log, "w") as output, open(errors, "w") as error_output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=error_output)
    print(f"# {name}: ngspice exit {result.returncode} after {time.time() - began:.0f} s")
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name}, see {log} and {errors}")
    return log.read_text(errors="replace") + "\n" + errors.read_text(errors="replace")


def gain_sweep_control(low, high):
    """Control lines that echo the gain at low, mid-band and high for each code.

    The tank is read against the IP's own vss, as the mixer on the same die
    reads it: behind the package, the chip's vss carries M1's current back
    from the board, and against the board's ground the tilt read about
    0.1 dB higher, which put every crossing 0.4 code low.

    Only the tank and vss_ip are kept, and the code sources are altered
    between sweeps: with every vector kept and a reset for each code, the
    extracted netlist's AC sweep of the ac bench passed 7 GB.
    """
    return f"""save tank vss_ip
let code = 0
while code < 16
  set code_now = "$&code"
{code_alter_lines()}
  ac lin 3 {low} {high}
  let gain = db((v(tank) - v(vss_ip))/0.5)
  let g_low = gain[0]
  let g_mid = gain[1]
  let g_high = gain[2]
  echo "glow_$code_now = $&g_low"
  echo "gmid_$code_now = $&g_mid"
  echo "ghigh_$code_now = $&g_high"
  let code = $code_now + 1
end"""


def gain_sweep_names():
    return [f"{edge}_{code}" for code in range(16) for edge in ("glow", "gmid", "ghigh")]
