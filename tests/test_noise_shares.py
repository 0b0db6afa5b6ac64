import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_shares  # noqa: E402

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text().splitlines()


def test_known_shares():
    total, found = noise_shares.devices(read("noise_contributions_known.txt"))
    result = noise_shares.shares(total, found)
    assert result["input"] == pytest.approx(100 * 9 / 26, abs=0.01)
    assert result["sinks"] == pytest.approx(100 * 16 / 26, abs=0.01)
    assert result["resistors"] == pytest.approx(100 * 1 / 26, abs=0.01)
    assert result["sensor_and_bench"] == 0
    assert sum(result.values()) == pytest.approx(100)


def test_each_group_in_both_orders():
    lines = read("noise_contributions_known.txt")
    forward = noise_shares.shares(*noise_shares.devices(lines))
    backward = noise_shares.shares(*noise_shares.devices(list(reversed(lines))))
    assert forward == pytest.approx(backward)
    assert forward["sinks"] > forward["input"] > forward["resistors"]


@pytest.mark.parametrize("case", ["noise_contributions_garbled.txt", "noise_contributions_nototal.txt",
                                  "noise_contributions_short.txt"])
def test_bad_inputs_fail(case):
    with pytest.raises(noise_shares.SharesError):
        noise_shares.shares(*noise_shares.devices(read(case)))


def test_missing_file_fails(tmp_path):
    assert noise_shares.main(["noise_shares.py", str(tmp_path / "absent.txt")]) == 1
