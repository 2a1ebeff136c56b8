# First integrator layout

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut above each metal: layer, size, space, enclosure by the metal below, by the metal above
VIAS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
        ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.10, 0.42)]
TOP_METAL_WIDTH = 1.64


# load the kit library
def load_kit():
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return pya.Library.library_by_name("SG13_dev")


# place one PCell instance, its origin at trans (a DTrans in um)
def place(cell, name, trans, **params):
    layout = cell.layout()
    variant = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if variant is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell.insert(pya.DCellInstArray(variant.cell_index(), trans))


# snap to the 5 nm grid, in database units
def grid(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2, trans=None):
    box = pya.DBox(x1, y1, x2, y2)
    if trans is not None:
        box = trans * box
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(pya.Box(grid(box.left), grid(box.bottom), grid(box.right), grid(box.top)))


# fill a box with cuts of one size, centred
def cuts(cell, layer, size, space, x1, y1, x2, y2, trans=None):
    def count(length):
        return max(1, int((length - size + 1e-6) // (size + space)) + 1)
    columns, rows = count(x2 - x1), count(y2 - y1)
    pitch = size + space
    left = grid((x1 + x2 - (columns - 1) * pitch - size) / 2) / 1000
    bottom = grid((y1 + y2 - (rows - 1) * pitch - size) / 2) / 1000
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size, trans)


# draw every metal from bottom to top over the box and the cuts between them
def via_stack(cell, bottom, top, x1, y1, x2, y2):
    low, high = METALS.index(bottom), METALS.index(top)
    grow = max(0, (TOP_METAL_WIDTH - min(x2 - x1, y2 - y1)) / 2)  # TopMetal1 only
    for metal in METALS[low:high + 1]:
        extra = grow if metal == "TopMetal1" else 0
        rect(cell, metal, x1 - extra, y1 - extra, x2 + extra, y2 + extra)
    for level in range(low, high):
        layer, size, space, below, above = VIAS[level]
        if METALS[level + 1] == "TopMetal1":
            above -= grow
        inset = max(below, above)
        cuts(cell, layer, size, space, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


# label a port: text on the metal's text layer, a small pin under it
def label(cell, metal, x, y, text):
    number, _ = LAYERS[metal]
    layout = cell.layout()
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, grid(x), grid(y)))
    cell.shapes(layout.layer(number, 2)).insert(pya.Box(grid(x - 0.1), grid(y - 0.1), grid(x + 0.1), grid(y + 0.1)))


# Amplifier

# place one nmosHV or pmosHV with upright fingers, strip 0 being a source
class Mos:

    def __init__(self, cell, kind, x, y, width, length, fingers):
        place(cell, kind, pya.DTrans(x, y), w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        self.x, self.y, self.length, self.fingers = x, y, length, fingers
        self.finger = round(width / fingers, 3)
        self.pitch = length + 0.38
        self.top = y + self.finger
        self.right = x + fingers * self.pitch + 0.30

    # left edges of the source (0) or drain (1) strips, 0.16 um wide
    def strips(self, parity):
        return [self.x + 0.07 + index * self.pitch for index in range(parity, self.fingers + 1, 2)]

    def gates(self):
        return [self.x + 0.34 + index * self.pitch for index in range(self.fingers)]


# place devices side by side, centred on x = 0, with y their bottom edge or, given top, their top edge
def mos_row(cell, kind, y, sizes, gap=1.0, top=False):
    widths = [fingers * (length + 0.38) + 0.30 for _, length, fingers in sizes]
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    devices = []
    for (width, length, fingers), extent in zip(sizes, widths):
        bottom = y - round(width / fingers, 3) if top else y
        devices.append(Mos(cell, kind, x, bottom, width, length, fingers))
        x += extent + gap
    return devices


# join the gates with a contacted poly bar, returning its Metal1 span
def gate_bar(cell, device, side):
    edge = device.top + 0.18 if side == "top" else device.y - 0.58
    gates = device.gates()
    rect(cell, "GatPoly", gates[0], edge, gates[-1] + device.length, edge + 0.40)
    for x in gates:
        middle = x + device.length / 2
        rect(cell, "Cont", middle - 0.08, edge + 0.12, middle + 0.08, edge + 0.28)
    return edge + 0.05, edge + 0.35


# drop vias from every strip of one parity onto a track
def strips_to_track(cell, devices, parity, track):
    for device in devices:
        for x in device.strips(parity):
            via_stack(cell, "Metal1", "Metal2", x + 0.08 - 0.145, track[0], x + 0.08 + 0.145, track[1])


# run every strip of one parity out to a rail
def strips_to_rail(cell, devices, parity, y):
    for device in devices:
        for x in device.strips(parity):
            rect(cell, "Metal1", x, device.y if y < device.y else device.top, x + 0.16, y)


# draw a Metal2 track over the devices, stretched to reach x values in extra
def track(cell, devices, span, extra=()):
    left = min([device.x for device in devices] + list(extra))
    right = max([device.right for device in devices] + list(extra))
    rect(cell, "Metal2", left, span[0], right, span[1])
    return left, right


# join Metal2 tracks with a 1 um Metal3 riser at x
def riser(cell, x, spans):
    low, high = min(span[0] for span in spans), max(span[1] for span in spans)
    rect(cell, "Metal3", x - 0.5, low, x + 0.5, high)
    for span in spans:
        via_stack(cell, "Metal2", "Metal3", x - 0.5, span[0], x + 0.5, span[1])


# place a cascode pair side by side, sources and drains on their own tracks, one gate bar
def cascode_pair(cell, kind, y, size, source_track, drain_track, bar_side, net):
    pair = mos_row(cell, kind, y, [size] * 2)
    strips_to_track(cell, pair, 0, source_track)
    strips_to_track(cell, pair, 1, drain_track)
    for device in pair:
        track(cell, [device], source_track)
        track(cell, [device], drain_track)
        bar = gate_bar(cell, device, bar_side)
    rect(cell, "Metal1", pair[0].gates()[0], bar[0], pair[1].gates()[-1] + pair[1].length, bar[1])
    label(cell, "Metal1", 0.0, sum(bar) / 2, net)
    return pair


def draw_int1_ota(layout):
    cell = layout.create_cell("int1_ota")
    rail_left, rail_right = -24.6, 24.6
    tap_left, tap_right = -23.0, 23.0

    # tie the substrate along a full-width rail
    def ptap(y):
        place(cell, "ptap1", pya.DTrans(tap_left, y), w=f"{tap_right - tap_left:g}u", l="0.6u")
        rect(cell, "Metal1", rail_left, y, rail_right, y + 0.6)
        via_stack(cell, "Metal1", "Metal3", rail_left, y, rail_left + 1.0, y + 0.6)
        return y, y + 0.6

    # Tie the well along a full-width rail. Keep every ntap1 at least 1 um wide, because the
    # PCell also draws nBuLay, which is too narrow for NBL.a on a thinner tap.
    def ntap(y):
        place(cell, "ntap1", pya.DTrans(tap_left, y), w=f"{tap_right - tap_left:g}u", l="1u")
        rect(cell, "Metal1", rail_left, y, rail_right, y + 1.0)
        via_stack(cell, "Metal1", "Metal3", rail_right - 1.0, y, rail_right, y + 1.0)
        return y, y + 1.0

    # lay VSS rails at both ends and on each side of the well, VDD rails inside it
    vss_bottom, vss_middle, vss_low, vss_top = ptap(0.0), ptap(29.8), ptap(103.8), ptap(141.6)
    vdd_low, vdd_high = ntap(46.6), ntap(101.36)

    # join each supply's rails up one edge on Metal3
    rect(cell, "Metal3", rail_left, 0.0, rail_left + 1.0, vss_top[1])
    rect(cell, "Metal3", rail_right - 1.0, vdd_low[0], rail_right, vdd_high[1])
    label(cell, "Metal1", 0.0, 0.3, "VSS")
    label(cell, "Metal1", 0.0, 47.1, "VDD")

    # Place the sinks as an ABBA quad on the bottom rail, so a linear gradient cancels and
    # their sources drop straight to VSS.
    snk_half = (48, 2, 4)
    sink_p1, sink_n1, sink_n2, sink_p2 = mos_row(cell, "nmosHV", 2.0, [snk_half] * 4)
    sinks = [sink_p1, sink_n1, sink_n2, sink_p2]
    strips_to_rail(cell, sinks, 0, vss_bottom[1] - 0.3)
    snkp_a, snkn_a = (5.0, 5.8), (9.0, 9.8)
    strips_to_track(cell, [sink_p1, sink_p2], 1, snkp_a)
    strips_to_track(cell, [sink_n1, sink_n2], 1, snkn_a)
    track(cell, sinks, snkp_a)
    track(cell, sinks, snkn_a)
    for device in sinks:
        cmc = gate_bar(cell, device, "top")
    rect(cell, "Metal1", sink_p1.gates()[0], cmc[0], sink_p2.gates()[-1] + sink_p2.length, cmc[1])
    label(cell, "Metal1", 0.0, sum(cmc) / 2, "CMC")

    # Stack the NMOS cascodes over the sinks, P side left and N side right, to keep snkp
    # and snkn short.
    snk_b, out_b = (17.6, 18.4), (25.0, 25.8)
    cascode_pair(cell, "nmosHV", 15.6, (104, 1, 8), snk_b, out_b, "top", "VBNC")

    # join sinks to cascodes
    riser(cell, -9.0, [snkp_a, snk_b])
    riser(cell, 9.0, [snkn_a, snk_b])

    # Put the PMOS cascodes at the foot of the well, next to the NMOS cascodes that share
    # OUTP and OUTN.
    nwell_bottom, nwell_top = 31.2, 103.0
    rect(cell, "NWell", tap_left - 0.8, nwell_bottom, tap_right + 0.8, nwell_top)
    fold_c, out_c = (35.0, 35.8), (42.0, 42.8)
    cascode_pair(cell, "pmosHV", 32.6, (104, 0.5, 8), fold_c, out_c, "bottom", "VBPC")

    # join the outputs
    riser(cell, -6.0, [out_b, out_c])
    riser(cell, 6.0, [out_b, out_c])
    label(cell, "Metal3", -6.0, 30.0, "OUTP")
    label(cell, "Metal3", 6.0, 30.0, "OUTN")

    # Cross the folding sources in a 2 x 2 common centroid, P over N on the left and N over P
    # on the right. The two rows face each other across one shared poly bar.
    src_half = (204, 2, 8)
    src_p1, src_n1 = mos_row(cell, "pmosHV", 48.6, [src_half] * 2, gap=3.0)
    src_n2, src_p2 = mos_row(cell, "pmosHV", 74.86, [src_half] * 2, gap=3.0)
    strips_to_rail(cell, [src_p1, src_n1], 0, vdd_low[1] - 0.5)
    strips_to_rail(cell, [src_n2, src_p2], 0, vdd_high[0] + 0.5)
    for device in (src_p1, src_n1):
        vbp = gate_bar(cell, device, "top")
    rect(cell, "Metal1", src_p1.gates()[0], vbp[0], src_n1.gates()[-1] + src_n1.length, vbp[1])
    label(cell, "Metal1", 0.0, sum(vbp) / 2, "VBP")
    fold_d, foldn_e, foldp_e = (60.0, 60.8), (84.0, 84.8), (90.0, 90.8)
    strips_to_track(cell, [src_p1, src_n1], 1, fold_d)
    track(cell, [src_p1], fold_d)
    track(cell, [src_n1], fold_d)
    strips_to_track(cell, [src_n2], 1, foldn_e)
    strips_to_track(cell, [src_p2], 1, foldp_e)
    track(cell, [src_n2], foldn_e, [3.0])
    track(cell, [src_p2], foldp_e, [-3.0])

    # Tie the well up both sides and down the middle of the sources too, because the 25.5 um
    # fingers leave their far ends over 20 um from the rails (LU.a). Cut the middle column
    # where the VBP bar crosses it, with 1.5 um of nBuLay space between the pieces (NBL.b).
    columns = [(tap_left, vdd_low[1] + 0.3, vdd_high[0] - 0.3), (tap_right - 1.0, vdd_low[1] + 0.3, vdd_high[0] - 0.3),
               (-0.5, vdd_low[1] + 0.3, 73.3), (-0.5, 75.6, vdd_high[0] - 0.3)]
    for left, bottom, top in columns:
        place(cell, "ntap1", pya.DTrans(left, bottom), w="1u", l=f"{top - bottom:g}u")
        rect(cell, "Metal1", left, bottom - 0.3, left + 1.0, top + 0.3)

    # Cross the input pair in a 2 x 2 common centroid, Min_p over Min_n on the right and Min_n
    # over Min_p on the left. Each row ends in tail quarters, so every input half sees the same
    # neighbours, and the rows are mirrored so that their gates face the tracks between them.
    tail_half, in_half = (40, 1, 4), (75, 0.7, 5)
    tail_quarter = (tail_half[0] / 2, tail_half[1], tail_half[2] // 2)
    row_sizes = [tail_quarter, in_half, in_half, tail_quarter]
    lower = mos_row(cell, "nmosHV", 120.8, row_sizes, top=True)
    upper = mos_row(cell, "nmosHV", 125.6, row_sizes)
    tail_1, in_p1, in_n1, tail_2 = lower
    tail_3, in_n2, in_p2, tail_4 = upper

    # tie the tail quarters to the nearer VSS rail
    strips_to_rail(cell, [tail_1, tail_2], 0, vss_low[1] - 0.3)
    strips_to_rail(cell, [tail_3, tail_4], 0, vss_top[0] + 0.3)

    # Give the lower row two fold tracks that cross at the centre, because its halves sit away
    # from their own risers. The upper row's halves sit under theirs and share one lane.
    tail_low, foldn_low, foldp_low = (118.4, 119.2), (115.4, 116.2), (112.4, 113.2)
    tail_up, fold_up = (127.2, 128.0), (130.2, 131.0)
    for devices, span in ((lower, tail_low), (upper, tail_up)):
        strips_to_track(cell, [devices[0], devices[3]], 1, span)
        strips_to_track(cell, devices[1:3], 0, span)
        track(cell, devices, span)
    strips_to_track(cell, [in_p1], 1, foldn_low)
    strips_to_track(cell, [in_n1], 1, foldp_low)
    strips_to_track(cell, [in_n2, in_p2], 1, fold_up)
    track(cell, [in_p1], foldn_low, [3.0])
    track(cell, [in_n1], foldp_low, [-3.0])
    track(cell, [in_n2], fold_up)
    track(cell, [in_p2], fold_up)
    riser(cell, 0.0, [tail_low, tail_up])

    # join the fold nodes of five rows, foldp left of the centre line and foldn right
    riser(cell, -2.5, [fold_c, fold_d, foldp_e, foldp_low, fold_up])
    riser(cell, 2.5, [fold_c, fold_d, foldn_e, foldn_low, fold_up])

    # Drop both rows' gate bars onto shared Metal2 tracks between them. Shift the lower row's
    # stubs toward the centre line and the upper row's away from it, to keep stubs of different
    # nets in one column apart.
    gate_tracks = {"INP": (121.8, 122.4), "VBN": (122.9, 123.5), "INN": (124.0, 124.6)}
    nets = {"VBN": [tail_1, tail_2, tail_3, tail_4], "INP": [in_p1, in_p2], "INN": [in_n1, in_n2]}
    for net, devices in nets.items():
        span = gate_tracks[net]
        left, _ = track(cell, devices, span)
        label(cell, "Metal2", left + 0.5, sum(span) / 2, net)
        for device in devices:
            in_lower = device in lower
            bar = gate_bar(cell, device, "top" if in_lower else "bottom")
            rect(cell, "Metal1", device.gates()[0], bar[0], device.gates()[-1] + device.length, bar[1])
            middle = (device.x + device.right) / 2
            inward = 0.5 if middle < 0 else -0.5
            x = middle + inward if in_lower else middle - inward
            low, high = (bar[0], span[1]) if in_lower else (span[0], bar[1])
            rect(cell, "Metal1", x - 0.145, low, x + 0.145, high)
            via_stack(cell, "Metal1", "Metal2", x - 0.145, span[0], x + 0.145, span[1])

    # Cover the whole cell with one thick-oxide region, so the gaps between instances cannot
    # break the oxide's spacing rules.
    box = cell.dbbox()
    rect(cell, "ThickGateOx", box.left - 0.5, box.bottom - 0.5, box.right + 0.5, box.top + 0.5)
    return cell


# Transmission gate

# Strip centres and gate edges of the kit's ng=2 devices, nmosHV at l=0.45u and pmosHV at l=0.4u.
NMOS_STRIPS, NMOS_GATES = (0.15, 0.98, 1.81), ((0.34, 0.79), (1.17, 1.62))
PMOS_STRIPS, PMOS_GATES = (0.15, 0.93, 1.71), ((0.34, 0.74), (1.12, 1.52))
PMOS_X = 3.3  # NMOS diffusion 0.62 um from the PMOS well (NW.d1)
NTAP_X, PTAP_X = 6.1, -1.6
WIRE = 0.28  # every vertical Metal2 wire


def draw_switch(cell, trans, wn, wp):
    """Draw one int1_sw in a local frame placed by trans: diffusion from y = 0 up, gate contacts below.

    Returns the wire ends in the cell's frame: the middle strips (upper ends), the outer strips (lower and
    upper ends), the two gates, and the tap metal that the rails are reached from."""
    heights = (wn / 2, wp / 2)
    place(cell, "nmosHV", trans * pya.DTrans(0, 0), w=f"{wn:g}u", l="0.45u", ng="2")
    place(cell, "pmosHV", trans * pya.DTrans(PMOS_X, 0), w=f"{wp:g}u", l="0.4u", ng="2")

    # run the taps along each whole device for the latch-up rules
    place(cell, "ptap1", trans * pya.DTrans(PTAP_X, 0), w="1u", l=f"{heights[0]:g}u")
    place(cell, "ntap1", trans * pya.DTrans(NTAP_X, 0), w="1u", l=f"{heights[1]:g}u")
    rect(cell, "NWell", PMOS_X - 0.62, -0.62, NTAP_X + 1.24, heights[1] + 0.62, trans)

    # merge the two thick-oxide regions, which would otherwise sit closer than TGO.e allows
    rect(cell, "ThickGateOx", -0.27, -1.0, PMOS_X + 2.48, max(heights) + 0.62, trans)
    rect(cell, "pSD", PMOS_X - 0.18, -1.0, PMOS_X + 2.04, 0, trans)

    ends = {"middle": [], "outer": [], "gate": []}
    for x0, height, strips, gates in ((0, heights[0], NMOS_STRIPS, NMOS_GATES),
                                      (PMOS_X, heights[1], PMOS_STRIPS, PMOS_GATES)):
        # join the two gates below the diffusion
        rect(cell, "GatPoly", x0 + gates[0][0], -0.8, x0 + gates[1][1], -0.18, trans)
        for left, right in gates:
            centre = x0 + (left + right) / 2
            rect(cell, "Cont", centre - 0.08, -0.57, centre + 0.08, -0.41, trans)
        rect(cell, "Metal1", x0 + gates[0][0], -0.67, x0 + gates[1][1], -0.31, trans)
        middle = x0 + strips[1]
        rect(cell, "Via1", middle - 0.095, -0.585, middle + 0.095, -0.395, trans)
        rect(cell, "Metal2", middle - WIRE / 2, -0.64, middle + WIRE / 2, -0.34, trans)
        ends["gate"].append(trans * pya.DPoint(middle, -0.34))

        # cover every strip with Metal2, Via1 all along
        for strip in strips:
            x = x0 + strip
            rect(cell, "Metal1", x - 0.105, 0, x + 0.105, height, trans)
            rect(cell, "Metal2", x - WIRE / 2, 0, x + WIRE / 2, height, trans)
            cuts(cell, "Via1", 0.19, 0.29, x - 0.095, 0.06, x + 0.095, height - 0.06, trans)
            if strip == strips[1]:
                ends["middle"].append(trans * pya.DPoint(x, height))
            else:
                ends["outer"].append((trans * pya.DPoint(x, 0), trans * pya.DPoint(x, height)))

    ends["ptap"] = trans * pya.DBox(PTAP_X + 0.08, heights[0] - 0.2, PTAP_X + 0.92, heights[0] - 0.2)
    ends["ntap"] = trans * pya.DBox(NTAP_X + 0.08, 0.2, NTAP_X + 0.92, 0.2)
    return ends


# Capacitor array

UNIT, PLATE = 12.86, 0.6  # cap_cmim side, Metal5 margin around the MIM
COLUMNS, ROWS = 10, 6  # 8 x 4 active units in a ring of dummies
CHANNEL = 9.0  # holds the Metal5 top-plate tracks of the column on its left, the Metal4 bottom-plate ones of the right
PITCH_X, PITCH_Y = UNIT + 2 * PLATE + CHANNEL, UNIT + 2 * PLATE + 2.0
# Each P net sits at the opposite end of its channel from its N twin, to keep the halves from coupling.
TOP_TRACKS = ["sump", "topp", "topn", "sumn"]
BOTTOM_TRACKS = ["OUTP", "botp", "botn", "OUTN"]


def unit_nets(column, row):
    """(top plate, bottom plate) of the unit at (column, row), None for a dummy.

    P and N alternate as on a checkerboard and Cs1 takes the middle 4 x 2 block. The pattern maps onto itself
    under a half turn about the centre, so all four capacitors share one centroid and a linear gradient cancels."""
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return None
    column, row = column - 1, row - 1
    odd = (column + row) % 2
    if 1 <= row <= 2 and 2 <= column <= 5:
        return ("topp", "botp") if odd else ("topn", "botn")
    return ("sumn", "OUTN") if odd else ("sump", "OUTP")


def top_track(column, net):
    return -((COLUMNS - 1) * PITCH_X + UNIT) / 2 + column * PITCH_X + UNIT + PLATE + 1.1 + 1.2 * TOP_TRACKS.index(net)


def bottom_track(column, net):
    return -((COLUMNS - 1) * PITCH_X + UNIT) / 2 + column * PITCH_X - PLATE - 0.65 - 0.7 * BOTTOM_TRACKS.index(net)


# Switch rows

# From the centre outward on the P side, the N side mirrored: (wn, wp), then for each side the middle-strip
# net, the outer-strip net, EN and ENB. The P and N switch of a pair sit side by side about the centre line.
BOTTOM_SWITCHES = [
    ((30, 50), ("botp", "INP", "P1D", "P1DB"), ("botn", "INN", "P1D", "P1DB")),  # Xsin
    ((8, 100), ("botp", "VREFP", "R1", "R1B"), ("botn", "VREFP", "R0", "R0B")),  # Xsrp
    ((36, 8), ("botp", "VREFN", "R0", "R0B"), ("botn", "VREFN", "R1", "R1B")),  # Xsrn
]
TOP_SWITCHES = [
    ((10, 5), ("topp", "VCM", "P1", "P1B"), ("topn", "VCM", "P1", "P1B")),  # Xscm
    ((56, 24), ("topp", "sump", "P2", "P2B"), ("topn", "sumn", "P2", "P2B")),  # Xssum
    ((2, 4), ("refpa", "OUTP", "P2", "P2B"), ("refna", "OUTN", "P2", "P2B")),  # Xsa_p2, Xsa_n2
    ((2, 4), ("refpa", "VCM", "P1", "P1B"), ("refna", "VCM", "P1", "P1B")),  # Xsa_p1, Xsa_n1
    ((2, 4), ("refpb", "VBN", "P1", "P1B"), ("refnb", "VBN", "P1", "P1B")),  # Xsb_p1, Xsb_n1
    ((2, 4), ("refpb", "CMC", "P2", "P2B"), ("refnb", "CMC", "P2", "P2B")),  # Xsb_p2, Xsb_n2
]
SWITCH_PITCH, SWITCH_CENTRE = 10.0, 8.5
# CMFB caps beyond the top switches: (top plate, bottom plate) for each side
CMFB_CAPS = [(("OUTP", "CMC"), ("OUTN", "CMC")), (("refpa", "refpb"), ("refna", "refnb"))]

# Buses on Metal3, nearest the switches first. The near ones lie between the switches and the array.
BOTTOM_FAR = ["P1D", "P1DB", "R1", "R1B", "R0", "R0B", "VREFP", "VREFN", "INP", "INN", "P2D", "P2DB"]
BOTTOM_NEAR = [["botp"], ["botn"]]
TOP_FAR = ["P1", "P1B", "P2", "P2B", "VCM", "VBN", "CMC"]
TOP_NEAR = [["OUTN"], ["sumn"], ["topn"], ["refpb", "refnb"], ["refpa", "refna"], ["topp"], ["sump"], ["OUTP"]]
INTERNAL = {"botp", "botn", "topp", "topn", "refpa", "refna", "refpb", "refnb"}
BUS_PITCH, BUS_WIDTH = 1.2, 0.6


def draw_int1_sc(layout):
    cell = layout.create_cell("int1_sc")
    bus_y, bus_x = {}, {}

    # land a vertical wire on its bus
    def land(net, x, metal):
        y = bus_y[net]
        if metal == "Metal2":
            via_stack(cell, "Metal2", "Metal3", x - WIRE / 2, y - 0.3, x + WIRE / 2, y + 0.3)
        elif metal == "Metal4":
            via_stack(cell, "Metal3", "Metal4", x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        else:
            via_stack(cell, "Metal3", "Metal5", x - 0.4, y - 0.3, x + 0.4, y + 0.3)
        bus_x.setdefault(net, []).append(x)

    # run Metal2 straight up or down from a point to its bus
    def wire(net, point):
        y = bus_y[net]
        rect(cell, "Metal2", point.x - WIRE / 2, point.y, point.x + WIRE / 2, y + (0.3 if y > point.y else -0.3))
        land(net, point.x, "Metal2")

    # stack the rows: bottom switches, the array in its frame, top switches
    bottom_height = max(max(sizes) for sizes, _, _ in BOTTOM_SWITCHES) / 2
    top_height = max(max(sizes) for sizes, _, _ in TOP_SWITCHES) / 2
    bottom_y = 0.0
    for index, net in enumerate(BOTTOM_FAR):
        bus_y[net] = bottom_y - 4.4 - index * BUS_PITCH
    for index, nets in enumerate(BOTTOM_NEAR):
        for net in nets:
            bus_y[net] = bottom_y + bottom_height + 3.8 + index * BUS_PITCH
    array_x = -((COLUMNS - 1) * PITCH_X + UNIT) / 2
    array_y = bus_y[BOTTOM_NEAR[-1][0]] + 6.2
    frame = pya.DBox(array_x - PLATE - 2.0, array_y - PLATE - 2.0,
                     array_x + (COLUMNS - 1) * PITCH_X + UNIT + PLATE + 2.0,
                     array_y + (ROWS - 1) * PITCH_Y + UNIT + PLATE + 2.0)
    top_y = frame.top + 3.2 + (len(TOP_NEAR) - 1) * BUS_PITCH + top_height + 3.8
    for index, net in enumerate(TOP_FAR):
        bus_y[net] = top_y + 4.4 + index * BUS_PITCH
    for index, nets in enumerate(TOP_NEAR):
        for net in nets:
            bus_y[net] = top_y - top_height - 3.8 - index * BUS_PITCH
    left, right = frame.left - 2.0, frame.right + 2.0  # outer edges of the VSS straps
    edge = left - 6.0

    # place the units
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = array_x + column * PITCH_X, array_y + row * PITCH_Y
            place(cell, "cmim", pya.DTrans(x, y), w=f"{UNIT:g}u", l=f"{UNIT:g}u")
            centre = pya.DPoint(x + UNIT / 2, y + UNIT / 2)
            nets = unit_nets(column, row)

            # tie a dummy's plates together beside it and out to the frame
            if nets is None:
                if column in (0, COLUMNS - 1):
                    step = pya.DVector(-1 if column == 0 else 1, 0)
                else:
                    step = pya.DVector(0, -1 if row == 0 else 1)
                across = pya.DVector(abs(step.y), abs(step.x))
                inner, via = centre + step * (UNIT / 2 - 1.0), centre + step * (UNIT / 2 + 1.6)
                tab, outer = centre + step * (UNIT / 2 + 2.2), centre + step * (UNIT / 2 + 3.1)
                for layer, end, half in (("TopMetal1", outer, 0.82), ("Metal5", tab, 0.5)):
                    box = pya.DBox(inner - across * half, end + across * half)
                    rect(cell, layer, box.left, box.bottom, box.right, box.top)
                rect(cell, "TopVia1", via.x - 0.21, via.y - 0.21, via.x + 0.21, via.y + 0.21)
                continue

            # Give every active unit the same two stubs, TopMetal1 to the right over the top-plate tracks and
            # Metal5 to the left over the bottom-plate tracks, so that each unit sees the same wiring.
            top, bottom = nets
            channel = x + UNIT + PLATE
            rect(cell, "TopMetal1", x + UNIT - 1.0, centre.y - 0.82, channel + 5.4, centre.y + 0.82)
            track = top_track(column, top)
            rect(cell, "TopVia1", track - 0.21, centre.y - 0.21, track + 0.21, centre.y + 0.21)
            rect(cell, "Metal5", x - PLATE - 3.0, centre.y - 0.5, x + 1.0, centre.y + 0.5)
            track = bottom_track(column, bottom)
            rect(cell, "Via4", track - 0.095, centre.y - 0.095, track + 0.095, centre.y + 0.095)

    # run the channel tracks to their buses above or below the array
    for column in range(1, COLUMNS - 1):
        units = [unit_nets(column, row) + (array_y + row * PITCH_Y + UNIT / 2,) for row in range(1, ROWS - 1)]
        for net in TOP_TRACKS:
            centres = [y for top, _, y in units if top == net]
            if centres:
                track = top_track(column, net)
                rect(cell, "Metal5", track - 0.4, min(centres) - 0.6, track + 0.4, bus_y[net] + 0.3)
                land(net, track, "Metal5")
        for net in BOTTOM_TRACKS:
            centres = [y for _, bottom, y in units if bottom == net]
            if centres:
                track = bottom_track(column, net)
                low = min(min(centres) - 0.4, bus_y[net] - 0.3)
                high = max(max(centres) + 0.4, bus_y[net] + 0.3)
                rect(cell, "Metal4", track - 0.15, low, track + 0.15, high)
                land(net, track, "Metal4")

    # draw the dummy frame on TopMetal1, down to the VSS straps at its corners
    rect(cell, "TopMetal1", left, frame.bottom - 2.0, right, frame.bottom)
    rect(cell, "TopMetal1", left, frame.top, right, frame.top + 2.0)
    rect(cell, "TopMetal1", left, frame.bottom, frame.left, frame.top)
    rect(cell, "TopMetal1", frame.right, frame.bottom, right, frame.top)
    for x in (left, frame.right):
        for y in (frame.bottom - 2.0, frame.top):
            via_stack(cell, "Metal1", "TopMetal1", x, y, x + 2.0, y + 2.0)

    # place the switch rows, gates and clocks away from the array
    rails = {}
    for switches, origin, near in ((BOTTOM_SWITCHES, bottom_y, 1), (TOP_SWITCHES, top_y, -1)):
        height = bottom_height if near > 0 else top_height
        vss = (origin + near * (height + 1.0), origin + near * (height + 2.5))
        vdd = (origin - near * 1.7, origin - near * 3.2)
        rails[near] = (vss, vdd)
        for index, (sizes, p_side, n_side) in enumerate(switches):
            offset = SWITCH_CENTRE + index * SWITCH_PITCH
            for side, nets in ((-1, p_side), (1, n_side)):
                mirror = {(-1, 1): pya.DTrans.R0, (1, 1): pya.DTrans.M90,
                          (-1, -1): pya.DTrans.M0, (1, -1): pya.DTrans.R180}[(side, near)]
                ends = draw_switch(cell, pya.DTrans(mirror, pya.DVector(side * offset, origin)), *sizes)
                middle, outer, enable, enable_bar = nets
                for point in ends["middle"]:
                    wire(middle, point)
                toward_array = (bus_y[outer] - origin) * near > 0
                for far_end, near_end in ends["outer"]:
                    wire(outer, near_end if toward_array else far_end)
                wire(enable, ends["gate"][0])
                wire(enable_bar, ends["gate"][1])
                tap = ends["ptap"]
                rect(cell, "Metal1", tap.left, tap.bottom, tap.right, vss[0])
                tap = ends["ntap"]
                rect(cell, "Metal1", tap.left, tap.bottom, tap.right, vdd[0])

    # place the CMFB caps beyond the top switches, each plate stacked down to Metal2
    for index, sides in enumerate(CMFB_CAPS):
        offset = SWITCH_CENTRE + len(TOP_SWITCHES) * SWITCH_PITCH + 3.0 + index * 14.0
        for side, (top, bottom) in zip((-1, 1), sides):
            mirror = pya.DTrans.R0 if side < 0 else pya.DTrans.M90
            trans = pya.DTrans(mirror, pya.DVector(side * offset, top_y - 10.0))
            place(cell, "cmim", trans, w="7u", l="7u")
            rect(cell, "TopMetal1", 6.0, 2.68, 10.0, 4.32, trans)
            rect(cell, "Metal5", -2.0, 3.0, 0.0, 4.0, trans)
            for net, x, metal in ((top, 9.2, "TopMetal1"), (bottom, -1.5, "Metal5")):
                point = trans * pya.DPoint(x, 3.5)
                via_stack(cell, "Metal2", metal, point.x - 0.5, point.y - 0.5, point.x + 0.5, point.y + 0.5)
                wire(net, point)

    # draw the rails, VSS joined by Metal1 straps at both sides and VDD by Metal4 straps outside them
    for vss, vdd in rails.values():
        rect(cell, "Metal1", left, vss[0], right, vss[1])
        rect(cell, "Metal1", left - 4.0, vdd[0], right + 4.0, vdd[1])
        for x in (left - 4.0, right + 2.0):
            via_stack(cell, "Metal1", "Metal4", x, min(vdd), x + 2.0, max(vdd))
    (bottom_vss, bottom_vdd), (top_vss, top_vdd) = rails[1], rails[-1]
    for x in (left, right - 2.0):
        rect(cell, "Metal1", x, min(bottom_vss), x + 2.0, max(top_vss))
    for x in (left - 4.0, right + 2.0):
        rect(cell, "Metal4", x, min(bottom_vdd), x + 2.0, max(top_vdd))
    label(cell, "Metal1", left - 3.0, sum(bottom_vdd) / 2, "VDD")
    label(cell, "Metal1", left + 1.0, sum(bottom_vss) / 2, "VSS")

    # draw the buses, running each port out to the left edge for its label
    for net, y in bus_y.items():
        xs = bus_x.get(net, [])
        if net not in INTERNAL:
            xs = xs + [edge]
            label(cell, "Metal3", edge, y, net.upper())
        rect(cell, "Metal3", min(xs) - 0.4, y - BUS_WIDTH / 2, max(xs) + 0.4, y + BUS_WIDTH / 2)
    return cell


# draw each cell in a layout of its own and write its GDS
def main():
    load_kit()
    os.makedirs("build/gds", exist_ok=True)
    for name, draw in (("int1_ota", draw_int1_ota), ("int1_sc", draw_int1_sc)):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        print(f"drawing {name}")
        cell = draw(layout)
        layout.write(f"build/gds/{name}.gds")
        box = cell.dbbox()
        print(f"wrote build/gds/{name}.gds, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
