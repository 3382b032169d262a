import pytest

from tabby_quad import values
from tabby_quad.measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def test_rows_keep_their_fields(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'idd,tt,241.0,uA,schematic\nphase_err_mc,"tt, 3sigma of 50 samples",-0.27,deg,layout\n')
    rows = values.read_values(path)
    assert [(r["row"], r["where"], r["value"]) for r in rows] == [
        ("idd", "tt", 241.0), ("phase_err_mc", "tt, 3sigma of 50 samples", -0.27)]


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_value_that_is_not_finite_fails(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + f"idd,tt,{value},uA,schematic\n")
    with pytest.raises(MeasureError, match="not finite"):
        values.read_values(path)


def test_an_empty_record_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER)
    with pytest.raises(MeasureError, match="no values"):
        values.read_values(path)


@pytest.mark.parametrize("sign", [1, -1])
def test_statistics_worst_side(sign):
    found = values.statistics([sign * 1.0, sign * 2.0, sign * 3.0])
    assert found["mean"] == pytest.approx(sign * 2.0) and found["sigma"] == pytest.approx(1.0)
    assert found["worst"] == pytest.approx(5.0)
    assert (found["low"], found["high"]) == pytest.approx((sign * 2.0 - 3.0, sign * 2.0 + 3.0))
