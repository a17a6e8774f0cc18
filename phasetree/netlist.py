"""The subcircuits of a SPICE netlist, as far as the jitter bench needs them."""
import re

from .waveform import MeasurementError

SUPPLIES = {"vdd", "vss"}


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def is_mos(self):
        return "fet" in self.model

    @property
    def width(self):
        return float(self.params.get("w", 0))


def read_subcircuits(text):
    """Subcircuit name -> (ports, devices), from a netlist's text."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = subcircuits[words[1].lower()] = (ports, [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
            plain = [word.lower() for word in words[1:] if "=" not in word]
            current[1].append(Device(head, plain[:-1], plain[-1], params))
    if not subcircuits:
        raise MeasurementError("the netlist holds no subcircuit")
    return subcircuits


def own_devices(devices, node):
    """Devices that drive or load a node through a channel or a resistor body."""
    own = []
    for device in devices:
        if device.is_mos and node in (device.nodes[0], device.nodes[2]):
            own.append(device.name)
        elif "res" in device.model and node in device.nodes[:2]:
            own.append(device.name)
    return own


def pull_downs(devices, gate):
    """Nets that an nfet gated by a net pulls to vss, each with its total width."""
    widths = {}
    for device in devices:
        if not device.is_mos or "nfet" not in device.model or device.nodes[1] != gate:
            continue
        ends = {device.nodes[0], device.nodes[2]}
        if "vss" not in ends or len(ends) != 2:
            continue
        # An extractor may write the drain and source in either order.
        net = (ends - {"vss"}).pop()
        if net not in SUPPLIES:
            widths[net] = widths.get(net, 0) + device.width
    return widths


def inverter_chain(devices, start, stop):
    """Nodes from start to stop, each the output of the widest nfet pull-down gated by the one before."""
    chain, node = [], start
    for _ in range(len(devices)):
        pulls = pull_downs(devices, node)
        if not pulls:
            couplings = [device for device in devices if "cap" in device.model and node in device.nodes[:2]]
            if len(couplings) != 1 or chain:
                raise MeasurementError(f"no inverter is driven by {node}")
            node = [other for other in couplings[0].nodes[:2] if other != node][0]
            continue
        node = max(pulls, key=pulls.get)
        chain.append(node)
        if node == stop:
            return chain
    raise MeasurementError(f"no inverter chain from {start} to {stop}")


def flat_path(devices, instances, chain, ports):
    """Nets of a chain of stage instances in a flat netlist, whose inner nets are named INSTANCE_NODE.

    Each inner net is found by name and must be driven by the net before it. A stage's port net
    carries its parent's name, so it is taken as the widest pull-down of the net before it.
    """
    known = {node for device in devices for node in device.nodes}
    nets, previous = [], None
    for instance in instances:
        for node in chain:
            if node in ports:
                if previous is None:
                    raise MeasurementError(f"the path starts on the port {node} of {instance}")
                pulls = pull_downs(devices, previous)
                if not pulls:
                    raise MeasurementError(f"nothing in the flat netlist is driven by {previous}")
                net = max(pulls, key=pulls.get)
            else:
                net = f"{instance}_{node}"
                if net not in known:
                    raise MeasurementError(f"the flat netlist has no net {net}")
                if previous is not None and net not in pull_downs(devices, previous):
                    raise MeasurementError(f"{net} is not driven by {previous} in the flat netlist")
            nets.append(net)
            previous = net
    return nets
