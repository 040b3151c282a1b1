# ==============================================================================
# sky130.py  layers, rules and drawing primitives of the block scripts
# ==============================================================================

from __future__ import annotations

from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "capm":  (89, 44), "npc":   (95, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20),
}
PIN = {"met1": (68, 16), "met2": (69, 16)}
WIDTH = {"li": 0.17, "met1": 0.2, "met2": 0.2, "met3": 0.5, "met4": 0.33}
IMPLANT = {"n": "nsdm", "p": "psdm"}

CUT = 0.17          # licon and mcon
END = 0.31          # diffusion beyond a long gate, for its contact row
REGION = 0.3        # contact region between fingers
ENDCAP = 0.15       # poly beyond diffusion
TAP = 0.41

cell = gdstk.Cell("unnamed")
pins: dict[str, tuple[float, float]] = {}


def begin(name):
    """Start the block's cell; the primitives below draw into it."""
    global cell
    cell = gdstk.Cell(name)
    pins.clear()
    return cell


def write(target):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("catchpulse", unit=1e-6, precision=5e-9)
    library.add(cell)
    library.write_gds(target)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, *points, width=None):
    half = (width or WIDTH[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(x, y, top, bottom="li"):
    """Contacts from `bottom` up to `top` at one point, each with its pads."""
    steps = ["li", "met1", "met2", "met3", "met4"]
    for lower in steps[steps.index(bottom):steps.index(top)]:
        if lower == "li":
            square("li", x, y, 0.33)
            square("mcon", x, y, CUT)
            square("met1", x, y, 0.32)
        elif lower == "met1":
            square("met1", x, y, 0.32)
            square("via", x, y, 0.15)
            square("met2", x, y, 0.32)
        elif lower == "met2":
            square("met2", x, y, 0.37)
            square("via2", x, y, 0.2)
            square("met3", x, y, 0.5)
        else:
            square("met3", x, y, 0.5)
            square("via3", x, y, 0.2)
            square("met4", x, y, 0.5)


def point(name):
    return pins[name]


def poly_contact(x, y):
    square("licon", x, y, CUT)
    square("npc", x, y, CUT + 0.2)
    square("li", x, y, 0.33)


def label(text, layer, x, y):
    layer_number, texttype = PIN[layer]
    cell.add(gdstk.rectangle((snap(x) - 0.05, snap(y) - 0.05), (snap(x) + 0.05, snap(y) + 0.05),
                             layer_number, texttype))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def strips(name, x, y, kind, w, length, count, pitch, contact="left", gate_y=None):
    """Vertical diffusion strips under one horizontal gate, for the 20 um segments.

    Pins: NAMEkt and NAMEkb at the top and bottom contacts of strip k, NAMEg at the gate.
    """
    right = x + (count - 1) * pitch + w
    top = y + length + 2 * END
    for k in range(count):
        left = x + k * pitch
        box("diff", left, y, left + w, top)
        centre = left + w / 2
        for side, cut_y in (("b", y + 0.06 + CUT / 2), ("t", top - 0.06 - CUT / 2)):
            square("licon", centre, cut_y, CUT)
            box("li", centre - 0.165, cut_y - 0.165, centre + 0.165, cut_y + 0.165)
            pins[f"{name}{k}{side}"] = (centre, cut_y)
    # A PMOS gate contact must sit outside psdm, so it keeps 0.235 um from the diffusion.
    clear = 0.235 if kind == "p" else 0.19
    reach = clear + CUT + 0.08
    poly_left = x - (reach if contact == "left" else ENDCAP)
    poly_right = right + (reach if contact == "right" else ENDCAP)
    box("poly", poly_left, y + END, poly_right, y + END + length)
    gate_y = y + END + length / 2 if gate_y is None else gate_y
    gate_x = x - clear - CUT / 2 if contact == "left" else right + clear + CUT / 2
    poly_contact(gate_x, gate_y)
    pins[f"{name}g"] = (gate_x, gate_y)
    box(IMPLANT[kind], x - 0.125, y - 0.125, right + 0.125, top + 0.125)


def stack(name, order, drain_side):
    """Series links of one stack, drain at the first strip of `order`."""
    side = "b" if drain_side == "t" else "t"
    for first, second in zip(order, order[1:]):
        (xa, ya), (xb, _) = pins[f"{name}{first}{side}"], pins[f"{name}{second}{side}"]
        box("li", min(xa, xb) - 0.165, ya - 0.165, max(xa, xb) + 0.165, ya + 0.165)
        side = "t" if side == "b" else "b"
    return side


def fingers(name, x, y, kind, w, length, gates, contact=None, drop=None):
    """Horizontal diffusion of height w crossed by vertical gate fingers.

    gates holds 't' or 'b' for each finger, the side of the bar that joins it.
    Pins: NAMEi at contact region i, NAMEt and NAMEb at the bar contacts.
    """
    count = len(gates)
    end = x + (count + 1) * REGION + count * length
    box("diff", x, y, end, y + w)
    cuts = max(1, int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1)
    first_cut = y + w / 2 - (cuts - 1) * 0.34 / 2
    for i in range(count + 1):
        centre = x + REGION / 2 + i * (REGION + length)
        for k in range(cuts):
            square("licon", centre, first_cut + k * 0.34, CUT)
        box("li", centre - 0.165, first_cut - 0.165, centre + 0.165, first_cut + (cuts - 1) * 0.34 + 0.165)
        pins[f"{name}{i}"] = (centre, y + w / 2)
    drop = {"t": 0.2, "b": 0.2} | (drop or {})
    bars = {"t": (y + w + drop["t"], y + w + drop["t"] + 0.37), "b": (y - drop["b"] - 0.37, y - drop["b"])}
    for side in set(gates):
        lefts = [x + REGION + j * (REGION + length) for j, g in enumerate(gates) if g == side]
        bar_bottom, bar_top = bars[side]
        for left in lefts:
            if side == "t":
                box("poly", left, y - ENDCAP, left + length, bar_top)
            else:
                box("poly", left, bar_bottom, left + length, y + w + ENDCAP)
        cx = (contact or {}).get(side, lefts[0] + length / 2)
        box("poly", min(lefts[0], cx - 0.165), bar_bottom, max(lefts[-1] + length, cx + 0.165), bar_top)
        poly_contact(cx, (bar_bottom + bar_top) / 2)
        pins[f"{name}{side}"] = (cx, (bar_bottom + bar_top) / 2)
    box(IMPLANT[kind], x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)
    return end


# Contact regions of a minimum-length gate: the 0.33 um li pads of fingers()
# would come 0.12 um apart at L = 0.15 um, under the 0.17 um li spacing.
SHORT_REGION = 0.36


def switch(name, x, y, kind, w, length, side, contact=None):
    """One gate over a diffusion of height w, its bar above ('t') or below ('b').

    Pins: NAME0 and NAME1 at the two contact regions, NAMEg at the gate contact.
    """
    end = x + 2 * SHORT_REGION + length
    box("diff", x, y, end, y + w)
    cuts = max(1, int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1)
    first_cut = y + w / 2 - (cuts - 1) * 0.34 / 2
    for i, centre in enumerate((x + SHORT_REGION / 2, end - SHORT_REGION / 2)):
        for k in range(cuts):
            square("licon", centre, first_cut + k * 0.34, CUT)
        box("li", centre - 0.165, first_cut - 0.165, centre + 0.165, first_cut + (cuts - 1) * 0.34 + 0.165)
        pins[f"{name}{i}"] = (centre, y + w / 2)
    left = x + SHORT_REGION
    bar_bottom, bar_top = (y + w + 0.2, y + w + 0.57) if side == "t" else (y - 0.57, y - 0.2)
    box("poly", left, min(y - ENDCAP, bar_bottom), left + length, max(y + w + ENDCAP, bar_top))
    cx = left + length / 2 if contact is None else contact
    box("poly", min(left, cx - 0.165), bar_bottom, max(left + length, cx + 0.165), bar_top)
    poly_contact(cx, (bar_bottom + bar_top) / 2)
    pins[f"{name}g"] = (cx, (bar_bottom + bar_top) / 2)
    box(IMPLANT[kind], x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)


def short(name, x, y, kind, w, gates, contact, drop=0.2):
    """Diffusion of height w crossed by L = 0.15 um fingers, with the pins of fingers().

    The contacts get 0.17 um of li, because the 0.33 um pads of fingers() come
    within 0.12 um of each other at this gate length.
    """
    length = 0.15
    count = len(gates)
    end = x + (count + 1) * REGION + count * length
    box("diff", x, y, end, y + w)
    cuts = max(1, int((w - 0.12 - CUT) / 0.34 + 1e-9) + 1)
    first = y + w / 2 - (cuts - 1) * 0.34 / 2
    last = first + (cuts - 1) * 0.34
    for i in range(count + 1):
        centre = x + REGION / 2 + i * (REGION + length)
        for k in range(cuts):
            square("licon", centre, first + k * 0.34, CUT)
        box("li", centre - CUT / 2, first - 0.18, centre + CUT / 2, last + 0.18)
        pins[f"{name}{i}"] = (centre, y + w / 2)
    bars = {"t": (y + w + drop, y + w + drop + 0.37), "b": (y - drop - 0.37, y - drop)}
    for side in set(gates):
        lefts = [x + REGION + j * (REGION + length) for j, g in enumerate(gates) if g == side]
        bar_bottom, bar_top = bars[side]
        for left in lefts:
            if side == "t":
                box("poly", left, y - 0.15, left + length, bar_top)
            else:
                box("poly", left, bar_bottom, left + length, y + w + 0.15)
        cx = contact[side]
        box("poly", min(lefts[0], cx - 0.165), bar_bottom, max(lefts[-1] + length, cx + 0.165), bar_top)
        poly_contact(cx, (bar_bottom + bar_top) / 2)
        pins[f"{name}{side}"] = (cx, (bar_bottom + bar_top) / 2)
    box(IMPLANT[kind], x - 0.125, y - 0.125, end + 0.125, y + w + 0.125)


def tap(x0, y0, x1, y1, kind, contacts=True):
    """A tap strip with a row of contacts and li over it."""
    box("tap", x0, y0, x1, y1)
    box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if not contacts:
        return
    horizontal = (x1 - x0) > (y1 - y0)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    count = int((stop - start - 0.24 - CUT) / 0.5) + 1
    offset = start + (stop - start - (count - 1) * 0.5) / 2
    for k in range(count):
        position = offset + k * 0.5
        if horizontal:
            square("licon", position, (y0 + y1) / 2, CUT)
        else:
            square("licon", (x0 + x1) / 2, position, CUT)


def column(x, y0, y1, kind):
    """Vertical side of a ring between two horizontal strips, contacts clear of theirs."""
    tap(x, y0, x + TAP, y1, kind, contacts=False)
    tap(x, y0 + TAP + 0.2, x + TAP, y1 - TAP - 0.2, kind)


def ring(x0, y0, x1, y1, kind):
    tap(x0, y0, x1, y0 + TAP, kind)
    tap(x0, y1 - TAP, x1, y1, kind)
    column(x0, y0, y1, kind)
    column(x1 - TAP, y0, y1, kind)


def rail(x0, x1, y):
    """met1 over a horizontal tap strip, strapped to its li."""
    box("met1", x0, y - TAP / 2, x1, y + TAP / 2)
    count = int((x1 - x0 - 0.4) / 1.0) + 1
    for k in range(count):
        square("mcon", x0 + 0.2 + k * 1.0 + CUT / 2, y, CUT)


def mim(x, y):
    """1 x 1 um MIM unit; the top plate is reached through via3 at its centre."""
    box("capm", x, y, x + 1, y + 1)
    box("met3", x - 0.14, y - 0.14, x + 1.14, y + 1.14)
    square("via3", x + 0.5, y + 0.5, 0.2)
    square("met4", x + 0.5, y + 0.5, 0.5)
    return x + 0.5, y + 0.5
