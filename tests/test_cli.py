# ============================================================================
# test_cli.py  command-line parsing and refusals
# ============================================================================
import pytest

from tumsize import cli

from conftest import ROOT


def parse(argv):
    parser = cli.make_parser()
    return parser.parse_args(cli.join_option_values(argv, cli.VALUE_OPTIONS))


# ----------------------------------------------------------------------------
# The documented lut command line
# ----------------------------------------------------------------------------
def test_documented_lut_line_reads_three_temperatures():
    args = parse(["lut", "--device", "sg13_hv_nmos", "--corners", "mos_tt,mos_ss,mos_ff",
                  "--temps", "-20,27,85"])
    assert cli.number_list(args.temps, "temps") == [-20.0, 27.0, 85.0]
    assert cli.split_list(args.corners, "corners") == ["mos_tt", "mos_ss", "mos_ff"]


def test_single_negative_temperature():
    args = parse(["lut", "--device", "sg13_hv_nmos", "--temps", "-20"])
    assert cli.number_list(args.temps, "temps") == [-20.0]


@pytest.mark.parametrize("text", ["-20,,85", ",27", "27,", "", "a,27"])
def test_garbled_lists_are_refused(text):
    with pytest.raises(cli.UsageError):
        cli.number_list(text, "temps")


def test_missing_value_is_refused():
    with pytest.raises(SystemExit) as caught:
        parse(["lut", "--device", "sg13_hv_nmos", "--temps"])
    assert caught.value.code == 2


def test_option_name_is_not_taken_as_a_value():
    with pytest.raises(SystemExit):
        parse(["lut", "--device", "--temps", "27"])


# ----------------------------------------------------------------------------
# Refusals before any simulation: one line, non-zero exit, no table
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("argv, words", [
    (["--device", "sg13_hv_xmos"], "unknown device"),
    (["--device", "sg13_hv_nmos", "--corners", "mos_xx"], "unknown corner"),
    (["--device", "sg13_hv_nmos", "--temps", "-20,,85"], "not a comma-separated list"),
    (["--device", "sg13_hv_nmos", "--temps", "27,27"], "given twice"),
    (["--device", "sg13_hv_nmos", "--kit", "nokit"], "nokit"),
])
def test_lut_refusals(tmp_path, capsys, argv, words):
    out = tmp_path / "lut"
    code = cli.main(["lut", *argv, "--out", str(out)])
    error = capsys.readouterr().err.strip()
    assert code != 0
    assert words in error
    assert len(error.splitlines()) == 1
    assert not out.exists() or not any(out.glob("*.npz"))


def test_size_refuses_a_garbled_spec(tmp_path, capsys):
    code = cli.main(["size", "ota", str(ROOT / "tests/cases/spec_syntax.toml"),
                     "--out", str(tmp_path)])
    assert code != 0
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


def test_size_refuses_an_unknown_cell(tmp_path, capsys):
    code = cli.main(["size", "decimator", str(ROOT / "specs/motion_adc.toml"),
                     "--out", str(tmp_path)])
    assert code != 0
    assert "the cells are" in capsys.readouterr().err
    assert not (tmp_path / "sizing.json").exists()


def test_mod2_needs_its_cells_sized_first(tmp_path, capsys):
    code = cli.main(["size", "mod2", str(ROOT / "specs/motion_adc.toml"),
                     "--out", str(tmp_path)])
    assert code != 0
    assert "sizing.json" in capsys.readouterr().err


def test_fast_start_belongs_to_the_bias(tmp_path, capsys):
    code = cli.main(["size", "ota", "--fast-start", str(ROOT / "specs/motion_adc.toml"),
                     "--out", str(tmp_path)])
    assert code != 0
    assert "--fast-start" in capsys.readouterr().err
