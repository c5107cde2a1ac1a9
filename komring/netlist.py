"""Merge repeated transistors for nominal runs.

Devices of the same model, length and parameters whose terminals are the same nets are one device
with their fins summed, and so are identical two-device stacks between the same nets. BSIM-CMG
scales current and charge with NFIN, so at mismatch = 0 the merged netlist is the same circuit
with fewer evaluations, within about 5 ppm of current (one 80-fin device carries 4.7 ppm less than
40 devices of 2 fins on the same nets). Runs that draw mismatch must use the netlist as written.
"""

import re
from collections import defaultdict
from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: list
    comment: str
    fins: int

    @property
    def shape(self):
        return (self.model, tuple(self.params))

    def line(self):
        params = " ".join(self.params[:1] + [f"nfin={self.fins}"] + self.params[1:])
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {params}{self.comment}"


@dataclass
class Subcircuit:
    header: str
    ports: set
    devices: list = field(default_factory=list)
    capacitors: dict = field(default_factory=dict)  # node -> (name, value) of its wire load
    other: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_device(line):
    body, _, comment = line.partition(" $")
    words = body.split()
    if len(words) < 6:
        raise ValueError(f"transistor line too short: {line}")
    params, fins = [], None
    for word in words[6:]:
        match = re.fullmatch(r"(?i)nfin=(\d+)", word)
        if match:
            fins = int(match.group(1))
        else:
            params.append(word)
    if fins is None:
        raise ValueError(f"transistor without nfin: {line}")
    return Device(*words[:6], params, " $" + comment if comment else "", fins)


WIRE_LOAD = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\{[^}]*\}|\S+)\s*$", re.I)


def parse(text):
    """Subcircuits of a netlist, and the lines outside them."""
    outside, subcircuits, current = [], [], None
    for line in logical_lines(text):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            words = stripped.split()
            current = Subcircuit(stripped, {word for word in words[2:] if "=" not in word})
            subcircuits.append(current)
            outside.append(current)
        elif lowered.startswith(".ends"):
            current.other.append(stripped)
            current = None
        elif current is None:
            outside.append(line)
        elif stripped[:1].lower() == "n":
            current.devices.append(parse_device(stripped))
        else:
            match = WIRE_LOAD.match(stripped)
            if not match or match.group(3) not in current.ports | {"0"}:
                current.other.append(stripped)
            else:
                current.capacitors.setdefault(match.group(2), []).append(match)
    return outside, subcircuits


def merge_parallel(devices):
    groups = defaultdict(list)
    for device in devices:
        groups[(device.drain, device.gate, device.source, device.bulk, device.shape)].append(device)
    merged = []
    for group in groups.values():
        first = group[0]
        first.fins = sum(device.fins for device in group)
        merged.append(first)
    return merged


def merge_stacks(subcircuit):
    """Identical two-device stacks whose middle nets touch nothing else but a wire load."""
    uses = defaultdict(list)
    for device in subcircuit.devices:
        for role in ("drain", "gate", "source", "bulk"):
            uses[getattr(device, role)].append((device, role))
    gate_or_bulk = {device.gate for device in subcircuit.devices} | {device.bulk for device in subcircuit.devices}
    loads = {node: matches for node, matches in subcircuit.capacitors.items()}
    other_text = " ".join(line.partition(" $")[0] for line in subcircuit.other if not line.startswith("*"))
    chains = defaultdict(list)
    for node, users in uses.items():
        if node in subcircuit.ports or node in gate_or_bulk or len(users) != 2:
            continue
        if re.search(rf"(?<![\w.]){re.escape(node)}(?![\w.])", other_text) or len(loads.get(node, [])) > 1:
            continue
        (upper, upper_role), (lower, lower_role) = users
        if upper_role == "drain":
            upper, lower = lower, upper
        if not (upper.source == node and lower.drain == node):
            continue
        load = loads.get(node, [None])[0]
        key = (upper.drain, upper.gate, upper.bulk, upper.shape, upper.fins,
               lower.source, lower.gate, lower.bulk, lower.shape, lower.fins,
               (load.group(3), load.group(4)) if load else None)
        chains[key].append((node, upper, lower))
    removed = set()
    for group in chains.values():
        if len(group) < 2:
            continue
        node, upper, lower = group[0]
        upper.fins *= len(group)
        lower.fins *= len(group)
        for other_node, other_upper, other_lower in group[1:]:
            removed |= {id(other_upper), id(other_lower)}
            subcircuit.capacitors.pop(other_node, None)
        if node in subcircuit.capacitors:
            match = subcircuit.capacitors[node][0]
            value = match.group(4).strip("{}")
            subcircuit.capacitors[node] = [re.match(WIRE_LOAD, f"{match.group(1)} {node} {match.group(3)} "
                                                                 f"{{{len(group)}*({value})}}")]
    subcircuit.devices = [device for device in subcircuit.devices if id(device) not in removed]


def merged(text):
    """The netlist with repeated transistors merged, and the device counts before and after."""
    outside, subcircuits = parse(text)
    before = sum(len(subcircuit.devices) for subcircuit in subcircuits)
    for subcircuit in subcircuits:
        subcircuit.devices = merge_parallel(subcircuit.devices)
        merge_stacks(subcircuit)
        subcircuit.devices = merge_parallel(subcircuit.devices)
    after = sum(len(subcircuit.devices) for subcircuit in subcircuits)
    lines = []
    for item in outside:
        if isinstance(item, Subcircuit):
            lines.append(item.header)
            lines += [device.line() for device in item.devices]
            lines += [match.group(0) for matches in item.capacitors.values() for match in matches]
            lines += item.other
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", before, after
