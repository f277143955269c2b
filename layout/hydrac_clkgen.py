# ============================================================================
# hydrac_clkgen.py  Clock generator layout, drawn from source
# ============================================================================

import os
import re
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype) and rules, in nm
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met3": (70, 5)}

PITCH = 460           # one column: a contact, a gate or a gap
CUT = 170             # licon and mcon
CUT_PITCH = 340       # licon
MCON_PITCH = 360
RAIL = 300            # met1 rail half width
TAP = 200             # tap strip half width
DIFF_TO_RAIL = 500    # rail centre to the nearest diffusion
BAND_PIN = 450        # n diffusion top to the pin line
BAND = 900            # n diffusion top to p diffusion bottom
TRACK_PITCH = 680     # met3
TRACK_WIDTH = 340
TRACK_END = 200       # met3 beyond the last via
TRACK_MARGIN = 510    # track centre to the row's edge
TRACK_GAP = 400       # between two segments on one track
TRUNK_WIDTH = 340     # met4
EDGE_STRAP = 600      # met2 supply straps at the block sides

SUPPLIES = ("vdd", "vss")
PORTS = {"clk4x": "left", "sign_i": "left", "sign_q": "left", "clk_code": "right",
         "lo_ip": "left", "lo_in": "right", "lo_qp": "left", "lo_qn": "right"}


# ----------------------------------------------------------------------------
# Cells as columns
# ----------------------------------------------------------------------------
# A cell is a list of columns, each an (nfet, pfet) pair of entries. An entry
# is None (no diffusion), ("c", net, w) for a contacted diffusion, ("g", net,
# w) for a gate or ("x", None, w) for diffusion shared by two series gates
# without a contact. A column carries at most one signal net, which becomes
# its pin.

def strip(text, widths):
    entries, island, previous = [], -1, None
    for token in text.split():
        if token == ".":
            entries.append(None)
            previous = None
            continue
        if previous is None:
            island += 1
        width = round(widths[island] * 1000)
        if token == "x":
            entries.append(("x", None, width))
        elif token.startswith("g:"):
            entries.append(("g", token[2:], width))
        else:
            entries.append(("c", token, width))
        previous = token
    return entries


def cell(nfet, pfet, nfet_widths, pfet_widths, nets):
    n_entries, p_entries = strip(nfet, nfet_widths), strip(pfet, pfet_widths)
    assert len(n_entries) == len(p_entries), (nfet, pfet)

    def rename(entry):
        if entry is None or entry[1] is None:
            return entry
        return (entry[0], nets.get(entry[1], entry[1]), entry[2])
    return [(rename(n), rename(p)) for n, p in zip(n_entries, p_entries)]


def mirrored(columns):
    return list(reversed(columns))


def inverter(a, y, wn, wp, nfn=1, nfp=1):
    nets = {"a": a, "y": y}
    shapes = {1: ("vss g:a y", "vdd g:a y"), 2: ("vss g:a y g:a vss", "vdd g:a y g:a vdd"),
              4: ("vss g:a y g:a vss g:a y g:a vss", "vdd g:a y g:a vdd g:a y g:a vdd")}
    n_text, p_text = shapes[nfn][0], shapes[nfp][1]
    columns = max(len(n_text.split()), len(p_text.split()))
    n_text += " ." * (columns - len(n_text.split()))
    p_text += " ." * (columns - len(p_text.split()))
    return cell(n_text, p_text, [wn / nfn], [wp / nfp], nets)


def nand2(a, b, y, wn, wp):
    return cell("y g:a x g:b vss", "y g:a vdd g:b y", [wn], [wp], {"a": a, "b": b, "y": y})


def nand2_sym(a, b, y, wn, wp):
    return cell("vss g:b x g:a y g:b x g:a vss", ". . vdd g:a y g:b vdd . .",
                [wn], [wp], {"a": a, "b": b, "y": y})


def nor2(a, b, y, wn, wp):
    return cell("y g:a vss g:b y", "vdd g:a x g:b y", [wn], [wp], {"a": a, "b": b, "y": y})


def tspc(name, d, clk, qn):
    nets = {"d": d, "clk": clk, "qn": qn, "a": f"{name}_a", "b": f"{name}_b"}
    return cell("a   g:d vss .     vss g:clk x g:a b   .     vss g:clk x   g:b qn",
                "vdd g:d x   g:clk a   .     . .   b g:clk vdd .     vdd g:b qn",
                [0.65, 1.5, 1.0], [1.5, 2.0, 2.0], nets)


def latch_input(d, clk, q):
    return cell("q   g:d vss .     .", "vdd g:d x   g:clk q", [0.65], [1.5], {"d": d, "clk": clk, "q": q})


GAP = [(None, None)]


def join(*cells):
    columns = []
    for part in cells:
        if columns:
            columns += GAP
        columns += part
    return columns


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

def counter_slice(index, d, qn, load, drive, ph):
    # The load inverter and the drive inverter share one supply contact.
    pair = cell("y g:a vss g:a z", "y g:a vdd g:a z", [0.5], [1.0], {"a": qn, "y": load, "z": drive})
    return join(tspc(f"xf{index}", d, "clk", qn), pair, inverter(drive, ph, 2.0, 4.0))


def mux_group(first, second, select_n, select, out):
    # The second gate is flipped so that both outputs face the output gate.
    name = out.replace("_bar", "b")
    a_in = nand2(first, select_n, f"{name}_0", 1.0, 1.0)
    b_in = mirrored(nand2(second, select, f"{name}_1", 1.0, 1.0))
    return join(a_in, nand2_sym(f"{name}_0", f"{name}_1", out, 0.8, 2.0), b_in)


def quadrant(opening, closing, out):
    """Two mux groups with their AND gate between them, so that both AND
    inputs run the same length, and the output inverter at the end."""
    gate = cell("y g:a x g:b vss", "y g:a vdd g:b y", [2.5], [6.0], {"a": opening[-1], "b": closing[-1], "y": f"{out}_n"})
    return join(mux_group(*opening), gate, mirrored(mux_group(*closing)), inverter(f"{out}_n", out, 5.0, 15.0, nfp=2))


# Slices in the order of the shift, each flip-flop next to its data source
SLICES = [("d0", "q0", "tap_n", "ph0_drive", "ph0"),
          ("q0", "q270", "d0", "ph270_drive", "ph270"),
          ("q270", "q180", "dummy1", "ph180_drive", "ph180"),
          ("q180", "q90", "dummy2", "ph90_drive", "ph90")]


def rows():
    """The four rows, left-aligned, and the columns of the clock tree."""
    slices = [counter_slice(index, *names) for index, names in enumerate(SLICES)]
    counter = join(*slices, latch_input("q90", "clk", "dummy4"))
    pitch = len(slices[0]) + 1
    first, last = flop_clock_columns(slices[0])[0], flop_clock_columns(slices[0])[-1]
    left = (first + pitch + last) // 2
    clock = {"left": left, "right": left + 2 * pitch, "root": left + pitch}

    # The clock buffer sits below the counter, its output one column right of
    # the root of the tree.
    select = join(inverter("sign_i", "sign_i_n", 0.5, 1.0),
                  nor2("sign_i_n", "sel_i_n", "sel_i", 1.0, 4.0),
                  nor2("sign_i", "sel_i", "sel_i_n", 1.0, 4.0),
                  inverter("sign_q", "sign_q_n", 0.5, 1.0),
                  nor2("sign_q_n", "sel_q_n", "sel_q", 1.0, 4.0),
                  nor2("sign_q", "sel_q", "sel_q_n", 1.0, 4.0))
    buffer = join(inverter("clk_n", "clk", 9.0, 18.0, nfn=4, nfp=4), inverter("clk4x", "clk_n", 2.25, 4.5))
    divider = join(inverter("tap_n", "code_clk", 1.5, 3.0),
                   tspc("xr1", "code2", "code_clk", "code1"),
                   tspc("xr2", "code1_n", "code_clk", "code2"),
                   inverter("code1", "code1_n", 0.65, 1.5),
                   inverter("code1_n", "clk_code", 2.0, 5.0, nfp=2))
    start = clock["root"] + 1 - 2
    assert start > len(select)
    support = join(select + GAP * (start - len(select) - 1), buffer, divider)

    # Each mux row holds a quadrant and its mirror image, so that every phase
    # meets one outer and one inner mux gate. The Q row repeats the I row and
    # is placed flipped against it.
    mux_i = join(quadrant(("ph0", "ph180", "sel_i_n", "sel_i", "a"), ("ph270", "ph90", "sel_i_n", "sel_i", "b"), "lo_ip"),
                 mirrored(quadrant(("ph180", "ph0", "sel_i_n", "sel_i", "a_bar"),
                                   ("ph90", "ph270", "sel_i_n", "sel_i", "b_bar"), "lo_in")))
    mux_q = join(quadrant(("ph270", "ph90", "sel_q_n", "sel_q", "c"), ("ph180", "ph0", "sel_q_n", "sel_q", "d"), "lo_qp"),
                 mirrored(quadrant(("ph90", "ph270", "sel_q_n", "sel_q", "c_bar"),
                                   ("ph0", "ph180", "sel_q_n", "sel_q", "d_bar"), "lo_qn")))
    return [support, counter, mux_i, mux_q], clock, pitch


def flop_clock_columns(columns):
    return [index for index, (n, p) in enumerate(columns) if any(e and e[:2] == ("g", "clk") for e in (n, p))]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(x, y)))


def cuts(low, high, size, pitch):
    """Centres of as many cuts as fit between low and high."""
    count = max(1, (high - low - size) // pitch + 1)
    span = (count - 1) * pitch
    start = (low + high) // 2 - span // 2
    return [start + i * pitch for i in range(count)]


class Row:
    """One row of columns between a vss rail (local y = 0) and a vdd rail."""

    def __init__(self, columns, x0, flipped):
        self.columns, self.x0, self.flipped = columns, x0, flipped
        self.n_width = max([e[2] for e, _ in columns if e] or [0])
        self.p_width = max([e[2] for _, e in columns if e] or [0])
        self.lift(0)
        self.pins = self.find_pins()

    def lift(self, extra):
        """Room under the n diffusion, for tracks below the pin line."""
        self.n_top = DIFF_TO_RAIL + extra + self.n_width
        self.pin_y = self.n_top + BAND_PIN
        self.p_bottom = self.n_top + BAND
        self.height = self.p_bottom + self.p_width + DIFF_TO_RAIL

    def track_y(self, lane):
        """Local y of a track; lane 0 lies just above the pin line, -1 just below."""
        return self.pin_y + (2 * lane + 1) * TRACK_PITCH // 2

    def lanes(self):
        low = -((self.pin_y - TRACK_MARGIN) // TRACK_PITCH) - 1
        while self.track_y(low) < TRACK_MARGIN:
            low += 1
        high = 0
        while self.track_y(high + 1) <= self.height - TRACK_MARGIN:
            high += 1
        return low, high

    def x(self, column):
        return self.x0 + column * PITCH

    def find_pins(self):
        pins = []
        for column, (n, p) in enumerate(self.columns):
            nets = {e[1] for e in (n, p) if e and e[0] in "cg" and e[1] not in SUPPLIES}
            assert len(nets) <= 1, (column, n, p)
            if nets:
                pins.append((nets.pop(), column))
        return pins

    def grow(self, height):
        """Add height to the band's p side, so that more tracks fit."""
        extra = max(0, height - self.height)
        self.p_bottom += extra
        self.height += extra

    def draw(self, drawing, place):
        """place maps a local (x, y) to the block's (x, y)."""
        def box(layer, x1, y1, x2, y2):
            (a, b), (c, d) = place(x1, y1), place(x2, y2)
            drawing.box(layer, a, b, c, d)

        for side, index in (("n", 0), ("p", 1)):
            entries = [column[index] for column in self.columns]
            column = 0
            while column < len(entries):
                if entries[column] is None:
                    column += 1
                    continue
                end = column
                while end + 1 < len(entries) and entries[end + 1] is not None:
                    end += 1
                self.draw_island(box, side, entries, column, end)
                column = end + 1

        for column, (n, p) in enumerate(self.columns):
            x = self.x(column)
            gates = [e for e in (n, p) if e and e[0] == "g"]
            if gates:
                low = self.n_top - n[2] - 130 if n and n[0] == "g" else self.pin_y
                high = self.p_bottom + p[2] + 130 if p and p[0] == "g" else self.pin_y
                box("poly", x - 75, low, x + 75, high)
        for net, column in self.pins:
            x, y = self.x(column), self.pin_y
            n, p = self.columns[column]
            if any(e and e[0] == "g" for e in (n, p)):
                box("poly", x - 135, y - 175, x + 135, y + 175)
                box("licon", x - 85, y - 85, x + 85, y + 85)
                box("li", x - 85, y - 175, x + 85, y + 175)
            box("mcon", x - 85, y - 85, x + 85, y + 85)
            box("met1", x - 150, y - 180, x + 150, y + 180)
            box("via1", x - 75, y - 75, x + 75, y + 75)
            box("met2", x - 140, y - 185, x + 140, y + 185)

        left, right = self.x(-1), self.x(len(self.columns))
        box("npc", left, self.pin_y - 250, right, self.pin_y + 250)
        box("nsdm", left, self.n_top - self.n_width - 125, right, self.n_top + 125)
        box("psdm", left, self.p_bottom - 125, right, self.height - DIFF_TO_RAIL + 125)

    def draw_island(self, box, side, entries, first, last):
        widths = {e[2] for e in entries[first:last + 1]}
        assert len(widths) == 1, (side, first, entries[first:last + 1])
        width = widths.pop()
        assert entries[first][0] == "c" and entries[last][0] == "c", (side, first, last)
        if side == "n":
            low, high, rail = self.n_top - width, self.n_top, 0
        else:
            low, high, rail = self.p_bottom, self.p_bottom + width, self.height
        box("diff", self.x(first) - 125, low, self.x(last) + 125, high)
        for column in range(first, last + 1):
            kind, net, _ = entries[column]
            if kind != "c":
                continue
            x = self.x(column)
            for y in cuts(low + 60, high - 60, CUT, CUT_PITCH):
                box("licon", x - 85, y - 85, x + 85, y + 85)
            contact_low, contact_high = low + 60 - 80, high - 60 + 80
            if net in SUPPLIES:
                end = rail
            else:
                end = self.pin_y
            strap_low, strap_high = min(contact_low, end), max(contact_high, end)
            if net not in SUPPLIES:
                strap_low, strap_high = min(strap_low, end - 175), max(strap_high, end + 175)
            box("li", x - 85, strap_low, x + 85, strap_high)
            for y in cuts(low + 60, high - 60, CUT, MCON_PITCH):
                box("mcon", x - 85, y - 85, x + 85, y + 85)
            box("met1", x - 130, min(strap_low, low), x + 130, max(strap_high, high))


# ----------------------------------------------------------------------------
# Routing on straight tracks
# ----------------------------------------------------------------------------
# Every pin drops on met2 to a met3 track of its own row, and a net in
# several rows joins its tracks with a met4 trunk. Tracks are numbered from
# the pin line (lane 0 just above it, -1 just below). Nets that must match
# take fixed lanes, and the rest are packed from the left, nearest lanes
# first, in classes so that repeated slices and groups route alike.

# d0 and tap_n keep a free lane between them and the clock tracks, because
# their coupling slowed the clock edges and the d0 edge at slow_cold.
MUX_LANES = {r"[a-d]b?_0": 0, r"[a-d]b?_1": -1, r"[a-d](_bar)?": 3, r"lo_.._n": -4}
FIXED_LANES = {
    1: {"ph0": 1, "ph90": 1, "ph180": 1, "ph270": 1, "clk/left": -2, "clk/right": -2, "clk": 2,
        "d0": -4, "tap_n": 5},
    2: MUX_LANES | {"ph0": 1, "ph90": -2, "ph180": 2, "ph270": -3},
    3: MUX_LANES | {"ph0": 2, "ph90": -3, "ph180": 1, "ph270": -2},
}
CLASSES = [("shared", r"xf\d+_[ab]|ph\d+_drive|q\d+"), ("own", r"lo_.."), ("shared", r".*")]

# Phase trunks leave each slice beside its phase inverter's gate.
PHASE_TRUNK = 23

# Wire load is matched within each group by lengthening met3 where the
# group's tracks are their own: the phases on the I row and then the Q row,
# the outputs on their own rows.
PHASES = ["ph0", "ph90", "ph180", "ph270"]
MATCHED = [(PHASES, [2, 3]), (["lo_ip", "lo_in", "lo_qp", "lo_qn"], None),
           (["a", "a_bar", "b", "b_bar", "c", "c_bar", "d", "d_bar"], None)]


# Load trims, extra met3 in nm on a net's own track. Equal wire lengths
# still leave the phase edges slightly apart, and the Q pulses early,
# because the Q row sits at the block's edge and its c and d nets see lighter
# neighbours. Phases are trimmed on the counter row, the rest on their mux
# row. The values were fitted to clkgen_quad on the extracted netlist at all
# three corners, and must be fitted again after any change to the routing
# or to the sizes of the clock buffer and the flip-flops.
TRIMS = {
    "ph0": 3000, "ph90": 750, "ph270": 2250,
    "b": 3300, "b_1": 400, "bb_1": 1300, "ab_0": 300, "bb_0": 300,
    "c": 2650, "d": 4800, "d_1": 1200, "lo_qp_n": 6800,
    "c_bar": 2900, "d_bar": 1500, "lo_qn_n": 4200,
}


def lane_order():
    for step in range(40):
        yield step
        yield -step - 1


def fixed_lane(row, net):
    for pattern, lane in FIXED_LANES.get(row, {}).items():
        if re.fullmatch(pattern, net):
            return lane
    return None


def assign_lanes(row, intervals):
    """Lane of each net of one row, from {net: (low, high)}."""
    lanes, used = {}, set()
    for net in intervals:
        lane = fixed_lane(row, net)
        if lane is not None:
            lanes[net] = lane
            used.add(lane)
    for kind, pattern in CLASSES:
        members = sorted((low, high, net) for net, (low, high) in intervals.items()
                         if net not in lanes and re.fullmatch(pattern, net))
        ends = {}
        for low, high, net in members:
            for lane in lane_order():
                if lane in used and lane not in ends:
                    continue
                if lane not in ends or (kind == "shared" and ends[lane] + TRACK_GAP <= low):
                    ends[lane] = high
                    lanes[net] = lane
                    break
        used |= set(ends)
    return lanes


def place_trunk(wanted, low_row, high_row, taken, x_low, x_high):
    """Nearest free half column to wanted for a met4 line over rows low_row to high_row."""
    start = (wanted // PITCH) * PITCH + PITCH // 2
    for step in range(400):
        for x in (start + step * PITCH, start - step * PITCH):
            if not x_low <= x <= x_high:
                continue
            if all(abs(x - other) >= 2 * PITCH or high_row < low or low_row > high for other, low, high in taken):
                taken.append((x, low_row, high_row))
                return x
    raise RuntimeError("no room for a trunk")


def main(out):
    plan, clock, slice_pitch = rows()
    columns_wide = max(len(columns) for columns in plan)
    placed = [Row(columns, 0, index % 2 == 1) for index, columns in enumerate(plan)]
    for row in placed:
        gates = [index for index, (n, p) in enumerate(row.columns) if any(e and e[0] == "g" for e in (n, p))]
        assert all(b - a > 1 for a, b in zip(gates, gates[1:])), "gate columns side by side"
    core_left, core_right = -PITCH, columns_wide * PITCH
    block_left, block_right = core_left - 2200, core_right + 2200

    # ------------------------------------------------------------------
    # Pins, the clock tree and trunks
    # ------------------------------------------------------------------
    drops, points = {}, {}
    for index, row in enumerate(placed):
        for net, column in row.pins:
            drops.setdefault((index, net), []).append(row.x(column))

    # The buffer feeds a root track through a trunk midway between two
    # branch points, and each branch reaches the clock pins of two flip-flops.
    counter = placed[1]
    root_x, left_x, right_x = (counter.x(clock[key]) for key in ("root", "left", "right"))
    clock_pins = drops.pop((1, "clk"))
    latch = max(clock_pins)
    for x in clock_pins:
        net = "clk" if x == latch else "clk/left" if x < root_x else "clk/right"
        drops.setdefault((1, net), []).append(x)
    assert len(drops[(1, "clk/left")]) == len(drops[(1, "clk/right")]) == 8
    links = [(left_x, 1, "clk", "clk/left"), (right_x, 1, "clk", "clk/right")]
    for x, row, *nets in links:
        for net in nets:
            points.setdefault((row, net), []).append(x)
    for (row, net), xs in drops.items():
        points.setdefault((row, net), []).extend(xs)

    taken = [(x, row, row) for x, row, *_ in links]
    trunks = {"clk": root_x}
    for index, names in enumerate(SLICES):
        trunks[names[-1]] = counter.x(index * slice_pitch + PHASE_TRUNK) + PITCH // 2
    by_net = {}
    for (row, net), xs in points.items():
        by_net.setdefault(net, {})[row] = xs
    for net, x in trunks.items():
        taken.append((x, min(by_net[net]), max(by_net[net])))
    for net, by_row in sorted(by_net.items()):
        if len(by_row) > 1 and net not in trunks:
            every = sorted(x for xs in by_row.values() for x in xs)
            trunks[net] = place_trunk(every[len(every) // 2], min(by_row), max(by_row), taken, core_left, core_right)
    for net, x in trunks.items():
        for row in by_net[net]:
            points[(row, net)].append(x)

    # intervals, with ports run out to the block's side
    intervals = {}
    for (row, net), xs in points.items():
        if len(xs) < 2 and net not in PORTS:
            continue
        low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
        high = max(high, low + 800)
        if net in PORTS:
            if PORTS[net] == "left":
                low = block_left + 100
            else:
                high = block_right - 100
        intervals[(row, net)] = [low, high]

    # ------------------------------------------------------------------
    # Lanes and row heights
    # ------------------------------------------------------------------
    lanes = {}
    for index, row in enumerate(placed):
        chosen = assign_lanes(index, {net: interval for (r, net), interval in intervals.items() if r == index})
        lanes.update({(index, net): lane for net, lane in chosen.items()})
    for index, row in enumerate(placed):
        used = [lane for (r, _), lane in lanes.items() if r == index] or [0]
        while row.lanes()[0] > min(used):
            row.lift(row.n_top - DIFF_TO_RAIL - row.n_width + 10)
        while row.lanes()[1] < max(used):
            row.grow(row.height + 10)
    # the two mux rows alike
    extra = max(placed[2].n_top, placed[3].n_top) - placed[2].n_width - DIFF_TO_RAIL
    height = max(placed[2].height, placed[3].height)
    for row in placed[2:4]:
        row.lift(extra)
        row.grow(height)

    bases, base = [], 0
    for row in placed:
        bases.append(base)
        base += row.height
    top = base

    def placer(index):
        row, base = placed[index], bases[index]
        if row.flipped:
            return lambda x, y: (x, base + row.height - y)
        return lambda x, y: (x, base + y)

    def pin_y(index):
        return placer(index)(0, placed[index].pin_y)[1]

    def track_y(index, net):
        return placer(index)(0, placed[index].track_y(lanes[(index, net)]))[1]

    # ------------------------------------------------------------------
    # Matched wire lengths
    # ------------------------------------------------------------------
    def wire(net):
        metal3 = sum(high - low for (r, name), (low, high) in intervals.items() if name == net)
        metal2 = sum(abs(track_y(r, name) - pin_y(r)) for (r, name), xs in drops.items()
                     if name == net and (r, name) in intervals for _ in xs)
        metal4 = 0
        if net in trunks:
            ys = [track_y(r, net) for r in by_net[net]]
            metal4 = max(ys) - min(ys)
        return metal2 + metal3 + metal4

    for group, padded in MATCHED:
        longest = max(wire(net) for net in group)
        for net in group:
            extra = longest - wire(net)
            if net in PORTS:
                row = min(by_net[net])
                low, high = intervals[(row, net)]
                inward = extra if PORTS[net] == "left" else 0
                intervals[(row, net)] = [low - (extra - inward), high + inward]
                assert intervals[(row, net)][0] >= block_left and intervals[(row, net)][1] <= block_right, net
                continue
            for row in padded or [min(by_net[net])]:
                low, high = intervals[(row, net)]
                right = min(extra, max(0, core_right - high))
                left = min(extra - right, max(0, low - core_left))
                intervals[(row, net)] = [low - left, high + right]
                extra -= left + right
            assert extra == 0, net

    matched_wire = {net: wire(net) for group, _ in MATCHED for net in group}

    # ------------------------------------------------------------------
    # Load trims
    # ------------------------------------------------------------------
    for net, extra in TRIMS.items():
        row = min(by_net[net])
        low, high = intervals[(row, net)]
        neighbours = [interval for (r, other), interval in intervals.items()
                      if r == row and other != net and lanes[(r, other)] == lanes[(row, net)]]
        right_limit = min([other_low - TRACK_GAP for other_low, _ in neighbours if other_low >= high]
                          + [block_right - 100])
        left_limit = max([other_high + TRACK_GAP for _, other_high in neighbours if other_high <= low]
                         + [block_left + 100])
        right = min(extra, max(0, right_limit - high))
        left = extra - right
        assert low - left >= left_limit, (net, extra)
        intervals[(row, net)] = [low - left, high + right]

    for (row, net), (low, high) in intervals.items():
        for (other_row, other), (other_low, other_high) in intervals.items():
            if other_row == row and other != net and lanes[(row, net)] == lanes[(row, other)]:
                assert high + TRACK_GAP <= other_low or other_high + TRACK_GAP <= low, (row, net, other)

    # ------------------------------------------------------------------
    # Rows, rails and wells
    # ------------------------------------------------------------------
    drawing = Drawing("hydrac_clkgen")
    for index, row in enumerate(placed):
        row.draw(drawing, placer(index))

    rails = [(y, "vss" if index % 2 == 0 else "vdd") for index, y in enumerate(bases + [top])]
    for y, net in rails:
        drawing.box("met1", block_left, y - RAIL, block_right, y + RAIL)
        drawing.box("li", block_left + 400, y - TAP, block_right - 400, y + TAP)
        drawing.box("tap", block_left + 400, y - TAP, block_right - 400, y + TAP)
        drawing.box("psdm" if net == "vss" else "nsdm", block_left + 275, y - 325, block_right - 275, y + 325)
        for x in cuts(block_left + 520, block_right - 520, CUT, CUT_PITCH):
            drawing.centred("licon", x, y, CUT, CUT)
        for x in cuts(block_left + 520, block_right - 520, CUT, PITCH):
            drawing.centred("mcon", x, y, CUT, CUT)
        drawing.label("met1", net, block_left + 300, y)

    # n wells around each vdd rail, over the p diffusion of both rows
    for index, (y, net) in enumerate(rails):
        if net != "vdd":
            continue
        below = placed[index - 1] if index > 0 else None
        above = placed[index] if index < len(placed) else None
        low = y - (below.height - below.p_bottom + 180 if below else TAP + 180)
        high = y + (above.height - above.p_bottom + 180 if above else TAP + 180)
        drawing.box("nwell", block_left + 100, low, block_right - 100, high)

    # supply straps joining the rails at both sides
    for x in (block_left + 700, block_right - 700 - 2 * EDGE_STRAP - 400):
        for offset, net in ((0, "vdd"), (EDGE_STRAP + 400, "vss")):
            left = x + offset
            drawing.box("met2", left, -RAIL, left + EDGE_STRAP, top + RAIL)
            for y, name in rails:
                if name == net:
                    for via_x in cuts(left + 100, left + EDGE_STRAP - 100, 150, 320):
                        for via_y in (y - 160, y + 160):
                            drawing.centred("via1", via_x, via_y, 150, 150)

    # ------------------------------------------------------------------
    # Tracks, drops and trunks
    # ------------------------------------------------------------------
    for (index, net), (low, high) in intervals.items():
        y = track_y(index, net)
        drawing.box("met3", low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
        for x in drops.get((index, net), []):
            y_pin = pin_y(index)
            drawing.box("met2", x - 140, min(y, y_pin) - 185, x + 140, max(y, y_pin) + 185)
            drawing.centred("via2", x, y, 200, 200)
        if net in PORTS:
            drawing.label("met3", net, low + 150 if PORTS[net] == "left" else high - 150, y)

    def riser(x, ys):
        drawing.box("met4", x - TRUNK_WIDTH // 2, min(ys) - 200, x + TRUNK_WIDTH // 2, max(ys) + 200)
        for y in ys:
            drawing.centred("via3", x, y, 200, 200)

    for net, x in trunks.items():
        riser(x, [track_y(row, net) for row in by_net[net]])
    for x, row, *nets in links:
        riser(x, [track_y(row, net) for net in nets])

    drawing.box("boundary", block_left, -RAIL - 200, block_right, top + RAIL + 200)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))

    print(f"{out}: {(block_right - block_left) / 1000:.2f} x {(top + 2 * RAIL + 400) / 1000:.2f} um")
    for group, _ in MATCHED:
        print("  " + ", ".join(f"{net} {matched_wire[net] / 1000:.2f}" for net in group), "um of wire")
    print("  " + ", ".join(f"{net} {wire(net) / 1000:.2f}" for net in ("clk/left", "clk/right")), "um of wire")
    if TRIMS:
        print("  trims " + ", ".join(f"{net} {extra / 1000:.2f}" for net, extra in TRIMS.items()), "um")


# ----------------------------------------------------------------------------
# Picture for the datasheet
# ----------------------------------------------------------------------------

def picture(gds, png, width=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        picture(Path(sys.argv[2]), Path(sys.argv[3]))
    else:
        main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/hydrac_clkgen.gds"))
