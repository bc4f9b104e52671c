"""Writes the stage netlists of tests/test_stage_netlist.py: python3 make_cases.py (in this folder)."""
from pathlib import Path

HERE = Path(__file__).resolve().parent
FINGER = "w=10.12u l=0.45u"
JUNCTIONS = "ad=3.4408p pd=20.92u as=3.4408p ps=20.92u"


def extracted(fingers=22, sum_net="sum", garble=False):
    lines = [f"* mdac, extracted-style stand-in written by make_cases.py ({fingers} fingers of the input "
             "device on the summing node)",
             ".subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout"]
    number = 0
    for index in range(fingers):
        # magic orders source and drain by geometry, so half the fingers come out reversed
        ends = ("xota_fb", "xota_tail") if index % 2 == 0 else ("xota_tail", "xota_fb")
        line = f"X{number} {ends[0]} {sum_net} {ends[1]} vdd sg13_hv_pmos {JUNCTIONS} {FINGER} pre_layout=0"
        if garble and index == 7:
            line = f"X{number} {ends[0]} {sum_net}"
        lines.append(line)
        number += 1
    for index in range(22):
        ends = ("xota_fa", "xota_tail") if index % 2 == 0 else ("xota_tail", "xota_fa")
        lines.append(f"X{number} {ends[0]} vcm {ends[1]} vdd sg13_hv_pmos {JUNCTIONS} {FINGER} pre_layout=0")
        number += 1
    devices = [
        "vout xota_vboost xota_fb vss sg13_hv_nmos w=10.26u l=0.45u",
        "xota_fb xota_vboost vout vss sg13_hv_nmos w=10.26u l=0.45u",
        f"{sum_net} p1e vcm vss sg13_hv_nmos w=2u l=0.45u",
        "ns p1 vin vss sg13_hv_nmos w=10u l=0.45u",
        "nf p2 vout vss sg13_hv_nmos w=10u l=0.45u",
        "vout p2b vcm vss sg13_hv_nmos w=10u l=0.45u",
        # the booster's input device senses the cascode's source and drives its gate
        "xota_vboost xota_fb xota_btail vdd sg13_hv_pmos w=15u l=0.8u",
        "xota_btail xota_fb xota_vboost vdd sg13_hv_pmos w=15u l=0.8u",
    ]
    for device in devices:
        lines.append(f"X{number} {device} pre_layout=0")
        number += 1
    for index in range(18):
        lines.append(f"X{number} {sum_net} ns cap_cmim w=6u l=6u")
        number += 1
    for index in range(6):
        lines.append(f"X{number} {sum_net} nf cap_cmim w=6u l=6u")
        number += 1
    lines += [f"Cw0 {sum_net} vout 1.2e-16", f"Cw1 {sum_net} vss 2.4e-14", "Cw2 nf vss 6.1e-15",
              f"Cw3 {sum_net} nf 4.0e-17", ".ends", ""]
    return "\n".join(lines)


HIERARCHICAL = """\
* mdac, hierarchical stand-in written by make_cases.py, as xschem writes a stage around its ota
.subckt mdac vdd vss vin vdac vcm ibias p1 p1e p2 vout
XCs1 sum ns cap_cmim w=6u l=6u m=1
XCf1 sum nf cap_cmim w=6u l=6u m=1
xota vdd vss ibias vcm sum vout ota
XMsum sum p1e vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMins ns p1 vin vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMfb nf p2 vout vss sg13_hv_nmos w=10u l=0.45u ng=1 m=1
.ends

.subckt ota vdd vss ibias vinp vinn vout
XM1 fa vinp tail vdd sg13_hv_pmos w=222.64u l=0.45u ng=22 m=1
XM2 fb vinn tail vdd sg13_hv_pmos w=222.64u l=0.45u ng=22 m=1
XM3 tail vbp vdd vdd sg13_hv_pmos w=126.25u l=1u ng=25 m=1
XM7 vout vboost fb vss sg13_hv_nmos w=123.12u l=0.45u ng=12 m=1
XM13 vboost fb btail vdd sg13_hv_pmos w=30u l=0.8u ng=2 m=1
.ends
"""

if __name__ == "__main__":
    (HERE / "hierarchical.spice").write_text(HIERARCHICAL)
    (HERE / "extracted.spice").write_text(extracted())
    (HERE / "one_short.spice").write_text(extracted(fingers=21))
    (HERE / "no_sum.spice").write_text(extracted(sum_net="xota_vinn"))
    (HERE / "garbled.spice").write_text(extracted(garble=True))
