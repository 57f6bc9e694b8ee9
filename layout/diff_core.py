# Draws diff_core (Cs, Cf, diff_amp, trim_ladder) with the kit's SG13_dev PCells into a GDS.
# Run: $PYTHON_EXE layout/diff_core.py build/diff_core.gds   (floorplan: architecture, section 8)
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Sheet:
    """One flat cell: rectangles, wires, vias and PCell instances in um."""

    def __init__(self, ly, cell):
        self.ly = ly
        self.cell = cell
        self.cache = {}

    def layer(self, name):
        return self.ly.layer(*LAYER[name])

    def rect(self, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(box)

    def hwire(self, name, x1, x2, y, w):
        self.rect(name, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, name, x, y1, y2, w):
        self.rect(name, x - w / 2, y1, x + w / 2, y2)

    def pcell(self, name, params, x, y, rot=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.ly.create_cell(name, "SG13_dev", params)
        sub = self.cache[key]
        self.cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(rot, False, db.DVector(snap(x), snap(y)))))
        return sub

    def via(self, bottom, top, x, y, pad=0.4):
        """via_stack from bottom to top metal; 0.4 um pads meet the minimum areas"""
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}, x, y)
        for name in METALS[METALS.index(bottom):METALS.index(top) + 1]:
            if name != "TopMetal1":
                self.rect(name, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, text, x, y, size=0.6):
        self.rect("Metal1", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.shapes(self.ly.layer(8, 2)).insert(
            db.DBox(snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2)))
        self.cell.shapes(self.ly.layer(8, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


class Mos:
    """nmosHV/pmosHV of ng fingers, active lower-left corner at (x, y)"""

    def __init__(self, sheet, kind, w_finger, l, ng, x, y):
        self.s, self.x, self.y, self.w, self.l, self.ng = sheet, x, y, w_finger, l, ng
        self.pitch = l + 0.38
        sheet.pcell(kind, {"w": f"{w_finger * ng:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}, x, y)
        self.width = ng * self.pitch + 0.3

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def finger(self, i):
        x1 = self.x + 0.34 + i * self.pitch
        return x1, x1 + self.l

    def top(self):
        return self.y + self.w

    def gate_bar(self, fingers, side):
        """poly bar, contacts and Metal1 bar over the fingers; returns the bar's (x1, x2, y)"""
        x1 = self.finger(fingers[0])[0]
        x2 = self.finger(fingers[-1])[1]
        if side == "top":
            p1, yc = self.top() + 0.18, self.top() + 0.40
        else:
            p1, yc = self.y - 0.62, self.y - 0.40
        self.s.rect("GatPoly", x1, p1, x2, p1 + 0.44)
        for f in fingers:
            fx = sum(self.finger(f)) / 2
            self.s.rect("Cont", fx - 0.08, yc - 0.08, fx + 0.08, yc + 0.08)
        self.s.rect("Metal1", x1, yc - 0.14, x2, yc + 0.14)
        return x1, x2, yc

    def track(self, strips, frac, x1=None, x2=None, w=0.3):
        """Metal2 across the device at frac of its width, Via1 on the given strips"""
        y = snap(self.y + frac * self.w)
        xs = [self.strip(i) for i in strips]
        for xv in xs:
            self.s.via("Metal1", "Metal2", xv, y)
        lo = min(xs + ([x1] if x1 is not None else []))
        hi = max(xs + ([x2] if x2 is not None else []))
        self.s.hwire("Metal2", lo - 0.2, hi + 0.2, y, w)
        return y


# ---------------------------------------------------------------- trim_ladder
STRIP_PITCH = 1.36   # strips 1.0 wide; implants and SalBlock merge across the array
SWITCHES = [("5", "A", "N5"), ("4", "N5", "N4"), ("3", "N4", "N3"), ("2", "N3", "N2"),
            ("1", "N2", "N1"), ("0", "N1", "N0"), ("H", "N0", "NH")]
GATE_NETS = ["T5P", "T5B", "T4P", "T4B", "T3P", "T3B", "T2P", "T2B",
             "T1P", "T1B", "T0P", "T0B", "SRCHP", "SRCH"]
TAP_NODES = ["A", "N5", "N4", "N3", "N2", "N1", "N0", "NH"]


def ladder_ends():
    """(bottom node, top node) of strips 1..161; 0 and 162 are the dummies"""
    ends = {}
    taps = {32: "N5", 48: "N4", 56: "N3", 60: "N2", 62: "N1", 63: "N0", 159: "NF6"}
    for first, last, node in ((1, 63, "A"), (66, 159, "NH")):
        for k, strip in enumerate(range(first, last + 1)):
            nxt = taps.get(strip, f"m{strip}")
            ends[strip] = (node, nxt) if k % 2 == 0 else (nxt, node)
            node = nxt
    ends[64] = ends[65] = ("NH", "N0")       # half unit, two strips in parallel
    ends[160] = ends[161] = ("NF6", "B")     # last half of the fixed 94.5 units
    return ends


def draw_ladder(s, ox, oy):
    """trim_ladder: strip row on top, tap channel, switch rows, inverters at the right,
    gate lines and input lines below. Returns the points where the block meets the top."""
    ends = ladder_ends()
    ys = oy + 37.0                                  # strip bodies start here
    yb, yt = ys - 0.28, ys + 37.13                  # head centres
    xs = [ox + 1.5 + j * STRIP_PITCH for j in range(163)]   # strip centres
    for j in range(163):
        s.pcell("rppd", {"w": "1u", "l": "36.85u", "b": "0"}, xs[j] - 0.5, ys)
    # Metal1 straps on the heads
    groups = {}
    for strip, (bottom, top) in ends.items():
        groups.setdefault(("b", bottom), []).append(strip)
        groups.setdefault(("t", top), []).append(strip)
    for (side, node), strips in groups.items():
        a, b = min(strips), max(strips)
        assert b - a + 1 == len(strips), (node, strips)
        yc = yb if side == "b" else yt
        s.rect("Metal1", xs[a] - 0.48, yc - 0.15, xs[b] + 0.48, yc + 0.15)
    tap_x = {"A": xs[1], "N5": (xs[32] + xs[33]) / 2, "N4": (xs[48] + xs[49]) / 2,
             "N3": (xs[56] + xs[57]) / 2, "N2": (xs[60] + xs[61]) / 2,
             "N1": (xs[62] + xs[63]) / 2, "N0": xs[64], "NH": xs[65]}

    y_ptap = oy + 12.6                  # VSS tap row, 1 um
    y_nact, y_pact = oy + 15.0, oy + 19.6
    y_ntap = oy + 27.2                  # VDD tap row of the switch well
    y_chan = {n: oy + 29.4 + 0.8 * i for i, n in enumerate(TAP_NODES)}
    y_gate = {n: oy + 11.4 - 0.8 * i for i, n in enumerate(GATE_NETS)}
    y_in = {f"T{k}": oy + 0.2 - 0.8 * i for i, k in enumerate("543210")}
    x_end = ox + 224.0
    s.pcell("ptap1", {"w": f"{x_end - ox - 0.5:.2f}u", "l": "1u"}, ox + 0.5, y_ptap)
    y_vss = y_ptap + 0.5

    # dummy strips: both heads on VSS
    for j in (0, 162):
        s.vwire("Metal1", xs[j], yb - 0.15, yt + 0.15, 0.5)
        s.via("Metal1", "Metal3", xs[j], yb)
        s.vwire("Metal3", xs[j], y_vss if j == 0 else oy - 5.0, yb, 0.3)
        s.via("Metal1", "Metal3", xs[j], y_vss)

    # switches: PMOS row over NMOS row; verticals between them carry the tap nodes
    x = tap_x["A"] + 1.0
    bound_x = {"A": tap_x["A"]}
    bound_y = {}
    gate_x = {}
    for bit, u, v in SWITCHES:
        ng = 32 if bit == "H" else 2 ** (5 - int(bit))
        pm = Mos(s, "pmosHV", 6.4, 0.45, ng, x, y_pact)
        nm = Mos(s, "nmosHV", 1.6, 0.45, ng, x, y_nact)
        xr = x + pm.width + 1.0
        bound_x[v] = xr
        even, odd = list(range(0, ng + 1, 2)), list(range(1, ng + 1, 2))
        for dev in (pm, nm):
            yu = dev.track(even, 0.25, x1=bound_x[u])
            yv = dev.track(odd, 0.75, x2=xr)
            s.via("Metal2", "Metal3", bound_x[u], yu)
            s.via("Metal2", "Metal3", xr, yv)
            bound_y[u] = min(bound_y.get(u, 1e9), yu)
            bound_y[v] = min(bound_y.get(v, 1e9), yv)
        pgate = "SRCHP" if bit == "H" else f"T{bit}P"
        ngate = "SRCH" if bit == "H" else f"T{bit}B"
        xc = x + pm.width / 2
        for dev, net, xg in ((pm, pgate, xc - 0.35), (nm, ngate, xc + 0.35)):
            x1, x2, yg = dev.gate_bar(list(range(ng)), "bot")
            s.rect("Metal1", min(x1, xg - 0.2), yg - 0.14, max(x2, xg + 0.2), yg + 0.14)
            s.via("Metal1", "Metal3", xg, yg)
            s.vwire("Metal3", xg, y_gate[net], yg, 0.3)
            s.via("Metal2", "Metal3", xg, y_gate[net])
            gate_x[net] = xg
        x = xr + 1.0
    sw_x0, sw_x1 = tap_x["A"] + 1.0, x - 1.0
    s.rect("ThickGateOx", sw_x0 - 0.8, y_nact - 0.9, sw_x1 + 0.8, y_pact + 7.1)
    s.rect("NWell", sw_x0 - 1.2, y_pact - 1.3, sw_x1 + 1.2, y_ntap + 1.5)
    s.pcell("ntap1", {"w": f"{sw_x1 - sw_x0 + 1.6:.2f}u", "l": "1u"}, sw_x0 - 0.8, y_ntap)
    # boundary verticals and the tap channel
    for node in TAP_NODES[1:]:
        xb, xt, yc = bound_x[node], tap_x[node], y_chan[node]
        ytap = yt if node == "N0" else yb
        s.vwire("Metal3", xb, bound_y[node], yc, 0.3)
        s.via("Metal2", "Metal3", xb, yc)
        s.hwire("Metal2", min(xb, xt) - 0.2, max(xb, xt) + 0.2, yc, 0.3)
        s.via("Metal2", "Metal3", xt, yc)
        s.vwire("Metal3", xt, yc, ytap, 0.3)
        s.via("Metal1", "Metal3", xt, ytap)
    # A: straight down from strip 1 past the block's foot, where X meets it
    s.vwire("Metal3", tap_x["A"], oy - 5.0, yb, 0.3)
    s.via("Metal1", "Metal3", tap_x["A"], yb)

    # inverters: a column per bit, TkB = !Tk (VDD), TkP = Tk (VPG); SRCHP = !SRCH
    xi0 = sw_x1 + 9.0
    col = 4.0
    y_ip, y_in1, y_jn, y_jp = oy + 31.0, oy + 28.0, oy + 24.0, oy + 20.0
    y_vdd_tap, y_vpg_tap = oy + 33.5, oy + 17.0
    out_x = {}
    for c, bit in enumerate("543210S"):
        xc = xi0 + c * col
        tb, tp = (f"T{bit}B", f"T{bit}P") if bit != "S" else (None, "SRCHP")
        jn = Mos(s, "nmosHV", 0.5, 0.45, 1, xc, y_jn)
        jp = Mos(s, "pmosHV", 1.0, 0.45, 1, xc, y_jp)
        f1, f2 = jn.finger(0)
        # inverter 2: XJN over XJP, bridged poly, gate pad at the left
        s.rect("GatPoly", f1, y_jp + 1.18, f2, y_jn - 0.18)
        s.rect("GatPoly", xc - 0.9, y_jn - 2.0, f2, y_jn - 1.5)
        s.rect("Cont", xc - 0.73, y_jn - 1.83, xc - 0.57, y_jn - 1.67)
        s.rect("Metal1", xc - 0.9, y_jn - 2.0, xc - 0.4, y_jn - 1.5)
        y2 = y_jn - 1.75
        s.rect("Metal1", xc + 0.90, y_jp + 1.0, xc + 1.06, y_jn)        # TkP drains
        s.rect("Metal1", xc + 0.07, y_vpg_tap + 0.5, xc + 0.23, y_jp)   # XJP source to VPG
        s.via("Metal1", "Metal2", xc + 0.98, y_jn - 0.7)
        s.hwire("Metal2", xc + 0.8, xc + 2.5, y_jn - 0.7, 0.3)
        s.via("Metal2", "Metal3", xc + 2.3, y_jn - 0.7)
        s.vwire("Metal3", xc + 2.3, y_gate[tp], y_jn - 0.7, 0.3)
        s.via("Metal2", "Metal3", xc + 2.3, y_gate[tp])
        out_x[tp] = xc + 2.3
        # VSS of the NMOS sources
        s.via("Metal1", "Metal3", xc + 0.15, y_jn + 1.75)
        s.vwire("Metal3", xc + 0.15, y_vss, y_jn + 1.75, 0.3)
        s.via("Metal1", "Metal3", xc + 0.15, y_vss)
        if bit == "S":
            s.rect("Metal1", xc + 0.07, y_jn + 0.5, xc + 0.23, y_jn + 1.95)
            s.via("Metal1", "Metal3", xc - 0.65, y2)
            s.vwire("Metal3", xc - 0.65, y_gate["SRCH"], y2, 0.3)
            s.via("Metal2", "Metal3", xc - 0.65, y_gate["SRCH"])
            continue
        ip = Mos(s, "pmosHV", 1.0, 0.45, 1, xc, y_ip)
        in1 = Mos(s, "nmosHV", 0.5, 0.45, 1, xc, y_in1)
        # inverter 1: XIP over XIN, bridged poly, gate pad at the left
        s.rect("GatPoly", f1, y_in1 + 0.68, f2, y_ip - 0.18)
        s.rect("GatPoly", xc - 0.9, y_in1 + 1.5, f2, y_in1 + 2.0)
        s.rect("Cont", xc - 0.73, y_in1 + 1.67, xc - 0.57, y_in1 + 1.83)
        s.rect("Metal1", xc - 0.9, y_in1 + 1.5, xc - 0.4, y_in1 + 2.0)
        y1 = y_in1 + 1.75
        s.rect("Metal1", xc + 0.90, y_in1 + 0.5, xc + 1.06, y_ip)        # TkB drains
        s.rect("Metal1", xc + 0.07, y_jn + 0.5, xc + 0.23, y_in1)        # NMOS sources
        s.rect("Metal1", xc + 0.07, y_ip + 1.0, xc + 0.23, y_vdd_tap + 0.5)  # XIP source to VDD
        # Tk in: down to its input line
        s.via("Metal1", "Metal3", xc - 0.65, y1)
        s.vwire("Metal3", xc - 0.65, y_in[f"T{bit}"], y1, 0.3)
        s.via("Metal2", "Metal3", xc - 0.65, y_in[f"T{bit}"])
        s.hwire("Metal2", xc - 0.85, x_end, y_in[f"T{bit}"], 0.3)
        # TkB: to inverter 2's gate and down to its gate line
        s.via("Metal1", "Metal2", xc + 0.98, y1)
        s.hwire("Metal2", xc + 0.8, xc + 1.8, y1, 0.3)
        s.via("Metal2", "Metal3", xc + 1.6, y1)
        s.vwire("Metal3", xc + 1.6, y_gate[tb], y1, 0.3)
        s.via("Metal2", "Metal3", xc + 1.6, y_gate[tb])
        s.via("Metal1", "Metal2", xc - 0.65, y2)
        s.hwire("Metal2", xc - 0.85, xc + 1.8, y2, 0.3)
        s.via("Metal2", "Metal3", xc + 1.6, y2)
        out_x[tb] = xc + 1.6
    # gate lines from the switches to the inverters; SRCH runs on to its port
    for net in GATE_NETS:
        x2 = x_end if net == "SRCH" else out_x[net]
        s.hwire("Metal2", gate_x[net] - 0.2, x2 + 0.2, y_gate[net], 0.3)

    # VPG rail: follower XVF from VDD, bleeder XD3 (VPG well) and XD4 (VPM well) to VSS
    xr = xi0 + 7 * col
    d3 = Mos(s, "pmosHV", 0.5, 20.0, 1, xr, y_jp)
    x1, x2, yg = d3.gate_bar([0], "top")
    s.rect("Metal1", x2 - 0.1, yg - 0.14, d3.strip(1) + 0.08, yg + 0.14)
    s.rect("Metal1", d3.strip(1) - 0.08, y_jp + 0.5, d3.strip(1) + 0.08, yg)
    s.rect("Metal1", d3.strip(0) - 0.08, y_vpg_tap + 0.5, d3.strip(0) + 0.08, y_jp)
    xd4 = xr + 25.0
    d4 = Mos(s, "pmosHV", 0.5, 20.0, 1, xd4, y_jp)
    x1, x2, yg = d4.gate_bar([0], "top")
    s.rect("Metal1", x2 - 0.1, yg - 0.14, d4.strip(1) + 0.08, yg + 0.14)
    s.rect("Metal1", d4.strip(1) - 0.08, y_jp + 0.5, d4.strip(1) + 0.08, yg)
    s.rect("Metal1", d4.strip(0) - 0.08, y_vpg_tap + 0.5, d4.strip(0) + 0.08, y_jp)
    s.via("Metal1", "Metal3", d4.strip(1), y_jp + 0.25)
    s.vwire("Metal3", d4.strip(1), y_vss, y_jp + 0.25, 0.3)
    s.via("Metal1", "Metal3", d4.strip(1), y_vss)
    s.via("Metal1", "Metal2", d3.strip(1), y_jp + 0.25)          # VPM
    s.via("Metal1", "Metal2", d4.strip(0), y_jp + 0.25)
    s.hwire("Metal2", d3.strip(1), d4.strip(0), y_jp + 0.25, 0.3)
    vf = Mos(s, "nmosHV", 4.0, 0.45, 1, xr + 2.0, y_jn + 0.5)
    x1, x2, yg = vf.gate_bar([0], "top")
    s.rect("Metal1", x1, yg - 0.14, vf.strip(1) + 0.08, yg + 0.14)
    s.rect("Metal1", vf.strip(1) - 0.08, vf.top(), vf.strip(1) + 0.08, yg)
    s.rect("Metal1", (x1 + x2) / 2 - 0.15, yg, (x1 + x2) / 2 + 0.15, y_vdd_tap + 0.5)
    s.via("Metal1", "Metal3", vf.strip(0), y_jn + 1.0)
    s.vwire("Metal3", vf.strip(0), y_vpg_tap + 0.5, y_jn + 1.0, 0.3)
    s.via("Metal1", "Metal3", vf.strip(0), y_vpg_tap + 0.5)
    # wells, thick oxide and taps of the inverter block
    xi_l, xi_r = xi0 - 1.5, xr + 4.0
    s.rect("ThickGateOx", xi_l, y_jp - 0.8, xd4 + 21.5, y_ip + 1.8)
    s.rect("NWell", xi_l, y_ip - 0.8, xi_r, y_vdd_tap + 1.4)
    s.pcell("ntap1", {"w": f"{xi_r - xi_l - 1.0:.2f}u", "l": "1u"}, xi_l + 0.5, y_vdd_tap)
    s.rect("NWell", xi_l, y_vpg_tap - 0.5, xr + 21.5, y_jp + 1.8)
    s.pcell("ntap1", {"w": f"{xr + 21.0 - xi_l - 0.5:.2f}u", "l": "1u"}, xi_l + 0.5, y_vpg_tap)
    s.rect("NWell", xd4 - 1.0, y_vpg_tap - 0.5, xd4 + 21.5, y_jp + 1.8)
    s.pcell("ntap1", {"w": "21.5u", "l": "1u"}, xd4 - 0.5, y_vpg_tap)
    # VDD joins the switch well's tap row to the inverter block's
    xj = sw_x1 + 4.0
    s.rect("Metal1", sw_x1 + 0.3, y_ntap + 0.03, xj + 0.4, y_ntap + 0.97)
    s.rect("Metal1", xj - 0.4, y_ntap + 0.03, xj + 0.4, y_vdd_tap + 0.97)
    s.rect("Metal1", xj - 0.4, y_vdd_tap + 0.03, xi_l + 1.0, y_vdd_tap + 0.97)
    # VDD leaves along the foot of the strip row, VSS down the right dummy's vertical
    x_vdd = xs[162] + 1.6
    s.rect("Metal1", xi_r - 1.5, y_vdd_tap + 0.1, x_vdd + 0.2, y_vdd_tap + 0.9)
    s.via("Metal1", "Metal3", x_vdd, y_vdd_tap + 0.5)
    s.vwire("Metal3", x_vdd, oy - 5.0, y_vdd_tap + 0.5, 0.3)
    return {"X": (tap_x["A"], oy - 5.0), "B": ((xs[160] + xs[161]) / 2, yt),
            "VSS": (xs[162], oy - 5.0), "VDD": (x_vdd, oy - 5.0),
            "in": y_in, "SRCH": y_gate["SRCH"], "x_end": x_end}


# ---------------------------------------------------------------- diff_amp
def tap_ring(s, kind, x1, y1, x2, y2):
    """guard ring of 1 um ptap1 or ntap1 pieces, Metal1 all round"""
    for (a, b, c, d) in ((x1, y1, x2, y1 + 1), (x1, y2 - 1, x2, y2),
                         (x1, y1 + 1, x1 + 1, y2 - 1), (x2 - 1, y1 + 1, x2, y2 - 1)):
        s.pcell(kind, {"w": f"{c - a:.2f}u", "l": f"{d - b:.2f}u"}, a, b)
        s.rect("Metal1", a, b, c, d)


def draw_amp(s, ox, oy):
    """diff_amp: NMOS ring (mirror ABBA, XM5), PMOS ring (pair ABBA in its own well, current
    sources as one row of units), then Cf, Cc and Rz above. Returns the nets' meeting points."""
    # NMOS ring: mirror and second stage
    tap_ring(s, "ptap1", ox, oy, ox + 100, oy + 15.5)
    mir = Mos(s, "nmosHV", 4.0, 8.0, 10, ox + 2.5, oy + 3.0)
    # fingers: dummy, A A, B B, B B, A A, dummy (A = XM3 on N3, B = XM4 on N1)
    vss_strips, n3_strips, n1_strips = [0, 1, 3, 5, 7, 9, 10], [2, 8], [4, 6]
    mir.track(vss_strips, 0.2, x1=ox + 0.5)
    s.via("Metal1", "Metal2", ox + 0.5, oy + 3.8)
    x1, x2, y_n3 = mir.gate_bar(list(range(1, 9)), "top")
    for i in n3_strips:                                   # diode: drains to the gate bar
        s.rect("Metal1", mir.strip(i) - 0.08, mir.top(), mir.strip(i) + 0.08, y_n3)
    x_m5 = ox + 90.0
    y_n1 = mir.track(n1_strips, 0.8, x2=x_m5 - 0.8)
    for f, i in ((0, 0), (9, 10)):                       # dummies' gates to VSS
        a, b, yg = mir.gate_bar([f], "bot")
        s.rect("Metal1", min(a, mir.strip(i) - 0.08), yg - 0.14, max(b, mir.strip(i) + 0.08), yg + 0.14)
        s.rect("Metal1", mir.strip(i) - 0.08, yg, mir.strip(i) + 0.08, mir.y)
    m5 = Mos(s, "nmosHV", 10.0, 1.5, 4, x_m5, oy + 3.0)
    m5.track([0, 2, 4], 0.25, x2=ox + 99.5)
    s.via("Metal1", "Metal2", ox + 99.5, m5.y + 2.5)
    x_out = ox + 96.0
    y_out = m5.track([1, 3], 0.75, x2=x_out)
    a, b, y_g5 = m5.gate_bar([0, 1, 2, 3], "bot")
    x_n1 = x_m5 - 1.0
    s.rect("Metal1", x_n1 - 0.2, y_g5 - 0.14, b, y_g5 + 0.14)
    s.via("Metal1", "Metal3", x_n1, y_g5)
    s.via("Metal2", "Metal3", x_n1, y_n1)
    s.rect("ThickGateOx", ox + 1.6, oy + 1.8, ox + 98.6, oy + 14.0)

    # PMOS ring (VDD): pair in a TAIL well, current sources in the ring's well
    tap_ring(s, "ntap1", ox, oy + 18.0, ox + 100, oy + 49.0)
    s.rect("NWell", ox - 0.5, oy + 17.5, ox + 100.5, oy + 19.5)
    s.rect("NWell", ox - 0.5, oy + 17.5, ox + 1.5, oy + 49.5)
    s.rect("NWell", ox + 98.5, oy + 17.5, ox + 100.5, oy + 49.5)
    s.rect("NWell", ox - 0.5, oy + 40.0, ox + 100.5, oy + 49.5)
    px = ox + 9.4
    pair = Mos(s, "pmosHV", 10.0, 2.0, 34, px, oy + 24.0)
    tail = [0] + list(range(1, 35, 2)) + [34]
    a_drains = [2, 4, 6, 8, 26, 28, 30, 32]
    b_drains = list(range(10, 25, 2))
    y_tail = pair.track(tail, 0.2)
    x_n3 = mir.finger(1)[0] + 0.6
    y_pn3 = pair.track(a_drains, 0.5, x1=x_n3)
    y_pn1 = pair.track(b_drains, 0.8, x2=x_n1)
    s.via("Metal2", "Metal3", x_n1, y_pn1)
    bars = [pair.gate_bar(list(range(1, 9)), "top"), pair.gate_bar(list(range(25, 33)), "top")]
    y_inn = bars[0][2]
    for (a, b, yb) in bars:
        s.via("Metal1", "Metal2", a + 1.0, yb)
    s.hwire("Metal2", ox - 2.7, bars[1][0] + 1.2, y_inn, 0.3)
    a, b, y_inp = pair.gate_bar(list(range(9, 25)), "bot")
    s.via("Metal1", "Metal2", a + 1.0, y_inp)
    s.hwire("Metal2", ox - 1.2, a + 1.2, y_inp, 0.3)
    for f, i in ((0, 0), (33, 34)):                      # dummies' gates to TAIL
        a, b, yg = pair.gate_bar([f], "bot")
        s.rect("Metal1", min(a, pair.strip(i) - 0.08), yg - 0.14, max(b, pair.strip(i) + 0.08), yg + 0.14)
        s.rect("Metal1", pair.strip(i) - 0.08, yg, pair.strip(i) + 0.08, pair.y)
    # N3: pair drains down to the mirror's gate bar
    s.via("Metal2", "Metal3", x_n3, y_pn3)
    s.vwire("Metal3", x_n3, y_n3, y_pn3, 0.3)
    s.via("Metal1", "Metal3", x_n3, y_n3)
    # N1: up from XM5's gate past the pair to Rz
    y_rz = oy + 56.0
    s.vwire("Metal3", x_n1, y_g5, y_rz - 0.28, 0.3)
    s.via("Metal1", "Metal3", x_n1, y_rz - 0.28)
    s.rect("NWell", px - 1.0, oy + 22.0, px + pair.width + 1.0, oy + 37.7)
    s.pcell("ntap1", {"w": f"{pair.width - 1.0:.2f}u", "l": "1u"}, px + 0.5, oy + 36.0)

    # current sources: s0 IB (XMPB), TAIL (XMPT, 10), OUT (XMP6, 15); dummies apart
    sx = ox + 18.0
    src = Mos(s, "pmosHV", 4.0, 2.0, 26, sx, oy + 41.0)
    vdd = list(range(1, 12, 2)) + list(range(13, 26, 2))
    y_vdd = src.track(vdd, 0.25, x1=ox + 0.5, x2=ox + 99.5)
    s.via("Metal1", "Metal2", ox + 0.5, y_vdd)
    s.via("Metal1", "Metal2", ox + 99.5, y_vdd)
    y_d = src.track(list(range(2, 11, 2)), 0.75)
    src.track(list(range(12, 27, 2)), 0.75, x2=x_out)
    s.via("Metal2", "Metal3", x_out, y_d)
    a, b, y_ib = src.gate_bar(list(range(26)), "top")
    s.rect("Metal1", src.strip(0) - 0.08, y_ib - 0.14, a, y_ib + 0.14)
    s.rect("Metal1", src.strip(0) - 0.08, src.top(), src.strip(0) + 0.08, y_ib)
    s.via("Metal1", "Metal2", src.strip(0), y_ib)
    s.hwire("Metal2", ox - 1.2, src.strip(0) + 0.2, y_ib, 0.3)
    for dx in (sx - 3.68, sx + src.width + 1.0):        # dummies: all terminals VDD
        d = Mos(s, "pmosHV", 4.0, 2.0, 1, dx, oy + 41.0)
        for i in (0, 1):
            s.via("Metal1", "Metal2", d.strip(i), y_vdd)
        a, b, yg = d.gate_bar([0], "top")
        s.rect("Metal1", d.strip(0) - 0.08, yg - 0.14, a, yg + 0.14)
        s.rect("Metal1", d.strip(0) - 0.08, d.top(), d.strip(0) + 0.08, yg)
    x_tail = src.strip(6)
    s.via("Metal2", "Metal3", x_tail, y_d)
    s.vwire("Metal3", x_tail, y_tail, y_d, 0.3)
    s.via("Metal1", "Metal3", x_tail, oy + 36.5)
    s.via("Metal2", "Metal3", x_tail, y_tail)
    s.rect("ThickGateOx", ox + 1.6, oy + 21.5, ox + 98.4, oy + 46.5)

    # OUT: XM5 and XMP6 drains, up to Cc's and Cf's bottom plates
    s.via("Metal2", "Metal3", x_out, y_out)
    y_top = oy + 100.0
    s.vwire("Metal3", x_out, y_out, y_top, 0.3)
    s.pcell("cmim", {"w": "33.7u", "l": "33.7u"}, ox + 50.0, y_rz)          # Cc
    s.rect("Metal5", ox + 80.0, oy + 51.0, ox + 84.0, y_rz)
    s.rect("Metal5", ox + 80.0, oy + 51.0, x_out + 0.5, oy + 54.0)
    s.via("Metal3", "Metal5", x_out, oy + 52.5)
    s.pcell("cmim", {"w": "25.8u", "l": "25.8u"}, ox + 5.0, oy + 60.0)      # Cf
    s.rect("Metal5", ox + 30.0, oy + 59.4, ox + 51.0, oy + 62.0)
    # Rz: N1 at the foot, NZ at the head, to Cc's top plate
    s.pcell("rppd", {"w": "1u", "l": "40u", "b": "0"}, x_n1 - 0.5, y_rz)
    y_nz = y_rz + 40.13
    s.rect("Metal1", x_n1 - 0.48, y_nz, x_n1 + 0.48, y_nz + 1.6)
    s.via("Metal1", "TopMetal1", x_n1, y_nz + 1.4)
    s.rect("TopMetal1", ox + 82.0, oy + 87.6, x_n1 + 0.82, y_nz + 2.22)
    return {"INN": (ox - 2.5, y_inn), "INP": (ox - 1.0, y_inp), "IB": (ox - 1.0, y_ib),
            "OUT": (x_out, y_top), "VSS": (ox + 99.5, oy + 0.5), "VDD": (ox + 99.5, oy + 30.0),
            "Cf": (ox + 5.0, oy + 60.0)}


# ---------------------------------------------------------------- diff_core
def draw_core(ly):
    top = ly.create_cell("diff_core")
    s = Sheet(ly, top)
    lad = draw_ladder(s, 20.0, 137.0)
    amp = draw_amp(s, 128.0, 3.0)
    # Cs: 2 x 2 units of 5 pF, one Metal5 plate on V1, one TopMetal1 plate on X
    cx, cy, pitch = 3.0, 11.0, 59.7
    for i in range(2):
        for j in range(2):
            s.pcell("cmim", {"w": "57.7u", "l": "57.7u"}, cx + i * pitch, cy + j * pitch)
    s.rect("Metal5", cx - 0.6, cy - 0.6, cx + pitch + 58.3, cy + pitch + 58.3)
    s.rect("TopMetal1", cx + 0.5, cy + 0.5, cx + pitch + 57.2, cy + pitch + 57.2)
    # X: to the ladder's A above, to Cf and the amplifier's INN at the right
    xa, ya = lad["X"]
    s.rect("TopMetal1", xa - 1.5, cy + pitch + 56.0, xa + 1.5, ya + 1.0)
    s.via("Metal3", "TopMetal1", xa, ya + 0.2)
    cfx, cfy = amp["Cf"]
    s.rect("TopMetal1", cx + pitch + 56.0, cfy + 1.0, cfx + 2.0, cfy + 24.0)
    xi, yi = amp["INN"]
    s.via("Metal2", "TopMetal1", xi, yi)
    s.rect("TopMetal1", cx + pitch + 56.0, yi - 1.0, xi + 0.82, yi + 2.0)
    # OUT: up the right edge to the ladder's B end
    xo, yo = amp["OUT"]
    x_edge = 247.0
    xb, yb = lad["B"]
    s.via("Metal3", "Metal4", xo, yo)
    s.hwire("Metal4", xo - 0.2, x_edge + 0.2, yo, 0.4)
    s.vwire("Metal4", x_edge, yo - 0.2, yb + 0.2, 0.4)
    s.hwire("Metal4", xb - 0.2, x_edge + 0.2, yb, 0.4)
    s.via("Metal1", "Metal4", xb, yb)
    # supplies: down from the ladder block to the amplifier's rings
    for net, y_ring in (("VSS", amp["VSS"][1]), ("VDD", amp["VDD"][1])):
        x, y = lad[net]
        s.vwire("Metal3", x, y_ring, y, 0.6)
        s.via("Metal2", "Metal3", x, y_ring)
        xr = amp[net][0]
        s.hwire("Metal2", xr - 0.2, x + 0.2, y_ring, 0.6)
        s.via("Metal1", "Metal2", xr, y_ring)
    # ports on Metal1
    y_v1 = cy + 30.0
    s.via("Metal1", "Metal5", cx - 0.2, y_v1)
    s.label("V1", cx - 0.2, y_v1)
    for net in ("INP", "IB"):
        x, y = amp[net]
        s.via("Metal1", "Metal2", x, y)
        s.label({"INP": "VCM"}.get(net, net), x, y)
    s.via("Metal1", "Metal4", x_edge, 120.0)
    s.label("OUT", x_edge, 120.0)
    s.label("VSS", *amp["VSS"])
    s.label("VDD", *amp["VDD"])
    for t, y in lad["in"].items():
        s.via("Metal1", "Metal2", lad["x_end"], y)
        s.label(t, lad["x_end"], y)
    s.via("Metal1", "Metal2", lad["x_end"], lad["SRCH"])
    s.label("SRCH", lad["x_end"], lad["SRCH"])
    return top


def main():
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = draw_core(ly)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/diff_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    box = top.dbbox()
    print(f"diff_core: {box.width():.1f} x {box.height():.1f} um = {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
