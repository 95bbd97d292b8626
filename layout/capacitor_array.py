import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# unit cell, um
side = 11.13
plate = 0.6
gap = 4.0
pitch = side + 2 * plate + gap
clear = 0.6
stub = 2.0
facing = 1.8

# column by column from the left, rows from the bottom; 0 and 7, 0 and 5 are dummies
order = {
    1: ["cs1n", "cs1p", "cs1p", "cs1n"],
    2: ["cfn", "cs2n", "cs2n", "cfn"],
    3: ["cfp", "cs2p", "cs2p", "cfp"],
    4: ["cfp", "cs2p", "cs2p", "cfp"],
    5: ["cfn", "cs2n", "cs2n", "cfn"],
    6: ["cs1n", "cs1p", "cs1p", "cs1n"],
}
top_net = {"cs1p": "fp", "cs1n": "fn", "cs2p": "xp", "cs2n": "xn", "cfp": "xp", "cfn": "xn"}
bottom_net = {"cs1p": "b1p", "cs1n": "b1n", "cs2p": "b2p", "cs2n": "b2n", "cfp": "outp", "cfn": "outn"}

# bottom-plate tracks on Metal4 under each row, trunks on Metal3 under the dummy columns
track_y = {"b1p": 1.6, "b2p": 5.565, "b2n": 9.5, "b1n": 1.6, "outp": 5.565, "outn": 9.5}
trunk_x = {"b1p": 1.6, "b2p": 5.565, "outp": 9.5, "b1n": 9.5, "b2n": 5.565, "outn": 1.6}
left_nets = ("b1p", "b2p", "outp")
track_width = 1.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("capacitor_array")


def layer(number, purpose=0):
    return layout.layer(number, purpose)


metal3, metal4, metal5 = layer(30), layer(50), layer(67)
topmetal1, topmetal2 = layer(126), layer(134)
text = {metal3: layer(30, 25), metal5: layer(67, 25), topmetal1: layer(126, 25), topmetal2: layer(134, 25)}


def box(target, left, bottom, right, top_edge):
    shape = db.DBox(min(left, right), min(bottom, top_edge), max(left, right), max(bottom, top_edge))
    top.shapes(target).insert(shape)
    return shape.to_itype(layout.dbu)


def label(target, name, x, y):
    top.shapes(text[target]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def via(bottom_layer, top_layer, x, y, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom_layer, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
                        "vt1_columns": columns, "vt1_rows": rows, "vt2_columns": columns, "vt2_rows": rows}, x, y)


def corner(column, row):
    return column * pitch, row * pitch


def centre(column, row):
    x, y = corner(column, row)
    return x + side / 2, y + side / 2


def gap_line(index):
    """centre of the gap above row (or right of column) index"""
    return index * pitch + side + plate + gap / 2


margin = plate + gap

# capacitors
for column in range(8):
    for row in range(6):
        x, y = corner(column, row)
        place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)

# top-plate stubs, the same on every active unit so each sees the same Metal5 of its own
reach = side + plate + gap / 2 - facing / 2
for column, kinds in order.items():
    for row, kind in enumerate(kinds, start=1):
        x, y = centre(column, row)
        box(topmetal1, x - stub / 2, y, x + stub / 2, y + reach - side / 2)
        box(topmetal1, x - stub / 2, y, x + stub / 2, y - reach + side / 2)


def join_rows(column, lower):
    x, _ = centre(column, 0)
    line = gap_line(lower)
    box(topmetal1, x - stub / 2, line - facing, x + stub / 2, line + facing)


# joins between neighbours with the same top plate
for column, kinds in order.items():
    for row in range(1, 4):
        if top_net[kinds[row - 1]] == top_net[kinds[row]]:
            join_rows(column, row)

# dummy top plates to the sheet, on the outer side
for column in range(8):
    for row in range(6):
        if column in order and row in range(1, 5):
            continue
        x, y = centre(column, row)
        if row == 0 or row == 5:
            outward = -1 if row == 0 else 1
            end = y + outward * (side / 2 + plate + 1.8)
            box(topmetal1, x - stub / 2, y, x + stub / 2, end)
            via("Metal5", "TopMetal1", x, end - outward * 0.6)
        else:
            outward = -1 if column == 0 else 1
            end = x + outward * (side / 2 + plate + 1.8)
            box(topmetal1, x, y - stub / 2, end, y + stub / 2)
            via("Metal5", "TopMetal1", end - outward * 0.6, y)

width = 2.0
left_edge = -margin - 5.0
right_edge = 7 * pitch + side + margin + 5.0

# xp: the two centre columns joined above the top active row
xp_line = gap_line(4)
box(topmetal1, centre(3, 0)[0] - width / 2, xp_line - width / 2, centre(4, 0)[0] + width / 2, xp_line + width / 2)
label(topmetal1, "xp", (centre(3, 0)[0] + centre(4, 0)[0]) / 2, xp_line)

def lift(x, y):
    via("TopMetal1", "TopMetal2", x, y)


# xn: on TopMetal2 over the bottom dummies, clear of the xp stubs
xn_low = centre(0, 0)[1]
for column in (2, 5):
    x = centre(column, 0)[0]
    lift(x, gap_line(0) + 2.2)
    box(topmetal2, x - width / 2, xn_low - width / 2, x + width / 2, gap_line(0) + 2.2 + width / 2)
box(topmetal2, centre(2, 0)[0] - width / 2, xn_low - width / 2, centre(5, 0)[0] + width / 2, xn_low + width / 2)
label(topmetal2, "xn", gap_line(3) - pitch / 2, xn_low)

# fp: out through the middle gap on both sides, around under the array
fp_low = -margin - 3.0
fp_side = 7.0
middle = gap_line(2)
for column, toward in ((1, -1), (6, 1)):
    x = centre(column, 0)[0]
    outer = left_edge - fp_side if toward < 0 else right_edge + fp_side
    box(topmetal1, x - toward * stub / 2, middle - width / 2, outer, middle + width / 2)
    box(topmetal1, outer - width / 2, fp_low - width / 2, outer + width / 2, middle + width / 2)
box(topmetal1, left_edge - fp_side, fp_low - width / 2, right_edge + fp_side, fp_low + width / 2)
label(topmetal1, "fp", left_edge - fp_side, fp_low)

# fn: out through the top and bottom gaps on TopMetal2, over the fp exits
fn_high = 5 * pitch + side + margin + 4.0
for column, toward in ((1, -1), (6, 1)):
    x = centre(column, 0)[0]
    outer = left_edge if toward < 0 else right_edge
    for line in (gap_line(0), gap_line(4)):
        lift(x, line)
        box(topmetal2, x, line - width / 2, outer, line + width / 2)
    box(topmetal2, outer - width / 2, gap_line(0) - width / 2, outer + width / 2, fn_high + width / 2)
box(topmetal2, left_edge - width / 2, fn_high - width / 2, right_edge + width / 2, fn_high + width / 2)
label(topmetal2, "fn", left_edge, fn_high)

# bottom plates: Metal4 tracks under each active row, Metal3 trunks under the dummy columns
for row in range(1, 5):
    nets = {}
    for column, kinds in order.items():
        nets.setdefault(bottom_net[kinds[row - 1]], []).append(column)
    for net, columns in nets.items():
        _, y = corner(0, row)
        y += track_y[net]
        trunk = 0 if net in left_nets else 7
        x_trunk = corner(trunk, 0)[0] + trunk_x[net]
        x_far = centre(max(columns) if trunk == 0 else min(columns), 0)[0]
        box(metal4, min(x_trunk, x_far) - track_width / 2, y - track_width / 2, max(x_trunk, x_far) + track_width / 2, y + track_width / 2)
        via("Metal3", "Metal4", x_trunk, y, 2, 2)
        for column in columns:
            via("Metal4", "Metal5", centre(column, 0)[0], y, 4, 2)

for net in trunk_x:
    trunk = 0 if net in left_nets else 7
    x = corner(trunk, 0)[0] + trunk_x[net]
    rows = [row for row in range(1, 5) if net in (bottom_net[order[1][row - 1]], bottom_net[order[2][row - 1]], bottom_net[order[3][row - 1]])]
    low = corner(0, min(rows))[1] + track_y[net]
    high = corner(0, max(rows))[1] + track_y[net]
    box(metal3, x - track_width / 2, low - track_width / 2, x + track_width / 2, high + track_width / 2)
    label(metal3, net, x, low)

# grounded Metal5 sheet around the active plates, joined to the dummy plates
sheet = db.Region(db.DBox(-margin, -margin, 7 * pitch + side + margin, 5 * pitch + side + margin).to_itype(layout.dbu))
for column in order:
    for row in range(1, 5):
        x, y = corner(column, row)
        keepout = plate + clear
        sheet -= db.Region(db.DBox(x - keepout, y - keepout, x + side + keepout, y + side + keepout).to_itype(layout.dbu))
top.shapes(metal5).insert(sheet)
label(metal5, "vss", -margin / 2, -margin / 2)

# substrate tie under the sheet corner
place("ptap1", {"w": "1u", "l": "1u"}, -margin + 0.5, -margin + 0.5)
via("Metal1", "Metal5", -margin + 1.0, -margin + 1.0, 2, 2)

layout.write(sys.argv[1])
