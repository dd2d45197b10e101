import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def box(name, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))


def label(name, x, y, text):
    top.shapes(layout.layer(*LABELS[name])).insert(db.DText(text, x, y))


def cuts(name, x0, y0, x1, y1):
    """Fills a box with as many cuts as fit, centred."""
    size, space = CUTS[name]
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - nx * pitch + space) / 2
    bottom = (y0 + y1 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(name, x, y, x + size, y + size)


def via(x, y):
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# DEVICES

def mos(x, y, kind, w, l, pitch, pads, lvt=False):
    """A row of gates with contacted strips between them.

    Strip k is centred at x + k * pitch and gate k at x + (k + 0.5) * pitch.
    pads holds "top" or "bottom" for each gate: the side of its poly contact.
    Returns the y of the gate contacts on each side.
    """
    gates = len(pads)
    strip = pitch - l
    x0, x1 = x - strip / 2, x + gates * pitch + strip / 2
    box("diff", x0, y, x1, y + w)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.13, y - 0.13, x1 + 0.13, y + w + 0.13)
    if lvt:
        box("lvtn", x0 - 0.2, y - 0.2, x1 + 0.2, y + w + 0.2)

    # SOURCE AND DRAIN STRIPS
    for k in range(gates + 1):
        xc = x + k * pitch
        cuts("licon", xc - 0.085, y + 0.06, xc + 0.085, y + w - 0.06)
        count = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        span = count * 0.34 - 0.17
        low, high = y + (w - span) / 2 - 0.1, y + (w + span) / 2 + 0.1
        box("li", xc - 0.085, low, xc + 0.085, high)
        cuts("mcon", xc - 0.085, low, xc + 0.085, high)
        box("met1", xc - 0.16, low, xc + 0.16, high)

    # GATES
    # The poly contacts sit 0.3 um off the diffusion (licon.14, licon.9) inside
    # one NPC stripe for each side.
    contact = {"top": y + w + 0.385, "bottom": y - 0.385}
    width = max(l, 0.33)
    for k, side in enumerate(pads):
        xc = x + (k + 0.5) * pitch
        yc = contact[side]
        low, high = (y - 0.15, yc + 0.135) if side == "top" else (yc - 0.135, y + w + 0.15)
        box("poly", xc - l / 2, low, xc + l / 2, high)
        box("poly", xc - width / 2, yc - 0.135, xc + width / 2, yc + 0.135)
        cuts("licon", xc - width / 2 + 0.08, yc - 0.085, xc + width / 2 - 0.08, yc + 0.085)
        box("li", xc - width / 2, yc - 0.165, xc + width / 2, yc + 0.165)
        box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
        box("met1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16)
    first = 0
    for k in range(1, gates + 1):
        if k == gates or pads[k] != pads[first]:
            box("npc", x + (first + 0.5) * pitch - width / 2 - 0.02, contact[pads[first]] - 0.185,
                x + (k - 0.5) * pitch + width / 2 + 0.02, contact[pads[first]] + 0.185)
            first = k
    return contact


def tap(x0, y0, x1, y1, kind, metal=True):
    """A contacted tap strip, with metal 1 over it unless metal is False; kind is the implant."""
    box("tap", x0, y0, x1, y1)
    box(kind, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    box("li", x0, y0, x1, y1)
    if metal:
        cuts("mcon", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        box("met1", x0, y0 - 0.05, x1, y1 + 0.05)


def hline(layer, x0, x1, y, net=None, width=0.4):
    box(layer, x0, y - width / 2, x1, y + width / 2)
    if net:
        label(layer, (x0 + x1) / 2, y, net)


# SWITCH QUADS
# Each quad is drawn as two segments, "a | ph1 | out1 | ph2 | b" and
# "b | ph1 | out2 | ph2 | a", so both outputs are middle strips with the same
# neighbours and cross the same channel line once.

QUAD_N = 4.0   # bottom of the NMOS diffusion
QUAD_P = 18.3  # top of the PMOS diffusion
LINE_A, LINE_B = QUAD_N + 4.6, QUAD_N + 5.4
NWELL_Y = QUAD_N + 6.0
PHASE = {"n": (QUAD_N - 1.2, QUAD_N - 2.0), "p": (QUAD_P + 1.2, QUAD_P + 2.0)}
VSS_Y, VDD_Y = QUAD_N - 3.0, QUAD_P + 3.0


def quad(x, pitch, nmos, pmos, nets, gap=4):
    """nmos and pmos are (w, l, lvt); nets are a, b, out1, out2; the second
    segment starts gap pitches after the first. Returns the right edge."""
    a, b, out1, out2 = nets
    starts = (x, x + gap * pitch)
    for kind, (w, l, lvt) in (("n", nmos), ("p", pmos)):
        y = QUAD_N if kind == "n" else QUAD_P - w
        side = "bottom" if kind == "n" else "top"
        for start in starts:
            contact = mos(start, y, kind, w, l, pitch, [side, side], lvt)[side]
            for k, line in enumerate(PHASE[kind]):
                xc = start + (k + 0.5) * pitch
                box("met1", xc - 0.16, min(contact, line) - 0.16, xc + 0.16, max(contact, line) + 0.16)
                via(xc, line)

    # STRAPS AND CHANNEL LINES
    strips = [start + k * pitch for start in starts for k in range(3)]
    for xc in strips:
        box("met1", xc - 0.16, QUAD_N + 0.05, xc + 0.16, QUAD_P - 0.05)
    via(strips[0], LINE_A)
    via(strips[5], LINE_A)
    via(strips[2], LINE_B)
    via(strips[3], LINE_B)
    hline("met2", strips[0] - 0.16, strips[5] + 0.16, LINE_A, a)
    hline("met2", strips[2] - 0.16, strips[3] + 0.16, LINE_B, b)
    label("met1", strips[1], LINE_A + 2, out1)
    label("met1", strips[4], LINE_A + 2, out2)
    return strips[5] + pitch / 2


def phase_lines(x0, x1, names):
    for (kind, k), name in zip([("n", 0), ("n", 1), ("p", 0), ("p", 1)], names):
        hline("met2", x0, x1, PHASE[kind][k], name)


# INPUT PAIR
# 24 fingers a side in the pattern ABBA six times, with a dummy at each end,
# so A and B share one centroid. Sources on tail alternate with the drains.

PAIR_X, PAIR_Y, PAIR_PITCH = 2.0, 26.0, 2.0
UNITS = "ABBA" * 6
PAIR_GATES = ["D"] + [unit for unit in UNITS for _ in (0, 1)] + ["D"]
PAIR_STRIPS = ["tail", "tail"] + [net for unit in UNITS for net in ("jp" if unit == "A" else "jn", "tail")] + ["tail"]


def build(path):
    contact = mos(PAIR_X, PAIR_Y, "p", 20, 1.5, PAIR_PITCH,
                  ["bottom" if gate == "D" else "top" for gate in PAIR_GATES], lvt=True)
    right = PAIR_X + len(PAIR_GATES) * PAIR_PITCH

    # WELL TIE
    # A ring of N tap on tail keeps every finger within 15 um of a tap (LU.3).
    # Its top and bottom sides run under the straps and stubs in local
    # interconnect alone, and the sides reach both tail buses on metal 1.
    box("nwell", PAIR_X - 1.6, PAIR_Y - 1.65, right + 1.6, PAIR_Y + 21.65)
    for y in (PAIR_Y - 1.25, PAIR_Y + 20.85):
        tap(PAIR_X - 1.2, y, right + 1.2, y + 0.45, "nsdm", metal=False)
    for x in (PAIR_X - 1.2, right + 0.75):
        tap(x, PAIR_Y - 0.8, x + 0.45, PAIR_Y + 20.85, "nsdm")
        box("met1", x + 0.065, PAIR_Y - 3.76, x + 0.385, PAIR_Y - 0.8)
        via(x + 0.225, PAIR_Y - 1.2)
        via(x + 0.225, PAIR_Y - 3.6)

    # PAIR DRAINS AND TAIL
    # A second tail bus below the drain buses gives jn the same neighbours as
    # jp and screens it from the phase lines of the choppers.
    bus = {"tail": PAIR_Y - 1.2, "jp": PAIR_Y - 2.0, "jn": PAIR_Y - 2.8}
    for k, net in enumerate(PAIR_STRIPS):
        xc = PAIR_X + k * PAIR_PITCH
        box("met1", xc - 0.16, bus[net] - 0.16, xc + 0.16, PAIR_Y + 1)
        via(xc, bus[net])
    hline("met2", PAIR_X - 1.2, right + 1.2, bus["tail"], "tail")
    hline("met2", PAIR_X - 1.2, right + 1.2, PAIR_Y - 3.6)
    for net in ("jp", "jn"):
        hline("met2", PAIR_X, right, bus[net], net)

    # PAIR GATES
    # vgp and vgn leave at the top, the far side from the feedback chopper.
    # The dummies' gates drop to the vdd rail of the choppers.
    lines = {"A": PAIR_Y + 22.2, "B": PAIR_Y + 23.0}
    for k, gate in enumerate(PAIR_GATES):
        xc = PAIR_X + (k + 0.5) * PAIR_PITCH
        if gate == "D":
            box("met1", xc - 0.16, VDD_Y, xc + 0.16, contact["bottom"])
        else:
            box("met1", xc - 0.16, contact["top"], xc + 0.16, lines[gate] + 0.16)
            via(xc, lines[gate])
    hline("met2", PAIR_X, right, lines["A"], "vgp")
    hline("met2", PAIR_X, right, lines["B"], "vgn")

    # CHOPPERS
    x = 6.0
    end = quad(x, 1.0, (4, 0.5, True), (8, 0.5, True), ("inp", "inn", "ap", "an"))
    phase_lines(x - 0.5, end, ["q1", "q2", "q1b", "q2b"])

    fold = end + 3.0
    x = quad(fold, 0.65, (4, 0.15, False), (1, 0.15, False), ("jp", "jn", "sp", "sn"), gap=6)
    x = quad(x + 2.0, 0.65, (1, 0.15, False), (8, 0.15, False), ("tp", "tn", "up", "un"))
    end = quad(x + 2.0, 0.65, (0.42, 0.15, False), (0.42, 0.15, False), ("ga", "gb", "gp", "gn"))
    phase_lines(fold - 0.5, end, ["f1", "f2", "f1b", "f2b"])

    # The folding nodes climb to the pair's drain buses on metal 3, side by side
    # in the widened gap between the segments, so jp sits as near sp as jn
    # sits near sn and both cross the same phase lines.
    for xc, low, high in ((fold + 2.2, LINE_A, PAIR_Y - 2.0), (fold + 3.0, LINE_B, PAIR_Y - 2.8)):
        via2(xc, low)
        via2(xc, high)
        box("met3", xc - 0.25, low, xc + 0.25, high)

    x = end + 3.0
    end = quad(x, 0.85, (1, 0.15, True), (2, 0.35, True), ("outn", "outp", "bp", "bn"))
    phase_lines(x - 0.5, end, ["p1", "p2", "p1b", "p2b"])

    # SUPPLIES
    left, right = 0.5, right + 1.5
    tap(left, VSS_Y - 0.225, right, VSS_Y + 0.225, "psdm")
    tap(left, VDD_Y - 0.225, right, VDD_Y + 0.225, "nsdm")
    box("nwell", left - 0.4, NWELL_Y, right + 0.4, VDD_Y + 0.6)
    label("met1", left + 1, VSS_Y, "vss")
    label("met1", left + 1, VDD_Y, "vdd")

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1])
