# ============================================================================
# conftest.py  shared paths and fixtures of the tests
# ============================================================================
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "mod2"
LUT = ROOT / "build" / "lut"


@pytest.fixture
def lut_tables():
    tables = [LUT / f"{device}.mos_tt.npz" for device in ("sg13_hv_nmos", "sg13_hv_pmos")]
    missing = [str(path) for path in tables if not path.is_file()]
    if missing:
        pytest.fail(f"tables missing, run make lut: {missing}")
    return tables


@pytest.fixture
def tables(lut_tables):
    from tumsize import lut

    return (lut.Table(LUT / "sg13_hv_nmos.mos_tt.npz"), lut.Table(LUT / "sg13_hv_pmos.mos_tt.npz"))


@pytest.fixture(scope="module")
def corner_tables():
    from tumsize.size import switches

    paths = [LUT / f"sg13_hv_{kind}mos.{corner}.npz" for kind in "np"
             for corner in switches.TABLE_CORNERS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"tables missing, run make lut: {missing}")
    return switches.load_tables(LUT)


@pytest.fixture
def design():
    from tumsize.spec import read_design

    return read_design(ROOT / "specs/motion_adc.toml")


@pytest.fixture
def sized_build():
    if not (BUILD / "sizing.json").is_file():
        pytest.fail("no build/mod2/sizing.json, run make size")
    return BUILD


@pytest.fixture
def pdk():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"])


# ----------------------------------------------------------------------------
# Study figures, printed after the run
# ----------------------------------------------------------------------------
STUDIES = []


@pytest.fixture
def study():
    return STUDIES


def pytest_terminal_summary(terminalreporter):
    if STUDIES:
        terminalreporter.section("study figures")
        for line in STUDIES:
            terminalreporter.write_line(line)
