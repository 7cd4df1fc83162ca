# ----------------------------------------------------------------------------
# hoomax_input.py: layout of the hoomax input stage
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import klayout.db as db

from primitives import NMOS, PMOS, array_row, device_row, label, plot_layout, rect, snap

# ============================================================================
# Devices
# ============================================================================
# Sizes in um after ip/hoomax_input.spice, w is the total over nf fingers. The
# units of one array share one finger width, so that they fall in one model
# bin. Fold units are four 5 um fingers, since finer fingers only multiply the
# devices that every run of the extracted block evaluates. PMOS fingers stay
# at 20 um or less to keep every p+ diffusion within 15 um of its ring (LU.3).
# A new device needs a row here and a place in ROWS or ARRAYS, a new net a
# track in TRACKS.

#            name      kind  w      l     nf  drain   gate    source  body
DEVICES = [
    # Idc sinks, units of XR in hoomax_bias
    ("XKP1",  NMOS, 27,    5.4,  4,  "KP",   "VBN",  "VSS",  "VSS"),
    ("XKP2",  NMOS, 27,    5.4,  4,  "KP",   "VBN",  "VSS",  "VSS"),
    ("XKP3",  NMOS, 27,    5.4,  4,  "KP",   "VBN",  "VSS",  "VSS"),
    ("XKN1",  NMOS, 27,    5.4,  4,  "KN",   "VBN",  "VSS",  "VSS"),
    ("XKN2",  NMOS, 27,    5.4,  4,  "KN",   "VBN",  "VSS",  "VSS"),
    ("XKN3",  NMOS, 27,    5.4,  4,  "KN",   "VBN",  "VSS",  "VSS"),

    # sink cascodes
    ("XKCP",  NMOS, 80,    1,    4,  "INP",  "VBNC", "KP",   "VSS"),
    ("XKCN",  NMOS, 80,    1,    4,  "INN",  "VBNC", "KN",   "VSS"),

    # regulated cascodes, amplifiers, loads and compensation
    ("XRCP",  NMOS, 40,    1,    2,  "FDP",  "RGP",  "INP",  "VSS"),
    ("XRCN",  NMOS, 40,    1,    2,  "FDN",  "RGN",  "INN",  "VSS"),
    ("XRAP",  NMOS, 4,     4,    1,  "RGP",  "INP",  "VSS",  "VSS"),
    ("XRAN",  NMOS, 4,     4,    1,  "RGN",  "INN",  "VSS",  "VSS"),
    ("XRLP",  PMOS, 8,     4,    1,  "RGP",  "VBP",  "VDD",  "VDD"),
    ("XRLN",  PMOS, 8,     4,    1,  "RGN",  "VBP",  "VDD",  "VDD"),
    ("XCCP",  NMOS, 20,    20,   1,  "VSS",  "RGP",  "VSS",  "VSS"),
    ("XCCN",  NMOS, 20,    20,   1,  "VSS",  "RGN",  "VSS",  "VSS"),

    # fold mirror, INP side
    ("XFDP1", PMOS, 20,    2,    4,  "FXP",  "FDP",  "VDD",  "VDD"),
    ("XFDP2", PMOS, 20,    2,    4,  "FXP",  "FDP",  "VDD",  "VDD"),
    ("XFDP3", PMOS, 20,    2,    4,  "FXP",  "FDP",  "VDD",  "VDD"),
    ("XFDP4", PMOS, 20,    2,    4,  "FXP",  "FDP",  "VDD",  "VDD"),
    ("XFOP1", PMOS, 20,    2,    4,  "FYP",  "FDP",  "VDD",  "VDD"),
    ("XFOP2", PMOS, 20,    2,    4,  "FYP",  "FDP",  "VDD",  "VDD"),
    ("XFOP3", PMOS, 20,    2,    4,  "FYP",  "FDP",  "VDD",  "VDD"),
    ("XFOP4", PMOS, 20,    2,    4,  "FYP",  "FDP",  "VDD",  "VDD"),
    ("XFDCP", PMOS, 80,    1,    4,  "FDP",  "VBPC", "FXP",  "VDD"),
    ("XFOCP", PMOS, 80,    1,    4,  "A",    "VBPC", "FYP",  "VDD"),

    # fold mirror, INN side
    ("XFDN1", PMOS, 20,    2,    4,  "FXN",  "FDN",  "VDD",  "VDD"),
    ("XFDN2", PMOS, 20,    2,    4,  "FXN",  "FDN",  "VDD",  "VDD"),
    ("XFDN3", PMOS, 20,    2,    4,  "FXN",  "FDN",  "VDD",  "VDD"),
    ("XFDN4", PMOS, 20,    2,    4,  "FXN",  "FDN",  "VDD",  "VDD"),
    ("XFON1", PMOS, 20,    2,    4,  "FYN",  "FDN",  "VDD",  "VDD"),
    ("XFON2", PMOS, 20,    2,    4,  "FYN",  "FDN",  "VDD",  "VDD"),
    ("XFON3", PMOS, 20,    2,    4,  "FYN",  "FDN",  "VDD",  "VDD"),
    ("XFON4", PMOS, 20,    2,    4,  "FYN",  "FDN",  "VDD",  "VDD"),
    ("XFDCN", PMOS, 80,    1,    4,  "FDN",  "VBPC", "FXN",  "VDD"),
    ("XFOCN", PMOS, 80,    1,    4,  "B",    "VBPC", "FYN",  "VDD"),

    # input clamp
    ("XCLP",  NMOS, 40,    1,    2,  "INP",  "INP",  "INN",  "VSS"),
    ("XCLN",  NMOS, 40,    1,    2,  "INN",  "INN",  "INP",  "VSS"),
]

# Arrays with one dummy at each end on the rail. The sinks of both sides copy
# XR of hoomax_bias and must match each other, and each fold output copies
# its own side's diode. A sink unit is listed twice and gives two of its four
# fingers to each place, so every sink has its centroid on the block's axis.
# In each fold array the diode and output units alternate in pairs, so that
# the output's centroid falls on the diode's and a gradient along the row
# cancels.
ARRAYS = {
    "sinks":    ["XKP1", "XKN1", "XKP2", "XKN2", "XKP3", "XKN3",
                 "XKN3", "XKP3", "XKN2", "XKP2", "XKN1", "XKP1"],
    "fold_inp": ["XFDP1", "XFOP1", "XFOP2", "XFDP2", "XFDP3", "XFOP3", "XFOP4", "XFDP4"],
    "fold_inn": ["XFDN1", "XFON1", "XFON2", "XFDN2", "XFDN3", "XFON3", "XFON4", "XFDN4"],
}

# Placement from the axis outwards, the INP side to the left. Each INN-side
# item is drawn as the mirror image of its INP-side twin.
ROWS = {
    "bottom": ("sinks", [("XKCP", "XKCN"), ("XRCP", "XRCN"), ("XRAP", "XRAN"), ("XCCP", "XCCN"),
                         ("XCLP", "XCLN")]),
    "top":    (None, [("fold_inp", "fold_inn"), ("XFDCP", "XFDCN"), ("XFOCP", "XFOCN"), ("XRLP", "XRLN")]),
}

# Routing channel, one met2 track for each net, from the bottom row upwards
TRACKS = [
    "VSS", "KP", "KN", "VBN", "VBNC", "INP", "INN", "RGP", "RGN", "FDP", "FDN",
    "FXP", "FXN", "FYP", "FYN", "A", "B", "VBPC", "VBP", "VDD",
]

PORTS = ["VDD", "VSS", "INP", "INN", "A", "B", "VBN", "VBNC", "VBP", "VBPC"]

# labelled in the top cell, the ports and the loop nets that benches probe
LABELLED = PORTS + ["RGP", "RGN"]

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
    items = []
    for centre, pairs in ROWS.values():
        items += ([centre] if centre else []) + [item for pair in pairs for item in pair]
    for item in items:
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
        sys.exit(f"hoomax_input.py: no place in ROWS or ARRAYS for {', '.join(missing)}")
    return parts


def placements(parts, row):
    """(item, left edge, mirrored) of one row, the centre item on the axis."""
    centre, pairs = ROWS[row]
    half = parts[centre].width / 2 if centre else -ROW_GAP / 2
    found = [(centre, snap(-half), False)] if centre else []
    left = right = half
    for inp_item, inn_item in pairs:
        left += ROW_GAP + parts[inp_item].width
        found.append((inp_item, snap(-left), False))
        found.append((inn_item, snap(right + ROW_GAP), True))
        right += ROW_GAP + parts[inn_item].width
    return found


def part_verticals(part, transform, x, parity, mirrored):
    """One vertical for each net of a part, spread over its grid points, from
    the far side on a mirror image so that twins are routed alike."""
    points = slots(x + SLOT_MARGIN, x + part.width - SLOT_MARGIN, parity)
    if mirrored:
        points.reverse()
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
        sys.exit(f"hoomax_input.py: no track for {', '.join(sorted(nets - set(TRACKS)))}")
    parts = draw_parts(layout, table)
    top = layout.create_cell("hoomax_input")

    # rows and channel
    bottom_height = max(parts[item].height for item, _, _ in placements(parts, "bottom"))
    channel = bottom_height + CHANNEL_GAP
    track_y = {net: snap(channel + index * TRACK_PITCH + WIRE / 2) for index, net in enumerate(TRACKS)}
    top_base = snap(channel + len(TRACKS) * TRACK_PITCH + CHANNEL_GAP)
    verticals = []    # net, x, met2 pins that take a via2

    # bottom row, straps facing up, the INN side mirrored about the axis
    for item, x, mirrored in placements(parts, "bottom"):
        part = parts[item]
        if mirrored:
            transform = db.DTrans(db.DTrans.M90, db.DVector(x + part.width, bottom_height - part.height))
        else:
            transform = db.DTrans(x, bottom_height - part.height)
        top.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        verticals += part_verticals(part, transform, x, 0, mirrored)

    # top row, straps facing down
    for item, x, mirrored in placements(parts, "top"):
        part = parts[item]
        if mirrored:
            transform = db.DTrans(db.DTrans.R180, db.DVector(x + part.width, top_base + part.height))
        else:
            transform = db.DTrans(db.DTrans.M0, db.DVector(x, top_base + part.height))
        top.insert(db.DCellInstArray(part.cell.cell_index(), transform))
        verticals += part_verticals(part, transform, x, 1, mirrored)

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
        if net in LABELLED:
            label(top, "met2", (min(xs) + max(xs)) / 2, y, net)
    return top


def main():
    if sys.argv[1:2] == ["--plot"]:
        plot_layout(sys.argv[2], sys.argv[3], (12, 3.4))
        return
    output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hoomax_input.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main()
