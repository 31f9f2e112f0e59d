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
# Sizes come from the schematic, so the drawing and LVS follow any resize.
SCHEMATIC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "circuits", "ccro.spice")


def schematic_device(name):
    """(PCell, width um, length um, fingers) of one device line of the schematic."""
    for line in open(SCHEMATIC):
        words = line.split("$")[0].split()
        if words and words[0] == name:
            values = dict(word.split("=") for word in words if "=" in word)
            kind = "pmos" if "sg13_lv_pmos" in words else "nmos"
            return (kind, float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values.get("ng", 1)))
    raise SystemExit(f"no device {name} in {SCHEMATIC}")


MAIN_P   = schematic_device("xmain_p")
MAIN_N   = schematic_device("xmain_n")
COUPLE_P = schematic_device("xcoup_p")
COUPLE_N = schematic_device("xcoup_n")
RESET_N  = schematic_device("xrst_n")
ENABLE_P = schematic_device("xen_p")
ENABLE_N = schematic_device("xen_n")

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
WIRE         = 0.31     # short wires, as wide as a landing
LINE         = 0.20     # long node wires and shields
ISLAND       = 0.38     # a landing alone in a via stack, at least 0.144 um2
RAIL         = 0.36     # half of a shared supply rail
TAP          = 0.15     # half of a tap strip, centred on the cell edge
PAD_OFFSET   = 0.40     # gate pad centre, left of its device
DEVICE_SPACE = 0.40     # device edge to the next pad zone
N_BOTTOM     = 1.10     # n active bottom, with the reset pad under it
PAD_RISE     = 0.45     # gate pads above the n active
BUS_RISE     = 1.05     # output bus above the n active
GAP          = 1.45     # n active top to p active bottom
TOP_SPACE    = 1.79     # p active top to the vddo rail, room for the top lane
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

    def hwire(self, cell, layer, x1, x2, y, width=WIRE):
        self.box(cell, layer, min(x1, x2) - LANDING / 2, y - width / 2, max(x1, x2) + LANDING / 2, y + width / 2)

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
        self.square(cell, layer + "pin", x, y, LINE - 0.04)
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
        self.main_y = self.pad_y - 0.60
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
        if drains_to == "bus":
            drawing.box(cell, "m1", centre - STRIP / 2, top, centre + STRIP / 2, plan.bus_y)
    return drains


def drain_join(drawing, cell, plan, n_spec, n_drains, p_drains):
    """Metal1 from each nmos drain up to the pmos drain above it. Strips of
    unequal gate lengths sit a few nm apart, so each join spans both."""
    bottom = N_BOTTOM + drawing.device(n_spec)["height"]
    for n_drain, p_drain in zip(n_drains, p_drains):
        drawing.box(cell, "m1", min(n_drain, p_drain) - STRIP / 2, bottom, max(n_drain, p_drain) + STRIP / 2,
                    plan.p_bottom)


def gate(drawing, cell, spec, x, low, high, pad_y, p_spec=None, plan=None):
    """Poly fingers from low to high and a bar at pad_y out to a contacted pad.

    With p_spec, the fingers of the nmos and of the pmos above it are joined
    through the gap, each keeping its own length over its own active.
    """
    record = drawing.device(spec)
    if p_spec is None:
        for left, right in record["gates"]:
            drawing.box(cell, "poly", x + left, low, x + right, high)
    else:
        p_record = drawing.device(p_spec)
        n_end = N_BOTTOM + record["height"] + 0.18
        p_end = plan.p_bottom - 0.18
        for (left, right), (p_left, p_right) in zip(record["gates"], p_record["gates"]):
            drawing.box(cell, "poly", x + left, low, x + right, n_end)
            drawing.box(cell, "poly", x + min(left, p_left), n_end, x + max(right, p_right), p_end)
            drawing.box(cell, "poly", x + p_left, p_end, x + p_right, high)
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


def stage_cell(drawing, plan, name, kind, width, bus_end=None, riser=None, reset_driven=False):
    """A CCRO stage (kind "stage") or a dummy with every terminal on its rail.

    Returns the cell and its pin x: main and couple pads, reset pad, drains.
    """
    cell = drawing.layout.create_cell(name)
    dummy = kind == "dummy"
    pins = {"drains": []}
    low, high = N_BOTTOM - 0.18, plan.p_top + 0.18
    for role, x, (n_spec, p_spec) in (("main", plan.origins[0], (MAIN_N, MAIN_P)),
                                      ("couple", plan.origins[1], (COUPLE_N, COUPLE_P))):
        n_drains = device(drawing, cell, plan, n_spec, x, "rail" if dummy else "up")
        p_drains = device(drawing, cell, plan, p_spec, x, "rail" if dummy else "none")
        pins["drains"] += n_drains
        if not dummy:
            drain_join(drawing, cell, plan, n_spec, n_drains, p_drains)
        if not dummy:
            pins[role] = gate(drawing, cell, n_spec, x, low, high, plan.pad_y, p_spec, plan)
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

    # The output bus stays in metal1, a layer apart from the metal2 coupling
    # line beside it, and runs out to the farthest track in every cell. The
    # main input runs in metal2 from its pad to its riser in the track region.
    if dummy:
        pins["drains"] = []
    else:
        drawing.box(cell, "m1", min(pins["drains"]) - STRIP / 2, plan.bus_y - 0.10, bus_end, plan.bus_y + 0.10)
        drawing.via(cell, 1, pins["main"], plan.pad_y)
        drawing.vwire(cell, "m2", pins["main"], plan.pad_y, plan.main_y)
        drawing.hwire(cell, "m2", pins["main"], riser, plan.main_y)
    supplies(drawing, cell, plan, width)
    return cell, pins


def enable_cell(drawing, plan, width):
    """The enb inverter, in place of the dummy at the array's lower left corner."""
    cell = drawing.layout.create_cell("ccro_enable")
    x = plan.origins[0]
    drains = device(drawing, cell, plan, ENABLE_N, x, "up")
    drain_join(drawing, cell, plan, ENABLE_N, drains, device(drawing, cell, plan, ENABLE_P, x, "none"))
    pad = gate(drawing, cell, ENABLE_N, x, N_BOTTOM - 0.18, plan.p_top + 0.18, plan.pad_y, ENABLE_P, plan)
    for drain in drains:
        drawing.via(cell, 1, drain, plan.bus_y)
    drawing.hwire(cell, "m2", drains[0], drains[-1] + ISLAND, plan.bus_y)
    supplies(drawing, cell, plan, width)
    return cell, {"en": pad, "enb": drains[0]}


# ---------------------------------------------------------------- core
# Node wiring has the same shape for every node. Each column holds its three
# metal3 node tracks and the main-input riser of its cells. Each row holds
# its five metal4 main-input jumpers, all equally long, in three lanes, so
# that no two jumpers of one lane overlap. Grounded shields lie between all
# of them, so that a node couples to another node only where their wires
# cross or inside a cell, and that in the same way for every node. Output
# bus, coupling line and main-input line have one length in every cell.
TRACK_PITCH = 1.60     # node wire to node wire, a grounded shield halfway

# lane of each stage's jumper, and whether its stub grows past the source
# (True) or past the destination (False)
LANE_OF = {0: 0, 2: 0, 1: 1, 3: 1, 4: 2}


def build():
    drawing = Drawing()
    plan = stage_plan(drawing)
    layout = drawing.layout
    top = layout.create_cell("ccro")

    # The riser, tracks and shields run over the devices. Every cell is
    # alike below them, so each track crosses the same structures in every
    # row it passes. The tracks keep clear of the drain joins, where the
    # landing of the output via would leave a notch.
    drains = [origin + strip for origin, spec in zip(plan.origins, (MAIN_N, COUPLE_N, RESET_N))
              for strip in drawing.device(spec)["strips"][1::2]]
    for step in range(40):
        riser_x = snap(plan.origins[0] + 0.05 * step)
        track_x = [snap(riser_x + TRACK_PITCH * (slot + 1)) for slot in range(RINGS)]
        if all(abs(track - drain) > 0.45 for track in track_x for drain in drains):
            break
    else:
        raise SystemExit("no track grid stays clear of the drain joins")
    cell_width = snap(max(track_x[-1] + TRACK_PITCH, plan.devices_end + 0.40))
    # Lanes lie where no in-cell line runs below them: over the nmos, over
    # the pmos and above it, each between two metal4 shields.
    lanes = [snap(N_BOTTOM - 0.10), snap(plan.bus_y + 1.15), snap(plan.height - 1.00)]
    shield_y = [0.0, snap(lanes[0] + 1.00), snap(lanes[1] - 1.00), snap(lanes[1] + 1.00), plan.height]
    shield_x = [snap(riser_x + TRACK_PITCH * (slot + 0.5)) for slot in range(RINGS + 1)]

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
    enable, enable_pins = enable_cell(drawing, plan, cell_width)
    stages = {driven: stage_cell(drawing, plan, f"ccro_stage{'_reset' if driven else ''}", "stage", cell_width,
                                 track_x[-1] + LANDING / 2, riser_x, driven) for driven in (False, True)}

    # Every jumper runs two cells from its riser toward its source and on
    # past it, or back past the riser for a hop of one cell.
    jumper = 2 * cell_width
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
                drawing.place(top, enable if (row, column) == (0, 0) else dummy, x0, origin, mirror)
                continue
            driven = RESET_DRIVEN[ring] == stage
            cell, pins = stages[driven]
            drawing.place(top, cell, x0, origin, mirror)
            far = x0 + track_x[-1]

            # output bus up to the node's own track
            own = track[(ring, stage)]
            drawing.stack(top, own, at(plan.bus_y), 1, 2)
            reach[(ring, stage)].append(at(plan.bus_y))

            # coupling input from ring m-1 of the same column, in metal2
            source = track[((ring - 1) % RINGS, stage)]
            pad = x0 + pins["couple"]
            drawing.via(top, 1, pad, at(plan.pad_y))
            drawing.hwire(top, "m2", pad, far, at(plan.pad_y))
            drawing.via(top, 2, source, at(plan.pad_y))
            reach[((ring - 1) % RINGS, stage)].append(at(plan.pad_y))

            # main input from stage s-1 of the same ring: riser and jumper
            source = track[(ring, (stage - 1) % STAGES)]
            riser = x0 + riser_x
            lane = at(lanes[LANE_OF[stage]])
            drawing.via(top, 2, riser, at(plan.main_y))
            drawing.vwire(top, "m3", riser, at(lanes[0]), at(lanes[-1]), LINE)
            drawing.via(top, 3, riser, lane)
            drawing.via(top, 3, source, lane)
            reach[(ring, (stage - 1) % STAGES)].append(lane)
            if abs(source - riser) > cell_width * 1.5:
                ends = (min(source, riser), max(source, riser))
            elif source > riser:
                ends = (source - jumper, source)
            else:
                ends = (source, source + jumper)
            drawing.hwire(top, "m4", ends[0], ends[1], lane, LINE)

            if driven:
                point = (x0 + pins["reset"], at(plan.reset_pad_y))
                drawing.via(top, 1, *point)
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
        drawing.vwire(top, "m3", x, low, high, LINE)
        drawing.pin(top, "m3", x, high, f"n_r{ring}_s{stage}")

    # Shields: metal3 between the node tracks of every column, down to each
    # vssa rail, and metal4 between the lanes of every row, tied to the
    # metal3 shields where they cross. A node wire then couples to ground
    # and not to its neighbour, whatever that neighbour carries.
    vssa_rails = [row * plan.height for row in range(0, len(rows) + 1, 2)]
    shield_columns = [column * cell_width + x for column in range(len(columns)) for x in shield_x]
    for x in shield_columns:
        drawing.vwire(top, "m3", x, 0, height, LINE)
        for y in vssa_rails:
            drawing.stack(top, x, y, 1, 2)
    for row, ring in enumerate(rows):
        mirror = row % 2 == 1
        origin = row * plan.height + (plan.height if mirror else 0)
        for y in shield_y:
            y = origin - y if mirror else origin + y
            drawing.hwire(top, "m4", -STRAP_SPACE / 2 + LANDING, width, y, LINE)
            for x in shield_columns:
                drawing.via(top, 3, x, y)

    # enb in metal2, up a spine left of the array and along each driven row
    # under the reset pads, clear of the node wires
    enb = (enable_pins["enb"], plan.bus_y)
    spine = -STRAP_SPACE / 2
    drawing.hwire(top, "m2", enb[0], spine, enb[1])
    drawing.vwire(top, "m2", spine, enb[1], max(y for _, y in enb_points))
    for x, y in enb_points:
        drawing.hwire(top, "m2", spine, x, y)
    drawing.via(top, 1, enable_pins["en"], plan.pad_y)
    drawing.square(top, "m2", enable_pins["en"], plan.pad_y, ISLAND)
    drawing.pin(top, "m2", enable_pins["en"], plan.pad_y, "en")

    # Supply straps beyond both edges: vssa on the left, vddo on the right.
    bottom = 0.0
    rails = [(row * plan.height, "vssa" if row % 2 == 0 else "vddo") for row in range(len(rows) + 1)]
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
