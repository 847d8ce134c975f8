# ============================================================================
# ktc.py  sampled kT/C noise sources and their check against .noise
# ============================================================================
import math
import re
from pathlib import Path

from . import kit as kitmod

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    pass


def sigma(capacitance, temp_c):
    """Standard deviation of the charge noise sampled on a capacitor, V."""
    if capacitance <= 0:
        raise NoiseError(f"capacitance {capacitance} must be positive")
    if temp_c <= -273.15:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def sources(nodes, capacitance, temp_c, period):
    """One trrandom source for each sampled node, held for one clock.

    trnoise is not used: in ngspice 45 it ignores the seed."""
    if not nodes:
        raise NoiseError("no sampled node")
    if period <= 0:
        raise NoiseError(f"clock period {period} must be positive")
    value = sigma(capacitance, temp_c)
    lines = [f"* kT/C of {capacitance * 1e15:.1f} fF at {temp_c:g} C: sigma {value * 1e6:.2f} uV"]
    for node in nodes:
        lines.append(f"vktc_{node} {node}_ktc {node} dc 0 trrandom(2 {period:.6g} 0 "
                     f"{value:.6g} 0)")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Switch and capacitor in ngspice .noise
# ----------------------------------------------------------------------------
SWITCH_DECK = """kT/C of an on switch
.lib cornerMOShv.lib mos_tt
.temp {temp}
vin in 0 dc {vcm} ac 1
vg g 0 dc {vdd}
xsw in g out 0 sg13_hv_nmos w={w}u l={l}u ng=1
cs out 0 {cap}
.control
set num_threads=1
noise v(out) vin dec 40 1 1e13
print noise2.onoise_total
let negative = vecmin(noise1.onoise_spectrum)
print negative
quit
.endc
.end
"""


def switch_noise(run_dir, capacitance, temp_c, vdd=3.3, width=1.0, length=0.45,
                 kit="ihp-sg13g2"):
    """Integrated output noise of an on NMOS switch charging a capacitor, V rms."""
    run = kitmod.prepare_run_dir(Path(run_dir), kit)
    deck = run / "switch_noise.sp"
    deck.write_text(SWITCH_DECK.format(temp=temp_c, vcm=vdd / 2, vdd=vdd, w=width, l=length,
                                       cap=f"{capacitance:.6g}"))
    text = kitmod.run_ngspice(deck, run, kit)
    total = re.search(r"onoise_total\s*=\s*(\S+)", text)
    lowest = re.search(r"negative\s*=\s*(\S+)", text)
    if not total or not lowest:
        raise NoiseError(f"ngspice printed no noise total in {run}")
    if float(lowest.group(1)) < 0:
        raise NoiseError("the switch gives negative noise in its on state")
    return float(total.group(1))
