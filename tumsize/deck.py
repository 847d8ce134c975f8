# ============================================================================
# deck.py  bench decks at a corner, run outside sign-off
# ============================================================================
import re
import tomllib
from pathlib import Path

from . import kit as kitmod

LIMITS = Path("signoff/mod2.limits.toml")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DeckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
def read_corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no limits file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise DeckError(f"{path}: {err}") from err
    corners = {item["name"]: item for item in data.get("corner", [])}
    if not corners:
        raise DeckError(f"{path} names no corner")
    return corners


def header(corner, kit="ihp-sg13g2"):
    models = kitmod.kit_dir(kit) / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise DeckError(f"corner {corner.get('name')}: unknown process {process!r}")
    return [f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
            f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def bench_deck(bench, cells, corner, kit="ihp-sg13g2"):
    """The bench with the corner's models and the given cell netlists in place of its own."""
    lines = Path(bench).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise DeckError(f"{bench} has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    included = []
    for path in cells:
        if not Path(path).is_file():
            raise DeckError(f"no netlist {path}")
        included.append(f".include {Path(path).resolve()}")
    return "\n".join([lines[0], *header(corner, kit), *included, *body]) + "\n"


def figures(text):
    """Every 'name = number' line, in print order; a line of that form with no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as err:
            raise DeckError(f"figure {name} is not a number: {line.strip()!r}") from err
        found.setdefault(name, []).append(number)
    return found


def run_bench(bench, cells, corner, run_dir, kit="ihp-sg13g2"):
    run_dir = kitmod.prepare_run_dir(run_dir, kit)
    deck = run_dir / "run.sp"
    deck.write_text(bench_deck(bench, cells, corner, kit))
    return figures(kitmod.run_ngspice(deck, run_dir, kit))
