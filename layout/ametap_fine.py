#!/usr/bin/env python3
# =============================================================================
# ametap_fine.py  drawn fine interpolator, IHP SG13G2, gdstk
# =============================================================================
"""Draws ametap_fine from the sizes in blocks/ametap_fine.sp and writes build/gds/ametap_fine.gds;
--png also writes the small layout plot of doc/layout.md.

Rows, top to bottom: vdd rail, code-line row (enable gate contacts), pmos legs, input and output
buses, nmos legs, code-line row, vss rail, code inverters, vdd rail. Each leg is a column: its
pmos and nmos stacks run left to right from the rail contact through the enable gate and the
input gate to the output contact, so the input gates share one poly and the output contacts
one strap. Code lines reach the enable gates from the rail side only; t_i runs on Metal3 from
the code inverter to its pmos enable, tb_i on Metal2 across the vss rail to its nmos enable.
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
INV_N_W  = 0.15    # code inverter sizes come from the schematic; these place its rows
INV_P_W  = 0.30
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

    def rect(self, layer, x0, y0, x1, y1) -> None:
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, w, h) -> None:
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def label(self, layer, text, x0, y0, x1, y1) -> None:
        """A port: pin shape and text on the metal's pin and text layers."""
        self.rect(PIN[layer], x0, y0, x1, y1)
        pin = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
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
        n = int((x1 - x0 - 2 * CNT_ACT + 0.18) / 0.36)
        start = (x0 + x1) / 2 - (n - 1) * 0.36 / 2
        for k in range(n):
            self.box(CONT, start + k * 0.36, y, CNT, CNT)

    # ---- transistors
    def stack(self, x0, y_edge, w, gates, outward: int) -> dict:
        """A horizontal stack: contact, gate, [middle node, gate], contact, from x0 to the right.

        y_edge is the channel edge towards the buses; the device grows away from it by w
        (outward = +1 up for pmos, -1 down for nmos), and a device under 0.3u gets 0.3u contact
        pads on the same side, as the kit's PCells draw them. Returns the x of each gate's
        left edge and of both contact centres, and the y span of the contacts.
        """
        lo, hi = (y_edge, y_edge + w) if outward > 0 else (y_edge - w, y_edge)
        pad = max(w, PAD_ACT)
        plo, phi = (y_edge, y_edge + pad) if outward > 0 else (y_edge - pad, y_edge)
        x = x0
        left_contact = x + CNT_ACT + CNT / 2
        self.rect(ACTIV, x, plo, x + 2 * CNT_ACT + CNT, phi)
        x += CNT_ACT + CNT + CNT_GATE
        gate_x = []
        for k, length in enumerate(gates):
            if k:
                x += GATE_GAP
            gate_x.append(x)
            self.rect(GATPOLY, x, lo - ENDCAP, x + length, hi + ENDCAP)
            x += length
        x += CNT_GATE
        right_contact = x + CNT / 2
        self.rect(ACTIV, x - CNT_ACT, plo, x + CNT + CNT_ACT, phi)
        self.rect(ACTIV, x0, lo, x + CNT + CNT_ACT, hi)
        # contacts along the width
        n = max(1, int((pad - 2 * CNT_ACT + 0.18) / 0.34 + 1e-9))
        ymid = (plo + phi) / 2
        ys = [ymid + (k - (n - 1) / 2) * 0.34 for k in range(n)]
        for cx in (left_contact, right_contact):
            for cy in ys:
                self.box(CONT, cx, cy, CNT, CNT)
        return dict(gate_x=gate_x, left=left_contact, right=right_contact,
                    c_lo=ys[0] - CNT / 2 - 0.05, c_hi=ys[-1] + CNT / 2 + 0.05,
                    top=max(hi, phi), bottom=min(lo, plo), x1=x + CNT + CNT_ACT)


# ----------------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------------
def legs(devices: dict) -> list[dict]:
    """Leg columns, left to right: the summed weak pair, then legs 0..15."""
    out = [dict(name="weak", p=[devices["XPW"]], n=[devices["XNW"]])]
    for i in range(16):
        out.append(dict(name=f"leg{i}", i=i,
                        p=[devices[f"XPE{i}"], devices[f"XPI{i}"]],
                        n=[devices[f"XNE{i}"], devices[f"XNI{i}"]],
                        inv_p=devices[f"XPT{i}"], inv_n=devices[f"XNT{i}"]))
    return out


def draw(devices: dict) -> gdstk.Cell:
    lay = Layout()
    columns = legs(devices)

    # ---- rows (y), from the nmos legs' channel edge y_n = 0 upwards and downwards
    y_n = 0.0
    y_out = y_n + CHANNEL / 2
    y_p = y_n + CHANNEL
    p_top = y_p + max(max(d["w"], PAD_ACT) for c in columns for d in c["p"])
    n_bottom = y_n - max(max(d["w"], PAD_ACT) for c in columns for d in c["n"])
    y_tp = p_top + PAD_ROW                      # pmos enable contacts
    y_vdd = y_tp + RAIL_ROW
    y_in = n_bottom - IN_ROW                    # input contacts and bus
    y_tn = y_in - TB_ROW                        # nmos enable contacts
    y_vss = y_tn - RAIL_ROW
    y_cn = snap(y_vss - TAP / 2 - 0.03 - PSD_GATE - 0.02)   # code inverter nmos channel top
    y_cg = y_cn - PAD_ACT - INV_GAP / 2                      # code inverter gate contacts
    y_cp = y_cn - PAD_ACT - INV_GAP                          # code inverter pmos channel top
    y_vdd2 = y_cp - INV_P_W - PSD_GATE - 0.40                # lower vdd rail

    # ---- leg columns
    x = END
    p_boxes, inv_boxes = [], []
    out_x, in_x = [], []
    t_lines = []
    for col in columns:
        lp = col["p"][0]["l"]
        ln = col["n"][0]["l"]
        lmax = max(lp, ln)
        xp = x + lmax - lp
        xn = x + lmax - ln
        p = lay.stack(xp, y_p, col["p"][0]["w"], [d["l"] for d in col["p"]], +1)
        n = lay.stack(xn, y_n, col["n"][0]["w"], [d["l"] for d in col["n"]], -1)
        gate_in = p["gate_x"][-1]
        assert abs(gate_in - n["gate_x"][-1]) < 1e-6 and abs(p["right"] - n["right"]) < 1e-6
        p_boxes.append((xp, p["x1"]))
        # rails: source straps
        lay.rect(METAL1, p["left"] - M1_LINE / 2, p["c_lo"], p["left"] + M1_LINE / 2, y_vdd)
        lay.rect(METAL1, n["left"] - M1_LINE / 2, y_vss, n["left"] + M1_LINE / 2, n["c_hi"])
        # output strap from the pmos drain to the nmos drain, Via1 to the output bus
        xo = p["right"]
        lay.rect(METAL1, xo - 0.105, n["c_lo"], xo + 0.105, p["c_hi"])
        lay.via1(xo, y_out, m2_height=M2_LINE)
        out_x.append(xo)
        # input: one poly from the pmos to the nmos input gate, on down under the nmos legs
        # to a contact right of it, away from the enable gate and from the output
        lay.rect(GATPOLY, gate_in, y_n, gate_in + 0.13, y_p)
        lay.rect(GATPOLY, gate_in, y_in, gate_in + 0.13, y_n)
        xi = max(gate_in + 0.15, n["left"] + M1_LINE / 2 + M1_GAP + PAD / 2)
        lay.poly_contact(xi, y_in)
        lay.via1(xi, y_in, m2_height=0.30)
        in_x.append(xi)
        if col["name"] == "weak":
            x = p["x1"] + LEG_GAP
            continue

        # ---- enable gates: poly up (pmos) and down (nmos) to contacts beside the source strap
        i = col["i"]
        gp = p["gate_x"][0]
        xtp = max(gp + lp / 2, p["left"] + M1_LINE / 2 + M1_GAP + PAD / 2)
        lay.rect(GATPOLY, gp, y_p, gp + lp, y_tp)
        lay.poly_contact(xtp, y_tp)
        lay.via1(xtp, y_tp)
        lay.via2(xtp, y_tp)
        gn = n["gate_x"][0]
        xtn = max(gn + ln / 2, n["left"] + M1_LINE / 2 + M1_GAP + PAD / 2)
        lay.rect(GATPOLY, gn, y_tn, gn + ln, y_n)
        lay.poly_contact(xtn, y_tn)
        lay.via1(xtn, y_tn)

        # ---- code inverter under the leg: drain under the nmos enable contact
        x_inv = xtn - (CNT_ACT + CNT + 2 * CNT_GATE + col["inv_n"]["l"] + CNT / 2)
        inv = lay.stack(x_inv, y_cn, col["inv_n"]["w"], [col["inv_n"]["l"]], -1)
        invp = lay.stack(x_inv, y_cp, col["inv_p"]["w"], [col["inv_p"]["l"]], -1)
        assert abs(inv["right"] - xtn) < 1e-6
        inv_boxes.append((inv["left"] - 0.15, inv["right"] + 0.15))
        g = inv["gate_x"][0]
        lay.rect(GATPOLY, g, y_cp, g + col["inv_n"]["l"], y_cn - PAD_ACT)
        xcg = xtn - 0.46
        lay.poly_contact(xcg, y_cg)
        lay.rect(GATPOLY, xcg, y_cg - 0.15, g + 0.13, y_cg + 0.15)
        lay.via1(xcg, y_cg)
        lay.via2(xcg, y_cg)
        # nmos source up to vss, pmos source down to the lower vdd rail, drains joined
        lay.rect(METAL1, inv["left"] - M1_LINE / 2, inv["c_lo"], inv["left"] + M1_LINE / 2, y_vss)
        lay.rect(METAL1, invp["left"] - M1_LINE / 2, y_vdd2, invp["left"] + M1_LINE / 2,
                 invp["c_hi"])
        lay.rect(METAL1, xtn - M1_LINE / 2, invp["c_lo"], xtn + M1_LINE / 2, inv["c_hi"])
        y_drain = (inv["c_lo"] + inv["c_hi"]) / 2
        lay.via1(xtn, y_drain, m2_height=0.32)
        # tb_i: Metal2 from the inverter's drain across the vss rail to the nmos enable
        lay.vline(METAL2, xtn, y_drain, y_tn, M2_LINE)
        # t_i: Metal3 from the inverter's gate to the pmos enable
        lay.vline(METAL3, xtp, y_cg, y_tp, M2_LINE)
        lay.hline(METAL3, min(xtp, xcg) - M2_LINE / 2, max(xtp, xcg) + M2_LINE / 2, y_cg, M2_LINE)
        t_lines.append((i, xcg, y_cg))
        x = max(p["x1"], n["x1"], inv_boxes[-1][1]) + LEG_GAP

    x_end = x - LEG_GAP + END

    # ---- buses: input and output on Metal2
    lay.hline(METAL2, in_x[0] - PAD / 2, in_x[-1] + PAD / 2, y_in, 0.30)
    lay.hline(METAL2, out_x[0] - 0.15, out_x[-1] + 0.15, y_out, M2_LINE)

    # ---- rails and wells
    lay.tap_rail(0.0, x_end, y_vdd, ntap=True)
    lay.tap_rail(0.0, x_end, y_vss, ntap=False)
    lay.tap_rail(0.0, x_end, y_vdd2, ntap=True)
    for xs in (0.45, x_end - 0.45):                  # the two vdd rails joined on Metal2
        for y in (y_vdd, y_vdd2):
            lay.box(VIA1, xs, y, VIA, VIA)
        lay.rect(METAL2, xs - PAD / 2, y_vdd2 - 0.25, xs + PAD / 2, y_vdd + 0.25)
    p_x0, p_x1 = p_boxes[0][0], p_boxes[-1][1]
    lay.rect(NWELL, -NW_TAP, y_p - NW_ACT, x_end + NW_TAP, y_vdd + TAP / 2 + NW_TAP)
    lay.rect(PSD, p_x0 - PSD_GATE, y_p - PSD_GATE, p_x1 + PSD_GATE, p_top + PSD_GATE)
    i_x0, i_x1 = inv_boxes[0][0], inv_boxes[-1][1]
    lay.rect(NWELL, -NW_TAP, y_vdd2 - TAP / 2 - NW_TAP, x_end + NW_TAP, y_cp + NW_ACT)
    lay.rect(PSD, i_x0 - PSD_GATE, y_cp - INV_P_W - PSD_GATE, i_x1 + PSD_GATE, y_cp + PSD_GATE)

    # ---- ports
    lay.label(METAL1, "vdd", 0.1, y_vdd - 0.2, 1.0, y_vdd + 0.2)
    lay.label(METAL1, "vss", 0.1, y_vss - 0.2, 1.0, y_vss + 0.2)
    lay.label(METAL2, "in", in_x[0] - 0.1, y_in - 0.1, in_x[0] + 0.1, y_in + 0.1)
    lay.label(METAL2, "out", out_x[-1] - 0.1, y_out - 0.1, out_x[-1] + 0.1, y_out + 0.1)
    for i, xcg, ycg in t_lines:
        lay.label(METAL3, f"t{i}", xcg - 0.1, ycg - 0.1, xcg + 0.1, ycg + 0.1)
    return lay.cell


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
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", type=Path, default=ROOT / "build" / "gds" / f"{CELL}.gds")
    ap.add_argument("--png", type=Path, help="also plot the layout to this PNG")
    args = ap.parse_args()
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
