"""Controller testbench around the model and the controller's reset test, both in Icarus."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = [  # top module, sources, figure it prints
    ("ctrl_bench", ["model/enkapo.sv", "rtl/ppfm_ctrl.sv", "tb/ctrl_bench.sv"], "failures"),
    ("ctrl_reset", ["rtl/ppfm_ctrl.sv", "tb/ctrl_reset.sv"], "reset_unknowns"),
]
TIMEOUT = 900  # s, for each compile and each run


class BenchError(Exception):
    pass


def figure(text, name):
    """The count printed as 'name = N'; exactly one such line must be present."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the output, expected 1")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"garbled figure: {name} = {values[0]}")
    return int(values[0])


def execute(command, log, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run(top, sources, name, folder):
    """Compile and run one top module, echo what it reports and return its figure."""
    binary = os.path.join(folder, f"{top}.vvp")
    execute(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-s", top, "-o", binary]
            + [os.path.join(ROOT, source) for source in sources],
            os.path.join(folder, f"{top}.compile.log"), folder)
    output = execute(["vvp", "-n", binary], os.path.join(folder, f"{top}.log"), folder)
    # Only the figure is printed as 'name = N', so the other lines cannot be read as figures.
    for line in output.splitlines():
        if " = " not in line and "$finish" not in line:
            print(f"{top}: {line}")
    return figure(output, name)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl_bench")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the path")
        figures = [(name, run(top, sources, name, folder)) for top, sources, name in RUNS]
    except BenchError as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
