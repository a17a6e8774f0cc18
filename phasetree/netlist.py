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


def inverter_chain(devices, start, stop):
    """Nodes from start to stop, each the output of the widest nfet pull-down gated by the one before."""
    chain, node = [], start
    for _ in range(len(devices)):
        pulls = [device for device in devices if device.is_mos and "nfet" in device.model
                 and device.nodes[1] == node and device.nodes[2] == "vss" and device.nodes[0] not in SUPPLIES]
        if not pulls:
            couplings = [device for device in devices if "cap" in device.model and node in device.nodes[:2]]
            if len(couplings) != 1 or chain:
                raise MeasurementError(f"no inverter is driven by {node}")
            node = [other for other in couplings[0].nodes[:2] if other != node][0]
            continue
        node = max(pulls, key=lambda device: device.width).nodes[0]
        chain.append(node)
        if node == stop:
            return chain
    raise MeasurementError(f"no inverter chain from {start} to {stop}")
