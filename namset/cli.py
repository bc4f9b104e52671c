import argparse
import shlex
import sys
import time

from .kit import Kit, KitError
from .spice import SpiceError
from .tables import CORNERS, DEVICES, TEMPERATURES, TableError, build, read_table, slice_table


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
    started = time.monotonic()
    written = build(listed(arguments.devices, DEVICES), listed(arguments.corners, CORNERS),
                    arguments.temperatures, arguments.out, kit, arguments.jobs, command=arguments.command)
    size = sum(path.stat().st_size for path in written)
    print(f"{len(written)} tables, {size / 1e6:.1f} MB, in {time.monotonic() - started:.0f} s")


def slice_command(arguments):
    table = read_table(arguments.table)
    box = {name: getattr(arguments, name) for name in ("l", "vgs", "vds", "vsb") if getattr(arguments, name)}
    path = slice_table(table, box, arguments.to, command=arguments.command)
    print(f"wrote {path} ({path.stat().st_size / 1e3:.1f} kB)")


def parser():
    top = argparse.ArgumentParser(prog="namset", description="gm/ID sizing of switched-capacitor stages on IHP SG13G2")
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
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser().parse_args(argv)
    arguments.command = shlex.join(["namset", *argv])
    try:
        arguments.run(arguments)
    except (KitError, SpiceError, TableError) as error:
        print(f"namset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
