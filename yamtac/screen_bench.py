"""Screen bench: screen_ctrl in Icarus against row 15 with one weak cell, at one corner.

Three simulations run in the signoff run folder, each with the corner's header and
the leaf netlists that signoff hands over:

1. the controller, through ngspice's d_cosim, screens row 15 of yamtac_row15 whose
   far cell (column 15) carries a 4-sigma threshold shift on its weakest write device;
2. the write-margin deck bisects that same weak cell's critical width;
3. the pulse deck measures every code's width at the far cell's word-line pin.

The code that the measured widths imply for the critical width is compared with the
code the controller reports. Prints code_error_steps, reported_code, implied_code
and tcrit_ps, and exits non-zero when any simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from yamtac import pulse, screen

# The access device on XB, 4 sigma weak. Its threshold sigma at 0.7 by 0.15 um is
# 29.4 mV in the kit's mismatch model (300 samples at tt).
SHIFTED_DEVICE = "XMAXB"
SHIFT_V = 4 * 0.0294

START_CODE = 10
PERIOD_NS = 5.0
HIGH_NS = 3.5
RESET_CYCLES = 2
MAX_CYCLES = 1 + 4 * (START_CODE + 1) + 4
# estimated clock-to-output delay of the routed controller, until its flow gives one
OUTPUT_DELAY_NS = 0.6

ROOT = Path.cwd()


class BenchError(RuntimeError):
    pass


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"no .subckt {name} in the netlist")
    return match[0]


def weak_cell(netlist):
    """tcam_cell_weak: the cell with a DC source in series with one device's gate."""
    cell = subcircuit(netlist, "tcam_cell")
    cell = re.sub(r"(?im)^(\.subckt\s+)tcam_cell\b", r"\1tcam_cell_weak", cell)
    cell = re.sub(r"(?im)^(\.ends)\b.*", r"\1 tcam_cell_weak", cell)
    lines = cell.replace("\n+", " ").split("\n")
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == SHIFTED_DEVICE:
            gate = words[2]
            words[2] = "gate_shifted"
            lines[index] = " ".join(words)
            lines.insert(index, f"vshift {gate} gate_shifted dc {SHIFT_V:.4f}")
            return "\n".join(lines)
    raise BenchError(f"no device {SHIFTED_DEVICE} in tcam_cell")


def absolute_includes(text, folder):
    """Text whose relative .include lines name their files from folder, and how many there were."""
    def absolute(match):
        return f".include {(folder / match[1]).resolve()}"
    return re.subn(r"(?im)^\.include\s+['\"]?([^'\"\s/][^'\"\s]*).*$", absolute, text)


def deck_body(path, substitutions=()):
    """A bench deck without its title, .end or model lines, with project includes made absolute."""
    lines = path.read_text().split("\n")[1:]
    text = "\n".join(line for line in lines if line.strip().lower() != ".end")
    text, _ = absolute_includes(text, path.parent)
    for old, new in substitutions:
        if not re.search(old, text):
            raise BenchError(f"{path.name}: nothing matches {old!r}")
        text = re.sub(old, new, text)
    return text


def run(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(f"* screen bench: {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {bad[0] if bad else 'exit ' + str(done.returncode)}; see {log}")
    return text


def value(text, name):
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{name} was not printed")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None


def cosim_body(vdd):
    """The controller on the macro's pins, through bridges and kit buffers."""
    stop = (RESET_CYCLES + MAX_CYCLES + 1) * PERIOD_NS
    low = PERIOD_NS - HIGH_NS
    rows = f"{ROOT}/spice"
    outputs = (["search", "write", "read", "test"] + [f"code{b}" for b in (3, 2, 1, 0)]
               + [f"addr{b}" for b in (3, 2, 1, 0)] + [f"data{b}" for b in range(15, -1, -1)]
               + [f"care{b}" for b in range(15, -1, -1)] + ["done", "result_fail"]
               + [f"result_code{b}" for b in (3, 2, 1, 0)])
    inputs = ["clk", "rst_n", "start"] + [f"rx{b}" for b in range(15, -1, -1)] + [f"ry{b}" for b in range(15, -1, -1)]
    lines = [f".include {rows}/row15.spice", f".include {rows}/row.spice", f".include {rows}/control.spice",
             f".include {rows}/decoder.spice", f".include {rows}/loads.spice", ".include weak.spice", "",
             f"vsupply supply 0 {vdd}", f"vbench vbench 0 {vdd}",
             "iiref 0 iref 10u", "rref iref 0 10meg", "cref iref 0 2p", "",
             f"vclk clk_in 0 pulse(0 {vdd} {low}n 50p 50p {HIGH_NS - 0.05}n {PERIOD_NS}n)",
             "xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4",
             f"vrst rst_n 0 pwl(0 0 {RESET_CYCLES * PERIOD_NS - 1}n 0 {RESET_CYCLES * PERIOD_NS - 0.95}n {vdd})",
             # start spans exactly one falling edge of CLK, with margin on both sides
             f"vstart start 0 pwl(0 0 {RESET_CYCLES * PERIOD_NS + 1}n 0 {RESET_CYCLES * PERIOD_NS + 1.05}n {vdd} "
             f"{RESET_CYCLES * PERIOD_NS + PERIOD_NS + 3}n {vdd} {RESET_CYCLES * PERIOD_NS + PERIOD_NS + 3.05}n 0)", "",
             # one threshold at VDD/2: with two, a falling clock passes 1, x, 0 and Verilog
             # sees two negative edges
             f".model to_logic adc_bridge in_low={0.5 * vdd:.3f} in_high={0.5 * vdd:.3f} rise_delay=1p fall_delay=1p",
             f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
             f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"./screen.vvp\"] delay={OUTPUT_DELAY_NS}n",
             "ain [" + " ".join(inputs) + "] [" + " ".join(f"{n}_d" for n in inputs) + "] to_logic",
             "actl [" + " ".join(f"{n}_d" for n in inputs) + "] [" + " ".join(f"{n}_q" for n in outputs) + "] controller",
             "aout [" + " ".join(f"{n}_q" for n in outputs) + "] [" + " ".join(f"{n}_a" for n in outputs) + "] to_analog", ""]
    for name in outputs:
        lines.append(f"xb{name} {name}_a 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    lines.append("vkey key 0 0")
    pins = (["clk", "search", "write", "read", "test"] + [f"code{b}" for b in (3, 2, 1, 0)]
            + [f"addr{b}" for b in (3, 2, 1, 0)] + ["key"] * 16 + ["key"] * 16
            + [f"data{b}" for b in range(15, -1, -1)] + [f"care{b}" for b in range(15, -1, -1)] + ["iref"]
            + [f"match{b}" for b in range(15, -1, -1)] + [f"rx{b}" for b in range(15, -1, -1)]
            + [f"ry{b}" for b in range(15, -1, -1)] + ["supply", "0"])
    lines.append("xdut " + " ".join(pins) + " yamtac_row15")
    lines += ["", ".control", "save v(done) v(result_fail) v(result_code3) v(result_code2) v(result_code1) v(result_code0)",
              f"tran 50p {stop}n",
              "let last = length(time) - 1",
              "let t_end = time[last]",
              'echo "end_ns = $&t_end"']
    for name in ("done", "result_fail", "result_code3", "result_code2", "result_code1", "result_code0"):
        lines += [f"let {name}_v = v({name})[last]", f'echo "{name}_v = $&{name}_v"']
    lines += [".endc"]
    return "\n".join(lines)


def logic(text, name, vdd):
    level = value(text, name)
    if 0.3 * vdd < level < 0.7 * vdd:
        raise BenchError(f"{name} is {level:.3f} V, neither 0 nor 1")
    return int(level > 0.5 * vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # weak cell and the row that holds it
    row = subcircuit((ROOT / "spice" / "row.spice").read_text(), "tcam_row")
    weak_row = re.sub(r"(?m)^(x15 .*) tcam_cell$", r"\1 tcam_cell_weak", row)
    weak_row = weak_row.replace(".subckt tcam_row ", ".subckt tcam_row_weak ").replace(".ends tcam_row", ".ends tcam_row_weak")
    if weak_row.count("tcam_cell_weak") != 1:
        raise BenchError("row 15's far cell was not found in tcam_row")
    (folder / "weak.spice").write_text(weak_cell(netlist) + "\n\n" + weak_row + "\n")

    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "screen.vvp"), str(ROOT / "rtl" / "screen_ctrl.sv"),
                    str(ROOT / "benches" / "screen_cosim.v")], check=True)

    # 1. co-simulation
    body = re.sub(r"(?m)^(xdut .*) yamtac_row15$", r"\1 yamtac_row15_weak", cosim_body(vdd))
    text = run(folder, "cosim", body + "\n" + weak_macro())
    if logic(text, "done_v", vdd) != 1:
        raise BenchError("the controller never finished")
    fail = logic(text, "result_fail_v", vdd)
    code = sum(logic(text, f"result_code{b}_v", vdd) << b for b in range(4))
    reported = code if fail else screen.NONE

    # 2. critical width of the same weak cell, in a copy of the write deck that holds it
    (folder / "weak_deck.spice").write_text(weak_deck())
    text = run(folder, "bisect", "\n.include weak.spice\n" + deck_body(
        ROOT / "benches" / "write_margin.sp", [(r"(?m)^\.include \S*/spice/write_deck\.spice$", ".include weak_deck.spice")]))
    critical = value(text, "tcrit_ps")

    # 3. code widths at the far cell's word-line pin
    run(folder, "widths", deck_body(ROOT / "benches" / "pulse.sp"))
    widths = pulse.measure(folder / pulse.DATA_FILE)

    implied = screen.first_failing_code(critical, widths, START_CODE)
    print(f"code_error_steps = {abs(reported - implied)}")
    print(f"reported_code = {reported}")
    print(f"implied_code = {implied}")
    print(f"tcrit_ps = {critical:.1f}")


def weak_deck():
    """The write deck whose far cell is the weak one, with its own includes made absolute."""
    path = ROOT / "spice" / "write_deck.spice"
    text, includes = absolute_includes(path.read_text(), path.parent)
    text, cells = re.subn(r"(?m)^(xcell .*) tcam_cell$", r"\1 tcam_cell_weak", text)
    if includes != 1 or cells != 1:
        raise BenchError("the write deck's include or far cell was not found")
    return text


def weak_macro():
    """yamtac_row15_weak: the row-15 macro whose row 15 holds the weak cell."""
    text = (ROOT / "spice" / "row15.spice").read_text()
    text = subcircuit(text, "yamtac_row15")
    text = text.replace(".subckt yamtac_row15 ", ".subckt yamtac_row15_weak ").replace(".ends yamtac_row15", ".ends yamtac_row15_weak")
    text, count = re.subn(r"(?m)^(xrow15 (?:.*\n\+)*.*) tcam_row$", r"\1 tcam_row_weak", text)
    if count != 1:
        raise BenchError("row 15 was not found in yamtac_row15")
    return text


if __name__ == "__main__":
    try:
        main()
    except (BenchError, pulse.PulseDataError, ValueError, subprocess.CalledProcessError) as error:
        print(f"screen bench failed: {error}", file=sys.stderr)
        sys.exit(1)
