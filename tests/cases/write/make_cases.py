"""Writes the first-cut schematics of the --write tests: xschem/ota.sch with the OTA sizes of the first
cut (tests/cases/schematic/ota_first_cut.sch) and xschem/mdac.sch with 8 um units and other switch sizes.
Run from the top of the repository."""

import re
from pathlib import Path

CASES = Path("tests/cases/write")
OTA = {"M1": ("210u", "0.45u", "20"), "M2": ("210u", "0.45u", "20"), "M3": ("120u", "1u", "24"),
       "M4": ("360u", "0.9u", "36"), "M5": ("360u", "0.9u", "36"), "M6": ("120u", "0.45u", "12"),
       "M7": ("120u", "0.45u", "12"), "M8": ("100u", "0.9u", "10"), "M9": ("100u", "0.9u", "10"),
       "M10": ("80u", "0.9u", "8"), "M11": ("80u", "0.9u", "8")}
SWITCHES = {"Msum": ("1u", "0.5u"), "Mins": ("5u", "0.5u"), "Minf": ("5u", "0.5u"), "Mdac": ("5u", "0.5u"),
            "Mfb": ("5u", "0.5u"), "Mrst": ("5u", "0.5u"), "Minvp": ("3u", "0.5u"), "Minvn": ("1.5u", "0.5u")}
UNIT = "8u"


def block(text, name, values):
    keys = ("w", "l", "ng")[:len(values)]
    pattern = r"(\{name=" + name + r"\n)" + "".join(rf"{key}=\S+\n" for key in keys)
    replacement = r"\g<1>" + "".join(f"{key}={value}\n" for key, value in zip(keys, values))
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise SystemExit(f"{name}: {count} blocks")
    return text


ota = Path("xschem/ota.sch").read_text()
for name, values in OTA.items():
    ota = block(ota, name, values)
(CASES / "ota.sch").write_text(ota)

stage = Path("xschem/mdac.sch").read_text()
for name, values in SWITCHES.items():
    stage = block(stage, name, values)
stage, count = re.subn(r"(\{name=C[sf]\d+ model=cap_cmim) w=\S+ l=\S+ ", rf"\1 w={UNIT} l={UNIT} ", stage)
if count != 24:
    raise SystemExit(f"{count} cap_cmim units, not 24")
(CASES / "mdac.sch").write_text(stage)
