import os
from pathlib import Path

from namset.kit import Kit, KitError
from namset.spice import Job, RunFolder, SpiceError
from namset.spice import printed as printed_values
from namset.spice import PRINTED


def models():
    return Kit().models


def run(deck, folder):
    deck = Path(deck)
    try:
        return RunFolder(folder, Kit()).run(Job(deck.stem, deck.read_text())).output
    except (SpiceError, OSError) as error:
        raise KitError(str(error)) from None


def printed(output):
    try:
        return printed_values(output)
    except SpiceError as error:
        raise KitError(str(error)) from None


def printed_all(output, name):
    return [float(value) for found, value in PRINTED.findall(output) if found.lower() == name]


def signoff_paths():
    """SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR of a command bench."""
    try:
        paths = [Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as missing:
        raise KitError(f"{missing.args[0]} is not set; the bench runs under signoff") from None
    for path in paths[:2]:
        if not path.is_file():
            raise KitError(f"{path} does not exist")
    return paths
