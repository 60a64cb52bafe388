# ==============================================================================
# operating_points.py : Gm-cell operating points and source compliance
# ==============================================================================
import re

from layout.netlist import subcircuit
from model import spice, trim

# label, schematic path, kind, and in the resonator the gate and the pair of
# channel nets that pick the device out of a flat extraction
DEVICES = [
    ("integrator A rail source", "xres.xa.xms",  "pmos", ("VBP", {"VDD", "RAILA"})),
    ("integrator A main NMOS",   "xres.xa.xmn1", "nmos", ("N1N", {"N2P", "VSS"})),
    ("integrator A main PMOS",   "xres.xa.xmp1", "pmos", ("N1N", {"N2P", "RAILA"})),
    ("integrator A diode NMOS",  "xres.xa.xmn3", "nmos", ("N2P", {"N2P", "VSS"})),
    ("integrator A diode PMOS",  "xres.xa.xmp3", "pmos", ("N2P", {"N2P", "RAILA"})),
    ("integrator A cross NMOS",  "xres.xa.xmn4", "nmos", ("N2P", {"N2N", "VSS"})),
    ("integrator A cross PMOS",  "xres.xa.xmp4", "pmos", ("N2P", {"N2N", "RAILA"})),
    ("integrator B rail source", "xres.xb.xms",  "pmos", ("VBP", {"VDD", "RAILB"})),
    ("integrator B main NMOS",   "xres.xb.xmn1", "nmos", ("N2P", {"N1P", "VSS"})),
    ("integrator B main PMOS",   "xres.xb.xmp1", "pmos", ("N2P", {"N1P", "RAILB"})),
    ("gm_in rail source",        "xgm.xms",      "pmos", None),
    ("gm_in NMOS",               "xgm.xmn1",     "nmos", None),
    ("gm_in PMOS",               "xgm.xmp1",     "pmos", None),
]
SOURCES = ("integrator A rail source", "integrator B rail source", "gm_in rail source")
FIELDS = ("ids", "vgs", "vds", "vdss", "vth")


def vector(path, kind, field):
    return f"@n.xdut.{path}.nsg13_lv_{kind}[{field}]"


# ------------------------------------------------------------------------------
# Device paths
# ------------------------------------------------------------------------------
def device_paths(cells):
    """Instance path of each device, by name in the schematic and by terminals in a flat extraction."""
    _, body = subcircuit(cells, "resonator")
    if re.search(r"(?im)^x\S*\s.*\bresonator_integrator\b", body):
        return {label: path for label, path, _, _ in DEVICES}

    devices = []
    for line in body.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5].startswith("sg13_lv_"):
            drain, gate, source = (word.upper() for word in words[1:4])
            devices.append((words[0].lower(), words[5][len("sg13_lv_"):], gate, {drain, source}))

    paths = {}
    for label, path, kind, terminals in DEVICES:
        if terminals is None:
            paths[label] = path
            continue
        gate, channel = terminals
        matches = [name for name, model, pin, pair in devices if model == kind and pin == gate and pair == channel]
        if len(matches) != 1:
            raise ValueError(f"{label}: {len(matches)} devices of the extraction match its terminals")
        paths[label] = f"xres.{matches[0]}"
    return paths


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    corner = spice.Corner.from_environment()
    paths = device_paths(corner.netlist.read_text())
    prints = "\n".join(f"print {vector(paths[label], kind, field)}"
                       for label, _, kind, _ in DEVICES for field in FIELDS)
    deck = trim.static_deck(corner, 128, 16, "op\n" + prints)
    log = spice.run(deck, corner.directory, "operating_points", header=corner.header, netlist=corner.netlist)

    values = {}
    for line in log.splitlines():
        if line.startswith("@n.xdut.") and "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    rows = []
    for label, _, kind, _ in DEVICES:
        try:
            rows.append([label] + [abs(values[vector(paths[label], kind, field)]) for field in FIELDS])
        except KeyError as error:
            raise spice.SimulationError(f"operating point lacks {error}") from None

    with open(corner.directory / "operating_points.csv", "w") as table:
        table.write("device,id_ua,vgs_v,vds_v,vdsat_v,vth_v\n")
        for label, ids, vgs, vds, vdss, vth in rows:
            table.write(f"{label},{ids * 1e6:.2f},{vgs:.3f},{vds:.3f},{vdss:.3f},{vth:.3f}\n")
    margins = [vds - vdss for label, _, _, vds, vdss, _ in rows if label in SOURCES]
    print(f"source_margin_mv = {1e3 * min(margins):.1f}")
    print(f"rail_current_ua = {1e6 * rows[0][1]:.1f}")


if __name__ == "__main__":
    spice.bench_main("operating_points", main)
