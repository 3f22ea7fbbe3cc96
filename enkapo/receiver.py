"""Whole-receiver benches: regulation after trim, load steps and efficiency."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

from enkapo import measure, netlist, trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RELEASE = 0.1e-6  # RST_N rises here, once the controller has seen its reset edge
START = 0.5e-6  # periods count from here; the tanks start rung up (benches/include/rung_up.sp)
SETTLED = 2e-6  # VDC1 has climbed into its band, and VDC2's periods no longer share the tank with it
TRUNKS = {  # supply trunk resistor in the top netlist, the rail it carries and its table label
    "rw_drv_p": ("vdc1", "driver_p from VDC1"),
    "rw_vmax": ("xdut.vmax", "driver_p from VMAX"),
    "rw_drv_n": ("vdc1", "driver_n"),
    "rw_drv_fw": ("vdc1", "driver_fw"),
    "rw_bias": ("vdc1", "bias_core"),
    "rw_ana1": ("vdc1", "comparators and shifters on VDC1"),
    "rw_ana2": ("vdc2", "timer and shifters on VDC2"),
}
SWITCHES = {  # device in the power stage, its drain and source nets and its table label
    "xmpa": ("xdut.x", "vdc1", "MPA conduction"),
    "xmpb": ("ac", "xdut.x", "MPB conduction"),
    "xmn": ("ac", "0", "MN conduction"),
    "xfw": ("ac", "vdc2", "FW conduction"),
    "xsa": ("xdut.vmax", "vdc1", "VMAX selector"),
    "xsb": ("xdut.vmax", "xdut.x", "VMAX selector"),
    "xsc": ("xdut.vmin", "ac", "VMIN selector"),
    "xsd": ("xdut.vmin", "0", "VMIN selector"),
}


class BenchError(Exception):
    pass


# DECKS

def deck(header, cells, conditions, stop, saves, after, initial=(), watch=(), step=None,
         control=None, power_up=False):
    """A whole-receiver deck. With watch, the run ends at the first check after which every
    watched comparator has made a whole period after its start time, or at stop. control, where
    given, replaces the lines that run the transient; after follows them. With power_up, the
    supply of benches/include/power_up.sp takes the place of the rail precharge, the reset pulse,
    the fixed trim pins and the transmitter that starts at once."""
    step = step or globals()["STEP"]
    params = " ".join(f"{name}={value}" for name, value in conditions.items())
    includes = [f".include {ROOT}/benches/include/{name}.sp"
                for name in ("coil", "rung_up", "receiver")]
    if power_up:
        includes = swap_elements(includes, f"{ROOT}/benches/include/power_up.sp")
    lines = [
        "Enkapo whole receiver",
        f".include {header}",
        f".include {cells}",
        f".param {params}",
        *includes,
        # inlined, because ngspice does not expand $ROOT in the controller's path
        top_netlist(),
        *initial,
        f".option klu rshunt=1e12 xtrtol=7 noopiter{step.options}",
        # a chip at power-up has every node at 0 V and no coil current, which uic starts from;
        # the operating point of the unpowered macro is not unique, and at fast_hot it found
        # VMIN and the gates of MN and FW at -1.08 V with 7.7 mA in L_RX
        f".tran 1n {stop:.9g} 0 {step.cap:.9g}" + (" uic" if power_up else ""),
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        *(control if control is not None else run_until(watch, stop)),
        "rusage all",
        *after,
        ".endc",
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    return text.replace("$ROOT", ROOT)


# elements of coil.sp and receiver.sp that the power-up supply replaces
POWER_UP_SWAPS = ["vtx", "vprecharge", "bprecharge1", "bprecharge2", "vrst", "rrst", "vimon",
                  *[f"vtrim{bit}" for bit in range(5)]]


def swap_elements(includes, replacement):
    """The bench includes inlined without the elements of POWER_UP_SWAPS, each of which must be
    found once, followed by the include of the replacement."""
    lines, found = [], []
    for include in includes:
        with open(include.split(" ", 1)[1]) as handle:
            for line in handle.read().splitlines():
                name = line.split()[0].lower() if line.strip() else ""
                if name in POWER_UP_SWAPS:
                    found.append(name)
                else:
                    lines.append(line)
    if sorted(found) != sorted(POWER_UP_SWAPS):
        raise BenchError(f"the bench includes hold {sorted(found)} of {sorted(POWER_UP_SWAPS)}")
    return lines + [f".include {replacement}"]


class StepControl:
    """The transient's step cap and the options that go with it."""

    def __init__(self, cap, chgtol=None):
        self.cap = cap
        self.chgtol = chgtol

    @property
    def options(self):
        return "" if self.chgtol is None else f" chgtol={self.chgtol:g}"

    def __str__(self):
        return f"{self.cap * 1e9:g} ns cap" + ("" if self.chgtol is None else
                                               f", chgtol={self.chgtol:g}")


# A step that lands inside a comparator's regenerative edge, whose charge of a few fC is under
# the default chgtol of 1e-14 C, stopped runs with 'timestep too small' even under the 0.2 ns cap.
# The 1 ns cap agrees with the 0.2 ns cap within 1.6 mV on the rail means (runs/stepcap.md) and
# costs 31 to 53 % less, but it can still stop at such an edge, so a stopped run is made again
# whole under the 0.2 ns cap.
STEP = StepControl(1e-9, 1e-16)
FALLBACK = StepControl(0.2e-9, 1e-16)
CHECK = 0.5e-6  # interval between checks for whole periods
PAUSE_SLACK = 1e-9


def run_until(watch, stop, then=()):
    """Control lines that run the transient in stretches of CHECK until every (vector, start)
    in watch has two edges of one direction at 0.6 V after its start, or until stop. The lines
    of then follow a watch that was met, before the run ends."""
    if not watch:
        return ["run", *END]
    first = max(start for _, start in watch) + CHECK
    after = ["if found > 0", *then, "end"] if then else []
    return [f"let t_next = {first:.9g}", "stop when time > $&t_next", "run",
            *watch_loop(watch, stop), *after, *END]


END = ["let t_end = time[length(time)-1]", "print t_end"]


def watch_loop(watch, stop):
    """The loop of run_until on a paused transient; found is 1 where the watch was met. A start
    may be a number or an nscript expression."""
    lines = ["let found = 0", "let watching = 1", "while watching > 0",
             "  let points = length(time)"]
    tests = []
    # nscript reads > in a let as a redirection, hence gt and lt
    for index, (vector, start) in enumerate(watch):
        start = start if isinstance(start, str) else f"{start:.9g}"
        lines += [
            f"  let level = {vector} gt 0.6",
            f"  let after = time gt ({start})",
            "  let change = (level[1,points-1] - level[0,points-2]) * after[1,points-1]",
            f"  let rises{index} = mean(change gt 0.5) * (points-1)",
            f"  let falls{index} = mean(change lt -0.5) * (points-1)",
        ]
        tests.append(f"((rises{index} > 1.5) | (falls{index} > 1.5))")
    lines += [
        f"  if {' & '.join(tests)}",
        "    let watching = 0",
        "    let found = 1",
        "  else",
        f"    if time[points-1] > {stop - CHECK / 2:.9g}",
        "      let watching = 0",
        "    else",
        # A transient that stopped short of its pause was aborted, and resume would restart it.
        # The pause itself may fall a little short, because $&t_next is expanded to 6 digits.
        f"      if time[points-1] < t_next - {PAUSE_SLACK:g}",
        "        let watching = 0",
        "      else",
        f"        let t_next = t_next + {CHECK:.9g}",
        *go_on("        "),
        "      end",
        "    end",
        "  end",
        "end",
    ]
    return lines


def go_on(indent=""):
    """Lines that pause the transient again at t_next and resume it."""
    return [f"{indent}delete all", f"{indent}stop when time > $&t_next", f"{indent}resume"]


def simulated(log):
    """End of the transient in seconds, from the 't_end' line that every deck prints."""
    values = re.findall(r"^t_end\s*=\s*(\S+)", log, re.MULTILINE)
    if not values:
        raise BenchError("the log has no t_end line")
    return float(values[-1])


CONTROLLER = "build/rtl/ppfm_ctrl.vvp"


def top_netlist():
    # ngspice lowercases the controller's path, so the deck names a link in the run folder
    with open(os.path.join(ROOT, "netlist", "enkapo.sp")) as handle:
        text = handle.read().replace(f"$ROOT/{CONTROLLER}", os.path.basename(CONTROLLER))
    return text.replace("$ROOT", ROOT).rstrip("\n")


def run(text, folder, name, fallback=True):
    link = os.path.join(folder, os.path.basename(CONTROLLER))
    if not os.path.lexists(link):
        os.symlink(os.path.join(ROOT, CONTROLLER), link)
    used = name
    log = simulate(text, folder, used)
    # KLU finds the extracted bias core's matrix singular in gmin stepping at slow_cold, and at
    # fast_hot some of its operating points leave the first time step unsolvable, where Sparse's
    # pivoting starts both, so such a run is made again with Sparse.
    if KLU in text and (OPERATING_POINT_FAILED in log or stopped_at_start(log)):
        print(f"# {name}: no start with KLU, run again with Sparse")
        used = f"{name}_sparse"
        log = simulate(text.replace(KLU, ".option "), folder, used)
    stops = transient_stops(log)
    tran = tran_line(text)
    if (fallback and stops and "Timestep too small" in stops[0] and tran is not None
            and FALLBACK is not None and STEP.cap > FALLBACK.cap):
        # signoff fails a bench whose output quotes the simulator's stop, so the note does not
        cpu = re.findall(measure.RUSAGE["cpu"], log, re.MULTILINE)
        at = re.search(r"time = (\S+),", stops[0])
        print(f"# {name}: the transient stopped at {at.group(1) if at else '(unread)'} s under "
              f"the {STEP}, after {cpu[-1] if cpu else '(unread)'} CPU s; run again under the "
              f"{FALLBACK}")
        text = text.replace(tran, with_cap(tran, FALLBACK.cap))
        text = text.replace(f"{STEP.options}\n.tran", f"{FALLBACK.options}\n.tran")
        return run(text, folder, f"{name}_fine", fallback=False)
    # a controller that failed to load shows only as a warning on its port counts
    if "Error" in log or "error:" in log or "mismatched" in log:
        raise BenchError(f"ngspice failed, see {os.path.join(folder, used + '.log')}")
    if stops:
        raise BenchError(f"the transient stopped: {stops[0]}; see "
                         f"{os.path.join(folder, used + '.log')}")
    return log


def transient_stops(log):
    """Lines that mark a transient that stopped short. A pause can be reported as 'Too many
    iterations without convergence' when it falls on a rejected step, and the transient then goes
    on, so only these two count."""
    return [line.strip() for line in log.splitlines()
            if "Timestep too small" in line or "simulation aborted" in line]


def tran_line(text):
    """The deck's .tran line, which ends with its step cap, or with uic after it."""
    lines = [line for line in text.splitlines() if line.startswith(".tran ")]
    return lines[0] if len(lines) == 1 else None


def with_cap(tran, cap):
    """The .tran line with its step cap replaced, uic kept."""
    words = tran.split()
    words[-2 if words[-1].lower() == "uic" else -1] = f"{cap:.9g}"
    return " ".join(words)


KLU = ".option klu "
OPERATING_POINT_FAILED = "The operating point could not be simulated successfully"


def stopped_at_start(log):
    """True for a transient that stopped within its first nanosecond."""
    found = re.search(r"Timestep too small; time = (\S+),", log)
    return found is not None and float(found.group(1)) < 1e-9


def simulate(text, folder, name):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        log += f"\nError: ngspice exited with {result.returncode}\n"
    return log


def conditions(vac_oc, code, load1=1, load2=1, load1_after=None, load2_after=None,
               t_step=1.0, t_back=2.0, t_rst=RELEASE, vdc1_pre=3.0, vdc2_pre=1.2,
               swing_start=None):
    """Deck parameters. The tank starts with the swing of an S2 window, AC from VDC2 less the
    swing up to VDC1, unless swing_start is given (0 starts it at rest)."""
    return {
        "vdc1_pre": vdc1_pre,
        "vdc2_pre": vdc2_pre,
        "swing_start": vdc1_pre - vdc2_pre if swing_start is None else swing_start,
        "vac_oc": vac_oc,
        "code": code,
        "load1": load1,
        "load2": load2,
        "load1_after": load1 if load1_after is None else load1_after,
        "load2_after": load2 if load2_after is None else load2_after,
        "t_step": t_step,
        "t_back": t_back,
        "t_rst": t_rst,
    }


# the bench's nets on the macro's pins (benches/include/receiver.sp)
TOP_NETS = {"ac": "ac", "vdc1": "vdc1_pin", "vdc2": "vdc2_pin", "gnd": "0", "vref": "vref_pin",
            "rst_n": "rst_n", "imon": "imon", **{f"trim{bit}": f"trim{bit}" for bit in range(5)}}
RAILS = ["v(vdc1)", "v(vdc2)", "v(xdut.reg1)", "v(xdut.reg2)"]
BOTH_RAILS = [("v(xdut.reg1)", START), ("v(xdut.reg2)", START)]  # whole periods of both


def rails_table(folder):
    return os.path.join(folder, "rails.txt")


def write_rails(folder):
    return [f"wrdata {rails_table(folder)} " + " ".join(RAILS)]


# BENCHES

def regulation(env, folder):
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    load = float(env["SIGNOFF_LOAD"])
    code = trimmed_code(env, folder)
    devices = hv_devices(env)
    saves = sorted(set(RAILS) | {f"v({node})" for node in netlist.saved_nodes(devices)})
    control = write_rails(folder) + netlist.stress_control(devices)
    log = run(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   conditions(vac_oc, code, load, load), regulation_stop(load), saves, control,
                   watch=BOTH_RAILS), folder, "regulation")
    time, vectors = measure.read_table(rails_table(folder), measure.RAIL_VECTORS)
    out, errors = measure.each_rail_mean(time, vectors, START, 0.6)
    for error in errors:
        print(f"# not measured: {error}")
    out["stress_v"] = stress_reading(log, devices)
    out["trim_code"] = code
    out.update(measure.run_cost(log, simulated(log)))
    return out


def trimmed_code(env, folder):
    """The code that the production trim picks for this corner and die."""
    figures, _ = trim.trim(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                           float(env["SIGNOFF_VDD"]))
    return figures["trim_code"]


def regulation_stop(load):
    """Longest run; it ends earlier once both rails have a whole period after START. Light
    loads discharge VDC1 slower, and at fast_hot with 4.5 V and light loads a VDC1 period
    was longer than 18 us."""
    return 12e-6 if load <= 1 else 30e-6


def hv_devices(env):
    subcircuits = netlist.read_subcircuits(
        [env["SIGNOFF_NETLIST"], os.path.join(ROOT, "netlist", "enkapo.sp")])
    return netlist.hv_terminals(subcircuits, "enkapo", top_nets=TOP_NETS)


def stress_reading(log, devices):
    stress = [line.split() for line in log.splitlines() if line.startswith("stress ")]
    if len(stress) != len(devices):
        raise BenchError(f"{len(stress)} stress readings for {len(devices)} devices")
    worst = max(stress, key=lambda fields: float(fields[2]))
    print(f"# worst stress on {worst[1]}")
    return float(worst[2])


def start_discharged(env, folder):
    """Start with the bias reference held off at time zero and RST_N released early."""
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    release = 0.05e-6
    devices = hv_devices(env)
    logic = ["v(xdut.bias_ok)", "v(xdut.arm_p)", "v(xdut.arm_n)"]
    saves = sorted(set(RAILS + logic) | {f"v({node})" for node in netlist.saved_nodes(devices)})
    table = os.path.join(folder, "start.txt")
    control = [f"wrdata {table} " + " ".join(logic)] + netlist.stress_control(devices)
    # the beta multiplier's zero-current state, with VDC1 already up
    initial = [".ic v(xdut.xbias.pgate)=3.0 v(xdut.xbias.ngate)=0"]
    # The start is over within 2 us. An 8 us run stopped at 6.95 us with timestep too small in
    # MN's isolbox, where VMIN follows AC after an MN window.
    stop = 6e-6
    log = run(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   conditions(vac_oc, 15, t_rst=release, swing_start=0), stop, saves, control,
                   initial),
              folder, "start_discharged")
    time, vectors = measure.read_table(table, ["bias_ok", "arm_p", "arm_n"])
    ready = measure.crossings(time, vectors["bias_ok"], 0.6)
    if len(ready) == 0:
        raise BenchError("the bias never reported its currents up")
    arms = np.sort(np.concatenate([measure.crossings(time, vectors["arm_p"], 0.6),
                                   measure.crossings(time, vectors["arm_n"], 0.6)]))
    if len(arms) == 0:
        raise BenchError("no switch was armed after the reset release")
    return {
        "stress_v": stress_reading(log, devices),
        "bias_ok_us": ready[0] * 1e6,
        "first_arm_us": arms[0] * 1e6,
        "arm_after_bias_ns": (arms[0] - ready[0]) * 1e9,
        **measure.run_cost(log, simulated(log)),
    }


FIELD = 2e-6  # the power-up supply lets go and the transmitter starts


def power_up(env, folder):
    """The rails charged from 0 V on a supply, RST_N following VDC2, and the field switched on
    once the supply lets go; the rails are judged over whole periods after the field comes."""
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    load = float(env["SIGNOFF_LOAD"])
    code = trimmed_code(env, folder)
    devices = hv_devices(env)
    logic = ["v(xdut.bias_ok)", "v(xdut.arm_p)", "v(xdut.arm_n)", "v(xdut.set_fw)",
             "v(xdut.ib_ok_hv)", "v(xdut.ib_adn)", "v(xdut.gn)", "v(xdut.gfw)", "v(rst_n)",
             "v(ac)", "v(xdut.gpa)"]
    saves = sorted(set(RAILS + logic) | {f"v({node})" for node in netlist.saved_nodes(devices)})
    table = os.path.join(folder, "power_up.txt")
    control = [f"wrdata {table} " + " ".join(RAILS + logic)] + netlist.stress_control(devices)
    params = {**conditions(vac_oc, code, load, load, swing_start=0), "t_field": FIELD}
    watch = [("v(xdut.reg1)", FIELD), ("v(xdut.reg2)", FIELD)]
    log = run(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], params, FIELD + 14e-6, saves,
                   control, watch=watch, power_up=True), folder, "power_up")
    names = ["vdc1", "vdc2", "reg1", "reg2", "bias_ok", "arm_p", "arm_n", "set_fw", "ib_ok_hv",
             "ib_adn", "gn", "gfw", "rst_n", "ac", "gpa"]
    time, vectors = measure.read_table(table, names)
    figures, errors = measure.each_rail_mean(time, vectors, FIELD, 0.6)
    for error in errors:
        print(f"# not measured: {error}")
    ready = measure.crossings(time, vectors["bias_ok"], 0.6)
    arms = np.sort(np.concatenate([measure.crossings(time, vectors["arm_p"], 0.6),
                                   measure.crossings(time, vectors["arm_n"], 0.6)]))
    if len(ready):
        figures["bias_ok_us"] = ready[0] * 1e6
    if len(arms):
        figures["first_arm_us"] = arms[0] * 1e6
        figures["adn_bias_at_arm_v"] = float(np.interp(arms[0], time, vectors["ib_adn"]))
        figures["vdc2_at_arm_v"] = float(np.interp(arms[0], time, vectors["vdc2"]))
    return {
        **figures,
        "vdc1_end_v": float(vectors["vdc1"][-1]),
        "vdc2_end_v": float(vectors["vdc2"][-1]),
        "stress_v": stress_reading(log, devices),
        "trim_code": code,
        **measure.run_cost(log, simulated(log)),
    }


POL_BIAS = "Xpol AC vdc2_ana vdc1_ana GND ib_pol pol_hv vmax pol_comp"


def pol_silent(env, folder):
    """pol_comp's bias input cut open in a copy of the top netlist. Where leakage cannot bias
    pol_comp, pol stops switching and the controller's fallback must keep the rails."""
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    load = float(env["SIGNOFF_LOAD"])
    devices = hv_devices(env)
    logic = ["v(xdut.bias_ok)", "v(xdut.set_fw)", "v(xdut.arm_n)", "v(xdut.arm_p)", "v(xdut.pol)"]
    saves = sorted(set(RAILS + logic) | {f"v({node})" for node in netlist.saved_nodes(devices)})
    table = os.path.join(folder, "silent.txt")
    control = [f"wrdata {table} " + " ".join(RAILS + logic)] + netlist.stress_control(devices)
    stop = 4e-6
    text = deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                conditions(vac_oc, 15, load, load), stop, saves, control)
    if text.count(POL_BIAS) != 1:
        raise BenchError("the top netlist has no single pol_comp instance to cut")
    text = text.replace(POL_BIAS, POL_BIAS.replace("ib_pol", "ib_pol_open"))
    log = run(text, folder, "pol_silent")
    names = ["vdc1", "vdc2", "reg1", "reg2", "bias_ok", "set_fw", "arm_n", "arm_p", "pol"]
    time, vectors = measure.read_table(table, names)
    # the bias starts from its operating point, so IB_OK is up at once and the run starts at
    # the release of RST_N
    up = vectors["bias_ok"] > 0.6
    if not up.any():
        raise BenchError("the bias never reported its currents up")
    ready = max(time[np.argmax(up)], RELEASE)
    # With the bias input cut, leakage can still bias pol_comp at 85 C, so pol may keep switching
    # and the fallback need not act. The rails and the stress are judged either way.
    closings = measure.crossings(time, vectors["set_fw"], 0.6)
    closings = closings[closings > ready]
    after = time >= ready
    edges = measure.crossings(time, vectors["pol"], 0.6)
    figures = {"pol_edges_per_us": np.count_nonzero(edges > ready) / ((time[-1] - ready) * 1e6)}
    if len(closings):
        figures["fallback_ns"] = (closings[0] - ready) * 1e9
    else:
        print("# FW was never set after the reset release, so pol_watch never reported pol silent")
    return {
        **figures,
        "stress_v": stress_reading(log, devices),
        "vdc1_max_v": float(np.max(vectors["vdc1"][after])),
        "vdc1_min_v": float(np.min(vectors["vdc1"][after])),
        "vdc2_max_v": float(np.max(vectors["vdc2"][after])),
        "vdc2_min_v": float(np.min(vectors["vdc2"][after])),
        "arm_p_high_ns": measure.integral(time, (vectors["arm_p"] > 0.6).astype(float), ready,
                                           time[-1]) * 1e9,
        **measure.run_cost(log, simulated(log)),
    }


def load_step_vdc2(env, folder):
    """VDC2's load steps from light to full and back, VDC1 at full load, after trim. The ripple
    is read from SETTLED, so it spans a light-load stretch, both steps and the recovery."""
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    code = trimmed_code(env, folder)
    step, back, stop = SETTLED + 1.5e-6, SETTLED + 4.5e-6, SETTLED + 6.5e-6
    log = run(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   conditions(vac_oc, code, 1, 5, load2_after=1, t_step=step, t_back=back),
                   stop, RAILS, write_rails(folder)), folder, "load_step_vdc2")
    time, vectors = measure.read_table(rails_table(folder), measure.RAIL_VECTORS)
    return {"vdc2_ripple_mv": measure.ripple(time, vectors["vdc2"], SETTLED, time[-1]) * 1e3,
            "trim_code": code, **measure.run_cost(log, simulated(log))}


def load_step_vdc1(env, folder):
    """VDC1's load steps from full to light, after trim. VDC2's periods last up to 5 us at 3.0 V,
    so the step falls at the first pause after VDC2's first whole period from SETTLED, and the run
    ends once VDC2 has a whole period after the settling time."""
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    code = trimmed_code(env, folder)
    settle, stop = 1.5e-6, SETTLED + 14e-6
    # The step is a change of Vstep1 on a paused transient, so it is abrupt rather than 1 ns.
    step = [f"alter vstep1 dc = {1 / 5 - 1:g}", "let t_step = time[length(time)-1]",
            "print t_step", f"let t_next = t_step + {CHECK:.9g}", *go_on(),
            *watch_loop([("v(xdut.reg2)", f"t_step + {settle:.9g}")], stop)]
    control = run_until([("v(xdut.reg2)", SETTLED)], stop, then=step)
    text = deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], conditions(vac_oc, code, 1, 1),
                stop, RAILS, write_rails(folder), control=control)
    log = run(text, folder, "load_step_vdc1")
    found = re.findall(r"^t_step\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise BenchError("VDC2 made no whole period before the end of the run, so no step")
    step_at = float(found[-1])
    time, vectors = measure.read_table(rails_table(folder), measure.RAIL_VECTORS)
    before = measure.either_mean(time, vectors["vdc2"], vectors["reg2"], 0.6, SETTLED, step_at)
    after = measure.either_mean(time, vectors["vdc2"], vectors["reg2"], 0.6, step_at + settle)
    return {"vdc2_shift_mv": abs(after - before) * 1e3, "step_us": step_at * 1e6,
            "trim_code": code, **measure.run_cost(log, simulated(log))}


def efficiency(env, folder):
    vac_oc = float(env.get("SIGNOFF_VAC_OC", 3.6))
    columns = ["v(vdc1)", "v(vdc2)", "v(xdut.reg1)", "v(xdut.reg2)", "v(ac)", "i(vtank)",
               "v(xdut.vmax)", "v(xdut.vmin)", "v(xdut.x)", "v(xdut.gpa)", "v(xdut.gn)",
               "v(xdut.gfw)"]
    names = (columns + [f"@r.xdut.{name}[i]" for name in TRUNKS]
             + [f"@{switch_device(name)}[ids]" for name in SWITCHES])
    table = os.path.join(folder, "power.txt")
    code = trimmed_code(env, folder)
    log = run(deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], conditions(vac_oc, code),
                   13e-6, names, [f"wrdata {table} " + " ".join(names)],
                   watch=[("v(xdut.reg1)", START)]), folder, "efficiency")
    labels = ["vdc1", "vdc2", "reg1", "reg2", "ac", "tank", "xdut.vmax", "xdut.vmin", "xdut.x",
              "gpa", "gn", "gfw"]
    labels += list(TRUNKS) + list(SWITCHES)
    time, vectors = measure.read_table(table, labels)
    vectors["0"] = np.zeros_like(time)

    # A whole VDC1 period holds whole sequences, bursts and ring-ups included. The change of
    # stored energy covers the drift of either rail across it.
    edges = measure.sequence_edges(time, vectors["reg1"], 0.6, START)
    first, last = edges[0], edges[-1]
    span = last - first

    def mean(signal):
        return measure.integral(time, signal, first, last) / span

    # Vtank passes the tank current from the tank into AC, so positive power leaves the tank
    tank_power = mean((vectors["ac"] - vectors["vdc2"]) * vectors["tank"])
    if not tank_power > 0:
        raise BenchError(f"tank power {tank_power:g} W is not positive")
    load_power = mean(vectors["vdc1"] ** 2 / 20e3 + vectors["vdc2"] ** 2 / 10e3)
    stored = 0.5 * 10e-9 * ((np.interp(last, time, vectors["vdc1"] - vectors["vdc2"]) ** 2
                             - np.interp(first, time, vectors["vdc1"] - vectors["vdc2"]) ** 2)
                            + (np.interp(last, time, vectors["vdc2"]) ** 2
                               - np.interp(first, time, vectors["vdc2"]) ** 2)) / span
    losses = {}
    # PSP reports ids in its own source-drain orientation, which swaps with the sign of vds. A
    # channel only dissipates, so its power is the magnitude of the product.
    for name, (drain, source, label) in SWITCHES.items():
        power = mean(np.abs((vectors[drain] - vectors[source]) * vectors[name]))
        losses[label] = losses.get(label, 0.0) + power
    overhead = 0.0
    for name, (rail, label) in TRUNKS.items():
        power = mean(vectors[rail] * vectors[name])
        losses[label] = losses.get(label, 0.0) + power
        overhead += power
    closes = measure.crossings(time, vectors["gfw"] - vectors["xdut.vmin"], 1.0)
    events = np.count_nonzero((closes >= first) & (closes <= last))
    lost = tank_power - load_power - stored
    remainder = lost - sum(losses.values())
    write_losses(folder, losses, tank_power, load_power, stored, remainder, events, span)

    cycles = span * 6.78e6
    # While MP or MN is closed the tank current flows through it. Into AC is MP's forward
    # direction and out of AC is MN's.
    mp_closed = vectors["xdut.vmax"] - vectors["gpa"] > 1.0
    mn_closed = vectors["gn"] - vectors["xdut.vmin"] > 1.0
    charges = {
        "p": measure.switch_charge(time, vectors["tank"], mp_closed, first, last),
        "n": measure.switch_charge(time, -vectors["tank"], mn_closed, first, last),
    }
    charges = {switch: [charge / cycles for charge in pair] for switch, pair in charges.items()}
    # The controller runs in d_cosim and draws nothing in the simulation. Its power from the
    # routed netlist is taken as one more load on the tank, which it must also come from.
    controller = controller_power()
    figures = {
        "efficiency_pct": 100 * (load_power + stored) / (tank_power + controller),
        "efficiency_transistors_pct": 100 * (load_power + stored) / tank_power,
        "overhead_uw": (overhead + controller) * 1e6,
        "controller_uw": controller * 1e6,
        "tank_power_uw": tank_power * 1e6,
        "load_power_uw": load_power * 1e6,
        "unaccounted_pct": 100 * remainder / lost,
        "freewheel_events_per_us": events / (span * 1e6),
        "trim_code": code,
        "forward_charge_p_pc": charges["p"][0] * 1e12,
        "reverse_charge_p_pc": charges["p"][1] * 1e12,
        "forward_charge_n_pc": charges["n"][0] * 1e12,
        "reverse_charge_n_pc": charges["n"][1] * 1e12,
        **measure.run_cost(log, simulated(log)),
    }
    if events:
        figures["freewheel_energy_nj"] = losses["FW conduction"] * span / events * 1e9
    else:
        print("# no freewheel closing in the window, so no energy a closing")
    return figures


CONTROLLER_FIGURES = os.path.join(ROOT, "build", "flow", "figures.txt")


def controller_power():
    """The routed controller's power at 6.78 MHz, W, from the figures that make ctrl leaves."""
    try:
        with open(CONTROLLER_FIGURES) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"no controller power: {error}; run make ctrl") from error
    values = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith("power_uw =")]
    if len(values) != 1:
        raise BenchError(f"{len(values)} power_uw lines in {CONTROLLER_FIGURES}")
    return float(values[0]) * 1e-6


def switch_device(name):
    """The PSP instance inside the kit's MOS subcircuit of a power-stage device."""
    model = "sg13_hv_pmos" if name.startswith(("xmp", "xsa", "xsb")) else "sg13_hv_nmos"
    return f"n.xdut.xpower.{name}.n{model}"


def write_losses(folder, losses, tank, load, stored, remainder, events, span):
    """Loss table of the efficiency run in losses.md, every part a mean over the same window."""
    lines = ["| part | uW |", "|---|---|", f"| tank power | {tank * 1e6:.1f} |",
             f"| load power | {load * 1e6:.1f} |", f"| energy stored in C_O1 and C_O2 | {stored * 1e6:.1f} |"]
    lines += [f"| {label} | {power * 1e6:.1f} |" for label, power in losses.items()]
    lines += [f"| not accounted for | {remainder * 1e6:.1f} |",
              f"| freewheel closings | {events} in {span * 1e6:.2f} us |"]
    with open(os.path.join(folder, "losses.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for line in lines[2:]:
        print("# " + line)


BENCHES = {
    "regulation": regulation,
    "load_step_vdc2": load_step_vdc2,
    "load_step_vdc1": load_step_vdc1,
    "efficiency": efficiency,
    "start_discharged": start_discharged,
    "pol_silent": pol_silent,
    "power_up": power_up,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--cap", type=float, help="step cap of the transient, s")
    parser.add_argument("--chgtol", type=float, help="ngspice chgtol with that cap, C")
    args = parser.parse_args(argv)
    global STEP, FALLBACK
    # a comparison of step caps must see each cap's own stops
    if args.cap is not None:
        STEP = StepControl(args.cap, args.chgtol)
        FALLBACK = None
    print(f"# step control: {STEP}")
    return report(args.bench, BENCHES[args.bench])


ERRORS = (BenchError, measure.MeasureError, trim.TrimError, netlist.NetlistError, KeyError,
          OSError, ValueError)


def report(name, bench):
    """Run a bench in signoff's environment and print its figures; 1 when it fails."""
    try:
        figures = bench(os.environ, os.environ["SIGNOFF_DIR"])
    except ERRORS as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
