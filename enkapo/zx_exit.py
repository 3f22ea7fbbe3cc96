"""Whole-receiver bench of the exit from 0X: FW opens on a request and the tank rings up from rest."""

import os
import sys

import numpy as np

from enkapo import measure, netlist, receiver

# Both rails start above their comparators' upper trip points (at most 3.042 V and 1.214 V over
# the corners of the ppfm_comp bench). VDC2 sags below its trip during the first ring-up, and S3
# passes to 0X once MN has lifted it back, after 1.1 to 1.9 us. The full load of VDC1 then brings
# reg1's request 1 to 2 us later.
VDC1_PRE = 3.06
VDC2_PRE = 1.225
PERIOD = 1 / 6.78e6
RING_UP = 1.5e-6  # window after the exit in which every carrier period needs a rising pol edge
REST = 0.5e-6  # shortest stay in 0X, about the decay time L_RX / R of the shorted tank
STOP = 4.5e-6
LEVEL = 0.6  # controller inputs and outputs on VDC2

LOGIC = ["v(xdut.arm_fw)", "v(xdut.set_fw)", "v(xdut.pol)", "v(xdut.reg1)", "v(xdut.reg2)"]
NAMES = ["arm_fw", "set_fw", "pol", "reg1", "reg2"]


def missing_periods(edges, start, stop):
    """Carrier periods from start, each wholly before stop, that hold no edge."""
    count = int((stop - start) // PERIOD)
    bounds = start + PERIOD * np.arange(count + 1)
    held = np.histogram(edges, bins=bounds)[0] if count else np.zeros(0)
    return int(np.count_nonzero(held == 0)), count


def zx_exit(env, folder):
    vac_oc = float(env["SIGNOFF_VAC_OC"])
    load = float(env["SIGNOFF_LOAD"])
    code = receiver.trimmed_code(env, folder)
    devices = receiver.hv_devices(env)
    saves = sorted(set(LOGIC) | {f"v({node})" for node in netlist.saved_nodes(devices)})
    table = os.path.join(folder, "zx.txt")
    control = [f"wrdata {table} " + " ".join(LOGIC)] + netlist.stress_control(devices)
    text = receiver.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                         receiver.conditions(vac_oc, code, load, load, vdc1_pre=VDC1_PRE,
                                             vdc2_pre=VDC2_PRE, swing_start=0),
                         STOP, saves, control)
    log = receiver.run(text, folder, "zx_exit")
    time, vectors = measure.read_table(table, NAMES)
    return {
        **exit_figures(time, vectors),
        "stress_v": receiver.stress_reading(log, devices),
        **measure.run_cost(log, receiver.simulated(log)),
    }


def exit_figures(time, vectors):
    """Entry and exit of the longest stay in 0X, and the periods after it without a pol edge."""
    # 0X AND ITS EXIT
    # The silent-pol fallback also arms FW, but it sets FW too, so a stay in 0X is an armed FW
    # with SET low after the reset release. A request can come within a period of the entry,
    # so the longest stay is the one whose exit is judged.
    zx = (vectors["arm_fw"] > LEVEL) & (vectors["set_fw"] < LEVEL) & (time > receiver.RELEASE)
    if not zx.any():
        raise receiver.BenchError("the run never entered 0X")
    entries = measure.crossings(time, zx.astype(float), 0.5)
    exits = measure.crossings(time, zx.astype(float), 0.5, rising=False)
    stays = [(entry, exits[exits > entry][0]) for entry in entries if np.any(exits > entry)]
    if not stays:
        raise receiver.BenchError(f"the run entered 0X at {entries[0] * 1e6:.3f} us and never "
                                  "left it")
    entry, leave = max(stays, key=lambda stay: stay[1] - stay[0])
    if leave - entry < REST:
        raise receiver.BenchError(f"the longest stay in 0X lasted {(leave - entry) * 1e9:.0f} ns, "
                                  "too short for the tank to come to rest")
    asking = [name for name in ("reg1", "reg2") if np.interp(leave, time, vectors[name]) > LEVEL]
    print(f"# 0X from {entry * 1e6:.3f} to {leave * 1e6:.3f} us, left on the request of "
          + (" and ".join(asking) or "neither rail"))

    # POL IN THE FIRST RING-UP
    # FW closes again at the next dwell or 0X, and pol rests with it, so the window ends there.
    again = entries[entries > leave]
    end = min(leave + RING_UP, time[-1], *again[:1])
    edges = measure.crossings(time, vectors["pol"], LEVEL)
    # FW leaves AC a few mV off VDC2 through 0X, so pol may already be high when FW opens. The
    # first swing then makes no rising edge, and the exit stands in for it.
    if np.interp(leave, time, vectors["pol"]) > LEVEL:
        edges = np.concatenate(([leave], edges))
    missing, periods = missing_periods(edges, leave, end)
    if periods == 0:
        raise receiver.BenchError(f"only {(end - leave) * 1e9:.0f} ns from the exit to the end "
                                  "of the window, less than a carrier period")
    print(f"# {periods} carrier periods after the exit, {missing} without a rising pol edge")
    return {
        "zx_entry_us": entry * 1e6,
        "zx_exit_us": leave * 1e6,
        "pol_missing_periods": missing,
    }


def main():
    return receiver.report("zx_exit", zx_exit)


if __name__ == "__main__":
    sys.exit(main())
