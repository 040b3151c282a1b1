# ==============================================================================
# inject.py  layout of the test-pulse injection block
# ==============================================================================

from __future__ import annotations

from sky130 import box, begin, label, mim, point, rail, short, switch, tap, via, wire, write

begin("inject")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

N_TOP = 2.6         # top of the NMOS diffusions
P_BOTTOM = 5.0      # bottom of the PMOS diffusions
TP_EN_Y = 3.45      # li
TP_EN_B_Y = 3.95    # met1
BOT_Y = 1.2         # met2, under the NMOS row
MIM = (7.0, 1.5)    # lower left unit
PITCH = 2.0         # unit pitch, capm spacing 1.0
TP_X = 0.85         # met1, tp riser 1.2 um from the bot riser
IN_X = 12.0         # in comes down to met2 here, clear of the bottom plate

VSS_Y, VDD_Y = 0.505, 6.705
WIDTH = 12.6

box("nwell", 0.9, 4.2, 6.0, 7.2)
tap(0.3, 0.3, WIDTH - 0.3, 0.71, "p")
tap(1.2, 6.5, 5.7, 6.91, "n")
rail(0.3, WIDTH - 0.3, VSS_Y)
rail(1.2, 5.7, VDD_Y)

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# name, x, y, type, W, L, bar side, gate contact
DEVICES = [
    ("tn", 1.4, N_TOP - 0.42, "n", 0.42, 0.15, "t", None),     # transmission gate, tp on the left
    ("tp", 1.4, P_BOTTOM,     "p", 0.84, 0.15, "b", None),
    ("in", 4.6, N_TOP - 0.42, "n", 0.42, 0.15, "t", None),     # enable inverter
    ("ip", 4.6, P_BOTTOM,     "p", 0.84, 0.15, "b", None),
]

for device in DEVICES:
    switch(*device)

# hold switch, four fingers of 1.5 um under the edge of the bottom plate
HOLD = (6.1, N_TOP - 1.5)
HOLD_GATE_X = 6.55
short("h", *HOLD, "n", 1.5, "tttt", {"t": HOLD_GATE_X})

units = [mim(MIM[0] + i * PITCH, MIM[1] + j * PITCH) for j in (0, 1) for i in (0, 1)]

# one bottom plate under the four units, reaching out to its via2
box("met3", MIM[0] - 0.85, MIM[1] - 0.55, MIM[0] + PITCH + 1.14, MIM[1] + PITCH + 1.14)
box("met3", MIM[0] - 0.14, MIM[1] - 0.14, MIM[0] + PITCH + 1.14, MIM[1] + PITCH + 1.14)

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# vss and vdd
for name in ("h0", "h2", "h4", "in0"):
    wire("li", point(name), (point(name)[0], VSS_Y))
wire("li", point("ip0"), (point("ip0")[0], VDD_Y))

# tp: sources of the gate, on the far side from the capacitors
for name in ("tn0", "tp0"):
    wire("li", point(name), (TP_X, point(name)[1]))
    via(TP_X, point(name)[1], "met1")
wire("met1", (TP_X, point("tn0")[1]), (TP_X, point("tp0")[1]))

# bot: drains of the gate and of the hold switch, bottom plate
via(*point("tn1"), "met2")
via(*point("tp1"), "met2")
wire("met2", point("tp1"), (point("tp1")[0], BOT_Y), (point("h1")[0], BOT_Y), point("h1"), point("h3"))
via(MIM[0] - 0.6, BOT_Y, "met3", bottom="met2")
for name in ("h1", "h3"):
    via(*point(name), "met2")
# met2 filled between the bottom-plate via and the hold drains, so no notch stays
box("met2", MIM[0] - 0.785, BOT_Y - 0.185, point("h1")[0] + 0.1, BOT_Y + 0.185)

# tp_en: gates of the inverter and of the gate's NMOS
wire("li", point("tng"), (point("tng")[0], TP_EN_Y), (point("ing")[0], TP_EN_Y), point("ing"), point("ipg"))
tp_en_x = 2.6
via(tp_en_x, TP_EN_Y, "met1")

# tp_en_b: inverter output to the gate's PMOS and the hold switch
out_x = point("in1")[0]
via(*point("in1"), "met1")
via(*point("ip1"), "met1")
wire("met1", point("in1"), point("ip1"))
for name in ("tpg", "ht"):
    via(*point(name), "met1")
    wire("met1", point(name), (point(name)[0], TP_EN_B_Y))
wire("met1", (point("tpg")[0], TP_EN_B_Y), (point("ht")[0], TP_EN_B_Y))

# in: top plates joined on met4, down to met2 beyond the bottom plate
(left_low, right_low, left_high, right_high) = units
wire("met4", left_low, right_low)
wire("met4", left_high, right_high)
wire("met4", right_low, right_high)
in_y = (right_low[1] + right_high[1]) / 2
wire("met4", (right_low[0], in_y), (IN_X, in_y))
via(IN_X, in_y, "met4", bottom="met2")

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("in", "met2", IN_X, in_y)
label("tp", "met1", TP_X, 4.2)
label("tp_en", "met1", tp_en_x, TP_EN_Y)
label("vdd", "met1", 3.0, VDD_Y)
label("vss", "met1", 3.0, VSS_Y)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    write("build/gds/inject.gds")
