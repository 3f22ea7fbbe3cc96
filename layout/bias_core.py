import os

import klayout.db as db

GDS = "build/layout/bias_core.gds"

# LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "thick_oxide": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal5": (67, 0), "top_metal1": (126, 0), "label4": (50, 25),
}

# SPACINGS
VIA = 0.19
TRACK = 0.6           # pitch of the channel tracks and of the trunks
GAP = 1.5             # between device instances of one well
WELL_GAP = 5.0        # between wells on different nets: NW.b1 and the nBuLay that every ntap1 draws (NBL.c, NBL.d)
ROW_GAP = 2.0

PORTS = ["VDC1", "VDC2", "GND", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "IB_ADP", "IB_ADN",
         "IB_POL", "IB_REG1", "IB_REG2", "IB_TMR", "IMON", "IB_OK"]
OUTPUTS = {"adp": 8, "adn": 8, "pol": 4, "reg1": 1, "reg2": 1, "tmr": 2, "mon": 2}  # 0.5 uA units of each mirror

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("bias_core")
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
variants = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size=VIA):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, x, y, **params):
    # One variant a parameter set, created one at a time. KLayout goes on after a PCell fails, so an
    # empty variant stops the script.
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", params)
        if variants[key] is None or variants[key].bbox().empty():
            raise SystemExit(f"the PCell {name} {params} drew nothing")
    top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(x, y)))


def um(value):
    return f"{round(value, 3):g}u"


def spread(counts):
    """Names in an order that spreads each name's units evenly along a line."""
    slots = [((k + 0.5) / n, name) for name, n in counts.items() for k in range(n)]
    return [name for _, name in sorted(slots, key=lambda slot: (slot[0], list(counts).index(slot[1])))]


class Row:
    """Devices side by side on one base line, with their channel of tracks above."""

    def __init__(self, y):
        self.y, self.x, self.pins = y, X0, []

    def pin(self, net, x, y, via1=True):
        if via1:
            box("metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
            square("via1", x, y)
        self.pins.append((net, round(x, 3), y))


# DEVICES

def mos(row, kind, fingers, width, length, stripes, gate, dummy=False):
    """A PCell of fingers, each width wide; stripes names the net of each source or drain stripe."""
    x, y, step = row.x, row.y, length + 0.38
    pcell(kind, x, y, w=um(width * fingers), l=um(length), ng=str(fingers))

    # GATE BAR
    first, last, right = x + 0.34, x + 0.34 + (fingers - 1) * step + length, x + fingers * step + 0.3
    box("poly", first, y + width + 0.18, last, y + width + 0.58)
    box("metal1", x - 0.8, y + width + 0.25, right, y + width + 0.51)
    for finger in range(fingers):
        square("cont", first + finger * step + length / 2, y + width + 0.38, 0.16)
    row.pin(gate, x - 0.5, y + width + 0.38)

    # SOURCE AND DRAIN
    for index in range(fingers + 1):
        centre = x + 0.15 + index * step
        if dummy:
            box("metal1", centre - 0.08, y + width - 0.1, centre + 0.08, y + width + 0.3)
        else:
            row.pin(stripes[index], centre, y + width / 2)
    row.x = right + GAP
    return x, right


def alternate(fingers, source, drain):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


def resistor(row, kind, width, length, low, high, pitch=2.0):
    """A straight PCell resistor, low at its bottom contact and high at its top."""
    x, y = row.x, row.y
    pcell(kind, x, y, w=um(width), l=um(length), **({"b": "0"} if kind == "rppd" else {}))
    row.pin(low, x + 0.25, y - 0.2)
    row.pin(high, x + width - 0.25, y + length + 0.2)
    row.x += pitch


def tap(row, kind, left, right, net, height):
    """A substrate or well tie along the row, above its gate bars."""
    y = row.y + height
    size = 1.0 if kind == "ntap1" else 0.5  # an ntap1 of 1 um keeps its nBuLay wide enough for NBL.a
    pcell(kind, left, y, w=um(right - left), l=um(size))
    taken = [x for _, x, _ in row.pins]
    x = next(x / 100 for x in range(round(left * 100) + 60, round(right * 100) - 60, 5)
             if all(abs(x / 100 - other) >= 0.44 for other in taken))
    row.pin(net, x, y + size / 2)
    return y + size


def well(row, left, right, net, height):
    """An n-well over the PMOS between left and right, tied by an ntap1 above their gate bars."""
    top_of_tap = tap(row, "ntap1", left, right, net, height)
    box("nwell", left - 0.62, row.y - 0.62, right + 0.62, top_of_tap + 0.62)


def oxide(row, left, right, height):
    box("thick_oxide", left - 0.7, row.y - 0.8, right + 0.7, row.y + height + 0.6)


# ROUTING
# Each row's pins rise on Metal2 to a Metal3 track of their net in the channel above the row, and a
# Metal4 trunk of each net on the left joins its tracks.

trunks = {}


def channel(row):
    # VDC1 takes the lowest track with the source nets and master beside it, so its 1 ns edges
    # couple into no mirror drain or output.
    quiet = ["VDC1", "master", "msource"] + [f"{name}_source" for name in OUTPUTS]
    nets = sorted({net for net, _, _ in row.pins}, key=lambda net: (net not in quiet, net not in PORTS, net))
    xs = sorted(x for _, x, _ in row.pins)
    clash = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < 0.41]
    if clash:
        raise SystemExit(f"Metal2 risers too close at {clash[:3]}")
    base = top.dbbox().top + 1.0
    tracks = {net: base + (index + 0.5) * TRACK for index, net in enumerate(nets)}
    for net, x, y in row.pins:
        box("metal2", x - 0.1, y - 0.145, x + 0.1, tracks[net] + 0.145)
        square("via2", x, tracks[net])
    for net, y in tracks.items():
        reach = max(x for other, x, _ in row.pins if other == net)
        trunk = trunk_x(net)
        box("metal3", trunk - 0.15, y - 0.1, reach + 0.15, y + 0.1)
        square("via3", trunk, y)
        trunks.setdefault(net, []).append(y)
    return base + len(nets) * TRACK + ROW_GAP


def trunk_x(net):
    order = PORTS + INNER
    return 1.0 + order.index(net) * TRACK


INNER = ["pgate", "ngate", "rsource", "kick", "ok_supply", "casc", "master", "dac_fixed"] + \
        [f"dac_trim{bit}" for bit in range(5)] + ["msource", "mdrain"] + \
        [f"{name}_{end}" for name in OUTPUTS for end in ("source", "drain")]
X0 = trunk_x(INNER[-1]) + 3.0

# REFERENCE SINKS AND TRIM UNITS
# Every NMOS of 0.5 um by 10 um that takes its gate from ngate shares four rows of 29 fingers. A
# stripe between two fingers of one device is its drain; the odd finger of each device closes a row.
units = {"pgate": 25, "ngate": 25, "dac_fixed": 35, "dac_trim0": 1, "dac_trim1": 2, "dac_trim2": 4,
         "dac_trim3": 8, "dac_trim4": 16}
rows_of_pairs = [
    {"pgate": 3, "ngate": 3, "dac_trim4": 2, "dac_trim3": 1, "dac_fixed": 5},
    {"pgate": 3, "ngate": 3, "dac_trim4": 2, "dac_trim3": 1, "dac_fixed": 4, "dac_trim2": 1},
    {"pgate": 3, "ngate": 3, "dac_trim4": 2, "dac_trim3": 1, "dac_fixed": 4, "dac_trim2": 1},
    {"pgate": 3, "ngate": 3, "dac_trim4": 2, "dac_trim3": 1, "dac_fixed": 4, "dac_trim1": 1},
]
singles = ["pgate", "ngate", "dac_fixed", "dac_trim0"]
for net in units:
    drawn = sum(2 * pairs.get(net, 0) for pairs in rows_of_pairs) + singles.count(net)
    assert drawn == units[net], (net, drawn)

y = 2.0
for number, (pairs, single) in enumerate(zip(rows_of_pairs, singles)):
    row = Row(y)
    stripes = ["GND"]
    for net in spread(pairs):
        stripes += [net, "GND"]
    stripes.append(single)
    if number % 2:
        stripes.reverse()  # every other row mirrored, so the pattern is balanced along x
    left, _ = mos(row, "nmosHV", 1, 0.5, 10, None, "GND", dummy=True)
    mos(row, "nmosHV", 29, 0.5, 10, stripes, "ngate")
    _, right = mos(row, "nmosHV", 1, 0.5, 10, None, "GND", dummy=True)
    tap(row, "ptap1", left, right, "GND", 1.6)
    oxide(row, left, right, 2.1)
    y = channel(row)

# SWITCHES, START-UP AND CASCODE SINK
# The reference PMOS follow on the same row and share its channel.
row = Row(y)
left, _ = mos(row, "nmosHV", 1, 0.5, 0.5, None, "GND", dummy=True)
mos(row, "nmosHV", 35, 0.5, 0.5, alternate(35, "dac_fixed", "master"), "VDC2")
for bit in range(5):
    mos(row, "nmosHV", 2 ** bit, 0.5, 0.5, alternate(2 ** bit, f"dac_trim{bit}", "master"), f"TRIM{bit}")
mos(row, "nmosHV", 1, 4, 2, ["GND", "kick"], "ngate")        # XMSR
mos(row, "nmosHV", 1, 2, 1, ["ngate", "pgate"], "kick")      # XMSK
mos(row, "nmosHV", 1, 1, 10, ["GND", "IB_OK"], "ngate")      # XOKN
mos(row, "nmosHV", 1, 6.25, 10, ["GND", "casc"], "ngate")    # XMNB
_, right = mos(row, "nmosHV", 1, 0.5, 0.5, None, "GND", dummy=True)
tap(row, "ptap1", left, right, "GND", 7.35)
row.x += WELL_GAP - GAP

# REFERENCE PMOS PAIR AND SMALL PMOS
# XMP2 is split in two halves of four fingers, each in a well of its own source, on both sides of
# XMP1, so the pair has a common centroid.
height = 11.6
start, _ = mos(row, "pmosHV", 1, 10, 1, None, "rsource", dummy=True)
_, end = mos(row, "pmosHV", 4, 10, 1, alternate(4, "rsource", "ngate"), "pgate")
well(row, start, end, "rsource", height)
row.x += WELL_GAP - GAP
start, end = mos(row, "pmosHV", 1, 10, 1, ["VDC1", "pgate"], "pgate")  # XMP1
well(row, start, end, "VDC1", height)
row.x += WELL_GAP - GAP
start, _ = mos(row, "pmosHV", 4, 10, 1, alternate(4, "rsource", "ngate"), "pgate")
_, end = mos(row, "pmosHV", 1, 10, 1, None, "rsource", dummy=True)
well(row, start, end, "rsource", height)
row.x += WELL_GAP - GAP
start, _ = mos(row, "pmosHV", 1, 0.4, 40, ["VDC1", "kick"], "VDC2")   # XMSU
mos(row, "pmosHV", 1, 0.4, 8, ["ok_supply", "IB_OK"], "master")       # XOKM
mos(row, "pmosHV", 1, 1, 0.4, ["VDC1", "ok_supply"], "kick")          # XOKP
_, end = mos(row, "pmosHV", 1, 0.4, 10, ["VDC1", "casc"], "casc")     # XMPB
well(row, start, end, "VDC1", height)
oxide(row, X0, end, height + 1.0)
y = channel(row)

# MIRROR TREE
# 28 units of 2 um by 8 um under one well, paired where a mirror has two units or more, with the
# pairs of every output spread along the row between two dummies.
row = Row(y)
pairs = {"m": 1, **{name: count // 2 for name, count in OUTPUTS.items() if count > 1}}
order = spread({**pairs, "reg1": 1, "reg2": 1})
start, _ = mos(row, "pmosHV", 2, 2, 8, None, "VDC1", dummy=True)
for name in order:
    fingers = 2 if name in pairs else 1
    source, drain = ("msource", "mdrain") if name == "m" else (f"{name}_source", f"{name}_drain")
    mos(row, "pmosHV", fingers, 2, 8, alternate(fingers, source, drain), "master")
_, end = mos(row, "pmosHV", 2, 2, 8, None, "VDC1", dummy=True)
well(row, start, end, "VDC1", 3.6)
oxide(row, start, end, 4.6)
y = channel(row)

# CASCODES
# Every cascode sits in a well of its own, tied to its source.
row = Row(y)
first = row.x
for name, count in {"m": 2, **OUTPUTS}.items():
    source, drain = ("mdrain", "master") if name == "m" else (f"{name}_drain", "IMON" if name == "mon" else f"IB_{name.upper()}")
    start, end = mos(row, "pmosHV", count, 2, 1, alternate(count, source, drain), "casc")
    well(row, start, end, source, 3.6)
    row.x += WELL_GAP - GAP
oxide(row, first, end, 4.6)

# SOURCE RESISTORS
# One rsil unit of 1 um by 10 um for each mirror unit, in the order of the mirror row, between
# dummies tied to GND.
resistor(row, "rsil", 1, 10, "GND", "GND")
for name in order:
    source = "msource" if name == "m" else f"{name}_source"
    for _ in range(2 if name in pairs else 1):
        resistor(row, "rsil", 1, 10, "VDC1", source)
resistor(row, "rsil", 1, 10, "GND", "GND")

# REFERENCE RESISTOR
# XRREF is eight straight rppd segments of 47 um in series, joined on Metal1 at alternate ends,
# with a dummy segment on each side whose ends are tied to GND.
row.x += 1.0
segments = []
for index in range(10):
    x = row.x
    pcell("rppd", x, row.y, w="0.5u", l="47u", b="0")
    segments.append(x)
    row.x += 2.0
for x in (segments[0], segments[-1]):
    box("metal1", x + 0.02, row.y - 0.43, x + 1.06, row.y - 0.13)
    box("metal1", x + 0.9, row.y - 0.43, x + 1.06, row.y + 47.43)
    box("metal1", x + 0.02, row.y + 47.13, x + 1.06, row.y + 47.43)
    row.pin("GND", x + 0.25, row.y + 47.28)
chain = segments[1:-1]
for index, (a, b) in enumerate(zip(chain, chain[1:])):
    y_pad = row.y + 47.28 if index % 2 == 0 else row.y - 0.28
    box("metal1", a + 0.02, y_pad - 0.15, b + 0.48, y_pad + 0.15)
row.pin("VDC1", chain[0] + 0.25, row.y - 0.28)
row.pin("rsource", chain[-1] + 0.25, row.y - 0.28)

# CASCODE HOLD CAPACITOR
# The MIM's top plate (TopMetal1) is casc and its bottom plate (Metal5) VDC1; each plate reaches a
# stack of vias down to Metal2 beside the capacitor.
x, y = row.x + 4.0, row.y + 10.0
pcell("cmim", x, y, w="10u", l="10u")
box("metal5", x - 2.35, y + 4.65, x - 0.6, y + 5.35)
pcell("via_stack", x - 2.0, y + 5.0, b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
row.pin("VDC1", x - 2.0, y + 5.0, via1=False)
box("top_metal1", x + 10.04, y + 4.0, x + 13.0, y + 6.0)
pcell("via_stack", x + 13.0, y + 5.0, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
      vt1_columns=2, vt1_rows=2)
row.pin("casc", x + 13.0, y + 5.0, via1=False)
channel(row)

# TRUNKS AND PORT LABELS
for net, ys in trunks.items():
    x = trunk_x(net)
    box("metal4", x - 0.1, min(ys) - 0.4, x + 0.1, max(ys) + 0.4)  # 0.8 um at the least, for M4.d
    top.shapes(layer["label4"]).insert(db.DText(net, db.DTrans(x, max(ys))))
missing = set(PORTS) - set(trunks)
if missing:
    raise SystemExit(f"ports with no wire: {sorted(missing)}")

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}: {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")
