import shutil
from pathlib import Path

import numpy as np
import pytest

from tabby_quad import noise_split
from tabby_quad.measure import MeasureError
from tabby_quad.rawfile import read_raw

CASES = Path(__file__).parent / "cases"
TOTAL = np.sqrt(3700.0) * 1e-9  # device totals at 1 MHz: 30, 40, 20, 10, 10, 10, 20, 10 and 0 nV/rtHz


def known_split():
    vectors = read_raw(CASES / "noise_split_raw.txt")
    devices = noise_split.core_devices((CASES / "noise_core.spice").read_text())
    return vectors, devices


def run_folder(tmp_path, raw="noise_split_raw.txt", cells="noise_core.spice"):
    if raw:
        shutil.copy(CASES / raw, tmp_path / "noise_split.raw")
    if cells:
        shutil.copy(CASES / cells, tmp_path / "cells.spice")
    return tmp_path


# KNOWN RECORD

def test_known_shares():
    result = noise_split.split(*known_split())
    shares = {group: 3700.0 * power / result["total"] ** 2 for group, power in result["powers"].items()}
    assert result["total"] == pytest.approx(TOTAL, rel=1e-6)
    assert shares == pytest.approx({
        "attenuator": 400.0,
        "low-pass pair (Q1/Q2)": 100.0,
        "diode loads": 100.0,
        "gain stage": 900.0,
        "tail and mirror currents": 100.0,
        "all-pass buffer path": 400.0,
        "offset servo": 1600.0,
        "rest": 100.0,
    }, rel=1e-6)


def test_groups_add_up_to_the_total():
    result = noise_split.split(*known_split())
    assert sum(result["powers"].values()) == pytest.approx(result["total"] ** 2, rel=1e-9)


def test_input_referred_total_divides_by_the_gain(tmp_path, capsys):
    assert noise_split.main(["noise_split", str(run_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert f"vn_nv_rthz = {TOTAL / 0.5 * 1e9:.4f}" in printed
    assert "gain_apf = 0.5" in printed


def test_spot_point_is_1_mhz():
    # the 0.99 MHz point carries 60 nV/rtHz on the follower, which would move the gain stage share
    result = noise_split.split(*known_split())
    assert np.sqrt(result["powers"]["gain stage"]) == pytest.approx(30e-9, rel=1e-6)


def test_generators_are_not_counted_twice():
    totals = noise_split.device_totals(known_split()[0])
    assert "xgain2.xmf1.nsg13_hv_pmos" in totals
    assert not any(path.endswith(("_idid", "_flicker", "_body", "_ic", "_thermal")) for path in totals)
    assert "rsup" in totals and "xcore.rfloat0" in totals


def test_schematic_core_paths():
    groups = {
        "xcore.xapf1.xra1.nr1": "attenuator",
        "xcore.xapf2.xrs.nr1": "attenuator",
        "xcore.xapf1.xq1a.qnpn13g2": "low-pass pair (Q1/Q2)",
        "xcore.xapf1.xq2d.qnpn13g2": "low-pass pair (Q1/Q2)",
        "xcore.xapf1.xq10a.qnpn13g2": "all-pass buffer path",
        "xcore.xapf1.xq11.qnpn13g2": "all-pass buffer path",
        "xcore.xapf2.xq6b.qnpn13g2": "diode loads",
        "xcore.xapf2.xm4.nsg13_hv_nmos": "tail and mirror currents",
        "xcore.xapf2.xm9.nsg13_hv_nmos": "all-pass buffer path",
        "xcore.xidac.xu1f.nsg13_hv_nmos": "tail and mirror currents",
        "xgain1.xq1a.qnpn13g2": "gain stage",
        "xservo2.xm16.nsg13_hv_pmos": "offset servo",
        "xagc.xqri.qnpn13g2": "rest",
    }
    assert {path: noise_split.group_of(path, None) for path in groups} == groups


def test_report_lists_every_group():
    text = noise_split.report(noise_split.split(*known_split()), top=1)
    for group in noise_split.GROUPS:
        assert group in text
    assert "xservo1.xm14.nsg13_hv_nmos" in text


# MISSING OR GARBLED RECORDS

def test_missing_record_fails(tmp_path, capsys):
    assert noise_split.main(["noise_split", str(run_folder(tmp_path, raw=None))]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert noise_split.main(["noise_split", str(run_folder(tmp_path, cells=None))]) == 1
    assert "cells.spice is missing" in capsys.readouterr().err


def test_truncated_record_fails(tmp_path):
    text = (CASES / "noise_split_raw.txt").read_text().splitlines()
    (tmp_path / "noise_split.raw").write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(MeasureError, match="values end"):
        read_raw(tmp_path / "noise_split.raw")
    shutil.copy(CASES / "noise_core.spice", tmp_path / "cells.spice")
    assert noise_split.main(["noise_split", str(tmp_path)]) == 1


def test_record_without_devices_fails():
    vectors, devices = known_split()
    kept = {name: value for name, value in vectors.items() if not name.startswith("onoise_") or name == "onoise_spectrum"}
    with pytest.raises(MeasureError, match="no device contributions"):
        noise_split.split(kept, devices)


def test_lost_device_breaks_the_sum():
    vectors, devices = known_split()
    del vectors["onoise_n.xservo1.xm14.nsg13_hv_nmos"]
    with pytest.raises(MeasureError, match="add to"):
        noise_split.split(vectors, devices)


@pytest.mark.parametrize("name", ["gain_apf", "onoise_spectrum", "frequency"])
def test_missing_vector_fails(name):
    vectors, devices = known_split()
    del vectors[name]
    with pytest.raises(MeasureError, match=name):
        noise_split.split(vectors, devices)


def test_negative_gain_fails():
    vectors, devices = known_split()
    vectors["gain_apf"] = -vectors["gain_apf"]
    with pytest.raises(MeasureError, match="stage gain"):
        noise_split.split(vectors, devices)


def test_no_point_near_1_mhz_fails():
    vectors, devices = known_split()
    vectors["frequency"] = vectors["frequency"] * 2.0
    with pytest.raises(MeasureError, match="1 MHz"):
        noise_split.split(vectors, devices)


def test_core_device_not_in_netlist_fails():
    vectors, devices = known_split()
    del devices["x464"]
    with pytest.raises(MeasureError, match="x464 is not in the core netlist"):
        noise_split.split(vectors, devices)


def test_flat_core_without_netlist_fails():
    with pytest.raises(MeasureError, match="no core netlist"):
        noise_split.split(known_split()[0], None)


def test_unreadable_core_line_fails():
    with pytest.raises(MeasureError, match="cannot read device line"):
        noise_split.core_devices((CASES / "noise_core_unreadable.spice").read_text())


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit tq_core"):
        noise_split.core_devices(".subckt other a b\nR1 a b 1k\n.ends other\n")
