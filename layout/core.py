# ------------------------------------------------------------------------------
# core.py  Drawn core of alctac, written as GDS
# ------------------------------------------------------------------------------
import os
import sys

import klayout.db as db

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_GDS = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
GRID     = 0.005

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "npc":   (95, 20), "nsdm":  (93, 44), "psdm":  (94, 20),
    "lvtn":  (125, 44), "li":   (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "rpm":   (86, 20),
    "polyres": (66, 13), "prbndry": (235, 4),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ------------------------------------------------------------------------------
# Rules used by the drawing
# ------------------------------------------------------------------------------
SD       = 0.29    # source or drain column, licon 0.17 plus 0.06 each side
ENDCAP   = 0.13    # poly past diff
BAR_GAP  = 0.20    # diff to gate bar
BAR_H    = 0.35
GLICON   = 0.29    # diff top to gate licon
DBUS_Y   = 0.70    # diff top to drain bus
SBUS_Y   = 0.20    # diff bottom to source bus top
BUS_W    = 0.30
PITCH1   = 0.34    # licon
PITCHM   = 0.36    # mcon
MIM_VIA  = 0.45


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYER.items()}
        self.text = {key: self.layout.layer(*value) for key, value in LABEL.items()}
        self.kit = None
        self.kit_cells = {}
        self.axis = None

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        # snap the corner and the size apart, so that equal cuts stay equal
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        width, height = snap(x2 - x1), snap(y2 - y1)
        x1, y1 = snap(x1), snap(y1)
        x2, y2 = round(x1 + width, 4), round(y1 + height, 4)
        if self.axis is None:
            self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        else:
            flip = 2 * self.axis
            self.top.shapes(self.index[layer]).insert(db.DBox(round(flip - x2, 4), y1, round(flip - x1, 4), y2))
        return (x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        x = snap(x) if self.axis is None else round(2 * self.axis - snap(x), 4)
        self.top.shapes(self.text[layer]).insert(db.DText(text, db.DTrans(x, snap(y))))

    def hwire(self, layer, x1, x2, y, width):
        return self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.box(layer, x - width / 2, y1, x + width / 2, y2)

    # --------------------------------------------------------------------------
    # Vias, each with its own landing pads
    # --------------------------------------------------------------------------
    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("met1", x, y, 0.32)

    def pin_contact(self, x, y, width=0.32, height=0.32):
        """mcon onto the li of a kit cell's pin, which has its own li."""
        self.square("mcon", x, y, 0.17)
        self.box("met1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y):
        # the met1 pad keeps within a 0.3 um bus, so no notch forms
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        # the met3 pad keeps within a 0.4 um track
        self.square("via2", x, y, 0.20)
        self.square("met2", x, y, 0.40)
        self.box("met3", x - 0.325, y - 0.2, x + 0.325, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.20)
        self.square("met3", x, y, 0.50)
        self.square("met4", x, y, 0.50)

    def stack(self, x, y, lower, upper):
        order = ["met1", "met2", "met3", "met4"]
        steps = {"met1": self.via1, "met2": self.via2, "met3": self.via3}
        for layer in order[order.index(lower):order.index(upper)]:
            steps[layer](x, y)

    # --------------------------------------------------------------------------
    # Kit standard cells
    # --------------------------------------------------------------------------
    def kit_cell(self, name, x, y):
        if self.kit is None:
            self.kit = db.Layout()
            self.kit.read(CELL_GDS)
        if name not in self.kit_cells:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit.cell(name))
            self.kit_cells[name] = cell
        trans = db.DCplxTrans(1, 0, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(self.kit_cells[name].cell_index(), trans))

    # --------------------------------------------------------------------------
    # MOSFET with vertical fingers
    # --------------------------------------------------------------------------
    def mos(self, kind, x, top, w, l, nf=1, lvt=False):
        """Fingers share diffusion. Even columns are sources, bussed below the
        diffusion; odd columns are drains, bussed above the gate bar. The gate
        is brought out on a met1 pad left of the device."""
        pitch = l + SD
        width = nf * pitch + SD
        bottom = top - w
        self.box("diff", x, bottom, x + width, top)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, bottom - 0.125, x + width + 0.125, top + 0.125)
        if lvt:
            self.box("lvtn", x - 0.18, bottom - 0.18, x + width + 0.18, top + 0.18)

        # gates and bar
        centres = []
        for k in range(nf):
            gx = x + SD + k * pitch
            self.box("poly", gx, bottom - ENDCAP, gx + l, top + BAR_GAP)
            centres.append(gx + l / 2)
        self.box("poly", x + SD - 0.1, top + BAR_GAP, x + SD + (nf - 1) * pitch + l + 0.1, top + BAR_GAP + BAR_H)
        ly = top + GLICON
        contacts = [centres[0]]
        for cx in centres[1:]:
            if cx - contacts[-1] >= PITCH1:
                contacts.append(cx)
        for cx in contacts:
            self.box("licon", cx - 0.085, ly, cx + 0.085, ly + 0.17)
        self.box("npc", contacts[0] - 0.185, ly - 0.1, contacts[-1] + 0.185, ly + 0.27)
        gate_x = x - 0.36
        gate_y = ly + 0.085
        self.box("li", gate_x - 0.165, ly, contacts[-1] + 0.165, ly + 0.17)
        self.mcon(gate_x, gate_y)

        # source and drain columns
        count = max(1, int((w - 0.12 - 0.17) / PITCH1 + 1e-9) + 1)
        first = bottom + (w - (count * 0.17 + (count - 1) * 0.17)) / 2
        strip = count * 0.17 + (count - 1) * 0.17 + 0.16
        mcount = max(1, int((strip - 0.17) / PITCHM + 1e-9) + 1)
        mfirst = bottom + (w - (mcount * 0.17 + (mcount - 1) * 0.19)) / 2
        sources, drains = [], []
        for j in range(nf + 1):
            cx = x + j * pitch + SD / 2
            for i in range(count):
                y = first + i * PITCH1
                self.box("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
            self.box("li", cx - 0.085, min(first - 0.08, bottom + w / 2 - 0.17), cx + 0.085,
                     max(first + (count - 1) * PITCH1 + 0.25, bottom + w / 2 + 0.17))
            for i in range(mcount):
                y = mfirst + i * PITCHM
                self.box("mcon", cx - 0.085, y, cx + 0.085, y + 0.17)
            low = mfirst - 0.03
            high = mfirst + (mcount - 1) * PITCHM + 0.2
            if j % 2 == 0:
                self.box("met1", cx - 0.145, bottom - SBUS_Y - BUS_W, cx + 0.145, high)
                sources.append(cx)
            else:
                self.box("met1", cx - 0.145, low, cx + 0.145, top + DBUS_Y + BUS_W)
                drains.append(cx)
        sy = bottom - SBUS_Y - BUS_W / 2
        dy = top + DBUS_Y + BUS_W / 2
        self.hwire("met1", x, x + width, sy, BUS_W)
        self.hwire("met1", x, x + width, dy, BUS_W)
        return {"x": x, "right": x + width, "top": top, "bottom": bottom,
                "gate": (gate_x, gate_y), "source_y": sy, "drain_y": dy,
                "sources": sources, "drains": drains}

    # --------------------------------------------------------------------------
    # Taps
    # --------------------------------------------------------------------------
    def tap_strip(self, kind, x1, x2, y):
        """A row of substrate (p) or well (n) contacts on a met1 strip."""
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.box("li", x1 + 0.04, y - 0.165, x2 - 0.04, y + 0.165)
        n = int((x2 - x1 - 0.24 - 0.17) / PITCH1) + 1
        for i in range(n):
            cx = x1 + 0.12 + 0.085 + i * PITCH1
            self.box("licon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
        n = int((x2 - x1 - 0.24 - 0.17) / PITCHM) + 1
        for i in range(n):
            cx = x1 + 0.12 + 0.085 + i * PITCHM
            self.box("mcon", cx - 0.085, y - 0.085, cx + 0.085, y + 0.085)
        self.hwire("met1", x1, x2, y, 0.34)

    # --------------------------------------------------------------------------
    # MIM capacitor, top plate on met4 and bottom plate on met3
    # --------------------------------------------------------------------------
    # Magic counts met4 over capm as wiring capacitance to met3 on top of
    # the device itself, so met4 is kept off the capm as far as the contact
    # allows. The bottom plate is drawn by the caller.
    def mim_centre(self, x, y, w, l):
        """capm box exactly w by l at (x, y), contacted by one column of via3
        down its middle; returns the column's box grown by 0.2 um."""
        self.box("capm", x, y, x + w, y + l)
        ny = int((l - 1.0 - 0.2) / MIM_VIA + 1e-9) + 1
        x0 = x + (w - 0.2) / 2
        y0 = y + (l - (0.2 + (ny - 1) * MIM_VIA)) / 2
        for j in range(ny):
            self.box("via3", x0, y0 + j * MIM_VIA, x0 + 0.2, y0 + j * MIM_VIA + 0.2)
        return (x0 - 0.2, y0 - 0.2, x0 + 0.4, y0 + (ny - 1) * MIM_VIA + 0.4)

    def mim_edge(self, x, y, w, l):
        """capm box contacted along its left edge, with a met4 strip over
        the via3 column."""
        self.box("capm", x, y, x + w, y + l)
        ny = int((l - 1.0 - 0.2) / MIM_VIA + 1e-9) + 1
        y0 = y + (l - (0.2 + (ny - 1) * MIM_VIA)) / 2
        for j in range(ny):
            self.box("via3", x + 0.5, y0 + j * MIM_VIA, x + 0.7, y0 + j * MIM_VIA + 0.2)
        return self.box("met4", x + 0.3, y0 - 0.2, x + 0.9, y0 + (ny - 1) * MIM_VIA + 0.4)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------
    def write(self, path):
        bbox = self.top.dbbox()
        self.box("prbndry", bbox.left, bbox.bottom, bbox.right, bbox.top)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        return bbox


# ------------------------------------------------------------------------------
# trim_bank
# ------------------------------------------------------------------------------
# Unit map of the two core rows, bit number or D for the shorted dummy. Row 1
# is row 0 turned by 180 degrees, so every bit but bit 0 is common-centroid.
TRIM_MAP   = ["4342434104342434",
              "4342434D14342434"]
TRIM_UNIT  = 2.305   # with its wiring, 2.0 % of nominal Cint
TRIM_PITCH = 3.5
TRIM_FIXED = 14.14
TRIM_BITS  = [       # finger width and count of the vg switches
    {"mp": (2, 1), "mn": (0.5, 1)},
    {"mp": (4, 1), "mn": (1, 1)},
    {"mp": (4, 2), "mn": (2, 1)},
    {"mp": (4, 4), "mn": (4, 1)},
    {"mp": (4, 8), "mn": (4, 2)},
]
BIT_PITCH  = 10.0
LINE_PITCH = 1.4


def dummy_unit(d, x, y, size):
    """Shorted dummy: the top plate goes to the plate through a via3 column
    in the gap on its left, clear of a track crossing its middle."""
    d.box("capm", x, y, x + size, y + size)
    rows = [y + (size - 0.2 - 2 * MIM_VIA) / 2 + k * MIM_VIA for k in range(3)]
    for vy in rows:
        d.box("via3", x + 0.2, vy, x + 0.4, vy + 0.2)
        d.box("via3", x - 0.46, vy, x - 0.26, vy + 0.2)
    d.box("met4", x - 0.61, rows[0] - 0.2, x + 0.465, rows[-1] + 0.4)


def trim_bank(path):
    d = Drawing("trim_bank")
    unit = TRIM_UNIT
    pitch = TRIM_PITCH
    cols = len(TRIM_MAP[0]) + 2
    rows = len(TRIM_MAP) + 2

    # --------------------------------------------------------------------------
    # Vertical plan, from the standard-cell row up
    # --------------------------------------------------------------------------
    y_std   = 0.0
    y_sub   = 3.7                        # substrate strip
    y_nrow  = 8.8                        # top of the n diffusions
    y_ntap  = y_nrow + 1.6               # well strip
    y_prow  = y_nrow + 6.5               # top of the p diffusions
    y_vg    = y_prow + 2.0
    y_out   = y_vg + 2.0
    y_merge = y_out + 2.0                # bit 0 merge line
    y_array = y_merge + 4 * LINE_PITCH + 2.3
    x_array = 22.0                       # left dummy column
    x_switch = x_array + 1.0
    x_end = x_switch + 5 * BIT_PITCH + 1.0
    array_top = y_array + (rows - 1) * pitch + unit

    # Merge lines alternate with grounded shields, because a bit that is on
    # couples to a bit that is off through their lines straight into Cint.
    bottom_line = {b: y_merge + b * LINE_PITCH for b in range(5)}
    top_line = {b: array_top + 2.5 + (4 - b) * LINE_PITCH for b in range(1, 5)}
    x_side = {b: x_array + cols * pitch + 1.0 + (4 - b) * 2.5 for b in range(1, 5)}
    x_side[0] = x_side[1]
    x_spine = x_side[1] + 2.5
    shields = [y - LINE_PITCH / 2 for y in list(bottom_line.values()) + list(top_line.values())]
    shields += [bottom_line[4] + LINE_PITCH / 2, top_line[1] + LINE_PITCH / 2]

    # --------------------------------------------------------------------------
    # Unit array in a ring of shorted dummies
    # --------------------------------------------------------------------------
    for r in range(rows):
        for c in range(cols):
            x = x_array + c * pitch
            y = y_array + r * pitch
            core = 0 < r < rows - 1 and 0 < c < cols - 1
            bit = TRIM_MAP[r - 1][c - 1] if core else "D"
            if bit == "D":
                dummy_unit(d, x, y, unit)
                continue
            cover = d.mim_centre(x, y, unit, unit)
            cx = x + unit / 2
            b = int(bit)
            if r == 1:
                d.vwire("met4", cx, bottom_line[b] - 0.25, cover[3], 0.4)
                d.via3(cx, bottom_line[b])
            else:
                d.vwire("met4", cx, cover[1], top_line[b] + 0.25, 0.4)
                d.via3(cx, top_line[b])

    # merge lines, the top ones brought down on the right
    for b, y in bottom_line.items():
        d.hwire("met3", x_switch - 0.5, x_side[b] + 0.25, y, 0.4)
    for b, y in top_line.items():
        d.hwire("met3", x_array + pitch, x_side[b] + 0.25, y, 0.4)
        d.vwire("met4", x_side[b], bottom_line[b] - 0.25, y + 0.25, 0.5)
        d.via3(x_side[b], y)
        d.via3(x_side[b], bottom_line[b])
    for y in shields:
        d.hwire("met3", x_switch - 0.5, x_spine + 0.25, y, 0.3)
        d.via3(x_spine, y)
    d.vwire("met4", x_spine, y_sub, max(shields) + 0.25, 0.5)
    d.stack(x_spine, y_sub, "met1", "met4")

    # --------------------------------------------------------------------------
    # Fixed part, top plate to vg
    # --------------------------------------------------------------------------
    x_fixed = x_array - 17.0
    y_fixed = y_array + (array_top - y_array) / 2 - TRIM_FIXED / 2
    cover = d.mim_edge(x_fixed, y_fixed, TRIM_FIXED, TRIM_FIXED)
    x_vg = x_fixed - 1.5
    d.box("met4", x_vg - 0.4, cover[1], cover[2], cover[1] + 1.0)
    d.vwire("met4", x_vg, y_vg - 0.25, cover[1] + 1.0, 0.8)
    d.via3(x_vg, y_vg)

    # bottom plate of everything, brought down to the out bus
    d.box("met3", x_fixed - 1, y_fixed - 1, x_fixed + TRIM_FIXED + 1, y_fixed + TRIM_FIXED + 1)
    d.box("met3", x_fixed, y_array - 0.5, x_array + (cols - 1) * pitch + unit + 0.5, array_top + 0.5)
    d.box("met3", x_fixed, y_out - 0.3, x_fixed + 2.8, y_fixed)

    # --------------------------------------------------------------------------
    # Buses and rails
    # --------------------------------------------------------------------------
    d.hwire("met3", x_vg - 0.4, x_end, y_vg, 0.6)
    d.hwire("met3", x_fixed, x_end, y_out, 0.6)
    d.label("met3", "vg", x_vg, y_vg)
    d.label("met3", "out", x_fixed + 1.0, y_out)

    # standard-cell row filler: rails and well between the kit cells
    row_left = x_switch - 1.5
    d.tap_strip("p", row_left, x_spine + 0.5, y_sub)
    d.box("met1", row_left, y_std - 0.24, x_end, y_std + 0.24)
    d.box("met1", row_left, y_std + 2.48, x_end, y_std + 2.96)
    d.box("nwell", row_left - 0.19, y_std + 1.305, x_end + 0.19, y_std + 2.91)
    d.label("met1", "vss", row_left + 0.3, y_std)
    d.label("met1", "vdd", row_left + 0.3, y_std + 2.72)

    # body strips, tied to the rails at both ends
    d.box("nwell", row_left - 0.5, y_nrow + 1.2, x_end + 0.5, y_prow + 0.6)
    d.tap_strip("n", row_left, x_end, y_ntap)
    for x in (row_left + 0.2, x_end - 0.2):
        d.via1(x, y_std)
        d.via1(x, y_sub)
        d.vwire("met2", x, y_std, y_sub, 0.32)
    for x in (row_left + 0.9, x_end - 0.9):
        d.via1(x, y_std + 2.72)
        d.via1(x, y_ntap)
        d.vwire("met2", x, y_std + 2.72, y_ntap, 0.32)

    # --------------------------------------------------------------------------
    # Switches and buffers, one column per bit
    # --------------------------------------------------------------------------
    for b, sizes in enumerate(TRIM_BITS):
        x0 = x_switch + b * BIT_PITCH
        xa = x0 + 1.0          # gated by tb: mp over hn
        xb = x0 + 7.4          # gated by ts: hp over mn
        wp, nfp = sizes["mp"]
        wn, nfn = sizes["mn"]
        mp = d.mos("p", xa, y_prow, wp, 0.35, nfp, lvt=True)
        hp = d.mos("p", xb, y_prow, 0.42, 0.15)
        hn = d.mos("n", xa, y_nrow, 0.42, 0.15)
        mn = d.mos("n", xb, y_nrow, wn, 0.15, nfn, lvt=True)

        # unit plates: drains joined in each row, met2 up to the merge line
        d.hwire("met1", mp["drains"][0] - 0.145, hp["drains"][-1] + 0.145, mp["drain_y"], BUS_W)
        d.hwire("met1", hn["drains"][0] - 0.145, mn["drains"][-1] + 0.145, hn["drain_y"], BUS_W)
        xp = xb - 1.0
        d.via1(xp, mp["drain_y"])
        d.via1(xp, hn["drain_y"])
        d.vwire("met2", xp, hn["drain_y"], bottom_line[b], 0.4)
        d.via2(xp, bottom_line[b])

        # sources up to vg and out
        for device, net_y, x in ((mp, y_vg, mp["sources"][0]),
                                 (mn, y_vg, max(mn["sources"][-1] + 0.6, xb + 1.6)),
                                 (hp, y_out, hp["sources"][-1] + 0.75),
                                 (hn, y_out, hn["sources"][0] + 0.55)):
            if x > device["sources"][-1] + 0.145:
                d.hwire("met1", device["sources"][-1], x + 0.16, device["source_y"], BUS_W)
            d.via1(x, device["source_y"])
            d.vwire("met2", x, device["source_y"], net_y, 0.32)
            d.via2(x, net_y)

        # buffers t -> tb -> ts, with a tap cell on the left; inv1 is placed so
        # that the tb line lands on the link between the two inverters
        ga = mp["gate"][0]
        xi = ga - 1.2
        d.kit_cell("sky130_fd_sc_hd__tapvpwrvgnd_1", xi - 0.46, y_std)
        d.kit_cell("sky130_fd_sc_hd__inv_1", xi, y_std)
        d.kit_cell("sky130_fd_sc_hd__inv_1", xi + 1.38, y_std)
        a1 = (xi + 0.485, y_std + 1.195)
        y1 = (xi + 0.935, y_std + 1.195)
        a2 = (xi + 1.38 + 0.485, y_std + 1.195)
        y2 = (xi + 1.38 + 0.885, y_std + 1.90)
        d.pin_contact(*a1)
        d.pin_contact(*y1, width=0.23, height=0.29)
        d.pin_contact(*a2)
        d.pin_contact(*y2)
        d.box("met1", xi + 0.82, y1[1] - 0.145, a2[0] + 0.16, y1[1] + 0.145)
        d.box("met1", y2[0] - 0.16, y2[1] - 0.16, hp["gate"][0] + 0.16, y2[1] + 0.16)

        # gates down to the buffers
        for gate, low, high in ((ga, y1[1], mp["gate"][1]), (hp["gate"][0], y2[1], hp["gate"][1])):
            d.via1(gate, low)
            d.via1(gate, high)
            d.vwire("met2", gate, low, high, 0.32)
        d.via1(*hn["gate"])
        d.via1(*mn["gate"])

        # control input, brought to the lower edge
        d.via1(*a1)
        d.vwire("met2", a1[0], y_std - 1.0, a1[1], 0.32)
        d.label("met2", f"t{b}", a1[0], y_std - 0.8)

    return d.write(path)


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------
# The other blocks are drawn as rows of devices placed by hand. Between two
# rows lies a channel with one met3 track for each net that meets there: gates
# and drains reach the channel above their row and sources the one below, on
# met2 stubs. A net in several channels is joined by a met4 spine right of
# the rows. Tracks, stubs and spines are straight.
TRACK_PITCH = 0.8
SPINE_PITCH = 1.1


class Pin:
    def __init__(self, net, xs, y, up, width=0.3, layer="met1", skip=False):
        self.net, self.layer = net, layer
        self.xs = xs if isinstance(xs, (list, tuple)) else [xs]
        self.y = y
        self.up = up
        self.width = width
        self.skip = skip


class Mos:
    def __init__(self, name, d, g, s, w, l, nf=1, lvt=False, gap=0.9, single=False):
        self.name, self.nets = name, {"d": d, "g": g, "s": s}
        self.w, self.l, self.nf, self.lvt, self.gap = w, l, nf, lvt, gap
        self.single = single

    def width(self):
        return 0.52 + self.nf * (self.l + SD) + SD

    def depth(self):
        return self.w

    def draw(self, d, kind, x, top):
        device = d.mos(kind, x + 0.52, top, self.w, self.l, self.nf, self.lvt)
        # stubs may leave the buses anywhere, the middle first
        middle = (device["x"] + device["right"]) / 2
        count = int((device["right"] - device["x"] - 0.32) / 0.1) + 1
        places = sorted((device["x"] + 0.16 + i * 0.1 for i in range(count)), key=lambda p: abs(p - middle))
        # A device that the schematic has once is drawn once; its mirror image
        # is a dummy with gate and drain tied to the source bus.
        dummy = self.single and d.axis is not None
        if dummy:
            gx = device["gate"][0]
            d.vwire("met1", gx, device["source_y"] - BUS_W / 2, device["drain_y"] + BUS_W / 2, 0.32)
            d.hwire("met1", gx - 0.16, device["x"], device["source_y"], BUS_W)
            d.hwire("met1", gx - 0.16, device["x"], device["drain_y"], BUS_W)
        gate = Pin(self.nets["g"], device["gate"][0], device["gate"][1], True, skip=dummy)
        drain = Pin(self.nets["d"], places, device["drain_y"], True, skip=dummy)
        source = Pin(self.nets["s"], places, device["source_y"], False)
        return [gate, drain, source]


class Resistor:
    """Series chain of res_high_po segments, side by side, joined at
    alternate ends. The first segment's top head is end a."""
    HEAD = 2.08

    def __init__(self, name, a, b, w, l, count=1, gap=0.9, pitch=1.27):
        self.name, self.a, self.b = name, a, b
        self.w, self.l, self.count, self.gap, self.pitch = w, l, count, gap, pitch

    def width(self):
        return (self.count - 1) * self.pitch + 1.27

    def depth(self):
        return self.l + 2 * self.HEAD - 0.9

    def draw(self, d, kind, x, top):
        # heads start 0.9 um above the row top so that the row's own taps fit
        w, l = self.w, self.l
        ytop = top + 0.9
        ybot = ytop - l - 2 * self.HEAD
        x0 = x + 0.635
        d.box("rpm", x0 - 0.635, ybot - 0.2, x0 + (self.count - 1) * self.pitch + 0.635, ytop + 0.2)
        d.box("psdm", x0 - w / 2 - 0.11, ybot - 0.11, x0 + (self.count - 1) * self.pitch + w / 2 + 0.11, ytop + 0.11)
        d.box("npc", x0 - w / 2 - 0.095, ybot - 0.095, x0 + (self.count - 1) * self.pitch + w / 2 + 0.095, ytop + 0.095)
        heads = []
        for k in range(self.count):
            cx = x0 + k * self.pitch
            d.box("poly", cx - w / 2, ybot, cx + w / 2, ytop)
            d.box("polyres", cx - w / 2, ybot + self.HEAD, cx + w / 2, ytop - self.HEAD)
            ends = []
            for y_body, sign in ((ytop - self.HEAD, 1), (ybot + self.HEAD, -1)):
                y_far = y_body + sign * self.HEAD
                d.box("licon", cx - 0.095, y_body, cx + 0.095, y_body + sign * 2.0)
                d.box("li", cx - w / 2, y_body - sign * 0.08, cx + w / 2, y_far)
                columns = [cx] if w < 0.5 else [cx - 0.18, cx + 0.18]
                for mx in columns:
                    for i in range(6):
                        my = y_body + sign * (0.095 + i * 0.36)
                        d.square("mcon", mx, my, 0.17)
                d.box("met1", cx - w / 2 + 0.05, y_body - sign * 0.055, cx + w / 2 - 0.05, y_far - sign * 0.03)
                ends.append((cx, y_body + sign * 1.0))
            heads.append(ends)
        for k in range(1, self.count):
            end = 1 if k % 2 else 0
            (xa, ya), (xb, yb) = heads[k - 1][end], heads[k][end]
            d.hwire("met1", xa - 0.15, xb + 0.15, ya, 0.4)
        last = heads[-1][1 if self.count % 2 else 0]
        pins = [Pin(self.a, heads[0][0][0], heads[0][0][1], True)]
        pins.append(Pin(self.b, last[0], last[1], self.count % 2 == 0))
        return pins


class Mim:
    """MIM with its top plate on a met4 strip brought to the channel above
    and its bottom plate on met3 brought to the channel below."""
    MARGIN = 2.0

    def __init__(self, name, top_net, bottom_net, w, l, gap=1.0):
        self.name, self.top_net, self.bottom_net = name, top_net, bottom_net
        self.w, self.l, self.gap = w, l, gap

    def width(self):
        return self.w + 2.0

    def depth(self):
        return self.l + 2 * self.MARGIN - 0.9

    def draw(self, d, kind, x, top):
        xc, ytop = x + 1.0, top + 0.9 - self.MARGIN
        ybot = ytop - self.l
        d.box("met3", xc - 0.5, ybot - 0.5, xc + self.w + 0.5, ytop + 0.5)
        strip = d.mim_edge(xc, ybot, self.w, self.l)
        sx = (strip[0] + strip[2]) / 2
        d.vwire("met4", sx, strip[1], ytop + self.MARGIN - 0.25, 0.6)
        yp = ytop + self.MARGIN - 0.25
        d.via3(sx, yp)
        bx = xc + self.w / 2
        yb = ybot - self.MARGIN + 0.25
        d.vwire("met3", bx, yb - 0.25, ybot, 1.0)
        return [Pin(self.top_net, sx, yp, True, 0.4, "met3"), Pin(self.bottom_net, bx, yb, False, 0.4, "met3")]


class KitCell:
    """Kit standard cell on its own rails; pin A is brought down, Y up."""
    PINS = {"sky130_fd_sc_hd__inv_1": {"A": (0.485, 1.195), "Y": (0.885, 1.9)},
            "sky130_fd_sc_hd__inv_2": {"A": (0.27, 1.2), "Y": (0.69, 1.9)}}
    WIDTH = {"sky130_fd_sc_hd__inv_1": 1.38, "sky130_fd_sc_hd__inv_2": 1.38,
             "sky130_fd_sc_hd__tapvpwrvgnd_1": 0.46}

    def __init__(self, name, cell, pins, gap=0.0):
        self.name, self.cell, self.pins, self.gap = name, cell, pins, gap

    def width(self):
        return self.WIDTH[self.cell]

    def depth(self):
        return 2.72 - 0.9

    def draw(self, d, kind, x, top):
        # kit cells are never mirrored
        y0 = top + 0.9 - 2.72
        mirrored = d.axis is not None
        if not mirrored:
            d.kit_cell(self.cell, x, y0)
        pins = []
        for pin, net in self.pins.items():
            px, py = self.PINS[self.cell][pin]
            if not mirrored:
                d.pin_contact(x + px, y0 + py)
            pins.append(Pin(net, x + px, y0 + py, pin == "Y", width=0.2, skip=mirrored))
        return pins


class Row:
    TALL = 8.0

    def __init__(self, kind, items, body=None, x=0.0, outer=False):
        self.kind, self.items, self.x, self.outer = kind, items, x, outer
        self.body = body or {"n": "vss", "p": "vdd", "std": None}.get(kind, None)
        self.end = None

    def extent(self):
        """Height above the top line, height below it."""
        if self.kind == "std":
            return 1.2, 2.72 - 0.9 + 0.3
        depth = max(item.depth() for item in self.items)
        if self.kind in ("n", "p") and depth > self.TALL:
            return 2.0, depth + 0.95 + 0.33 + (0.2 if self.kind == "p" else 0.0)
        below = depth + (0.95 + 0.33 if self.kind in ("n", "p") else 0.5)
        if self.kind == "p":
            below += 0.2
        return 1.2, below

    def draw(self, d, top):
        pins = []
        x = self.x
        for item in self.items:
            x += item.gap
            pins += item.draw(d, self.kind, x, top)
            x += item.width()
        self.right = x
        # a row that ends on a mirror axis stops its taps short of it and
        # runs its rails and well onto it
        tap_end = x + 0.3 if self.end is None else self.end - 0.35
        well_end = x + 0.8 if self.end is None else self.end
        rail_end = x if self.end is None else self.end
        if self.kind in ("n", "p"):
            depth = max(item.depth() for item in self.items)
            y_tap = top - depth - 0.95
            left = self.x - 0.6
            d.tap_strip("p" if self.kind == "n" else "n", left, tap_end, y_tap)
            pins.append(Pin(self.body, [left + 0.25 + 0.1 * i for i in range(12)], y_tap, False))
            well_top = top + 1.05
            if depth > self.TALL:
                # a second strip above the drain buses keeps every diffusion
                # within the 15 um latch-up distance of a tap
                d.tap_strip("p" if self.kind == "n" else "n", left, tap_end, top + 1.5)
                pins.append(Pin(self.body, [left + 0.25 + 0.1 * i for i in range(12)], top + 1.5, True))
                well_top = top + 1.9
            if self.kind == "p":
                d.box("nwell", left - 0.5, y_tap - 0.55, well_end, well_top)
        if self.kind == "std":
            y0 = top + 0.9 - 2.72
            d.box("met1", self.x - 0.6, y0 - 0.24, rail_end, y0 + 0.24)
            d.box("met1", self.x - 0.6, y0 + 2.48, rail_end, y0 + 2.96)
            d.box("nwell", self.x - 0.6, y0 + 1.305, x + 0.19 if self.end is None else self.end, y0 + 2.91)
            pins.append(Pin("vss", self.x - 0.35, y0, False))
            pins.append(Pin("vdd", self.x - 0.35, y0 + 2.72, True))
        return pins


def stub(d, pin, x, ty, channel, span):
    """A met2 stub from a device pin up to its channel track at ty."""
    if pin.layer == "met1":
        d.via1(x, pin.y)
    else:
        d.via2(x, pin.y)
    d.vwire("met2", x, min(pin.y, ty), max(pin.y, ty), pin.width)
    d.via2(x, ty)
    low, high = span.get((channel, pin.net), (x, x))
    span[(channel, pin.net)] = (min(low, x), max(high, x))


def channel_nets(rows, trial):
    """The nets that reach each channel, and from which sides, in a trial drawing."""
    nets_in = [set() for _ in range(len(rows) + 1)]
    sides = {}
    for k, row in enumerate(rows):
        for pin in row.draw(trial, 0.0):
            channel = k + 1 if pin.up else k
            nets_in[channel].add(pin.net)
            sides.setdefault((channel, pin.net), set()).add(pin.up)
    return nets_in, sides


def build_rows(name, rows, ports, path, apart=()):
    """Draw rows bottom to top with channels between them and join the
    nets. Every net of the list ports gets a label. The pairs in apart get
    tracks mirrored about the middle of every channel, the first pair
    outermost, and spines mirrored about the vss spine, so that the two nets
    of a pair see the same wiring."""
    trial = Drawing(name)
    nets_in, sides = channel_nets(rows, trial)
    right = max(row.right for row in rows) + 1.0

    # vertical plan
    tops, channels = [], []
    y = 0.0
    for k, row in enumerate(rows):
        above, below = row.extent()
        height = 0.6 + len(nets_in[k]) * TRACK_PITCH
        channels.append((y, y + height))
        y += height + below
        tops.append(y)
        y += above
    channels.append((y, y + 0.6 + len(nets_in[-1]) * TRACK_PITCH))

    # Tracks: nets that only the row below reaches lie lowest in a channel and
    # nets that only the row above reaches highest, so that their stubs never
    # pass each other.
    order = []
    for nets in nets_in:
        for net in sorted(nets):
            if net not in order:
                order.append(net)

    ends = {net: k for k, pair in enumerate(apart) for net in pair}

    def place(channel, net):
        side = sides[(channel, net)]
        if net in ends:
            k = ends[net]
            return (-1, k) if net == apart[k][0] else (3, -k)
        return (0 if side == {True} else 2 if side == {False} else 1, order.index(net))

    track_y = {}
    for k, nets in enumerate(nets_in):
        for i, net in enumerate(sorted(nets, key=lambda net: place(k, net))):
            track_y[(k, net)] = channels[k][0] + 0.7 + i * TRACK_PITCH

    d = Drawing(name)
    met2 = []
    span = {}

    def free(boxes, net):
        # pads of one net may coincide but not overlap in part, which would
        # merge two vias into one long cut
        for i, box in enumerate(boxes):
            for other, owner, pad in met2:
                near = box[0] < other[2] + 0.139 and other[0] < box[2] + 0.139 \
                    and box[1] < other[3] + 0.139 and other[1] < box[3] + 0.139
                if near and (owner != net or (i > 0 and pad and box != other)):
                    return False
        return True

    for k, row in enumerate(rows):
        for pin in row.draw(d, tops[k]):
            channel = k + 1 if pin.up else k
            ty = track_y[(channel, pin.net)]
            pad = 0.16 if pin.layer == "met1" else 0.2
            for x in pin.xs:
                boxes = [(x - pin.width / 2, min(pin.y, ty), x + pin.width / 2, max(pin.y, ty)),
                         (x - pad, pin.y - pad, x + pad, pin.y + pad),
                         (x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)]
                if free(boxes, pin.net):
                    break
            else:
                raise RuntimeError(f"{name}: no free stub for {pin.net} near x={pin.xs[0]:.2f}")
            met2 += [(box, pin.net, i > 0) for i, box in enumerate(boxes)]
            stub(d, pin, x, ty, channel, span)

    # spines for nets in more than one channel, and for the ports
    count = {}
    for (channel, net) in span:
        count[net] = count.get(net, 0) + 1
    spines = [net for net in order if count.get(net, 0) > 1 or net in ports]
    if apart:
        # the pairs' spines come first, mirrored about the vss spine, so that
        # both nets of a pair have the same track lengths and neighbours
        firsts = [first for first, last in apart][::-1]
        lasts = [last for first, last in apart]
        spines = firsts + ["vss"] + lasts + [net for net in spines if net not in firsts + lasts + ["vss"]]
    spine_x = {net: right + 0.5 + i * SPINE_PITCH for i, net in enumerate(spines)}
    for (channel, net), (low, high) in span.items():
        ty = track_y[(channel, net)]
        end = spine_x.get(net, high)
        d.hwire("met3", low - 0.25, end + 0.25, ty, 0.4)
        if net in spine_x:
            d.via3(end, ty)
    for net, x in spine_x.items():
        ys = [track_y[(c, n)] for (c, n) in span if n == net]
        d.vwire("met4", x, min(ys) - 0.25, max(ys) + 0.25, 0.5)
        d.label("met4", net, x, min(ys))
    return d.write(path)


# ------------------------------------------------------------------------------
# Mirrored rows
# ------------------------------------------------------------------------------
# A differential block is drawn as its left half and the mirror image of that
# half, so the two nets of every pair get the same wiring. The rows list the
# left half, which ends on the axis, and the mirror image carries the partner
# of each paired net. Where the left half holds both nets of a pair, each net
# runs from its own left spine to the image of its partner's spine on a
# bridge. A device or kit cell marked single is drawn in the left half alone.
def build_mirrored(name, rows, ports, pairs, path, gap=1.0):
    partner = {}
    for a, b in pairs:
        partner[a], partner[b] = b, a

    trial = Drawing(name)
    for row in rows:
        row.x = 0.0
        row.draw(trial, 0.0)
    widths = [row.right for row in rows]
    axis = snap(1.5 + max(widths) + gap / 2)
    for row, width in zip(rows, widths):
        row.x = 1.5 if row.outer else snap(axis - gap / 2 - width)
        row.end = axis

    nets_in, sides = channel_nets(rows, trial)
    left_nets = set().union(*nets_in)
    bridged = [(a, b) for a, b in pairs if a in left_nets and b in left_nets]
    bridged_nets = [net for pair in bridged for net in pair]

    # Vertical plan. The bridges of a pair lie at the top of the highest
    # channel that the pair reaches and no other pair uses, one empty track
    # above the others, so that a bridge couples to no other bridge.
    home = {}
    for pair in bridged:
        reached = [k for k, nets in enumerate(nets_in) if set(pair) & nets]
        home[pair] = max(k for k in range(min(reached), max(reached) + 1) if k not in home.values())
    slots = [len(nets) + (3 if k in home.values() else 0) for k, nets in enumerate(nets_in)]
    tops, channels = [], []
    y = 0.0
    for k, row in enumerate(rows):
        above, below = row.extent()
        channels.append((y, y + 0.6 + slots[k] * TRACK_PITCH))
        y = channels[-1][1] + below
        tops.append(y)
        y += above
    channels.append((y, y + 0.6 + slots[-1] * TRACK_PITCH))

    # nets that only the row below reaches lie lowest in a channel and nets
    # that only the row above reaches highest, so their stubs never cross
    order = sorted(left_nets)

    def place(channel, net):
        side = sides[(channel, net)]
        return (0 if side == {True} else 2 if side == {False} else 1, order.index(net))

    track_y = {}
    for k, nets in enumerate(nets_in):
        for i, net in enumerate(sorted(nets, key=lambda net: place(k, net))):
            track_y[(k, net)] = channels[k][0] + 0.7 + i * TRACK_PITCH
    bridge_y = {}
    for pair, k in home.items():
        base = channels[k][0] + 0.7 + (len(nets_in[k]) + 1) * TRACK_PITCH
        bridge_y[pair[0]], bridge_y[pair[1]] = base, base + TRACK_PITCH

    # spines: the bridged nets nearest the axis, then the others
    count = {}
    for nets in nets_in:
        for net in nets:
            count[net] = count.get(net, 0) + 1
    spines = bridged_nets + [net for net in order
                             if net not in bridged_nets and (count[net] > 1 or net in ports)]
    spine_x = {net: snap(axis - gap / 2 - 0.6 - i * SPINE_PITCH) for i, net in enumerate(spines)}
    for row in rows:
        if row.kind == "mim" and row.right > min(spine_x.values()) - 1.0:
            raise RuntimeError(f"{name}: a capacitor row reaches the spines")

    # The image keeps the tracks and spines of the left half even where a
    # single item leaves it without a stub, so their lengths stay equal.
    d = Drawing(name)
    chosen = {}
    span = {}
    for side in ("left", "mirror"):
        d.axis = None if side == "left" else axis
        met2 = []

        def free(boxes, net):
            """Pads of one net may coincide, or lie side by side on a track
            with their cuts 0.2 um apart and the gap between them filled."""
            fills = []
            for i, box in enumerate(boxes):
                for other, owner, pad in met2:
                    near = box[0] < other[2] + 0.139 and other[0] < box[2] + 0.139 \
                        and box[1] < other[3] + 0.139 and other[1] < box[3] + 0.139
                    if not near or box == other:
                        continue
                    if owner != net:
                        return None
                    step = abs(box[0] + box[2] - other[0] - other[2]) / 2
                    if i == 2 and pad and box[1] == other[1] and step >= 0.4:
                        fills.append((min(box[0], other[0]), box[1], max(box[2], other[2]), box[3]))
                    elif i > 0 and pad:
                        return None
                    elif i == 0 and not pad and 0 < step < 0.45 and \
                            min(box[3], other[3]) - max(box[1], other[1]) > 0.5:
                        return None
            return fills

        for k, row in enumerate(rows):
            for n, pin in enumerate(row.draw(d, tops[k])):
                if pin.skip:
                    continue
                channel = k + 1 if pin.up else k
                ty = track_y[(channel, pin.net)]
                pad = 0.16 if pin.layer == "met1" else 0.2
                if side == "left":
                    for x in pin.xs:
                        boxes = [(x - pin.width / 2, min(pin.y, ty), x + pin.width / 2, max(pin.y, ty)),
                                 (x - pad, pin.y - pad, x + pad, pin.y + pad),
                                 (x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)]
                        fills = free(boxes, pin.net)
                        if fills is not None:
                            break
                    else:
                        raise RuntimeError(f"{name}: no free stub for {pin.net} near x={pin.xs[0]:.2f}")
                    met2 += [(box, pin.net, i > 0) for i, box in enumerate(boxes)]
                    chosen[(k, n)] = (x, fills)
                x, fills = chosen[(k, n)]
                for fill in fills:
                    d.box("met2", *fill)
                stub(d, pin, x, ty, channel, span)

        # Tracks of unpaired nets run onto the axis and join their images
        # there; tracks of paired nets end at their spines.
        for (channel, net), (low, high) in span.items():
            ty = track_y[(channel, net)]
            low, high = min(low, spine_x.get(net, low)), max(high, spine_x.get(net, high))
            d.hwire("met3", low - 0.25, axis + 0.2 if net not in partner else high + 0.25, ty, 0.4)
            if net in spine_x:
                d.via3(spine_x[net], ty)
        for net, x in spine_x.items():
            ys = [track_y[(c, n)] for (c, n) in span if n == net]
            if net in bridge_y:
                ys.append(max(bridge_y[net], bridge_y[partner[net]]))
            if ys:
                d.vwire("met4", x, min(ys) - 0.25, max(ys) + 0.25, 0.5)

    # Bridges and labels are drawn once. Both bridges of a pair run over the
    # same span, so each passes the same tracks and spines.
    d.axis = None
    for net, y in bridge_y.items():
        reach = axis - min(spine_x[net], spine_x[partner[net]]) + 0.25
        d.hwire("met3", axis - reach, axis + reach, y, 0.4)
        d.via3(spine_x[net], y)
        d.via3(2 * axis - spine_x[partner[net]], y)
    for net in ports:
        if net in spine_x:
            ys = [track_y[key] for key in track_y if key[1] == net]
            d.label("met4", net, spine_x[net], min(ys))
        elif partner.get(net) in spine_x:
            ys = [track_y[key] for key in track_y if key[1] == partner[net]]
            d.label("met4", net, 2 * axis - spine_x[partner[net]], min(ys))
        else:
            raise RuntimeError(f"{name}: port {net} has no spine")
    return d.write(path)


# ------------------------------------------------------------------------------
# gm_cell
# ------------------------------------------------------------------------------
# The rows below are the left half of the cell, and the right half is their
# mirror image with every paired net exchanged for its partner. The inputs,
# the tails and the loads are placed A B in one row and B A in the next, so
# the whole cell holds A B A B over B A B A, with a dummy at each end of the
# n rows.
def gm_cell(path):
    def dummy(w, l):
        return Mos("dummy", "vss", "vss", "vss", w, l)

    buffers = [
        KitCell("tap", "sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
        KitCell("xstop1", "sky130_fd_sc_hd__inv_2", {"A": "stop", "Y": "stop_b"}),
        KitCell("xstop2", "sky130_fd_sc_hd__inv_2", {"A": "stop_b", "Y": "stop_d"}),
    ]
    tails_a = [dummy(4.8, 1), Mos("xmtail1_a", "s1", "vbn_gm", "vss", 4.8, 1, 5),
               Mos("xmtail2_a", "s2", "vbn_gm", "vss", 4.8, 1, 5)]
    tails_b = [dummy(4.8, 1), Mos("xmtail2_b", "s2", "vbn_gm", "vss", 4.8, 1, 5),
               Mos("xmtail1_b", "s1", "vbn_gm", "vss", 4.8, 1, 5)]
    units = [dummy(4.8, 1), Mos("xmrtl1", "rs1", "vbn_gm", "vss", 4.8, 1, 2),
             Mos("xmptl1", "sp1", "vbn_gm", "vss", 4.8, 1),
             Mos("xmvbcgs", "vbcg", "vbn_gm", "vss", 4.8, 1, single=True)]
    inputs_a = [dummy(4, 0.5), Mos("xmin1_a", "d1", "inp", "s1", 4, 0.5, 5),
                Mos("xmin2_a", "d2", "inn", "s2", 4, 0.5, 5)]
    inputs_b = [dummy(4, 0.5), Mos("xmin2_b", "d2", "inn", "s2", 4, 0.5, 5),
                Mos("xmin1_b", "d1", "inp", "s1", 4, 0.5, 5)]
    replicas = [Mos("xmrin1", "vbq", "inp", "rs1", 4, 0.5, 2), Mos("xmpin1", "vbp", "inp", "sp1", 4, 0.5)]
    resistors = [Resistor("xrdeg1", "s1", "rdm", 1, 1, pitch=1.6),
                 Resistor("xrrep", "rs1", "rep_mid", 1, 1, count=10, pitch=1.6)]
    neutralization = [Mim("xcn1", "d2", "inp", 3, 3)]
    loads_a = [Mos("xmrld_a", "vbq", "vbp", "vdd", 8, 2, 2, lvt=True),
               Mos("xmload1_a", "d1", "vbp", "vdd", 8, 2, 5, lvt=True),
               Mos("xmload2_a", "d2", "vbp", "vdd", 8, 2, 5, lvt=True)]
    loads_b = [Mos("xmrld_b", "vbq", "vbp", "vdd", 8, 2, 1, lvt=True),
               Mos("xmload2_b", "d2", "vbp", "vdd", 8, 2, 5, lvt=True),
               Mos("xmload1_b", "d1", "vbp", "vdd", 8, 2, 5, lvt=True)]
    switches = [Mos("xsw1out", "d1", "stop_d", "dp", 16, 0.35, lvt=True),
                Mos("xsw1vg", "d1", "stop_b", "v_vg", 16, 0.35, lvt=True)]
    hold = [Mos("xmhold", "vbp", "vbcg", "vbq", 5, 0.5, 2, lvt=True)]
    cascode_bias = [Mos("xmvbcg", "vbcg", "vbcg", "v_vg", 5, 0.5, 1, lvt=True)]
    rows = [Row("std", buffers), Row("n", tails_a), Row("n", tails_b), Row("n", units),
            Row("n", inputs_a), Row("n", inputs_b), Row("n", replicas), Row("res", resistors),
            Row("mim", neutralization, outer=True),
            Row("p", loads_a), Row("p", loads_b), Row("p", switches), Row("p", hold, body="vbq"),
            Row("p", cascode_bias, body="v_vg")]
    ports = ["vdd", "vss", "inp", "inn", "dp", "dn", "v_vg", "stop", "vbn_gm"]
    pairs = [("inp", "inn"), ("s1", "s2"), ("sp1", "sp2"), ("rs1", "rs2"), ("d1", "d2"), ("dp", "dn")]
    return build_mirrored("gm_cell", rows, ports, pairs, path)


# ------------------------------------------------------------------------------
# cmfb
# ------------------------------------------------------------------------------
# The sense pair is split A B B A; the two sense chains and the two sense
# capacitors lie side by side in the same order. The servo pair is slow and
# sits beside the sense pair.
def cmfb(path):
    tails = [
        Mos("xmbc", "i_cmfb", "i_cmfb", "vss", 2, 0.5),
        Mos("xmta", "ta", "i_cmfb", "vss", 2, 0.5),
        Mos("xmtb", "tb", "i_cmfb", "vss", 2, 0.5),
        Mos("xmcm", "cmc", "cmc", "vss", 4, 0.5),
        Mos("xmbs", "ps", "i_cmfb", "vss", 2, 0.5),
        Mos("xmst", "st", "i_cmfb", "vss", 2, 4),
        Mos("xmsk", "cmc", "cmd", "vss", 2, 2),
    ]
    pair = [
        Mos("xma_a", "pa", "sense", "ta", 5, 0.25, lvt=True),
        Mos("xmb_a", "pb", "v_cm", "tb", 5, 0.25, lvt=True),
        Mos("xmb_b", "pb", "v_cm", "tb", 5, 0.25, lvt=True),
        Mos("xma_b", "pa", "sense", "ta", 5, 0.25, lvt=True),
        Mos("xmshn", "outp", "rst", "outn", 8, 0.15, 4, lvt=True, gap=1.5),
        Mos("xmsa", "sd", "v_cm", "st", 2, 2, lvt=True, gap=1.5),
        Mos("xmsb", "cmd", "sense", "st", 2, 2, lvt=True),
    ]
    loads = [
        Mos("xmpa", "pa", "pa", "vdd", 4, 1, lvt=True),
        Mos("xmpb", "pb", "pb", "vdd", 4, 1, lvt=True),
        Mos("xmpm", "cmc", "pa", "vdd", 4, 1, 2, lvt=True),
        Mos("xmshp", "outp", "rst_b", "outn", 8, 0.35, 4, lvt=True, gap=1.5),
        Mos("xmps", "ps", "ps", "vdd", 4, 1, lvt=True, gap=1.5),
        Mos("xmpc", "cmc", "ps", "vdd", 4, 1, 4, lvt=True),
        Mos("xmla", "sd", "sd", "vdd", 2, 4, lvt=True, gap=1.5),
        Mos("xmlb", "cmd", "sd", "vdd", 2, 4, lvt=True),
    ]
    degeneration = [Resistor("xrdeg", "ta", "tb", 0.69, 20)]
    chains = [
        Resistor("xrsp", "outp", "sense", 0.35, 100, count=12),
        Resistor("xrsn", "outn", "sense", 0.35, 100, count=12),
    ]
    sensing = [Mim("xcsp", "sense", "outp", 4.85, 4.85), Mim("xcsn", "sense", "outn", 4.85, 4.85),
               Mim("xcservo", "cmd", "vss", 22, 22, gap=2.0)]
    buffers = [
        KitCell("tap", "sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
        KitCell("xirst1", "sky130_fd_sc_hd__inv_2", {"A": "rst_int", "Y": "rst_b"}),
        KitCell("xirst2", "sky130_fd_sc_hd__inv_2", {"A": "rst_b", "Y": "rst"}),
    ]
    rows = [Row("std", buffers), Row("n", tails), Row("n", pair), Row("p", loads),
            Row("res", degeneration), Row("mim", sensing), Row("res", chains)]
    ports = ["vdd", "vss", "outp", "outn", "v_cm", "rst_int", "cmc", "i_cmfb"]
    apart = [("outp", "outn"), ("pa", "pb")]
    return build_rows("cmfb", rows, ports, path, apart)


# ------------------------------------------------------------------------------
# ota
# ------------------------------------------------------------------------------
# Matched devices are split in two halves placed A B B A, the folding sources
# A B over B A on two rows, so each pair shares its centroid. Fingers are as
# wide as in the schematic, but xmbp1 is drawn as two 12 um fingers for one
# of 24 um.
def ota(path):
    sinks = [
        Mos("xmbn1", "nb", "vbn", "vss", 4, 0.5),
        Mos("xmbpn", "pn", "vbn", "vss", 4, 0.5),
        Mos("xmt", "tail", "vbn", "vss", 4, 0.5, 30),
        Mos("xmsn_a", "sn", "vbn", "vss", 4, 0.5, 5),
        Mos("xmsp_a", "sp", "vbn", "vss", 4, 0.5, 5),
        Mos("xmsp_b", "sp", "vbn", "vss", 4, 0.5, 5),
        Mos("xmsn_b", "sn", "vbn", "vss", 4, 0.5, 5),
        Mos("xmcmn_a", "sn", "cmc", "vss", 4.4, 0.5, 3),
        Mos("xmcmp_a", "sp", "cmc", "vss", 4.4, 0.5, 2),
        Mos("xmcmp_b", "sp", "cmc", "vss", 4.4, 0.5, 3),
        Mos("xmcmn_b", "sn", "cmc", "vss", 4.4, 0.5, 2),
    ]
    cascodes = [
        Mos("xmbn2", "vbn", "i_ota", "nb", 4, 0.5),
        Mos("xmbpc", "vcp", "i_ota", "pn", 4, 0.5),
        Mos("xmcnn_a", "outn", "i_ota", "sn", 4, 0.5, 8),
        Mos("xmcnp_a", "outp", "i_ota", "sp", 4, 0.5, 7),
        Mos("xmcnp_b", "outp", "i_ota", "sp", 4, 0.5, 8),
        Mos("xmcnn_b", "outn", "i_ota", "sn", 4, 0.5, 7),
        Mos("xmrnp", "inp", "rst", "v_vg", 1, 0.15, lvt=True, gap=1.5),
        Mos("xmrnn", "inn", "rst", "v_vg", 1, 0.15, lvt=True),
    ]
    pair = [
        Mos("xm1_a", "fn", "inp", "tail", 15, 0.5),
        Mos("xm2_a", "fp", "inn", "tail", 15, 0.5),
        Mos("xm2_b", "fp", "inn", "tail", 15, 0.5),
        Mos("xm1_b", "fn", "inp", "tail", 15, 0.5),
    ]
    sources_a = [
        Mos("xmbp1", "pb", "vbp", "vdd", 12, 0.5, 2),
        Mos("xmpn_a", "fn", "vbp", "vdd", 12, 0.5, 30),
        Mos("xmpp_a", "fp", "vbp", "vdd", 12, 0.5, 30),
    ]
    sources_b = [
        Mos("xmpp_b", "fp", "vbp", "vdd", 12, 0.5, 30, gap=3.5),
        Mos("xmpn_b", "fn", "vbp", "vdd", 12, 0.5, 30),
    ]
    pcascodes = [
        Mos("xmbp2", "vbp", "vcp", "pb", 16, 0.25),
        Mos("xmcpn_a", "outn", "vcp", "fn", 16, 0.25, 8),
        Mos("xmcpp_a", "outp", "vcp", "fp", 16, 0.25, 7),
        Mos("xmcpp_b", "outp", "vcp", "fp", 16, 0.25, 8),
        Mos("xmcpn_b", "outn", "vcp", "fn", 16, 0.25, 7),
        Mos("xmrpp", "inp", "rst_b", "v_vg", 2, 0.35, lvt=True),
        Mos("xmrpn", "inn", "rst_b", "v_vg", 2, 0.35, lvt=True),
    ]
    resistors = [
        Resistor("xrbn", "i_ota", "vbn", 0.69, 25),
        Resistor("xrbp", "vbp", "vcp", 0.69, 21, gap=2.0),
    ]
    buffers = [
        KitCell("tap", "sky130_fd_sc_hd__tapvpwrvgnd_1", {}),
        KitCell("xirst1", "sky130_fd_sc_hd__inv_1", {"A": "rst_int", "Y": "rst_b"}),
        KitCell("xirst2", "sky130_fd_sc_hd__inv_1", {"A": "rst_b", "Y": "rst"}),
    ]
    rows = [Row("n", sinks), Row("n", cascodes), Row("n", pair), Row("p", sources_a), Row("p", sources_b),
            Row("p", pcascodes), Row("res", resistors), Row("std", buffers)]
    ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "cmc", "i_ota", "v_vg", "rst_int"]
    apart = [("inp", "inn"), ("fn", "fp"), ("outn", "outp"), ("sn", "sp")]
    return build_rows("ota", rows, ports, path, apart)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
BLOCKS = {"trim_bank": trim_bank, "cmfb": cmfb, "ota": ota, "gm_cell": gm_cell}

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for name, draw in BLOCKS.items():
        bbox = draw(f"{folder}/{name}.gds")
        print(f"{name:10s} {bbox.width():7.2f} x {bbox.height():7.2f} um")
