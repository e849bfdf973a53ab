#!/usr/bin/env python3
# ============================================================================
# pfd_sch.py              writes the pfd schematic, cells/pfd/pfd.sch
# ============================================================================

import os

HERE = os.path.dirname(os.path.abspath(__file__))

# ---- devices: name, type, drain, gate, source, w, l, reason ----------------
# Names ending in "_S" are placed once per side, S being u (ref) or d (fb).

FLOP = [
    ("PA1_S", "p", "na_S",  "rst",  "vdd",   "0.5u", "0.13u", "precharge of a, not timed"),
    ("PA2_S", "p", "a_S",   "CLK",  "na_S",  "0.5u", "0.13u", "small load on the input"),
    ("NA_S",  "n", "a_S",   "rst",  "vss",   "1u",   "0.13u", "clears a in the reset loop"),
    ("PB_S",  "p", "b_S",   "a_S",  "vdd",   "2u",   "0.13u", "fast rise of b ends the pulse"),
    ("NB1_S", "n", "b_S",   "a_S",  "nb_S",  "1.5u", "0.13u", "set stack, 1.5 fF on the input"),
    ("NB2_S", "n", "nb_S",  "CLK",  "vss",   "1.5u", "0.13u", "set stack, 1.5 fF on the input"),
    ("PQ_S",  "p", "q_S",   "b_S",  "vdd",   "2u",   "0.13u", "drives four loads"),
    ("NQ_S",  "n", "q_S",   "b_S",  "vss",   "1u",   "0.13u", "drives four loads"),
    ("PK_S",  "p", "b_S",   "q_S",  "vdd",   "0.2u", "0.5u",  "keeper, holds b without an edge"),
    ("NK_S",  "n", "b_S",   "q_S",  "vss",   "0.2u", "0.5u",  "keeper, holds b without an edge"),
]

OUTS = [
    ("NT_S",  "n", "bt_S",  "vdd",  "b_S",   "0.4u", "0.13u", "pass gate matches the q inverter"),
    ("PT_S",  "p", "bt_S",  "vss",  "b_S",   "0.8u", "0.13u", "pass gate matches the q inverter"),
    ("NR_S",  "n", "r_S",   "q_S",  "vss",   "1u",   "0.13u", "stiff drive into the nor"),
    ("PR_S",  "p", "r_S",   "q_S",  "vdd",   "2u",   "0.13u", "stiff drive into the nor"),
    ("NQ2_S", "n", "q2_S",  "bt_S", "vss",   "1u",   "0.13u", "stiff drive into the nand"),
    ("PQ2_S", "p", "q2_S",  "bt_S", "vdd",   "2u",   "0.13u", "stiff drive into the nand"),
]
for chain, start, end in (("x", "q_S", "bl_S"), ("y", "bt_S", "ql_S")):
    nodes = [start] + [f"{chain}{k}_S" for k in range(1, 5)] + [end]
    for k in range(5):
        tag = f"{chain.upper()}{k + 1}_S"
        OUTS.append(("N" + tag, "n", nodes[k + 1], nodes[k], "vss", "0.3u", "0.13u",
                     "minimum, sets the rising-edge delay"))
        OUTS.append(("P" + tag, "p", nodes[k + 1], nodes[k], "vdd", "0.6u", "0.13u",
                     "minimum, sets the rising-edge delay"))
OUTS += [
    ("NU1_S", "n", "nu_S",  "q2_S", "nnu_S", "1u",   "0.13u", "nand, light load on q2"),
    ("NU2_S", "n", "nnu_S", "ql_S", "vss",   "1u",   "0.13u", "nand, light load on q2"),
    ("PU1_S", "p", "nu_S",  "q2_S", "vdd",   "1u",   "0.13u", "nand, light load on q2"),
    ("PU2_S", "p", "nu_S",  "ql_S", "vdd",   "1u",   "0.13u", "nand, light load on q2"),
    ("NUO_S", "n", "OUT",   "nu_S", "vss",   "1.5u", "0.13u", "drives the pump gate and 5 fF"),
    ("PUO_S", "p", "OUT",   "nu_S", "vdd",   "3u",   "0.13u", "drives the pump gate and 5 fF"),
    ("PV1_S", "p", "nvb_S", "bl_S", "vdd",   "2u",   "0.13u", "nor, rise matched to the nand"),
    ("PV2_S", "p", "nv_S",  "r_S",  "nvb_S", "2u",   "0.13u", "nor, rise matched to the nand"),
    ("NV1_S", "n", "nv_S",  "r_S",  "vss",   "0.5u", "0.13u", "nor, fall matched to the nand"),
    ("NV2_S", "n", "nv_S",  "bl_S", "vss",   "0.5u", "0.13u", "nor, fall matched to the nand"),
    ("NVO_S", "n", "OUTB",  "nv_S", "vss",   "1.5u", "0.13u", "drives the pump gate and 5 fF"),
    ("PVO_S", "p", "OUTB",  "nv_S", "vdd",   "3u",   "0.13u", "drives the pump gate and 5 fF"),
    ("NK1_S", "n", "OUTB",  "OUT",  "vss",   "0.2u", "0.13u", "weak pair, aligns the outputs"),
    ("PK1_S", "p", "OUTB",  "OUT",  "vdd",   "0.4u", "0.13u", "weak pair, aligns the outputs"),
    ("NK2_S", "n", "OUT",   "OUTB", "vss",   "0.2u", "0.13u", "weak pair, aligns the outputs"),
    ("PK2_S", "p", "OUT",   "OUTB", "vdd",   "0.4u", "0.13u", "weak pair, aligns the outputs"),
]

RESET = [
    ("PN1", "p", "rsb", "q_u", "vdd", "0.5u", "0.13u", "release edge, not timed"),
    ("PN2", "p", "rsb", "q_d", "vdd", "0.5u", "0.13u", "release edge, not timed"),
    ("NN1", "n", "rsb", "q_u", "nn",  "1u",   "0.13u", "well below the 14 kohm of R1"),
    ("NN2", "n", "nn",  "q_d", "vss", "1u",   "0.13u", "well below the 14 kohm of R1"),
    ("NC",  "n", "rc",  "vss", "vss", "4u",   "1u",    "off, its drain junction loads rc"),
    ("PS",  "p", "rst", "rc",  "vdd", "2u",   "0.13u", "squares up the ramp"),
    ("NS",  "n", "rst", "rc",  "vss", "1u",   "0.13u", "squares up the ramp"),
]

SIDES = {"u": {"CLK": "ref", "OUT": "up", "OUTB": "upb"},
         "d": {"CLK": "fb",  "OUT": "dn", "OUTB": "dnb"}}

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "fb"),
         ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb")]


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}",
                      "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 "
                          f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, x, y, name, kind, drain, gate, source, w, l, reason):
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        bulk = "vss" if kind == "n" else "vdd"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} "
                          f"l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y, bulk)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y + 30, bottom)
        self.text(x + 60, y - 10, f"W {w}: {reason}")

    def wire_load(self, x, y, name, net, value, length):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} "
                          f"footprint=1206 device=\"ceramic capacitor\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")
        self.text(x + 40, y - 10, f"wire load estimate, {length} um")


def place(sheet, devices, x0, y0, mapping, suffix, per_row=6):
    for k, (name, kind, d, g, s, w, l, why) in enumerate(devices):
        nets = [mapping.get(n, n).replace("_S", "_" + suffix) for n in (d, g, s)]
        x = x0 + (k % per_row) * 520
        y = y0 + (k // per_row) * 160
        sheet.mos(x, y, name.replace("_S", suffix.upper()), kind, *nets, w, l, why)


def main():
    sheet = Sheet()
    sheet.text(-400, -480, "generated by cells/pfd/pfd_sch.py")
    for k, (kind, net) in enumerate(PORTS):
        sheet.lines.append(f"C {{{kind}.sym}} -400 {-400 + 20 * k} 0 0 "
                           f"{{name=p{k + 1} lab={net}}}")

    y = 0
    for suffix, mapping in SIDES.items():
        sheet.text(0, y - 80, f"{mapping['CLK']} flop")
        place(sheet, FLOP, 0, y, mapping, suffix)
        y += 160 * ((len(FLOP) + 5) // 6) + 80
        sheet.text(0, y - 80, f"{mapping['OUT']} and {mapping['OUTB']} drivers")
        place(sheet, OUTS, 0, y, mapping, suffix)
        y += 160 * ((len(OUTS) + 5) // 6) + 80

    sheet.text(0, y - 80, "reset delay")
    place(sheet, RESET, 0, y, {}, "")
    y += 160 * ((len(RESET) + 5) // 6) + 40
    sheet.lines.append(f"C {{sg13g2_pr/rppd.sym}} 0 {y + 40} 0 0 {{name=R1 w=0.5e-6 l=26.5e-6 "
                       f"model=rppd body=vss spiceprefix=X b=0 m=1}}")
    sheet.label(0, y + 10, "rsb")
    sheet.label(0, y + 70, "rc")
    sheet.text(40, y + 30, "L 26.5u: 14 kohm, sets the pulse with NC")

    loads = [("CW1", "up", "5f", 50), ("CW2", "upb", "5f", 50), ("CW3", "dn", "5f", 50),
             ("CW4", "dnb", "5f", 50), ("CW5", "rst", "2f", 20), ("CW6", "rsb", "1f", 10)]
    for k, (name, net, value, length) in enumerate(loads):
        sheet.wire_load(520 + 520 * k, y + 40, name, net, value, length)

    with open(os.path.join(HERE, "pfd.sch"), "w") as fh:
        fh.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main()
