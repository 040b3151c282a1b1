# ==============================================================================
# discriminator.py  layout of the pair preamplifier and inverter comparator
# ==============================================================================

from __future__ import annotations

from sky130 import TAP, box, begin, fingers, label, point, rail, strips, switch, tap, via, wire, write

begin("discriminator")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

WIDTH = 13.95
NROW = 1.1          # bottom of the tail row
PAIR = 7.1          # bottom of the pair's diffusion
PROW = 11.1         # bottom of the mirror strips
SMALL_P = 11.3      # bottom of the small PMOS
SMALL_N = 10.11     # bottom of the inverters' NMOS, sharing the PMOS gate bars
NWELL = 10.9        # bottom of the n-well

# met1 tracks
TAIL_Y = 5.575      # over the tail drains
IBIAS_Y = 6.1
OUT_Y = 6.555       # at the pair's bottom bar
VTH_Y = 9.645       # at the pair's top bar
TRIMN_Y = 10.15
TRIMP_Y = 10.915    # at the small PMOS gate bars
LEFT = 0.5          # left ends of the out and vth tracks

VSS_Y, VDD_Y = 0.505, 16.25

box("nwell", 0.0, NWELL, WIDTH, 16.75)
tap(0.3, VSS_Y - TAP / 2, WIDTH - 0.3, VSS_Y + TAP / 2, "p")
tap(0.3, VDD_Y - TAP / 2, WIDTH - 0.3, VDD_Y + TAP / 2, "n")
rail(0.3, WIDTH - 0.3, VSS_Y)
rail(0.3, WIDTH - 0.3, VDD_Y)

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# tail row, 1 x 4 um strips under one gate: MT1 MT2 MB MT3 MT4 MT5, then the
# starving source of the first inverter on the same gate
strips("dl", 0.9, NROW, "n", 1.0, 4.0, 1, 1.3, "left")
strips("tl", 2.45, NROW, "n", 1.0, 4.0, 6, 1.3, "right")
strips("i1s", 10.5, NROW, "n", 0.5, 4.0, 1, 1.0, "left")
REFERENCE = 2

# input pair, ABBA: M1 on the bottom bar, M2 on the top bar
# The bars keep 0.21 um from the other fingers' ends so that either bar may
# run the whole row.
BAR_DROP = {"t": 0.36, "b": 0.36}
fingers("pdl", 1.55, PAIR, "n", 2.0, 1.0, "t")
fingers("pr", 3.45, PAIR, "n", 2.0, 1.0, "bttb", {"b": 6.2, "t": 5.55}, BAR_DROP)
fingers("pdr", 9.25, PAIR, "n", 2.0, 1.0, "t")

# mirror M3 M4, and the clamp
strips("mm", 5.05, PROW, "p", 1.0, 4.0, 2, 1.3, "left")
fingers("mc", 7.9, SMALL_P, "p", 0.42, 1.0, "b")

# inverters, each NMOS under its PMOS on one gate bar, to keep hitb short
fingers("i1p", 11.3, SMALL_P, "p", 0.42, 0.5, "b", {"b": 11.75})
switch("i1n", 11.315, SMALL_N, "n", 0.42, 0.15, "t")
switch("i2p", 12.75, SMALL_P, "p", 0.84, 0.15, "b")
switch("i2n", 12.75, SMALL_N, "n", 0.42, 0.15, "t")

# one implant over each group of neighbours closer than the implant spacing
box("nsdm", 0.775, NROW - 0.125, 11.125, NROW + 4.745)
box("nsdm", 1.425, PAIR - 0.125, 10.975, PAIR + 2.125)
box("nsdm", 11.19, SMALL_N - 0.125, 13.745, SMALL_N + 0.545)
box("psdm", 4.925, SMALL_P - 0.125, 13.745, PROW + 4.745)

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------


def to_rail(name, y):
    x, y0 = point(name)
    wire("li", (x, y0), (x, y))


def drop(name, y):
    """li from a pin to a met1 track, contacted there; as wide as the pads when short."""
    x, y0 = point(name)
    wire("li", (x, y0), (x, y), width=0.33 if abs(y - y0) < 0.5 else None)
    via(x, y, "met1")


# vss
for name in [f"tl{k}b" for k in range(6)] + ["i1s0b", "i2n0"]:
    to_rail(name, VSS_Y)
dummy_x = point("dlg")[0]
wire("li", point("dl0t"), (dummy_x, TAIL_Y), width=0.33)
wire("li", (dummy_x, TAIL_Y), (dummy_x, VSS_Y))
wire("li", point("dl0b"), (dummy_x, point("dl0b")[1]))
for dummy in ("pdl", "pdr"):
    top = point(f"{dummy}t")[1]
    for name in (f"{dummy}0", f"{dummy}1"):
        to_rail(name, top)
    wire("li", (point(f"{dummy}0")[0], top), (point(f"{dummy}1")[0], top))
wire("li", point("pdl0"), (point("pdl0")[0], TAIL_Y))
wire("li", (point("pdl0")[0], TAIL_Y), (dummy_x, TAIL_Y), width=0.33)
vss_x = point("pdr1")[0]
via(vss_x, point("pdrt")[1], "met1")
wire("met1", (vss_x, point("pdrt")[1]), (vss_x, VSS_Y))

# vdd
for name in ["mm0t", "mm1t", "mc1", "i1p0", "i2p0"]:
    to_rail(name, VDD_Y)

# tail: drains of the five units to the pair's two tail regions
units = [f"tl{k}t" for k in range(6) if k != REFERENCE]
for name in units:
    via(*point(name), "met1")
wire("met1", point(units[0]), point(units[-1]))
for name in ("pr1", "pr3"):
    drop(name, TAIL_Y)

# ibias_disc: reference drain to the row's gate
drop(f"tl{REFERENCE}t", IBIAS_Y)
gate_x, gate_y = point("tlg")
via(gate_x, gate_y, "met1")
wire("met1", (point(f"tl{REFERENCE}t")[0], IBIAS_Y), (gate_x, IBIAS_Y), (gate_x, gate_y))

# out and vth to the pair's gate bars
for bar, y in (("prb", OUT_Y), ("prt", VTH_Y)):
    via(*point(bar), "met1")
    wire("met1", (LEFT, y), point(bar))

# trimn: the pair's outer regions, the mirror's diode
for name in ("pr0", "pr4", "mm0b"):
    drop(name, TRIMN_Y)
wire("met1", (point("pr0")[0], TRIMN_Y), (point("pr4")[0], TRIMN_Y))
mirror_x = point("mmg")[0]
wire("li", point("mmg"), (mirror_x, point("mm0b")[1]), point("mm0b"))

# trimp: the pair's middle region, M4, the clamp and both gates of the first inverter
for name in ("pr2", "mm1b", "mc0", "mcb", "i1pb"):
    drop(name, TRIMP_Y)
wire("met1", (point("pr2")[0], TRIMP_Y), (point("i1pb")[0], TRIMP_Y))

# starve
wire("li", point("i1s0t"), (point("i1n0")[0], point("i1s0t")[1]), point("i1n0"))

# hitb: first inverter's drains to the second inverter's gate
hitb_x = point("i1p1")[0]
wire("li", point("i1p1"), (hitb_x, point("i2pg")[1]), point("i2pg"))
wire("li", point("i1n1"), (hitb_x, point("i1n1")[1]), (hitb_x, point("i2pg")[1]))

# hit
for name in ("i2p1", "i2n1"):
    via(*point(name), "met1")
wire("met1", point("i2p1"), point("i2n1"))

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

label("out", "met1", LEFT, OUT_Y)
label("vth", "met1", LEFT, VTH_Y)
label("trimp", "met1", point("i1pb")[0], TRIMP_Y)
label("trimn", "met1", point("pr0")[0], TRIMN_Y)
label("ibias_disc", "met1", gate_x, IBIAS_Y)
label("hit", "met1", point("i2n1")[0], (point("i2n1")[1] + point("i2p1")[1]) / 2)
label("vdd", "met1", 1.0, VDD_Y)
label("vss", "met1", 1.0, VSS_Y)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    write("build/gds/discriminator.gds")
