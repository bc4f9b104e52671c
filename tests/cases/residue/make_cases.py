"""Writes the residue files of tests/test_residue.py into folder, or this folder unless given:
PYTHONPATH=.:benches python3 tests/cases/residue/make_cases.py [folder], from the top of the repository."""
import sys
from pathlib import Path

import numpy as np

import residue
from namset.spec import Spec

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]

# relative slope about the residue centre and offset (V) of each dac segment
CASES = {
    "good.txt": ((0.0012, -0.0021, 0.0007), (0.0002, -0.0001, 0.0003)),
    "offsets.txt": ((0.0, 0.0, 0.0), (0.003, -0.001, 0.004)),
    "negative.txt": ((0.0, 0.0, 0.0), (0.0025, 0.0, -0.0032)),
}


def residue_text(spec, slopes, offsets):
    """The deck's wrdata file for a stage whose segments are off the model by the given slopes and offsets."""
    vin, vdac = residue.plan(spec).T
    ideal = residue.model(vin, vdac, spec.gain)
    centre = (spec.vrl + spec.vrh) / 2
    vout = (ideal + np.repeat(slopes, residue.POINTS) * (ideal - centre)
            + np.repeat(offsets, residue.POINTS))
    lines = [" conversion        vin               vdac              vout"]
    lines += [f" {index:.10e} {a:.10e} {b:.10e} {c:.10e}" for index, (a, b, c) in enumerate(zip(vin, vdac, vout))]
    return "\n".join(lines) + "\n"


def main(folder=HERE):
    spec = Spec.load(ROOT / "specs" / "mdac.yaml")
    for name, (slopes, offsets) in CASES.items():
        (Path(folder) / name).write_text(residue_text(spec, slopes, offsets))


if __name__ == "__main__":
    main(*sys.argv[1:])
