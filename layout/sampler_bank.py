import argparse
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path
from types import SimpleNamespace

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
KLAYOUT = KIT / "libs.tech/klayout"
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

# the kit's pycell library writes and removes fixed file names in the temporary folder, so two builds at once
# (two layout faults) remove each other's files; each build takes a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="sampler_bank_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import klayout.lay as lay
import sg13g2_pycell_lib  # registers the SG13_dev pcells

FIXED_CELLS = KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
COLOURS = KLAYOUT / "tech/sg13g2.lyp"
GRID = 0.005

# layers
ACTIV = (1, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

# via arrays keep the 0.29 um spacing that arrays of three or more need
VIA_SIZE = 0.19
VIA_PITCH = 0.48
VIA_MARGIN = 0.05
MIN_AREA = 0.16

# sampler cell
WIDTH = 34.0
TRACK_GAP = 0.4
COLUMN_PITCH = 7.0
FIRST_COLUMN = 4.0
# odd rows move right so that stubs from the rows above and below a channel never share an x
STAGGER = 2.5
SIGNAL = 0.3
# widths below assume 1 mA/um in Metal1 to Metal5
BIASED = 0.8  # up to 0.75 mA average in a switched branch
WIDE = 1.5  # 1.5 mA master tail, 1 mA into the two followers' collectors
BAR = 1.6  # 3.2 mA per sampler, shared by the stacks along the bar
# 26 mA for the bank, and a Metal5 plate over 30 um wide would need slits
RAIL = 29.5

# npn13G2 from sg13g2_pr.gds, about its centre
C_BOX = (-0.975, 1.02, 0.975, 1.26)
B_BOX = (-0.925, -1.25, 0.925, -1.01)
E_STRIP = (-0.35, 0.35)
NPN_BOTTOM = -3.33
NPN_TOP = 3.78
NPN_RIGHT = 3.35
C_STUB = 0.55
B_STUB = 0.5
E_STUB = -0.5

# bank
ORDER = [0, 7, 1, 6, 2, 5, 3, 4]
# the data line is fed through this gap between slots 3 and 4
FEED_GAP = 3.0


def snap(value):
    return math.floor(value / GRID + 0.5) * GRID


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    cell.shapes(layout.layer(*layer)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def metal(cell, level, x1, y1, x2, y2):
    box(cell, METAL[level], x1, y1, x2, y2)


def cuts(cell, level, x1, y1, x2, y2):
    def starts(low, high):
        count = max(1, int((high - low - 2 * VIA_MARGIN - VIA_SIZE) // VIA_PITCH) + 1)
        span = (count - 1) * VIA_PITCH + VIA_SIZE
        first = snap((low + high - span) / 2)
        return [first + i * VIA_PITCH for i in range(count)]

    for x in starts(*sorted((x1, x2))):
        for y in starts(*sorted((y1, y2))):
            box(cell, VIA[level], x, y, x + VIA_SIZE, y + VIA_SIZE)


def stack(cell, bottom, top, x1, y1, x2, y2):
    metal(cell, bottom, x1, y1, x2, y2)
    metal(cell, top, x1, y1, x2, y2)

    # a pad inside the stack grows upright to the 0.144 um2 minimum area
    middle = (y1 + y2) / 2
    half = max(y2 - y1, MIN_AREA / (x2 - x1)) / 2
    for level in range(bottom + 1, top):
        metal(cell, level, x1, middle - half, x2, middle + half)
    for level in range(bottom, top):
        cuts(cell, level, x1, y1, x2, y2)


def label(cell, level, name, x, y):
    layout = cell.layout()
    box(cell, (METAL[level][0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(layout.layer(METAL[level][0], 25)).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(snap(x), snap(y))))


class Channel:
    """Horizontal Metal3 tracks between two rows, listed bottom to top."""

    def __init__(self, bottom, nets):
        self.y = {}
        self.width = {}
        self.reach = {}
        y = bottom + TRACK_GAP
        for net, width in nets:
            self.y[net] = y + width / 2
            self.width[net] = width
            y += width + TRACK_GAP
        self.top = y

    def span(self, net):
        return self.y[net] - self.width[net] / 2, self.y[net] + self.width[net] / 2

    def touch(self, net, x1, x2):
        low, high = self.reach.get(net, (x1, x2))
        self.reach[net] = (min(low, x1), max(high, x2))

    def draw(self, cell):
        for net, (x1, x2) in self.reach.items():
            low, high = self.span(net)
            metal(cell, 3, x1, low, x2, high)


def tap(cell, channel, net, level, x, width, y_start):
    """A wire on `level` from a terminal at y_start to the net's track, with vias up to Metal3."""
    low, high = channel.span(net)
    x1, x2 = x - width / 2, x + width / 2
    metal(cell, level, x1, min(y_start, low), x2, max(y_start, high))
    stack(cell, level, 3, x1, low, x2, high)
    channel.touch(net, x1, x2)


def strap(cell, net, x, width, channels, y_end=None):
    """A Metal4 wire joining the net's tracks in several channels."""
    x1, x2 = x - width / 2, x + width / 2
    ends = []
    for channel in channels:
        low, high = channel.span(net)
        cuts(cell, 3, x1, low, x2, high)
        channel.touch(net, x1, x2)
        ends += [low, high]
    if y_end is not None:
        ends.append(y_end)
    metal(cell, 4, x1, min(ends), x2, max(ends))


def hbt(cell, npn, x, y, collector, base, emitter, below, above):
    place(cell, npn, x, y)
    tap(cell, above, collector, 1, x + C_STUB, BIASED, y + C_BOX[1])
    tap(cell, below, base, 1, x + B_STUB, SIGNAL, y + B_BOX[3])
    tap(cell, below, emitter, 2, x + E_STUB, BIASED, y)


def rppd(layout, cell, width, length, x, y):
    """An rppd whose body spans x..x+width and y..y+length; returns its bottom and top terminals."""
    device = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "b": 0})
    place(cell, device, x, y)
    bottom = (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13)
    top = (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)
    return bottom, top


def nmos(layout, cell, width, fingers, x, y, vss_top, drain_height):
    """An nmos with its sources taken down to the VSS bar, gates joined below and drains joined above.

    Returns the gate contact's centre and the drain bar."""
    finger = width / fingers
    device = layout.create_cell("nmos", "SG13_dev", {"w": f"{width}u", "l": "0.5u", "ng": fingers})
    place(cell, device, x, y)
    stripes = [x + 0.07 + 0.88 * k for k in range(fingers + 1)]

    for stripe in stripes[::2]:
        metal(cell, 1, stripe, vss_top - 0.1, stripe + 0.16, y + 0.1)

    # the drain bar clears the source stripes' ends by 0.3 um
    bar_low = y + finger + 0.3
    for stripe in stripes[1::2]:
        metal(cell, 1, stripe, y + finger - 0.1, stripe + 0.16, bar_low + 0.1)
    drain = (stripes[1], bar_low, stripes[-2] + 0.16, bar_low + drain_height)
    metal(cell, 1, *drain)

    # gates joined by a poly bar below the channel, contacted to the left of the device
    box(cell, GATPOLY, x - 0.95, y - 0.5, stripes[-1] - 0.11, y - 0.18)
    gate = (x - 0.67, y - 0.34)
    box(cell, CONT, gate[0] - 0.08, gate[1] - 0.08, gate[0] + 0.08, gate[1] + 0.08)
    metal(cell, 1, gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, gate[1] + 0.15)
    return gate, drain


def rails(cell, x1, x2, vss, vcc):
    metal(cell, 5, x1, vss[0], x2, vss[0] + RAIL)
    metal(cell, 5, x1, vcc[1] - RAIL, x2, vcc[1])


def draw_sampler(layout, npn):
    cell = layout.create_cell("sampler")

    # VSS bar with its substrate tie
    vss = (0.3, 0.3 + BAR)
    box(cell, PSD, 0, 0.2, WIDTH, 1.3)
    box(cell, ACTIV, 0.15, 0.4, WIDTH - 0.15, 0.9)
    for k in range(1, int(WIDTH / 0.5) - 1):
        box(cell, CONT, 0.17 + 0.5 * k, 0.57, 0.33 + 0.5 * k, 0.73)
    metal(cell, 1, 0, vss[0], WIDTH, vss[1])
    for x in (2.0, 9.0, 15.0, 27.0):
        stack(cell, 1, 5, x - BAR / 2, vss[0], x + BAR / 2, vss[1])

    # rows and channels, bottom to top
    bias = Channel(vss[1], [("NBIAS", SIGNAL), ("VDD", SIGNAL)])
    clock_landing = bias.top + 0.15
    y_a = clock_landing + 0.15 + 0.3 - NPN_BOTTOM
    tails = Channel(y_a + NPN_TOP + 0.4, [("tailm", WIDE), ("ckps", BIASED), ("ckns", BIASED),
                                          ("tails", BIASED), ("VCC", WIDE)])
    y_b = tails.top + 0.3 - NPN_BOTTOM
    master = Channel(y_b + NPN_TOP, [("DP", SIGNAL), ("DN", SIGNAL), ("trackm", BIASED), ("holdm", BIASED),
                                     ("tracks", BIASED), ("holds", BIASED), ("mp", BIASED), ("mn", BIASED)])
    y_c = master.top + 0.3 - NPN_BOTTOM
    latch = Channel(y_c + NPN_TOP, [("mp", BIASED), ("mn", BIASED), ("tracks", BIASED), ("holds", BIASED),
                                    ("QP", BIASED), ("QN", BIASED)])
    y_d = latch.top + 0.3 - NPN_BOTTOM
    load = Channel(y_d + NPN_TOP, [("QN", BIASED), ("QP", BIASED), ("mp", BIASED), ("mn", BIASED)])
    y_e = load.top + 0.43 + 0.2
    y_f = y_e + 2.6
    vcc = (y_f + 1.3, y_f + 1.3 + BAR)
    height = vcc[1] + 0.3

    for net in ("NBIAS", "VDD"):
        bias.touch(net, 0, WIDTH)
    for net in ("DP", "DN"):
        master.touch(net, 0, WIDTH)

    # tails, below the clock pairs that they feed
    gate, drain = nmos(layout, cell, 30, 6, 4.5, 4.6, vss[1], WIDE)
    tap(cell, bias, "NBIAS", 1, gate[0], SIGNAL, gate[1])
    tap(cell, tails, "tailm", 1, 6.95, WIDE, drain[1])
    gate, drain = nmos(layout, cell, 14, 2, 12.4, 4.6, vss[1], BIASED)
    tap(cell, bias, "NBIAS", 1, gate[0], SIGNAL, gate[1])
    tap(cell, tails, "tails", 1, 13.4, BIASED, drain[1])

    # clock followers, each with its load resistor on the left joined to the emitter on Metal1
    clock_x = {}
    for name, x, emitter in (("P", 21.5, "ckps"), ("N", 30.0, "ckns")):
        place(cell, npn, x, y_a)
        tap(cell, tails, "VCC", 1, x + C_STUB, BIASED, y_a + C_BOX[1])
        tap(cell, tails, emitter, 2, x + E_STUB, BIASED, y_a)
        bottom, top = rppd(layout, cell, 0.5, 5.5, x - 4.6, y_a - 5.78)
        metal(cell, 1, bottom[0], vss[1] - 0.1, bottom[2], bottom[3])
        metal(cell, 1, top[0], y_a - 0.3, x + E_STRIP[0] + 0.15, y_a + 0.3)

        # clock input straight up from the bottom edge, the same for both halves
        x_clock = x + B_STUB
        metal(cell, 1, x_clock - SIGNAL / 2, clock_landing - SIGNAL / 2, x_clock + SIGNAL / 2, y_a + B_BOX[3])
        stack(cell, 1, 4, x_clock - SIGNAL / 2, clock_landing - SIGNAL / 2, x_clock + SIGNAL / 2,
              clock_landing + SIGNAL / 2)
        metal(cell, 4, x_clock - SIGNAL / 2, 0, x_clock + SIGNAL / 2, clock_landing + SIGNAL / 2)
        clock_x[name] = x_clock

    # devices of the three npn rows: collector, base, emitter
    rows = [
        (y_b, 0, tails, master, [("trackm", "ckns", "tailm"), ("holdm", "ckps", "tailm"),
                                 ("tracks", "ckps", "tails"), ("holds", "ckns", "tails")]),
        (y_c, STAGGER, master, latch, [("mn", "DP", "trackm"), ("mp", "DN", "trackm"),
                                       ("mn", "mp", "holdm"), ("mp", "mn", "holdm")]),
        (y_d, 0, latch, load, [("QN", "mp", "tracks"), ("QP", "mn", "tracks"),
                               ("QN", "QP", "holds"), ("QP", "QN", "holds")]),
    ]
    for y, shift, below, above, devices in rows:
        for column, (collector, base, emitter) in enumerate(devices):
            x = FIRST_COLUMN + shift + column * COLUMN_PITCH
            hbt(cell, npn, x, y, collector, base, emitter, below, above)

        # pSD between neighbouring rings, which sit 0.3 um apart and must not leave a narrow gap
        for column in range(len(devices) - 1):
            x = FIRST_COLUMN + shift + column * COLUMN_PITCH
            box(cell, PSD, x + NPN_RIGHT - 0.1, y + NPN_BOTTOM, x + COLUMN_PITCH - NPN_RIGHT + 0.1, y + NPN_TOP)

    # latch loads: rmp rmn rsp rsn below, the common resistors rcm rcs above them
    loads = {}
    for name, width, length, x, net in (("rmp", 2, 0.97, 19.9, "mp"), ("rmn", 2, 0.97, 27.0, "mn"),
                                        ("rsp", 1, 0.99, 13.0, "QP"), ("rsn", 1, 0.99, 15.5, "QN")):
        bottom, top = rppd(layout, cell, width, length, x, y_e)
        stub = min(BIASED, width - 0.2)
        tap(cell, load, net, 1, (bottom[0] + bottom[2]) / 2, stub, bottom[1])
        loads[name] = top
    for name, width, length, x, parts in (("rcm", 12, 0.57, 18.0, ("rmp", "rmn")),
                                          ("rcs", 4, 0.53, 12.5, ("rsp", "rsn"))):
        bottom, top = rppd(layout, cell, width, length, x, y_f)
        for part in parts:
            metal(cell, 1, loads[part][0], loads[part][1], loads[part][2], bottom[3])
        metal(cell, 1, top[0], top[1], top[2], vcc[0] + 0.1)

    # VCC bar
    metal(cell, 1, 0, vcc[0], WIDTH, vcc[1])
    for x in (2.5, 8.5, 22.0, 32.5):
        stack(cell, 1, 5, x - BAR / 2, vcc[0], x + BAR / 2, vcc[1])

    # joins between channels, and the outputs up to the top edge
    strap(cell, "VCC", 32.5, WIDE, [tails], vcc[1])
    strap(cell, "tracks", 14.8, BIASED, [master, latch])
    strap(cell, "holds", 23.5, BIASED, [master, latch])
    strap(cell, "mp", 21.0, BIASED, [master, latch, load])
    strap(cell, "mn", 28.0, BIASED, [master, latch, load])
    strap(cell, "QP", 18.5, BIASED, [latch, load], height)
    strap(cell, "QN", 25.5, BIASED, [latch, load], height)

    for channel in (bias, tails, master, latch, load):
        channel.draw(cell)

    rails(cell, 0, WIDTH, vss, vcc)

    ports = {
        "DP": (3, 0.5, master.y["DP"]),
        "DN": (3, 0.5, master.y["DN"]),
        "NBIAS": (3, 0.5, bias.y["NBIAS"]),
        "VDD": (3, 0.5, bias.y["VDD"]),
        "CKP": (4, clock_x["P"], 0.15),
        "CKN": (4, clock_x["N"], 0.15),
        "QP": (4, 18.5, height - 0.2),
        "QN": (4, 25.5, height - 0.2),
        "VSS": (5, 1.0, 1.0),
        "VCC": (5, 1.0, height - 1.0),
    }
    for name, (level, x, y) in ports.items():
        label(cell, level, name, x, y)
    return cell, SimpleNamespace(ports=ports, master=master, bias=bias, vss=vss, vcc=vcc, height=height)


def draw_bank(layout, sampler, frame):
    cell = layout.create_cell("sampler_bank")
    ports, master, bias, vss, vcc = frame.ports, frame.master, frame.bias, frame.vss, frame.vcc
    left_of_gap = 4 * WIDTH
    for slot, index in enumerate(ORDER):
        x = slot * WIDTH + (FEED_GAP if slot >= 4 else 0)
        place(cell, sampler, x, 0)
        for name in ("CKP", "CKN", "QP", "QN"):
            level, px, py = ports[name]
            label(cell, level, f"{name[:-1]}{index}{name[-1]}", x + px, py)

    # the gap carries every line that runs through the row
    gap = (left_of_gap, left_of_gap + FEED_GAP)
    box(cell, PSD, gap[0], 0.2, gap[1], 1.3)
    box(cell, ACTIV, gap[0] + 0.15, 0.4, gap[1] - 0.15, 0.9)
    metal(cell, 1, gap[0], vss[0], gap[1], vss[1])
    metal(cell, 1, gap[0], vcc[0], gap[1], vcc[1])
    for channel, nets in ((bias, ("NBIAS", "VDD")), (master, ("DP", "DN"))):
        for net in nets:
            low, high = channel.span(net)
            metal(cell, 3, gap[0], low, gap[1], high)
    rails(cell, *gap, vss, vcc)

    # data line fed at its middle, as a pair up to the top edge
    centre = (gap[0] + gap[1]) / 2
    for net, x in (("DP", centre - 0.6), ("DN", centre + 0.6)):
        low, high = master.span(net)
        cuts(cell, 3, x - SIGNAL / 2, low, x + SIGNAL / 2, high)
        metal(cell, 4, x - SIGNAL / 2, low, x + SIGNAL / 2, frame.height)
        label(cell, 4, net, x, frame.height - 0.2)

    for name in ("NBIAS", "VDD", "VSS", "VCC"):
        level, x, y = ports[name]
        label(cell, level, name, x, y)
    return cell


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 380)


def main():
    parser = argparse.ArgumentParser(description="draw the sampler and the sampler bank")
    parser.add_argument("out", type=Path, help="folder for sampler.gds and sampler_bank.gds")
    parser.add_argument("--plot", type=Path, help="also save a picture of the bank as this PNG")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    fixed = db.Layout()
    fixed.read(str(FIXED_CELLS))
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(fixed.cell("npn13G2"))

    sampler, frame = draw_sampler(layout, npn)
    bank = draw_bank(layout, sampler, frame)

    args.out.mkdir(parents=True, exist_ok=True)
    for cell in (sampler, bank):
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(str(args.out / f"{cell.name}.gds"), options)

    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        plot(args.out / "sampler_bank.gds", args.plot)


if __name__ == "__main__":
    main()
