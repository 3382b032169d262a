"""Magic's extraction of the drawn core, made ready to simulate.

`python3 -m tabby_quad.extracted PEX CELL > OUT` writes the subcircuit CELL of
Magic's extraction with parasitics as it is, except that every npn13G2 gets
selft=0, as every npn13G2 of the schematics has: the extraction keeps no
instance parameter, and the kit's self-heating network returns NaN from a
zero-current start in some mismatch samples. reduce_netlist merges the parallel
sg13_hv MOS units of one size into one device of m = N and drops the devices
whose terminals all sit on one net, for nominal runs. merge_npn_netlist does the
same for the parallel npn13G2 units of a schematic cell.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

from .measure import MeasureError

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
             "npn13g2": 4, "rppd": 3, "cap_cmim": 2}

# Junction figures of a merged device are the mean of its units, which m multiplies back.
JUNCTION = ("as", "ad", "ps", "pd")
SWAP = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def device(line):
    """(name, nets, model, params) of an X line, params in their order."""
    words = line.split()
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        raise MeasureError(f"no model on the line {line!r}")
    model = plain[-1].lower()
    nets = [w.lower() for w in plain[:-1]]
    expected = TERMINALS.get(model)
    if expected is None:
        raise MeasureError(f"unknown device {model} on the line {line!r}")
    if len(nets) != expected:
        raise MeasureError(f"{model} with {len(nets)} nets on the line {line!r}")
    params = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
    return words[0], nets, model, params


def reduce(lines):
    """The body lines of one subcircuit, reduced, and a count of what was done."""
    kept = []
    groups = OrderedDict()
    dropped = merged = 0
    for line in lines:
        if not line.strip() or line.startswith("*") or line[0].lower() != "x":
            kept.append(line)
            continue
        name, nets, model, params = device(line)
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model not in MOS:
            kept.append(line)
            continue
        drain, gate, source, body = nets
        swapped = source < drain
        ends = (source, drain) if swapped else (drain, source)
        sizes = tuple((k, v) for k, v in params.items() if k not in JUNCTION and k != "m")
        key = (model, ends, gate, body, sizes)
        units = int(value(params.get("m", "1")))
        junction = {k: value(params.get(SWAP[k] if swapped else k, "0")) for k in JUNCTION}
        if key in groups:
            group = groups[key]
            group["units"] += units
            for k in JUNCTION:
                group["junction"][k] += junction[k] * units
            merged += 1
        else:
            groups[key] = {"name": name, "units": units, "junction": {k: junction[k] * units for k in JUNCTION}}
            kept.append(key)
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, (drain, source), gate, body, sizes = item
        group = groups[item]
        junction = " ".join(f"{k}={group['junction'][k] / group['units']:.9g}" for k in JUNCTION)
        size = " ".join(f"{k}={v}" for k, v in sizes)
        out.append(f"{group['name']} {drain} {gate} {source} {body} {model} {junction} {size} m={group['units']}")
    return out, dropped, merged


def subcircuit(text, cell):
    """The .subckt line, the body lines and the .ends line of CELL."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    start = [k for k, line in enumerate(lines)
             if line.lower().startswith(".subckt") and line.split()[1].lower() == cell]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} subcircuits {cell} in the netlist")
    end = next((k for k in range(start[0] + 1, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    return lines[start[0]], lines[start[0] + 1:end], lines[end]


def drawn(body):
    """True when every instance of the body is a kit device, as in an extraction."""
    for line in body:
        if line[:1].lower() != "x":
            continue
        plain = [w for w in line.split()[1:] if "=" not in w]
        if not plain or plain[-1].lower() not in TERMINALS:
            return False
    return True


def reduce_netlist(text, cell):
    """TEXT with the extracted subcircuit CELL reduced; a schematic CELL stays as it is."""
    head, body, tail = subcircuit(text, cell)
    if not drawn(body):
        return text, None
    reduced, dropped, merged = reduce(body)
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line == head)
    end = next(k for k in range(start + 1, len(lines)) if lines[k] == tail)
    note = f"* {cell}: {dropped} shorted dummies dropped, {merged} parallel MOS units merged"
    return "\n".join(lines[:start] + [note, head] + reduced + [tail] + lines[end + 1:]) + "\n", (dropped, merged)


def merge_npn(lines):
    """The body lines with each set of parallel npn13G2 units as one instance of m = N.

    Units merge when their four nets and every parameter but m are the same. The
    merged instance takes the place and the name of the first unit of its set.
    """
    kept = []
    groups = OrderedDict()
    merged = 0
    for line in lines:
        code = line.split(";", 1)[0].rstrip()
        if not code.strip() or code.startswith("*") or code[0].lower() != "x":
            kept.append(line)
            continue
        plain = [w for w in code.split()[1:] if "=" not in w]
        if not plain or plain[-1].lower() != "npn13g2":
            kept.append(line)
            continue
        name, nets, model, params = device(code)
        units = int(value(params.get("m", "1")))
        sizes = tuple(sorted((k, v.lower()) for k, v in params.items() if k != "m"))
        key = (tuple(nets), sizes)
        if key in groups:
            groups[key]["units"] += units
            groups[key]["members"] += 1
            merged += 1
        else:
            words = [w for w in code.split() if not w.lower().startswith("m=")]
            groups[key] = {"line": line, "words": words, "units": units, "members": 1}
            kept.append(key)
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
        else:
            group = groups[item]
            if group["members"] == 1:
                out.append(group["line"])
            else:
                out.append(" ".join(group["words"] + [f"m={group['units']}"]))
    return out, merged


def merge_npn_netlist(text, cell):
    """TEXT with the parallel npn13G2 units of the subcircuit CELL merged, and the count merged."""
    head, body, tail = subcircuit(text, cell)
    merged_body, merged = merge_npn(body)
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line == head), None)
    if start is None:
        raise MeasureError(f"subcircuit {cell} has continuation lines, which the merge cannot place")
    end = next(k for k in range(start + 1, len(lines)) if lines[k] == tail)
    if end - start - 1 != len(body):
        raise MeasureError(f"subcircuit {cell} has continuation lines, which the merge cannot place")
    note = f"* {cell}: {merged} parallel npn13G2 units merged"
    return "\n".join(lines[:start] + [note, head] + merged_body + [tail] + lines[end + 1:]) + "\n", merged


def self_heating_off(lines):
    """The body lines with selft=0 on every npn13G2 that sets no selft of its own."""
    out = []
    count = 0
    for line in lines:
        if line[:1].lower() == "x":
            _, _, model, params = device(line)
            if model == "npn13g2":
                count += 1
                if "selft" not in params:
                    line = f"{line} selft=0"
        out.append(line)
    return out, count


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tabby_quad.extracted PEX CELL", file=sys.stderr)
        return 2
    try:
        path = Path(argv[1])
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        head, body, tail = subcircuit(path.read_text(), argv[2].lower())
        if not drawn(body):
            raise MeasureError(f"{argv[2]} in {path} is not an extraction")
        body, count = self_heating_off(body)
        if count == 0:
            raise MeasureError(f"no npn13G2 in {argv[2]}")
    except MeasureError as error:
        print(f"error: extracted: {error}", file=sys.stderr)
        return 1
    print(f"* generated by: python3 -m tabby_quad.extracted {argv[1]} {argv[2]}")
    print(f"* Magic's extraction of {argv[2]}, with selft=0 on its {count} npn13G2")
    print(head)
    print("\n".join(body))
    print(tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
