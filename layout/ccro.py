# ----------------------------------------------------------------------------
# ccro.py  CCRO core layout, interleaved, from the kit's PCells
# ----------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# ---------------------------------------------------------------- devices
# (PCell, width um, length um, fingers), as in circuits/ccro.spice
MAIN_P   = ("pmos", 3.2, 0.13, 2)
MAIN_N   = ("nmos", 1.6, 0.13, 2)
COUPLE_P = ("pmos", 0.8, 0.13, 1)
COUPLE_N = ("nmos", 0.4, 0.13, 1)
RESET_N  = ("nmos", 4.0, 0.13, 2)
ENABLE_P = ("pmos", 2.0, 0.13, 1)
ENABLE_N = ("nmos", 1.0, 0.13, 1)

RINGS, STAGES = 3, 5

# Stages sit in interleaved order along a row, rings along a column, so no
# main or coupling hop spans more than two cells.
STAGE_ORDER = (0, 4, 1, 3, 2)
RING_ORDER  = (0, 2, 1)

# reset nmos driven by enb: ring -> stage
RESET_DRIVEN = {0: 0, 1: 4, 2: 1}

# ---------------------------------------------------------------- layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "m2pin": (10, 2), "m3pin": (30, 2),
}
VIAS = {1: ("m1", "v1", "m2"), 2: ("m2", "v2", "m3"), 3: ("m3", "v3", "m4"), 4: ("m4", "v4", "m5")}

# ---------------------------------------------------------------- rules and plan, um
VIA          = 0.19
LANDING      = 0.31     # metal around a via or contact, at least 0.09 um2
STRIP        = 0.16     # source and drain strip of a PCell
WIRE         = 0.31     # as wide as a landing, so no landing leaves a notch
ISLAND       = 0.38     # a landing alone in a via stack, at least 0.144 um2
RAIL         = 0.36     # half of a shared supply rail
TAP          = 0.15     # half of a tap strip, centred on the cell edge
PAD_OFFSET   = 0.40     # gate pad centre, left of its device
DEVICE_SPACE = 0.66     # device edge to the next pad zone
N_BOTTOM     = 1.10     # n active bottom, with the reset pad under it
PAD_RISE     = 0.45     # gate pads above the n active
BUS_RISE     = 1.00     # output bus above the n active
GAP          = 1.45     # n active top to p active bottom
TOP_SPACE    = 0.45     # p active top to the vddo rail
LANE_PITCH   = 1.00
STRAP        = 0.60
STRAP_SPACE  = 1.00


GRID = 0.005


def um(value):
    return int(round(value / GRID)) * 5


def snap(value):
    return round(value / GRID) * GRID


# ---------------------------------------------------------------- drawing
class Drawing:
    """One layout; every coordinate in um."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.records = {}

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.index[layer]).insert(pya.Box(um(min(left, right)), um(min(bottom, top)),
                                                      um(max(left, right)), um(max(bottom, top))))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, cell, layer, x1, x2, y):
        self.box(cell, layer, min(x1, x2) - LANDING / 2, y - WIRE / 2, max(x1, x2) + LANDING / 2, y + WIRE / 2)

    def vwire(self, cell, layer, x, y1, y2, width=WIRE):
        low, high = min(y1, y2) - LANDING / 2, max(y1, y2) + LANDING / 2
        high = max(high, low + snap(0.144 / width + 0.005))
        self.box(cell, layer, x - width / 2, low, x + width / 2, high)

    def via(self, cell, level, x, y):
        below, cut, above = VIAS[level]
        self.square(cell, below, x, y, LANDING)
        self.square(cell, cut, x, y, VIA)
        self.square(cell, above, x, y, LANDING)

    def stack(self, cell, x, y, first, last):
        for level in range(first, last + 1):
            self.via(cell, level, x, y)
            if level < last:
                self.square(cell, VIAS[level][2], x, y, ISLAND)

    def pin(self, cell, layer, x, y, text):
        self.square(cell, layer + "pin", x, y, WIRE)
        cell.shapes(self.index[layer + "pin"]).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def place(self, parent, child, x, y, mirror=False):
        orientation = pya.Trans.M0 if mirror else pya.Trans.R0
        parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(orientation, um(x), um(y))))

    def device(self, spec):
        """A PCell variant, with its strip centres, gates and active size read back."""
        if spec not in self.records:
            kind, width, length, fingers = spec
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": fingers})
            strips = sorted({shape.box.center().x for shape in cell.each_shape(self.index["m1"])})
            gates = sorted({(shape.box.left, shape.box.right) for shape in cell.each_shape(self.index["poly"])})
            active = max((shape.box for shape in cell.each_shape(self.index["activ"])), key=lambda box: box.area())
            self.records[spec] = {
                "cell": cell,
                "strips": [strip / 1000 for strip in strips],
                "gates": [(left / 1000, right / 1000) for left, right in gates],
                "width": active.width() / 1000,
                "height": active.height() / 1000,
            }
        return self.records[spec]


# ---------------------------------------------------------------- row plan
class Plan:
    """Heights of a row and x of the devices in a stage cell."""

    def __init__(self, drawing, groups):
        record = drawing.device
        self.n_top = N_BOTTOM + max(record(spec)["height"] for group in groups for spec in group if spec[0] == "nmos")
        self.pad_y = self.n_top + PAD_RISE
        self.bus_y = self.n_top + BUS_RISE
        self.p_bottom = self.n_top + GAP
        self.p_top = self.p_bottom + max(record(spec)["height"] for group in groups for spec in group
                                         if spec[0] == "pmos")
        self.height = self.p_top + TOP_SPACE + RAIL
        self.reset_pad_y = N_BOTTOM - 0.40
        self.origins = []
        x = PAD_OFFSET + 0.40
        for group in groups:
            self.origins.append(snap(x))
            x += max(record(spec)["width"] for spec in group) + DEVICE_SPACE + PAD_OFFSET
        self.devices_end = snap(x - PAD_OFFSET)


def stage_plan(drawing):
    return Plan(drawing, [(MAIN_N, MAIN_P), (COUPLE_N, COUPLE_P), (RESET_N,)])


# ---------------------------------------------------------------- one cell
def device(drawing, cell, plan, spec, x, drains_to):
    """Place a PCell with its sources on their rail.

    drains_to is "rail" (a dummy), "up" or "down" (to the gap, n or p) or
    "bus" (an nmos alone, up to the output bus). Returns the drain x.
    """
    record = drawing.device(spec)
    nmos = spec[0] == "nmos"
    bottom = N_BOTTOM if nmos else plan.p_bottom
    top = bottom + record["height"]
    drawing.place(cell, record["cell"], x, bottom)
    rail = 0.0 if nmos else plan.height
    edge = bottom if nmos else top
    drains = []
    for number, strip in enumerate(record["strips"]):
        centre = x + strip
        if number % 2 == 0 or drains_to == "rail":
            drawing.box(cell, "m1", centre - STRIP / 2, rail, centre + STRIP / 2, edge)
            continue
        drains.append(centre)
        if drains_to == "up":
            drawing.box(cell, "m1", centre - STRIP / 2, top, centre + STRIP / 2, plan.p_bottom)
        elif drains_to == "bus":
            drawing.box(cell, "m1", centre - STRIP / 2, top, centre + STRIP / 2, plan.bus_y)
    return drains


def gate(drawing, cell, spec, x, low, high, pad_y):
    """Poly fingers from low to high and a bar at pad_y out to a contacted pad."""
    record = drawing.device(spec)
    for left, right in record["gates"]:
        drawing.box(cell, "poly", x + left, low, x + right, high)
    pad_x = x - PAD_OFFSET
    drawing.box(cell, "poly", pad_x, pad_y - 0.10, x + record["gates"][-1][1], pad_y + 0.10)
    drawing.square(cell, "poly", pad_x, pad_y, 0.30)
    drawing.square(cell, "cont", pad_x, pad_y, 0.16)
    drawing.square(cell, "m1", pad_x, pad_y, LANDING)
    return pad_x


def supplies(drawing, cell, plan, width, vssa_contacts=True):
    """Rails, tap strips and the well of one cell."""
    drawing.box(cell, "m1", 0, 0, width, RAIL)
    drawing.box(cell, "m1", 0, plan.height - RAIL, width, plan.height)
    drawing.box(cell, "activ", 0, -TAP, width, TAP)
    drawing.box(cell, "psd", -0.03, -TAP - 0.03, width + 0.03, TAP + 0.03)
    drawing.box(cell, "activ", 0, plan.height - TAP, width, plan.height + TAP)
    for number in range(int((width - 0.60) / 0.36) + 1):
        x = 0.30 + 0.36 * number
        if vssa_contacts:
            drawing.square(cell, "cont", x, 0, 0.16)
        drawing.square(cell, "cont", x, plan.height, 0.16)
    drawing.box(cell, "nwell", -0.40, plan.p_bottom - 0.31, width + 0.40, plan.height + 0.40)


def stage_cell(drawing, plan, name, kind, width, reset_driven=False):
    """A CCRO stage (kind "stage") or a dummy with every terminal on its rail.

    Returns the cell and its pin x: main and couple pads, reset pad, drains.
    """
    cell = drawing.layout.create_cell(name)
    dummy = kind == "dummy"
    pins = {"drains": []}
    low, high = N_BOTTOM - 0.18, plan.p_top + 0.18
    for role, x, (n_spec, p_spec) in (("main", plan.origins[0], (MAIN_N, MAIN_P)),
                                      ("couple", plan.origins[1], (COUPLE_N, COUPLE_P))):
        pins["drains"] += device(drawing, cell, plan, n_spec, x, "rail" if dummy else "up")
        device(drawing, cell, plan, p_spec, x, "rail" if dummy else "none")
        if not dummy:
            pins[role] = gate(drawing, cell, n_spec, x, low, high, plan.pad_y)
            continue

        # A dummy's nmos gate goes to vssa and its pmos gate to vddo, so
        # every dummy has all its terminals on one net and drops out of LVS.
        pad = gate(drawing, cell, n_spec, x, low, plan.pad_y, plan.pad_y)
        drawing.box(cell, "m1", pad - LANDING / 2, 0, pad + LANDING / 2, plan.pad_y)
        record = drawing.device(p_spec)
        tie = plan.p_bottom + record["height"] + 0.22
        for left, right in record["gates"]:
            drawing.box(cell, "poly", x + left, plan.p_bottom - 0.18, x + right, tie + 0.15)
        middle = x + (record["gates"][0][0] + record["gates"][-1][1]) / 2
        drawing.box(cell, "poly", min(x + record["gates"][0][0], middle - 0.15), tie - 0.15,
                    max(x + record["gates"][-1][1], middle + 0.15), tie + 0.15)
        drawing.square(cell, "cont", middle, tie, 0.16)
        drawing.box(cell, "m1", x, tie - LANDING / 2, x + record["width"], plan.height)

    x = plan.origins[2]
    pins["drains"] += device(drawing, cell, plan, RESET_N, x, "rail" if dummy else "bus")
    pins["reset"] = gate(drawing, cell, RESET_N, x, plan.reset_pad_y - 0.10,
                         N_BOTTOM + drawing.device(RESET_N)["height"] + 0.18, plan.reset_pad_y)
    if dummy or not reset_driven:
        drawing.box(cell, "m1", pins["reset"] - LANDING / 2, 0, pins["reset"] + LANDING / 2, plan.reset_pad_y)

    if dummy:
        pins["drains"] = []
    for drain in pins["drains"]:
        drawing.via(cell, 1, drain, plan.bus_y)
    supplies(drawing, cell, plan, width)
    return cell, pins


def enable_cell(drawing, plan, width):
    """The enb inverter, in a row of its own under the array. Its vssa tap
    contacts are left to the array row it shares them with."""
    cell = drawing.layout.create_cell("ccro_enable")
    x = plan.origins[0]
    drains = device(drawing, cell, plan, ENABLE_N, x, "up")
    device(drawing, cell, plan, ENABLE_P, x, "none")
    pad = gate(drawing, cell, ENABLE_N, x, N_BOTTOM - 0.18, plan.p_top + 0.18, plan.pad_y)
    for drain in drains:
        drawing.via(cell, 1, drain, plan.bus_y)
    drawing.hwire(cell, "m2", drains[0], drains[-1] + ISLAND, plan.bus_y)
    supplies(drawing, cell, plan, width, vssa_contacts=False)
    return cell, {"en": pad, "enb": drains[0]}


# ---------------------------------------------------------------- core
def build():
    drawing = Drawing()
    plan = stage_plan(drawing)
    layout = drawing.layout
    top = layout.create_cell("ccro")

    # Each column carries the metal3 node tracks of its three rings, spread
    # over the cell so that no two nodes run side by side.
    main_width = drawing.device(MAIN_N)["width"]
    couple_width = drawing.device(COUPLE_N)["width"]
    track_x = [snap(plan.origins[0] + main_width / 2), snap(plan.origins[1] + couple_width / 2),
               snap(plan.devices_end + 0.30)]
    cell_width = snap(track_x[-1] + 0.60)
    columns = [None, *STAGE_ORDER, None]
    rows = [None, *RING_ORDER, None]
    width = len(columns) * cell_width
    height = len(rows) * plan.height

    track = {}
    for column, stage in enumerate(columns):
        for slot, ring in enumerate(RING_ORDER):
            if stage is not None:
                track[(ring, stage)] = column * cell_width + track_x[slot]

    dummy, _ = stage_cell(drawing, plan, "ccro_dummy", "dummy", cell_width)
    stages = {driven: stage_cell(drawing, plan, f"ccro_stage{'_reset' if driven else ''}", "stage", cell_width,
                                 driven) for driven in (False, True)}

    # every main-input jumper as long as the longest hop
    pad_x = stages[False][1]["main"]
    jumper = max(abs(column * cell_width + pad_x - track[(ring, (stage - 1) % STAGES)])
                 for column, stage in enumerate(columns) if stage is not None for ring in RING_ORDER)
    enb_points = []
    reach = {node: [] for node in track}
    for row, ring in enumerate(rows):
        mirror = row % 2 == 1
        origin = row * plan.height + (plan.height if mirror else 0)

        def at(y):
            return origin - y if mirror else origin + y

        for column, stage in enumerate(columns):
            x0 = column * cell_width
            if ring is None or stage is None:
                drawing.place(top, dummy, x0, origin, mirror)
                continue
            driven = RESET_DRIVEN[ring] == stage
            cell, pins = stages[driven]
            drawing.place(top, cell, x0, origin, mirror)
            own = track[(ring, stage)]

            # output bus out to the node's own track
            drains = [x0 + drain for drain in pins["drains"]]
            drawing.hwire(top, "m2", min(drains), max(drains + [own]), at(plan.bus_y))
            drawing.via(top, 2, own, at(plan.bus_y))
            reach[(ring, stage)].append(at(plan.bus_y))

            # coupling input from ring m-1 of the same column, in metal2
            source = track[((ring - 1) % RINGS, stage)]
            pad = x0 + pins["couple"]
            drawing.via(top, 1, pad, at(plan.pad_y))
            drawing.hwire(top, "m2", pad, source, at(plan.pad_y))
            drawing.via(top, 2, source, at(plan.pad_y))
            reach[((ring - 1) % RINGS, stage)].append(at(plan.pad_y))

            # Main input from stage s-1 of the same ring, in a metal4 lane.
            # Every jumper has the same length, so every node carries the
            # same wire whatever its hop.
            source = track[(ring, (stage - 1) % STAGES)]
            pad = x0 + pins["main"]
            lane = at(N_BOTTOM + 0.40 + LANE_PITCH * STAGE_ORDER.index(stage))
            drawing.stack(top, pad, at(plan.pad_y), 1, 2)
            drawing.vwire(top, "m3", pad, at(plan.pad_y), lane)
            drawing.via(top, 3, pad, lane)
            drawing.via(top, 3, source, lane)
            reach[(ring, (stage - 1) % STAGES)].append(lane)
            ends = sorted((pad, source))
            if source < pad:
                ends[0] = ends[1] - jumper
            else:
                ends[1] = ends[0] + jumper
            drawing.hwire(top, "m4", ends[0], ends[1], lane)

            if driven:
                point = (x0 + pins["reset"], at(plan.reset_pad_y))
                drawing.stack(top, *point, 1, 4)
                enb_points.append(point)

    # Node tracks, each as long as the longest, with the pin at its top.
    # Where a track must grow it grows away from the array's nearer edge.
    length = max(max(points) - min(points) for points in reach.values())
    for (ring, stage), x in track.items():
        low, high = min(reach[(ring, stage)]), max(reach[(ring, stage)])
        if high + (length - (high - low)) <= height - plan.height:
            high = low + length
        else:
            low = high - length
        drawing.vwire(top, "m3", x, low, high)
        drawing.pin(top, "m3", x, high, f"n_r{ring}_s{stage}")

    # enable row under the array, mirrored so its vssa rail meets the array's
    enable_plan = Plan(drawing, [(ENABLE_N, ENABLE_P)])
    enable, pins = enable_cell(drawing, enable_plan, width)
    drawing.place(top, enable, 0, 0, True)
    enb = (pins["enb"], -enable_plan.bus_y)
    drawing.stack(top, *enb, 2, 4)
    spine = snap(cell_width / 2)
    drawing.hwire(top, "m5", enb[0], spine, enb[1])
    drawing.vwire(top, "m5", spine, enb[1], max(y for _, y in enb_points))
    for x, y in enb_points:
        drawing.hwire(top, "m5", spine, x, y)
    drawing.via(top, 1, pins["en"], -enable_plan.pad_y)
    drawing.hwire(top, "m2", pins["en"], -STRAP_SPACE / 2, -enable_plan.pad_y)
    drawing.pin(top, "m2", -STRAP_SPACE / 2, -enable_plan.pad_y, "en")

    # Supply straps beyond both edges: vssa on the left, vddo on the right.
    bottom = -enable_plan.height
    rails = [(row * plan.height, "vssa" if row % 2 == 0 else "vddo") for row in range(len(rows) + 1)]
    rails.append((bottom, "vddo"))
    left, right = -STRAP_SPACE - STRAP, width + STRAP_SPACE + STRAP
    for y, net in rails:
        drawing.box(top, "m1", left, y - RAIL, right, y + RAIL)
        x = left + STRAP / 2 if net == "vssa" else right - STRAP / 2
        drawing.via(top, 1, x, y)
    drawing.vwire(top, "m2", left + STRAP / 2, bottom, height, STRAP)
    drawing.vwire(top, "m2", right - STRAP / 2, bottom, height, STRAP)
    drawing.pin(top, "m2", left + STRAP / 2, height / 2, "vssa")
    drawing.pin(top, "m2", right - STRAP / 2, height / 2, "vddo")
    return drawing, top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ccro.py OUTPUT.gds")
    drawing, top = build()
    drawing.layout.write(sys.argv[1])
    box = top.dbbox()
    print(f"ccro core {box.width():.2f} um x {box.height():.2f} um")


if __name__ == "__main__":
    main()
