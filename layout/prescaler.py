import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2)}
WIRE = 0.3
# a lone via pad must still meet the 0.144 um2 minimum area
PAD = 0.39
RAIL = 2.0

# device lattice: rings of neighbouring transistors abut
COLUMN = 6.3
ROW = 6.71
TILE = 2 * COLUMN

# rows, from the vss rail up
Y_TAIL = 15.0
Y_CLOCK = Y_TAIL + ROW
Y_TRACK = Y_CLOCK + ROW
Y_HOLD = Y_TRACK + ROW
# resistor bodies start where their implant clears the transistors' by 0.5 um
Y_TAIL_RES = Y_TAIL - 11.94
Y_LOAD_RES = Y_HOLD + 4.89
Y_BUS = [Y_LOAD_RES + 0.6 * (index + 1) for index in range(4)]
Y_VCC = Y_LOAD_RES + 4.6
TOP = Y_VCC + RAIL

# channel tracks below each row
SHORT = Y_TRACK - 1.9
LONG = [Y_TRACK - 2.5, Y_TRACK - 3.1]
CROSS_LEFT = Y_HOLD - 1.9
CROSS_RIGHT = Y_HOLD - 2.6
LOWER_INPUT = Y_CLOCK - 1.9
CLOCK_DROP = Y_CLOCK - 1.9
TRUNK = {"clock_p": Y_CLOCK - 2.6, "clock_n": Y_CLOCK - 3.3}
IREF = Y_TAIL - 1.9


def nm(value):
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("prescaler")
        self.devices = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def hline(self, metal, x1, x2, y, width=WIRE):
        self.box(METAL[metal], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vline(self, metal, x, y1, y2, width=WIRE):
        self.box(METAL[metal], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, low, high):
        for metal in range(low, high + 1):
            self.box(METAL[metal], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for metal in range(low, high):
            self.box(VIA[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def label(self, metal, text, x1, y1, x2, y2):
        self.box(PIN[metal], x1, y1, x2, y2)
        centre = db.Point(nm((x1 + x2) / 2), nm((y1 + y2) / 2))
        self.top.shapes(self.layer(PIN[metal])).insert(db.Text(text, db.Trans(centre)))

    def place(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            values = {k: (v if isinstance(v, int) else str(v)) for k, v in params.items()}
            self.devices[key] = self.layout.create_cell(name, "SG13_dev", values)
        cell = self.devices[key]
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))
        return Pins(self.layout, cell, x, y)


class Pins:
    """Terminal boxes of a placed kit device, in the top cell's um."""

    def __init__(self, layout, cell, x, y):
        def boxes(spec):
            index = layout.find_layer(*spec)
            found = [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]
            return sorted(((b.left * layout.dbu + x, b.bottom * layout.dbu + y,
                            b.right * layout.dbu + x, b.top * layout.dbu + y) for b in found),
                          key=lambda b: b[1])
        pins = boxes(PIN[1])
        self.low, self.high = pins[0], pins[-1]
        emitter = boxes(METAL[2])
        self.emitter = emitter[0] if emitter else None

    @staticmethod
    def middle(box):
        return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2

    # an npn13G2 has its collector bar above the emitter and its base bar below
    @property
    def collector(self):
        return self.high

    @property
    def base(self):
        return self.low


def npn(drawing, x, y, fingers=1):
    """An npn13G2 whose emitter fingers are centred on x."""
    origin = x - 0.925 * (fingers - 1)
    return drawing.place("npn13G2", origin, y, Nx=fingers)


def resistor(drawing, x, y, width, length):
    """An rppd centred on x whose body starts at y; returns (bottom contact, top contact)."""
    pins = drawing.place("rppd", x - width / 2, y, w=f"{width}u", l=f"{length}u", b=0)
    return pins.low, pins.high


def collector_to(drawing, device, x, metal=3):
    """The collector bar carried sideways on metal1 to a via stack at x."""
    left, bottom, right, top = device.collector
    y = (bottom + top) / 2
    drawing.box(METAL[1], min(x - WIRE / 2, left), bottom, max(x + WIRE / 2, right), top)
    drawing.via(x, y, 1, metal)
    return y


def base_down(drawing, device, x, y, metal=2):
    """A metal1 stub from the base bar at x down to a via stack at y."""
    drawing.vline(1, x, device.base[1] + 0.1, y)
    drawing.via(x, y, 1, metal)


def emitter_via(drawing, device, x):
    y = Pins.middle(device.emitter)[1]
    drawing.via(x, y, 2, 3)
    return y


def tail(drawing, centre):
    """Tail sink under the clock or lower pair, its collector up to that pair's emitters."""
    sink = npn(drawing, centre, Y_TAIL, 3)
    bottom, top = resistor(drawing, centre, Y_TAIL_RES, 3.0, 7.5)
    degenerate(drawing, sink, centre, top, bottom)
    base_down(drawing, sink, centre - 2.5, IREF, 5)
    drawing.via(centre, Y_CLOCK, 2, 3)
    y = (sink.collector[1] + sink.collector[3]) / 2
    drawing.via(centre, y, 1, 3)
    drawing.vline(3, centre, Y_CLOCK, y)


def degenerate(drawing, sink, x, top, bottom):
    """Emitter down to the resistor's top contact on metal2, bottom contact to the vss rail."""
    y_top = (top[1] + top[3]) / 2
    drawing.vline(2, x, Pins.middle(sink.emitter)[1], y_top)
    drawing.via(x, y_top, 1, 2)
    drawing.box(METAL[1], bottom[0], RAIL, bottom[2], bottom[3])


def load(drawing, x, net_x):
    """A 1 kohm collector load at x, its top contact on the vcc rail and its bottom carried to net_x."""
    bottom, top = resistor(drawing, x, Y_LOAD_RES, 1.0, 3.6)
    drawing.box(METAL[1], top[0], top[1], top[2], Y_VCC)
    y = (bottom[1] + bottom[3]) / 2
    drawing.box(METAL[1], min(net_x - WIRE / 2, bottom[0]), bottom[1], max(net_x + WIRE / 2, bottom[2]), bottom[3])
    drawing.via(net_x, y, 1, 3)
    return y


def pair_strip(drawing, left, right, y):
    drawing.box(METAL[2], left.emitter[0], y - WIRE, right.emitter[2], y + WIRE)


def output_pair(drawing, x_left, x_right, y, out_left, out_right, strip_x):
    """A pair with its collectors on the output lines and its joined emitters taken up at strip_x."""
    left, right = npn(drawing, x_left, y), npn(drawing, x_right, y)
    collector_to(drawing, left, out_left)
    collector_to(drawing, right, out_right)
    pair_strip(drawing, left, right, y)
    drawing.via(strip_x, y, 2, 3)
    return left, right


def clock_drop(drawing, device, x, net):
    base_down(drawing, device, x, CLOCK_DROP, 3)
    drawing.vline(3, x, CLOCK_DROP, TRUNK[net])
    drawing.via(x, TRUNK[net], 3, 4)


def latch(drawing, x0, clock_left, clock_right, long_out):
    """Master or slave latch; returns the x of its left and right outputs and of its inputs."""
    x_left, x_right = x0 + COLUMN / 2, x0 + 3 * COLUMN / 2
    centre = x0 + COLUMN
    out_left, out_right = x_left - 1.5, x_right + 1.5
    track_x, hold_x = x_left + 1.6, x_right - 1.6

    # loads and output lines
    top_left = load(drawing, x_left, out_left)
    top_right = load(drawing, x_right, out_right)

    # hold pair, cross-coupled through the channel below it
    hold_left, hold_right = output_pair(drawing, x_left, x_right, Y_HOLD, out_left, out_right, hold_x)
    base_down(drawing, hold_right, x_right, CROSS_LEFT)
    drawing.hline(2, out_left, x_right, CROSS_LEFT)
    drawing.via(out_left, CROSS_LEFT, 2, 3)
    base_down(drawing, hold_left, x_left, CROSS_RIGHT)
    drawing.hline(2, x_left, out_right, CROSS_RIGHT)
    drawing.via(out_right, CROSS_RIGHT, 2, 3)

    track_left, track_right = output_pair(drawing, x_left, x_right, Y_TRACK, out_left, out_right, track_x)

    # output lines run from the loads down to the channel below the track pair
    drawing.vline(3, out_left, top_left, long_out)
    drawing.vline(3, out_right, top_right, SHORT)
    drawing.via(out_left, long_out, 2, 3)
    drawing.via(out_right, SHORT, 2, 3)

    # clock pair, each base dropped to its trunk
    clock_track, clock_hold = npn(drawing, x_left, Y_CLOCK), npn(drawing, x_right, Y_CLOCK)
    y = collector_to(drawing, clock_track, track_x)
    drawing.vline(3, track_x, Y_TRACK, y)
    y = collector_to(drawing, clock_hold, hold_x)
    drawing.vline(3, hold_x, Y_HOLD, y)
    clock_drop(drawing, clock_track, x_left, clock_left)
    clock_drop(drawing, clock_hold, x_right, clock_right)
    pair_strip(drawing, clock_track, clock_hold, Y_CLOCK)

    tail(drawing, centre)
    return track_left, track_right, out_left, out_right


def gate(drawing, x0, long_out, upper_from_bus):
    """Upper and lower pairs of a cml gate; the right lower collector is the right output."""
    x_left, x_right = x0 + COLUMN / 2, x0 + 3 * COLUMN / 2
    centre = x0 + COLUMN
    out_left, out_right = x_left - 1.5, x_right + 1.5
    upper_x = x_left + 1.6

    top_left = load(drawing, x_left, out_left)
    top_right = load(drawing, x_right, out_right)

    upper_left, upper_right = output_pair(drawing, x_left, x_right, Y_TRACK, out_left, out_right, upper_x)

    lower_left, lower_right = npn(drawing, x_left, Y_CLOCK), npn(drawing, x_right, Y_CLOCK)
    y = collector_to(drawing, lower_left, upper_x)
    drawing.vline(3, upper_x, Y_TRACK, y)
    y_lower = collector_to(drawing, lower_right, out_right)
    pair_strip(drawing, lower_left, lower_right, Y_CLOCK)

    drawing.vline(3, out_left, top_left, long_out)
    drawing.vline(3, out_right, top_right, min(SHORT, y_lower))
    drawing.via(out_left, long_out, 2, 3)
    drawing.via(out_right, SHORT, 2, 3)

    # inputs from the bus come down inside the columns for the upper pair, outside them for the lower
    inputs = {}
    from_bus = [("lower_left", lower_left, x_left - 0.6, x_left, LOWER_INPUT),
                ("lower_right", lower_right, x_right + 0.6, x_right, LOWER_INPUT)]
    if upper_from_bus:
        from_bus += [("upper_left", upper_left, x_left + 0.6, x_left, SHORT),
                     ("upper_right", upper_right, x_right - 0.6, x_right, SHORT)]
    for name, device, x, stub_x, y_stub in from_bus:
        base_down(drawing, device, stub_x, y_stub)
        drawing.hline(2, stub_x, x, y_stub)
        drawing.via(x, y_stub, 2, 3)
        inputs[name] = (x, y_stub)

    tail(drawing, centre)
    return upper_left, upper_right, inputs, out_left, out_right


def bus(drawing, x_from, x_to, track, metal=2):
    """A line of the bus above the loads."""
    y = Y_BUS[track]
    drawing.hline(metal, x_from, x_to, y)


def drop_to_bus(drawing, x, y_low, track, metal):
    y = Y_BUS[track]
    drawing.vline(3, x, y_low, y)
    drawing.via(x, y, min(metal, 3), max(metal, 3))


def connect(drawing, source_x, sink, sink_x, y):
    """A channel line from an output line at source_x to a base stub at sink_x."""
    base_down(drawing, sink, sink_x, y)
    drawing.hline(2, source_x, sink_x, y)


def sink_resistors(drawing, upper, lower, centre, width):
    """Degeneration and reference stubs of two stacked follower sinks, their resistors side by side."""
    offset = width / 2 + 0.5
    bottom_upper, top_upper = resistor(drawing, centre - offset, Y_TAIL_RES, width, 7.5)
    bottom_lower, top_lower = resistor(drawing, centre + offset, Y_TAIL_RES, width, 7.5)

    # the upper sink's emitter passes over the lower sink on metal3
    y_emitter = emitter_via(drawing, upper, centre - 0.8)
    y_top = (top_upper[1] + top_upper[3]) / 2
    drawing.vline(3, centre - 0.8, y_emitter, y_top)
    drawing.via(centre - 0.8, y_top, 1, 3)
    drawing.box(METAL[1], bottom_upper[0], RAIL, bottom_upper[2], bottom_upper[3])
    degenerate(drawing, lower, centre + offset, top_lower, bottom_lower)

    base_down(drawing, upper, centre + 1.2, CLOCK_DROP, 3)
    drawing.vline(3, centre + 1.2, CLOCK_DROP, IREF)
    drawing.via(centre + 1.2, IREF, 3, 5)
    base_down(drawing, lower, centre - 1.6, IREF, 5)


def collectors_to_vcc(drawing, left, right, x_left, x_right):
    for device, x in ((left, x_left - 1.5), (right, x_right + 1.5)):
        y = collector_to(drawing, device, x)
        drawing.vline(3, x, y, Y_VCC + RAIL / 2)


def build():
    drawing = Drawing()
    x = 0.0

    # reference diode at the far left
    reference_x = x + COLUMN / 2
    reference = npn(drawing, reference_x, Y_TAIL)
    bottom, top = resistor(drawing, reference_x + 0.5, Y_TAIL_RES, 1.0, 7.5)
    degenerate(drawing, reference, reference_x + 0.5, top, bottom)
    stub_x = reference_x - 0.6
    base_down(drawing, reference, stub_x, IREF, 5)
    y = collector_to(drawing, reference, reference_x - 1.5, 1)
    drawing.vline(1, reference_x - 1.5, y, IREF)
    drawing.hline(1, reference_x - 1.5, stub_x, IREF)
    x += COLUMN

    # clock followers, where the input enters
    x_left, x_right, centre = x + COLUMN / 2, x + 3 * COLUMN / 2, x + COLUMN
    follower_p, follower_n = npn(drawing, x_left, Y_TRACK), npn(drawing, x_right, Y_TRACK)
    collectors_to_vcc(drawing, follower_p, follower_n, x_left, x_right)
    base_down(drawing, follower_p, x_left, SHORT)
    drawing.hline(2, WIRE / 2, x_left, SHORT)
    drawing.label(2, "in_p", 0.0, SHORT - WIRE / 2, WIRE, SHORT + WIRE / 2)
    base_down(drawing, follower_n, x_right, LONG[0])
    drawing.hline(2, WIRE / 2, x_right, LONG[0])
    drawing.label(2, "in_n", 0.0, LONG[0] - WIRE / 2, WIRE, LONG[0] + WIRE / 2)

    sink_p = npn(drawing, centre, Y_CLOCK, 3)
    sink_n = npn(drawing, centre, Y_TAIL, 3)
    y_p = emitter_via(drawing, follower_p, x_left)
    y_sink = collector_to(drawing, sink_p, x_left)
    drawing.vline(3, x_left, y_p, TRUNK["clock_p"])
    drawing.via(x_left, TRUNK["clock_p"], 3, 4)
    y_n = emitter_via(drawing, follower_n, x_right)
    y_sink = collector_to(drawing, sink_n, x_right)
    drawing.vline(3, x_right, y_n, min(TRUNK["clock_n"], y_sink))
    drawing.via(x_right, TRUNK["clock_n"], 3, 4)

    sink_resistors(drawing, sink_p, sink_n, centre, 3.0)
    x += TILE

    # g3, m3, s3, g1 and the four latches up to the output, each feeding the next through the channel
    # below the track row; s3 feeds g1 straight, every other stage crossed
    stages = {}
    sources, long_in = None, None
    for index, name in enumerate(["g3", "m3", "s3", "g1", "m1", "s1", "m2", "s2"]):
        long_out = LONG[index % 2]
        if name.startswith("g"):
            left, right, inputs, out_left, out_right = gate(drawing, x, long_out, name == "g3")
            stages[name] = inputs
        else:
            clocks = ("clock_p", "clock_n") if name.startswith("m") else ("clock_n", "clock_p")
            left, right, out_left, out_right = latch(drawing, x, *clocks, long_out)
        if name == "g1":
            connect(drawing, sources[0], left, x + COLUMN / 2, long_in)
            connect(drawing, sources[1], right, x + 3 * COLUMN / 2, SHORT)
        elif sources:
            connect(drawing, sources[1], left, x + COLUMN / 2, SHORT)
            connect(drawing, sources[0], right, x + 3 * COLUMN / 2, long_in)
        sources, long_in = (out_left, out_right), long_out
        x += TILE
    s2_outputs = sources

    # q2 followers, their sinks below them
    x_left, x_right, centre = x + COLUMN / 2, x + 3 * COLUMN / 2, x + COLUMN
    q2_p, q2_n = npn(drawing, x_left, Y_TRACK), npn(drawing, x_right, Y_TRACK)
    connect(drawing, sources[1], q2_p, x_left, SHORT)
    connect(drawing, sources[0], q2_n, x_right, long_in)
    collectors_to_vcc(drawing, q2_p, q2_n, x_left, x_right)
    q2_sink_p = npn(drawing, centre, Y_CLOCK, 2)
    q2_sink_n = npn(drawing, centre, Y_TAIL, 2)
    emitter_via(drawing, q2_p, x_left)
    y_sink = collector_to(drawing, q2_sink_p, x_left)
    drawing.vline(3, x_left, y_sink, Y_BUS[2])
    drawing.via(x_left, Y_BUS[2], 2, 3)
    emitter_via(drawing, q2_n, x_right)
    y_sink = collector_to(drawing, q2_sink_n, x_right)
    drawing.vline(3, x_right, y_sink, Y_BUS[3])
    drawing.via(x_right, Y_BUS[3], 2, 3)
    sink_resistors(drawing, q2_sink_p, q2_sink_n, centre, 2.0)
    x += TILE
    width = x

    # bus: q2_low to both gates' lower pairs on metal2, mc in from the left and out to the right on metal4
    g3_upper_left, g3_upper_right, g3_lower_left, g3_lower_right = (stages["g3"][key] for key in (
        "upper_left", "upper_right", "lower_left", "lower_right"))
    g1_lower_left, g1_lower_right = stages["g1"]["lower_left"], stages["g1"]["lower_right"]
    for (x_in, y_in), track, metal in (
            (g3_upper_left, 0, 4), (g3_upper_right, 1, 4), (g3_lower_left, 2, 2), (g3_lower_right, 3, 2),
            (g1_lower_left, 3, 2), (g1_lower_right, 2, 2)):
        drop_to_bus(drawing, x_in, y_in, track, metal)
    bus(drawing, g3_lower_left[0], x_left, 2)
    bus(drawing, g3_lower_right[0], x_right, 3)
    bus(drawing, WIRE / 2, g3_upper_left[0], 0, 4)
    bus(drawing, WIRE / 2, g3_upper_right[0], 1, 4)
    drop_to_bus(drawing, s2_outputs[0], Y_HOLD, 2, 4)
    drop_to_bus(drawing, s2_outputs[1], Y_HOLD, 3, 4)
    bus(drawing, s2_outputs[0], width - WIRE / 2, 2, 4)
    bus(drawing, s2_outputs[1], width - WIRE / 2, 3, 4)
    for text, track, x_pin in (("mc_p", 0, 0.0), ("mc_n", 1, 0.0), ("out_p", 2, width - WIRE),
                               ("out_n", 3, width - WIRE)):
        y = Y_BUS[track]
        drawing.label(4, text, x_pin, y - WIRE / 2, x_pin + WIRE, y + WIRE / 2)

    # clock trunks and the reference line
    for net, y in TRUNK.items():
        drawing.hline(4, COLUMN + COLUMN / 2, width - COLUMN / 2, y)
    drawing.hline(5, 0.3, width - 1.0, IREF, 0.6)
    drawing.label(5, "iref_cml", 0.0, IREF - WIRE, 0.6, IREF + WIRE)

    # rails on metal1 to metal3, and substrate ties under vss
    for y0, name in ((0.0, "vss"), (Y_VCC, "vcc")):
        for metal in (1, 2, 3):
            drawing.box(METAL[metal], 0.0, y0, width, y0 + RAIL)
        step = 0.6
        count = int((width - 1.0) / step)
        for index in range(count):
            xv = 0.5 + index * step
            for row in (0.5, 1.0, 1.5):
                drawing.box(VIA[1], xv - 0.095, y0 + row - 0.095, xv + 0.095, y0 + row + 0.095)
                drawing.box(VIA[2], xv - 0.095, y0 + row - 0.095, xv + 0.095, y0 + row + 0.095)
        drawing.label(2, name, 0.0, y0, 1.0, y0 + RAIL)
    for index in range(int(width / COLUMN)):
        drawing.place("ptap1", index * COLUMN + 2.65, 0.5, w="1u", l="1u")

    drawing.box((189, 0), 0.0, 0.0, width, TOP)
    return drawing


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "prescaler.gds")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing = build()
    drawing.layout.write(output)


if __name__ == "__main__":
    main()
