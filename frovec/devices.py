"""MOS devices of a netlist found by the nets on their terminals, so renumbered extracted devices are found too."""

from dataclasses import dataclass


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of the text as name -> (ports, MOS devices); a subcircuit left open fails."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} has no .ends before .subckt {words[1]}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0][0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1] if nodes else ""
            if "fet" in model and len(nodes) == 5:
                found[current][1].append(Device(words[0], model, *nodes[:4]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def matching(devices, gate, channel):
    """Devices with this gate net whose drain and source are the two nets of channel, either way round."""
    wanted = {net.lower() for net in channel}
    return [device for device in devices if device.gate == gate.lower() and {device.drain, device.source} == wanted]


def probe(instance_path, device, quantity):
    """The ngspice vector of an operating-point quantity of one device below instance_path."""
    path = f"{instance_path}.{device.name}".lower()
    if device.name.startswith("m"):
        return f"@m.{path}[{quantity}]"
    return f"@m.{path}.m{device.model}[{quantity}]"
