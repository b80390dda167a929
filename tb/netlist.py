import re
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = "fogwake_core"
SCHEMATIC = ROOT / "spice" / "fogwake_core.spice"
CORE_NETS = {"vdd": "vdd", "vss": "0", "rf_in": "rf_in", "rf_src": "rf_src", "rf_out": "rf_out",
             "en": "en", "fc": "fc"}  # the core's ports, as the benches' xdut connects them
NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8"
MOSFETS = {NMOS, PMOS}
KIT_DEVICE = "sky130_fd_pr__"

# A device is every finger with this gate and body between the same two nets, drain and source
# in the order of its schematic instance
Device = namedtuple("Device", "name cell drain gate source body fingers")


class BenchError(Exception):
    pass


# READING

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """{name: (ports, [(instance, nets, cell)])} of every .subckt, with x instances only."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"garbled line: {line}")
            current = words[1].lower()
            subckts[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            if len(words) < 3:
                raise BenchError(f"garbled instance: {line}")
            subckts[current][1].append((keyword, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return subckts


def flatten(subckts, top=CORE):
    """Transistors under top as (path, cell, nets), with inner nets spelt by their dotted path."""
    if top not in subckts:
        raise BenchError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(name, prefix, mapping, depth):
        if depth > 8:
            raise BenchError(f"{name} nests too deep")
        for instance, nets, cell in subckts[name][1]:
            outer = [mapping.get(net, f"{prefix}{net}") for net in nets]
            path = f"{prefix}{instance}"
            if cell in MOSFETS:
                devices.append((path, cell, outer))
            elif cell in subckts:
                ports = subckts[cell][0]
                if len(ports) != len(outer):
                    raise BenchError(f"{path} has {len(outer)} nets for the {len(ports)} ports of {cell}")
                walk(cell, f"{path}.", dict(zip(ports, outer)), depth + 1)
            elif not cell.startswith(KIT_DEVICE):
                raise BenchError(f"{path} calls {cell}, which the netlist does not define")

    ports = subckts[top][0]
    walk(top, "", {port: port for port in ports}, 0)
    return devices


def with_includes(path, depth=0):
    """The text of a SPICE file with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise BenchError(f"{path} nests its includes too deep")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        lines.append(with_includes(path.parent / match.group(1), depth + 1) if match else line)
    return "\n".join(lines)


# NETS

def same_net(first, second):
    """Extraction writes an inner net x1 of xinput as xinput_x1, the schematic as xinput.x1."""
    return first.replace(".", "_") == second.replace(".", "_")


def net_key(net):
    return net.replace(".", "_")


def node_probe(node, nets):
    """Name of an inner or port net of the core in a deck whose copy of the core is xdut."""
    if node in CORE_NETS:
        return CORE_NETS[node]
    spelt = [net for net in nets if same_net(net, node)]
    if len(spelt) != 1:
        raise BenchError(f"the core has {len(spelt)} nets named like {node}")
    return f"xdut.{spelt[0]}"


# DEVICES

def device_key(cell, nets):
    drain, gate, source, body = (net_key(net) for net in nets)
    return cell, gate, frozenset((drain, source)), body


def devices_on(nodes, devices, schematic):
    """Devices with a terminal on any of the nodes, fingers grouped by their nets and named
    by the schematic instances with the same nets.

    devices and schematic are (path, cell, nets) lists from flatten: the netlist that is
    simulated, and the schematic core that gives names and the drain end."""
    wanted = {net_key(node) for node in nodes}
    named = {}
    for path, cell, nets in schematic:
        if len(nets) != 4:
            raise BenchError(f"{path} has {len(nets)} terminals")
        named.setdefault(device_key(cell, nets), []).append((path, nets))

    groups = {}
    for path, cell, nets in devices:
        if len(nets) != 4:
            raise BenchError(f"{path} has {len(nets)} terminals")
        if wanted & {net_key(net) for net in nets}:
            groups.setdefault(device_key(cell, nets), []).append((path, nets))

    found = []
    for key, fingers in groups.items():
        if key not in named:
            nets = fingers[0][1]
            raise BenchError(f"{fingers[0][0]} ({' '.join(nets)}) matches no transistor of the schematic")
        instances = named[key]
        drain, gate, source, body = instances[0][1]
        # Keep the simulated netlist's spelling of each net, with the schematic's choice of drain
        spelling = {net_key(net): net for net in fingers[0][1]}
        found.append(Device("+".join(path for path, _ in instances), key[0], spelling[net_key(drain)],
                            spelling[net_key(gate)], spelling[net_key(source)], spelling[net_key(body)],
                            [path for path, _ in fingers]))

    missing = [node for node in nodes if not any(net_key(node) in {net_key(net) for net in device[2:6]}
                                                  for device in found)]
    return sorted(found, key=lambda device: device.name), missing


def core_devices(netlist_text, schematic=SCHEMATIC):
    """Transistors of the simulated core and of the schematic core, each as (path, cell, nets)."""
    simulated = flatten(read_subckts(netlist_text))
    drawn = flatten(read_subckts(with_includes(schematic)))
    return simulated, drawn
