"""Merge the parallel devices of a flat Magic extraction, for faster simulation.

Fingers that share gate, body, model, width, length and the pair of
source/drain nets become one device with m fingers. Each finger's drain
and source areas and perimeters are first turned to face the same nets,
then averaged, so that every node keeps its junction area and perimeter.
Devices with all four terminals on one net carry no current or charge and
are dropped. Parallel MIM units and parasitic capacitors between the same
two nets are summed. A merged device gets the kit's mismatch multiplier
(mult for a transistor, mf for a MIM) as well as m, so that its mismatch
is that of the fingers it stands for.
"""

import argparse
import re
import sys
from collections import defaultdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def lines_of(text):
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    return joined


def parse(text):
    """Devices and capacitors of the first subcircuit: (mos, caps, others)."""
    mos, caps, others = [], [], []
    inside = False
    for line in lines_of(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
            continue
        if word == ".ends":
            break
        if not inside or line.startswith("*"):
            continue
        fields = line.split()
        if word.startswith("c"):
            if len(fields) < 4:
                raise ValueError(f"unread capacitor: {line}")
            caps.append((fields[1], fields[2], value(fields[3])))
            continue
        if not word.startswith("x"):
            raise ValueError(f"unread element: {line}")
        nets = [field for field in fields[1:] if "=" not in field]
        params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        model = nets.pop()
        if "fet" in model:
            if len(nets) != 4:
                raise ValueError(f"a transistor without four terminals: {line}")
            mos.append((nets, model, {key: value(text) for key, text in params.items()}))
        else:
            others.append((nets, model, params))
    if not inside:
        raise ValueError("no subcircuit in the extraction")
    return mos, caps, others


def merge_mos(mos):
    groups = defaultdict(list)
    for (drain, gate, source, body), model, params in mos:
        if drain == gate == source == body:
            continue
        count = params.get("m", 1.0)
        if count != int(count):
            raise ValueError(f"a fractional multiplier: {count}")
        if source < drain:
            drain, source = source, drain
            params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
        key = (drain, gate, source, body, model, params["w"], params["l"])
        groups[key].extend([params] * int(count))
    merged = []
    for (drain, gate, source, body, model, width, length), fingers in groups.items():
        params = {"w": width, "l": length}
        for name in JUNCTION:
            params[name] = sum(finger.get(name, 0.0) for finger in fingers) / len(fingers)
        params["m"] = len(fingers)
        merged.append(([drain, gate, source, body], model, params))
    return merged


def merge_caps(caps):
    total = defaultdict(float)
    for a, b, farads in caps:
        if a != b and farads > 0:
            total[tuple(sorted((a, b)))] += farads
    return total


def merge_others(others):
    groups = defaultdict(int)
    single = []
    for nets, model, params in others:
        if "cap_mim" not in model or set(params) - {"w", "l"}:
            single.append((nets, model, params))
            continue
        groups[(tuple(nets), model, tuple(sorted(params.items())))] += 1
    return [(list(nets), model, dict(params), count) for (nets, model, params), count in groups.items()] + \
        [(nets, model, params, 1) for nets, model, params in single]


def number(x):
    return f"{x:.6g}"


def write(cell, ports, source, mos, caps, others):
    nets = set()
    for item in mos:
        nets.update(item[0])
    for a, b in caps:
        nets.update((a, b))
    for item in others:
        nets.update(item[0])
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"ports not in the extraction: {' '.join(missing)}")
    out = [f"* {cell}, generated by layout/merge.py from Magic's extraction of {source}",
           f".subckt {cell} {' '.join(ports)}"]
    index = 0
    for nets_, model, params in sorted(mos, key=lambda item: (item[1], item[0])):
        text = " ".join(f"{name}={number(params[name])}" for name in ("w", "l", *JUNCTION))
        text += f" m={params['m']} mult={params['m']}"
        out.append(f"X{index} {' '.join(nets_)} {model} {text}")
        index += 1
    for nets_, model, params, count in sorted(others, key=lambda item: (item[1], item[0])):
        text = " ".join(f"{name}={text}" for name, text in params.items())
        if count > 1:
            text += f" m={count} mf={count}"
        out.append(f"X{index} {' '.join(nets_)} {model} {text}".rstrip())
        index += 1
    for number_, ((a, b), farads) in enumerate(sorted(caps.items())):
        out.append(f"C{number_} {a} {b} {farads:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def ports_of(schematic, cell):
    for line in lines_of(schematic):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise ValueError(f"no subcircuit {cell} in the schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", help="flat netlist written by ext2spice")
    parser.add_argument("schematic", help="the cell's schematic, for its port order")
    parser.add_argument("cell")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.extraction) as handle:
            mos, caps, others = parse(handle.read())
        with open(args.schematic) as handle:
            ports = ports_of(handle.read(), args.cell)
        if not mos and not others:
            raise ValueError("no devices in the extraction")
        text = write(args.cell, ports, args.extraction, merge_mos(mos), merge_caps(caps), merge_others(others))
    except (OSError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.cell}: {len(mos)} transistors merged into {text.count(chr(10) + 'X')} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
