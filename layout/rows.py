# ==============================================================================
# rows.py : finger rows, straps and trunks of the device blocks
# ==============================================================================
from dataclasses import dataclass

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
STRIP        = 0.30   # source or drain column, one contact wide
GATE_SPACE   = 0.04   # strip to gate, as the kit's PCell draws it
POLY_END     = 0.18   # Gat.c
CONT         = 0.16
CONT_PITCH   = 0.34
VIA          = 0.19
VIA_PAD      = 0.29
POLY_PAD     = 0.30
GATE_CONT    = 0.45   # poly contact above the active band
STRAP_SPACE  = 0.30
TRUNK_SPACE  = 0.35
SIGNAL_SPACE = 1.00   # after a signal strap or trunk, to keep node-to-node coupling down
TAP_GAP      = 0.60
TAP          = 0.50
WELL_OVER    = 0.31   # NWell round p+ active, as the PCell draws it
PSD_OVER     = 0.18
ROW_GAP      = 0.80
SIGNAL       = 0.30
POWER        = 0.60
POWER_NETS   = {"VDD", "VSS", "RAIL"}


@dataclass
class Row:
    kind: str        # "n" or "p"
    w: float         # finger width
    l: float
    strips: list     # net of each source or drain column
    gates: list      # net of each finger's gate
    body: str

    def __post_init__(self):
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError("a row has one strip more than it has gates")

    @property
    def space(self):
        """Strip to gate: a finger narrower than a strip needs Gat.d from the strip's wider active."""
        return GATE_SPACE if self.w >= STRIP else 0.07

    @property
    def pitch(self):
        return self.l + 2 * self.space + STRIP

    @property
    def length(self):
        return (len(self.strips) - 1) * self.pitch + STRIP


# ------------------------------------------------------------------------------
# Finger patterns
# ------------------------------------------------------------------------------
def alternate(source, drain, gate, fingers):
    """Strips and gates of one device, source strips outermost where the count is even."""
    return [source if k % 2 == 0 else drain for k in range(fingers + 1)], [gate] * fingers


def paired(first, second, fingers):
    """Two devices on one source, (drain, gate) each, interdigitated ABBA in two-finger units.

    A single finger each shares the source between the two drains.
    """
    (source, *a), (other, *b) = first, second
    if source != other:
        raise ValueError("a pair shares its source")
    if fingers == 1:
        return [a[0], source, b[0]], [a[1], b[1]]
    if fingers % 2:
        raise ValueError("paired devices take an even finger count")
    units = [unit for k in range(fingers // 2) for unit in ((a, b) if k % 2 == 0 else (b, a))]
    strips, gates = [source], []
    for drain, gate in units:
        strips += [drain, source]
        gates += [gate, gate]
    return strips, gates


def folded(strips, gates, most):
    """Pieces of at most most fingers, cut only at a strip equal to the first."""
    pieces, start = [], 0
    while start < len(gates):
        end = min(start + most, len(gates))
        while end < len(gates) and strips[end] != strips[0]:
            end -= 1
        if end <= start:
            raise ValueError(f"no cut within {most} fingers")
        pieces.append((strips[start:end + 1], gates[start:end]))
        start = end
    return pieces


# ------------------------------------------------------------------------------
# Block of rows on a trunk field
# ------------------------------------------------------------------------------
def width(net):
    return POWER if net in POWER_NETS else SIGNAL


def space(net, power=STRAP_SPACE):
    return power if net in POWER_NETS else SIGNAL_SPACE


class Block:
    """Rows stacked upward from y = 0, every net on an M3 trunk left of x = 0.

    Every row takes its nets to M2 straps that cross the trunk field, so a net
    reaches its trunk by one via wherever the row sits.
    """

    def __init__(self, canvas, nets):
        self.canvas = canvas
        self.trunks, x = {}, -1.0
        for net in nets:
            x -= width(net) / 2
            self.trunks[net] = x
            x -= width(net) / 2 + space(net, TRUNK_SPACE)
        self.left = x
        self.y = ROW_GAP
        self.reach = {}
        self.right = 0.0

    def strap(self, net, y, right):
        half = width(net) / 2
        x = self.trunks[net]
        self.canvas.box("Metal2", x - half - 0.05, y - half, right, y + half)
        self.canvas.square("Via2", x, y, VIA)
        self.reach[net] = max(self.reach.get(net, 0.0), y + half)

    def row(self, row):
        c = self.canvas
        band = max(row.w, STRIP)
        channel = (band - row.w) / 2
        pitch, length = row.pitch, row.length
        below = list(dict.fromkeys(row.strips + [row.body]))
        above = list(dict.fromkeys(row.gates))
        right = length + TAP_GAP + TAP + 0.4

        # straps below the band, gate straps above
        low, top = {}, self.y
        for net in reversed(below):
            low[net] = top + width(net) / 2
            top += width(net) + space(net)
        ya = top - space(below[0]) + 0.4
        high, y = {}, ya + band + 0.95
        for net in above:
            high[net] = y + width(net) / 2
            y += width(net) + space(net)

        # each strap ends at the last strip, gate or tap on its net
        ends = {}
        for k, net in enumerate(row.strips):
            ends[net, "low"] = k * pitch + STRIP
        for k, net in enumerate(row.gates):
            ends[net, "high"] = k * pitch + STRIP + row.space + row.l / 2 + VIA_PAD / 2
        ends[row.body, "low"] = right - 0.4
        for net, at in low.items():
            self.strap(net, at, ends[net, "low"] + 0.05)
        for net, at in high.items():
            self.strap(net, at, ends[net, "high"] + 0.05)

        # active band, contacts and strips
        if row.w >= STRIP:
            c.box("Activ", 0, ya, length, ya + row.w)
        else:
            c.box("Activ", 0, ya + channel, length, ya + channel + row.w)
        count = max(1, int((band - 2 * 0.07 - CONT) / CONT_PITCH + 1e-9) + 1)
        spots = [ya + 0.15 + round((band - 0.3) * k / max(1, count - 1) / 0.005) * 0.005 for k in range(count)]
        spots = spots if count > 1 else [ya + band / 2]
        for k, net in enumerate(row.strips):
            x = k * pitch
            if row.w < STRIP:
                c.box("Activ", x, ya, x + STRIP, ya + band)
            for spot in spots:
                c.square("Cont", x + STRIP / 2, spot, CONT)
            c.box("Metal1", x + 0.07, low[net] - VIA_PAD / 2, x + 0.23, ya + band)
            c.square("Metal1", x + STRIP / 2, low[net], VIA_PAD)
            c.square("Via1", x + STRIP / 2, low[net], VIA)

        # gates with a contact each
        for k, net in enumerate(row.gates):
            x = k * pitch + STRIP + row.space + row.l / 2
            c.box("GatPoly", x - row.l / 2, ya + channel - POLY_END, x + row.l / 2, ya + band + GATE_CONT)
            pad = max(row.l, POLY_PAD) / 2
            c.box("GatPoly", x - pad, ya + band + GATE_CONT - POLY_PAD / 2, x + pad, ya + band + GATE_CONT + POLY_PAD / 2)
            c.square("Cont", x, ya + band + GATE_CONT, CONT)
            c.box("Metal1", x - 0.13, ya + band + GATE_CONT - 0.13, x + 0.13, high[net] + VIA_PAD / 2)
            c.square("Metal1", x, high[net], VIA_PAD)
            c.square("Via1", x, high[net], VIA)

        # body tap at the right end
        tx = length + TAP_GAP
        c.box("Activ", tx, ya, tx + TAP, ya + band)
        for spot in spots:
            c.square("Cont", tx + TAP / 2, spot, CONT)
        c.box("Metal1", tx + TAP / 2 - 0.1, low[row.body] - VIA_PAD / 2, tx + TAP / 2 + 0.1, ya + band)
        c.square("Metal1", tx + TAP / 2, low[row.body], VIA_PAD)
        c.square("Via1", tx + TAP / 2, low[row.body], VIA)
        if row.kind == "n":
            c.box("pSD", tx - 0.1, ya - 0.1, tx + TAP + 0.1, ya + band + 0.1)
        else:
            c.box("pSD", -PSD_OVER, ya + channel - POLY_END - 0.12, length + PSD_OVER, ya + band + GATE_CONT + POLY_PAD / 2 + 0.1)
            c.box("NWell", -WELL_OVER, ya - WELL_OVER, tx + TAP + WELL_OVER, ya + band + WELL_OVER)

        self.right = max(self.right, right)
        self.y = y - space(above[-1]) + ROW_GAP
        return ya

    def finish(self, bottom=0.0):
        for net, x in self.trunks.items():
            if net in self.reach:
                half = width(net) / 2
                self.canvas.box("Metal3", x - half, bottom, x + half, self.reach[net])
