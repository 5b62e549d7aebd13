import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "study"))

import mismatch_terms as study  # noqa: E402

CDL = """.SUBCKT cell A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MT tail VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2
MLA Y VBP VDD VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2
.ENDS
"""


def test_named_devices_lose_their_mismatch():
    text = study.without_mismatch(CDL, ("MLA",))
    assert "MLA Y VBP VDD VDD sg13_lv_pmos m=1 w=2u l=0.83u ng=2 mm_ok=0" in text
    assert "MT tail VBN VSS VSS sg13_lv_nmos m=1 w=6u l=3u ng=2\n" in text


def test_every_device_loses_its_mismatch_for_a_star():
    text = study.without_mismatch(CDL, "*")
    assert text.count("mm_ok=0") == 2
    assert ".ENDS\n" in text and "*.PININFO A:I Y:O VDD:B VSS:B\n" in text


def test_a_device_missing_from_the_schematic_fails():
    with pytest.raises(study.StudyError, match="MB"):
        study.without_mismatch(CDL, ("MLA", "MB"))


@pytest.mark.parametrize("numbers", [[1.0, 12.0, 3.0], [12.0, 3.0, 1.0]])
def test_summary_takes_the_largest_against_a_maximum_in_either_order(numbers):
    mean, sigma, worst, outside = study.summary(numbers, 10, "max")
    assert (worst, outside) == (12.0, 1)
    assert mean == pytest.approx(16 / 3)


@pytest.mark.parametrize("numbers", [[0.05, -0.01, 0.1], [0.1, 0.05, -0.01]])
def test_summary_takes_the_least_against_a_minimum_in_either_order(numbers):
    _, _, worst, outside = study.summary(numbers, 0, "min")
    assert (worst, outside) == (-0.01, 1)


def write(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},tt sample 1,{value},%,schematic\n" for row, value in rows))
    return path


def test_values_are_read_per_row(tmp_path):
    rows = [(row, value) for row in study.ROWS for value in (1.0, 2.0)]
    values = study.read_values(write(tmp_path, rows + [("balance", 0.5)]))
    assert values["balance_mismatch"] == [1.0, 2.0]
    assert "balance" not in values


@pytest.mark.parametrize("bad", ["abc", "nan"])
def test_a_garbled_value_fails(tmp_path, bad):
    rows = [(row, value) for row in study.ROWS for value in (1.0, 2.0)] + [("balance_mismatch", bad)]
    with pytest.raises(study.StudyError):
        study.read_values(write(tmp_path, rows))


def test_a_row_without_values_fails(tmp_path):
    rows = [(row, value) for row in study.ROWS for value in (1.0, 2.0) if row != "swing_margin_mismatch"]
    with pytest.raises(study.StudyError, match="swing_margin_mismatch"):
        study.read_values(write(tmp_path, rows))
