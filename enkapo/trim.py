"""Production trim of the bias current: read IMON at every code and pick the nearest."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

CODES = range(32)
IMON_TARGET = 1e-6
TARGETS = {  # output port and its current at the trimmed point, A
    "ib_adp": 4e-6,
    "ib_adn": 4e-6,
    "ib_pol": 2e-6,
    "ib_reg1": 0.5e-6,
    "ib_reg2": 0.5e-6,
    "ib_tmr": 1e-6,
    "imon": 1e-6,
}
NOMINAL_CODE = 15
TRIM_VDC1 = 3.0
LOAD_VOLTAGE = 0.8  # consumer IB pins sit near a diode drop
IMON_PIN_VOLTAGE = 1.0


class TrimError(Exception):
    pass


# PICKING

def parse_readings(text, prefix):
    """Collect 'prefix CODE VALUE' lines into {code: value}; every code must appear once."""
    readings = {}
    pattern = re.compile(rf"^{prefix}\s+(\S+)\s+(\S+)\s*$")
    for line in text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise TrimError(f"garbled reading: {line!r}")
        try:
            code = int(float(match.group(1)))
            value = float(match.group(2))
        except ValueError as error:
            raise TrimError(f"garbled reading: {line!r}") from error
        if code in readings:
            raise TrimError(f"code {code} read twice")
        readings[code] = value
    missing = [code for code in CODES if code not in readings]
    if missing:
        raise TrimError(f"no reading for codes {missing}")
    return readings


def pick_code(readings, target=IMON_TARGET):
    """Code whose monitor current lies nearest the target; the lower code wins a tie."""
    if not readings:
        raise TrimError("no readings")
    for code, value in readings.items():
        if not value > 0:
            raise TrimError(f"monitor current {value!r} at code {code} is not positive")
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def worst_error_pct(currents):
    """Largest error of any output from its target, percent, and the output that has it."""
    missing = [name for name in TARGETS if name not in currents]
    if missing:
        raise TrimError(f"no current for {missing}")
    errors = {name: (currents[name] / TARGETS[name] - 1) * 100 for name in TARGETS}
    name = max(sorted(errors), key=lambda key: abs(errors[key]))
    return abs(errors[name]), name


# DECKS

def bias_deck(header, netlist, vdc1, codes):
    """A deck that prints 'imon CODE I' and 'out:NAME CODE I' for each code."""
    outputs = [name for name in TARGETS if name != "imon"]
    lines = [
        "bias core trim readings",
        f".include {header}",
        f".include {netlist}",
        ".param code=15",
        f"Vdc1 vdc1 0 {vdc1}",
        "Vdc2 vdc2 0 {vdd2}",
    ]
    for bit in range(5):
        lines.append(f"Vtrim{bit} trim{bit} 0 {{vdd2*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}")
    for name in outputs:
        lines.append(f"Vload_{name} {name} 0 {LOAD_VOLTAGE}")
    lines.append(f"Vload_imon imon 0 {IMON_PIN_VOLTAGE}")
    lines.append("Xbias vdc1 vdc2 0 trim0 trim1 trim2 trim3 trim4 "
                 + " ".join(outputs) + " imon bias_ok bias_core")
    lines.append("Cbias_ok bias_ok 0 20f")
    lines += [".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alterparam code={code}", "reset", "op"]
        lines.append(f"echo imon {code} $&i(vload_imon)")
        for name in outputs:
            lines.append(f"echo out:{name} {code} $&i(vload_{name})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(deck, folder):
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "trim.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "rror" in log:
        raise TrimError(f"ngspice failed, see {os.path.join(folder, 'trim.log')}")
    return log


def output_currents(log, code):
    """Currents at one code. ngspice reports a source's current flowing in at its + node."""
    currents = {"imon": parse_readings_single(log, "imon", code)}
    for name in TARGETS:
        if name != "imon":
            currents[name] = parse_readings_single(log, f"out:{name}", code)
    return {name: abs(value) for name, value in currents.items()}


def parse_readings_single(text, prefix, code):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == prefix and int(float(fields[1])) == code:
            return float(fields[2])
    raise TrimError(f"no {prefix} reading at code {code}")


def trim(header, netlist, folder, vdc1_check):
    """Trim at TRIM_VDC1, then report errors at vdc1_check before and after trim."""
    log = run_deck(bias_deck(header, netlist, TRIM_VDC1, CODES), folder)
    monitor = {code: abs(value) for code, value in parse_readings(log, "imon").items()}
    code = pick_code(monitor)
    check = run_deck(bias_deck(header, netlist, vdc1_check, [NOMINAL_CODE, code]), folder)
    before, before_name = worst_error_pct(output_currents(check, NOMINAL_CODE))
    after, after_name = worst_error_pct(output_currents(check, code))
    return {
        "trim_code": code,
        "imon_untrimmed_ua": monitor[NOMINAL_CODE] * 1e6,
        "bias_error_untrimmed_pct": before,
        "bias_error_pct": after,
    }, (before_name, after_name)


def own_header(folder, seed, vdd2):
    """Typical models with mismatch, for a die picked by seed outside signoff."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    models = os.path.join(kit, "models")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
        for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            handle.write(f"osdi {kit}/osdi/{model}.osdi\n")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".option seed={seed}",
        ".temp 27",
        f".param vdd2={vdd2}",
    ]
    path = os.path.join(folder, "header.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, help="one mismatch die at 27 C, outside signoff")
    parser.add_argument("--netlist", default="netlist/bias_core.sp")
    args = parser.parse_args(argv)

    try:
        if args.seed is None:
            folder = os.environ["SIGNOFF_DIR"]
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            vdc1_check = float(os.environ["SIGNOFF_VDD"])
        else:
            folder = os.path.abspath(
                tempfile.mkdtemp(prefix="trim_", dir=os.environ.get("TRIM_DIR", "build")))
            header = own_header(folder, args.seed, 1.2)
            netlist = os.path.abspath(args.netlist)
            vdc1_check = TRIM_VDC1
        figures, names = trim(header, netlist, folder, vdc1_check)
    except (TrimError, KeyError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"# worst output before trim: {names[0]}, after trim: {names[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
