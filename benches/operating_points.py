# ==============================================================================
# operating_points.py : Gm-cell operating points and source compliance
# ==============================================================================
from model import spice, trim

DEVICES = [
    ("integrator A rail source", "xres.xa.xms", "pmos"),
    ("integrator A main NMOS", "xres.xa.xmn1", "nmos"),
    ("integrator A main PMOS", "xres.xa.xmp1", "pmos"),
    ("integrator A diode NMOS", "xres.xa.xmn3", "nmos"),
    ("integrator A diode PMOS", "xres.xa.xmp3", "pmos"),
    ("integrator A cross NMOS", "xres.xa.xmn4", "nmos"),
    ("integrator A cross PMOS", "xres.xa.xmp4", "pmos"),
    ("integrator B rail source", "xres.xb.xms", "pmos"),
    ("integrator B main NMOS", "xres.xb.xmn1", "nmos"),
    ("integrator B main PMOS", "xres.xb.xmp1", "pmos"),
    ("gm_in rail source", "xgm.xms", "pmos"),
    ("gm_in NMOS", "xgm.xmn1", "nmos"),
    ("gm_in PMOS", "xgm.xmp1", "pmos"),
]
SOURCES = ("integrator A rail source", "integrator B rail source", "gm_in rail source")
FIELDS = ("ids", "vgs", "vds", "vdss", "vth")

def vector(path, kind, field):
    return f"@n.xdut.{path}.nsg13_lv_{kind}[{field}]"


def main():
    corner = spice.Corner.from_environment()
    prints = "\n".join(f"print {vector(path, kind, field)}" for _, path, kind in DEVICES for field in FIELDS)
    deck = trim.static_deck(corner, 128, 16, "op\n" + prints)
    log = spice.run(deck, corner.directory, "operating_points", header=corner.header, netlist=corner.netlist)

    values = {}
    for line in log.splitlines():
        if line.startswith("@n.xdut.") and "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    rows = []
    for label, path, kind in DEVICES:
        try:
            rows.append([label] + [abs(values[vector(path, kind, field)]) for field in FIELDS])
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
