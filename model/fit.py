"""Fit of the real-number model from block simulations at one corner, and the model's runs."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from enkapo import measure, receiver, trim  # noqa: E402

VDC1 = 3.0  # rails at their targets, where the receiver regulates
VDC2 = 1.2
VREF = 0.6
SWITCH_CURRENT = 20e-3
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$")
# gmin stepping reports its own failures as warnings before the next method succeeds
TROUBLE = re.compile(r"^\s*error|\berror:|timestep too small|^(?!warning).*failed",
                     re.IGNORECASE | re.MULTILINE)
COLUMNS = ["vdc1_mean_v", "vdc2_mean_v", "vdc1_ripple_mv", "vdc2_ripple_mv", "mp_windows_per_us",
           "mn_windows_per_us", "fw_closings_per_us"]
BLOCKS = ["power_stage", "pol_comp", "ppfm_comp", "divider_vdc1", "divider_vdc2", "dwell_timer"]


class FitError(Exception):
    pass


# BLOCK DECKS

def dividers():
    return [
        f"Vtop1 top1 0 {VDC1}",
        "Xdivider1 top1 tap1 0 divider_vdc1",
        f"Vtop2 top2 0 {VDC2}",
        "Xdivider2 top2 tap2 0 divider_vdc2",
        ".control",
        "op",
        "let ratio1 = v(tap1) / v(top1)",
        "let ratio2 = v(tap2) / v(top2)",
        f"let r_div1 = {VDC1} / abs(i(vtop1))",
        f"let r_div2 = {VDC2} / abs(i(vtop2))",
        "print ratio1 ratio2 r_div1 r_div2",
        ".endc",
    ]


def rail_comparators(ratio1, ratio2):
    """reg1 and reg2 with their dividers, on a slow ramp for the thresholds and on the rates of
    the receiver for the delays: rails droop at about 27 mV/us and S3 lifts VDC2 at 150 mV/us.
    Each ramp is centred where the measured divider ratio puts VREF."""
    lines = [
        "Vref ref 0 0.6",
        "Rref ref inp 10k",
        f"Vsupply supply 0 {VDC1}",
        f"Vbias bias_supply 0 {VDC1}",
    ]
    ramps = {
        # name: rail, centre, slow span, fast fall rate, fast rise rate
        "reg1": ("divider_vdc1", VREF / ratio1, 0.10, 15e3, 100e3),
        "reg2": ("divider_vdc2", VREF / ratio2, 0.05, 27e3, 150e3),
    }
    measures = []
    for name, (divider, centre, span, fall, rise) in ramps.items():
        high, low = centre + span, centre - span
        slow = (f"pwl(0 {high} 1u {high} {1e-6 + 2 * span / 2e3} {low} "
                f"{2e-6 + 2 * span / 2e3} {low} {2e-6 + 4 * span / 2e3} {high})")
        t_fall = 2 * span / fall
        t_rise = 2 * span / rise
        fast = (f"pwl(0 {high} 1u {high} {1e-6 + t_fall} {low} {2e-6 + t_fall} {low} "
                f"{2e-6 + t_fall + t_rise} {high})")
        for kind, shape in (("slow", slow), ("fast", fast)):
            rail = f"{name}_{kind}"
            supply = rail if name == "reg1" else "supply"  # reg1 runs on the rail it watches
            lines += [
                f"Vrail_{rail} {rail} 0 {shape}",
                f"X{rail}_divider {rail} tap_{rail} 0 {divider}",
                f"Ibias_{rail} bias_supply ib_{rail} 0.5u",
                f"X{rail} inp tap_{rail} {supply} 0 ib_{rail} out_{rail} ppfm_comp",
                f"Cload_{rail} out_{rail} 0 20f",
            ]
        half = VDC1 / 2
        measures += [
            f"meas tran {name}_request find v({name}_slow) when v(out_{name}_slow)={half} rise=1",
            f"meas tran {name}_release find v({name}_slow) when v(out_{name}_slow)={half} fall=1",
            f"meas tran {name}_request_at when v(out_{name}_fast)={half} rise=1",
            f"meas tran {name}_release_at when v(out_{name}_fast)={half} fall=1",
            f"meas tran {name}_request_cross when v({name}_fast)=$&{name}_request fall=1",
            f"meas tran {name}_release_cross when v({name}_fast)=$&{name}_release rise=1",
        ]
    stop = 2e-6 + 4 * 0.10 / 2e3 + 1e-6
    return lines + [".control", f"tran 5n {stop}", *measures, ".endc"]


def switches():
    """On-resistance of MP (MPA and MPB), MN and FW at their drivers' gate levels, each switch
    alone in its own copy of the power stage with the other two held off."""
    lines = [f"V1 vdc1 0 {VDC1}", f"V2 vdc2 0 {VDC2}"]
    cases = {  # copy: GPA, GN, GFW, current into AC
        "p": ("0", "vmin_p", "vmin_p", SWITCH_CURRENT),
        "n": ("vmax_n", "vdc1", "vmin_n", -SWITCH_CURRENT),
        "f": ("vmax_f", "vmin_f", "vdc1", SWITCH_CURRENT),
    }
    for copy, (gpa, gn, gfw, current) in cases.items():
        lines += [
            f"Vgpa_{copy} gpa_{copy} 0 0" if gpa == "0" else f"Rgpa_{copy} gpa_{copy} {gpa} 1k",
            f"Rgn_{copy} gn_{copy} {gn} 1k",
            f"Rgfw_{copy} gfw_{copy} {gfw} 1k",
            f"Iac_{copy} 0 ac_{copy} {current}",
            f"Xpower_{copy} ac_{copy} vdc1 vdc2 0 gpa_{copy} gn_{copy} gfw_{copy} x_{copy} "
            f"vmax_{copy} vmin_{copy} power_stage",
        ]
    return lines + [
        ".control",
        "op",
        f"let r_mp = (v(ac_p) - {VDC1}) / {SWITCH_CURRENT}",
        f"let r_mn = -v(ac_n) / {SWITCH_CURRENT}",
        f"let r_fw = (v(ac_f) - {VDC2}) / {SWITCH_CURRENT}",
        "print r_mp r_mn r_fw",
        ".endc",
    ]


def timer_and_polarity():
    """Dwell period from a START edge at the trimmed 1 uA, and pol's delay from AC crossing VDC2
    in the S3 swing of the receiver, both edges, in the third and fourth periods."""
    return [
        f"V1 vdc1 0 {VDC1}",
        f"V2 vdc2 0 {VDC2}",
        "Vstart start_source 0 pwl(0 0 100n 0 100.2n 1.2)",
        "Rstart start_source start 1k",
        "Itimer vdc1 ib_timer 1u",
        "Xtimer start ib_timer vdc2 0 done dwell_timer",
        "Cdone done 0 5f",
        f"Bac ac 0 v = max({VDC2} + 1.25 * sin(2 * 3.14159265 * 6.78e6 * time), -0.05)",
        f"Bmax vmax 0 v = max({VDC1}, v(ac) - 0.05)",
        "Ipol 0 ib_pol 2u",
        "Xpol ac vdc2 vdc1 0 ib_pol pol vmax pol_comp",
        "Cpol pol 0 30f",
        ".control",
        "tran 0.05n 700n",
        "meas tran done_at when v(done)=0.6 rise=1",
        f"meas tran ac_rise when v(ac)={VDC2} rise=3",
        f"meas tran pol_rise when v(pol)={VDC1 / 2} rise=3",
        f"meas tran ac_fall when v(ac)={VDC2} fall=3",
        f"meas tran pol_fall when v(pol)={VDC1 / 2} fall=3",
        ".endc",
    ]


def run_block(header, netlist, folder, name, body):
    lines = [f"model fit: {name}", f".include {header}", f".include {netlist}", *body, ".end"]
    path = os.path.join(folder, f"fit_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"fit_{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or TROUBLE.search(log):
        raise FitError(f"ngspice failed, see {path[:-3]}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"no reading of {', '.join(missing)}")
    return [figures[name] for name in names]


# FIT

def fit(header, netlist, folder):
    """Model parameters at the corner of header, every one from a block simulation."""
    folder = os.path.abspath(folder)
    params = {}
    ratio1, ratio2, r_div1, r_div2 = need(run_block(header, netlist, folder, "dividers",
                                                    dividers()),
                                          "ratio1", "ratio2", "r_div1", "r_div2")
    params.update(ratio1=ratio1, ratio2=ratio2, r_div1=r_div1, r_div2=r_div2)

    readings = run_block(header, netlist, folder, "rail_comparators",
                         rail_comparators(ratio1, ratio2))
    delays = []
    for name, ratio in (("reg1", ratio1), ("reg2", ratio2)):
        request, release, request_at, release_at, request_cross, release_cross = need(
            readings, f"{name}_request", f"{name}_release", f"{name}_request_at",
            f"{name}_release_at", f"{name}_request_cross", f"{name}_release_cross")
        low, high = request * ratio, release * ratio
        params[f"{name}_offset_v"] = (low + high) / 2 - VREF
        params[f"{name}_hyst_v"] = high - low
        if name == "reg2":
            delays += [request_at - request_cross, release_at - release_cross]
    params["reg_ns"] = float(np.mean(delays)) * 1e9

    params.update(zip(("r_mp", "r_mn", "r_fw"),
                      need(run_block(header, netlist, folder, "switches", switches()),
                           "r_mp", "r_mn", "r_fw")))

    done_at, ac_rise, pol_rise, ac_fall, pol_fall = need(
        run_block(header, netlist, folder, "timer_and_polarity", timer_and_polarity()),
        "done_at", "ac_rise", "pol_rise", "ac_fall", "pol_fall")
    params["dwell_ns"] = (done_at - 100.1e-9) * 1e9
    params["pol_ns"] = ((pol_rise - ac_rise) + (pol_fall - ac_fall)) / 2 * 1e9
    for name, value in params.items():
        if not np.isfinite(value):
            raise FitError(f"{name} = {value} is not a number")
    return params


def write_fit(params, path):
    """The model's include of fitted values; it is read before plusargs, which still override."""
    lines = ["// Generated by model/fit.py from block simulations at one corner."]
    lines += [f"{name} = {value:.9g};" for name, value in params.items()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# MODEL RUN

def run_model(folder, params, name="model", **knobs):
    """Compile the model with the fitted include and run it; returns its printed figures."""
    folder = os.path.abspath(folder)
    write_fit(params, os.path.join(folder, "enkapo_fit.svh"))
    binary = os.path.join(folder, f"{name}.vvp")
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-DENKAPO_FIT", f"-I{folder}", f"-I{ROOT}/model", "-s", "enkapo_run",
         "-o", binary, f"{ROOT}/model/enkapo.sv", f"{ROOT}/rtl/ppfm_ctrl.sv"],
        capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise FitError(f"the model did not compile: {compile_log.stderr.strip()[:400]}")
    arguments = [f"+{key}={value}" for key, value in knobs.items()]
    result = subprocess.run(["vvp", "-n", binary, *arguments], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise FitError(f"the model run failed, see {folder}/{name}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, log


# TRANSISTORS AT THE SAME CONDITIONS

def transistor_vdc2(env, folder, vac_oc, load):
    """VDC2 mean of the whole receiver after trim, as the regulation bench takes it."""
    figures, _ = trim.trim(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder,
                           float(env["SIGNOFF_VDD"]))
    log = receiver.run(receiver.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                     receiver.conditions(vac_oc, figures["trim_code"], load, load),
                                     receiver.regulation_stop(load), receiver.RAILS,
                                     receiver.write_rails(folder),
                                     watch=receiver.BOTH_RAILS),
                       folder, "transistors")
    time, vectors = measure.read_table(receiver.rails_table(folder), measure.RAIL_VECTORS)
    means, errors = measure.each_rail_mean(time, vectors, receiver.START, 0.6)
    if "vdc2_mean_v" not in means:
        raise FitError(f"no transistor VDC2 mean: {'; '.join(errors)}")
    return means["vdc2_mean_v"], measure.run_cost(log, receiver.simulated(log))


# COMMANDS

def bench(mode):
    env = os.environ
    folder = env["SIGNOFF_DIR"]
    vac_oc, load = 3.6, 1.0
    params = fit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder)
    model, _ = run_model(folder, params, vac_oc=vac_oc, load=load)
    if "vdc2_mean_v" not in model:
        raise FitError("the model made no whole VDC2 period")
    figures = {f"fit_{name}": value for name, value in params.items()}
    figures["model_vdc1_mean_v"] = model.get("vdc1_mean_v", float("nan"))
    figures["model_vdc2_mean_v"] = model["vdc2_mean_v"]
    if mode == "agreement":
        transistors, cost = transistor_vdc2(env, folder, vac_oc, load)
        figures["transistor_vdc2_mean_v"] = transistors
        figures["vdc2_error_pct"] = 100 * abs(model["vdc2_mean_v"] - transistors) / transistors
        figures.update(cost)
    return figures


def typical_header(folder):
    """Typical models without mismatch, for make model outside signoff."""
    folder = os.path.abspath(folder)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi {kit}/osdi/{model}.osdi\n")
    lines = [f".lib {kit}/models/{library} {section}" for library, section in (
        ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt"))]
    lines += [".temp 27", f".param vdd={VDC1} vdd2={VDC2}"]
    header = os.path.join(folder, "header.sp")
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    netlist = os.path.join(folder, "cells.sp")
    with open(netlist, "w") as handle:
        for block in BLOCKS:
            with open(os.path.join(ROOT, "netlist", f"{block}.sp")) as cell:
                handle.write(cell.read() + "\n")
    return header, netlist


def sweep(folder):
    """Fit at typical, then sweep coupling and each load, and say where a rail leaves its band."""
    os.makedirs(folder, exist_ok=True)
    header, netlist = typical_header(folder)
    params = fit(header, netlist, folder)
    write_fit(params, os.path.join(folder, "enkapo_fit.svh"))
    print("# fitted at typical: " + ", ".join(f"{k} = {v:.4g}" for k, v in params.items()))
    bands = {"vdc1_mean_v": (2.88, 3.12), "vdc2_mean_v": (1.152, 1.248)}
    rows, table = [], []
    points = [(vac, 1.0, 1.0) for vac in np.arange(2.5, 5.01, 0.25)]
    points += [(3.6, scale, 1.0) for scale in (0.2, 0.5, 2.0)]
    points += [(3.6, 1.0, scale) for scale in (0.2, 0.5, 2.0)]
    for vac, load1, load2 in points:
        # load1 and load2 multiply the load resistors, so a light load is a large factor
        name = f"sweep_{vac:.2f}_{load1:g}_{load2:g}"
        figures, _ = run_model(folder, params, name, vac_oc=vac, load1=1 / load1, load2=1 / load2,
                               stop_ns=30000)
        out = []
        for rail, (low, high) in bands.items():
            value = figures.get(rail)
            if value is None:
                out.append(f"{rail[:4]} no whole period")
            elif not low <= value <= high:
                out.append(f"{rail[:4]} {value:.4f} V outside {low}-{high}")
            else:
                out.append(f"{rail[:4]} {value:.4f} V")
        rows.append((vac, load1, load2, figures.get("vdc2_ripple_mv"), out))
        table.append([vac, load1, load2] + [figures.get(name, float("nan")) for name in COLUMNS])
    lines = ["| coupling V | VDC1 load x full | VDC2 load x full | VDC2 ripple mV | rails |",
             "|---|---|---|---|---|"]
    for vac, load1, load2, ripple, out in rows:
        lines.append(f"| {vac:.2f} | {load1:g} | {load2:g} | "
                     f"{'' if ripple is None else f'{ripple:.1f}'} | {'; '.join(out)} |")
    with open(os.path.join(folder, "sweep.csv"), "w") as handle:
        handle.write("# Generated by model/fit.py sweep: the model fitted at typical, nan where a rail "
                     "had no whole period.\n")
        handle.write(",".join(["vac_oc_v", "load1_x_full", "load2_x_full"] + COLUMNS) + "\n")
        for values in table:
            handle.write(",".join(f"{value:.6g}" for value in values) + "\n")
    with open(os.path.join(folder, "sweep.md"), "w") as handle:
        handle.write("Generated by model/fit.py sweep (make model): the model fitted at typical.\n\n")
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["model", "agreement", "sweep"])
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "model"))
    args = parser.parse_args(argv)
    try:
        if args.mode == "sweep":
            sweep(args.folder)
            return 0
        figures = bench(args.mode)
    except (FitError, measure.MeasureError, trim.TrimError, receiver.BenchError, KeyError,
            OSError, ValueError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
