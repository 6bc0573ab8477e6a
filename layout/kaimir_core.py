# ------------------------------------------------------------------------------
#  kaimir_core.py  Core layout: amplifier, reset switch, C_FB bank
# ------------------------------------------------------------------------------
# Devices sit in rows. Each row has a channel of Metal2 tracks above it, one a
# net, reached by Metal1 stubs; the tracks meet Metal3 columns, one a net, at
# the left edge. Run with the kit's standalone KLayout Python ($PYTHON_EXE).
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ---- Layers ------------------------------------------------------------------
LAYER = {"activ": (1, 0),  "poly": (5, 0),   "cont": (6, 0),   "nwell": (31, 0),
         "tgo":   (44, 0), "m1":   (8, 0),   "v1":   (19, 0),  "m2":    (10, 0),
         "v2":    (29, 0), "m3":   (30, 0),  "v3":   (49, 0),  "m4":    (50, 0),
         "v4":    (66, 0), "m5":   (67, 0),  "tv1":  (125, 0), "tm1":   (126, 0),
         "m3txt": (30, 25)}

# ---- Pitches (um) --------------------------------------------------------------
TRACK   = 0.65    # Metal2 track pitch
COLUMN  = 0.70    # Metal3 column pitch
UNIT_X  = 7.70    # C_FB unit pitch, plate and a bus of eight Metal4 lines
UNIT_Y  = 6.60    # C_FB row pitch, tab and TopMetal1 shield
CAP     = 2.13    # C_FB unit plate
LINE    = 0.42    # Metal4 bus pitch

lib = pya.Library.library_by_name("SG13_dev")


class Block:
    def __init__(self, layout, name, nets, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.nets = nets
        self.ports = ports
        self.column = {net: -3.0 - COLUMN * k for k, net in enumerate(reversed(nets))}
        self.drops = {net: [] for net in nets}
        self.levels = {net: [] for net in nets}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, layer, x, y, size=0.19):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.add_pcell_variant(lib, lib.layout().pcell_id(name), params)
        index = self.variants[key]
        self.cell.insert(pya.DCellInstArray(index, pya.DTrans(x, y)))
        return self.layout.cell(index)

    def shapes_of(self, child, layer):
        region = pya.Region(child.begin_shapes_rec(self.layout.layer(*LAYER[layer])))
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]
        return sorted(boxes, key=lambda box: box.left)

    # ---- Device rows ------------------------------------------------------------
    def mos(self, kind, x, y, finger, length, fingers, drain, gate, source):
        child = self.pcell("nmosHV" if kind == "n" else "pmosHV",
                           {"w": f"{finger * fingers:.2f}u", "l": f"{length}u", "ng": str(fingers)}, x, y)
        stripes = self.shapes_of(child, "m1")
        right = self.shapes_of(child, "activ")[-1].right
        for k, stripe in enumerate(stripes):
            self.drops[source if k % 2 == 0 else drain].append((x + stripe.center().x, y + finger, "m1"))
        top = y + finger + 0.18
        left = x + self.shapes_of(child, "poly")[0].left
        self.box("poly", left, top, x + right + 0.65, top + 0.30)
        self.box("poly", x + right + 0.25, top, x + right + 0.65, top + 0.40)
        self.square("cont", x + right + 0.45, top + 0.20, 0.08)
        self.square("m1", x + right + 0.45, top + 0.20, 0.15)
        self.drops[gate].append((x + right + 0.45, top + 0.35, "m1w"))
        return x + right + 1.25

    def tap(self, kind, x, y, net):
        self.pcell("ptap1" if kind == "p" else "ntap1", {"w": "1u", "l": "1u"}, x, y)
        self.drops[net].append((x + 0.5, y + 0.97, "m1w"))
        return x + 1.0

    def row(self, y, items, extra=()):
        """Place items left to right from x = 0; return the row's channel top."""
        x, height, wells = 0.0, 1.0, []
        for item in items:
            if item[0] == "gap":
                x += item[1]
            elif item[0] in ("ptap", "ntap"):
                x = self.tap(item[0][0], x, y, item[1]) + 0.8
            elif item[0] == "well":
                start = x
                x = self.tap("n", x, y, item[1]) + 1.6
                for device in item[2]:
                    if device == "tap":
                        x = self.tap("n", x + 0.4, y, item[1]) + 1.6
                        continue
                    x = self.mos("p", x, y, *device)
                    height = max(height, device[0])
                x = self.tap("n", x + 0.4, y, item[1])
                wells.append((start - 0.62, x + 0.62, item))
                x += 4.2
            else:
                x = self.mos(item[0], x, y, *item[1:])
                height = max(height, item[1])
        for left, right, item in wells:
            top = max(d[0] for d in item[2] if d != "tap") + 0.62
            self.box("nwell", left, y - 0.62, right, y + max(top, 1.24))
        used = [net for net in self.nets if self.drops[net] or net in extra]
        base = y + height + 1.2
        tracks = {net: base + TRACK * k for k, net in enumerate(used)}
        for net in used:
            level = tracks[net]
            points = self.drops[net]
            for px, py, kind in points:
                half = 0.08 if kind == "m1" else 0.15
                self.box("m1", px - half, py, px + half, level + 0.145)
                self.square("m1", px, level, 0.145)
                self.via("v1", px, level)
            self.track(net, level, [p[0] for p in points])
        self.drops = {net: [] for net in self.nets}
        return base + TRACK * len(used), tracks

    def track(self, net, level, xs):
        column = self.column[net]
        self.box("m2", column - 0.2, level - 0.15, max(xs + [column]) + 0.2, level + 0.15)
        self.via("v2", column, level)
        self.levels[net].append(level)

    def spines(self):
        for net in self.nets:
            levels = self.levels[net]
            if not levels:
                continue
            column = self.column[net]
            self.box("m3", column - 0.15, min(levels) - 0.3, column + 0.15, max(levels) + 0.3)
            if net in self.ports:
                text = pya.DText(net, pya.DTrans(column, min(levels)))
                self.cell.shapes(self.layout.layer(*LAYER["m3txt"])).insert(text)

    def thick_oxide(self, top):
        box = self.cell.dbbox()
        self.box("tgo", -1.0, -1.5, box.right + 1.0, top)


# ---- Amplifier -------------------------------------------------------------------
def amplifier(layout):
    nets = ["INP", "INN", "OUT", "IB", "VDD", "VSS", "PD", "VCP", "XCP", "VCN",
            "TAIL", "FA", "FB", "XA", "SA", "SB"]
    block = Block(layout, "kaimir_amp", nets, nets[:6])

    # Sinks, cascodes and references
    # The sinks and the cascodes are split into two-finger halves, ABBA
    sink_a = (9, 2, 2, "FA", "IB", "VSS")
    sink_b = (9, 2, 2, "FB", "IB", "VSS")
    casc_a = (6, 1, 2, "XA", "VCN", "FA")
    casc_b = (6, 1, 2, "OUT", "VCN", "FB")
    nrow = [("ptap", "VSS"),
            ("n", 4, 2, 1, "IB", "IB", "VSS"), ("n", 4, 2, 1, "PD", "IB", "VSS"),
            ("n", 4, 2, 1, "VCP", "IB", "VSS"), ("gap", 1.0),
            ("ptap", "VSS"), ("n",) + sink_a, ("n",) + sink_b, ("ptap", "VSS"),
            ("n",) + sink_b, ("n",) + sink_a, ("ptap", "VSS"),
            ("n", 1, 6, 1, "VCN", "VCN", "VSS"), ("ptap", "VSS"),
            ("n",) + casc_a, ("n",) + casc_b, ("ptap", "VSS"), ("n",) + casc_b, ("n",) + casc_a,
            ("ptap", "VSS")]
    top, _ = block.row(0.0, nrow)

    # Input pair, ABBA in two-finger halves, one dummy at each end
    pair_a = (12, 0.5, 2, "FA", "INP", "TAIL")
    pair_b = (12, 0.5, 2, "FB", "INN", "TAIL")
    dummy = (12, 0.5, 2, "TAIL", "TAIL", "TAIL")
    pair = [dummy] + [pair_a, pair_b, pair_b, pair_a] * 2 + ["tap"] \
        + [pair_a, pair_b, pair_b, pair_a] * 2 + [dummy]
    prow = [("well", "TAIL", pair),
            ("well", "VDD", [(14, 2, 8, "TAIL", "PD", "VDD"), (8, 2, 1, "PD", "PD", "VDD"),
                             (8, 2, 1, "VCN", "PD", "VDD")])]
    top, _ = block.row(top + 4.0, prow)

    # Mirror ABBA, cascodes and the cascode bias beside them
    mirror_a = (12, 1, 2, "SA", "XA", "VDD")
    mirror_b = (12, 1, 2, "SB", "XA", "VDD")
    mrow = [("well", "VDD", [mirror_a, mirror_b, mirror_b, mirror_a, "tap",
                             mirror_a, mirror_b, mirror_b, mirror_a, "tap",
                             (12, 4, 4, "XCP", "VCP", "VDD")]),
            ("well", "XCP", [(12, 1, 4, "VCP", "VCP", "XCP")]),
            ("well", "SA", [(12, 1, 8, "XA", "VCP", "SA")]),
            ("well", "SB", [(12, 1, 8, "OUT", "VCP", "SB")])]
    top, _ = block.row(top + 4.0, mrow)
    block.spines()
    block.thick_oxide(top)
    return block


# ---- Reset switch ------------------------------------------------------------------
def reset_switch(layout):
    nets = ["SUM", "OUT", "RST", "VDD", "VSS", "RSTB"]
    block = Block(layout, "kaimir_rst", nets, nets[:5])
    top, _ = block.row(0.0, [("ptap", "VSS"), ("n", 1, 0.45, 1, "RSTB", "RST", "VSS"),
                             ("n", 3, 0.45, 1, "SUM", "RST", "OUT"), ("ptap", "VSS")])
    top, _ = block.row(top + 4.0, [("well", "VDD", [(2, 0.4, 1, "RSTB", "RST", "VDD"),
                                                   (3, 0.45, 1, "SUM", "RSTB", "OUT")])])
    block.spines()
    block.thick_oxide(top)
    return block


# ---- C_FB bank -------------------------------------------------------------------------
# Bits by unit inside the dummy ring (D), point-symmetric about the centre
# except the single bit-0 unit, which faces a dummy. A unit beside a dummy or
# at the array's edge still reads up to 0.18 fF more to OUT than one inside,
# so the pairs are placed to give every bit its share of such places.
BITS = ["43423D",
        "4D2444",
        "134043",
        "34D431",
        "4442D4",
        "D32434"]


def bank(layout):
    nets = ["SUM", "OUT", "VBUS", "T0", "T1", "T2", "T3", "T4", "VDD", "VSS",
            "N0", "N1", "N2", "N3", "N4", "P0", "P1", "P2", "P3", "P4"]
    block = Block(layout, "kaimir_cfb", nets, nets[:10])

    # Switches and inverters
    nrow = [("ptap", "VSS")]
    for bit in range(5):
        nrow += [("n", 0.5, 0.45, 1, f"N{bit}", f"T{bit}", "VSS"),
                 ("n", 1, 0.45, 1, f"P{bit}", f"T{bit}", "SUM"),
                 ("n", 1, 0.45, 1, f"P{bit}", f"N{bit}", "VBUS"), ("ptap", "VSS")]
    top, _ = block.row(0.0, nrow)
    prow = [("well", "VDD", [(1, 0.4, 1, f"N{bit}", f"T{bit}", "VDD") for bit in range(5)])]
    top, tracks = block.row(top + 4.0, prow, extra=["SUM", "VSS"] + [f"P{bit}" for bit in range(5)])

    # Unit array, ring of dummies
    grid = ["D" * 8] + ["D" + line + "D" for line in BITS] + ["D" * 8]
    assert all(grid[r][c] == grid[7 - r][7 - c] or {grid[r][c], grid[7 - r][7 - c]} == {"0", "D"}
               for r in range(8) for c in range(8))
    assert [sum(line.count(str(bit)) for line in BITS) for bit in range(5)] == [1, 2, 4, 8, 16]
    x0, y0 = 0.0, top + 4.0
    mid = CAP / 2
    bus = CAP + 1.54
    via = bus + LINE + 0.40
    riser_top = y0 + UNIT_Y * 6 + mid + 0.15
    shield_top = y0 + UNIT_Y * 6 + mid + UNIT_Y / 2 + 0.31
    risers = {}
    for r, line in enumerate(reversed(grid)):
        for c, bit in enumerate(line):
            x, y = x0 + UNIT_X * c, y0 + UNIT_Y * r
            block.pcell("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"}, x, y)

            # Dummy top plate tied to the bottom plate short of the bus
            if bit == "D":
                block.box("tm1", x + 0.29, y + mid - 0.82, x + CAP + 1.57, y + mid + 0.82)
                block.via("tv1", x + CAP + 0.94, y + mid, 0.42)
                block.box("m5", x + CAP + 0.64, y + mid - 0.51, x + CAP + 1.25, y + mid + 0.51)
                continue

            # Each unit lands on its own bus line, one line a row. Every line runs the
            # full array height between two VSS lines, so that each unit carries the
            # same riser, screened from the bottom plates.
            block.box("tm1", x + 0.29, y + mid - 0.82, x + via + 0.63, y + mid + 0.82)
            block.via("tv1", x + via, y + mid, 0.42)
            block.box("m5", x + bus + LINE - 0.2, y + mid - 0.51, x + bus + 6 * LINE + 0.2, y + mid + 0.51)
            riser = x + bus + LINE * r
            block.via("v4", riser, y + mid)
            risers.setdefault(f"P{bit}", []).append((riser, riser_top))

    # Bus shields, one VSS line each side
    for c in range(1, 7):
        for k in (0, 7):
            risers.setdefault("VSS", []).append((x0 + UNIT_X * c + bus + LINE * k, shield_top))

    # TopMetal1 shields between rows
    # A dummy's top plate is OUT, so without them a unit above or below one gains
    # up to 0.3 fF to OUT. Each strip is tied to the VSS line beside every bus.
    for r in range(7):
        level = y0 + UNIT_Y * r + mid + UNIT_Y / 2
        block.box("tm1", x0 - 0.6, level - 0.82, x0 + UNIT_X * 7 + CAP + 0.76, level + 0.82)
        for c in range(1, 7):
            x = x0 + UNIT_X * c + bus
            block.via("tv1", x, level, 0.42)
            block.square("m5", x, level, 0.31)
            block.via("v4", x, level)

    # Bottom plates, one sheet joined above the array
    top_edge = y0 + UNIT_Y * 7 + CAP + 0.6
    for c in range(8):
        x = x0 + UNIT_X * c
        block.box("m5", x - 0.6, y0 - 0.6, x + CAP + 0.76, top_edge)
    fixed_x = x0 + UNIT_X * 8 + 1.0
    block.pcell("cmim", {"w": "24.11u", "l": "24.11u"}, fixed_x, y0)
    block.box("m5", block.column["OUT"] - 0.3, top_edge, fixed_x + 24.78, top_edge + 1.0)
    block.box("m5", fixed_x - 0.6, y0 + 24.0, fixed_x + 24.78, top_edge)

    # Fixed plate, top plate out to a riser on its right
    block.box("tm1", fixed_x + 0.6, y0 + 0.6, fixed_x + 23.58, y0 + 23.58)
    block.box("tm1", fixed_x + 20.0, y0 + 11.27, fixed_x + 25.96, y0 + 12.91)
    block.box("m5", fixed_x + 25.02, y0 + 11.5, fixed_x + 25.64, y0 + 12.68)
    block.via("tv1", fixed_x + 25.33, y0 + 12.09, 0.42)
    block.via("v4", fixed_x + 25.33, y0 + 12.09)
    risers["SUM"] = [(fixed_x + 25.33, y0 + 12.24)]

    # Risers down to the channel tracks
    # Neighbouring lines of one net share their Metal3 landing, to avoid a notch
    for net, points in risers.items():
        level = tracks[net]
        for x, y in points:
            block.box("m4", x - 0.1, level - 0.15, x + 0.1, y)
            block.via("v3", x, level)
            block.square("m3", x, level, 0.2)
            block.via("v2", x, level)
        xs = sorted(p[0] for p in points)
        for left, right in zip(xs, xs[1:]):
            if right - left < 1.0:
                block.box("m3", left, level - 0.2, right, level + 0.2)
        block.track(net, level, xs)

    # Bottom plate down to its column
    column = block.column["OUT"]
    block.via("v4", column, top_edge + 0.5)
    block.square("m4", column, top_edge + 0.5, 0.2)
    block.via("v3", column, top_edge + 0.5)
    block.levels["OUT"].append(top_edge + 0.5)
    block.spines()
    block.thick_oxide(y0 - 2.0)
    return block


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    for draw in (amplifier, reset_switch, bank):
        layout = pya.Layout()
        layout.dbu = 0.001
        block = draw(layout)
        layout.write(f"{out}/{block.cell.name}.gds")
        box = block.cell.dbbox()
        print(f"{block.cell.name}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
