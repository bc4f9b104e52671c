from pathlib import Path

import pytest

from namset.netlist import logical_lines

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"
REFERENCE = CASES / "ota_topology.spice"
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PINS = ("drain", "gate", "source", "body")
SIZES = ("w", "l", "ng", "m")


class TopologyError(Exception):
    pass


def parse_device(fields):
    name = fields[0].lower()
    split = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    positional, params = fields[1:split], fields[split:]
    if any("=" not in field for field in params):
        raise TopologyError(f"{name}: a node follows the parameters: {' '.join(fields)}")
    if len(positional) != 5:
        raise TopologyError(f"{name}: expected four nets and a model, got: {' '.join(fields)}")
    *nets, model = positional
    if model not in MODELS:
        raise TopologyError(f"{name}: unknown model {model}")
    keys = {field.split("=", 1)[0].lower() for field in params}
    missing = [key for key in SIZES if key not in keys]
    if missing:
        raise TopologyError(f"{name}: no {' '.join(missing)} given")
    return name, tuple(nets), model


def parse_subckt(text):
    name = None
    ports = []
    devices = {}
    ended = False
    for _, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if ended:
            raise TopologyError(f"line after .ends: {line}")
        if keyword == ".subckt":
            if name is not None or len(fields) < 2:
                raise TopologyError(f"unexpected .subckt line: {line}")
            name, ports = fields[1], fields[2:]
        elif keyword == ".ends":
            if name is None:
                raise TopologyError(".ends without .subckt")
            ended = True
        elif keyword.startswith("x") and name is not None:
            device, nets, model = parse_device(fields)
            if device in devices:
                raise TopologyError(f"{device} appears twice")
            devices[device] = (nets, model)
        else:
            raise TopologyError(f"unexpected line: {line}")
    if name is None:
        raise TopologyError("no .subckt found")
    if not ended:
        raise TopologyError(f"subcircuit {name} has no .ends")
    return name, ports, devices


def load(path):
    return parse_subckt(Path(path).read_text())


def device_order(name):
    digits = "".join(character for character in name if character.isdigit())
    return (int(digits) if digits else -1, name)


def differences(netlist, reference):
    name, ports, devices = netlist
    want_name, want_ports, want_devices = reference
    found = []
    if name != want_name:
        found.append(f"subcircuit {name}, expected {want_name}")
    if ports != want_ports:
        found.append(f"ports {' '.join(ports)}, expected {' '.join(want_ports)}")
    for device in sorted(want_devices.keys() - devices.keys(), key=device_order):
        found.append(f"{device} missing")
    for device in sorted(devices.keys() - want_devices.keys(), key=device_order):
        found.append(f"{device} not in the reference")
    for device in sorted(devices.keys() & want_devices.keys(), key=device_order):
        (nets, model), (want_nets, want_model) = devices[device], want_devices[device]
        for pin, net, want in zip(PINS, nets, want_nets):
            if net != want:
                found.append(f"{device} {pin} on {net}, expected {want}")
        if model != want_model:
            found.append(f"{device} model {model}, expected {want_model}")
    return found


@pytest.fixture(scope="module")
def built_netlist(ota_netlist):
    return ota_netlist.read_text()


def test_schematic_matches_topology(built_netlist):
    assert differences(parse_subckt(built_netlist), load(REFERENCE)) == []


def test_reference_topology():
    name, ports, devices = load(REFERENCE)
    assert name == "ota"
    assert ports == ["vdd", "vss", "ibias", "vinp", "vinn", "vout"]
    assert sorted(devices, key=device_order) == [f"xm{number}" for number in range(1, 24)]


@pytest.mark.parametrize("case, message", [
    ("ota_missing_device.spice", "xm16 missing"),
    ("ota_extra_device.spice", "xm27 not in the reference"),
    ("ota_swapped_pin.spice", "xm7 drain on fb, expected vout"),
    ("ota_wrong_model.spice", "xm13 model sg13_hv_nmos, expected sg13_hv_pmos"),
    ("ota_port_order.spice", "ports vdd vss ibias vinn vinp vout, expected vdd vss ibias vinp vinn vout"),
])
def test_fault_is_reported(case, message):
    faulty, reference = load(CASES / case), load(REFERENCE)
    assert message in differences(faulty, reference)
    assert differences(reference, faulty) != []


def test_sizes_are_not_compared():
    resized = CASES / "ota_resized.spice"
    assert resized.read_text().splitlines()[1:] != REFERENCE.read_text().splitlines()[1:]
    assert differences(load(resized), load(REFERENCE)) == []


@pytest.mark.parametrize("case", ["ota_garbled.spice", "ota_truncated.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(TopologyError):
        load(CASES / case)


def test_empty_netlist_fails():
    with pytest.raises(TopologyError):
        parse_subckt("")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        load(CASES / "ota_absent.spice")
