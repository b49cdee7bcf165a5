# ------------------------------------------------------------------------------
# zinap_regfile.py   register file layout, six S2I registers
# ------------------------------------------------------------------------------
import pathlib

import gdstk

# ------------------------------------------------------------------------------
# layers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
SUBSTRATE = (40, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
VMIM      = (129, 0)
BOUNDARY  = (189, 0)

METALS    = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS      = [VIA1, VIA2, VIA3, VIA4]
LABEL     = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25),
             METAL4: (50, 25), TOPMETAL1: (126, 25)}

GRID      = 0.005

# ------------------------------------------------------------------------------
# cell frame and tracks (um)
# ------------------------------------------------------------------------------
CELL_WIDTH   = 69.0
CELL_HEIGHT  = 38.2
REGISTERS    = "abcdef"

# Metal5 encloses each MIM by 0.6 um (MIM.c). The two plates' Metal5 bottom
# plates are both wider than 10 um and run side by side for 27 um, within the
# cell and across its edge, so they keep 0.6 um apart (Mn.f): 1.8 um from MIM
# to MIM.
PLATE_ENCLOSURE = 0.6
WIDE_SPACE      = 0.6
COARSE_MIM   = (0.6, 0.6, 26.6, 26.6)
FINE_MIM     = (28.4, 0.6, 65.4, 37.6)
# the fine plate's Vmim array sits 0.2 um left of centre, so that its
# TopMetal1 keeps the TopMetal1 spacing of 1.64 um from the shield
FINE_VIA_SHIFT = -0.2

N_TOP        = 10.0
P_BOTTOM     = 18.2

# N gate channel, below the NMOS row; gc sits next to the row
N_GATE_TRACK = {"gc": 4.5, "vcn": 3.8, "sel": 3.1, "sel_n": 2.4, "wa": 1.7, "wb": 1.0}
# P gate channel, above the PMOS row; gf sits next to the row
P_GATE_TRACK = {"gf": 23.3, "vcp": 24.0, "sel": 24.7, "sel_n": 25.4, "wa_n": 26.1, "wb_n": 26.8}
# source and drain channel between the rows
SD_TRACK     = {"vss": 10.8, "nc": 11.5, "gc": 12.2, "vref": 12.9, "bus": 13.6,
                "park": 14.4, "d": 15.1, "gf": 15.8, "pf": 16.5, "vdd": 17.25}

RAILS        = {"vss", "vdd", "vref", "vcn", "vcp"}
STACKED      = {"bus", "park"}
TRACK_WIDTH  = 0.32
RAIL_WIDTH   = 0.5

# drive lines cross the row on Metal3. wb lies nearer the gf taps than wb_n, to
# balance wb_n's gate track, and the extraction gives 110 aF and 116 aF onto gf.
DRIVE_X      = {"wa": 11.0, "wa_n": 11.8, "wb": 14.2, "wb_n": 12.6, "sel": 42.0, "sel_n": 43.0}

# risers from the plate connections above the coarse plate down to the tracks
RISER_X      = {"vss": 1.5, "gc": 5.6, "gf": 22.5, "vdd": 26.3}

# vdd shield on TopMetal1 between the fine plate and the next cell's coarse
# plate, 1.68 um wide and 1.68 and 1.67 um from the two plates' TopMetal1,
# against the TopMetal1 width and spacing of 1.64 um
SHIELD_X     = (66.65, 68.33)

# ------------------------------------------------------------------------------
# devices: name, type, x, W per finger, L, fingers, net of each diffusion column
# and gate net. Column nets alternate source and drain.
# ------------------------------------------------------------------------------
# NMOS and PMOS never share an x range, because both rows run their source and
# drain stubs on Metal1 into the one channel between them.
DEVICES = [
    ("Mc",   "n",  3.0, 2.0, 1.0, 1, ["vss", "nc"],                "gc"),
    ("Swcn", "n",  6.6, 4.0, 0.3, 1, ["gc", "bus"],                "wa"),
    ("Swcp", "p",  8.6, 2.0, 0.3, 1, ["gc", "bus"],                "wa_n"),
    ("Srn",  "n", 15.5, 2.0, 0.3, 1, ["vref", "gf"],               "wa"),
    ("Swfn", "n", 17.5, 1.0, 0.3, 1, ["gf", "bus"],                "wb"),
    ("Srp",  "p", 21.0, 1.0, 0.3, 1, ["gf", "vref"],               "wa_n"),
    ("Mf",   "p", 23.5, 4.0, 0.5, 2, ["vdd", "pf", "vdd"],         "gf"),
    ("Swfp", "p", 26.5, 1.0, 0.3, 1, ["gf", "bus"],                "wb_n"),
    ("Mcn",  "n", 32.0, 4.0, 0.3, 4, ["nc", "d", "nc", "d", "nc"], "vcn"),
    ("Ssn",  "n", 37.0, 4.0, 0.3, 1, ["d", "bus"],                 "sel"),
    ("Spn",  "n", 39.0, 2.0, 0.3, 1, ["d", "park"],                "sel_n"),
    ("Mcp",  "p", 47.0, 4.0, 0.3, 4, ["pf", "d", "pf", "d", "pf"], "vcp"),
    ("Ssp",  "p", 52.0, 2.0, 0.3, 1, ["d", "bus"],                 "sel_n"),
    ("Spp",  "p", 54.0, 1.0, 0.3, 1, ["d", "park"],                "sel"),
]

PTAP_X = [0.8, 19.5, 30.3, 45.0, 60.0]
NTAP_X = [0.8, 28.7, 44.0, 58.0]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, x0, y0, x1, y1, width):
    if abs(y1 - y0) < 1e-9:
        rect(cell, layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
    else:
        rect(cell, layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)


def via_stack(cell, x, y, bottom, top):
    """Vias from Metal<bottom> to Metal<top> at one point, with pads."""
    for level in range(bottom, top):
        square(cell, VIAS[level - 1], x, y, 0.19)
    for level in range(bottom, top + 1):
        square(cell, METALS[level - 1], x, y, 0.29 if level == 1 else 0.4)


def contact_column(cell, x, y0, y1):
    count = int((y1 - y0 - 0.16) / 0.34 + 1e-6) + 1
    start = (y0 + y1) / 2 - ((count - 1) * 0.34 + 0.16) / 2
    for index in range(count):
        y = start + index * 0.34
        rect(cell, CONT, x - 0.08, y, x + 0.08, y + 0.16)


# ------------------------------------------------------------------------------
# MOS with contacts
# ------------------------------------------------------------------------------
def mos(cell, kind, x0, width, length, fingers):
    """Draws the device and returns (column x list, gate x, edge y on the
    source and drain side, gate M1 edge y). NMOS sit below the channel with
    the gate head pointing down, PMOS above it with the head pointing up."""
    if kind == "n":
        y0, y1 = N_TOP - width, N_TOP
        head = -1
    else:
        y0, y1 = P_BOTTOM, P_BOTTOM + width
        head = +1
    head_edge = y0 if head < 0 else y1
    stub_edge = y1 if head < 0 else y0
    total = 2 * 0.34 + fingers * length + (fingers - 1) * 0.38
    rect(cell, ACTIV, x0, y0, x0 + total, y1)

    columns, gates = [], []
    x = x0 + 0.15
    for finger in range(fingers + 1):
        columns.append(x)
        if finger < fingers:
            gate_left = x + 0.19
            gates.append(gate_left + length / 2)
            x = gate_left + length + 0.19

    # diffusion contacts, pulled back from the gate head side
    inner = head_edge + head * -0.07
    outer = stub_edge - head * -0.07
    for x in columns:
        contact_column(cell, x, min(inner, outer), max(inner, outer))
        rect(cell, METAL1, x - 0.13, stub_edge, x + 0.13, head_edge - head * 0.02)

    # gates, a poly bar with one contact per finger
    far_end = y1 + 0.18 if head < 0 else y0 - 0.18
    bar_near = head_edge + head * 0.09
    bar_far = head_edge + head * 0.39
    for x in gates:
        rect(cell, GATPOLY, x - length / 2, far_end, x + length / 2, bar_far)
        rect(cell, CONT, x - 0.08, head_edge + head * 0.16, x + 0.08, head_edge + head * 0.32)
    rect(cell, GATPOLY, gates[0] - length / 2, bar_near, gates[-1] + length / 2, bar_far)
    rect(cell, METAL1, gates[0] - 0.13, head_edge + head * 0.16, gates[-1] + 0.13, head_edge + head * 0.32)

    if kind == "p":
        rect(cell, PSD, x0 - 0.18, y0 - 0.3, x0 + total + 0.18, y1 + 0.3)
    gate_x = gates[len(gates) // 2]
    return columns, gate_x, stub_edge, head_edge + head * 0.32


def tap(cell, kind, x0):
    """ptap below the channel (pSD), ntap above it (in the NWell)."""
    if kind == "p":
        y0, y1 = N_TOP - 0.78, N_TOP
        stub_edge = y1
    else:
        y0, y1 = P_BOTTOM, P_BOTTOM + 0.78
        stub_edge = y0
    rect(cell, ACTIV, x0, y0, x0 + 1.0, y1)
    for x in (x0 + 0.25, x0 + 0.75):
        for y in (y0 + 0.22, y0 + 0.56):
            square(cell, CONT, x, y, 0.16)
    rect(cell, METAL1, x0 + 0.12, y0 + 0.09, x0 + 0.88, y1 - 0.09)
    if kind == "p":
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y1 + 0.1)
        rect(cell, SUBSTRATE, x0, y0, x0 + 1.0, y1)
    return x0 + 0.5, stub_edge


# ------------------------------------------------------------------------------
# MIM capacitor as the kit's cap_cmim draws it; shift moves the Vmim array and
# its TopMetal1 off centre along x
# ------------------------------------------------------------------------------
def mim(cell, x0, y0, x1, y1, shift=0.0):
    rect(cell, MIM, x0, y0, x1, y1)
    pitch, inset, size = 1.26, 0.36, 0.42
    count_x = int((x1 - x0 - 2 * inset + 0.84) / pitch + 1e-6)
    count_y = int((y1 - y0 - 2 * inset + 0.84) / pitch + 1e-6)
    offset_x = snap((x1 - x0 - (count_x * pitch - 0.84 + 2 * inset)) / 2 + shift)
    offset_y = snap((y1 - y0 - (count_y * pitch - 0.84 + 2 * inset)) / 2)
    first_x, first_y = x0 + inset + offset_x, y0 + inset + offset_y
    for i in range(count_x):
        for j in range(count_y):
            vx = first_x + i * pitch
            vy = first_y + j * pitch
            rect(cell, VMIM, vx, vy, vx + size, vy + size)
    rect(cell, TOPMETAL1, first_x - 0.42, first_y - 0.42,
         first_x + (count_x - 1) * pitch + size + 0.42, first_y + (count_y - 1) * pitch + size + 0.42)


def plate_via(cell, x, y):
    """TopMetal1 down to a Metal5 island and on to Metal4."""
    rect(cell, METAL5, x - 0.6, y - 0.45, x + 0.6, y + 1.3)
    rect(cell, TOPVIA1, x - 0.21, y + 0.45, x + 0.21, y + 0.87)
    via_stack(cell, x, y, 4, 5)


# ------------------------------------------------------------------------------
# one register
# ------------------------------------------------------------------------------
def register_cell():
    cell = gdstk.Cell("zinap_regfile_register")
    tracks = {}

    # Every bus and park terminal gets its own stack up to Metal4, so the Kelvin
    # taps of the write switches never share the select switch's wire.
    def connect(net, x, edge, channel):
        track = channel[net]
        wire(cell, METAL1, x, edge, x, track, 0.26)
        if net in STACKED:
            via_stack(cell, x, track, 1, 4)
        else:
            via_stack(cell, x, track, 1, 2)
            tracks.setdefault((net, track), []).append(x)

    for name, kind, x0, width, length, fingers, nets, gate in DEVICES:
        columns, gate_x, edge, gate_edge = mos(cell, kind, x0, width, length, fingers)
        for x, net in zip(columns, nets):
            connect(net, x, edge, SD_TRACK)
        connect(gate, gate_x, gate_edge, N_GATE_TRACK if kind == "n" else P_GATE_TRACK)

    for x0 in PTAP_X:
        x, edge = tap(cell, "p", x0)
        connect("vss", x, edge, SD_TRACK)
    for x0 in NTAP_X:
        x, edge = tap(cell, "n", x0)
        connect("vdd", x, edge, SD_TRACK)

    # drive lines and risers on Metal3, with a via at every track they serve
    for net, x in DRIVE_X.items():
        wire(cell, METAL3, x, 0.15, x, CELL_HEIGHT - 0.15, 0.3)
        for channel in (N_GATE_TRACK, P_GATE_TRACK):
            key = (net, channel.get(net))
            if key in tracks:
                via_stack(cell, x, key[1], 2, 3)
                tracks[key].append(x)

    riser_top = {"vss": 28.45, "gc": 28.05, "gf": 32.25, "vdd": 28.55}
    for net, x in RISER_X.items():
        served = [(n, y) for (n, y) in tracks if n == net]
        bottom = min(y for _, y in served)
        wire(cell, METAL3, x, bottom, x, riser_top[net], 0.3)
        for key in served:
            via_stack(cell, x, key[1], 2, 3)
            tracks[key].append(x)
        via_stack(cell, x, riser_top[net], 3, 4)

    # wb_n's gate track crosses the gf riser on its way to Swfp, so the riser
    # runs down across wb's gate track too and both couple alike onto gf
    wire(cell, METAL3, RISER_X["gf"], N_GATE_TRACK["wb"] - 0.15, RISER_X["gf"], SD_TRACK["gf"], 0.3)
    wire(cell, METAL2, DRIVE_X["wb"], N_GATE_TRACK["wb"], RISER_X["gf"] + 0.6, N_GATE_TRACK["wb"],
         TRACK_WIDTH)

    # Metal2 tracks; rails run the whole cell so that neighbours join
    for (net, y), xs in tracks.items():
        if net in RAILS:
            wire(cell, METAL2, 0.0, y, CELL_WIDTH, y, RAIL_WIDTH if net in ("vss", "vdd") else TRACK_WIDTH)
        else:
            wire(cell, METAL2, min(xs), y, max(xs), y, TRACK_WIDTH)

    # bus and park on Metal4
    for net in STACKED:
        wire(cell, METAL4, 0.0, SD_TRACK[net], CELL_WIDTH, SD_TRACK[net], 0.5)

    # NWell under the PMOS row
    rect(cell, NWELL, 0.0, P_BOTTOM - 0.6, CELL_WIDTH, P_BOTTOM + 4.9)

    # hold capacitors: coarse plate on vss, fine plate on vdd
    mim(cell, *COARSE_MIM)
    mim(cell, *FINE_MIM, shift=FINE_VIA_SHIFT)
    rect(cell, METAL5, 0.0, 0.0, COARSE_MIM[2] + PLATE_ENCLOSURE, COARSE_MIM[3] + PLATE_ENCLOSURE)
    rect(cell, METAL5, 0.9, COARSE_MIM[3] + PLATE_ENCLOSURE, 2.1, 29.0)
    rect(cell, METAL5, FINE_MIM[0] - PLATE_ENCLOSURE, 0.0, CELL_WIDTH - WIDE_SPACE, CELL_HEIGHT)
    rect(cell, METAL5, 25.6, 28.0, FINE_MIM[0] - PLATE_ENCLOSURE, 29.2)
    via_stack(cell, RISER_X["vss"], riser_top["vss"], 4, 5)
    via_stack(cell, RISER_X["vdd"], riser_top["vdd"], 4, 5)

    # shield onto the fine plate's bottom plate
    rect(cell, TOPMETAL1, SHIELD_X[0], 0.6, SHIELD_X[1], CELL_HEIGHT - 0.6)
    middle = (SHIELD_X[0] + SHIELD_X[1]) / 2
    for index in range(8):
        y = 2.0 + index * 4.8
        rect(cell, TOPVIA1, middle - 0.21, y - 0.21, middle + 0.21, y + 0.21)

    # top plates out to the plate vias above the coarse plate
    plate_via(cell, RISER_X["gc"], riser_top["gc"])
    rect(cell, TOPMETAL1, RISER_X["gc"] - 0.9, 26.0, RISER_X["gc"] + 0.9, riser_top["gc"] + 1.5)
    plate_via(cell, RISER_X["gf"], riser_top["gf"])
    rect(cell, TOPMETAL1, RISER_X["gf"] - 0.9, riser_top["gf"] - 0.3, FINE_MIM[0] + 1.0,
         riser_top["gf"] + 1.5)
    return cell


# ------------------------------------------------------------------------------
# register file: six registers in a row
# ------------------------------------------------------------------------------
def label(cell, layer, text, x, y):
    kind = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=kind[0], texttype=kind[1]))


def regfile():
    register = register_cell()
    top = gdstk.Cell("zinap_regfile")
    for index, name in enumerate(REGISTERS):
        origin = index * CELL_WIDTH
        top.add(gdstk.Reference(register, (origin, 0)))
        for net, x in DRIVE_X.items():
            port = net + "_" + name if "_" not in net else net.replace("_n", "_n_" + name)
            label(top, METAL3, port, origin + x, 0.5)

    width = len(REGISTERS) * CELL_WIDTH
    rect(top, BOUNDARY, 0.0, 0.0, width, CELL_HEIGHT)
    for net in ("bus", "park"):
        label(top, METAL4, net, 0.5, SD_TRACK[net])
    for net in ("vss", "vdd", "vref"):
        label(top, METAL2, net, 0.5, SD_TRACK[net])
    label(top, METAL2, "vcn", 0.5, N_GATE_TRACK["vcn"])
    label(top, METAL2, "vcp", 0.5, P_GATE_TRACK["vcp"])
    return top, register


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    out = root / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    top, register = regfile()
    library = gdstk.Library("zinap", unit=1e-6, precision=1e-9)
    library.add(top, register)
    library.write_gds(str(out / "zinap_regfile.gds"))
    print(f"zinap_regfile: {len(REGISTERS) * CELL_WIDTH:.1f} um x {CELL_HEIGHT:.1f} um")


if __name__ == "__main__":
    main()
