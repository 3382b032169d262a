import subprocess
import sys
from pathlib import Path

import pytest

from tabby_quad import reduce
from tabby_quad.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def reduced(text, cell="cell"):
    head, body, tail = reduce.subcircuit(text, cell)
    return reduce.reduce(body)


def test_parallel_units_merge_with_their_mean_junctions():
    lines, dropped, merged = reduced((CASES / "reduce_units.spice").read_text())
    assert dropped == 2
    assert merged == 2
    units = [line for line in lines if "l=79u" in line]
    assert len(units) == 1
    name, drain, gate, source, body, model = units[0].split()[:6]
    assert (name, drain, gate, source, body, model) == ("X1", "out", "ipf", "vss", "vss", "sg13_hv_nmos")
    params = dict(word.split("=") for word in units[0].split()[6:])
    assert params["m"] == "3"
    # X2 is turned round: its ad and pd count as source
    assert reduce.value(params["as"]) == pytest.approx((0.1 + 0.2 + 0.2) / 3 * 1e-12)
    assert reduce.value(params["ad"]) == pytest.approx((0.3 + 0.6 + 0.3) / 3 * 1e-12)
    assert reduce.value(params["ps"]) == pytest.approx((1 + 3 + 3) / 3 * 1e-6)
    assert reduce.value(params["pd"]) == pytest.approx((2 + 5 + 2) / 3 * 1e-6)


def test_other_sizes_npn_and_wires_stay():
    lines, _, _ = reduced((CASES / "reduce_units.spice").read_text())
    assert any(line.startswith("X5 ") and "l=40u" in line for line in lines)
    assert [line.split()[0] for line in lines if "npn13g2" in line] == ["X6", "X8"]
    assert "Cw0 out vss 1.5e-15" in lines
    assert "Rfloat0 net_1 0 1e15" in lines
    assert not any(line.startswith(("X4 ", "X7 ")) for line in lines)


def test_merged_total_is_the_same_in_either_order():
    text = (CASES / "reduce_units.spice").read_text()
    lines = text.splitlines()
    order = lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]
    forward, _, _ = reduced(text)
    backward, _, _ = reduced("\n".join(order))
    unit = [line for line in forward if "l=79u" in line][0].split()[6:]
    other = [line for line in backward if "l=79u" in line][0].split()[6:]
    first = {k: reduce.value(v) for k, v in (w.split("=") for w in unit) if k in reduce.JUNCTION}
    second = {k: reduce.value(v) for k, v in (w.split("=") for w in other) if k in reduce.JUNCTION}
    assert first == pytest.approx(second)


def test_unknown_device_fails():
    text = ".subckt cell a b\nX1 a b c d sg13_hv_nmosx w=1u l=1u\n.ends cell\n"
    with pytest.raises(MeasureError, match="unknown device"):
        reduced(text)


def test_wrong_terminal_count_fails():
    text = ".subckt cell a b\nX1 a b b sg13_hv_nmos w=1u l=1u\n.ends cell\n"
    with pytest.raises(MeasureError, match="3 nets"):
        reduced(text)


def test_cut_subcircuit_fails():
    text = (CASES / "reduce_units.spice").read_text().replace(".ends cell\n", "")
    with pytest.raises(MeasureError, match="no .ends"):
        reduced(text)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="0 subcircuits"):
        reduced((CASES / "reduce_units.spice").read_text(), "other")


def test_command_on_a_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tabby_quad.reduce", str(tmp_path / "none.spice"), "cell"],
                            capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert result.returncode == 1
    assert "missing" in result.stderr
