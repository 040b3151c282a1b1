# ==============================================================================
# core.py  layout of the amplifier and feedback core
# ==============================================================================

from __future__ import annotations

from sky130 import TAP, box, begin, column, fingers, label, mim, point, rail, ring, stack, strips, tap, via, wire, write

begin("core")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

NROW = 1.6          # bottom of the NMOS strips
PROW = 36.1         # bottom of the PMOS strips
NEAR_TOP = 21.5     # gate contacts of the NMOS row, close to its drains
NEAR_BOTTOM = 36.7  # gate contacts of the PMOS row, close to its drains
PAIR = 25.9         # bottom of the pair's diffusion
MIM = (41.85, 28.6)

# tracks, met1 unless noted
T1, T2, T3, XBAR = 22.9, 23.5, 24.1, 24.7   # over the NMOS drains
C1, C2, C3, C4, C5 = 33.215, 33.8, 34.4, 35.0, 35.6   # under the PMOS drains
VCP_TOP, ST_TOP = 38.6, 39.2                # over M1 and M2
VBN_LOW = 1.1                               # under the NMOS sources
TAIL = 22.6                                 # li

# wells, rings and rails
P_RING = (0.3, 0.3, 52.21, 31.71)
N_RING = (0.3, 32.3, 51.41, 57.71)
SIDE = (51.8, 0.3, 66.22, 54.08)
VSS_Y, VDD_Y = 0.505, 57.505
N_BOTTOM, P_TOP = 32.505, 31.505

box("nwell", 0.0, 32.0, 51.6, 58.0)
ring(*N_RING, "n")
tap(P_RING[0], P_RING[1], SIDE[2], P_RING[1] + TAP, "p")
tap(P_RING[0], P_RING[3] - TAP, SIDE[0] + TAP, P_RING[3], "p", contacts=False)
tap(P_RING[0], P_RING[3] - TAP, SIDE[0] - 0.2, P_RING[3], "p")
tap(SIDE[0], SIDE[3] - TAP, SIDE[2], SIDE[3], "p")
column(P_RING[0], P_RING[1], P_RING[3], "p")
column(SIDE[0], SIDE[1], SIDE[3], "p")
column(SIDE[2] - TAP, SIDE[1], SIDE[3], "p")
rail(P_RING[0], SIDE[2], VSS_Y)
rail(N_RING[0], N_RING[2], VDD_Y)

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# NMOS row of 0.5 x 20 um segments: name, x, strips, gate contact side and height
NMOS_ROW = [
    ("mf",   1.80,  4, "left",  NEAR_TOP),     # Mf1..Mf4, gates on vdd
    ("m9",   5.90,  4, "left",  NEAR_TOP),     # M9a..M9d
    ("m6",  10.00,  2, "left",  NEAR_TOP),     # M6a, M6b
    ("m4a", 12.45,  5, "left",  NEAR_TOP),     # M4a..M4e
    ("m5",  17.00,  1, "left",  NEAR_TOP),     # M5, in the middle of the load
    ("m4f", 18.35,  5, "right", NEAR_TOP),     # M4f..M4j
    ("dl",  28.90,  1, "left",  None),         # dummy
    ("mir", 29.95, 25, "right", NEAR_TOP),     # Mr1 Mt1 Mn Mt2 Mr2, five strips each
    ("dr",  50.50,  1, "right", None),         # dummy
]

# PMOS row of 0.5 x 20 um segments
PMOS_ROW = [
    ("m8",   9.45,  2, "right", NEAR_BOTTOM),  # M8, M7
    ("pl",  12.00, 15, "left",  NEAR_BOTTOM),  # Mk2 Mp Md, five strips each
    ("mg",  24.60, 10, "left",  NEAR_BOTTOM),  # Mg9..Mg0, gates on vss
]

# short devices: name, x, y, type, W, L, bar side of each finger, bar contacts, bar drops
SHORT = [
    ("pdl", 35.15, PAIR,  "n", 1,    1,    "t",    None,                     None),         # dummy
    ("pr",  37.05, PAIR,  "n", 1,    1,    "bttb", {"b": 44.75, "t": 39.15}, {"b": 0.43}),  # Ma Mb Mb Ma
    ("pdr", 42.85, PAIR,  "n", 1,    1,    "t",    None,                     None),         # dummy
    ("m3",  46.00, 26.6,  "n", 4,    0.5,  "b",    None,                     None),
    ("k1",  48.10, 28.5,  "n", 0.42, 1,    "t",    None,                     None),         # Mk1
    ("k3",  49.90, 26.6,  "n", 0.42, 1,    "t",    None,                     None),         # Mk3
    ("mc",  36.20, 33.6,  "p", 2,    2,    "b",    None,                     None),
    ("m1",  39.10, 33.6,  "p", 3,    0.25, "bbbb", {"b": 39.8},              None),         # four fingers of W = 3
    ("m2",  42.00, 33.6,  "p", 4,    0.5,  "t",    None,                     None),
    ("cf",  52.71, 1.3,   "n", 10,   10,   "t",    {"t": 53.5},              None),
    ("cx2", 52.71, 12.4,  "n", 20,   12,   "t",    {"t": 53.5},              None),         # C_X
    ("cx1", 52.71, 33.17, "n", 20,   12,   "b",    {"b": 53.5},              None),         # C_X
]

for name, x, count, contact, gate_y in NMOS_ROW:
    strips(name, x, NROW, "n", 0.5, 20, count, 0.8, contact, gate_y)
for name, x, count, contact, gate_y in PMOS_ROW:
    strips(name, x, PROW, "p", 0.5, 20, count, 0.8, contact, gate_y)
for name, x, y, kind, w, length, gates, contact, drop in SHORT:
    fingers(name, x, y, kind, w, length, gates, contact, drop)
top_plate = mim(*MIM)

# one implant over each row of neighbours closer than the implant spacing
box("nsdm", 28.775, NROW - 0.125, 51.125, NROW + 20.745)
box("nsdm", 35.025, PAIR - 0.125, 44.575, PAIR + 1.125)
box("psdm", 36.075, 33.475, 43.225, 37.725)
box("npc", point("m8g")[0], NEAR_BOTTOM - 0.185, point("plg")[0], NEAR_BOTTOM + 0.185)

# ------------------------------------------------------------------------------
# Series stacks
# ------------------------------------------------------------------------------

stack("mf", [0, 1, 2, 3], "t")
stack("m9", [0, 1, 2, 3], "t")
stack("m6", [0, 1], "t")
for order in ([0, 1, 2, 3, 4], [9, 8, 7, 6, 5], [10, 11, 12, 13, 14], [15, 16, 17, 18, 19],
              [24, 23, 22, 21, 20]):
    stack("mir", order, "t")
for order in ([0, 1, 2, 3, 4], [5, 6, 7, 8, 9], [10, 11, 12, 13, 14]):
    stack("pl", order, "b")
stack("mg", list(range(9, -1, -1)), "b")

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------


def to_rail(name, y):
    x, y0 = point(name)
    wire("li", (x, y0), (x, y))


# vss
for name in ["m50b", "dl0b", "dr0b"] + [f"m4a{k}b" for k in range(5)] \
        + [f"m4f{k}b" for k in range(5)] + [f"mir{k}b" for k in (4, 5, 14, 19, 20)]:
    to_rail(name, VSS_Y)
for name, x in (("m93t", 9.25), ("m61t", 11.7)):
    wire("li", point(name), (x, point(name)[1]), (x, VSS_Y))
for dummy, side in (("dl", -1), ("dr", 1)):
    rail_x = point(f"{dummy}g")[0]
    wire("li", point(f"{dummy}0t"), (rail_x, point(f"{dummy}0t")[1]), (rail_x, VSS_Y))
    wire("li", point(f"{dummy}0b"), (rail_x, point(f"{dummy}0b")[1]))
for dummy, end in (("pdl", 35.3), ("pdr", 44.75)):
    for name in (f"{dummy}0", f"{dummy}1", f"{dummy}t"):
        wire("li", point(name), (point(name)[0], 27.4))
    wire("li", (min(point(f"{dummy}0")[0], end), 27.4), (max(point(f"{dummy}1")[0], end), 27.4))
wire("li", (35.3, 27.4), (35.3, P_TOP))
via(44.75, 27.4, "met1")
via(44.75, P_TOP, "met1")
wire("met1", (44.75, 27.4), (44.75, P_TOP))        # shield between in and out
to_rail("k11", P_TOP)
via(*point("mgg"), "met2")
via(point("mgg")[0], P_TOP, "met2")
wire("met2", point("mgg"), (point("mgg")[0], P_TOP))
for device, y in (("cf", 6.3), ("cx2", 22.4), ("cx1", 43.0)):
    wire("li", (52.005, y), (point(f"{device}1")[0], y), (66.015, y))
    wire("li", (point(f"{device}0")[0], y), (52.005, y))

# vdd
for name in ["m80t", "m81t", "pl4t", "pl9t", "pl14t"]:
    to_rail(name, VDD_Y)
for name in ["mg0b", "m10", "m12", "m14"]:
    to_rail(name, N_BOTTOM)
via(*point("mfg"), "met2")
via(point("mfg")[0], N_BOTTOM, "met2")
wire("met2", point("mfg"), (point("mfg")[0], N_BOTTOM))
vdd_x = point("k31")[0]
via(*point("k31"), "met2")
via(vdd_x, N_BOTTOM, "met2")
wire("met2", point("k31"), (vdd_x, N_BOTTOM))

# in: gate of M1, drains of Mb and Mc, top plate of C_F, on its own track
in_x = point("m1b")[0]
wire("li", point("mc1"), (point("mc1")[0], C1))
via(point("mc1")[0], C1, "met1")
via(*point("m1b"), "met1")
via(*point("pr2"), "met1")
wire("met1", (point("mc1")[0], C1), (in_x, C1), point("pr2"))
via(in_x, top_plate[1], "met4", bottom="met1")
wire("met4", (in_x, top_plate[1]), top_plate)

# out: drains of M2 and M3, gates of Ma and Mk1, bottom plate of C_F
out_x = 45.35
via(point("m21")[0], C2 + 0.2, "met1")
wire("met1", (point("m21")[0], C2 + 0.2), (out_x, C2 + 0.2))
via(*point("prb"), "met1")
wire("met1", point("prb"), (out_x, point("prb")[1]))
via(point("m30")[0], 28.0, "met1")
wire("met1", (point("m30")[0], 28.0), (out_x, 28.0))
via(*point("k1t"), "met1")
wire("met1", point("k1t"), (point("k1t")[0], 30.9), (out_x, 30.9))
for y in (C2 + 0.2, point("prb")[1], 28.0, 30.9):
    via(out_x, y, "met2", bottom="met1")
wire("met2", (out_x, C2 + 0.2), (out_x, point("prb")[1]))
box("met3", MIM[0] + 1.0, top_plate[1] - 0.25, out_x + 0.25, top_plate[1] + 0.25)
via(out_x, top_plate[1], "met3", bottom="met2")

# vref
via(*point("prt"), "met1")
wire("met1", point("prt"), (34.0, point("prt")[1]))

# tail: Mt1 and Mt2 drains to the pair's two tail regions, kept short
wire("li", point("mir9t"), (point("mir9t")[0], TAIL), (point("mir15t")[0], TAIL), point("mir15t"))
for name in ("pr1", "pr3"):
    wire("li", (point(name)[0], TAIL), point(name))

# x
x_riser, cx_riser = 34.4, 52.45
for name in ("pr0", "pr4", "k30"):
    wire("li", point(name), (point(name)[0], XBAR))
    via(point(name)[0], XBAR, "met1")
wire("met1", (x_riser, XBAR), (cx_riser, XBAR))
via(x_riser, XBAR, "met2", bottom="met1")
via(x_riser, C1, "met2", bottom="met1")
wire("met2", (x_riser, XBAR), (x_riser, C1))
via(*point("pl10b"), "met2")
via(point("pl10b")[0], C1, "met2", bottom="met1")
wire("met2", point("pl10b"), (point("pl10b")[0], C1))
via(*point("mcb"), "met1")
wire("met1", (point("pl10b")[0], C1), point("mcb"))
via(cx_riser, XBAR, "met2", bottom="met1")
via(cx_riser, point("cx2t")[1], "met2", bottom="met1")
wire("met2", (cx_riser, XBAR), (cx_riser, point("cx2t")[1]))
via(*point("cx2t"), "met1")
wire("met1", (cx_riser, point("cx2t")[1]), point("cx2t"))

# ibias_fb
for name in ("mir0t", "mir24t", "mirg"):
    via(*point(name), "met1")
    wire("met1", point(name), (point(name)[0], T1))
wire("met1", (point("mir0t")[0], T1), (point("mirg")[0], T1))

# vbp: Mn drain to the gates and drain of Mp
via(*point("mir10t"), "met2")
vbp_x = 33.6
wire("met2", point("mir10t"), (vbp_x, point("mir10t")[1]), (vbp_x, C2))
via(vbp_x, C2, "met2", bottom="met1")
for name in ("pl5b", "plg"):
    via(*point(name), "met2")
    via(point(name)[0], C2, "met2", bottom="met1")
    wire("met2", point(name), (point(name)[0], C2))
wire("met1", (point("plg")[0], C2), (vbp_x, C2))

# st: Mk2 drain over M1 to the clamp
st_x = point("k10")[0]
via(*point("pl0b"), "met2")
via(point("pl0b")[0], C3, "met2", bottom="met1")
wire("met2", point("pl0b"), (point("pl0b")[0], C3))
wire("met1", (point("pl0b")[0], C3), (35.8, C3))
via(35.8, C3, "met2", bottom="met1")
via(35.8, ST_TOP, "met2", bottom="met1")
wire("met2", (35.8, C3), (35.8, ST_TOP))
wire("met1", (35.8, ST_TOP), (st_x, ST_TOP))
via(st_x, ST_TOP, "met2", bottom="met1")
via(*point("k10"), "met2")
via(st_x, point("k3t")[1], "met2", bottom="met1")
wire("met2", (st_x, ST_TOP), (st_x, point("k3t")[1]))
via(*point("k3t"), "met1")
wire("met1", (st_x, point("k3t")[1]), point("k3t"))

# vcp
via(*point("m60t"), "met2")
via(point("m60t")[0], C3, "met2", bottom="met1")
wire("met2", point("m60t"), (point("m60t")[0], C3))
via(*point("m81b"), "met1")
wire("met1", (point("m60t")[0], C3), (point("m81b")[0], C3), point("m81b"))
wire("li", point("m8g"), (point("m8g")[0], point("m81b")[1]), point("m81b"))
wire("met1", (point("m81b")[0], C5), (35.2, C5))
via(35.2, C5, "met2", bottom="met1")
via(35.2, VCP_TOP, "met2", bottom="met1")
wire("met2", (35.2, C5), (35.2, VCP_TOP))
via(*point("m2t"), "met1")
wire("met1", (35.2, VCP_TOP), (point("m2t")[0], VCP_TOP), point("m2t"))

# vcn
via(*point("m90t"), "met2")
wire("li", point("m9g"), (point("m9g")[0], point("m90t")[1]), point("m90t"))
for y in (T3, C4):
    via(point("m90t")[0], y, "met2", bottom="met1")
wire("met2", point("m90t"), (point("m90t")[0], C4))
via(*point("m80b"), "met1")
wire("met1", (point("m90t")[0], C4), (point("m80b")[0], C4), point("m80b"))
wire("met1", (point("m90t")[0], T3), (point("m3b")[0], T3))
via(point("m3b")[0], T3, "met2", bottom="met1")
via(*point("m3b"), "met2")
wire("met2", (point("m3b")[0], T3), point("m3b"))

# ibias_csa
via(*point("mf0t"), "met1")
wire("met1", point("mf0t"), (point("mf0t")[0], T2), (point("m50t")[0], T2))
via(*point("m6g"), "met2")
via(point("m6g")[0], T2, "met2", bottom="met1")
wire("met2", point("m6g"), (point("m6g")[0], T2))
wire("li", point("m50t"), (point("m50t")[0], T2))
wire("li", point("m5g"), (point("m5g")[0], T2), (point("m50t")[0], T2))
via(point("m50t")[0], T2, "met1")

# vbn: filter output, load gates and C_f
for name in ("mf3t", "m4ag", "m4fg"):
    via(*point(name), "met1")
    wire("met1", point(name), (point(name)[0], T1))
wire("met1", (point("mf3t")[0], T1), (point("m4fg")[0], T1))
vbn_x = point("m4fg")[0]
via(vbn_x, point("m4fg")[1], "met2", bottom="met1")
via(vbn_x, VBN_LOW, "met2", bottom="met1")
wire("met2", point("m4fg"), (vbn_x, VBN_LOW))
wire("met1", (vbn_x, VBN_LOW), (cx_riser, VBN_LOW))
via(cx_riser, VBN_LOW, "met2", bottom="met1")
via(cx_riser, point("cft")[1], "met2", bottom="met1")
wire("met2", (cx_riser, VBN_LOW), (cx_riser, point("cft")[1]))
via(*point("cft"), "met1")
wire("met1", (cx_riser, point("cft")[1]), point("cft"))

# b: load drains to the NMOS cascode
loads = [f"m4a{k}t" for k in range(5)] + [f"m4f{k}t" for k in range(5)]
for name in loads:
    via(*point(name), "met1")
b_y = point(loads[0])[1]
wire("met1", point(loads[0]), point(loads[-1]), width=0.32)
b_x = point(loads[-1])[0]
via(b_x, b_y, "met2", bottom="met1")
via(b_x, T2, "met2", bottom="met1")
wire("met2", (b_x, b_y), (b_x, T2))
wire("met1", (b_x, T2), (47.55, T2))
via(47.55, T2, "met2", bottom="met1")
via(47.55, 28.0, "met2", bottom="met1")
wire("met2", (47.55, T2), (47.55, 28.0))
via(point("m31")[0], 28.0, "met1")
wire("met1", (47.55, 28.0), (point("m31")[0], 28.0))

# a: drains of M1 to the source of M2
for name in ("m11", "m13"):
    wire("li", point(name), (point(name)[0], 37.1))
    via(point(name)[0], 37.1, "met1")
via(point("m20")[0], 37.1, "met1")
wire("met1", (point("m11")[0], 37.1), (point("m20")[0], 37.1))

# cs: degeneration to the compensation source
via(*point("mg9b"), "met2")
via(point("mg9b")[0], C4, "met2", bottom="met1")
wire("met2", point("mg9b"), (point("mg9b")[0], C4))
via(point("mc0")[0], C4, "met1")
wire("met1", (point("mg9b")[0], C4), (point("mc0")[0], C4))

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("vss", "met1", 5.0, VSS_Y)
label("vdd", "met1", 5.0, VDD_Y)
label("in", "met1", in_x, 30.5)
label("out", "met2", out_x, 32.0)
label("vref", "met1", 34.2, point("prt")[1])
label("ibias_csa", "met1", 3.0, T2)
label("ibias_fb", "met1", 47.0, T1)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    write("build/gds/core.gds")
