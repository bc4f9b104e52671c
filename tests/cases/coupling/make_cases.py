"""Writes the stage netlists of tests/test_coupling.py: python3 make_cases.py (in this folder)."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
PORTS = "vdd vss vin vdac vcm ibias p1 p1e p2 vout"
FINGER = "ad=3.4408p pd=20.92u as=3.4408p ps=20.92u w=10.12u l=0.45u pre_layout=0"

# wiring that no case counts: sum to the supplies and the ota, and nf, ns and vout to anything but sum
BACKGROUND = [
    "sum vss 2.4e-14",
    "nf vss 6.1e-15",
    "ns vss 1.83e-14",
    "vout vss 5.3e-15",
    "nf vout 8.0e-16",
    "nf ns 1.2e-16",
    "sum xota_fb 1.1e-16",
]

# the pass case: sum-vout 0.031 fF, sum-nf 0.062 + 0.040 fF, sum-ns 0.250 + 0.050 fF
PASS = ["sum vout 3.1e-17", "nf sum 6.2e-17", "sum nf 4.0e-17", "sum ns 2.5e-16", "ns sum 5.0e-17"]


def stage(title, wiring, cell="mdac", rename=None, extra=()):
    lines = [f"* mdac, extracted-style coupling case written by make_cases.py: {title}",
             f".subckt {cell} {PORTS}",
             f"X0 xota_fb sum xota_tail vdd sg13_hv_pmos {FINGER}",
             f"X1 xota_tail sum xota_fb vdd sg13_hv_pmos {FINGER}",
             f"X2 xota_fa vcm xota_tail vdd sg13_hv_pmos {FINGER}",
             f"X3 xota_tail vcm xota_fa vdd sg13_hv_pmos {FINGER}",
             "X4 vout xota_vboost xota_fb vss sg13_hv_nmos w=10.26u l=0.45u pre_layout=0",
             "X5 sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u pre_layout=0",
             "X6 ns p1 vin vss sg13_hv_nmos w=10u l=0.45u pre_layout=0",
             "X7 nf p2 vout vss sg13_hv_nmos w=10u l=0.45u pre_layout=0",
             *extra]
    number = 8
    for plates, count in (("ns", 18), ("nf", 6)):
        for _ in range(count):
            lines.append(f"X{number} sum {plates} cap_cmim w=6u l=6u")
            number += 1
    for index, line in enumerate([*wiring, *BACKGROUND]):
        lines.append(line if line.startswith("+") else f"Cw{index} {line}")
    lines += [".ends", ""]
    text = "\n".join(lines)
    if rename:
        old, new = rename
        text = text.replace(f" {old} ", f" {new} ").replace(f" {old}\n", f" {new}\n")
    return text


def garbled(title, line):
    return stage(title, [line if wire == "nf sum 6.2e-17" else wire for wire in PASS])


CASES = {
    "pass": stage("sum-vout 0.031 fF, sum-nf 0.102 fF, sum-ns 0.300 fF", PASS),
    "over": stage("sum-vout 0.1201 fF and sum-nf 0.0800 fF, 0.2001 fF in all",
                  ["sum vout 1.201e-16", "sum nf 8.0e-17", "sum ns 2.4e-16"]),
    "under": stage("sum-vout 0.0800 fF and sum-nf 0.1199 fF, 0.1999 fF in all",
                   ["vout sum 8.0e-17", "nf sum 1.199e-16", "sum ns 3.6e-16"]),
    "orders": stage("both node orders and upper case on each pair",
                    ["sum vout 5.0e-17", "vout sum 2.0e-17", "NF SUM 4.0e-17", "sum nf 1.0e-17",
                     "ns sum 9.0e-17", "SUM NS 6.0e-17"]),
    "suffixes": stage("values with scale factors and a trailing unit",
                      ["sum vout 30a", "vout sum 0.02f", "sum nf 0.00004p", "nf sum 1.0e-17", "sum nf 0.01fF",
                       "sum ns 0.0000003n"]),
    "continued": stage("a value on a continuation line", ["sum vout", "+ 4.0e-17", *PASS[1:]]),
    "no_sum": stage("the summing node named xota_vinn", PASS, rename=("sum", "xota_vinn")),
    "no_nf": stage("the Cf bottom plates named cf_b", PASS, rename=("nf", "cf_b")),
    "no_vout": stage("the output named out", PASS, rename=("vout", "out")),
    "split_sum": stage("part of the summing node extracted apart as xota_vinn", PASS,
                       extra=["X100 xota_fb xota_vinn xota_tail vdd sg13_hv_pmos " + FINGER]),
    "no_mdac": stage("the stage under the name stage", PASS, cell="stage"),
    "missing_value": garbled("a wiring line without its value", "nf sum"),
    "extra_field": garbled("a wiring line with a second value", "nf sum 6.2e-17 4.0e-17"),
    "bad_value": garbled("a value with a stray letter", "nf sum 6.2e-17x"),
    "negative": garbled("a negative value", "nf sum -6.2e-17"),
    "infinite": garbled("a value beyond the range of a double", "nf sum 6.2e400"),
    "exponent_and_scale": garbled("a value with an exponent and a scale factor", "nf sum 6.2e-17f"),
    "parameter": garbled("a wiring line with a multiplier", "nf sum 6.2e-17 m=2"),
}


def dangling():
    lines = stage("a continuation line with nothing before it to join", PASS).splitlines()
    return "\n".join([lines[0], "+ sum vout 1.0e-16", *lines[1:], ""])


if __name__ == "__main__":
    for name, text in CASES.items():
        (HERE / f"{name}.spice").write_text(text)
    (HERE / "dangling.spice").write_text(dangling())
