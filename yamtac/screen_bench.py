"""Screen bench: screen_ctrl in Icarus against row 15 with one weak cell, at one corner.

The controller's reported code is compared with the code that the weak cell's own critical
width implies, from that width and every code's width at the far cell's word-line pin as the
co-simulation applied it.
"""

import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

from yamtac import cell_bench, flow, pulse, screen
from yamtac.decks import BenchError, deck_body, run, subcircuit, value

# Defect case: a resistive bitline contact on the X access device. The re-centred cell
# writes against its pull-up, so the critical width climbs steeply toward a resistance at
# which the cell no longer writes, and that resistance moves with the corner. The contact
# is sized for each corner to put the critical width between codes 5 and 6.
DEFECT_DEVICE = "XMAX"
DEFECT_OHMS = {"tt": 5450, "ss_cold": 6500, "ff_hot": 4300}

# Below the default code to keep the co-simulation short. It must stay at least two codes
# above every case's implied code (5 at most, the defect case), as the runs from code 10
# recorded in the screen bench's document show, and it never follows this bench's bisection.
START_CODE = 7
PERIOD_NS = 5.0
HIGH_NS = 3.5
RESET_CYCLES = 1
# start's sample and edge, the preset write, four cycles a code, the check and record of
# the last read, and a margin
MAX_CYCLES = 2 + 1 + 4 * (START_CODE + 1) + 2 + 4

# controller outputs that only the bench reads, so they need no kit buffer
OBSERVED = ["done", "result_valid", "result_fail", "result_code3", "result_code2", "result_code1", "result_code0", "finished"]

# what the co-simulation writes out to time each write pulse at the far cell
COSIM_DATA = "screen_wl.txt"
PROBES = ["xdut.xrow15.wl15", "xdut.trig", "write", "test", "code3", "code2", "code1", "code0"]

ROOT = Path.cwd()


def weak_cell(netlist, case, defect_ohms=None):
    """tcam_cell_weak: the cell with the case's fault.

    weak: the sensitivity run's weak device shifted by 4 sigma.
    defect: a resistor between the access device's drain and the bitline (a resistive contact).
    """
    if case == "weak":
        shift = 4 * cell_bench.WEAK_SIGN * cell_bench.SIGMA_V[cell_bench.WEAK_DEVICE]
        return cell_bench.shifted_cell(netlist, "tcam_cell_weak", {cell_bench.WEAK_DEVICE: shift})
    lines = cell_bench.cell_lines(netlist, "tcam_cell_weak")
    index = cell_bench.find_device(lines, DEFECT_DEVICE)
    words = lines[index].split()
    position = cell_bench.terminal(words, "BLX")
    bitline, words[position] = words[position], "drain_contact"
    lines[index] = " ".join(words)
    lines.insert(index, f"rdefect {bitline} drain_contact {defect_ohms:.0f}")
    return "\n".join(lines)


def cosim_body(vdd, output_delay_ns):
    """The controller on the macro's pins, through bridges and kit buffers."""
    stop = (RESET_CYCLES + MAX_CYCLES + 1) * PERIOD_NS
    low = PERIOD_NS - HIGH_NS
    rows = f"{ROOT}/spice"
    outputs = (["search", "write", "read", "test"] + [f"code{b}" for b in (3, 2, 1, 0)]
               + [f"addr{b}" for b in (3, 2, 1, 0)] + [f"data{b}" for b in range(15, -1, -1)]
               + [f"care{b}" for b in range(15, -1, -1)] + ["done", "result_valid", "result_fail"]
               + [f"result_code{b}" for b in (3, 2, 1, 0)] + ["finished"])
    inputs = ["clk", "rst_n", "start"] + [f"rx{b}" for b in range(15, -1, -1)] + [f"ry{b}" for b in range(15, -1, -1)]
    lines = [f".include {rows}/write15.spice", f".include {rows}/row.spice", f".include {rows}/control.spice",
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
             f".model controller d_cosim simulation=\"ivlng\" sim_args=[\"./screen.vvp\"] delay={output_delay_ns:.3f}n",
             "ain [" + " ".join(inputs) + "] [" + " ".join(f"{n}_d" for n in inputs) + "] to_logic",
             "actl [" + " ".join(f"{n}_d" for n in inputs) + "] [" + " ".join(f"{n}_q" for n in outputs) + "] controller",
             "aout [" + " ".join(f"{n}_q" for n in outputs) + "] ["
             + " ".join(n if n in OBSERVED else f"{n}_a" for n in outputs) + "] to_analog", ""]
    for name in outputs:
        if name not in OBSERVED:
            lines.append(f"xb{name} {name}_a 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    pins = (["clk", "search", "write", "read", "test"] + [f"code{b}" for b in (3, 2, 1, 0)]
            + [f"addr{b}" for b in (3, 2, 1, 0)]
            + [f"data{b}" for b in range(15, -1, -1)] + [f"care{b}" for b in range(15, -1, -1)] + ["iref"]
            + [f"rx{b}" for b in range(15, -1, -1)] + [f"ry{b}" for b in range(15, -1, -1)] + ["supply", "0"])
    lines.append("xdut " + " ".join(pins) + " yamtac_write15")
    probes = " ".join(f"v({name})" for name in PROBES)
    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(f"v({name})" for name in OBSERVED) + " " + probes,
              # the run ends once the controller is done, or at the longest screen's end
              f"stop when v(finished) > {0.5 * vdd:.3f}",
              # Keep ngspice's trtol of 1 for XSPICE circuits and the 50 ps step. Either one relaxed
              # changed a code (see the failure note on the co-simulation's time step).
              f"tran 50p {stop}n",
              f"wrdata {COSIM_DATA} {probes}",
              "let last = length(time) - 1",
              "let t_end = time[last]",
              'echo "end_ns = $&t_end"']
    for name in ("done", "result_valid", "result_fail", "result_code3", "result_code2", "result_code1", "result_code0"):
        lines += [f"let {name}_v = v({name})[last]", f'echo "{name}_v = $&{name}_v"']
    lines += [".endc"]
    return "\n".join(lines)


def logic(text, name, vdd):
    return pin_level(value(text, name), name, vdd)


def controller_report(text, vdd):
    """The code that the controller reported for row 15 at the end of the run, or NONE."""
    if logic(text, "done_v", vdd) != 1:
        raise BenchError("the controller never finished")
    if logic(text, "result_valid_v", vdd) != 1:
        raise BenchError("the controller finished without a result for row 15")
    code = sum(logic(text, f"result_code{bit}_v", vdd) << bit for bit in range(4))
    return code if logic(text, "result_fail_v", vdd) else screen.NONE


def main(case):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # weak cell and the row that holds it
    row = subcircuit((ROOT / "spice" / "row.spice").read_text(), "tcam_row")
    weak_row = re.sub(r"(?m)^(x15 .*) tcam_cell$", r"\1 tcam_cell_weak", row)
    weak_row = weak_row.replace(".subckt tcam_row ", ".subckt tcam_row_weak ").replace(".ends tcam_row", ".ends tcam_row_weak")
    if weak_row.count("tcam_cell_weak") != 1:
        raise BenchError("row 15's far cell was not found in tcam_row")
    ohms = None
    if case == "defect":
        corner = os.environ["SIGNOFF_CORNER"]
        if corner not in DEFECT_OHMS:
            raise BenchError(f"the defect is not sized for corner {corner}")
        ohms = DEFECT_OHMS[corner]
    cell = weak_cell(netlist, case, ohms)
    (folder / "weak.spice").write_text(cell + "\n\n" + weak_row + "\n")

    compile_controller(folder / "screen.vvp")

    # 1. co-simulation
    # the routed controller's latest CLK-fall-to-output delay at this corner, less the bench
    # buffer that stands for its last stage
    routed = flow.output_delay_ns(os.environ["SIGNOFF_CORNER"])
    delay = flow.cosim_delay_ns(os.environ["SIGNOFF_CORNER"])
    body = re.sub(r"(?m)^(xdut .*) yamtac_write15$", r"\1 yamtac_write15_weak", cosim_body(vdd, delay))
    (folder / COSIM_DATA).unlink(missing_ok=True)
    reported = controller_report(run(folder, "cosim", body + "\n" + weak_macro()), vdd)
    applied = applied_widths(folder / COSIM_DATA, vdd)

    # 2. critical width of the same weak cell, in a copy of the write deck that holds it
    critical = max(cell_bench.critical_widths(folder, "tcam_cell_weak", cell))

    # 3. implied code from the pulses that the co-simulation applied to the weak cell. Only a
    # failure reported at a code whose pulse was no shorter than the critical width leaves the
    # lower codes open, and then every code's width comes from the pulse bench instead.
    implied = screen.first_failing_applied(critical, applied, START_CODE)
    pulse_bench_runs = 0
    if implied is None:
        run(folder, "widths", deck_body(ROOT / "benches" / "pulse.sp"))
        schedule = pulse.screen_schedule()
        widths = pulse.code_widths(schedule, pulse.measure(folder / pulse.DATA_FILE, schedule))
        implied = screen.first_failing_code(critical, widths, START_CODE)
        pulse_bench_runs = 1

    print(f"code_error_steps = {screen.steps_between(reported, implied)}")
    print(f"reported_code = {reported}")
    print(f"implied_code = {implied}")
    print(f"tcrit_ps = {critical:.1f}")
    for code in sorted(applied, reverse=True):
        print(f"applied_{code:02d}_ps = {applied[code]:.1f}")
    print(f"pulse_bench_runs = {pulse_bench_runs}")
    print(f"output_delay_ns = {routed:.3f}")
    print(f"cosim_delay_ns = {delay:.3f}")


def compile_controller(output, extra=()):
    subprocess.run(["iverilog", "-g2012", f"-Pscreen_cosim.START_CODE={START_CODE}", "-o", str(output),
                    str(ROOT / "rtl" / "screen_ctrl.sv"), str(ROOT / "benches" / "screen_cosim.v"), *map(str, extra)],
                   check=True)


def pin_level(level, name, vdd):
    if 0.3 * vdd < level < 0.7 * vdd:
        raise BenchError(f"{name} is {level:.3f} V, neither 0 nor 1")
    return int(level > 0.5 * vdd)


def applied_widths(path, vdd):
    """Mean width in ps of the co-simulation's write pulses at the far cell, by the code on the pins.

    Each TRIG rise opens a window that must hold one word-line pulse. WRITE, TEST and CODE are
    read at the TRIG rise, and a write with TEST low runs at the default code.
    """
    t, vectors = pulse.read_wrdata(path)
    if len(vectors) != len(PROBES):
        raise BenchError(f"{path.name} holds {len(vectors)} vectors, expected {len(PROBES)}")
    wl, trig, write, test, *code = vectors
    level = 0.5 * vdd
    starts = pulse.crossings(t, trig, level, rising=True)
    widths = pulse.pulse_widths(t, wl, trig, level)
    by_code = {}
    for start, width in zip(starts, widths):
        index = min(bisect.bisect_left(t, start), len(t) - 1)
        if not pin_level(write[index], "WRITE at a word-line pulse", vdd):
            continue
        value = pulse.DEFAULT_CODE
        if pin_level(test[index], "TEST at a word-line pulse", vdd):
            value = sum(pin_level(code[3 - bit][index], f"CODE[{bit}] at a word-line pulse", vdd) << bit
                        for bit in range(4))
        by_code.setdefault(value, []).append(width * 1e12)
    if not by_code:
        raise BenchError(f"{path.name} holds no write pulse")
    return {value: sum(found) / len(found) for value, found in by_code.items()}


def weak_macro():
    """yamtac_write15_weak: the write path whose row 15 holds the weak cell."""
    text = subcircuit((ROOT / "spice" / "write15.spice").read_text(), "yamtac_write15")
    text = text.replace(".subckt yamtac_write15 ", ".subckt yamtac_write15_weak ")
    text = text.replace(".ends yamtac_write15", ".ends yamtac_write15_weak")
    text, count = re.subn(r"(?m)^(xrow15 (?:.*\n\+)*.*) tcam_row$", r"\1 tcam_row_weak", text)
    if count != 1:
        raise BenchError("row 15 was not found in yamtac_write15")
    return text


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in ("weak", "defect"):
            raise BenchError("usage: python3 -m yamtac.screen_bench weak|defect")
        main(sys.argv[1])
    except (BenchError, flow.FlowReportError, pulse.PulseDataError, ValueError, subprocess.CalledProcessError) as error:
        print(f"screen bench failed: {error}", file=sys.stderr)
        sys.exit(1)
