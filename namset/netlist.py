import re
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w_nm: int
    l_nm: int
    ng: int

    @property
    def kind(self):
        return MOS_MODELS[self.model]

    @property
    def finger_nm(self):
        return self.w_nm // self.ng


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict

    def device(self, name):
        found = self.devices.get(name.lower())
        if found is None:
            raise NetlistError(f"device {name} is missing from subcircuit {self.name}")
        return found

    def require(self, names):
        missing = [name for name in names if name.lower() not in self.devices]
        if missing:
            raise NetlistError(f"subcircuit {self.name} lacks devices the layout needs: {' '.join(missing)}")

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update((device.drain, device.gate, device.source, device.body))
        return found


def parse_value(text):
    match = NUMBER.match(text.strip().strip("'\"").lower())
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def to_nm(value, what):
    nm = round(value * 1e9)
    if nm <= 0 or abs(value * 1e9 - nm) > 1e-3:
        raise NetlistError(f"{what} = {value:g} m is not a whole number of nanometres")
    return nm


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", raw + " ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def read_mosfet(number, line):
    line = re.sub(r"\s*=\s*", "=", line)
    tokens = line.lower().split()
    positional = [token for token in tokens if "=" not in token]
    if tokens[:len(positional)] != positional:
        raise NetlistError(f"line {number}: parameters before the nodes: {line}")
    if len(positional) != 6:
        raise NetlistError(f"line {number}: a MOSFET needs four nodes and a model: {line}")
    name, drain, gate, source, body, model = positional
    if model not in MOS_MODELS:
        raise NetlistError(f"line {number}: model {model} of {name} is not one the layout can draw")

    params = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value or key in params:
            raise NetlistError(f"line {number}: garbled parameter '{token}'")
        params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {number}: {name} has no {key}")

    ng_value = parse_value(params.get("ng", "1"))
    if ng_value != int(ng_value) or ng_value < 1:
        raise NetlistError(f"line {number}: {name} has ng = {params['ng']}, not a positive whole number")
    m_value = parse_value(params.get("m", "1"))
    if m_value != 1:
        raise NetlistError(f"line {number}: {name} has m = {params['m']}; the layout draws only m = 1")

    ng = int(ng_value)
    w_nm = to_nm(parse_value(params["w"]), f"w of {name}")
    l_nm = to_nm(parse_value(params["l"]), f"l of {name}")
    # the kit's PCells lose their contacts off this grid
    if w_nm % ng or (w_nm // ng) % 10:
        raise NetlistError(f"line {number}: {name} has a finger width w/ng = {w_nm / ng / 1000:g} um, "
                           "not a multiple of 10 nm")
    return Mosfet(name, drain, gate, source, body, model, w_nm, l_nm, ng)


def read_subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    name = name.lower()
    found = None
    inside = False
    for number, line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside .subckt {found.name}")
            if len(words) > 1 and words[1] == name:
                if found:
                    raise NetlistError(f"line {number}: subcircuit {name} is defined twice")
                ports = []
                for word in words[2:]:
                    if "=" in word or word == "params:":
                        break
                    ports.append(word)
                found = Subcircuit(name, ports, {})
                inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
        elif words[0][0] in "xm":
            device = read_mosfet(number, line)
            if device.name in found.devices:
                raise NetlistError(f"line {number}: {device.name} appears twice")
            found.devices[device.name] = device
        else:
            raise NetlistError(f"line {number}: the layout cannot draw '{line}'")

    if found is None:
        raise NetlistError(f"{path} has no subcircuit {name}")
    if inside:
        raise NetlistError(f"{path}: subcircuit {name} has no .ends")
    return found


# any cell netlist, schematic or extracted, for the benches that copy and change it

# kit subcircuits and their node counts; every other subcircuit must be defined in the netlist
KIT_DEVICES = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "cap_cmim": 2}
ELEMENT_NODES = {"c": 2, "r": 2, "m": 4}


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    params: list
    line: int

    @property
    def kind(self):
        return self.name[0]

    def param(self, key, default=None):
        for token in self.params:
            name, _, value = token.partition("=")
            if name == key:
                return parse_value(value)
        if default is None:
            raise NetlistError(f"line {self.line}: {self.name} has no {key}")
        return default

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


@dataclass
class Circuit:
    name: str
    ports: list
    elements: list
    line: int


def read_element(number, line):
    tokens = re.sub(r"\s*=\s*", "=", line).lower().split()
    positional = [token for token in tokens if "=" not in token]
    if tokens[:len(positional)] != positional:
        raise NetlistError(f"line {number}: parameters before the nodes: {line}")
    params = tokens[len(positional):]
    for token in params:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"line {number}: garbled parameter '{token}'")

    name, kind = positional[0], positional[0][0]
    if kind == "x":
        if len(positional) < 3:
            raise NetlistError(f"line {number}: a subcircuit instance needs nodes and a subcircuit: {line}")
        nodes, model = positional[1:-1], positional[-1]
    elif kind in ELEMENT_NODES:
        count = ELEMENT_NODES[kind]
        if len(positional) != count + 2:
            raise NetlistError(f"line {number}: {name} needs {count} nodes and a "
                               f"{'model' if kind == 'm' else 'value'}: {line}")
        nodes, model = positional[1:-1], positional[-1]
        if kind != "m":
            parse_value(model)
    else:
        raise NetlistError(f"line {number}: {name} is not an element of a cell netlist "
                           f"(only x, m, c and r are): {line}")
    return Element(name, nodes, model, params, number)


def read_circuits(text):
    """Every .subckt of the text by name; anything else outside them but .end is an error."""
    circuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            if any("=" in word or word == "params:" for word in words[2:]):
                raise NetlistError(f"line {number}: subcircuit {words[1]} has parameters, which a cell "
                                   "netlist does not use")
            if words[1] in circuits:
                raise NetlistError(f"line {number}: subcircuit {words[1]} is defined twice")
            current = Circuit(words[1], words[2:], [], number)
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"line {number}: .ends {words[1]} closes subcircuit {current.name}")
            circuits[current.name] = current
            current = None
        elif current is None:
            if words[0] != ".end":
                raise NetlistError(f"line {number}: '{line}' lies outside every subcircuit")
        elif words[0].startswith("."):
            raise NetlistError(f"line {number}: {words[0]} inside subcircuit {current.name}")
        else:
            element = read_element(number, line)
            if any(other.name == element.name for other in current.elements):
                raise NetlistError(f"line {number}: {element.name} appears twice in {current.name}")
            current.elements.append(element)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return circuits


def flatten(circuits, top):
    """Subcircuit top with every instance of a defined subcircuit expanded, down to kit devices.

    An inner net n of instance x1 becomes x1_n, as in the kit's extraction, and an element e
    inside it e_x1.
    """
    if top not in circuits:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    root = circuits[top]
    flat = Circuit(root.name, list(root.ports), [], root.line)
    names = set()

    def expand(circuit, nets, path, parents):
        for element in circuit.elements:
            nodes = [nets.get(node, node if not path or node == "0" else f"{path}_{node}")
                     for node in element.nodes]
            name = element.name if not path else f"{element.name}_{path}"
            if element.kind == "x" and element.model in circuits:
                inner = circuits[element.model]
                if inner.name in parents:
                    raise NetlistError(f"line {element.line}: subcircuit {inner.name} instantiates itself")
                if len(inner.ports) != len(nodes):
                    raise NetlistError(f"line {element.line}: {element.name} gives {len(nodes)} nodes to "
                                       f"subcircuit {inner.name}, which has {len(inner.ports)} ports")
                inner_path = element.name if not path else f"{path}_{element.name}"
                expand(inner, dict(zip(inner.ports, nodes)), inner_path, parents | {inner.name})
                continue
            if element.kind == "x":
                if element.model not in KIT_DEVICES:
                    raise NetlistError(f"line {element.line}: {element.name} instantiates {element.model}, "
                                       "which is neither in the netlist nor a kit device")
                if len(nodes) != KIT_DEVICES[element.model]:
                    raise NetlistError(f"line {element.line}: {element.model} {element.name} needs "
                                       f"{KIT_DEVICES[element.model]} nodes, not {len(nodes)}")
            if name in names:
                raise NetlistError(f"line {element.line}: two elements flatten to the name {name}")
            names.add(name)
            flat.elements.append(Element(name, nodes, element.model, element.params, element.line))

    expand(root, {port: port for port in root.ports}, "", {root.name})
    return flat


def is_mos(element):
    return element.model in MOS_MODELS


def width_um(element):
    """Drawn width of a MOS element, all fingers and multipliers included."""
    return element.param("w") * element.param("m", 1.0) * 1e6
