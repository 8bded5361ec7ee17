# ==================================================================================================
# alrivo_ea.py    Error amplifier core and Cc from the kit's PCells
# ==================================================================================================
import os
import sys

import klayout.db as db

# --------------------------------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------------------------------
# Sizes as in the schematic. A device of several units is drawn as parallel units of w/units. A
# dummy is one unit of the device named, with every terminal on the rail.
DEVICES = {
    # name     pcell     drain    gate    source   w     l     ng  units
    "XMBA":   ("nmosHV", "IB",    "IB",   "VSS",   20,   1,    2,  1),
    "XMBB":   ("nmosHV", "IB",    "IB",   "VSS",   20,   1,    2,  1),
    "XMT":    ("nmosHV", "TAIL",  "IB",   "VSS",   20,   1,    2,  1),
    "XMTA":   ("nmosHV", "TA",    "IB",   "VSS",   20,   1,    2,  1),
    "XM1":    ("nmosHV", "D1",    "FB",   "TA",    12,   4.5,  1,  2),
    "XM2":    ("nmosHV", "GATE",  "VREF", "TAIL",  12,   4.5,  1,  2),
    "XMSW":   ("nmosHV", "TA",    "MODE", "NSW",   10,   1,    1,  1),
    "XM3T":   ("pmosHV", "S3",    "D1",   "VIN",   120,  2.5,  12, 4),
    "XM3B":   ("pmosHV", "D1",    "D1",   "S3",    80,   0.5,  8,  4),
    "XM4T":   ("pmosHV", "SPLIT", "D1",   "VIN",   120,  2.5,  12, 4),
    "XM4B":   ("pmosHV", "GATE",  "D1",   "SPLIT", 80,   0.5,  8,  4),
    "XMK1":   ("nmosHV", "D1",    "IB",   "VSS",   10,   1,    1,  1),
    "XMK2":   ("nmosHV", "GATE",  "IB",   "VSS",   10,   1,    1,  1),
    "XMSP":   ("nmosHV", "VIN",   "GATE", "SPLIT", 2,    1,    1,  1),
}
RESISTORS = {
    # name     plus     minus   w     l      segments
    "XRS":    ("TA",    "TAIL", 1,    110,   8),
    "XRA":    ("NSW",   "TAIL", 1,    7.3,   1),
}
DUMMIES = {"DTAIL": ("XMT", "VSS"), "DPAIR": ("XM1", "VSS"), "DTOP": ("XM3T", "VIN"), "DBOT": ("XM3B", "VIN")}
TAIL_UNITS = 14                                     # XMT01 to XMT14, odd ones on TAIL, even ones on TA
CC         = {"w": 50, "l": 50, "count": 2}         # XCC1, XCC2
PORTS      = "VIN VSS IB VREF FB VOUT GATE D1 TA TAIL SPLIT MODE".split()

# --------------------------------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------------------------------
def abba(a, b, count):
    return ([a, b, b, a] * count)[:count]


def swapped(names, a, b):
    return [b if name == a else a for name in names]


# Tail units from the reference outwards, mirrored to its left. Seven units a half leave no order
# of whole units with both centroids on the reference, so one unit on each side straddles the
# halves, with a finger on each and its source strip between them.
STRADDLES = {"SLEFT": ["XMT", "XMTA"], "SRIGHT": ["XMTA", "XMT"]}   # device of each finger, from the left

halves = ["XMTA", "XMT", "XMTA", "XMT", "SRIGHT", "XMT", "XMTA"]
tail   = [{"SRIGHT": "SLEFT"}.get(name, name) for name in reversed(halves)] + ["XMBA", "XMBB"] + halves
pair   = abba("XM1", "XM2", DEVICES["XM1"][7])
PAIR   = {"VSS": 0.1, "TA": 0.3, "TAIL": 0.5, "D1": 0.7, "GATE": 0.9}
WIDE   = {"VSS": 0.15, "TA": 0.32, "TAIL": 0.49, "D1": 0.67, "GATE": 0.85}
HALF   = {"VIN": 0.15, "S3": 0.4, "SPLIT": 0.65}

# Rows from the bottom, with Metal2 tracks at a fraction of the active height. A row with its
# gates down is mirrored onto the row below, and the two share one gate line.
ROWS = [
    # name    units                                                              gates   tracks
    ("tail",  ["DTAIL", "XMK1"] + tail + ["XMK2", "DTAIL"],                      "up",   WIDE),
    ("pair1", ["DPAIR"] + pair + ["DPAIR"],                                      "up",   PAIR),
    ("pair2", ["DPAIR"] + swapped(pair, "XM1", "XM2") + ["DPAIR"],               "up",   PAIR),
    ("split", ["XMSP"],                                                          "up",   {"SPLIT": 0.25, "VIN": 0.75}),
    ("low",   ["DBOT"] + abba("XM3B", "XM4B", 2 * DEVICES["XM3B"][7]) + ["DBOT"], "up",   HALF | {"GATE": 0.85}),
    ("high",  ["DTOP"] + abba("XM3T", "XM4T", 2 * DEVICES["XM3T"][7]) + ["DTOP"], "down", HALF),
]
# The lower channel of each pair row is that of its right-hand device, and a channel track runs
# only from its stub to the columns, so no stub crosses the other input's track. One track is
# left free between FB and VREF to keep their coupling down.
CHANNELS = {"pair1": {"VREF": 1.1, "FB": 2.7}, "pair2": {"FB": 1.1, "VREF": 2.7}}   # beyond the gate line
WELLS    = {"VSS": ["tail", "pair1", "pair2", "split", "degeneration"], "VIN": ["low", "high"]}

# Degeneration block right of the columns, from left to right. It stands on the TA and TAIL
# tracks of pair1, which run on beneath it.
BLOCK    = ["XRA", "XMSW", "XRS"]

# Metal3 columns right of the pair, each landing on a track, a channel track or a gate line
COLUMNS = [
    ("FB",    ["pair1:channel", "pair2:channel"]),
    ("VREF",  ["pair1:channel", "pair2:channel"]),
    ("TA",    ["tail", "pair1", "pair2"]),
    ("TAIL",  ["tail", "pair1", "pair2"]),
    ("D1",    ["tail", "pair1", "pair2", "low:line"]),
    ("GATE",  ["tail", "pair1", "pair2", "split:line", "low"]),
    ("SPLIT", ["split", "low", "high"]),
    ("VIN",   ["split", "low"]),
    ("S3",    ["low", "high"]),
    ("MODE",  ["degeneration"]),
]

# --------------------------------------------------------------------------------------------------
# Layers and dimensions
# --------------------------------------------------------------------------------------------------
LAYERS  = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
           "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
           "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
           "TopMetal1": (126, 0)}
METALS  = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS    = {   # cut under each metal: size, space, enclosure
    "Metal2":    ("Via1",    0.19, 0.29, 0.05),
    "Metal3":    ("Via2",    0.19, 0.29, 0.05),
    "Metal4":    ("Via3",    0.19, 0.29, 0.05),
    "Metal5":    ("Via4",    0.19, 0.29, 0.05),
    "TopMetal1": ("TopVia1", 0.42, 0.42, 0.42),
}
TRACK   = 0.5              # Metal2 track, Metal3 column
STRAP   = (0.18, 0.56)     # gate poly strap over the active edge
LINE    = (0.24, 0.50)     # Metal1 gate line over the active edge
SHARED  = 1.3              # active to active across a shared gate line
GAP     = 1.2              # row to row
SLOT    = 1.2              # active to active in a row
PITCH   = 1.0              # column to column
MARGIN  = 1.5              # devices to tap ring
RING    = 1.0              # tap ring width
WELL    = 0.7              # NWell beyond the ntap ring
SPACE   = 2.0              # NWell to ptap ring
CAP_GAP = 3.0              # MIM to MIM, NWell to the SPLIT feed
FEED    = 3.4              # SPLIT feed island to MIM
BLOCK_GAP  = 1.0           # device to device in the degeneration block
RES_SPACE  = 0.36          # rhigh segment to segment, with their implants merged

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("alrivo_ea")


def fail(text):
    print(f"error: {text}", file=sys.stderr)
    sys.exit(1)


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(text, x, y))


def cuts(layer, size, space, x1, y1, x2, y2):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    across = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    along = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    left = round((x1 + x2 - across * size - (across - 1) * space) / 2, 3)
    bottom = round((y1 + y2 - along * size - (along - 1) * space) / 2, 3)
    for i in range(across):
        for j in range(along):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via(lower, upper, x1, y1, x2, y2):
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2)
    for metal in METALS[first + 1:last + 1]:
        cut, size, space, enclosure = CUTS[metal]
        cuts(cut, size, space, min(x1, x2) + enclosure, min(y1, y2) + enclosure, max(x1, x2) - enclosure, max(y1, y2) - enclosure)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        fail(f"no PCell {name} in SG13_dev; KLAYOUT_PATH must hold the kit's klayout folder")
    return cell


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def unit(name):
    device = STRADDLES[name][0] if name in STRADDLES else DUMMIES.get(name, (name,))[0]
    kind, drain, gate, source, w, l, ng, units = DEVICES[device]
    return pcell(kind, w=f"{w / units:g}u", l=f"{l:g}u", ng=max(1, ng // units))


def nets(name, count):
    if name in STRADDLES:
        if count != 3:
            fail(f"{name} has {count} source and drain strips, not 3")
        left, right = (DEVICES[device] for device in STRADDLES[name])
        return left[2], [left[1], left[3], right[1]]
    drain, gate, source = (DUMMIES[name][1],) * 3 if name in DUMMIES else DEVICES[name][1:4]
    return gate, [(source, drain)[k % 2] for k in range(count)]


# --------------------------------------------------------------------------------------------------
# Device rows
# --------------------------------------------------------------------------------------------------
placed  = dict.fromkeys(DEVICES, 0)
tracks  = {}       # (row, kind, net): [x1, x2, y] of a Metal2 track
lines   = {}       # (row, net): [x1, x2, y, width, alone in its row] of a Metal1 gate line
extents = {}       # row: [x1, y1, x2, y2]
y_next  = 0.0

# units and their pitch, equal in rows that share a gate line
cells   = {row: [(name, unit(name)) for name in units] for row, units, gates, row_tracks in ROWS}
actives = {row: [max(boxes(cell, "Activ"), key=lambda b: b.area()) for _, cell in found] for row, found in cells.items()}
pitches = {row: max(active.width() for active in found) + SLOT for row, found in actives.items()}
for below, above in zip(ROWS, ROWS[1:]):
    if above[2] == "down":
        pitches[below[0]] = pitches[above[0]] = max(pitches[below[0]], pitches[above[0]])

for index, (row, units, gates, row_tracks) in enumerate(ROWS):
    up = gates == "up"
    channel = CHANNELS.get(row, {})
    shares = index + 1 < len(ROWS) and ROWS[index + 1][2] == "down"
    line_top = SHARED - LINE[0] if shares else LINE[1]
    reach = max([line_top] + [y + TRACK / 2 for y in channel.values()])
    if row == WELLS["VIN"][0]:
        y_next += 2 * (MARGIN + RING) + WELL + SPACE - GAP
    height = max(active.height() for active in actives[row])
    y0 = y_next if up else active_top + SHARED

    def at(y, y0=y0, up=up, height=height):
        return y0 + y if up else y0 + height - y

    pitch = pitches[row]
    x_first = -pitch * len(units) / 2
    runs = []
    stubs = {}
    for slot, ((name, cell), active) in enumerate(zip(cells[row], actives[row])):
        share = STRADDLES.get(name, [name])
        for device in share:
            placed[device] = placed.get(device, 0) + 1 / len(share)
        x0 = x_first + (slot + 0.5) * pitch - active.width() / 2
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0) if up else db.DTrans(db.DTrans.M0, db.DVector(x0, y0 + height))))

        # gate strap, which the kit's MOS PCells leave out
        polys = boxes(cell, "GatPoly")
        gx1, gx2 = x0 + polys[0].left, x0 + polys[-1].right
        box("GatPoly", gx1, at(height + STRAP[0]), gx2, at(height + STRAP[1]))
        cuts("Cont", 0.16, 0.24, gx1 + 0.07, at(height + STRAP[0] + 0.07), gx2 - 0.07, at(height + STRAP[1] - 0.07))

        # sources and drains to their tracks, or up to the gate line where they are the gate
        strips = [strip.moved(db.DVector(x0, 0)) for strip in boxes(cell, "Metal1") if strip.height() > 0.9 * active.height()]
        gate, wiring = nets(name, len(strips))
        for strip, net in zip(strips, wiring):
            if net == gate:
                box("Metal1", strip.left, at(0), strip.right, at(height + line_top))
                gx1, gx2 = min(gx1, strip.left), max(gx2, strip.right)
            elif net not in row_tracks:
                fail(f"row {row} has no track for {net} of {name}")
            if net in row_tracks:
                middle, y = strip.center().x, row_tracks[net] * height
                if y + TRACK / 2 > active.height():
                    fail(f"the {net} track of row {row} lies above the active of {name}")
                via("Metal1", "Metal2", middle - 0.15, at(y - TRACK / 2), middle + 0.15, at(y + TRACK / 2))

        # gate up to its channel track
        if gate in channel:
            middle, y = (gx1 + gx2) / 2, height + channel[gate]
            box("Metal1", middle - 0.15, at(height + LINE[0]), middle + 0.15, at(y + TRACK / 2))
            via("Metal1", "Metal2", middle - 0.15, at(y - TRACK / 2), middle + 0.15, at(y + TRACK / 2))
            stubs.setdefault(gate, []).append(middle)

        if runs and runs[-1][0] == gate:
            runs[-1][2] = gx2
        else:
            runs.append([gate, gx1, gx2])

    # gate lines, one for each run of equal gates
    for gate, gx1, gx2 in runs:
        box("Metal1", gx1, at(height + LINE[0]), gx2, at(height + line_top))
        lines[(row, gate)] = [gx1, gx2, at(height + (LINE[0] + line_top) / 2), line_top - LINE[0], len(runs) == 1]
    for net, y in row_tracks.items():
        tracks[(row, "track", net)] = [x_first, -x_first, at(y * height)]
    for net, y in channel.items():
        tracks[(row, "channel", net)] = [min(stubs[net]) - 0.15, max(stubs[net]) + 0.15, at(height + y)]

    extents[row] = [x_first, min(at(0), at(height + reach)), -x_first, max(at(0), at(height + reach))]
    active_top = y0 + height
    y_next = extents[row][3] + GAP

# --------------------------------------------------------------------------------------------------
# Degeneration
# --------------------------------------------------------------------------------------------------
drops = []         # right edges of the drops onto the tracks
inner = {}         # net: Metal1 ends of a net inside the block


def drop(x, y_top, net):
    y = tracks[("pair1", "track", net)][2]
    box("Metal1", x - 0.15, y, x + 0.15, y_top)
    via("Metal1", "Metal2", x - 0.15, y - TRACK / 2, x + 0.15, y + TRACK / 2)
    drops.append(x + 0.15)


columns_x = max(extents[row][2] for row in ("pair1", "pair2", "split")) + MARGIN
x = columns_x + (len(COLUMNS) - 1) * PITCH + TRACK / 2 + MARGIN
floor = max(tracks[("pair1", "track", net)][2] for net in ("TA", "TAIL")) + TRACK / 2
extents["degeneration"] = [x, floor, x, floor]
for name in BLOCK:
    if name in RESISTORS:
        plus, minus, w, l, segments = RESISTORS[name]
        cell = pcell("rhigh", w=f"{w:g}u", l=f"{l / segments:g}u")
        bounds = cell.dbbox()

        # Magic measures a bent rhigh longer than the kit's model counts it, so a long resistor is
        # drawn as straight segments in series, joined on Metal1 at alternate ends.
        for index in range(segments):
            shift = db.DVector(x - bounds.left + index * (w + RES_SPACE), floor - bounds.bottom)
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
            lower, upper = sorted((pad.moved(shift) for pad in boxes(cell, "Metal1")), key=lambda pad: pad.bottom)
            start, end = (lower, upper) if index % 2 == 0 else (upper, lower)
            if index:
                box("Metal1", last.left, start.bottom, start.right, start.top)
            else:
                first = start
            last = end
        bounds = db.DBox(0, bounds.bottom, segments * (w + RES_SPACE) - RES_SPACE - 2 * bounds.left, bounds.top)

        # the end on a track goes down
        if segments % 2 and ("pair1", "track", minus) in tracks:
            plus, minus = minus, plus
        for net, pad in zip((plus, minus), (first, last)):
            if ("pair1", "track", net) in tracks:
                drop(pad.center().x, pad.top, net)
            else:
                inner.setdefault(net, []).append(pad)
    else:
        kind, drain, gate, source, w, l, ng, units = DEVICES[name]
        cell = unit(name)
        bounds = cell.dbbox()
        active = max(boxes(cell, "Activ"), key=lambda b: b.area())
        x0, y0 = x - bounds.left, floor - bounds.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, y0)))
        placed[name] += 1

        # gate strap and line, and the gate up to its own Metal2 track
        polys = boxes(cell, "GatPoly")
        gx1, gx2, edge = x0 + polys[0].left, x0 + polys[-1].right, y0 + active.top
        box("GatPoly", gx1, edge + STRAP[0], gx2, edge + STRAP[1])
        cuts("Cont", 0.16, 0.24, gx1 + 0.07, edge + STRAP[0] + 0.07, gx2 - 0.07, edge + STRAP[1] - 0.07)
        box("Metal1", gx1, edge + LINE[0], gx2, edge + LINE[1])
        middle, y = (gx1 + gx2) / 2, edge + LINE[0] + TRACK / 2
        via("Metal1", "Metal2", middle - TRACK / 2, y - TRACK / 2, middle + TRACK / 2, y + TRACK / 2)
        tracks[("degeneration", "track", gate)] = [middle - TRACK / 2, middle + TRACK / 2, y]
        bounds = db.DBox(bounds.left, bounds.bottom, bounds.right, max(bounds.top, y + TRACK / 2 - y0))

        strips = [strip.moved(db.DVector(x0, y0)) for strip in boxes(cell, "Metal1") if strip.height() > 0.9 * active.height()]
        for k, strip in enumerate(strips):
            net = (source, drain)[k % 2]
            if ("pair1", "track", net) in tracks:
                drop(strip.center().x, strip.bottom + TRACK, net)
            else:
                inner.setdefault(net, []).append(strip)
    extents["degeneration"][2:] = [x + bounds.width(), max(extents["degeneration"][3], floor + bounds.height())]
    x += bounds.width() + BLOCK_GAP

# inner nets across, at the height of the shorter end
for net, ends_of_net in inner.items():
    if len(ends_of_net) != 2:
        fail(f"the degeneration block has {len(ends_of_net)} ends on {net}")
    left, right = sorted(ends_of_net, key=lambda b: b.left)
    short = min(ends_of_net, key=lambda b: b.height())
    box("Metal1", left.left, short.bottom, right.right, short.top)

for net in ("TA", "TAIL"):
    found = tracks[("pair1", "track", net)]
    found[1] = max([found[1]] + drops)
if extents["degeneration"][3] > extents["split"][3]:
    fail(f"the degeneration block reaches y = {extents['degeneration'][3]:g}, above the split row")

if any(placed[name] != DEVICES[name][7] for name in DEVICES if name not in ("XMT", "XMTA")) or \
        placed["XMT"] != TAIL_UNITS // 2 or placed["XMTA"] != TAIL_UNITS // 2:
    fail(f"the rows and the block place other unit counts than the table: {placed}")

# --------------------------------------------------------------------------------------------------
# Columns
# --------------------------------------------------------------------------------------------------
columns = {}
x = columns_x
for net, landings in COLUMNS:
    ys = []
    for landing in landings:
        row, _, kind = landing.partition(":")
        if kind == "line":
            x1, x2, y, width, alone = lines[(row, net)]
            if not alone and not x1 <= x - TRACK / 2 < x + TRACK / 2 <= x2:
                fail(f"the {net} column at x = {x:g} misses the gate line of row {row}")
            box("Metal1", min(x1, x - TRACK / 2), y - width / 2, max(x2, x + TRACK / 2), y + width / 2)
            via("Metal1", "Metal2", x - TRACK / 2, y - width / 2, x + TRACK / 2, y + width / 2)
        else:
            found = tracks[(row, kind or "track", net)]
            found[0], found[1], y = min(found[0], x - TRACK / 2), max(found[1], x + TRACK / 2), found[2]
        via("Metal2", "Metal3", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
        ys.append(y)
    columns[net] = [x, min(ys), max(ys)]
    x += PITCH

# --------------------------------------------------------------------------------------------------
# Tap rings, wells and rails
# --------------------------------------------------------------------------------------------------
rings = {}
for rail, rows in WELLS.items():
    x1 = min(extents[row][0] for row in rows) - MARGIN
    x2 = max(extents[row][2] for row in rows) + MARGIN
    y1 = min(extents[row][1] for row in rows) - MARGIN
    y2 = max(extents[row][3] for row in rows) + MARGIN
    tap = "ptap1" if rail == "VSS" else "ntap1"
    across, along = pcell(tap, w=f"{x2 - x1 + 2 * RING:g}u", l=f"{RING:g}u"), pcell(tap, w=f"{RING:g}u", l=f"{y2 - y1:g}u")
    for cell, x, y in [(across, x1 - RING, y1 - RING), (across, x1 - RING, y2), (along, x1 - RING, y1), (along, x2, y1)]:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    # The tap PCells stop their Metal1 short of the strip ends, so the sides get their own to close
    # the corners.
    for x in (x1 - RING, x2):
        box("Metal1", x + 0.08, y1 - RING + 0.08, x + RING - 0.08, y2 + RING - 0.08)
    box("ThickGateOx", x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    if rail == "VIN":
        box("NWell", x1 - RING - WELL, y1 - RING - WELL, x2 + RING + WELL, y2 + RING + WELL)
    rings[rail] = (x1, y1, x2, y2)

    # rails onto the ring
    for row in rows:
        if (row, "track", rail) in tracks:
            found = tracks[(row, "track", rail)]
            found[0], found[1] = x1 - RING, x2 + RING
            for x in (x1 - RING, x2):
                via("Metal1", "Metal2", x + 0.1, found[2] - TRACK / 2, x + RING - 0.1, found[2] + TRACK / 2)

for x1, x2, y in tracks.values():
    box("Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)

# --------------------------------------------------------------------------------------------------
# Cc
# --------------------------------------------------------------------------------------------------
# Top plates (TopMetal1) on SPLIT, bottom plates (Metal5) joined into VOUT.
cap = pcell("cmim", w=f"{CC['w']:g}u", l=f"{CC['l']:g}u")
island = rings["VIN"][3] + RING + WELL + CAP_GAP
cap_y = island + FEED
span = CC["count"] * CC["w"] + (CC["count"] - 1) * CAP_GAP
for index in range(CC["count"]):
    x = -span / 2 + index * (CC["w"] + CAP_GAP)
    top.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(x, cap_y)))
    if index:
        box("Metal5", x - CAP_GAP, cap_y - 0.6, x, cap_y + CC["l"] + 0.6)
        box("TopMetal1", x - CAP_GAP - 1.0, cap_y + CC["l"] / 2 - 5, x + 1.0, cap_y + CC["l"] / 2 + 5)

# SPLIT feed. The island keeps 1.2 um from the bottom plate, wide-metal spacing with margin.
x, bottom, _ = columns["SPLIT"]
box("Metal3", x - TRACK / 2, bottom, x + TRACK / 2, island + 1.0)
via("Metal3", "Metal5", x - 0.8, island, x + 0.8, island + 1.6)
box("TopMetal1", x - 1.0, island - 0.2, x + 1.0, cap_y + 2.0)
cuts("TopVia1", 0.42, 0.42, x - 0.21, island + 0.59, x + 0.21, island + 1.01)

# --------------------------------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------------------------------
for net, (x, y1, y2) in columns.items():
    box("Metal3", x - TRACK / 2, y1 - TRACK / 2, x + TRACK / 2, y2 + TRACK / 2)
    if net in PORTS:
        label("Metal3", net, x, y1)
for rail, (x1, y1, x2, y2) in rings.items():
    label("Metal1", rail, x1 - RING / 2, (y1 + y2) / 2)
x1, x2, y, width, alone = lines[("tail", "IB")]
label("Metal1", "IB", x1 + 0.2, y)
label("Metal5", "VOUT", -span / 2 + 1.0, cap_y + CC["l"] / 2)

# --------------------------------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------------------------------
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/alrivo_ea.gds")
bounds = top.dbbox()
print(f"alrivo_ea: {bounds.width():.2f} x {bounds.height():.2f} um")
