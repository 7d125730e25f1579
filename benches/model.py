#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "ldo.va")
LOADSTEP = os.path.join(ROOT, "benches", "loadstep.sp")
TOP = os.path.join(ROOT, "ip", "ldo_top.sp")

sys.path.insert(0, os.path.join(ROOT, "benches"))
from node_span import RawError, read_raw  # noqa: E402

# Parameters that may take either sign
SIGNED = {"vos", "theta", "lambda", "cff"}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s+[a-z]+=\s*\S+)*\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ModelError(Exception):
    pass


# PARSING

def parse_figures(text):
    """Every "name = number" line of an ngspice log (a measure's from=, to= or at= may follow), by name; a value that is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise ModelError(f"figure {name} is not a number: {value!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ModelError(f"figure {name} is not finite: {value!r}")
        figures[name] = number
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return [figures[name] for name in names]


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    if not os.path.exists(path):
        raise ModelError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ModelError(f"{path}: line {number} has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number} is garbled") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise ModelError(f"no column {name} among {', '.join(table)}")


def pwl_values(line):
    """Levels of a pwl source line, in order."""
    match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
    if not match:
        raise ModelError(f"no pwl in {line!r}")
    fields = match.group(1).split()
    if len(fields) < 4 or len(fields) % 2:
        raise ModelError(f"garbled pwl in {line!r}")
    return [spice_number(field) for field in fields[1::2]]


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", text.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subckt(text, name):
    """The .subckt NAME ... .ends block of a netlist, and its port list."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return lines[start:end + 1], fields[2:]
            raise ModelError(f"subckt {name} has no .ends")
    raise ModelError(f"no subckt {name}")


def capacitors_between(lines, first, second):
    """Capacitor and cap_cmim lines of a subckt between two nets, either way round."""
    pair = {first.lower(), second.lower()}
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() not in "cx":
            continue
        if {fields[1].lower(), fields[2].lower()} != pair or fields[1].lower() == fields[2].lower():
            continue
        if fields[0][0].lower() == "c" or fields[3].lower() == "cap_cmim":
            found.append(line)
    return found


# MEASUREMENTS

def crossing(x, y, level):
    """First x where y crosses level, by linear interpolation."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    for index in range(len(y) - 1):
        if y[index] == 0:
            return float(x[index])
        if y[index] * y[index + 1] < 0:
            share = y[index] / (y[index] - y[index + 1])
            return float(x[index] + share * (x[index + 1] - x[index]))
    raise ModelError(f"no crossing of {level:g}")


def phase_lag_crossing(frequency, response, lag):
    """First frequency at which the phase of a complex response has fallen by lag degrees from its first point."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    return math.exp(crossing(np.log(frequency), phase[0] - phase, lag))


def capacitance(frequency, admittance):
    return float(np.imag(admittance) / (2 * math.pi * frequency))


def branch_near_rail(voltage, current, itail, top):
    """Fit current = low - (low + itail)*tanh(voltage/knee) over 0.05 V < voltage < top; returns low and knee.

    This is the output branch with the input off balance, near the rail of the side that
    takes the larger current. Below 0.05 V the buffer conducts backwards, so those points are left out.
    """
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    use = (voltage > 0.05) & (voltage < top)
    if use.sum() < 10:
        raise ModelError("too few points near the rail of the output branch")
    voltage, current = voltage[use], current[use]

    def solve(knee):
        shape = np.tanh(voltage / knee)
        basis = 1.0 - shape
        low = float(np.sum((current + itail * shape) * basis) / np.sum(basis * basis))
        error = current - (low - (low + itail) * shape)
        return float(error @ error), low

    grid = np.exp(np.linspace(math.log(0.01), math.log(1.0), 200))
    errors = [solve(knee)[0] for knee in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ModelError("the knee of the output branch lies outside 0.01 to 1 V")
    left, right = grid[best - 1], grid[best + 1]
    for _ in range(60):
        first = left + 0.382 * (right - left)
        second = left + 0.618 * (right - left)
        if solve(first)[0] < solve(second)[0]:
            right = second
        else:
            left = first
    knee = 0.5 * (left + right)
    return solve(knee)[1], knee


def pass_current(parameters, vsg, vsd, ut):
    """The model's pass-device law, as in model/ldo.va."""
    ispec, vt, nslope, theta, lam = parameters
    scale = 2.0 * nslope * ut
    forward = np.logaddexp(0.0, (vsg - vt) / scale)
    reverse = np.logaddexp(0.0, (vsg - vt - nslope * vsd) / scale)
    drive = scale * forward
    return ispec * (forward ** 2 - reverse ** 2) * (1.0 + lam * vsd) / (1.0 + theta * drive)


def fit_pass(vsg, vsd, current, ut, start):
    """Least squares of log current over the points given, by Levenberg-Marquardt; returns the parameters and the rms error."""
    vsg, vsd, current = (np.asarray(value, float) for value in (vsg, vsd, current))
    if np.any(current <= 0):
        raise ModelError("pass-device fit needs positive currents")
    target = np.log(current)

    def unpack(x):
        return [math.exp(x[0]), x[1], x[2], x[3], x[4]]

    def residual(x):
        model = pass_current(unpack(x), vsg, vsd, ut)
        if np.any(model <= 0) or not np.all(np.isfinite(model)):
            return None
        return np.log(model) - target

    x = np.array([math.log(start[0]), start[1], start[2], start[3], start[4]], float)
    error = residual(x)
    if error is None:
        raise ModelError("pass-device fit starts outside its law")
    damping = 1e-3
    for _ in range(200):
        jacobian = np.empty((len(target), len(x)))
        for index in range(len(x)):
            step = 1e-6 * max(1.0, abs(x[index]))
            probe = x.copy()
            probe[index] += step
            shifted = residual(probe)
            if shifted is None:
                raise ModelError("pass-device fit left its law")
            jacobian[:, index] = (shifted - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e8:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(x + delta)
            if trial is not None and trial @ trial < error @ error:
                x, previous, error = x + delta, error @ error, trial
                damping = max(damping / 3.0, 1e-9)
                improved = True
                break
            damping *= 4.0
        if not improved or previous - error @ error < 1e-12 * previous:
            break
    return unpack(x), float(math.sqrt(error @ error / len(error)))


# RUNS

class Bench:
    def __init__(self, environment):
        try:
            self.corner = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise ModelError(f"environment variable {missing} is not set") from None
        for path in (self.header, self.netlist, MODEL, LOADSTEP, TOP):
            if not os.path.exists(path):
                raise ModelError(f"{path}: missing")
        self.ut = BOLTZMANN * (self.temp + 273.15) / CHARGE
        with open(self.netlist) as handle:
            self.cells = handle.read()
        with open(self.header) as handle:
            header = handle.read()
        match = re.search(r"^\.lib\s+(\S+)/models/", header, re.MULTILINE)
        if not match:
            raise ModelError("the header names no model folder of the kit")
        self.osdi = sorted(os.path.join(match.group(1), "osdi", name)
                           for name in os.listdir(os.path.join(match.group(1), "osdi")) if name.endswith(".osdi"))
        self.seconds = 0.0

    def run(self, name, deck, osdi=()):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\n")
            for path in list(self.osdi) + list(osdi):
                handle.write(f"osdi {path}\n")
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0:
            raise ModelError(f"ngspice run {name} exited with {result.returncode}, see {folder}/run.log")
        for line in log.splitlines():
            if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line or "no such vector" in line:
                raise ModelError(f"ngspice run {name}: {line.strip()}")
        return folder, log

    def deck(self, title, body):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n"


def bench_sources():
    """VREF, the light and the heavy load of the load-step bench, from its own source lines."""
    with open(LOADSTEP) as handle:
        text = handle.read()
    vref = load = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] and fields[0].upper() == "VREFS":
            vref = spice_number(fields[3])
        if fields[:1] and fields[0].upper() == "ILOAD":
            load = pwl_values(line)
    if vref is None or load is None:
        raise ModelError("the load-step bench has no VREFS or ILOAD line")
    positive = [value for value in load if value > 0]
    return vref, min(positive), max(positive)


def divider(bench, vref):
    body = f"""
VOUT vout 0 dc {bench.vdd / 2}
XDIV vout vfb 0 ldo_divider
.control
set wr_singlescale
set wr_vecnames
dc vout 0 {bench.vdd} {bench.vdd / 400}
wrdata divider.txt v(vfb) i(vout)
.endc"""
    folder, _ = bench.run("divider", bench.deck("divider sweep", body))
    table = read_table(os.path.join(folder, "divider.txt"))
    vout = column(table, "v-sweep")
    vfb = column(table, "v(vfb)")
    current = -column(table, "i(vout)")
    setpoint = crossing(vout, vfb, vref)
    flowing = float(np.interp(setpoint, vout, current))
    return {"rtop": (setpoint - vref) / flowing, "rbottom": vref / flowing}, setpoint, flowing


def output_load(bench, vout, vref):
    # The output sees ldo_cout and, in the top, the test block and the logic.
    # The AC analysis starts from where a power-up transient in the same run
    # ends, since Newton and every fallback failed at ff -40 C.
    body = f"""
VIN vin 0 dc {bench.vdd} pwl(0 0 2u {bench.vdd})
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 dc 0.9 pwl(0 0.3 3u 0.3 3.01u 0.9)
REN ens en 1k
VTM0 tm0s 0 0.3
RTM0 tm0s tm0 1k
VTM1 tm1s 0 0.3
RTM1 tm1s tm1 1k
VOUT vout 0 dc {vout} ac 1 pwl(0 0 2u {vout})
VFB vfb 0 dc {vref} pwl(0 0 2u {vref})
XBIAS vin 0 ibias en ien iep itn itp ena enb ldo_bias
XCOUT vout 0 ldo_cout
XTEST vin vout 0 vfb atest atest load_on buf_on itn itp ena enb ldo_test
XCTRL vout 0 en tm1 tm0 load_on buf_on ldo_ctrl
RATEST atest 0 10k
CATEST atest 0 100p
.tran 20n 12u uic
.ac lin 1 1meg 1meg
.control
run
setplot ac1
let c = -imag(i(vout)) / (2 * pi * 1meg)
echo "cout = $&c"
.endc"""
    _, log = bench.run("output_load", bench.deck("output load", body))
    return need(parse_figures(log), "cout")[0]


def netlist_capacitors(bench, vout, cbn, cbp):
    lines, _ = subckt(bench.cells, "ldo_core")
    values = {}
    body = []
    for name, net in (("cc1", cbn), ("cc2", cbp)):
        found = capacitors_between(lines, "VOUT", net)
        if not found:
            raise ModelError(f"no capacitor from VOUT to {net} in the core's netlist")
        body.append(f".subckt {name} VOUT {net}")
        body += found
        body.append(".ends")
        body.append(f"V{name} {name}_top 0 dc {vout} ac 1")
        body.append(f"X{name} {name}_top 0 {name}")
    body.append(".control\nac lin 1 1meg 1meg")
    for name in ("cc1", "cc2"):
        body.append(f"let c = -imag(i(v{name})) / (2 * pi * 1meg)")
        body.append(f'echo "{name} = $&c"')
    body.append(".endc")
    _, log = bench.run("capacitors", bench.deck("compensation capacitors", "\n".join(body)))
    values["cc1"], values["cc2"] = need(parse_figures(log), "cc1", "cc2")
    return values


def pass_device(bench, vout, light, heavy):
    sweep = f"""
VIN vin 0 {bench.vdd}
VG gate 0 dc {bench.vdd}
VOUT vout 0 dc {vout}
XPASS vin gate vout ldo_pass
.control
set wr_singlescale
set wr_vecnames
dc vg {bench.vdd} 0 {-bench.vdd / 400}
wrdata pass_vsg.txt i(vout)
.endc"""
    folder, _ = bench.run("pass_vsg", bench.deck("pass device, gate sweep", sweep))
    table = read_table(os.path.join(folder, "pass_vsg.txt"))
    vsg = bench.vdd - column(table, "v-sweep")
    current = column(table, "i(vout)")
    if current.max() < 2 * heavy:
        raise ModelError(f"the pass device reaches {current.max():g} A, short of the heavy load")
    positive = current > 0
    log_current = np.log(np.where(positive, current, 1e-30))
    vsg_light = crossing(vsg[positive], log_current[positive], math.log(light))
    vsg_heavy = crossing(vsg[positive], log_current[positive], math.log(heavy))

    steps = []
    for name, level in (("light", vsg_light), ("heavy", vsg_heavy)):
        steps.append(f"""alter @vg[dc] = {bench.vdd - level}
dc vout {bench.vdd} 0 {-bench.vdd / 200}
wrdata pass_vsd_{name}.txt i(vout)
alter @vg[acmag] = 1
alter @vout[acmag] = 0
ac lin 1 1meg 1meg
let cgg = -imag(i(vg)) / (2 * pi * 1meg)
echo "cgg_{name} = $&cgg"
alter @vg[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1meg 1meg
let cgd = imag(i(vg)) / (2 * pi * 1meg)
let cdd = -imag(i(vout)) / (2 * pi * 1meg)
echo "cgd_{name} = $&cgd"
echo "cdd_{name} = $&cdd"
""")
    small = f"""
VIN vin 0 {bench.vdd}
VG gate 0 dc {bench.vdd - vsg_light} ac 0
VOUT vout 0 dc {vout} ac 0
XPASS vin gate vout ldo_pass
.control
set wr_singlescale
set wr_vecnames
""" + "\n".join(steps) + """
.endc"""
    folder, log = bench.run("pass_vsd", bench.deck("pass device, drain sweeps and capacitances", small))
    figures = parse_figures(log)
    cgg_light, cgd_light, cdd_light, cgg_heavy, cgd_heavy, cdd_heavy = need(
        figures, "cgg_light", "cgd_light", "cdd_light", "cgg_heavy", "cgd_heavy", "cdd_heavy")

    points = [(vsg, np.full_like(vsg, bench.vdd - vout), current)]
    for name, level in (("light", vsg_light), ("heavy", vsg_heavy)):
        table = read_table(os.path.join(folder, f"pass_vsd_{name}.txt"))
        vsd = bench.vdd - column(table, "v-sweep")
        points.append((np.full_like(vsd, level), vsd, column(table, "i(vout)")))
    vsg_all = np.concatenate([point[0] for point in points])
    vsd_all = np.concatenate([point[1] for point in points])
    current_all = np.concatenate([point[2] for point in points])
    use = (current_all > light / 20) & (current_all < 3 * heavy) & (vsd_all > 0.02)
    start = [heavy, vsg_light - 0.1, 1.3, 0.1, 0.05]
    start[0] = heavy / float(pass_current([1.0] + start[1:], vsg_heavy, bench.vdd - vout, bench.ut))
    law, rms = fit_pass(vsg_all[use], vsd_all[use], current_all[use], bench.ut, start)
    # One GATE-VOUT capacitor serves both loads, and the rest of each node's capacitance goes to VIN
    cgd = 0.5 * (cgd_light + cgd_heavy)
    parameters = {
        "ispec": law[0], "vt": law[1], "nslope": law[2], "theta": law[3], "lambda": law[4],
        "cgs_light": cgg_light - cgd, "cgs_heavy": cgg_heavy - cgd,
        "vsg_light": vsg_light, "vsg_heavy": vsg_heavy,
        "cgd": cgd, "cdb": 0.5 * (cdd_light + cdd_heavy) - cgd,
    }
    return parameters, rms


def core_nets(cells):
    """Names of CBN, CBP and D2 in the extracted core, labelled or named after the schematic's instance."""
    lines, ports = subckt(cells, "ldo_core")
    nets = set()
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0].lower() in "xcr":
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    chosen = []
    for name in ("cbn", "cbp", "d2"):
        for candidate in (name, "xea_" + name):
            if candidate in nets:
                chosen.append(candidate)
                break
        else:
            raise ModelError(f"the core's netlist has no net {name}")
    return tuple(chosen)


def core(bench, vref, vout, vgate, nets):
    cbn, cbp, d2 = nets
    swing = 0.3
    # Sweep GATE at each extreme of the input after a power-up, then hold the bias point
    high, low = vref + swing, vref - swing
    rail = bench.vdd
    inn = f"pwl(0 {vref} 10u {vref} 11u {high} 30u {high} 31u {low} 43u {low} 44u {vref})"
    # GATE rises with VIN, because GATE held above an unpowered VIN stalled the first step at tt
    gate = f"pwl(0 0 2u {vgate} 11u {vgate} 14u 0 25u {rail} 31u {rail} 42u 0 44u {vgate})"
    sources = f"""
VIN vin 0 dc {bench.vdd} pwl(0 0 2u {bench.vdd})
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
VEN ens 0 0.9
REN ens en 1k
VREFS vrefs 0 {vref}
RREF vrefs vref 10k
CREF vref 0 1p
XBIAS vin 0 ibias en ien iep 0 vin ena enb ldo_bias
XCORE vin 0 vref inn gate vout ien iep ena enb ldo_core
VOUT vout 0 dc {vout}
"""
    body = sources + f"""VINN inn 0 dc {vref} {inn}
VG gate 0 dc {vgate} {gate}
.control
tran 10n 48u uic
write core.raw
.endc"""
    folder, _ = bench.run("core_sweep", bench.deck("core, power-up and GATE sweeps", body))
    names, kinds, data = read_raw(os.path.join(folder, "core.raw"))
    os.remove(os.path.join(folder, "core.raw"))
    index = {name.lower(): position for position, name in enumerate(names)}
    for name in ("time", "v(inn)", "v(gate)", "i(vg)"):
        if name not in index:
            raise ModelError(f"core sweep saved no {name}")
    time = data[:, index["time"]]
    gate_voltage = data[:, index["v(gate)"]]
    gate_current = data[:, index["i(vg)"]]

    def window(start, stop):
        chosen = (time > start) & (time < stop)
        return gate_voltage[chosen], gate_current[chosen]

    up_voltage, up_current = window(14.2e-6, 24.8e-6)
    down_voltage, down_current = window(31.2e-6, 41.8e-6)
    middle = 0.5 * bench.vdd
    itail_up = float(np.interp(middle, up_voltage, up_current))
    itail_down = -float(np.interp(middle, down_voltage[::-1], down_current[::-1]))
    itail = 0.5 * (itail_up + itail_down)
    # Near GND with INN low, and near VIN with INN high mirrored about VIN
    low_n, vknee_n = branch_near_rail(down_voltage, down_current, itail, middle)
    low_p, vknee_p = branch_near_rail(bench.vdd - up_voltage, -up_current, itail, middle)
    ibranch = 0.5 * (low_n + low_p) + 0.5 * itail

    last = data[-1]
    nodeset = [f".nodeset {name}={last[position]:.10g}" for position, name in enumerate(names)
               if kinds[position] == "voltage" and name.lower().startswith("v(")
               and name.lower() not in ("v(vin)", "v(inn)", "v(gate)", "v(vout)")]
    small = sources + f"""VINN inn 0 dc {vref} ac 1
VG gate 0 dc {vgate}
""" + "\n".join(nodeset) + f"""
.control
set wr_singlescale
set wr_vecnames
op
print i(vg)
ac dec 20 1k 1g
let y = i(vg)
let d = v(xcore.{d2})
wrdata core_inn.txt real(y) imag(y) real(d) imag(d)
alter @vinn[acmag] = 0
alter @vg[acmag] = 1
ac dec 20 1k 1g
let y = i(vg)
wrdata core_gate.txt real(y) imag(y)
alter @vg[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 1k 1g
let n = v(xcore.{cbn})
let p = v(xcore.{cbp})
wrdata core_vout.txt real(n) imag(n) real(p) imag(p)
alter @vout[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 1k 1g
let y = i(vg)
wrdata core_vin.txt real(y) imag(y)
.endc"""
    folder, log = bench.run("core_ac", bench.deck("core, small signal at the bias point", small))
    match = re.search(r"^i\(vg\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise ModelError("core bias point printed no GATE current")
    bias_current = float(match.group(1))

    def complex_columns(table, name):
        return column(table, f"real({name})") + 1j * column(table, f"imag({name})")

    table = read_table(os.path.join(folder, "core_inn.txt"))
    frequency = column(table, "frequency")
    transfer = complex_columns(table, "y")
    gm1 = float(np.real(transfer[0]))
    r1 = 2.0 * abs(complex_columns(table, "d")[0]) / gm1
    pole = phase_lag_crossing(frequency, transfer, 45.0)

    table = read_table(os.path.join(folder, "core_gate.txt"))
    admittance = complex_columns(table, "y")
    gate_frequency = column(table, "frequency")
    rout = -1.0 / float(np.real(admittance[0]))
    if rout <= 0:
        raise ModelError(f"GATE's output resistance comes out negative, {rout:g} ohm")
    at = int(np.argmin(np.abs(gate_frequency - 1e5)))
    cgate = -capacitance(gate_frequency[at], admittance[at])

    table = read_table(os.path.join(folder, "core_vout.txt"))
    vout_frequency = column(table, "frequency")
    nodes = {"n": complex_columns(table, "n"), "p": complex_columns(table, "p")}

    # Feed-forward from VIN into GATE
    table = read_table(os.path.join(folder, "core_vin.txt"))
    vin_frequency = column(table, "frequency")
    transfer = complex_columns(table, "y")
    feedforward = {}
    for target in (1e5, 1e6, 1e7):
        at = int(np.argmin(np.abs(vin_frequency - target)))
        if abs(vin_frequency[at] / target - 1) > 1e-3:
            raise ModelError(f"core AC from VIN has no point at {target:g} Hz")
        feedforward[target] = complex(transfer[at])
    return {
        "gm1": gm1, "vos": -bias_current / gm1, "itail": itail, "r1": r1,
        "c1": 1.0 / (2 * math.pi * pole * r1),
        "ibranch": ibranch, "vknee_n": vknee_n, "vknee_p": vknee_p,
        "rout": rout, "vgate0": vgate, "cgate": cgate,
        "cff": capacitance(1e6, feedforward[1e6]),
    }, vout_frequency, nodes, feedforward


def buffers(frequency, nodes, cc1, cc2):
    """gm of each current buffer from the low-frequency swing of its source, and its node capacitance from the high-frequency one."""
    values = {}
    for side, name, cc in (("n", "n", cc1), ("p", "p", cc2)):
        response = nodes[side]
        omega = 2 * math.pi * frequency[0]
        values[f"gm{name}"] = omega * cc / abs(response[0])
        top = abs(response[-1])
        if not 0 < top < 1:
            raise ModelError(f"CB{name.upper()} follows VOUT by {top:g} at the top frequency")
        values[f"ccb{name}"] = cc * (1.0 / top - 1.0)
    return values


# LOAD STEP

def loadstep_body(dut):
    """The load-step bench with its sources, step and measures as they are, around another DUT."""
    with open(LOADSTEP) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines[1:]:
        word = line.split()[:1]
        if word and word[0].lower() == ".include":
            continue
        if word and word[0].lower() == ".save":
            kept.append(".save v(vout)")
            continue
        if word and word[0].lower() == ".end":
            continue
        kept.append(line)
    return dut + "\n" + "\n".join(kept)


def model_parameters(path=MODEL):
    """Names of the parameters declared in the Verilog-A model."""
    with open(path) as handle:
        names = re.findall(r"^\s*parameter\s+real\s+(\w+)", handle.read(), re.MULTILINE)
    if not names:
        raise ModelError(f"{path} declares no parameter")
    return set(names)


def model_card(parameters):
    fields = " ".join(f"{name}={value:.8g}" for name, value in sorted(parameters.items()))
    return f".model ldo_va ldo_model {fields}"


def model_top(parameters):
    return f"""{model_card(parameters)}
.subckt ldo_top VIN GND VOUT VREF IBIAS EN TM1 TM0 ATEST
NLDO VIN GND VREF VFB VOUT VFB ldo_va
.ends ldo_top"""


def transistor_top():
    with open(TOP) as handle:
        lines, _ = subckt(handle.read(), "ldo_top")
    return "\n".join(lines)


def model_psrr(bench, parameters, osdi, vref, vout, load):
    """Ripple rejection of the model from VIN to VOUT at 1 MHz, under the load of the psrr bench."""
    # Newton and gmin stepping settled on a root with VOUT near 20 V at tt, so
    # the operating point comes from source stepping, which powers VIN up from zero.
    deck = f"""PSRR, model
.temp {bench.temp}
.options gminsteps=0
{model_card(parameters)}
VIN vin 0 dc {bench.vdd} ac 1
VREF vref 0 {vref}
NLDO vin 0 vref vfb vout vfb ldo_va
ILOAD vout 0 {load}
.control
op
let level = v(vout)
echo "psrr_vout = $&level"
ac lin 1 1meg 1meg
let rejection = -db(v(vout))
echo "psrr_1m_model_db = $&rejection"
.endc
.end
"""
    _, log = bench.run("psrr_model", deck, osdi=[osdi])
    level, rejection = need(parse_figures(log), "psrr_vout", "psrr_1m_model_db")
    if abs(level / vout - 1) > 0.05:
        raise ModelError(f"the model's PSRR run does not regulate, VOUT at {level:g} V")
    return rejection


def loadstep_figures(log):
    return need(parse_figures(log), "undershoot_mv", "vout_light", "vout_heavy")


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError(f"transistor undershoot of {transistors:g} mV")
    return abs(model - transistors) / transistors * 100.0


def main():
    bench = Bench(os.environ)
    osdi = os.path.join(bench.folder, "ldo.osdi")
    result = subprocess.run(["openvaf", MODEL, "-o", osdi], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise ModelError("openvaf failed:\n" + result.stdout + result.stderr)

    vref, light, heavy = bench_sources()
    parameters, vout, divider_current = divider(bench, vref)
    parameters["cout"] = output_load(bench, vout, vref)
    nets = core_nets(bench.cells)
    parameters.update(netlist_capacitors(bench, vout, nets[0], nets[1]))
    pass_parameters, rms = pass_device(bench, vout, light + divider_current, heavy + divider_current)
    parameters.update(pass_parameters)
    vgate = bench.vdd - pass_parameters["vsg_light"]
    core_parameters, frequency, nodes, feedforward = core(bench, vref, vout, vgate, nets)
    parameters.update(core_parameters)
    parameters.update(buffers(frequency, nodes, parameters["cc1"], parameters["cc2"]))
    # A parameter left at its default in the model would be a hand-typed value
    declared = model_parameters()
    if set(parameters) != declared:
        raise ModelError("parameters not extracted: " + ", ".join(sorted(declared - set(parameters)))
                         + "; extracted but not in the model: " + ", ".join(sorted(set(parameters) - declared)))
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}")
        if name not in SIGNED and value <= 0:
            raise ModelError(f"parameter {name} comes out at {value:g}, where only a positive value is physical")

    deck = f"load step, model\n.temp {bench.temp}\n.param vdd={bench.vdd}\n" + loadstep_body(model_top(parameters)) + "\n.end\n"
    _, log = bench.run("loadstep_model", deck, osdi=[osdi])
    model_undershoot, model_light, model_heavy = loadstep_figures(log)
    psrr = model_psrr(bench, parameters, osdi, vref, vout, heavy)

    deck = bench.deck("load step, transistors", loadstep_body(transistor_top()))
    _, log = bench.run("loadstep_transistors", deck)
    undershoot, vout_light, vout_heavy = loadstep_figures(log)

    for name, value in sorted(parameters.items()):
        print(f"model parameter {name}: {value:.5g}")
    print(f"pass-device fit, rms error of log current: {rms:.4f}")
    for frequency, admittance in sorted(feedforward.items()):
        print(f"feed-forward from VIN into GATE at {frequency:g} Hz: {admittance.real:.4g} S real, "
              f"{capacitance(frequency, admittance):.4g} F")
    print(f"undershoot_error_pct = {error_pct(model_undershoot, undershoot):.4g}")
    print(f"undershoot_model_mv = {model_undershoot:.5g}")
    print(f"undershoot_transistors_mv = {undershoot:.5g}")
    print(f"vout_light_model_v = {model_light:.6g}")
    print(f"vout_light_transistors_v = {vout_light:.6g}")
    print(f"vout_heavy_model_v = {model_heavy:.6g}")
    print(f"vout_heavy_transistors_v = {vout_heavy:.6g}")
    print(f"psrr_1m_model_db = {psrr:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, RawError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
