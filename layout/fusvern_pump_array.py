#!/usr/bin/env python3
# ============================================================================
# fusvern_pump_array.py  common-centroid layout of the pump array
# ============================================================================

import collections
import pathlib

import gdstk

CELL = "fusvern_pump_array"
NETLIST = pathlib.Path("spice/fusvern_pump_array.spice")
GDS = pathlib.Path("build/layout/fusvern_pump_array.gds")
PNG = pathlib.Path("doc/fusvern_pump_array.png")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
TEXT  = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN   = {MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# ----------------------------------------------------------------------------
# Dimensions (um)
# ----------------------------------------------------------------------------
END_STRIP     = 0.36    # outer source strip, licon 0.06 from the gate
INNER_STRIP   = 0.29    # least shared strip, wider beside short gates
POLY_PAD      = 0.33
ISLAND_GAP    = 0.60
TRACK_WIDTH   = 0.40
TRACK_PITCH   = 0.80
SPINE_WIDTH   = 0.50
SPINE_PITCH   = 1.10
ROW_GAP       = 1.00
SWITCH_GAP    = 1.60    # extra space on each side of a steering gate's track

# The steering gates swing 1.3 V every step. Their tracks ran the length of
# the row at least pitch beside the cascode bias and each other, coupling
# 12 fF into vcps and vcns and 12 fF between the pair; the on-level rails take
# that charge every step. SWITCH_GAP cuts the coupling about threefold.
SWITCHING = {"pgvm", "pgdm", "ngvdd", "ngdm", "pgvs", "pgds", "ngvs", "ngds"}

CAP_GAP_X     = 1.60    # column gap, holds the via3 of a dummy top plate
CAP_CLEAR     = 1.50    # capm to unrelated met3, Magic asks 1.34
CAP_TRACK     = 0.50
CAP_TRACK_PITCH = 1.50
CAP_STRIP_OVER  = 0.50
CAP_VIA_PITCH   = 1.00
COLLECTOR_WIDTH = 0.60
COLLECTOR_PITCH = 1.20

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
Device = collections.namedtuple("Device", "name model nodes w l")


def read_netlist(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = [], {}, False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == CELL:
            ports, inside = words[2:], True
            continue
        if key.startswith(".ends"):
            inside = False
        if not inside or not key.startswith("x"):
            continue
        params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        devices[words[0]] = Device(words[0], model, nodes, float(params["w"]), float(params["l"]))
    if not ports:
        raise SystemExit(f"{path}: no subcircuit {CELL}")
    return ports, devices


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        self.box(VIA1, x, y, 0.15, 0.15)

    def via2(self, x, y):
        self.box(VIA2, x, y, 0.20, 0.20)

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.20, 0.20)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def spread(length, size, pitch, margin):
    """Centres of cuts of one size along a length, at least a pitch apart."""
    count = max(1, int((length - 2 * margin - size) // pitch) + 1)
    start = (length - (count - 1) * pitch) / 2
    return [start + index * pitch for index in range(count)]


Track = collections.namedtuple("Track", "net y x0 x1")


# ----------------------------------------------------------------------------
# Transistor islands
# ----------------------------------------------------------------------------
# An island is one diffusion with a run of gates. Each finger is a device
# name and an orientation: "sd" puts the source on the left.
class Finger:
    def __init__(self, device, orient, width, length, rail=None):
        self.device, self.orient = device, orient
        self.width, self.length = width, length
        if rail:
            self.left = self.right = self.gate = rail
        else:
            drain, gate, source, _ = device.nodes
            self.gate = gate
            self.left, self.right = (source, drain) if orient == "sd" else (drain, source)


def piece(name):
    return [(name, "sd"), (name, "ds")]


def pair(first, second):
    return [(first, "ds"), (second, "sd")]


def steered_cascode(cascode, first, second):
    """Two cascode fingers whose drains are the sources of the steering pair."""
    return [(first, "ds"), (cascode, "ds"), (cascode, "sd"), (second, "sd")]


class Row:
    def __init__(self, title, polarity, tokens, symbols):
        self.title, self.polarity = title, polarity
        self.rail = "vdd" if polarity == "p" else "vss"
        self.islands = []
        used = collections.Counter()
        for token in tokens.split():
            if token == "d":
                self.islands.append(None)
                continue
            choice = symbols[token]
            if callable(choice):
                self.islands.append(choice())
            else:
                self.islands.append(piece(choice[used[token] % len(choice)]))
                used[token] += 1


def finger_widths(rows, devices, cap_symbols):
    count = collections.Counter()
    for row in rows:
        for island in row.islands:
            for name, _ in island or []:
                count[name] += 1
    placed = set(count) | {name for names in cap_symbols.values() for name in names}
    missing = sorted(set(devices) - placed)
    if missing:
        raise SystemExit("devices not placed: " + " ".join(missing))
    return {name: devices[name].w / number for name, number in count.items()}


def resolve_islands(row, devices, widths):
    resolved = []
    for island in row.islands:
        if island is None:
            resolved.append(None)
            continue
        fingers = [Finger(devices[name], orient, snap(widths[name]), devices[name].l)
                   for name, orient in island]
        for left, right in zip(fingers, fingers[1:]):
            if left.right != right.left:
                raise SystemExit(f"{row.title}: {left.device.name} and {right.device.name} share no net")
        resolved.append(fingers)

    # dummies copy their neighbour, every terminal on the rail
    for index, island in enumerate(resolved):
        if island is None:
            neighbours = resolved[index + 1:] if index == 0 else resolved[index - 1::-1]
            model = next(item for item in neighbours if item)
            resolved[index] = [Finger(finger.device, finger.orient, finger.width, finger.length, row.rail)
                               for finger in model]
    return resolved


Strip = collections.namedtuple("Strip", "x0 x1 contact high low low_x0 low_x1")


def strip_setback(length):
    """Set-back of a strip's lower part from a shorter finger's gate edge.

    0.1 um clears the poly pad. A gate shorter than the 0.17 um poly contact
    puts the contact outside the gate edge, and the contact must then stay
    0.235 um from p-diffusion (licon.9 with psdm.5a)."""
    return max((max(length, POLY_PAD) - length) / 2 + 0.1, (0.17 - length) / 2 + 0.25)


def island_geometry(fingers, x0):
    """Gates and strips of one island, top-aligned.

    Where a strip joins fingers of unequal width, its part below the shorter
    finger is set back 0.1 um from that finger's poly, and the contacts move
    to the taller side."""
    gates, strips = [], []
    x = x0 + END_STRIP
    width = fingers[0].width
    strips.append(Strip(x0, x, x - 0.145, width, width, x0, x))
    for index, finger in enumerate(fingers):
        gates.append(x + finger.length / 2)
        x += finger.length
        if index + 1 < len(fingers):
            following = fingers[index + 1]
            pads = max(finger.length, POLY_PAD) + max(following.length, POLY_PAD)
            strip = max(INNER_STRIP, 0.21 + (pads - finger.length - following.length) / 2)
            high = max(finger.width, following.width)
            low = min(finger.width, following.width)
            if high == low:
                strips.append(Strip(x, x + strip, x + strip / 2, high, low, x, x + strip))
            elif finger.width < following.width:
                setback = strip_setback(finger.length)
                strip = max(strip, setback + 0.3)
                strips.append(Strip(x, x + strip, x + strip - 0.145, high, low, x + setback, x + strip))
            else:
                setback = strip_setback(following.length)
                strip = max(strip, setback + 0.3)
                strips.append(Strip(x, x + strip, x + 0.145, high, low, x, x + strip - setback))
            x += strip
    width = fingers[-1].width
    strips.append(Strip(x, x + END_STRIP, x + 0.145, width, width, x, x + END_STRIP))
    return gates, strips, x + END_STRIP


def draw_row(canvas, row, fingers_list, x_start, y0, spined, quiet):
    rail = row.rail
    gate_nets, strip_nets = [], []
    for fingers in fingers_list:
        for finger in fingers:
            if finger.gate != rail and finger.gate not in gate_nets:
                gate_nets.append(finger.gate)
            for net in (finger.left, finger.right):
                if net not in strip_nets:
                    strip_nets.append(net)
    if rail not in strip_nets:
        strip_nets.append(rail)

    # local nets nearest the diffusion, capacitor nets under the rail on top
    strip_nets.sort(key=lambda net: (net == rail, quiet.index(net) if net in quiet else -1, net in spined))

    tap_y = y0 + 0.5
    gate_y, y = {}, y0 + 1.5
    for index, net in enumerate(gate_nets):
        if index and (net in SWITCHING or gate_nets[index - 1] in SWITCHING):
            y += SWITCH_GAP
        gate_y[net] = snap(y)
        y += TRACK_PITCH
    top_width = max(finger.width for fingers in fingers_list for finger in fingers)
    diff_top = (max(gate_y.values()) if gate_y else y0 + 1.5) + 1.3 + top_width
    upper_tap_y = diff_top + 0.8
    strip_y = {net: diff_top + 1.8 + TRACK_PITCH * index for index, net in enumerate(strip_nets)}
    row_top = max(strip_y.values()) + 0.5

    straps = collections.defaultdict(list)
    gate_straps = collections.defaultdict(list)
    x = x_start
    lowest = diff_top
    for fingers in fingers_list:
        gates, strips, x_end = island_geometry(fingers, x)
        lowest = min(lowest, diff_top - max(strip.high for strip in strips))
        for strip in strips:
            canvas.rect(DIFF, strip.x0, diff_top - strip.low, strip.x1, diff_top)
            if strip.high > strip.low:
                canvas.rect(DIFF, strip.low_x0, diff_top - strip.high, strip.low_x1, diff_top - strip.low)

        # gates with poly contacts below the diffusion
        for finger, gate_x in zip(fingers, gates):
            bottom = diff_top - finger.width
            canvas.rect(DIFF, gate_x - finger.length / 2, bottom, gate_x + finger.length / 2, diff_top)
            canvas.rect(POLY, gate_x - finger.length / 2, bottom - 0.32, gate_x + finger.length / 2,
                        diff_top + 0.13)
            pad = max(finger.length, POLY_PAD)
            canvas.rect(POLY, gate_x - pad / 2, bottom - 0.65, gate_x + pad / 2, bottom - 0.32)
            contact_y = bottom - 0.485
            canvas.box(LICON, gate_x, contact_y, 0.17, 0.17)
            canvas.box(LI, gate_x, contact_y, 0.33, 0.33)
            canvas.box(MCON, gate_x, contact_y, 0.17, 0.17)
            if finger.gate == rail:
                canvas.rect(MET1, gate_x - 0.13, tap_y, gate_x + 0.13, contact_y + 0.145)
            else:
                target = gate_y[finger.gate]
                canvas.rect(MET1, gate_x - 0.13, target - 0.2, gate_x + 0.13, contact_y + 0.145)
                canvas.via1(gate_x, target)
                gate_straps[finger.gate].append(gate_x)

        # one npc strip for each run of fingers of one width
        start = 0
        for index in range(1, len(fingers) + 1):
            if index == len(fingers) or fingers[index].width != fingers[start].width:
                bottom = diff_top - fingers[start].width
                if index < len(fingers) and abs(fingers[index].width - fingers[start].width) < 0.8:
                    raise SystemExit(f"{row.title}: finger widths too close for separate npc strips")
                canvas.rect(NPC, gates[start] - max(fingers[start].length, POLY_PAD) / 2 - 0.05, bottom - 0.67,
                            gates[index - 1] + max(fingers[index - 1].length, POLY_PAD) / 2 + 0.05,
                            bottom - 0.30)
                start = index

        # source and drain strips
        nets = [fingers[0].left] + [finger.right for finger in fingers]
        for net, strip in zip(nets, strips):
            strip_x_here = strip.contact
            height = strip.high
            bottom = diff_top - height
            cuts = spread(height, 0.17, 0.34, 0.06)
            for cut in cuts:
                canvas.box(LICON, strip_x_here, bottom + cut, 0.17, 0.17)
            li_bottom = bottom + cuts[0] - 0.165
            li_top = bottom + cuts[-1] + 0.165
            if li_top - li_bottom < 0.40:
                middle = (li_top + li_bottom) / 2
                li_bottom, li_top = middle - 0.2, middle + 0.2
            canvas.rect(LI, strip_x_here - 0.085, li_bottom, strip_x_here + 0.085, li_top)
            mcons = spread(li_top - li_bottom, 0.17, 0.36, 0.03)
            for cut in mcons:
                canvas.box(MCON, strip_x_here, li_bottom + cut, 0.17, 0.17)
            target = strip_y[net]
            canvas.rect(MET1, strip_x_here - 0.13, li_bottom + mcons[0] - 0.145,
                        strip_x_here + 0.13, target + 0.2)
            canvas.via1(strip_x_here, target)
            straps[net].append(strip_x_here)
        x = x_end + ISLAND_GAP

    # implants, well and tap
    x_left = x_start - 0.6
    x_right = x - ISLAND_GAP + 0.6
    diff_implant = PSDM if row.polarity == "p" else NSDM
    tap_implant = NSDM if row.polarity == "p" else PSDM
    canvas.rect(diff_implant, x_start - 0.125, lowest - 0.125, x_right - 0.6 + 0.125, diff_top + 0.125)
    canvas.rect(TAP, x_left, tap_y - 0.3, x_right, tap_y + 0.3)
    canvas.rect(tap_implant, x_left - 0.125, tap_y - 0.425, x_right + 0.125, tap_y + 0.425)
    if row.polarity == "p":
        canvas.rect(NWELL, x_left - 0.4, tap_y - 0.7, x_right + 0.4, upper_tap_y + 0.7)

    # Upper tap keeps every diffusion within 15 um of a tap (LU.2, LU.3). Its li1
    # runs under the drain straps, so it is fed from met1 at both row ends only.
    canvas.rect(TAP, x_left, upper_tap_y - 0.3, x_right, upper_tap_y + 0.3)
    canvas.rect(tap_implant, x_left - 0.125, diff_top + 0.125, x_right + 0.125, upper_tap_y + 0.425)
    canvas.rect(LI, x_left + 0.1, upper_tap_y - 0.165, x_right - 0.1, upper_tap_y + 0.165)
    for cut in spread(x_right - x_left - 0.2, 0.17, 0.68, 0.2):
        canvas.box(LICON, x_left + 0.1 + cut, upper_tap_y, 0.17, 0.17)
    for end_x in (x_left + 0.25, x_right - 0.25):
        canvas.box(MCON, end_x, upper_tap_y, 0.17, 0.17)
        canvas.rect(MET1, end_x - 0.13, tap_y - 0.145, end_x + 0.13, upper_tap_y + 0.145)
    canvas.rect(LI, x_left + 0.1, tap_y - 0.165, x_right - 0.1, tap_y + 0.165)
    canvas.rect(MET1, x_left + 0.1, tap_y - 0.145, x_right - 0.1, tap_y + 0.145)
    for cut in spread(x_right - x_left - 0.2, 0.17, 0.68, 0.2):
        canvas.box(LICON, x_left + 0.1 + cut, tap_y, 0.17, 0.17)
        canvas.box(MCON, x_left + 0.1 + cut, tap_y, 0.17, 0.17)
        canvas.via1(x_left + 0.1 + cut, tap_y)

    tracks = [Track(rail, tap_y, x_left + 0.1, x_right - 0.1)]
    tracks += [Track(net, strip_y[net], min(xs) - 0.3, max(xs) + 0.3) for net, xs in straps.items()]
    tracks += [Track(net, gate_y[net], min(xs) - 0.3, max(xs) + 0.3) for net, xs in gate_straps.items()]
    return tracks, row_top, x_right


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
def draw_caps(canvas, pattern, symbols, devices, x0, y0, collector_order):
    """Unit grid with a ring of dummies. Returns the landing points of its nets."""
    grid = [line.split() for line in reversed(pattern)]
    grid = [["."] * (len(grid[0]) + 2)] + [["."] + line + ["."] for line in grid] \
        + [["."] * (len(grid[0]) + 2)]
    rows, columns = len(grid), len(grid[0])

    used = collections.Counter()
    units = {}
    for r, line in enumerate(grid):
        for c, symbol in enumerate(line):
            if symbol == ".":
                continue
            names = symbols[symbol]
            units[(r, c)] = devices[names[used[symbol]]]
            used[symbol] += 1
    for symbol, names in symbols.items():
        if used[symbol] != len(names):
            raise SystemExit(f"capacitor pattern places {used[symbol]} of {len(names)} units of {symbol}")
    sizes = {(device.w, device.l) for device in units.values()}
    if len(sizes) != 1:
        raise SystemExit("capacitor units differ in size")
    width, length = sizes.pop()
    for device in units.values():
        if device.nodes[1] != "vss":
            raise SystemExit(f"{device.name}: bottom plate must be vss")

    row_nets = [[] for _ in range(rows)]
    for (r, c), device in sorted(units.items()):
        if device.nodes[0] not in row_nets[r]:
            row_nets[r].append(device.nodes[0])
    most = max(len(item) for item in row_nets)
    channel = 2 * CAP_CLEAR + most * CAP_TRACK_PITCH - (CAP_TRACK_PITCH - CAP_TRACK)
    pitch_x = width + CAP_GAP_X
    pitch_y = length + channel

    # collectors on the left, vss bar on the right, so no collector crosses a bottom plate
    nets = [net for net in collector_order if any(device.nodes[0] == net for device in units.values())]
    collector_x = {net: x0 - 2.0 - COLLECTOR_PITCH * index for index, net in enumerate(nets)}
    strip_left = x0 - 1.0
    bar_x = x0 + (columns - 1) * pitch_x + width + 1.5
    strip_right = bar_x + 0.5

    bottom_y = y0 - CAP_STRIP_OVER
    landing = {net: bottom_y - 2.5 - 1.0 * index for index, net in enumerate(nets)}
    landing["vss"] = bottom_y - 2.5 - 1.0 * len(nets)

    # Top plates are reached by one met4 strip each, not a full sheet: Magic counts
    # met4 over the bottom plate as wiring even where capm shields it.
    for r in range(rows):
        cap_y = y0 + r * pitch_y
        canvas.rect(MET3, strip_left, cap_y - CAP_STRIP_OVER, strip_right, cap_y + length + CAP_STRIP_OVER)
        for c in range(columns):
            cap_x = x0 + c * pitch_x
            centre_x, centre_y = cap_x + width / 2, cap_y + length / 2
            canvas.rect(CAPM, cap_x, cap_y, cap_x + width, cap_y + length)
            device = units.get((r, c))
            if device is None:
                # top plate to the bottom-plate strip, in the column gap
                via_x = cap_x + width + CAP_GAP_X / 2 if c + 1 < columns else cap_x - CAP_GAP_X / 2
                canvas.rect(MET4, min(cap_x + 0.4, via_x - 0.2), centre_y - 0.3,
                            max(cap_x + width - 0.4, via_x + 0.2), centre_y + 0.3)
                for dx in spread(width, 0.2, CAP_VIA_PITCH, 0.4):
                    canvas.via3(cap_x + dx, centre_y)
                canvas.via3(via_x, centre_y)
                continue
            net = device.nodes[0]
            track_y = cap_y - channel + CAP_CLEAR + CAP_TRACK / 2 + CAP_TRACK_PITCH * row_nets[r].index(net)
            canvas.rect(MET4, centre_x - 0.3, track_y - 0.3, centre_x + 0.3, cap_y + length - 0.4)
            for dy in spread(length, 0.2, CAP_VIA_PITCH, 0.4):
                canvas.via3(centre_x, cap_y + dy)
            canvas.via3(centre_x, track_y)

        # channel tracks below this row
        for index, net in enumerate(row_nets[r]):
            track_y = cap_y - channel + CAP_CLEAR + CAP_TRACK / 2 + CAP_TRACK_PITCH * index
            ends = [x0 + c * pitch_x + width / 2 for c in range(columns)
                    if (r, c) in units and units[(r, c)].nodes[0] == net]
            canvas.rect(MET3, collector_x[net] - 0.3, track_y - CAP_TRACK / 2, max(ends) + 0.3,
                        track_y + CAP_TRACK / 2)
            canvas.via3(collector_x[net], track_y)

    # collectors down to their landings, and the vss bar
    top_y = max(y0 + r * pitch_y for r in range(rows) if row_nets[r])
    for net in nets:
        x = collector_x[net]
        canvas.rect(MET4, x - COLLECTOR_WIDTH / 2, landing[net] - 0.3, x + COLLECTOR_WIDTH / 2, top_y)
        canvas.rect(MET3, x - 0.3, landing[net] - 0.3, x + 0.3, landing[net] + 0.3)
        canvas.via3(x, landing[net])
        canvas.via2(x, landing[net])
    canvas.rect(MET3, bar_x - 0.5, landing["vss"] - 0.3, bar_x + 0.5, y0 + (rows - 1) * pitch_y + length)
    canvas.via2(bar_x, landing["vss"])

    points = {net: (collector_x[net], landing[net]) for net in nets}
    points["vss"] = (bar_x, landing["vss"])
    return points


# ----------------------------------------------------------------------------
# Whole array
# ----------------------------------------------------------------------------
def build(ports, devices, rows, cap_pattern, cap_symbols, name=CELL):
    canvas = Canvas(name)
    widths = finger_widths(rows, devices, cap_symbols)
    resolved = [resolve_islands(row, devices, widths) for row in rows]

    # nets that need a spine: ports, capacitor nets and nets of more than one track
    seen = collections.Counter()
    for row, fingers_list in zip(rows, resolved):
        strips, gates = {row.rail}, set()
        for fingers in fingers_list:
            for finger in fingers:
                strips.update((finger.left, finger.right))
                gates.add(finger.gate)
        seen.update(strips)
        seen.update(gates - {row.rail})
        seen[row.rail] += 1
    cap_nets = list(dict.fromkeys(devices[name].nodes[0] for names in cap_symbols.values() for name in names))
    cap_nets.insert(len(cap_nets) // 2, "vss")

    # tracks of the larger capacitor nets run next to the rail
    size = collections.Counter(devices[name].nodes[0] for names in cap_symbols.values() for name in names)
    quiet = sorted(size, key=lambda net: size[net])
    spined = {net for net, count in seen.items() if count > 1} | set(ports) | set(cap_nets)

    tracks, y, right = [], 0.0, 0.0
    for row, fingers_list in zip(rows, resolved):
        row_tracks, top, row_right = draw_row(canvas, row, fingers_list, 0.0, y, spined, quiet)
        tracks += row_tracks
        y = top + ROW_GAP
        right = max(right, row_right)

    # spines: cap nets on the right, next to the array
    order = [net for net in dict.fromkeys(track.net for track in tracks) if net in spined and net not in cap_nets]
    order += [net for net in ports if net not in order and net not in cap_nets]
    order += cap_nets
    spine_x = {net: right + 2.0 + SPINE_PITCH * index for index, net in enumerate(order)}

    cap_x0 = max(spine_x.values()) + 10.0
    points = draw_caps(canvas, cap_pattern, cap_symbols, devices, cap_x0, 0.0, cap_nets[::-1])
    for net, (x, y_land) in points.items():
        tracks.append(Track(net, y_land, min(spine_x[net], x) - 0.3, max(spine_x[net], x) + 0.3))

    for track in tracks:
        if track.net in spine_x:
            x0 = min(track.x0, spine_x[track.net] - 0.25)
            x1 = max(track.x1, spine_x[track.net] + 0.25)
            canvas.via2(spine_x[track.net], track.y)
        else:
            x0, x1 = track.x0, track.x1
        canvas.rect(MET2, x0, track.y - TRACK_WIDTH / 2, x1, track.y + TRACK_WIDTH / 2)

    for net, x in spine_x.items():
        ys = [track.y for track in tracks if track.net == net]
        if not ys:
            raise SystemExit(f"port {net} is not connected")
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        canvas.rect(MET3, x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1)
        if net in ports:
            canvas.rect(PIN[MET3], x - SPINE_WIDTH / 2, y0, x + SPINE_WIDTH / 2, y1)
            canvas.label(MET3, x, y1 - 0.3, net)
    return canvas.cell


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def units(prefix, count):
    return [f"{prefix}{index}" for index in range(count)]


def floorplan():
    master_source = {"S": units("Xm_psrc", 8), "R": ["Xm_pref"], "C": ["Xm_pcopy"]}
    master_cascode = {"S": units("Xm_pcsrc", 8), "R": ["Xm_pcref"], "C": ["Xm_pccopy"],
                      "P": lambda: pair("Xm_pstvm", "Xm_pstdm"), "Q": lambda: pair("Xm_pstdm", "Xm_pstvm")}
    master_sink = {"S": units("Xm_nsnk", 8), "R": ["Xm_nref"]}
    master_switch = {"S": units("Xm_ncsnk", 8), "C": ["Xm_nccopy"],
                     "P": lambda: pair("Xm_nswvdd", "Xm_nswdm"), "Q": lambda: pair("Xm_nswdm", "Xm_nswvdd")}
    slave_source = {"R": ["Xs_pref"], "U": ["Xs_pup"], "C": ["Xs_pcopy"]}
    slave_cascode = {"R": ["Xs_pcref"], "C": ["Xs_pccopy"],
                     "X": lambda: steered_cascode("Xs_pcup", "Xs_pstvs", "Xs_pstdm")}
    slave_sink = {"R": ["Xs_nref"], "D": ["Xs_ndn"]}
    slave_switch = {"C": ["Xs_nccopy"], "X": lambda: steered_cascode("Xs_ncdn", "Xs_nstvs", "Xs_nstdm")}

    rows = [
        Row("master sink", "n", "d S S S S R S S S S d", master_sink),
        Row("master sink cascode", "n", "d S S S S C S S S S P Q d", master_switch),
        Row("master source cascode", "p", "d S S R S S S S C S S P Q d", master_cascode),
        Row("master source a", "p", "d S S S S R C S S S S d", master_source),
        Row("master source b", "p", "d S S S S C R S S S S d", master_source),
        Row("slave sink", "n", "d R D D R d", slave_sink),
        Row("slave sink cascode", "n", "d C X d", slave_switch),
        Row("slave source cascode", "p", "d R C X d", slave_cascode),
        Row("slave source a", "p", "d R U C C U R d", slave_source),
        Row("slave source b", "p", "d U C R R C U d", slave_source),
    ]

    # Cm (m), master dummy node (d), Cs (s), slave dummy node (e), top row first
    cap_pattern = [
        "s m s s m s",
        "e s m m s e",
        "s s d d s s",
        "e s m m s e",
        "s m s s m s",
    ]
    cap_symbols = {"m": units("Xm_cm", 8), "d": units("Xm_cd", 2),
                   "e": units("Xs_cd", 4), "s": units("Xs_cs", 16)}
    return rows, cap_pattern, cap_symbols


# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------
def picture(cell, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [(NWELL, "#d9d2b0"), (DIFF, "#5aa05a"), (TAP, "#2f6f2f"), (POLY, "#c83c3c"),
               (LI, "#8a6bbf"), (MET1, "#3c78c8"), (MET2, "#c88c3c"), (MET3, "#50b4b4"),
               (CAPM, "#e0e060"), (MET4, "#909090")]
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for layer, colour in colours:
        shapes = [polygon.points for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    ports, devices = read_netlist(NETLIST)
    rows, cap_pattern, cap_symbols = floorplan()
    cell = build(ports, devices, rows, cap_pattern, cap_symbols)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    picture(cell, PNG)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{GDS}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()
