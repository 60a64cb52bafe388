# ==============================================================================
# merge.py : parallel fingers of an extraction as one device
# ==============================================================================
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
AREAS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}


def number(text):
    found = re.fullmatch(r"([-+\d.eE]+)([fpnumk]?)", text)
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[found[2]]


def merged(lines):
    """Kit devices whose terminals and sizes agree become one device with m.

    Transistors are matched with source and drain in either order, their
    junction areas and perimeters averaged over the copies, so the sum is
    kept. Devices with every terminal on one net are dropped. Any other line
    passes through unchanged.
    """
    groups, order, rest, facing = {}, [], [], {}
    for line in lines:
        words = line.split()
        model_at = next((at for at, word in enumerate(words) if MOS.match(word) or word.startswith("cap_")), None)
        if not words or words[0][0] not in "Xx" or model_at is None:
            rest.append(line)
            continue
        nodes, model = words[1:model_at], words[model_at]
        values = dict(word.split("=", 1) for word in words[model_at + 1:])
        if "m" in values and values.pop("m") not in ("1", "1.0"):
            raise ValueError(f"{words[0]} already carries m")
        if len(set(nodes)) == 1:
            continue
        sizes = tuple(sorted((key, values[key]) for key in values if key not in AREAS))
        if MOS.match(model):
            if len(nodes) != 4:
                raise ValueError(f"{words[0]} has {len(nodes)} terminals")
            drain, gate, source, body = nodes
            key = (model, *sorted((drain, source)), gate, body, sizes)
            first = facing.setdefault(key, (drain, gate, source, body))
            if first[0] != drain:
                values = {AREAS.get(name, name): value for name, value in values.items()}
        else:
            key = (model, *nodes, sizes)
            facing[key] = nodes
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(values)

    devices = []
    for n, key in enumerate(order):
        copies = groups[key]
        model, nodes = key[0], facing[key]
        values = dict(key[-1])
        for area in AREAS:
            if area in copies[0]:
                mean = sum(number(one[area]) for one in copies) / len(copies)
                values[area] = f"{mean * (1e12 if area in ('ad', 'as') else 1e6):.6g}{'p' if area in ('ad', 'as') else 'u'}"
        fields = " ".join(f"{name}={value}" for name, value in values.items())
        devices.append(f"X{n} {' '.join(nodes)} {model} {fields} m={len(copies)}")
    body = [line for line in rest if not line.lower().startswith((".subckt", ".ends"))]
    head = [line for line in rest if line.lower().startswith(".subckt")]
    tail = [line for line in rest if line.lower().startswith(".ends")]
    if len(head) != 1 or len(tail) != 1:
        raise ValueError("the extraction must hold one subcircuit")
    comments = [line for line in body if line.startswith("*")]
    return comments + head + devices + [line for line in body if not line.startswith("*")] + tail


def _device(line):
    """(name, nodes, model, values) of a kit device line, else None."""
    words = line.split()
    model_at = next((at for at, word in enumerate(words) if MOS.match(word) or word.startswith("cap_")), None)
    if not words or words[0][0] not in "Xx" or model_at is None:
        return None
    return words[0], words[1:model_at], words[model_at], words[model_at + 1:]


def folded_units(lines):
    """Switched capacitor units, each a capacitor and a switch on a node of their own, as one instance per kind.

    Units with the same plate net, gate, source, body and sizes become a
    subcircuit instance with m, as the netlist writes them. The wiring of a
    unit node is averaged over its copies, to every net as drawn, but to another
    kind's unit node half to the source of each. Returns the subcircuits and the
    top lines.
    """
    found = [(at, _device(line)) for at, line in enumerate(lines)]
    head = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if head is None:
        raise ValueError("the extraction must hold one subcircuit")
    ports = set(head.split()[2:])
    uses = {}
    for at, device in found:
        if device:
            for terminal, node in enumerate(device[1]):
                uses.setdefault(node, []).append((at, terminal))

    groups, owner = {}, {}
    for node, where in uses.items():
        if node in ports or len(where) != 2:
            continue
        (cap_at, cap_end), (mos_at, mos_end) = sorted(where, key=lambda use: MOS.match(found[use[0]][1][2]) is not None)
        cap, mos = found[cap_at][1], found[mos_at][1]
        if not cap[2].startswith("cap_") or not MOS.match(mos[2]) or mos_end not in (0, 2):
            continue
        plate = cap[1][1 - cap_end]
        gate, other, body = mos[1][1], mos[1][2 - mos_end], mos[1][3]
        key = (plate, gate, other, body, cap[2], cap_end, tuple(cap[3]), mos[2],
               tuple(word for word in mos[3] if word.split("=")[0] not in AREAS))
        groups.setdefault(key, []).append((node, cap_at, mos_at, mos_end))
        owner[node] = key

    skip, wiring = set(), {key: {"P": 0.0, "G": 0.0, "S": 0.0} for key in groups}
    for at, line in enumerate(lines):
        words = line.split()
        if not (words and words[0].startswith("Cw") and len(words) == 4):
            continue
        for near, far in ((words[1], words[2]), (words[2], words[1])):
            if near not in owner:
                continue
            skip.add(at)
            key = owner[near]
            if owner.get(far) == key:
                continue
            if far in owner:
                wiring[key]["S"] += number(words[3]) / 2
                continue
            side = {key[0]: "P", key[1]: "G", key[2]: "S"}.get(far, far)
            wiring[key][side] = wiring[key].get(side, 0.0) + number(words[3])

    kinds, top = [], []
    for n, (key, units) in enumerate(groups.items()):
        plate, gate, other, body, cap_model, cap_end, cap_values, mos_model, _ = key
        cap_line, mos_line, mos_end = found[units[0][1]][1], found[units[0][2]][1], units[0][3]
        cap_nodes = ["U", "P"] if cap_end == 0 else ["P", "U"]
        mos_nodes = ["U", "G", "S", "B"] if mos_end == 0 else ["S", "G", "U", "B"]
        areas = {}
        for word in mos_line[3]:
            name = word.split("=", 1)[0]
            if name in AREAS:
                areas[name] = sum(number(dict(part.split("=", 1) for part in found[unit[2]][1][3])[
                    name if unit[3] == mos_end else AREAS[name]]) for unit in units) / len(units)
        fields = [word for word in mos_line[3] if word.split("=")[0] not in AREAS]
        fields += [f"{name}={value * (1e12 if name in ('ad', 'as') else 1e6):.6g}{'p' if name in ('ad', 'as') else 'u'}"
                   for name, value in areas.items()]
        others = sorted(net for net in wiring[key] if net not in ("P", "G", "S"))
        ports = {"P": "P", "G": "G", "S": "S"} | {net: f"N{at}" for at, net in enumerate(others)}
        kinds += [f".subckt unit{n} P G S B {' '.join(ports[net] for net in others)}".rstrip(),
                  f"XC {' '.join(cap_nodes)} {cap_model} {' '.join(cap_line[3])} m=1",
                  f"XM {' '.join(mos_nodes)} {mos_model} {' '.join(fields)} m=1"]
        kinds += [f"C{ports[net]} U {ports[net]} {farads / len(units):.6g}" for net, farads in wiring[key].items() if farads > 0]
        kinds += [f".ends unit{n}", ""]
        top.append(f"XU{n} {' '.join([plate, gate, other, body, *others])} unit{n} m={len(units)}")
        skip |= {at for _, cap_at, mos_at, _ in units for at in (cap_at, mos_at)}
    body = [line for at, line in enumerate(lines) if at not in skip]
    start = next(at for at, line in enumerate(body) if line.lower().startswith(".subckt")) + 1
    return kinds, body[:start] + top + body[start:]


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].startswith("* ") or "extracted by" not in lines[0]:
        raise SystemExit(f"{source} is no extraction")
    kinds, rest = folded_units(lines)
    text = merged(rest)
    text[0] = lines[0].replace("extracted by Magic", "extracted by Magic, parallel fingers and units merged")
    text[1:1] = kinds
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(text) + "\n")
    before = sum(1 for line in lines if line.startswith("X"))
    after = sum(1 for line in text if line.startswith("X"))
    print(f"{target}: {before} devices merged into {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m layout.merge EXTRACTED MERGED")
    main(*sys.argv[1:])
