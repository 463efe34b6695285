"""Writes spice/dac.sp, the bridge DAC with its trim array, one capacitor instance a unit."""

from pathlib import Path

UNIT = "w=4.47u l=4.47u"
BRIDGE = "10.22u"
TRIM_WP = 4
TRIM_WN = 1


def diff(w):
    return f"as={w*0.34:.4g}p ad={w*0.34:.4g}p ps={2*(w+0.34):.4g}u pd={2*(w+0.34):.4g}u"


def nmos(name, d, g, s, w=0.3, l=0.13, note=""):
    tail = f" ; {note}" if note else ""
    return f"XM{name} {d} {g} {s} avss sg13_lv_nmos w={w:g}u l={l:g}u {diff(w)}{tail}"


def pmos(name, d, g, s, w=0.6, l=0.13, note=""):
    tail = f" ; {note}" if note else ""
    return f"XM{name} {d} {g} {s} avdd sg13_lv_pmos w={w:g}u l={l:g}u {diff(w)}{tail}"


lines = []
out = lines.append


def inverter(name, a, y, note_n="", note_p=""):
    out(pmos(f"{name}p", y, a, "avdd", note=note_p))
    out(nmos(f"{name}n", y, a, "avss", note=note_n))


def nand(name, a, b, y):
    out(pmos(f"{name}pa", y, a, "avdd"))
    out(pmos(f"{name}pb", y, b, "avdd"))
    out(nmos(f"{name}na", y, a, f"{name}_stack"))
    out(nmos(f"{name}nb", f"{name}_stack", b, "avss"))


def nor(name, a, b, y):
    out(pmos(f"{name}pa", f"{name}_stack", a, "avdd"))
    out(pmos(f"{name}pb", y, b, f"{name}_stack"))
    out(nmos(f"{name}na", y, a, "avss"))
    out(nmos(f"{name}nb", y, b, "avss"))


def units(prefix, count, top, bottom):
    for k in range(count):
        out(f"XC{prefix}_{k} {top} {bottom} cap_cmim {UNIT}")


def plate_wire(node, count):
    out(f"XCw_{node} {node} avss cparasitic c={count*0.5+1:g}f")


out("* Differential 5+5 bridge-capacitor DAC with offset trim array")
out("* Written by spice/generate_dac.py: edit the script and run it again, not this file.")
out("")
out(".subckt dac avdd avss reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0")
out("+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n")
out("")
out("* input buffers")
out("* The buffers of dac9, dac8, dac7 and dac5 also drive n-side MSB plates directly.")
inverter("reset_inv", "reset", "reset_inv", "small load on the controller", "twice the NMOS width for balanced edges")
inverter("reset_buf", "reset_inv", "reset_buf")
inverter("excite_inv", "excite", "excite_inv")
inverter("excite_buf", "excite_inv", "excite_buf")
for bit in range(9, -1, -1):
    inverter(f"dac{bit}_inv", f"dac{bit}", f"dac{bit}_inv")
    inverter(f"dac{bit}_buf", f"dac{bit}_inv", f"dac{bit}_buf")
for bit in range(6, -1, -1):
    inverter(f"trim{bit}_inv", f"trim{bit}", f"trim{bit}_inv")
    inverter(f"trim{bit}_buf", f"trim{bit}_inv", f"trim{bit}_buf")
out("")

out("* LSB-node reset, the same held series pair as on the sense nodes")
for side in "pn":
    first_side = side == "p"
    out(nmos(f"reset_{side}_outer", f"reset_mid_{side}", "reset_buf", "avss", w=0.15, l=0.13,
             note="minimum size, a longer L leaks more in this kit" if first_side else ""))
    out(nmos(f"reset_{side}_inner", f"lsb_{side}", "reset_buf", f"reset_mid_{side}", w=0.15, l=0.13))
    out(pmos(f"reset_{side}_hold", f"reset_mid_{side}", "reset_late", "avdd", w=0.15, l=0.13,
             note="only holds the middle node" if first_side else ""))
out(pmos("reset_late_p", "reset_late", "reset_inv", "avdd"))
out(nmos("reset_late_n", "reset_late", "reset_inv", "avss", w=0.15, l=1, note="weak pull-down delays the hold devices"))
out("")

weights = {9: 16, 8: 8, 7: 4, 6: 2, 5: 1, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
trim_weights = {6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}


def gated(node, source, wp=1.2, wn=0.3, note_p="", note_n=""):
    """Plate follows source while excite is high and rests at avss before."""
    name = node.replace("plate_", "")
    out(pmos(f"{name}_pa", f"{name}_stack", "excite_inv", "avdd", w=wp, note=note_p))
    out(pmos(f"{name}_pb", node, source, f"{name}_stack", w=wp))
    out(nmos(f"{name}_na", node, "excite_inv", "avss", w=wn, note=note_n))
    out(nmos(f"{name}_nb", node, source, "avss", w=wn))


out("* MSB plate drivers")
out("* The 16 and 2 groups of the p side and the 2 group of the n side rest high and the rest low.")
out("* The LSB and trim plates all rest low so that the LSB nodes stay above avss, and with these")
out("* MSB rest states each side still moves by only one LSB unit at excite, equally on both.")
first_nand = [True]


def resting_high(node, source):
    """Plate rests at avdd before excite and then follows the complement of source."""
    name = node.replace("plate_", "")
    note = first_nand[0]
    first_nand[0] = False
    out(pmos(f"{name}_pa", node, "excite_buf", "avdd"))
    out(pmos(f"{name}_pb", node, source, "avdd"))
    out(nmos(f"{name}_na", node, "excite_buf", f"{name}_stack", w=0.6,
             note="series pair, same drive as one 0.3 um device" if note else ""))
    out(nmos(f"{name}_nb", f"{name}_stack", source, "avss", w=0.6))


for bit in (9, 8, 7, 6, 5):
    if bit in (9, 6):
        resting_high(f"plate_dac{bit}_p", f"dac{bit}_buf")
    else:
        gated(f"plate_dac{bit}_p", f"dac{bit}_buf", note_p="series pair, settles far inside 100 ns" if bit == 8 else "")
resting_high("plate_dac6_n", "dac6_inv")
out("")

out("* LSB plate drivers")
for bit in (4, 3, 2, 1, 0):
    gated(f"plate_dac{bit}_p", f"dac{bit}_buf")
for bit in (4, 3, 2, 1, 0):
    gated(f"plate_dac{bit}_n", f"dac{bit}_inv")
out("")

out("* trim plate drivers")
out("* The sign bit drives its 64 units inverted, so the p side carries 64 + trim units and the")
out("* n side 63 - trim, both within 3 to 124 for trim -60 to +60.")
for side in "pn":
    for bit in (6, 5, 4, 3, 2, 1, 0):
        inverted = (bit == 6) == (side == "p")
        source = f"trim{bit}_buf" if inverted else f"trim{bit}_inv"
        large = bit >= 5
        gated(f"plate_trim{bit}_{side}", source, wp=TRIM_WP if large else 1.2, wn=TRIM_WN if large else 0.3,
              note_p="holds the plates of 32 or 64 units against the LSB-node kick" if large and side == "p" and bit == 6 else "")
out("")

for side in "pn":
    out(f"* {side} array")
    for bit in (9, 8, 7, 6, 5):
        plate = f"plate_dac{bit}_{side}" if side == "p" or bit == 6 else f"dac{bit}_buf"
        units(f"dac{bit}_{side}", weights[bit], f"sense_{side}", plate)
    for bit in (4, 3, 2, 1, 0):
        units(f"dac{bit}_{side}", weights[bit], f"lsb_{side}", f"plate_dac{bit}_{side}")
    out(f"XClsb_dummy_{side} lsb_{side} avss cap_cmim {UNIT}")
    for bit in (6, 5, 4, 3, 2, 1, 0):
        units(f"trim{bit}_{side}", trim_weights[bit], f"lsb_{side}", f"plate_trim{bit}_{side}")
    out(f"* The bridge is 1/31 of everything on the LSB node, so one LSB unit weighs 1/32 of an MSB unit.")
    out(f"XCbridge_{side} sense_{side} lsb_{side} cap_cmim w={BRIDGE} l={BRIDGE}")
    out("")

out("* wire and bottom-plate estimates")
for side in "pn":
    out(f"XCw_sense_{side} sense_{side} avss cparasitic c=20f")
    out(f"XCw_lsb_{side} lsb_{side} avss cparasitic c=25f")
    if side == "n":
        out("XCw_reset_late reset_late avss cparasitic c=5f")
    for bit in (9, 8, 7, 6, 5):
        plate_wire(f"plate_dac{bit}_{side}" if side == "p" or bit == 6 else f"dac{bit}_buf", weights[bit])
    for bit in (4, 3, 2, 1, 0):
        plate_wire(f"plate_dac{bit}_{side}", weights[bit])
    for bit in (6, 5, 4, 3, 2, 1, 0):
        plate_wire(f"plate_trim{bit}_{side}", trim_weights[bit])
out("")
out(".ends dac")

Path(__file__).with_name("dac.sp").write_text("\n".join(lines) + "\n")
