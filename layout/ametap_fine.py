#!/usr/bin/env python3
# =============================================================================
# ametap_fine.py  drawn fine interpolator, IHP SG13G2, gdstk
# =============================================================================
"""Draws ametap_fine from the sizes in blocks/ametap_fine.sp and writes build/gds/ametap_fine.gds;
--png also writes the small layout plot of doc/layout.md.

Rows, top to bottom: vdd rail, pmos enable contacts, pmos legs, output bus, nmos legs, input
bus, nmos enable contacts, vss rail, code inverters, vdd rail. Each leg is a column: its pmos
and nmos stacks run from the rail contact through the enable gate and the input gate to the
output contact, so the input gates share one poly and the output contacts one strap. Columns
go in mirrored pairs that share the output contact, and the input contact under it. Code lines
reach the enable gates from the rail side only; t_i runs on Metal3 from the code inverter to
its pmos enable, tb_i on Metal2 across the vss rail to its nmos enable.
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "ametap_fine"

# ----------------------------------------------------------------------------
# Kit layers (libs.tech/klayout/tech/sg13g2.map)
# ----------------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
NWELL   = (31, 0)
PIN     = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT    = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# ----------------------------------------------------------------------------
# Rules (um), SG13G2 layout rules
# ----------------------------------------------------------------------------
GRID     = 0.005
CNT      = 0.16    # Cnt.a
CNT_ACT  = 0.07    # Cnt.c
CNT_GATE = 0.14    # Cnt.f 0.11; 0.14 keeps a narrow device's contact pad Gat.d from its gate
GATE_GAP = 0.18    # Gat.b, the stack's middle node
ENDCAP   = 0.18    # Gat.c
PAD_ACT  = 0.30    # contact pad of a device under 0.3u, as the kit's PCells draw it
VIA      = 0.19    # V1.a, V2.a
M1_LINE  = 0.16    # M1.a
M1_GAP   = 0.18    # M1.b
M2_LINE  = 0.20    # M2.a, M3.a
PAD      = 0.29    # Metal1/Metal2 pad over a via, 0.05 round it
PSD_GATE = 0.30    # pSD.i, pSD.j
NW_ACT   = 0.31    # NW.c, NW.d
NW_TAP   = 0.24    # NW.e
LEG_GAP  = 0.21    # Activ between leg columns (Act.b), Metal1 straps then 0.28 apart

# ----------------------------------------------------------------------------
# Floor plan (um): heights of the rows and channels
# ----------------------------------------------------------------------------
RAIL     = 0.44    # Metal1 rail over a 0.3u tap
TAP      = 0.30
CHANNEL  = 0.64    # nmos to pmos legs, output bus between (NW.c + NW.d, pSD.j + pSD.i)
IN_ROW   = 0.40    # input contacts under the deepest nmos leg: drain strap, Metal1 gap, half pad
TB_ROW   = 0.66    # nmos enable contacts under the input bus: Metal2 gap and pads
PAD_ROW  = 0.51    # enable gate contact row beyond the tallest device: endcap, gap, half pad
RAIL_ROW = 0.56    # rail centre beyond the enable gate contact row
INV_GAP  = 1.00    # code inverter: nmos to pmos (NWell edge, pSD to nmos gate, gate contact)
END      = 1.20    # rails beyond the last leg, for the vdd straps

DEVICE = re.compile(r"^(X\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(\w+)\s+(sg13_lv_[np]mos)\s+"
                    r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", re.M)


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def read_devices(path: Path) -> dict[str, dict]:
    """Every device of the schematic by instance name: nets, kind, w, l, ng."""
    devices = {}
    for m in DEVICE.finditer(path.read_text()):
        name, d, g, s, b, model, w, l, ng = m.groups()
        devices[name] = dict(d=d, g=g, s=s, b=b, model=model, w=float(w), l=float(l), ng=int(ng))
    if not devices:
        raise SystemExit(f"{path}: no sg13_lv devices read")
    for name, dev in devices.items():
        if dev["ng"] != 1:
            raise SystemExit(f"{name}: ng={dev['ng']}; this script draws single fingers")
        if dev["w"] < 0.3 and round(dev["w"] * 100, 6) % 1:
            raise SystemExit(f"{name}: a finger under 0.3u must be a multiple of 10 nm")
    return devices


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
class Layout:
    def __init__(self) -> None:
        self.cell = gdstk.Cell(CELL)
        self.axis = None          # set: every shape is mirrored about x = axis

    def x(self, x: float) -> float:
        """Where a drawn x lands."""
        return x if self.axis is None else 2 * self.axis - x

    def rect(self, layer, x0, y0, x1, y1) -> None:
        x0, x1 = sorted((snap(self.x(x0)), snap(self.x(x1))))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, w, h) -> None:
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, layer, text, x0, y0, x1, y1) -> None:
        """A port: pin shape and text on the metal's pin and text layers."""
        self.rect(PIN[layer], x0, y0, x1, y1)
        pin = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x((x0 + x1) / 2)), snap((y0 + y1) / 2)),
                                  layer=pin[0], texttype=pin[1]))

    # ---- contacts and vias
    def poly_contact(self, x, y) -> None:
        """Poly pad, contact and a Metal1 pad big enough for a Via1 (M1.d)."""
        self.box(GATPOLY, x, y, CNT + 2 * CNT_ACT, CNT + 2 * CNT_ACT)
        self.box(CONT, x, y, CNT, CNT)
        self.box(METAL1, x, y, PAD, 0.32)

    def via1(self, x, y, m2_height=0.50) -> None:
        self.box(METAL1, x, y, PAD, 0.32)
        self.box(VIA1, x, y, VIA, VIA)
        self.box(METAL2, x, y, PAD, m2_height)        # M2.d: 0.144 um2

    def via2(self, x, y) -> None:
        self.box(METAL2, x, y, PAD, 0.50)
        self.box(VIA2, x, y, VIA, VIA)
        self.box(METAL3, x, y, PAD, 0.50)

    def hline(self, layer, x0, x1, y, width) -> None:
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width) -> None:
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    # ---- taps
    def tap_rail(self, x0, x1, y, ntap: bool) -> None:
        """Metal1 rail over a tap strip with a contact every 0.36 um."""
        self.hline(METAL1, x0, x1, y, RAIL)
        self.hline(ACTIV, x0, x1, y, TAP)
        if not ntap:
            self.hline(PSD, x0 - 0.03, x1 + 0.03, y, TAP + 0.06)   # pSD.c1
        count = int((x1 - x0 - 2 * CNT_ACT + 0.18) / 0.36)
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            self.box(CONT, start + k * 0.36, y, CNT, CNT)

    # ---- transistors
    def stack(self, x0, y_edge, w, gates, outward: int, right_contacts: bool = True) -> dict:
        """A horizontal stack: contact, gate, [middle node, gate], contact, from x0 to the right.

        y_edge is the channel edge towards the buses; the device grows away from it by w
        (outward = +1 up for pmos, -1 down for nmos), and a device under 0.3u gets 0.3u contact
        pads on the same side, as the kit's PCells draw them. right_contacts=False leaves the
        right contacts to a wider device that shares that diffusion. Returns the x of each
        gate's left edge, both contact centres, the y span of the contacts' Metal1 and the
        right end.
        """
        low, high = (y_edge, y_edge + w) if outward > 0 else (y_edge - w, y_edge)
        pad = max(w, PAD_ACT)
        pad_low, pad_high = (y_edge, y_edge + pad) if outward > 0 else (y_edge - pad, y_edge)
        x = x0
        left_contact = x + CNT_ACT + CNT / 2
        self.rect(ACTIV, x, pad_low, x + 2 * CNT_ACT + CNT, pad_high)
        x += CNT_ACT + CNT + CNT_GATE
        gate_x = []
        for k, length in enumerate(gates):
            if k:
                x += GATE_GAP
            gate_x.append(x)
            self.rect(GATPOLY, x, low - ENDCAP, x + length, high + ENDCAP)
            x += length
        x += CNT_GATE
        right_contact = x + CNT / 2
        self.rect(ACTIV, x - CNT_ACT, pad_low, x + CNT + CNT_ACT, pad_high)
        self.rect(ACTIV, x0, low, x + CNT + CNT_ACT, high)
        # contacts along the width
        count = max(1, int((pad - 2 * CNT_ACT + 0.18) / 0.34 + 1e-9))
        middle = (pad_low + pad_high) / 2
        contact_ys = [middle + (k - (count - 1) / 2) * 0.34 for k in range(count)]
        for x_contact in (left_contact, right_contact)[:2 if right_contacts else 1]:
            for y_contact in contact_ys:
                self.box(CONT, x_contact, y_contact, CNT, CNT)
        return dict(gate_x=gate_x, left=left_contact, right=right_contact,
                    contact_low=contact_ys[0] - CNT / 2 - 0.05,
                    contact_high=contact_ys[-1] + CNT / 2 + 0.05, x_end=x + CNT + CNT_ACT)


# ----------------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------------
def legs(devices: dict) -> list[dict]:
    """Leg columns, left to right: the summed weak pair, then legs 0..15."""
    columns = [dict(name="weak", pmos=[devices["XPW"]], nmos=[devices["XNW"]])]
    for i in range(16):
        columns.append(dict(name=f"leg{i}", leg=i,
                            pmos=[devices[f"XPE{i}"], devices[f"XPI{i}"]],
                            nmos=[devices[f"XNE{i}"], devices[f"XNI{i}"]],
                            inverter_p=devices[f"XPT{i}"], inverter_n=devices[f"XNT{i}"]))
    for column in columns:
        for device in (column["pmos"][-1], column["nmos"][-1]):
            assert device["g"] == "in" and device["l"] == 0.13, column["name"]
    return columns


def rows(columns: list[dict]) -> dict:
    """The y of every row, from the nmos legs' channel edge (0) upwards and downwards."""
    y = dict(nmos=0.0, out=CHANNEL / 2, pmos=CHANNEL)
    y["pmos_top"] = y["pmos"] + max(max(d["w"], PAD_ACT) for c in columns for d in c["pmos"])
    nmos_bottom = y["nmos"] - max(max(d["w"], PAD_ACT) for c in columns for d in c["nmos"])
    y["t"] = y["pmos_top"] + PAD_ROW                     # pmos enable contacts
    y["vdd"] = y["t"] + RAIL_ROW
    y["in"] = nmos_bottom - IN_ROW                       # input contacts and bus
    y["tb"] = y["in"] - TB_ROW                           # nmos enable contacts
    y["vss"] = y["tb"] - RAIL_ROW
    y["inverter_n"] = snap(y["vss"] - TAP / 2 - 0.03 - PSD_GATE - 0.02)   # code inverter nmos
    y["code"] = y["inverter_n"] - PAD_ACT - INV_GAP / 2                    # its gate contacts
    y["inverter_p"] = y["inverter_n"] - PAD_ACT - INV_GAP                  # its pmos
    y["inverter_p_w"] = max(c["inverter_p"]["w"] for c in columns if "leg" in c)
    y["vdd_low"] = y["inverter_p"] - y["inverter_p_w"] - PSD_GATE - 0.40   # lower vdd rail
    return y


def draw_column(layout: Layout, column: dict, x: float, y: dict, pmos_drain: bool = True,
                nmos_drain: bool = True, in_contact: bool = True) -> dict:
    """One leg from x to the right, output contact at its right end. Returns its x features."""
    length_p = column["pmos"][0]["l"]
    length_n = column["nmos"][0]["l"]
    length = max(length_p, length_n)
    x_pmos = x + length - length_p
    x_nmos = x + length - length_n
    pmos = layout.stack(x_pmos, y["pmos"], column["pmos"][0]["w"],
                        [d["l"] for d in column["pmos"]], +1, right_contacts=pmos_drain)
    nmos = layout.stack(x_nmos, y["nmos"], column["nmos"][0]["w"],
                        [d["l"] for d in column["nmos"]], -1, right_contacts=nmos_drain)
    gate_in = pmos["gate_x"][-1]
    assert abs(gate_in - nmos["gate_x"][-1]) < 1e-6
    assert abs(pmos["right"] - nmos["right"]) < 1e-6
    found = dict(x_out=pmos["right"], gate_in=gate_in, x_in=None, code=None,
                 pmos_span=(x_pmos, pmos["x_end"]), inverter_span=None,
                 x_end=max(pmos["x_end"], nmos["x_end"]))
    # rails: source straps
    layout.rect(METAL1, pmos["left"] - M1_LINE / 2, pmos["contact_low"],
                pmos["left"] + M1_LINE / 2, y["vdd"])
    layout.rect(METAL1, nmos["left"] - M1_LINE / 2, y["vss"],
                nmos["left"] + M1_LINE / 2, nmos["contact_high"])
    # output strap from the pmos drain to the nmos drain, Via1 to the output bus
    x_out = pmos["right"]
    layout.rect(METAL1, x_out - 0.105, nmos["contact_low"], x_out + 0.105, pmos["contact_high"])
    layout.via1(x_out, y["out"], m2_height=M2_LINE)
    # input: one poly from the pmos to the nmos input gate, on down under the nmos legs
    # to a contact right of it, away from the enable gate and from the output
    layout.rect(GATPOLY, gate_in, y["nmos"], gate_in + 0.13, y["pmos"])
    layout.rect(GATPOLY, gate_in, y["in"] - 0.15, gate_in + 0.13, y["nmos"])
    if in_contact:
        x_in = max(gate_in + 0.15, nmos["left"] + M1_LINE / 2 + M1_GAP + PAD / 2)
        layout.poly_contact(x_in, y["in"])
        layout.via1(x_in, y["in"], m2_height=0.30)
        found["x_in"] = x_in
    if "leg" not in column:
        return found

    # ---- enable gates: poly up (pmos) and down (nmos) to contacts beside the source strap
    gate_pe = pmos["gate_x"][0]
    x_t = max(gate_pe + length_p / 2, pmos["left"] + M1_LINE / 2 + M1_GAP + PAD / 2)
    layout.rect(GATPOLY, gate_pe, y["pmos"], gate_pe + length_p, y["t"])
    layout.poly_contact(x_t, y["t"])
    layout.via1(x_t, y["t"])
    layout.via2(x_t, y["t"])
    gate_ne = nmos["gate_x"][0]
    x_tb = max(gate_ne + length_n / 2, nmos["left"] + M1_LINE / 2 + M1_GAP + PAD / 2)
    layout.rect(GATPOLY, gate_ne, y["tb"], gate_ne + length_n, y["nmos"])
    layout.poly_contact(x_tb, y["tb"])
    layout.via1(x_tb, y["tb"])

    # ---- code inverter under the leg, within its column
    inv_n, inv_p = column["inverter_n"], column["inverter_p"]
    inverter_n = layout.stack(x, y["inverter_n"], inv_n["w"], [inv_n["l"]], -1)
    inverter_p = layout.stack(x, y["inverter_p"], inv_p["w"], [inv_p["l"]], -1)
    x_drain = inverter_n["right"]
    found["inverter_span"] = (x, inverter_n["x_end"])
    assert inverter_n["x_end"] <= found["x_end"] + 1e-6
    gate_code = inverter_n["gate_x"][0]
    layout.rect(GATPOLY, gate_code, y["inverter_p"], gate_code + inv_n["l"],
                y["inverter_n"] - PAD_ACT)
    x_code = x_drain - 0.46
    layout.poly_contact(x_code, y["code"])
    layout.rect(GATPOLY, x_code, y["code"] - 0.15, gate_code + inv_n["l"], y["code"] + 0.15)
    layout.via1(x_code, y["code"])
    layout.via2(x_code, y["code"])
    # nmos source up to vss, pmos source down to the lower vdd rail, drains joined
    layout.rect(METAL1, inverter_n["left"] - M1_LINE / 2, inverter_n["contact_low"],
                inverter_n["left"] + M1_LINE / 2, y["vss"])
    layout.rect(METAL1, inverter_p["left"] - M1_LINE / 2, y["vdd_low"],
                inverter_p["left"] + M1_LINE / 2, inverter_p["contact_high"])
    layout.rect(METAL1, x_drain - M1_LINE / 2, inverter_p["contact_low"],
                x_drain + M1_LINE / 2, inverter_n["contact_high"])
    y_drain = (inverter_n["contact_low"] + inverter_n["contact_high"]) / 2
    layout.via1(x_drain, y_drain, m2_height=0.32)
    # tb_i: Metal2 from the inverter's drain across the vss rail to the nmos enable
    layout.hline(METAL2, min(x_tb, x_drain) - PAD / 2, max(x_tb, x_drain) + PAD / 2,
                 y_drain, 0.32)                  # as tall as the via pad: no notch
    layout.vline(METAL2, x_tb, y_drain, y["tb"], M2_LINE)
    # t_i: Metal3 from the inverter's gate to the pmos enable, labelled at the inverter
    layout.vline(METAL3, x_t, y["code"], y["t"], M2_LINE)
    layout.hline(METAL3, min(x_t, x_code) - PAD / 2, max(x_t, x_code) + PAD / 2,
                 y["code"], 0.50)                # as tall as the via pad: no notch
    layout.label(METAL3, f"t{column['leg']}", x_code - 0.1, y["code"] - 0.1, x_code + 0.1,
                 y["code"] + 0.1)
    return found


def draw(devices: dict) -> gdstk.Cell:
    """Columns in mirrored pairs that share their output contact: weak and 0, 1 and 2, ..."""
    layout = Layout()
    columns = legs(devices)
    y = rows(columns)
    x = END
    pmos_spans, inverter_spans, out_straps, in_contacts = [], [], [], []
    for k in range(0, len(columns), 2):
        pair = columns[k:k + 2]
        if len(pair) == 1:
            found = draw_column(layout, pair[0], x, y)
            pmos_spans.append(found["pmos_span"])
            inverter_spans.append(found["inverter_span"])
            out_straps.append(found["x_out"])
            in_contacts.append(found["x_in"])
            x = found["x_end"] + LEG_GAP
            continue
        # the wider device of each kind keeps the shared drain's contacts
        first, second = pair
        widths = [(c["pmos"][-1]["w"], c["nmos"][-1]["w"]) for c in pair]
        left = draw_column(layout, first, x, y, in_contact=False,
                           pmos_drain=widths[0][0] >= widths[1][0],
                           nmos_drain=widths[0][1] >= widths[1][1])
        probe = draw_column(Layout(), second, 0.0, y, in_contact=False)
        layout.axis = (left["x_out"] + probe["x_out"]) / 2
        right = draw_column(layout, second, 0.0, y, in_contact=False,
                            pmos_drain=widths[1][0] > widths[0][0],
                            nmos_drain=widths[1][1] > widths[0][1])
        gate_right = layout.x(right["gate_in"])
        x_end = layout.x(0.0)
        spans = [(layout.x(b), layout.x(a)) for a, b in (right["pmos_span"],
                                                         right["inverter_span"])]
        layout.axis = None
        # one input contact under the shared output, on a poly bar joining both input gates
        x_out = left["x_out"]
        layout.rect(GATPOLY, left["gate_in"], y["in"] - 0.15, gate_right, y["in"] + 0.15)
        layout.box(CONT, x_out, y["in"], CNT, CNT)
        layout.box(METAL1, x_out, y["in"], PAD, 0.32)
        layout.via1(x_out, y["in"], m2_height=0.30)
        pmos_spans += [left["pmos_span"], spans[0]]
        inverter_spans += [s for s in (left["inverter_span"], spans[1]) if s]
        out_straps.append(x_out)
        in_contacts.append(x_out)
        x = x_end + LEG_GAP

    x_end = x - LEG_GAP + END

    # ---- buses: input and output on Metal2
    layout.hline(METAL2, in_contacts[0] - PAD / 2, in_contacts[-1] + PAD / 2, y["in"], 0.30)
    layout.hline(METAL2, out_straps[0] - 0.15, out_straps[-1] + 0.15, y["out"], M2_LINE)

    # ---- rails and wells
    layout.tap_rail(0.0, x_end, y["vdd"], ntap=True)
    layout.tap_rail(0.0, x_end, y["vss"], ntap=False)
    layout.tap_rail(0.0, x_end, y["vdd_low"], ntap=True)
    for x_strap in (0.45, x_end - 0.45):              # the two vdd rails joined on Metal2
        for y_rail in (y["vdd"], y["vdd_low"]):
            layout.box(VIA1, x_strap, y_rail, VIA, VIA)
        layout.rect(METAL2, x_strap - PAD / 2, y["vdd_low"] - 0.25, x_strap + PAD / 2,
                    y["vdd"] + 0.25)
    layout.rect(NWELL, -NW_TAP, y["pmos"] - NW_ACT, x_end + NW_TAP, y["vdd"] + TAP / 2 + NW_TAP)
    layout.rect(PSD, min(s[0] for s in pmos_spans) - PSD_GATE, y["pmos"] - PSD_GATE,
                max(s[1] for s in pmos_spans) + PSD_GATE, y["pmos_top"] + PSD_GATE)
    layout.rect(NWELL, -NW_TAP, y["vdd_low"] - TAP / 2 - NW_TAP, x_end + NW_TAP,
                y["inverter_p"] + NW_ACT)
    layout.rect(PSD, min(s[0] for s in inverter_spans) - PSD_GATE,
                y["inverter_p"] - y["inverter_p_w"] - PSD_GATE,
                max(s[1] for s in inverter_spans) + PSD_GATE, y["inverter_p"] + PSD_GATE)

    # ---- ports
    layout.label(METAL1, "vdd", 0.1, y["vdd"] - 0.2, 1.0, y["vdd"] + 0.2)
    layout.label(METAL1, "vss", 0.1, y["vss"] - 0.2, 1.0, y["vss"] + 0.2)
    layout.label(METAL2, "in", in_contacts[0] - 0.1, y["in"] - 0.1, in_contacts[0] + 0.1,
                 y["in"] + 0.1)
    layout.label(METAL2, "out", out_straps[-1] - 0.1, y["out"] - 0.1, out_straps[-1] + 0.1,
                 y["out"] + 0.1)
    return layout.cell


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
def plot(cell: gdstk.Cell, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    style = {NWELL: ("#b0d0b0", 0.5), ACTIV: ("#3a7d3a", 0.8), PSD: ("#d0a060", 0.25),
             GATPOLY: ("#c03030", 0.8), METAL1: ("#3050c0", 0.45), METAL2: ("#a040a0", 0.45),
             METAL3: ("#20a0a0", 0.55)}
    fig, ax = plt.subplots(figsize=(9, 3.6), dpi=110)
    for layer in (NWELL, PSD, ACTIV, GATPOLY, METAL1, METAL2, METAL3):
        color, alpha = style[layer]
        for poly in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            ax.add_patch(Polygon(poly.points, closed=True, fc=color, ec="none", alpha=alpha))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{CELL}: {x1 - x0:.1f} x {y1 - y0:.1f} um (generated by layout/ametap_fine.py)",
                 fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    parser.add_argument("--png", type=Path, help="also plot the layout to this PNG")
    args = parser.parse_args()
    cell = draw(read_devices(ROOT / "blocks" / f"{CELL}.sp"))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(args.gds)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{args.gds}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if args.png:
        plot(cell, args.png)
        print(f"{args.png}")


if __name__ == "__main__":
    main()
