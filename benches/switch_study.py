import argparse
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from namset.kit import Kit, KitError
from namset.spice import Job, SpiceError, batch

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "mdac.spice"
LIMITS = ROOT / "signoff" / "mdac.limits.toml"
STEP = ROOT / "benches" / "step.sp"

# instance names, and the highest voltage that each switch passes
SWITCHES = {"sum": (("xmsum",), 0.9), "input": (("xmins", "xminf"), 0.975), "dac": (("xmdac",), 0.8),
            "feedback": (("xmfb",), 1.5), "reset": (("xmrst",), 0.9)}
# width of the sum switch and of the other five, um
VARIANTS = ((2, 10), (5, 10), (10, 10), (2, 5), (2, 20))
FIGURES = ("settled_up_v", "settled_down_v", "start_up_v", "sum_start_up_v", "sum_start_down_v",
           "error40_up_pct", "error40_down_pct", "error70_up_pct", "error70_down_pct")

RESISTANCE = """\
* on-resistance of a 1 um sg13_hv_nmos switch with vdd on its gate
{header}vg g 0 {{vdd}}
{sources}
.control
op
{prints}
.endc
.end
"""


class StudyError(Exception):
    pass


def corner_header(name, kit):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise StudyError(f"{LIMITS} has no corner {name}; it has {', '.join(corners)}")
    corner = corners[name]
    return (f"* {name}\n.lib {kit.models / 'cornerMOShv.lib'} mos_{corner['process']}\n"
            f".lib {kit.models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")


def resized(text, sum_width, other_width):
    for role, (names, _) in SWITCHES.items():
        width = sum_width if role == "sum" else other_width
        for name in names:
            text, count = re.subn(rf"^({name} .*\bw=)\S+", rf"\g<1>{width}u", text, flags=re.I | re.M)
            if count != 1:
                raise StudyError(f"{NETLIST} holds {count} instances {name}, not one")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="step errors of the mdac stage against its switch widths")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    kit = Kit()
    header = corner_header(arguments.corner, kit)
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST} does not exist; make netlists writes it")
    netlist = NETLIST.read_text()
    title, body = STEP.read_text().split("\n", 1)

    sources = "\n".join(f"vs{role} s{role} 0 {volts}\nvd{role} d{role} s{role} 1m\n"
                        f"x{role} d{role} g s{role} 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1"
                        for role, (_, volts) in SWITCHES.items())
    prints = "\n".join(f"let ron_{role} = 1m / abs(i(vd{role})) / 1000\nprint ron_{role}" for role in SWITCHES)
    jobs = [Job("resistance", RESISTANCE.format(header=header, sources=sources, prints=prints))]
    for sum_width, other_width in VARIANTS:
        cells = resized(netlist, sum_width, other_width)
        jobs.append(Job(f"step_{sum_width}_{other_width}", f"{title}\n{header}{cells}\n{body}",
                        tag=(sum_width, other_width)))

    with tempfile.TemporaryDirectory(prefix="switch_study.") as folder:
        results = {job.name: result.printed for job, result in batch(jobs, kit, folder, arguments.jobs)}

    resistance = results.pop("resistance")
    print(f"switch study at {arguments.corner}: on-resistance of a 1 um switch at the highest voltage it passes")
    for role, (_, volts) in SWITCHES.items():
        print(f"  {role:<9} {volts:5.3f} V  {resistance[f'ron_{role}']:6.3f} kOhm um")
    print("\nsum  other  offset up  offset down  vout at p2  sum at p2 (up, down)  error at 40 ns (up, down)"
          "  at 70 ns (up, down)")
    print("um   um     mV         mV           V           V                     %                          %")
    for sum_width, other_width in VARIANTS:
        found = results[f"step_{sum_width}_{other_width}"]
        missing = [name for name in FIGURES if name not in found]
        if missing:
            raise StudyError(f"the step deck with {sum_width} and {other_width} um printed no {', '.join(missing)}")
        print(f"{sum_width:<4} {other_width:<6} {(found['settled_up_v'] - 1.5) * 1e3:9.2f}  "
              f"{(found['settled_down_v'] - 0.3) * 1e3:11.2f}  {found['start_up_v']:10.4f}  "
              f"{found['sum_start_up_v']:8.4f}, {found['sum_start_down_v']:6.4f}      "
              f"{found['error40_up_pct']:8.4f}, {found['error40_down_pct']:8.4f}        "
              f"{found['error70_up_pct']:8.4f}, {found['error70_down_pct']:8.4f}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, KitError, SpiceError, OSError) as error:
        print(f"switch_study: {error}", file=sys.stderr)
        sys.exit(1)
