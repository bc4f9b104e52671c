import argparse
from pathlib import Path
import re
import shlex
import sys
import time

from .kit import Kit, KitError
from .mdac import default_schematic, size_mdac
from .report import (ReportError, gain_table, predicted_gains, predicted_stage, simulated_gains, simulated_stage,
                     stage_table)
from .ota import SizingError
from .schematic import SchematicError
from .spec import NAMES, Spec, SpecError, parse_quantity
from .spice import SpiceError
from .tables import (CORNERS, DEVICES, TEMPERATURES, TableError, Tables, build, default_folder, read_table,
                     slice_table)

NEGATIVE = re.compile(r"-\.?\d")

# make's stamp of a complete set of tables
STAMP = ".built"

# option, argument and the attributes of the Spec that it sets
CHANGES = (("--gain", "gain", ("gain",)),
           ("--range", "range", ("output_low", "output_high")),
           ("--fclk", "fclk", ("fclk",)),
           ("--cload", "cload", ("load",)),
           ("--settle", "settle", ("settling_accuracy",)))


class Parser(argparse.ArgumentParser):
    # argparse exits with 2 on a bad argument, which the size command keeps for a listed miss
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def joined(argv):
    """argv with a negative value joined to the option before it, which argparse would take for an option."""
    words = []
    for word in argv:
        previous = words[-1] if words else ""
        if NEGATIVE.match(word) and previous.startswith("--") and previous != "--" and "=" not in previous:
            words[-1] = f"{previous}={word}"
        else:
            words.append(word)
    return words


def listed(text, every):
    if text == "all":
        return list(every)
    return [item.strip() for item in text.split(",") if item.strip()]


def temperatures(text):
    if text == "all":
        return list(TEMPERATURES)
    try:
        return [int(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"temperatures must be whole degrees C, not {text!r}") from None


def span(text):
    try:
        low, high = (float(item) for item in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected LOW:HIGH, not {text!r}") from None
    return low, high


def tables_command(arguments):
    kit = Kit(arguments.kit)
    folder = Path(arguments.out) if arguments.out else default_folder()
    started = time.monotonic()
    written = build(listed(arguments.devices, DEVICES), listed(arguments.corners, CORNERS),
                    arguments.temperatures, folder, kit, arguments.jobs, command=arguments.command)
    size = sum(path.stat().st_size for path in written)
    print(f"{len(written)} tables, {size / 1e6:.1f} MB, in {time.monotonic() - started:.0f} s")

    # make rebuilds the folder unless it holds the stamp, so it is written only over a complete set
    stamp = folder / STAMP
    try:
        Tables(folder, kit).check(DEVICES, CORNERS, TEMPERATURES)
    except TableError as error:
        stamp.unlink(missing_ok=True)
        print(f"{folder} lacks part of the full set, so make will build it again ({error})")
    else:
        stamp.touch()
        print(f"{folder} holds the full set; wrote {stamp}")


def slice_command(arguments):
    table = read_table(arguments.table)
    box = {name: getattr(arguments, name) for name in ("l", "vgs", "vds", "vsb") if getattr(arguments, name)}
    path = slice_table(table, box, arguments.to, command=arguments.command)
    print(f"wrote {path} ({path.stat().st_size / 1e3:.1f} kB)")


def quantity(text):
    try:
        return parse_quantity(text)
    except SpecError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def size_command(arguments):
    spec = Spec.load(arguments.spec)

    # one option at a time, so that a refusal names the option and not the Spec file
    for option, name, attributes in CHANGES:
        value = getattr(arguments, name)
        if value is None:
            continue
        values = value if len(attributes) > 1 else (value,)
        try:
            spec = spec.replace(**dict(zip(attributes, values)))
        except SpecError as error:
            own = {NAMES[attribute].split("[")[0] for attribute in attributes}
            field = "" if error.field is None or error.field.split("[")[0] in own else f"{error.field}: "
            raise SpecError(f"{option}: {field}{error.reason}") from None

    tables = Tables(arguments.tables, Kit(spec.kit)) if arguments.tables else None
    progress = (lambda text: print(text, file=sys.stderr, flush=True)) if arguments.verbose else None
    sizing = size_mdac(spec, tables, arguments.schematic, progress, arguments.stage_schematic)
    print(sizing.table(), end="")
    if arguments.write:
        ota, stage = sizing.write()
        print(f"wrote {len(ota)} values into {sizing.schematic} and {len(stage)} into {sizing.stage}")
    return 2 if sizing.misses() else 0


def gains_command(arguments):
    spec = Spec.load(arguments.spec)
    tables = Tables(arguments.tables, Kit(spec.kit))
    folder = Path(arguments.signoff) / "spec" / "ota_ac"
    simulated = {corner.name: simulated_gains(folder / corner.name / "run.log") for corner in spec.corners}
    schematic = arguments.schematic or default_schematic(spec)
    predicted = predicted_gains(spec, tables, schematic)
    print(gain_table(spec, predicted, simulated, str(folder)), end="")


def report_command(arguments):
    spec = Spec.load(arguments.spec)
    tables = Tables(arguments.tables, Kit(spec.kit))
    schematic = Path(arguments.schematic) if arguments.schematic else default_schematic(spec)
    simulated, netlists = simulated_stage(spec, arguments.signoff)
    figures = predicted_stage(spec, tables, schematic, default_schematic(spec).with_name("mdac.sch"))
    text, misses = stage_table(spec, figures, simulated, netlists, arguments.signoff)
    print(text, end="")
    return 2 if misses else 0


def parser():
    top = Parser(prog="namset", description="gm/ID sizing of switched-capacitor stages on IHP SG13G2")
    commands = top.add_subparsers(dest="command_name", required=True)

    tables = commands.add_parser("tables", help="sweep the devices and store their gm/ID tables")
    tables.add_argument("--devices", default="all", help="comma-separated, or all (sg13_hv_nmos,sg13_hv_pmos)")
    tables.add_argument("--corners", default="all", help="comma-separated sections of cornerMOShv.lib, or all")
    tables.add_argument("--temperatures", type=temperatures, default=list(TEMPERATURES),
                        help="comma-separated degrees C (default -40,27,85)")
    tables.add_argument("--out", default=None, help="folder (default $NAMSET_TABLES or build/tables)")
    tables.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    tables.add_argument("--kit", default="ihp-sg13g2", help="kit folder under $PDK_ROOT")
    tables.set_defaults(run=tables_command)

    cut = commands.add_parser("slice", help="copy a box of one table, for test cases")
    cut.add_argument("table")
    cut.add_argument("--to", required=True)
    for name in ("l", "vgs", "vds", "vsb"):
        cut.add_argument(f"--{name}", type=span, metavar="LOW:HIGH")
    cut.set_defaults(run=slice_command)

    size = commands.add_parser("size", help="size a stage from the tables at every corner of its Spec")
    # the positional stage has its own dest, because --stage is the schematic that --write sets
    size.add_argument("kind", metavar="stage", choices=["mdac"])
    size.add_argument("--spec", default="specs/mdac.yaml", help="the stage's Spec (default specs/mdac.yaml)")
    size.add_argument("--gain", type=int, help="closed-loop gain, 1 + Cs/Cf")
    size.add_argument("--range", type=span, metavar="LOW:HIGH", help="output range (V)")
    size.add_argument("--fclk", type=quantity, help="clock frequency (Hz)")
    size.add_argument("--cload", type=quantity, help="load capacitance (F), such as 0.5p")
    size.add_argument("--settle", type=quantity, help="settling error as a fraction of the output range")
    size.add_argument("--tables", default=None, help="folder of the tables (default $NAMSET_TABLES or build/tables)")
    size.add_argument("--schematic", default=None, help="the OTA schematic (default xschem/ota.sch beside the Spec)")
    size.add_argument("--stage", default=None, dest="stage_schematic",
                      help="the stage schematic that --write sets (default mdac.sch beside the OTA schematic)")
    size.add_argument("--write", action="store_true",
                      help="write M1 to M11 into the OTA schematic, the capacitor unit and switches into the stage's")
    size.add_argument("--verbose", action="store_true", help="print the search on stderr")
    size.set_defaults(run=size_command)

    gains = commands.add_parser("gains", help="predicted OTA gain beside the ota_ac bench of a sign-off run")
    gains.add_argument("--spec", default="specs/mdac.yaml")
    gains.add_argument("--signoff", default="build/signoff/mdac", help="the sign-off's folder of the design")
    gains.add_argument("--tables", default=None)
    gains.add_argument("--schematic", default=None)
    gains.set_defaults(run=gains_command)

    report = commands.add_parser("report", help="predicted tau, crossover, gain and noise of a stage beside its sign-off")
    report.add_argument("stage", choices=["mdac"])
    report.add_argument("--spec", default="specs/mdac.yaml")
    report.add_argument("--signoff", default="build/signoff/mdac", help="the sign-off's folder of the design")
    report.add_argument("--tables", default=None)
    report.add_argument("--schematic", default=None, help="the OTA schematic (default xschem/ota.sch beside the Spec)")
    report.set_defaults(run=report_command)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(joined(argv))
    arguments.command = shlex.join(["namset", *argv])
    try:
        status = arguments.run(arguments)
    except (KitError, SpiceError, TableError, SpecError, SizingError, SchematicError, ReportError) as error:
        print(f"namset: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
