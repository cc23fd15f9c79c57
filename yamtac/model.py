"""Write and read failure model of tcam_cell, fitted from the write deck."""

import math
import os
import random
import re
import sys
from pathlib import Path

from yamtac import cell_bench
from yamtac.decks import BenchError, deck_body, run

ROOT = Path.cwd()

# roles in the frame of a falling node: its access device, pull-up and pull-down, then the
# rising node's
ROLES = ("access", "access_b", "pull_up", "pull_up_b", "pull_down", "pull_down_b")
HALVES = ("x", "y")
DIRECTIONS = ("rise", "fall")
DEVICES = tuple(f"XM{kind}{half.upper()}{suffix}" for half in HALVES for kind in "PNA" for suffix in ("", "B"))


def sigma_v(device):
    """Threshold sigma of a cell device in volts (the Y half's devices are sized as the X half's)."""
    return cell_bench.SIGMA_V[device.replace("Y", "X", 1) if device[3] == "Y" else device]


def frame(half, direction):
    """The device that plays each role when the half's node rises or falls."""
    node, other = ("", "B") if direction == "fall" else ("B", "")
    h = half.upper()
    return {"access": f"XMA{h}{node}", "access_b": f"XMA{h}{other}",
            "pull_up": f"XMP{h}{node}", "pull_up_b": f"XMP{h}{other}",
            "pull_down": f"XMN{h}{node}", "pull_down_b": f"XMN{h}{other}"}


def roles(shifts, half, direction):
    """Role shifts in sigma for one half and direction, from device shifts in sigma."""
    devices = frame(half, direction)
    return [shifts.get(devices[role], 0.0) for role in ROLES]


def write_directions(written_one):
    """(half, direction) of both halves in a write: a one raises X and lowers Y."""
    return (("x", "rise"), ("y", "fall")) if written_one else (("x", "fall"), ("y", "rise"))


# Point table of the write deck

STEP_SIGMA = 2.0
RESOLUTION_PS = 2.0
# The access device's three widths set the pole, whose curvature 2 ps of noise would move.
FINE_RESOLUTION_PS = 0.5

JUDGE = {"x": 1, "y": 2, "both": 3}
TABLE_VECTORS = len(DEVICES) + 4


class Point:
    """One bisection: device shifts in sigma, the write, the halves judged and a first guess."""

    def __init__(self, shifts, written_one, judge, guess_ps, resolution_ps=RESOLUTION_PS):
        unknown = set(shifts) - set(DEVICES)
        if unknown:
            raise BenchError(f"no cell device {sorted(unknown)}")
        self.shifts = dict(shifts)
        self.written_one = bool(written_one)
        self.judge = judge
        self.guess_ps = guess_ps
        self.resolution_ps = resolution_ps


def point_table(points, lag_ps):
    ordered = sorted(range(len(points)), key=lambda index: points[index].written_one)
    lines = []
    for device in DEVICES:
        volts = [points[index].shifts.get(device, 0.0) * sigma_v(device) for index in ordered]
        lines.append(f"compose shift_{device.lower()} values " + " ".join(f"({v:.5f})" for v in volts))
    lines.append("compose judge values " + " ".join(str(JUDGE[points[index].judge]) for index in ordered))
    lines.append("compose guess values " + " ".join(f"({points[index].guess_ps:.1f}p)" for index in ordered))
    lines.append("compose written_one values " + " ".join(str(int(points[index].written_one)) for index in ordered))
    lines.append("compose resolution values " + " ".join(f"({points[index].resolution_ps:g})" for index in ordered))
    lines.append(f"let lag = {lag_ps:.0f}p")
    return "\n".join(lines), ordered


def model_cell(netlist):
    """tcam_cell_model: the cell with a zero DC source in series with every write device's gate."""
    return cell_bench.shifted_cell(netlist, "tcam_cell_model", {device: 0.0 for device in DEVICES})


def check_table(text, expected, deck):
    """A deck's summed vector lengths, which a joined entry would shorten."""
    lengths = re.findall(r"(?m)^table_length (\S+)\s*$", text)
    if not lengths or float(lengths[-1]) != expected:
        raise BenchError(f"the {deck} deck's point table holds {lengths[-1] if lengths else 'no'} entries, not {expected}")


def parse_points(text, count):
    """Critical widths in ps of each point in table order (the middle of its final bracket), and
    the SEL-to-word-line lag that each ended with. A point without a closed bracket fails.
    """
    check_table(text, TABLE_VECTORS * count, "write")
    found = {}
    for match in re.finditer(r"(?m)^point (\S+) pass_ps (\S+) fail_ps (\S+) trials (\S+) lag_ps (\S+)\s*$", text):
        try:
            index, passed, failed, lag = int(float(match[1])), float(match[2]), float(match[3]), float(match[5])
        except ValueError:
            raise BenchError(f"garbled point line: {match[0]!r}") from None
        found[index] = (passed, failed, lag)
    widths, lags = [], []
    for index in range(count):
        if index not in found:
            raise BenchError(f"point {index} was not printed")
        passed, failed, lag = found[index]
        if not passed > 0:
            raise BenchError(f"point {index} never wrote, even at the widest pulse")
        if not 0 < failed < passed:
            raise BenchError(f"point {index} has no failing trial below its passing one")
        widths.append(0.5 * (passed + failed))
        lags.append(lag)
    return widths, lags


def bisect_points(folder, name, netlist, points, lag_ps):
    """Run the write deck once over the points: widths in ps in the points' own order, code 10's width,
    and the lag of the first point in the table."""
    (folder / "model_cell.spice").write_text(model_cell(netlist) + "\n\n" + cell_bench.write_deck("tcam_cell_model"))
    table, ordered = point_table(points, lag_ps)
    body = deck_body(ROOT / "benches" / "model_write.sp",
                     [(r"(?m)^\.include \S*/benches/model_cell\.spice$", ".include model_cell.spice"),
                      (r"(?ms)^\* point table\n.*?^\* end of point table$", table.replace("\\", "\\\\"))])
    text = run(folder, name, body)
    widths, lags = parse_points(text, len(points))
    result = [0.0] * len(points)
    for position, index in enumerate(ordered):
        result[index] = widths[position]
    code10 = re.findall(r"(?m)^code10_ps = (\S+)", text)
    if not code10:
        raise BenchError("code 10's width was not printed")
    return result, float(code10[-1]), lags[0]


# Write model


class WriteModel:
    """Critical width of a half in the frame of its falling node.

    The shifts of the six devices (in sigma, roles as in ROLES) add up to a write margin
    m = sum(a_i r_i + b_i r_i^2), in units of the access device's sigma, and

        T_fall = t0 + scale / (pole - m)

    so the width grows without bound as the margin reaches the pole, where the cell no longer
    writes. Where the access device shows no curvature, T_fall = nominal + slope * m instead.
    The rising node's width is T_fall of the swapped frame times rise_ratio.
    """

    def __init__(self, nominal_ps, t0_ps, pole, scale_ps, slope_ps, linear, quadratic, rise_ratio):
        self.nominal_ps = nominal_ps
        self.t0_ps = t0_ps
        self.pole = pole
        self.scale_ps = scale_ps
        self.slope_ps = slope_ps
        self.linear = dict(linear)
        self.quadratic = dict(quadratic)
        self.rise_ratio = rise_ratio

    def margin(self, role_shifts):
        return sum(self.linear[role] * r + self.quadratic[role] * r * r for role, r in zip(ROLES, role_shifts))

    def fall_from_margin(self, margin):
        if self.pole is None:
            return self.nominal_ps + self.slope_ps * margin
        if margin >= self.pole:
            return math.inf
        return self.t0_ps + self.scale_ps / (self.pole - margin)

    def margin_from_fall(self, width_ps):
        """The margin at which T_fall equals width_ps (the failure threshold at that width)."""
        if self.pole is None:
            return (width_ps - self.nominal_ps) / self.slope_ps
        if width_ps <= self.t0_ps:
            return -math.inf
        return self.pole - self.scale_ps / (width_ps - self.t0_ps)

    def ratio(self, direction):
        return self.rise_ratio if direction == "rise" else 1.0

    def half_ps(self, shifts, half, direction):
        return self.ratio(direction) * self.fall_from_margin(self.margin(roles(shifts, half, direction)))

    def cell_ps(self, shifts, written_one):
        """A write's critical width: the slower of the two halves that it flips."""
        return max(self.half_ps(shifts, half, direction) for half, direction in write_directions(written_one))


def fit(nominal_ps, shifted_ps, rise_nominal_ps, step=STEP_SIGMA, resolution_ps=RESOLUTION_PS):
    """WriteModel from the falling node's widths: nominal, and {role: (at +step, at -step)}."""
    for role in ROLES:
        if role not in shifted_ps:
            raise ValueError(f"no widths for role {role}")
    for width in [nominal_ps, rise_nominal_ps] + [w for pair in shifted_ps.values() for w in pair]:
        if not math.isfinite(width) or width <= 0:
            raise ValueError(f"critical width {width!r} is not a positive number")
    plus, minus = shifted_ps["access"]
    if not minus < nominal_ps < plus:
        raise ValueError(f"the access device's widths {minus}, {nominal_ps}, {plus} do not rise with its threshold")
    curvature = plus + minus - 2 * nominal_ps

    # access device: a pole through its three widths, with a_access = 1
    if curvature > 0:
        t0 = (2 * minus * plus - nominal_ps * (minus + plus)) / curvature
        pole = step * (plus - t0) / (plus - nominal_ps)
        scale = (nominal_ps - t0) * pole
        slope = None
    else:
        t0 = pole = scale = None
        slope = (plus - minus) / (2 * step)
    linear = {role: float(role == "access") for role in ROLES}
    model = WriteModel(nominal_ps, t0, pole, scale, slope, linear, {role: 0.0 for role in ROLES},
                       rise_nominal_ps / nominal_ps)

    # other devices: their widths read as margins; a quadratic term only where the second
    # difference is larger than the bisection can resolve
    for role in ROLES[1:]:
        plus, minus = shifted_ps[role]
        up, down = model.margin_from_fall(plus), model.margin_from_fall(minus)
        if not (math.isfinite(up) and math.isfinite(down)):
            raise ValueError(f"role {role}: widths {plus}, {minus} lie below the model's floor")
        model.linear[role] = (up - down) / (2 * step)
        if abs(plus + minus - 2 * nominal_ps) > 2 * resolution_ps:
            model.quadratic[role] = (up + down) / (2 * step * step)
    return model


# Failure rate by importance sampling

def half_functions():
    """Every (half, direction) of a cell; a cell fails when any of them fails."""
    return [(half, direction) for half in HALVES for direction in DIRECTIONS]


def device_vector(values):
    return dict(zip(DEVICES, values))


def margin_gradient(model, half, direction, point):
    """d margin / d device shift (sigma units) at point, a list in DEVICES order."""
    devices = frame(half, direction)
    gradient = [0.0] * len(DEVICES)
    for role in ROLES:
        index = DEVICES.index(devices[role])
        gradient[index] = model.linear[role] + 2 * model.quadratic[role] * point[index]
    return gradient


def most_probable_point(model, half, direction, threshold, iterations=50):
    """The nearest point in sigma space where the half's margin reaches threshold (HL-RF)."""
    point = [0.0] * len(DEVICES)
    for _ in range(iterations):
        value = model.margin(roles(device_vector(point), half, direction)) - threshold
        gradient = margin_gradient(model, half, direction, point)
        norm2 = sum(g * g for g in gradient)
        if norm2 == 0:
            return None
        scale = (sum(g * p for g, p in zip(gradient, point)) - value) / norm2
        point = [scale * g for g in gradient]
    return point


def failure_probability(model, width_ps, samples=20000, seed=1):
    """Probability that a cell fails a write of either kind at width_ps, and the nearest failing point.

    Samples come from a mixture of unit normals centred on each half's most probable failure
    point, weighted by the ratio of the standard normal density to the mixture's.
    """
    thresholds = {(half, direction): model.margin_from_fall(width_ps / model.ratio(direction))
                  for half, direction in half_functions()}
    if any(t == -math.inf for t in thresholds.values()):
        return 1.0, 0.0
    centres = []
    for (half, direction), threshold in thresholds.items():
        point = most_probable_point(model, half, direction, threshold)
        if point is not None:
            centres.append(point)
    if not centres:
        return 0.0, math.inf
    beta = min(math.sqrt(sum(p * p for p in point)) for point in centres)
    generator = random.Random(seed)
    log_weights = []
    for _ in range(samples):
        centre = centres[generator.randrange(len(centres))]
        point = [c + generator.gauss(0.0, 1.0) for c in centre]
        shifts = device_vector(point)
        if not any(model.margin(roles(shifts, half, direction)) >= threshold
                   for (half, direction), threshold in thresholds.items()):
            continue
        # weight = 1 / mean_j exp(c_j.p - |c_j|^2 / 2), in logs: far tails overflow otherwise
        exponents = [sum(c * p for c, p in zip(other, point)) - 0.5 * sum(c * c for c in other) for other in centres]
        log_weights.append(math.log(len(centres)) - log_sum_exp(exponents))
    if not log_weights:
        return 0.0, beta
    return math.exp(log_sum_exp(log_weights) - math.log(samples)), beta


def log_sum_exp(values):
    top = max(values)
    return top + math.log(sum(math.exp(v - top) for v in values))


def from_figures(figures):
    """The WriteModel that the bench printed, from its {name: value} figures."""
    try:
        linear = {role: figures[f"a_{role}"] for role in ROLES}
        quadratic = {role: figures.get(f"b_{role}", 0.0) for role in ROLES}
        if "pole_sigma" in figures:
            return WriteModel(figures["nominal_fall_ps"], figures["t0_ps"], figures["pole_sigma"], figures["scale_ps"],
                              None, linear, quadratic, figures["rise_ratio"])
        return WriteModel(figures["nominal_fall_ps"], None, None, None, figures["slope_ps"], linear, quadratic,
                          figures["rise_ratio"])
    except KeyError as missing:
        raise BenchError(f"the model bench printed no {missing.args[0]}") from None


def read_figures(text):
    """{name: value} of every 'name = number' line of a bench's output."""
    figures = {}
    for match in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"garbled figure line: {match[0]!r}") from None
    return figures


# Read stress

READ_DEVICES = ("XMAXB", "XMNXB", "XMPX", "XMNX")


def trip_inverter(netlist):
    """trip_inverter: the cell's MPX and MNX with input and output tied, and a shift source on each gate."""
    cell = cell_bench.cell_lines(netlist, "tcam_cell")
    lines = [".subckt trip_inverter TRIP VDD VSS"]
    for device in ("XMPX", "XMNX"):
        words = cell[cell_bench.find_device(cell, device)].split()
        inner = f"gate_{device.lower()}"
        words[cell_bench.terminal(words, "X")], words[2] = "TRIP", inner
        lines.append(cell_bench.gate_source(device, "TRIP", inner, 0.0))
        lines.append(" ".join(words))
    lines.append(".ends trip_inverter")
    return "\n".join(lines)


def read_points():
    """Nominal, then each pair (low node's access or pull-down, trip inverter's pull-up or pull-down) at +-2 sigma."""
    points = [dict.fromkeys(READ_DEVICES, 0.0)]
    for bump_device, trip_device in (("XMAXB", "XMPX"), ("XMNXB", "XMNX")):
        for sign in (1, -1):
            shifts = dict.fromkeys(READ_DEVICES, 0.0)
            shifts[bump_device] = shifts[trip_device] = sign * STEP_SIGMA
            points.append(shifts)
    return points


def parse_reads(text, count):
    check_table(text, len(READ_DEVICES) * count, "read")
    found = {}
    for match in re.finditer(r"(?m)^read (\S+) bump_mv (\S+) trip_mv (\S+) width_ps (\S+)\s*$", text):
        try:
            found[int(float(match[1]))] = tuple(float(match[i]) for i in (2, 3, 4))
        except ValueError:
            raise BenchError(f"garbled read line: {match[0]!r}") from None
    if sorted(found) != list(range(count)):
        raise BenchError(f"read points {sorted(found)} printed, expected {count}")
    return [found[index] for index in range(count)]


def read_margin(reads, step=STEP_SIGMA):
    """Trip point less bump (mV) at nominal, its sigma from the four devices, and the flip rate per cell.

    Either half's low node can flip, so a cell flips at twice the rate of one node.
    """
    (bump, trip, _), up_one, down_one, up_two, down_two = reads
    slopes = [(up_one[0] - down_one[0]) / (2 * step), (up_one[1] - down_one[1]) / (2 * step),
              (up_two[0] - down_two[0]) / (2 * step), (up_two[1] - down_two[1]) / (2 * step)]
    margin = trip - bump
    spread = math.sqrt(sum(s * s for s in slopes))
    if spread <= 0:
        raise ValueError("the read margin does not move with any device")
    beta = margin / spread
    return margin, spread, beta, math.erfc(beta / math.sqrt(2))


def read_stress(folder, netlist):
    (folder / "trip_inverter.spice").write_text(trip_inverter(netlist))
    points = read_points()
    table = "\n".join(f"compose shift_{device.lower()} values "
                      + " ".join(f"({p[device] * sigma_v(device):.5f})" for p in points) for device in READ_DEVICES)
    body = deck_body(ROOT / "benches" / "model_read.sp",
                     [(r"(?m)^\.include \S*/benches/model_cell\.spice$", ".include model_cell.spice"),
                      (r"(?m)^\.include \S*/benches/trip_inverter\.spice$", ".include trip_inverter.spice"),
                      (r"(?ms)^\* point table\n.*?^\* end of point table$", table)])
    reads = parse_reads(run(folder, "model_read", body), len(points))
    return read_margin(reads), reads[0]


# Bench

# first guesses at each corner: the nominal cell's critical width and the SEL-to-word-line lag
GUESS_PS = {"tt": (116, 226), "ss_cold": (160, 335), "ff_hot": (97, 178), "sf_cold": (112, 308),
            "fs_hot": (158, 207)}
HELD_OUT_SEEDS = (7, 8)


def fit_points(guess_ps):
    """Nominal falling node, each role at +-STEP_SIGMA (guess 0: start at the nominal width), rising node."""
    points = [Point({}, False, "x", guess_ps, FINE_RESOLUTION_PS)]
    keys = []
    for role in ROLES:
        device = frame("x", "fall")[role]
        for sign in (1, -1):
            if role == "access":
                point = Point({device: sign * STEP_SIGMA}, False, "x", (1 + 0.12 * sign) * guess_ps, FINE_RESOLUTION_PS)
            else:
                point = Point({device: sign * STEP_SIGMA}, False, "x", 0)
            points.append(point)
            keys.append((role, sign))
    points.append(Point({}, True, "x", 0, FINE_RESOLUTION_PS))
    return points, keys


def fitted(widths, keys):
    shifted = {}
    for (role, sign), width in zip(keys, widths[1:-1]):
        plus, minus = shifted.get(role, (None, None))
        shifted[role] = (width, minus) if sign > 0 else (plus, width)
    return fit(widths[0], shifted, widths[-1])


def worst_point(model, radius):
    """The shift at radius sigma that lengthens some half's write most, and that write."""
    best = None
    for half, direction in half_functions():
        gradient = margin_gradient(model, half, direction, [0.0] * len(DEVICES))
        norm = math.sqrt(sum(g * g for g in gradient))
        point = [radius * g / norm for g in gradient]
        width = model.half_ps(device_vector(point), half, direction)
        if best is None or width > best[0]:
            best = (width, device_vector(point), (half, direction) in write_directions(True))
    return best[1], best[2]


def held_out_points(model):
    """Cell shifts that the fit never used, each judged as the specification judges a write."""
    cases = [worst_point(model, 4.0),
             ({"XMAY": 3.0, "XMPY": -1.5, "XMNYB": -1.0}, True),
             ({"XMAXB": 3.0, "XMPXB": -1.0, "XMNX": -1.0}, True),
             ({"XMAX": -3.0, "XMAYB": -3.0}, False)]
    for seed in HELD_OUT_SEEDS:
        generator = random.Random(seed)
        cases.append(({device: 1.5 * generator.gauss(0.0, 1.0) for device in DEVICES}, seed % 2 == 0))
    return [Point(shifts, one, "both", model.cell_ps(shifts, one)) for shifts, one in cases]


def error_pct(predicted, measured):
    """Worst relative error in percent of the model over the held-out points."""
    if len(predicted) != len(measured) or not measured:
        raise ValueError("held-out widths and predictions do not pair up")
    worst = 0.0
    for model_ps, transistor_ps in zip(predicted, measured):
        if not (math.isfinite(transistor_ps) and transistor_ps > 0):
            raise ValueError(f"transistor width {transistor_ps!r} is not a positive number")
        worst = max(worst, abs(model_ps - transistor_ps) / transistor_ps * 100)
    return worst


def corner_model(folder, netlist, corner):
    guess, lag = GUESS_PS.get(corner, GUESS_PS["tt"])
    points, keys = fit_points(guess)
    widths, code10, lag = bisect_points(folder, "model_fit", netlist, points, lag)
    return fitted(widths, keys), code10, len(points), lag


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    corner = os.environ["SIGNOFF_CORNER"]
    model, code10, fit_count, lag = corner_model(folder, netlist, corner)

    # held-out points, predicted before they are simulated
    points = held_out_points(model)
    predicted = [point.guess_ps for point in points]
    if not all(math.isfinite(p) for p in predicted):
        raise BenchError("the model gives no finite width at a held-out point")
    # the nominal cell's lag, so the first trial of each point lands near its prediction
    measured, _, _ = bisect_points(folder, "model_held_out", netlist, points, lag)

    fail, beta = failure_probability(model, code10)
    (margin, spread, _, flip), (bump, trip, read_width) = read_stress(folder, netlist)
    print(f"tcrit_error_pct = {error_pct(predicted, measured):.2f}")
    print(f"write_fail_ppm = {fail * 1e6:.3g}")
    print(f"write_fail_sigma = {beta:.2f}")
    print(f"default_ps = {code10:.1f}")
    print(f"nominal_fall_ps = {model.nominal_ps:.1f}")
    print(f"rise_ratio = {model.rise_ratio:.4f}")
    if model.pole is not None:
        print(f"t0_ps = {model.t0_ps:.2f}")
        print(f"pole_sigma = {model.pole:.3f}")
        print(f"scale_ps = {model.scale_ps:.2f}")
    else:
        print(f"slope_ps = {model.slope_ps:.3f}")
    for role in ROLES:
        print(f"a_{role} = {model.linear[role]:.4f}")
        if model.quadratic[role]:
            print(f"b_{role} = {model.quadratic[role]:.4f}")
    for index, (model_ps, transistor_ps) in enumerate(zip(predicted, measured)):
        print(f"held_out_{index}_ps = {transistor_ps:.1f}")
        print(f"held_out_{index}_model_ps = {model_ps:.1f}")
    print(f"read_bump_mv = {bump:.1f}")
    print(f"read_trip_mv = {trip:.1f}")
    print(f"read_margin_mv = {margin:.1f}")
    print(f"read_margin_sigma_mv = {spread:.1f}")
    print(f"read_flip_ppm = {flip * 1e6:.3g}")
    print(f"read_ps = {read_width:.1f}")
    print(f"bisections = {fit_count + len(points)}")


# Screen against the model

SCREEN_SEED = 2026
SCREEN_START_CODE = 15
SCREEN_LIMIT_CODE = 2
# a half that never writes stands at a width longer than any code
STUCK_PS = 1e5
CELL_ORDER = (("x", "rise"), ("x", "fall"), ("y", "rise"), ("y", "fall"))

# Planted cells (row, bit, device, shift in sigma): three weak rows, one beyond the pole,
# which fails at the start code, and row 9 with every access device strong, which never fails.
PLANTED = ((3, 6, "XMAX", 8.0), (7, 11, "XMAYB", 10.0), (11, 2, "XMAXB", 9.0), (13, 9, "XMAY", 40.0))
STRONG_ROW = 9


def screen_population(seed=SCREEN_SEED):
    """Device shifts in sigma and the starting (X, Y) of every cell of the 16 rows."""
    generator = random.Random(seed)
    shifts = [[{device: generator.gauss(0.0, 1.0) for device in DEVICES} for _ in range(16)] for _ in range(16)]
    initial = [[(generator.randrange(2), generator.randrange(2)) for _ in range(16)] for _ in range(16)]
    for bit in range(16):
        shifts[STRONG_ROW][bit] = {device: -1.5 if device[2] == "A" else 0.0 for device in DEVICES}
    for row, bit, device, sigma in PLANTED:
        shifts[row][bit][device] = sigma
    return shifts, initial


def critical_table(model, shifts):
    """critical_ps[row][bit]: X rising, X falling, Y rising and Y falling, in ps."""
    table = []
    for row in shifts:
        table.append([[min(model.half_ps(cell, half, direction), STUCK_PS) for half, direction in CELL_ORDER]
                      for cell in row])
    return table


def row_mismatches(reported, expected):
    if len(reported) != 16 or len(expected) != 16:
        raise ValueError("a screen gives 16 rows")
    return sum(1 for got, want in zip(reported, expected) if got != want)


def screen_bench():
    from yamtac import controller_bench

    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    model = corner_model(folder, netlist, os.environ["SIGNOFF_CORNER"])[0]
    widths = cell_bench.code_widths(folder, float(os.environ["SIGNOFF_VDD"]))
    shifts, initial = screen_population()
    critical = critical_table(model, shifts)
    rows, summary = controller_bench.screen(folder / "screen", critical, initial, widths,
                                            SCREEN_START_CODE, SCREEN_LIMIT_CODE)
    if not all(row.valid for row in rows):
        raise BenchError("the controller left a row without a result")
    expected = controller_bench.expected(critical, widths, SCREEN_START_CODE)
    reported = [row.code for row in rows]
    over_limit = any(code >= SCREEN_LIMIT_CODE for code in expected)
    print(f"row_mismatches = {row_mismatches(reported, expected)}")
    print(f"summary_errors = {int(summary != over_limit)}")
    print(f"failing_rows = {sum(code >= 0 for code in expected)}")
    for row, (got, want) in enumerate(zip(reported, expected)):
        print(f"row_{row:02d}_model_code = {want}")
        print(f"row_{row:02d}_reported_code = {got}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["bench"]:
            bench()
        elif sys.argv[1:] == ["screen"]:
            screen_bench()
        else:
            raise BenchError("usage: python3 -m yamtac.model bench|screen")
    except (BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
