"""Write-margin runs of the far cell with threshold shifts: the sensitivity sweep and the weak-cell code."""

import os
import re
import sys
from pathlib import Path

from yamtac import screen
from yamtac.decks import BenchError, absolute_includes, deck_body, run, subcircuit, value

ROOT = Path.cwd()
START_CODE = 10

# Threshold sigma of each cell device at its present size, in volts, from
# scripts/device_sigma.py (200 diode-connected devices at 0.1 uA a square, tt).
SIGMA_V = {"XMPX": 0.0154, "XMPXB": 0.0154, "XMNX": 0.0175, "XMNXB": 0.0175, "XMAX": 0.0573, "XMAXB": 0.0573}

# The device whose shift lengthens the write most in the sensitivity run, and the sign of
# that shift (+1 raises the threshold's magnitude, -1 lowers it).
WEAK_DEVICE = "XMAX"
WEAK_SIGN = 1


def device_nets():
    """Each cell device by its schematic name: (nfet or pfet, gate net, its other two nets)."""
    nets = {}
    for half, search in (("X", "SLB"), ("Y", "SL")):
        node, node_b = half, f"{half}B"
        nets[f"XMA{half}"] = ("nfet", "WL", {f"BL{half}", node})
        nets[f"XMA{half}B"] = ("nfet", "WL", {f"BL{half}B", node_b})
        nets[f"XMP{half}"] = ("pfet", node_b, {"VDD", node})
        nets[f"XMP{half}B"] = ("pfet", node, {"VDD", node_b})
        nets[f"XMN{half}"] = ("nfet", node_b, {"VSS", node})
        nets[f"XMN{half}B"] = ("nfet", node, {"VSS", node_b})
        nets[f"XMD{half}"] = ("nfet", node, {"ML", f"C{half}"})
        nets[f"XMS{half}"] = ("nfet", search, {f"C{half}", "VSS"})
    return nets


DEVICE_NETS = device_nets()


def find_device(lines, device):
    """Index of the line that holds the cell's device, found by its nets.

    An extracted cell renumbers its devices and may swap drain and source, so the schematic
    name alone can't find them.
    """
    if device not in DEVICE_NETS:
        raise BenchError(f"no device {device} in tcam_cell")
    kind, gate, others = DEVICE_NETS[device]
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or words[0][:1].upper() not in "XM" or kind not in words[5].lower():
            continue
        if words[2].upper() == gate and {words[1].upper(), words[3].upper()} == others:
            found.append(index)
    if len(found) != 1:
        raise BenchError(f"no device {device} in tcam_cell" if not found else f"{len(found)} devices match {device}")
    return found[0]


def terminal(words, net):
    """Position of a device line's drain or source on net."""
    for position in (1, 3):
        if words[position].upper() == net:
            return position
    raise BenchError(f"{words[0]} has no terminal on {net}")


def gate_source(device, gate, inner, volts):
    """The DC source between a device's gate pin and its inner gate that raises |Vt| by volts."""
    # an nfet's inner gate sits below the pin, a pfet's above it
    if DEVICE_NETS[device][0] == "pfet":
        return f"v{device.lower()} {inner} {gate} dc {volts:.5f}"
    return f"v{device.lower()} {gate} {inner} dc {volts:.5f}"


def cell_lines(netlist, name):
    """tcam_cell copied as name, one line a device."""
    cell = subcircuit(netlist, "tcam_cell")
    cell = re.sub(r"(?im)^(\.subckt\s+)tcam_cell\b", rf"\g<1>{name}", cell)
    cell = re.sub(r"(?im)^(\.ends)\b.*", rf"\1 {name}", cell)
    return cell.replace("\n+", " ").split("\n")


def shifted_cell(netlist, name, shifts):
    """tcam_cell copied as name, with a DC source in series with the gate of each shifted device.

    shifts maps a device to the change in its threshold's magnitude, in volts.
    """
    lines = cell_lines(netlist, name)
    for device, volts in shifts.items():
        index = find_device(lines, device)
        words = lines[index].split()
        inner = f"gate_{device.lower()}"
        gate, words[2] = words[2], inner
        lines[index] = " ".join(words)
        lines.insert(index, gate_source(device, gate, inner, volts))
    return "\n".join(lines)


def write_deck(cell_name):
    """The write deck whose far cell is cell_name, with its includes made absolute."""
    path = ROOT / "spice" / "write_deck.spice"
    text, includes = absolute_includes(path.read_text(), path.parent)
    text, cells = re.subn(r"(?m)^(xcell .*) tcam_cell$", rf"\1 {cell_name}", text)
    if includes != 1 or cells != 1:
        raise BenchError("the write deck's include or far cell was not found")
    text = text.replace(".subckt write_deck ", f".subckt write_deck_{cell_name} ")
    return text.replace(".ends write_deck", f".ends write_deck_{cell_name}")


def critical_widths(folder, name, cell):
    """Critical widths (write one, write zero) in ps of the far cell, a subcircuit called name."""
    (folder / f"{name}.spice").write_text(cell + "\n\n" + write_deck(name))
    body = deck_body(ROOT / "benches" / "write_margin.sp",
                     [(r"(?m)^\.include \S*/spice/write_deck\.spice$", f".include {name}.spice"),
                      (r"(?m)^(\+ )write_deck$", rf"\1write_deck_{name}")])
    text = run(folder, name, body)
    if value(text, "readback_errors") != 0:
        raise BenchError(f"{name}: a read-back contradicts the bisection")
    return value(text, "tcrit_write_one_ps"), value(text, "tcrit_write_zero_ps")


CODE_DECK = """
.param vdd={vdd}
.include {deck}
vdd VDD 0 {{vdd}}
vss VSS 0 0
vpre pre_src 0 {{vdd}}
vwen wen_src 0 0
vtrig trig_src 0 pwl(0 0 20p 0 50p {{vdd}})
vsel sel_src 0 {{vdd}}
vdata data_src 0 0
vcare care_src 0 0
vsae sae_src 0 0
vc3 c3_src 0 0
vc2 c2_src 0 0
vc1 c1_src 0 0
vc0 c0_src 0 0
xbpre pre_src VSS VSS VDD VDD blpre_b sky130_fd_sc_hd__buf_2
xbwen wen_src VSS VSS VDD VDD wen sky130_fd_sc_hd__buf_2
xbtrig trig_src VSS VSS VDD VDD trig sky130_fd_sc_hd__buf_2
xbsel sel_src VSS VSS VDD VDD sel sky130_fd_sc_hd__buf_2
xbdata data_src VSS VSS VDD VDD data sky130_fd_sc_hd__buf_2
xbcare care_src VSS VSS VDD VDD care sky130_fd_sc_hd__buf_2
xbsae sae_src VSS VSS VDD VDD sae sky130_fd_sc_hd__buf_2
xbc3 c3_src VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
xbc2 c2_src VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
xbc1 c1_src VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
xbc0 c0_src VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
iref VSS iref 10u
rref iref VSS 10Meg
cref iref VSS 2p
xdeck trig code3 code2 code1 code0 iref sel data care wen blpre_b sae wl blx blxb bly blyb rx ry VDD VSS
+ write_deck
.control
set num_threads=1
save wl
let half = {vdd} / 2
let width = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * bit3
  let bit1 = floor($code / 2) - 4 * bit3 - 2 * bit2
  let bit0 = $code - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level = bit3 * {vdd}
  alter vc3 dc = $&level
  let level = bit2 * {vdd}
  alter vc2 dc = $&level
  let level = bit1 * {vdd}
  alter vc1 dc = $&level
  let level = bit0 * {vdd}
  alter vc0 dc = $&level
  tran 10p 3n
  let width = 0
  meas tran width trig v(wl) val=$&half rise=1 targ v(wl) val=$&half fall=1
  let width_ps = width * 1e12
  echo "code_width_$code = $&width_ps"
  destroy all
end
.endc
"""


def code_widths(folder, vdd):
    """Width in ps of every code at the far cell's word-line pin, in the write deck."""
    deck = (ROOT / "spice" / "write_deck.spice").resolve()
    text = run(folder, "code_widths", CODE_DECK.format(vdd=vdd, deck=deck))
    return parse_code_widths(text)


def parse_code_widths(text):
    widths = []
    for code in range(16):
        width = value(text, f"code_width_{code}")
        if not width > 0:
            raise BenchError(f"code {code} gave no word-line pulse")
        widths.append(width)
    return widths


def implied_codes(nominal_ps, weak_ps, widths_ps):
    """The weak cell's implied code, and how many codes it stands above the nominal cell's."""
    weak = screen.first_failing_code(weak_ps, widths_ps, START_CODE)
    return weak, weak - screen.first_failing_code(nominal_ps, widths_ps, START_CODE)


def sensitivity(folder, netlist):
    one, zero = critical_widths(folder, "cell_nominal", shifted_cell(netlist, "cell_nominal", {}))
    print(f"nominal_one_ps = {one:.2f}")
    print(f"nominal_zero_ps = {zero:.2f}")
    for device, sigma in SIGMA_V.items():
        for sign, label in ((1, "weak"), (-1, "strong")):
            name = f"cell_{device.lower()}_{label}"
            one, zero = critical_widths(folder, name, shifted_cell(netlist, name, {device: 2 * sign * sigma}))
            print(f"{device.lower()}_{label}_one_ps = {one:.2f}")
            print(f"{device.lower()}_{label}_zero_ps = {zero:.2f}")


def weak_code(folder, netlist, vdd):
    nominal = max(critical_widths(folder, "cell_nominal", shifted_cell(netlist, "cell_nominal", {})))
    shift = 4 * WEAK_SIGN * SIGMA_V[WEAK_DEVICE]
    weak = max(critical_widths(folder, "cell_weak", shifted_cell(netlist, "cell_weak", {WEAK_DEVICE: shift})))
    widths = code_widths(folder, vdd)
    implied, steps = implied_codes(nominal, weak, widths)
    print(f"nominal_tcrit_ps = {nominal:.2f}")
    print(f"weak_tcrit_ps = {weak:.2f}")
    print(f"code0_ps = {widths[0]:.2f}")
    print(f"code10_ps = {widths[10]:.2f}")
    print(f"implied_code = {implied}")
    print(f"code_steps = {steps}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if sys.argv[1:] == ["sensitivity"]:
        sensitivity(folder, netlist)
    elif sys.argv[1:] == ["weak_code"]:
        weak_code(folder, netlist, vdd)
    else:
        raise BenchError("give sensitivity or weak_code")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
