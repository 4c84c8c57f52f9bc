from pathlib import Path

import pytest

from dervish import corners, records

RECORD_CASES = Path(__file__).resolve().parent / "cases" / "records"


def test_names_follow_the_configuration(run_module):
    result = run_module("dervish.corners", "tests/cases/five_corners.toml")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "tt,ss_cold,ss_hot,ff_cold,ss_hot_bcs\n"
    result = run_module("dervish.corners", "tests/cases/corner_order.toml", "--separator", " ")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ff_cold ss_hot_bcs tt\n"


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'tt'\n"])
def test_missing_or_garbled_configuration_fails(tmp_path, run_module, text):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    result = run_module("dervish.corners", config)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_configuration_without_corners_fails(run_module):
    config = RECORD_CASES / "no_corners.toml"
    result = run_module("dervish.corners", config)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "names no corners" in result.stderr
    with pytest.raises(records.RecordError, match="names no corners"):
        corners.names(config)


# Corner lists for make, through the includes

@pytest.mark.parametrize("config, separator, printed", [
    ("crossings.toml", ",", "hot,cold"),
    ("p1db.toml", " ", "hot cold")])
def test_corner_names_follow_the_includes(run_module, config, separator, printed):
    result = run_module("dervish.corners", RECORD_CASES / config, "--separator", separator)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{printed}\n"
