import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            values = dict(field.split("=") for field in fields[6:])
            found[(*fields[1:6], float(values["l"]))] = values
    return found


def test_fingers_in_either_orientation_merge():
    lines = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    found = devices(lines)
    assert len(found) == 3
    pair = found[("a", "g", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_lvt", 0.5)]
    assert float(pair["w"]) == 20 and pair["nf"] == "2" and float(pair["l"]) == 0.5
    # the second finger has its drain on vdd, so its source area belongs to a
    assert float(pair["ad"]) == 6 and float(pair["as"]) == 5
    assert float(pair["pd"]) == 16 and float(pair["ps"]) == 14
    assert float(found[("b", "g", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_lvt", 0.5)]["w"]) == 10
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=50" in lines
    assert "Cw0 a b 1.5e-15" in lines


def test_other_length_stays_apart():
    found = devices(merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines()))
    lengths = sorted(float(values["l"]) for values in found.values())
    assert lengths == [0.5, 0.5, 1.0]


def test_suffixes():
    lines = merge_fingers.merge(["X0 a g s b sky130_fd_pr__nfet_01v8 ad=1.5k pd=2m as=3u ps=4n w=10 l=0.5"])
    values = devices(lines)[("a", "g", "s", "b", "sky130_fd_pr__nfet_01v8", 0.5)]
    assert float(values["ad"]) == pytest.approx(1500)
    assert float(values["pd"]) == pytest.approx(2e-3)
    assert float(values["as"]) == pytest.approx(3e-6)
    assert float(values["ps"]) == pytest.approx(4e-9)


@pytest.mark.parametrize("case", ["extracted_garbled.spice", "extracted_nosize.spice"])
def test_bad_netlists_fail(case):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge((CASES / case).read_text().splitlines())


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_names_from_the_schematic():
    lines = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines(),
                                (CASES / "schematic_pair.spice").read_text().splitlines())
    names = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith(("xp", "xq", "XM"))}
    assert names["xp"] == ["a", "g"]
    assert names["xq"] == ["b", "g"]
    assert any(name.startswith("XM") for name in names)
