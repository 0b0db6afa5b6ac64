import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(text):
    return characteristics.read_values(io.StringIO(HEADER + text))


def test_worst_case_of_a_corner_follows_the_limit():
    found = values("preamp_pm,tt cdet=10p phys=0,77.1\npreamp_pm,tt cdet=100p phys=1,92.2\n"
                   "enc,tt,0.39\nenc,tt sample 3,0.41\n")
    assert characteristics.cells(found, "preamp_pm", "min", 3)[0] == "77.1"
    assert characteristics.cells(found, "enc", "max", 3)[0] == "0.41"


def test_worst_is_found_in_either_order():
    first = values("power,tt,8.68\npower,tt sample 1,9.1\n")
    second = values("power,tt sample 1,9.1\npower,tt,8.68\n")
    for found in (first, second):
        assert characteristics.cells(found, "power", "max", 3)[0] == "9.1"
        assert characteristics.cells(found, "power", "min", 3)[0] == "8.68"


def test_each_corner_keeps_its_own_column():
    found = values("enc,ff_hot,0.45\nenc,tt,0.39\nenc,ss_cold,0.35\n")
    assert characteristics.cells(found, "enc", "max", 2) == ["0.39", "0.35", "0.45"]


def test_missing_row_fails():
    with pytest.raises(characteristics.TableError, match="no values"):
        characteristics.cells(values("enc,tt,0.39\n"), "power", "max", 3)


def test_garbled_value_or_header_fails():
    with pytest.raises(characteristics.TableError, match="not a number"):
        values("enc,tt,zero\n")
    with pytest.raises(characteristics.TableError, match="not finite"):
        values("enc,tt,nan\n")
    with pytest.raises(characteristics.TableError, match="header"):
        characteristics.read_values(io.StringIO("enc,tt,0.39\n"))


def test_status_reads_each_kind_of_limit():
    assert characteristics.status([0.3, 0.45], "at most 0.5", False) == "met"
    assert characteristics.status([0.3, 0.55], "at most 0.5", False) == "missed"
    assert characteristics.status([61, 59], "at least 60", False) == "missed"
    assert characteristics.status([2.2, 2.6], "1.9 to 2.8", False) == "met"
    assert characteristics.status([1.7, 2.6], "1.9 to 2.8", False) == "missed"
    assert characteristics.status([56.7], "at most 10", True) == "missed (stretch)"
    with pytest.raises(characteristics.TableError):
        characteristics.status([1.0], "about 1", False)
