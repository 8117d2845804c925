from pathlib import Path

import numpy as np
import pytest

from measure.spicedata import MeasureError, read

CASES = Path(__file__).parent / "cases"


def test_complex_vector_from_two_columns():
    data = read(CASES / "wrdata_ac.txt", ("frequency", "s21"))
    assert list(data) == ["frequency", "s21", "gain"]
    assert data["frequency"] == pytest.approx([57e9, 60e9, 64e9])
    assert np.iscomplexobj(data["s21"])
    assert data["s21"][1] == pytest.approx(0.276050777 - 0.524679652j)
    assert data["s21"][2] == pytest.approx(-0.246755781 + 0.496131935j)
    assert not np.iscomplexobj(data["gain"])
    assert data["gain"][0] == pytest.approx(0.63774514)


def test_real_vectors_of_a_transient():
    data = read(CASES / "wrdata_tran.txt")
    assert data["time"] == pytest.approx([0, 1e-15, 3e-15])
    assert data["vsrc"] == pytest.approx([0, 2.5e-3, 5e-3])
    assert data["vout"] == pytest.approx([0, -1e-3, -2e-3])


@pytest.mark.parametrize("case, message", [
    ("wrdata_short_row.txt", "line 3: 2 columns where the header names 3"),
    ("wrdata_nan.txt", "line 3: a value is NaN or infinite"),
    ("wrdata_word.txt", "line 3: a value is not a number"),
    ("wrdata_empty.txt", "the file is empty"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_names.txt", "set wr_vecnames"),
    ("wrdata_two_scales.txt", "set wr_singlescale"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message) as error:
        read(CASES / case)
    assert case in str(error.value)


def test_absent_vector_fails():
    with pytest.raises(MeasureError, match=r"no vector vout \(the file holds frequency, s21, gain\)"):
        read(CASES / "wrdata_ac.txt", ("frequency", "vout"))
