"""Split of the noise bench's output noise by source, from its per-device record."""

import re
import sys
from pathlib import Path

import numpy as np

from . import netlist
from .measure import MeasureError
from .rawfile import read_raw

SPOT_HZ = 1e6
SUM_TOLERANCE = 1e-3  # relative, device powers against onoise_spectrum squared

GROUPS = [
    "attenuator",
    "low-pass pair (Q1/Q2)",
    "diode loads",
    "gain stage",
    "tail and mirror currents",
    "all-pass buffer path",
    "offset servo",
    "rest",
]

BLOCK_GROUPS = {
    "xgain1": "gain stage",
    "xgain2": "gain stage",
    "xservo1": "offset servo",
    "xservo2": "offset servo",
    "xbias": "tail and mirror currents",
}

# tq_apf instance names to groups, for a core simulated as its schematic
APF_GROUPS = [
    (r"xr[ab][12]|xrs", "attenuator"),
    (r"xq[12][a-d]", "low-pass pair (Q1/Q2)"),
    (r"xq[5-8][a-d]", "diode loads"),
    (r"xm[1-4]", "tail and mirror currents"),
    (r"xq([34][a-d]|9[a-d]|10[a-d]|11|12)|xm(9|10|11|12)", "all-pass buffer path"),
]


def device_totals(vectors):
    """Output noise density of each device, by instance path.

    ngspice names a device's total onoise_<device> and each of its generators
    onoise_<device>_<generator>, so a name is a total when no shorter name
    ending at one of its underscores is in the record.
    """
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:k]) in names for k in range(2, len(parts))):
            continue
        totals[instance_path(name)] = np.real(vectors[name])
    if not totals:
        raise MeasureError("the record holds no device contributions (noise run without points per summary)")
    return totals


def instance_path(name):
    """onoise_q.xcore.x464.qnpn13g2 gives xcore.x464.qnpn13g2, onoise_rsup gives rsup."""
    path = name[len("onoise_"):]
    head, dot, rest = path.partition(".")
    if dot and len(head) == 1:
        return rest
    return path


def core_devices(text, cell="tq_core"):
    """Instance name to (nets, model) of every device in CELL."""
    devices = {}
    inside = False
    for line in netlist.logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if key == ".ends":
            if inside:
                return devices
            continue
        if not inside or key.startswith("."):
            continue
        if key[0] == "x":
            name, nets, model = netlist.instance_parts(words)
        elif key[0] in "rc" and len(words) >= 4:
            name, nets, model = key, [w.lower() for w in words[1:3]], key[0]
        else:
            raise MeasureError(f"{cell}: cannot read device line '{line}'")
        devices[name] = (nets, model)
    if inside:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    raise MeasureError(f"the netlist has no subcircuit {cell}")


def core_group(segments, devices):
    """Group of one device below xcore, from its schematic path or its extracted nets."""
    if segments[0] == "xidac":
        return "tail and mirror currents"
    if segments[0] in ("xapf1", "xapf2"):
        if len(segments) < 2:
            raise MeasureError(f"xcore.{segments[0]} names no device")
        for pattern, group in APF_GROUPS:
            if re.fullmatch(pattern, segments[1]):
                return group
        return "rest"
    if devices is None:
        raise MeasureError("the core is flat and no core netlist was given")
    if segments[0] not in devices:
        raise MeasureError(f"xcore.{segments[0]} is not in the core netlist")
    nets, model = devices[segments[0]]
    if model == "rppd":
        return "attenuator"
    if model.startswith("npn13g2"):
        if len(nets) < 3:
            raise MeasureError(f"npn xcore.{segments[0]} has {len(nets)} nets")
        collector, base, emitter = nets[:3]
        if emitter in ("if1", "if2"):
            return "low-pass pair (Q1/Q2)"
        if collector == base and collector != emitter:
            return "diode loads"
        if len({collector, base, emitter}) == 1:
            return "rest"
        return "all-pass buffer path"
    if model.startswith("sg13_hv_"):
        if len(nets) < 3:
            raise MeasureError(f"MOS xcore.{segments[0]} has {len(nets)} nets")
        gate = nets[1]
        channel = (nets[0], nets[2])
        if gate in ("ipf", "ib1", "ib2") or any(net.startswith("xidac_") for net in nets[:3]):
            return "tail and mirror currents"
        if any(net in ("if1", "if2") for net in channel):
            return "tail and mirror currents"
        if len(set(nets[:3])) == 1:
            return "rest"
        return "all-pass buffer path"
    return "rest"


def group_of(path, devices):
    segments = path.split(".")
    if segments[0] in BLOCK_GROUPS:
        return BLOCK_GROUPS[segments[0]]
    if segments[0] == "xcore":
        if len(segments) < 2:
            raise MeasureError("xcore names no device")
        return core_group(segments[1:], devices)
    return "rest"


def spot_index(frequency):
    index = int(np.argmin(np.abs(frequency - SPOT_HZ)))
    if abs(frequency[index] - SPOT_HZ) > 0.01 * SPOT_HZ:
        raise MeasureError(f"no point within 1 % of 1 MHz (nearest {frequency[index]:.6g} Hz)")
    return index


def split(vectors, devices=None):
    """Powers by group at 1 MHz, the output total and the stage gain."""
    for name in ("frequency", "onoise_spectrum", "gain_apf"):
        if name not in vectors:
            raise MeasureError(f"vector {name} is not in the record")
    index = spot_index(np.real(vectors["frequency"]))
    total = float(np.real(vectors["onoise_spectrum"][index]))
    gain = float(np.real(vectors["gain_apf"][index]))
    if not np.isfinite(total) or total <= 0.0:
        raise MeasureError(f"output noise {total} is not a positive number")
    if not np.isfinite(gain) or gain <= 0.0:
        raise MeasureError(f"stage gain {gain} is not a positive number")

    powers = {group: 0.0 for group in GROUPS}
    devices_by_group = {group: [] for group in GROUPS}
    for path, density in device_totals(vectors).items():
        power = float(density[index]) ** 2
        if not np.isfinite(power):
            raise MeasureError(f"{path} has no finite noise")
        group = group_of(path, devices)
        powers[group] += power
        devices_by_group[group].append((power, path))

    summed = sum(powers.values())
    if abs(summed - total ** 2) > SUM_TOLERANCE * total ** 2:
        raise MeasureError(
            f"device powers add to {np.sqrt(summed) * 1e9:.4g} nV/rtHz, onoise_spectrum is {total * 1e9:.4g}")
    for group in devices_by_group:
        devices_by_group[group].sort(reverse=True)
    return {"powers": powers, "total": total, "gain": gain, "devices": devices_by_group}


def report(result, top=0):
    total_power = result["total"] ** 2
    gain = result["gain"]
    lines = [f"{'group':<26} {'share %':>8} {'nV/rtHz at input':>17}"]
    for group in GROUPS:
        power = result["powers"][group]
        lines.append(f"{group:<26} {100.0 * power / total_power:8.2f} {np.sqrt(power) / gain * 1e9:17.2f}")
        for power, path in result["devices"][group][:top]:
            lines.append(f"    {path:<40} {100.0 * power / total_power:6.2f}")
    lines.append(f"output noise = {result['total'] * 1e9:.4f} nV/rtHz at 1 MHz")
    lines.append(f"gain_apf = {gain:.6g}")
    lines.append(f"vn_nv_rthz = {result['total'] / gain * 1e9:.4f}")
    return "\n".join(lines)


def main(argv):
    args = argv[1:]
    top = 0
    if len(args) >= 2 and args[0] == "--devices":
        try:
            top = int(args[1])
        except ValueError:
            top = -1
        args = args[2:]
    if len(args) != 1 or top < 0:
        print("usage: python3 -m tabby_quad.noise_split [--devices N] RUN_DIR", file=sys.stderr)
        print("RUN_DIR holds noise_split.raw and cells.spice of one noise bench run", file=sys.stderr)
        return 2
    folder = Path(args[0])
    try:
        vectors = read_raw(folder / "noise_split.raw")
        cells = folder / "cells.spice"
        if not cells.exists():
            raise MeasureError(f"{cells} is missing")
        text = cells.read_text(errors="replace")
        devices = core_devices(text) if ".subckt tq_core" in text.lower() else None
        result = split(vectors, devices)
    except MeasureError as error:
        print(f"error: noise split: {error}", file=sys.stderr)
        return 1
    print(report(result, top))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
