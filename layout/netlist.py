# ==============================================================================
# netlist.py : resonator devices and code weights from its netlist
# ==============================================================================
import re
from dataclasses import dataclass

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    w: float = 0.0
    l: float = 0.0
    fingers: int = 1  # ng times m; a capacitor's m

    @property
    def finger_w(self):
        return self.w / self.fingers


def subcircuit(text, name):
    """(ports, body) of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    ports = [word for word in found[1].split() if "=" not in word]
    return ports, found[2]


def _micro(line, key):
    found = re.search(rf"\b{key}\s*=\s*([\d.]+)u\b", line)
    if not found:
        raise ValueError(f"no {key} in: {line.strip()}")
    return float(found[1])


def _count(line, key, weight):
    found = re.search(rf"\b{key}\s*=\s*(\{{weight\}}|\d+)", line)
    if not found:
        return 1
    if found[1] == "{weight}":
        if weight is None:
            raise ValueError(f"{key}={{weight}} with no weight: {line.strip()}")
        return weight
    return int(found[1])


def devices(text, name, weight=None):
    """Kit devices of one subcircuit, in netlist order, with {weight} resolved."""
    _, body = subcircuit(text, name)
    found = []
    for line in body.splitlines():
        line = line.split(";")[0]
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((word for word in words if word in (*MOS, "cap_cmim")), None)
        if model is None:
            continue
        nodes = tuple(words[1:words.index(model)])
        if len(nodes) != (4 if model in MOS else 2):
            raise ValueError(f"{words[0]} has {len(nodes)} nodes")
        ng = _count(line, "ng", weight)
        m = _count(line, "m", weight)
        w = _micro(line, "w")
        found.append(Device(words[0], nodes, model, w * (m if model in MOS else 1), _micro(line, "l"), ng * m))
    if not found:
        raise ValueError(f"{name} holds no kit device")
    return found


def instances(text, name, child):
    """(nodes, weight) of each instance of child in subcircuit name."""
    _, body = subcircuit(text, name)
    found = []
    for line in body.splitlines():
        words = line.split(";")[0].split()
        if child not in words:
            continue
        weight = re.search(r"\bweight\s*=\s*(\d+)", line)
        found.append((words[1:words.index(child)], int(weight[1]) if weight else 1))
    return found


def code_weights(text, child, bit_port):
    """Weights in bit order of the code bits wired to child, each bit equal wherever it is used."""
    ports, _ = subcircuit(text, child)
    at = ports.index(bit_port)
    weights = {}
    for nodes, weight in instances(text, "resonator", child):
        bit = re.fullmatch(r"[A-Z]+(\d+)", nodes[at])
        if not bit:
            raise ValueError(f"{child}: {nodes[at]} is no code bit")
        if weights.setdefault(int(bit[1]), weight) != weight:
            raise ValueError(f"{nodes[at]} has two weights")
    if sorted(weights) != list(range(len(weights))):
        raise ValueError(f"{child} bits are not 0..n-1: {sorted(weights)}")
    return [weights[bit] for bit in range(len(weights))]


def fbit_unit(text):
    """Unit capacitor side and switch W, L of the F bit."""
    parts = {device.name: device for device in devices(text, unit_name(text), weight=1)}
    caps = [parts[name] for name in ("XCP", "XCN")]
    switches = [parts[name] for name in ("XMSP", "XMSN")]
    if any(cap.w != cap.l or (cap.w, cap.l) != (caps[0].w, caps[0].l) for cap in caps):
        raise ValueError("resonator_fbit: the unit capacitors must be square and equal")
    if any((one.w, one.l) != (switches[0].w, switches[0].l) for one in switches):
        raise ValueError("resonator_fbit: the two switches differ")
    return {"cap": caps[0].w, "switch_w": switches[0].w, "switch_l": switches[0].l}


def unit_name(text):
    """The subcircuit that holds one F unit: resonator_funit where the bit is written as units."""
    if instances(text, "resonator_fbit", "resonator_funit"):
        return "resonator_funit"
    return "resonator_fbit"


def units_view(text):
    """The netlist with each F bit written as its units, the form that LVS compares with the drawing.

    ngspice applies an instance's m to the devices inside, so the unit's
    switch node stays one node and the simulation is the same as the netlist's.
    LVS counts the same instance as m copies, each with its own switch node,
    as the array draws them.
    """
    if unit_name(text) == "resonator_funit":
        return text
    ports, body = subcircuit(text, "resonator_fbit")
    if "m={weight}" not in body:
        raise ValueError("resonator_fbit has no devices scaled by its weight")
    unit = re.sub(r"\bm=\{weight\}", "m=1", body)
    block = (f".subckt resonator_funit {' '.join(ports)}\n{unit}.ends resonator_funit\n\n"
             f".subckt resonator_fbit {' '.join(ports)} weight=1\n"
             f"XU     {' '.join(ports)} resonator_funit m={{weight}}\n.ends resonator_fbit")
    found = re.search(r"(?ims)^\.subckt\s+resonator_fbit\b.*?^\.ends[^\n]*", text)
    return text[:found.start()] + block + text[found.end():]
