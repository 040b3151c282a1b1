# ==============================================================================
# trim_dac.py  layout of the 4-bit trim DAC
# ==============================================================================

from __future__ import annotations

from sky130 import begin, box, label, point, rail, ring, short, strips, via, wire, write

begin("trim_dac")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

NROW = 1.2          # bottom of the unit strips
GATE_Y = 17.2       # gate contact of the unit row, close to the drains
DUMMY_LEFT = 1.4
UNITS = 2.45
DUMMY_RIGHT = 15.8
SWITCH_Y = 21.4     # bottom of the steering switches' diffusion
BAR_DROP = 0.4      # switch gate bars, clear of the other finger's end
INVERTER_N = 23.65
INVERTER_P = 26.9

# met2 tracks, lowest first, so that each switch's sum riser lands above
# the track of the unit strip beneath it
TRACK = {"ibias_dac": 18.1, "sum3": 18.65, "sum2": 19.2, "sum1": 19.75, "sum0": 20.3}
TRIMP_Y, TRIMN_Y = 22.75, 23.3

# wells, rings and rails
P_RING = (0.3, 0.3, 17.35, 25.2)
N_RING = (0.3, 25.79, 17.35, 28.46)
VSS_Y, VDD_Y = 0.505, 28.255

box("nwell", 0.0, 25.49, 17.65, 28.76)
ring(*P_RING, "p")
ring(*N_RING, "n")
rail(P_RING[0], P_RING[2], VSS_Y)
rail(N_RING[0], N_RING[2], VDD_Y)

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# unit row, symmetric about its centre: slot, device and drain net
ROW = [
    ("XU3a", "sum3"), ("XU2a", "sum2"), ("XU3b", "sum3"), ("XU1a", "sum1"),
    ("XU3c", "sum3"), ("XU2b", "sum2"), ("XU3d", "sum3"), ("XU0a", "sum0"),
    ("XMR", "ibias_dac"), ("XU3e", "sum3"), ("XU2c", "sum2"), ("XU3f", "sum3"),
    ("XU1b", "sum1"), ("XU3g", "sum3"), ("XU2d", "sum2"), ("XU3h", "sum3"),
]

# switch and inverter column of each bit: the unit slot under its sum
# contact, and the gates of its switches on the trimp and trimn sides
SWITCHES = [
    (3, 2,  "trim3", "trim3_b"),
    (2, 6,  "trim2", "trim2_b"),
    (1, 10, "trim1", "trim1_b"),
    (0, 14, "trim0", "trim0_b"),
]

strips("dl", DUMMY_LEFT, NROW, "n", 0.5, 16, 1, 0.8, "left")
strips("u", UNITS, NROW, "n", 0.5, 16, len(ROW), 0.8, "right", GATE_Y)
strips("dr", DUMMY_RIGHT, NROW, "n", 0.5, 16, 1, 0.8, "right")
box("nsdm", DUMMY_LEFT - 0.125, NROW - 0.125, DUMMY_RIGHT + 0.625, NROW + 16.745)

# Each bit's input rises on the left of its column and its complement on the
# right. Both switch bars reach both risers, so the table alone picks the gates.
riser = {}
for bit, slot, _, _ in SWITCHES:
    left = point(f"u{slot}t")[0] - 1.1
    riser[f"trim{bit}"], riser[f"trim{bit}_b"] = left, left + 2.0

for bit, slot, trimp_gate, trimn_gate in SWITCHES:
    left = riser[f"trim{bit}"]
    short(f"s{bit}", left + 0.5, SWITCH_Y, "n", 0.42, "bt",
          {"b": riser[trimp_gate], "t": riser[trimn_gate]}, drop=BAR_DROP)
    for side in "bt":
        bar_y = point(f"s{bit}{side}")[1]
        box("poly", left - 0.165, bar_y - 0.185, left + 2.165, bar_y + 0.185)
    short(f"n{bit}", left + 1.4, INVERTER_N, "n", 0.42, "t", {"t": left})
    short(f"p{bit}", left + 1.4, INVERTER_P, "p", 0.84, "b", {"b": left})

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# vss: unit sources, dummies, inverter sources
for slot in range(len(ROW)):
    x, y = point(f"u{slot}b")
    wire("li", (x, y), (x, VSS_Y))
for dummy in ("dl", "dr"):
    rail_x = point(f"{dummy}g")[0]
    wire("li", point(f"{dummy}0t"), (rail_x, point(f"{dummy}0t")[1]), (rail_x, VSS_Y))
    wire("li", point(f"{dummy}0b"), (rail_x, point(f"{dummy}0b")[1]))
for bit, *_ in SWITCHES:
    x, y = point(f"n{bit}0")
    wire("li", (x, y), (x, P_RING[3] - 0.2))

# vdd
for bit, *_ in SWITCHES:
    x, y = point(f"p{bit}0")
    wire("li", (x, y), (x, VDD_Y))

# unit drains up to their tracks
reach = {net: [] for net in TRACK}
for slot, (_, net) in enumerate(ROW):
    x, y = point(f"u{slot}t")
    via(x, y, "met1")
    wire("met1", (x, y), (x, TRACK[net]), width=0.32)
    via(x, TRACK[net], "met2", bottom="met1")
    reach[net].append(x)

# ibias_dac: gate of the row to the reference's drain
x, y = point("ug")
via(x, y, "met1")
wire("met1", (x, y), (x, TRACK["ibias_dac"]))
via(x, TRACK["ibias_dac"], "met2", bottom="met1")
reach["ibias_dac"].append(x)

# sums down from the switches
for bit, *_ in SWITCHES:
    x, y = point(f"s{bit}1")
    net = f"sum{bit}"
    via(x, y, "met1")
    wire("met1", (x, y), (x, TRACK[net]))
    via(x, TRACK[net], "met2", bottom="met1")
    reach[net].append(x)

for net, xs in reach.items():
    wire("met2", (min(xs), TRACK[net]), (max(xs), TRACK[net]))

# trimp and trimn: switch drains up to their tracks
outputs = {"trimp": (0, TRIMP_Y), "trimn": (2, TRIMN_Y)}
for net, (contact, track) in outputs.items():
    xs = []
    for bit, *_ in SWITCHES:
        x, y = point(f"s{bit}{contact}")
        wire("li", (x, y), (x, track))
        via(x, track, "met2")
        xs.append(x)
    wire("met2", (min(xs), track), (max(xs), track))

# trim bits and their complements, up from below the switches' bottom bars
bottom = SWITCH_Y - BAR_DROP - 0.185
for bit, *_ in SWITCHES:
    for name in (f"s{bit}b", f"s{bit}t", f"n{bit}t", f"p{bit}b", f"n{bit}1", f"p{bit}1"):
        via(*point(name), "met1")
    wire("met1", (riser[f"trim{bit}"], bottom), point(f"p{bit}b"))
    wire("met1", (riser[f"trim{bit}_b"], bottom), point(f"p{bit}1"))

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

for bit in range(4):
    label(f"trim{bit}", "met1", riser[f"trim{bit}"], TRIMN_Y + 0.3)
label("ibias_dac", "met2", point("ug")[0] - 0.5, TRACK["ibias_dac"])
label("trimp", "met2", point("s30")[0] + 0.3, TRIMP_Y)
label("trimn", "met2", point("s32")[0] + 0.3, TRIMN_Y)
label("vdd", "met1", 2.0, VDD_Y)
label("vss", "met1", 2.0, VSS_Y)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if __name__ == "__main__":
    write("build/gds/trim_dac.gds")
