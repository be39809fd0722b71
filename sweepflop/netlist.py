# ======================================================================
# netlist.py  CDL reading and parameter overrides
# ======================================================================

import dataclasses
import re

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
KINDS = {NFET: "n", PFET: "p"}
SUPPLIES = ("VPWR", "VGND")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name:   str
    kind:   str     # "n" or "p"
    drain:  str
    gate:   str
    source: str
    body:   str
    width:  float
    length: float

    @property
    def ends(self):
        return {self.drain, self.source}


@dataclasses.dataclass
class Circuit:
    name:       str
    ports:      list
    parameters: dict
    devices:    dict

    def device(self, name):
        if name not in self.devices:
            raise NetlistError(f"{self.name} has no device {name}")
        return self.devices[name]

    def nets(self):
        return sorted({net for device in self.devices.values() for net in (device.drain, device.gate, device.source)})


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _value(text, parameters):
    text = text.strip().strip("{}'\"")
    if text in parameters:
        return parameters[text]
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u)?", text, re.I)
    if not match:
        raise NetlistError(f"can't read the size {text!r}")
    return float(match[1])


def _pairs(words):
    pairs, plain = {}, []
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            pairs[key.lower()] = value
        else:
            plain.append(word)
    return plain, pairs


def read(path, name, overrides=None):
    """The subcircuit name of a CDL file, with its .param defaults replaced by overrides."""
    with open(path) as handle:
        text = re.sub(r"\n\s*\+", " ", handle.read())
    inside, found = False, None
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"{path}:{number}: subcircuit inside a subcircuit")
            inside = words[1] == name
            if inside:
                ports, defaults = _pairs(words[2:])
                parameters = {key: float(value) for key, value in defaults.items()}
                for key, value in (overrides or {}).items():
                    if key not in parameters:
                        raise NetlistError(f"{name} has no parameter {key}")
                    parameters[key] = float(value)
                found = Circuit(name, ports, parameters, {})
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            plain, pairs = _pairs(words)
            if len(plain) != 6 or plain[5] not in KINDS:
                raise NetlistError(f"{path}:{number}: not a 5 V device line: {line}")
            device = Device(plain[0], KINDS[plain[5]], *plain[1:5],
                            _value(pairs.get("w", ""), found.parameters), _value(pairs.get("l", ""), found.parameters))
            if device.name in found.devices:
                raise NetlistError(f"{path}:{number}: {device.name} twice")
            found.devices[device.name] = device
        elif inside:
            raise NetlistError(f"{path}:{number}: unread line: {line}")
    if found is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    if inside:
        raise NetlistError(f"{path} ends inside {name}")
    return found
