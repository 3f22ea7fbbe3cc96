"""Flattening of the hand-written subcircuits, to name every hv device terminal as ngspice does."""

import re

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = {"0", "gnd!"}


class NetlistError(Exception):
    pass


def read_subcircuits(paths):
    """{name: (ports, instances)} where an instance is (name, nodes, model)."""
    subcircuits = {}
    current = None
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        text = re.sub(r"\n\+", " ", text)
        for raw in text.splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                subcircuits[current][1].append((keyword, nodes[:-1], nodes[-1]))
    return subcircuits


def hv_terminals(subcircuits, top, instance="xdut", top_nets=None):
    """[(device path, [d, g, s, b] as ngspice node names)] for every hv MOS under top.

    top_nets maps the top's ports to the bench's nets; ground maps to '0'.
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, _ = subcircuits[top]
    nets = {port: (top_nets or {}).get(port, port) for port in ports}
    found = []
    walk(subcircuits, top, instance, nets, found)
    if not found:
        raise NetlistError(f"no hv device under {top}")
    return found


def walk(subcircuits, name, path, nets, found):
    def resolve(node):
        if node in nets:
            return nets[node]
        if node in GROUND:
            return "0"
        return f"{path}.{node}"

    for instance, nodes, model in subcircuits[name][1]:
        if model in HV_DEVICES:
            found.append((f"{path}.{instance}", [resolve(node) for node in nodes[:4]]))
        elif model in subcircuits:
            ports = subcircuits[model][0]
            if len(ports) != len(nodes):
                raise NetlistError(f"{path}.{instance}: {len(nodes)} nodes for {len(ports)} ports of {model}")
            walk(subcircuits, model, f"{path}.{instance}",
                 {port: resolve(node) for port, node in zip(ports, nodes)}, found)


def stress_control(devices):
    """ngspice control lines that print 'stress DEVICE VOLTS' for each device's worst pair."""
    lines = []
    for device, terminals in devices:
        pairs = []
        for first in range(4):
            for second in range(first + 1, 4):
                a, b = terminals[first], terminals[second]
                if a == b:
                    continue
                pairs.append(f"vecmax(abs({voltage(a)}-{voltage(b)}))")
        if not pairs:
            # a dummy with every terminal on one net
            lines.append(f"echo stress {device} 0")
            continue
        lines.append(f"let stress_now = {pairs[0]}")
        for pair in pairs[1:]:
            lines.append(f"let stress_pair = {pair}")
            lines.append("if stress_pair > stress_now")
            lines.append("let stress_now = stress_pair")
            lines.append("end")
        lines.append(f"echo stress {device} $&stress_now")
    return lines


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def saved_nodes(devices):
    return sorted({node for _, terminals in devices for node in terminals if node != "0"})
