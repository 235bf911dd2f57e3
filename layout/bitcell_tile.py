# ==============================================================================
# bitcell_tile.py          Drawn 10T bitcell and its 8 by 8 tile
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5)}

# ------------------------------------------------------------------------------
# Cell pitch and rows, in um
# ------------------------------------------------------------------------------
WIDTH  = 3.525
HEIGHT = 4.505
ROWS   = 8
COLUMNS = 8

CUT = 0.17           # licon and mcon
VIA = 0.15

# Diffusion rows
N1_BOTTOM, N1_TOP, AX_TOP = 0.30, 0.85, 0.72
P_BOTTOM,  P_TOP          = 1.785, 2.205
N2_BOTTOM, N2_TOP, MR4_TOP = 2.785, 3.435, 3.205
WELL_BOTTOM, WELL_TOP     = 1.605, 2.445

# Contact rows (licon centres)
N1_CONTACT = 0.48
P_CONTACT  = 1.995
N2_CONTACT = 2.91

# Columns of the core (contact and gate centres)
C_WBL, G_AXQ, C_Q, G_QB, C_SUPPLY, G_Q, C_QB, G_AXQB, C_WBLB = (
    0.285, 0.50, 0.715, 1.105, 1.495, 1.885, 2.275, 2.49, 2.705)

# Columns of the read port
C_RBL, G_MR1, C_X, G_MR2, G_MR3, C_VSS = 0.46, 0.675, 0.89, G_QB, 1.465, 1.68
C_X4, G_MR4, C_VDD4 = 2.465, 2.68, 2.895

# RBL runs midway between the write bitlines that shield it
M2_RBL = C_SUPPLY

# Horizontal metal1 tracks (bottom, top)
TRACK_WWL  = (0.88, 1.11)
TRACK_VDD  = (1.88, 2.11)
TRACK_RWLB = (3.575, 3.805)
TRACK_RWL  = (3.945, 4.175)
RAIL_HALF  = 0.17
SHIFT      = 0.245     # core and read port, right of the well gap
TAP_INSET  = 0.135     # p-tap strip ends, in from the sides


class Drawing:
    def __init__(self, layout, cell, shift=0.0):
        self.layout, self.cell, self.shift = layout, cell, shift
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: layout.layer(*number) for name, number in LABELS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = x1 + self.shift, x2 + self.shift
        self.cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # Full cell width, never shifted
    def span(self, layer, y1, y2, x1=0.0, x2=WIDTH):
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, x + self.shift, y))

    # Diffusion contact with its li pad, stretched along x or y
    def diff_contact(self, x, y, along="y"):
        self.square("licon", x, y, CUT)
        if along == "y":
            self.box("li", x - CUT / 2, y - CUT / 2 - 0.085, x + CUT / 2, y + CUT / 2 + 0.085)
        else:
            self.box("li", x - CUT / 2 - 0.085, y - CUT / 2, x + CUT / 2 + 0.085, y + CUT / 2)

    # Poly contact: pad, licon, npc and li, the li stretched along x or y
    def poly_contact(self, x, y, along="y"):
        self.square("licon", x, y, CUT)
        self.box("poly", x - CUT / 2 - 0.05, y - CUT / 2 - 0.08, x + CUT / 2 + 0.05, y + CUT / 2 + 0.08)
        self.box("npc", x - CUT / 2 - 0.1, y - CUT / 2 - 0.1, x + CUT / 2 + 0.1, y + CUT / 2 + 0.1)
        if along == "y":
            self.box("li", x - CUT / 2, y - CUT / 2 - 0.085, x + CUT / 2, y + CUT / 2 + 0.085)
        else:
            self.box("li", x - CUT / 2 - 0.08, y - CUT / 2, x + CUT / 2 + 0.08, y + CUT / 2)

    def mcon(self, x, y):
        self.square("mcon", x, y, CUT)

    # li to metal2: mcon, metal1 pad, via
    def bitline_drop(self, x, y, via_x=None):
        via_x = x if via_x is None else via_x
        self.mcon(x, y)
        self.box("met1", min(x, via_x) - 0.13, y - 0.17, max(x, via_x) + 0.13, y + 0.17)
        self.square("via", via_x, y, VIA)


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
def draw_bitcell(layout):
    cell = layout.create_cell("bitcell10t")
    d = Drawing(layout, cell, SHIFT)
    half = CUT / 2

    # Wells and implants. The well stops short of the left edge, so that the
    # gap between mirrored cells lets the p-tap reach the core nMOS row.
    d.span("nwell", WELL_BOTTOM, WELL_TOP, x1=0.39 + SHIFT)
    d.span("nsdm", 0, N1_TOP + 0.125)
    d.box("psdm", 0.445, P_BOTTOM - 0.125, 2.555, P_TOP + 0.125)
    d.span("nsdm", 1.705, N2_BOTTOM, x1=2.555 + SHIFT)
    d.span("nsdm", N2_BOTTOM - 0.125, N2_TOP + 0.125)
    d.span("psdm", HEIGHT - 0.25, HEIGHT + 0.25)

    # Core nMOS row: access pair outside, pull-downs inside
    d.box("diff", 0.14, N1_BOTTOM, C_Q, AX_TOP)
    d.box("diff", C_Q, N1_BOTTOM, C_QB, N1_TOP)
    d.box("diff", C_QB, N1_BOTTOM, 2.85, AX_TOP)

    # Core pMOS row
    d.box("diff", 0.57, P_BOTTOM, 2.42, P_TOP)

    # Read port: RBL, MR1, X, MR2, Y, MR3, VSS, and MR4 on its own island
    d.box("diff", 0.315, N2_BOTTOM, 1.825, N2_TOP)
    d.box("diff", 2.32, N2_BOTTOM, 3.04, MR4_TOP)

    # Taps: n-tap in the well, p-tap strip shared along the top edge. The
    # strip stops short of the sides, so that psdm encloses it by 0.135 um
    # at the tile's edge (psd.5a) and side neighbours' strips stay 0.27 um
    # apart (difftap.3).
    d.box("tap", 2.69, 1.83, 3.10, 2.16)
    d.span("tap", HEIGHT - 0.125, HEIGHT + 0.125, x1=TAP_INSET, x2=WIDTH - TAP_INSET)

    # Gates of the access pair, up to their wordline contacts
    for gate, contact in ((G_AXQ, 0.375), (G_AXQB, 2.615)):
        d.box("poly", gate - 0.075, N1_BOTTOM - 0.13, gate + 0.075, 1.16)
        d.poly_contact(contact, 0.995)
        d.mcon(contact, 0.995)

    # Cross-coupled gates: narrow over the nMOS, 0.5 um over the pMOS
    for gate in (G_QB, G_Q):
        d.box("poly", gate - 0.075, N1_BOTTOM - 0.13, gate + 0.075, P_BOTTOM - 0.13)
        d.box("poly", gate - 0.25, P_BOTTOM - 0.13, gate + 0.25, P_TOP + 0.13)
    d.box("poly", G_QB - 0.075, P_TOP + 0.13, G_QB + 0.075, N2_TOP + 0.13)

    # Gate contacts of the latch, offset away from the opposite node's strap
    d.poly_contact(1.145, 1.125, along="x")
    d.poly_contact(1.845, 1.465, along="x")
    d.box("poly", 1.71, 1.465, 1.98, P_BOTTOM - 0.13)

    # Read wordline gates MR1 and MR3, joined by a bar above the read port
    for gate in (G_MR1, G_MR3):
        d.box("poly", gate - 0.075, N2_BOTTOM - 0.13, gate + 0.075, 4.225)
    d.box("poly", G_MR1 - 0.075, 3.895, G_MR3 + 0.075, 4.225)
    d.poly_contact(1.07, 4.06)
    d.mcon(1.07, 4.06)

    # MR4 gate and its RWLB contact
    d.box("poly", G_MR4 - 0.075, N2_BOTTOM - 0.13, G_MR4 + 0.075, 3.69)
    d.poly_contact(G_MR4, 3.69)
    d.mcon(G_MR4, 3.69)

    # Core nMOS contacts
    d.diff_contact(C_WBL, N1_CONTACT)
    d.diff_contact(C_SUPPLY, N1_CONTACT)
    d.diff_contact(C_WBLB, N1_CONTACT)
    d.square("licon", C_Q, N1_CONTACT, CUT)
    d.square("licon", C_QB, N1_CONTACT, CUT)

    # Core pMOS contacts
    d.square("licon", C_Q, P_CONTACT, CUT)
    d.diff_contact(C_SUPPLY, P_CONTACT, along="x")
    d.square("licon", C_QB, P_CONTACT, CUT)

    # Q and QB straps and the cross-couple wires
    for x in (C_Q, C_QB):
        d.box("li", x - half, N1_CONTACT - half - 0.085, x + half, P_CONTACT + half + 0.085)
    d.box("li", 0.98, 1.04, C_QB + half, 1.21)
    d.box("li", C_Q - half, 1.38, 2.01, 1.55)

    # Read port contacts
    for x in (C_RBL, C_X, C_VSS, C_X4, C_VDD4):
        d.square("licon", x, N2_CONTACT, CUT)
    d.box("li", C_RBL - half - 0.085, N2_CONTACT - half, C_RBL + half + 0.085, N2_CONTACT + half)

    # X: both islands joined below the read port
    d.box("li", C_X - half, 2.465, C_X + half, N2_CONTACT + half + 0.085)
    d.box("li", C_X4 - half, 2.465, C_X4 + half, N2_CONTACT + half + 0.085)
    d.box("li", C_X - half, 2.465, C_X4 + half, 2.635)

    # VSS from MR3 up to the tap strip
    d.box("li", C_VSS - half - 0.08, N2_CONTACT - half, C_VSS + half + 0.08, N2_CONTACT + half)
    d.box("li", C_VSS - half, N2_CONTACT - half, C_VSS + half, HEIGHT)

    # VDD from the n-tap up to the MR4 drain
    d.square("licon", C_VDD4, P_CONTACT, CUT)
    d.box("li", C_VDD4 - half, P_CONTACT - half - 0.085, C_VDD4 + half, N2_CONTACT + half + 0.085)
    d.mcon(C_VDD4, P_CONTACT)
    d.mcon(C_SUPPLY, P_CONTACT)

    # p-tap contacts and rail
    d.span("li", HEIGHT - half, HEIGHT + half)
    for x in (0.30, 0.80, 1.30, 2.30, 2.80):
        d.square("licon", x, HEIGHT, CUT)
    for x in (0.55, 1.55, 2.55):
        d.mcon(x, HEIGHT)

    # VVSS from the pull-down sources down to the bottom rail
    d.box("li", C_SUPPLY - half, -half, C_SUPPLY + half, N1_CONTACT + half + 0.085)
    d.mcon(C_SUPPLY, 0)

    # Metal1 rails and wordlines
    d.span("met1", -RAIL_HALF, RAIL_HALF)
    d.span("met1", HEIGHT - RAIL_HALF, HEIGHT + RAIL_HALF)
    for bottom, top in (TRACK_WWL, TRACK_VDD, TRACK_RWLB, TRACK_RWL):
        d.span("met1", bottom, top)

    # Bitlines on metal2, RBL between WBL and WBLB
    d.bitline_drop(C_WBL, N1_CONTACT)
    d.bitline_drop(C_WBLB, N1_CONTACT)
    d.bitline_drop(C_RBL, N2_CONTACT, via_x=M2_RBL)
    for x in (C_WBL, M2_RBL, C_WBLB):
        d.box("met2", x - 0.13, 0, x + 0.13, HEIGHT)

    return cell


def label_bitcell(cell, layout):
    d = Drawing(layout, cell, SHIFT)
    d.label("met2", "WBL", C_WBL, HEIGHT / 2)
    d.label("met2", "WBLB", C_WBLB, HEIGHT / 2)
    d.label("met2", "RBL", M2_RBL, HEIGHT / 2)
    d.label("met1", "WWL", M2_RBL, sum(TRACK_WWL) / 2)
    d.label("met1", "RWL", M2_RBL, sum(TRACK_RWL) / 2)
    d.label("met1", "RWLB", M2_RBL, sum(TRACK_RWLB) / 2)
    d.label("met1", "VDD", 0.6, sum(TRACK_VDD) / 2)
    d.label("met1", "VVSS", 0.6, 0)
    d.label("met1", "VSS", 0.6, HEIGHT)


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
def placement(row, column):
    """Mirrored neighbours: odd rows flip about x, odd columns about y."""
    flip_y, flip_x = row % 2 == 1, column % 2 == 1
    y = (row + 1) * HEIGHT if flip_y else row * HEIGHT
    x = (column + 1) * WIDTH if flip_x else column * WIDTH
    if flip_x and flip_y:
        rotation = db.DTrans(db.DTrans.R180)
    elif flip_x:
        rotation = db.DTrans(db.DTrans.M90)
    elif flip_y:
        rotation = db.DTrans(db.DTrans.M0)
    else:
        rotation = db.DTrans()
    return db.DTrans(db.DVector(x, y)) * rotation


def draw_tile(layout, bitcell):
    tile = layout.create_cell("bitcell_tile")
    d = Drawing(layout, tile)
    for row in range(ROWS):
        for column in range(COLUMNS):
            tile.insert(db.DCellInstArray(bitcell.cell_index(), placement(row, column)))

    # Supply straps left of the array, one metal2 line for each supply
    top = ROWS * HEIGHT
    straps = {"VDD": -0.6, "VSS": -1.2, "VVSS": -1.8}
    for x in straps.values():
        d.box("met2", x - 0.13, -RAIL_HALF, x + 0.13, top + RAIL_HALF)

    def rail(net, y, bottom, top_edge):
        d.box("met1", straps[net] - 0.13, bottom, 0, top_edge)
        d.box("met1", straps[net] - 0.13, y - 0.16, straps[net] + 0.13, y + 0.16)
        d.square("via", straps[net], y, VIA)

    for row in range(ROWS):
        flip = row % 2 == 1
        base = row * HEIGHT
        vdd = base + (HEIGHT - sum(TRACK_VDD) / 2 if flip else sum(TRACK_VDD) / 2)
        rail("VDD", vdd, vdd - 0.115, vdd + 0.115)
    for edge in range(0, ROWS + 1, 2):
        y = edge * HEIGHT
        rail("VVSS", y, y - RAIL_HALF, y + RAIL_HALF)
    for edge in range(1, ROWS, 2):
        y = edge * HEIGHT
        rail("VSS", y, y - RAIL_HALF, y + RAIL_HALF)

    # Port labels on the rows and columns
    for column in range(COLUMNS):
        move = placement(0, column)
        for name, x in (("WBL", C_WBL), ("WBLB", C_WBLB), ("RBL", M2_RBL)):
            point = move * db.DPoint(x + SHIFT, HEIGHT / 2)
            d.label("met2", f"{name}{column}", point.x, point.y)
    for row in range(ROWS):
        move = placement(row, 0)
        for name, track in (("WWL", TRACK_WWL), ("RWL", TRACK_RWL), ("RWLB", TRACK_RWLB)):
            point = move * db.DPoint(M2_RBL + SHIFT, sum(track) / 2)
            d.label("met1", f"{name}{row}", point.x, point.y)
    for net, x in straps.items():
        d.label("met2", net, x, top / 2)
    return tile


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = draw_bitcell(layout)
    draw_tile(layout, bitcell)

    # The cell file holds its own labels; the tile's cell copy must not, so that
    # each tile port is labelled once in the top cell.
    single = db.Layout()
    single.dbu = 0.001
    alone = single.create_cell("bitcell10t")
    alone.copy_tree(bitcell)
    label_bitcell(alone, single)
    single.write(str(folder / "bitcell10t.gds"))
    layout.write(str(folder / "bitcell_tile.gds"))

    print(f"bitcell10t area = {WIDTH * HEIGHT:.3f} um2 ({WIDTH:g} um by {HEIGHT:g} um)")
    print(f"bitcell_tile area = {COLUMNS * WIDTH * ROWS * HEIGHT:.1f} um2 of cells")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
