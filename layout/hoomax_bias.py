# ----------------------------------------------------------------------------
# hoomax_bias.py: layout of the hoomax bias tree
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

from primitives import NMOS, PMOS, array_row, device_row, label, plot_layout, rect, snap

# ============================================================================
# Devices
# ============================================================================
# Sizes in um after ip/hoomax_bias.spice, w is the total over nf fingers. The
# units of one array share one finger width, so that they fall in one model
# bin. A new device needs a row here and a place in ROWS or ARRAYS, a new net
# a track in TRACKS.

#            name      kind  w      l     nf  drain   gate    source  body
DEVICES = [
    # reference diode and NMOS unit sinks
    ("XR",    NMOS, 27,    5.4,  4,  "IREF", "IREF", "VSS",  "VSS"),
    ("XS1",   NMOS, 27,    5.4,  4,  "VBP",  "IREF", "VSS",  "VSS"),
    ("XN2",   NMOS, 27,    5.4,  4,  "NN2",  "VBN",  "VSS",  "VSS"),
    ("XS5",   NMOS, 27,    5.4,  4,  "NS5",  "VBN",  "VSS",  "VSS"),

    # PMOS master and its copies
    ("XP1",   PMOS, 20,    4,    4,  "VBP",  "VBP",  "VDD",  "VDD"),
    ("XP2",   PMOS, 20,    4,    4,  "VBN",  "VBP",  "VDD",  "VDD"),
    ("XP3",   PMOS, 20,    4,    4,  "VBNC", "VBP",  "VDD",  "VDD"),

    # cascodes and diodes
    ("XN2C",  NMOS, 7,     1,    1,  "VBN",  "VBNC", "NN2",  "VSS"),
    ("XS5C",  NMOS, 7,     1,    1,  "VBPC", "VBNC", "NS5",  "VSS"),
    ("XNC",   NMOS, 2.6,   5,    1,  "VBNC", "VBNC", "VSS",  "VSS"),
    ("XPC",   PMOS, 2.5,   2,    1,  "VBPC", "VBPC", "VDD",  "VDD"),
]

# Arrays with one dummy at each end on the rail. A device listed twice gives
# two of its four fingers to each place, so every unit of an array has its
# centroid on the array's axis. XS1 copies XR, XS5 copies XN2, and XP2 and
# XP3 copy XP1.
ARRAYS = {
    "sinks":   ["XN2", "XS5", "XR", "XS1", "XS1", "XR", "XS5", "XN2"],
    "sources": ["XP2", "XP1", "XP3", "XP3", "XP1", "XP2"],
}

# Placement, left to right. Both rows are centred on the axis of their array.
ROWS = {
    "bottom": ["XNC", "XN2C", "sinks", "XS5C"],
    "top":    ["sources", "XPC"],
}

# Routing channel, one met2 track for each net, from the bottom row upwards
TRACKS = ["VSS", "IREF", "NN2", "NS5", "VBN", "VBNC", "VBPC", "VBP", "VDD"]

# labelled in the top cell
PORTS = ["VDD", "VSS", "IREF", "VBN", "VBNC", "VBP", "VBPC"]

# ============================================================================
# Wiring rules
# ============================================================================

# met3 verticals on a grid, met2 tracks; the two rows use alternate grid
# points so that their verticals never meet in the channel.
WIRE        = 0.40
SLOT_PITCH  = 1.60
TRACK_PITCH = 0.80
ROW_GAP     = 0.70     # ring to ring in the substrate or in the one VDD well
CHANNEL_GAP = 1.00     # ring to first or last track
SLOT_MARGIN = 0.85     # ring edge to the first vertical, keeps via2 inside a strap


# ============================================================================
# Floorplan
# ============================================================================

def slots(x0, x1, parity):
    offset = parity * SLOT_PITCH / 2
    first = math.ceil((x0 - offset) / SLOT_PITCH - 1e-9)
    last = math.floor((x1 - offset) / SLOT_PITCH + 1e-9)
    return [snap(index * SLOT_PITCH + offset) for index in range(first, last + 1)]


def pin_nets(part):
    return list(dict.fromkeys(pin.net for pin in part.pins))


def draw_parts(layout, table):
    """Every device and array in its own cell, widened where its verticals need room."""
    parts, placed = {}, set()
    for item in ROWS["bottom"] + ROWS["top"]:
        if item in ARRAYS:
            members = ARRAYS[item]
            draw = lambda width: array_row(layout, item, [table[name] for name in members], width)
        else:
            members = [item]
            draw = lambda width: device_row(layout, table[item], width)
        placed.update(members)
        part = draw(0.0)
        needed = len(pin_nets(part)) * SLOT_PITCH + 2 * SLOT_MARGIN
        if part.width < needed:
            layout.delete_cell(part.cell.cell_index())
            part = draw(needed)
        parts[item] = part

    missing = sorted(set(table) - placed)
    if missing:
        sys.exit(f"hoomax_bias.py: no place in ROWS or ARRAYS for {', '.join(missing)}")
    return parts


def left_edges(parts, items):
    edges, x = [], 0.0
    for item in items:
        edges.append(x)
        x += parts[item].width + ROW_GAP
    array = next(item for item in items if item in ARRAYS)
    axis = edges[items.index(array)] + parts[array].width / 2
    return [snap(edge - axis) for edge in edges]


def part_verticals(part, transform, x, parity):
    """One vertical for each net of a part, spread over its grid points."""
    points = slots(x + SLOT_MARGIN, x + part.width - SLOT_MARGIN, parity)
    nets = pin_nets(part)
    step = len(points) / len(nets)
    verticals = []
    for index, net in enumerate(nets):
        pins = [transform * pin.box for pin in part.pins if pin.net == net]
        verticals.append((net, points[int(index * step)], pins))
    return verticals


def build(layout):
    table = {device[0]: device for device in DEVICES}
    nets = {device[index] for device in DEVICES for index in (5, 6, 7, 8)}
    if nets - set(TRACKS):
        sys.exit(f"hoomax_bias.py: no track for {', '.join(sorted(nets - set(TRACKS)))}")
    parts = draw_parts(layout, table)
    top = layout.create_cell("hoomax_bias")

    # rows and channel
    bottom_height = max(parts[item].height for item in ROWS["bottom"])
    channel = bottom_height + CHANNEL_GAP
    track_y = {net: snap(channel + index * TRACK_PITCH + WIRE / 2) for index, net in enumerate(TRACKS)}
    top_base = snap(channel + len(TRACKS) * TRACK_PITCH + CHANNEL_GAP)
    verticals = []    # net, x, met2 pins that take a via2

    # bottom row, straps facing up
    for item, x in zip(ROWS["bottom"], left_edges(parts, ROWS["bottom"])):
        part = parts[item]
        transform = db.DTrans(x, bottom_height - part.height)
        top.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        verticals += part_verticals(part, transform, x, 0)

    # top row, mirrored so that its straps face down
    for item, x in zip(ROWS["top"], left_edges(parts, ROWS["top"])):
        part = parts[item]
        transform = db.DTrans(db.DTrans.M0, db.DVector(x, top_base + part.height))
        top.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        verticals += part_verticals(part, transform, x, 1)

    # verticals to their tracks, then the tracks
    spans = {}
    for net, x, pins in verticals:
        ys = [box.center().y for box in pins] + [track_y[net]]
        rect(top, "met3", x - WIRE / 2, min(ys) - 0.2, x + WIRE / 2, max(ys) + 0.2)
        for y in ys:
            rect(top, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        spans.setdefault(net, []).append(x)
    for net, xs in spans.items():
        y = track_y[net]
        rect(top, "met2", min(xs) - 0.4, y - WIRE / 2, max(xs) + 0.4, y + WIRE / 2)
        if net in PORTS:
            label(top, "met2", (min(xs) + max(xs)) / 2, y, net)
    return top


def main():
    if sys.argv[1:2] == ["--plot"]:
        plot_layout(sys.argv[2], sys.argv[3], (9, 2.8))
        return
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hoomax_bias.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
