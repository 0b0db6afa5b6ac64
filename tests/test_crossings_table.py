import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def build(values_name):
    config = tomllib.loads((CASES / "crossings_config.toml").read_text())
    rows, corners = crossings_table.limits(config)
    found = crossings_table.values((CASES / values_name).read_text().splitlines())
    return crossings_table.table(rows, corners, found, values_name)


def entries(text):
    blocks = text.split("   * - ")[2:]
    return [[field.strip() for field in block.split("\n     - ")] for block in blocks]


def test_known_statuses():
    rows = entries(build("crossings_values.csv"))
    assert ["gain", "slow", "3", "at least 2 V", "met"] in rows
    assert ["gain", "fast", "1.5", "at least 2 V", "missed"] in rows
    assert ["noise", "slow cdet=10p", "0.6", "at most 0.5 fC", "missed"] in rows
    assert ["noise", "slow cdet=100p", "0.4", "at most 0.5 fC", "met"] in rows
    assert ["noise", "fast", "", "at most 0.5 fC", "not measured"] in rows


@pytest.mark.parametrize("low, high, value, expected", [
    (2, None, 1.9, "missed"), (2, None, 2.1, "met"), (None, 0.5, 0.6, "missed"), (None, 0.5, 0.4, "met")])
def test_status_both_sides(low, high, value, expected):
    assert crossings_table.status(value, low, high) == expected


@pytest.mark.parametrize("case", ["crossings_values_garbled.csv", "crossings_values_noheader.csv"])
def test_bad_values_fail(case):
    with pytest.raises(crossings_table.TableError):
        build(case)


def test_missing_file_fails(tmp_path):
    assert crossings_table.main(["crossings_table.py", str(CASES / "crossings_config.toml"),
                                 str(tmp_path / "absent.csv"), str(tmp_path / "out.rst")]) == 1
