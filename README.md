# Namset

Namset sizes switched-capacitor stages on the IHP SG13G2 3.3 V devices
(sg13_hv_nmos, sg13_hv_pmos and cap_cmim). Its first design is the flip-around
MDAC of the column-parallel cyclic ADC in "A 12-bit, 2.5-bit/Phase
Column-Parallel Cyclic ADC" (Section II): a single-ended stage with Cs = 3 Cf
that settles to vout = 4 Vin* - 3 Vdac within 40 ns at fclk = 10 MHz, driving
0.5 pF.

The stage is built around a p-input folded-cascode OTA. Its output-side NMOS
cascode is gain-boosted by a small PMOS-input amplifier, so that the OTA keeps
its gain with the output at 0.3 V, where the NMOS sink and cascode share 0.3 V
between them. A wide-swing cascode bias, fed by a 10 uA current that the block
sinks on its ibias pin, sets every bias voltage. The booster compares the
boosted sink drain with the one on the mirror side and holds the two equal, so
noise and drift on the fold nodes cancel through the mirror.

## State

| Cell | Schematic | Layout | Sign-off |
|---|---|---|---|
| ota | xschem/ota.sch, xschem/ota.sym | layout/ota.py | drc, lvs, pex, the guard-ring rule and its fault, ota_gain at nine corners and offset over 40 mismatch samples on the extracted cell |
| mdac | xschem/mdac.sch, xschem/mdac.sym | layout/mdac.py, with the cap array of layout/cap_array.py | drc, lvs, pex, the array check, phase_margin, settling, gain_error, noise and current on the extracted stage at nine corners and gain_error_mismatch over ten samples (loop, step, residue, noise and supply benches), the faults tail_quarter, cf_large and cs_open (lvs and gain_error); the coupling check and the rest stand in signoff/pending |

The Namset package (namset/) builds gm/ID lookup tables of sg13_hv_nmos and
sg13_hv_pmos at every MOS corner and temperature of the specification; doc/tables.rst
describes them. `namset size mdac` sizes the stage and its OTA from those
tables at every corner of specs/mdac.yaml and prints the sizing table;
doc/solver.rst describes it and its result.

The stage (doc/mdac.rst) holds the OTA, 24 cap_cmim units of the size that
Namset chose and sg13_hv_nmos switches sized by simulation at ss_hot. Its
output reset is held until the amplification phase starts, so the OTA never
runs open-loop between the phases.

The sizes of M1 to M11 in xschem/ota.sch were written by
`namset size mdac --write`. The bias network and the booster (M12 to M23) are
drawn by hand (doc/ota.rst) and read by the solver as drawn.

Everything that is not yet built or not yet met is listed in signoff/pending,
one row each with its reason. Rows under `mdac:` are items of the sign-off
command, and rows under `namset:` are the project's own.

## Tools

The project needs these on PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners |
| xschem | schematics and their netlists |
| KLayout | layout generators (SG13_dev PCells) |
| ngspice | benches |
| Magic, netgen | extraction and LVS, run by `signoff` |
| Python 3.11 with numpy, scipy, spicelib, jinja2, PyYAML | the namset package |
| pytest, klayout (Python module) | tests and the guard-ring rule |

`signoff run signoff/mdac.toml` judges the whole design. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
listed in signoff/pending.

## Set-up and use

On a fresh machine two commands do all the set-up. The first installs the
Python modules, builds every netlist and layout from source and runs the
sign-off:

    make signoff

The second installs the same modules where they are missing, builds the
lookup tables when they are missing and runs the tests:

    make test

`make setup` installs the namset package from pyproject.toml (editable, with
its test extras), which gives the `namset` command. Every package that
pyproject.toml names is served by PyPI. The lookup tables are built with

    namset tables --devices sg13_hv_nmos,sg13_hv_pmos --corners all

in build/tables, or in the folder that `$NAMSET_TABLES` names (`make tables`
does the same, 155 s on two cores and 251.5 MB, timed by `make bench` on
commit f643fd1 in doc/tables.rst). `--corners tt` builds
the tt tables alone, and `--temperatures 27` a single temperature. The
sizing table is printed by

    namset size mdac --gain 4 --range 0.3:1.5 --fclk 10e6 --cload 0.5p --settle 5e-4

(`make size`), which exits with 2 when it predicts a miss; `--write` puts the
sizes of M1 to M11 into xschem/ota.sch and the capacitor unit and the Spec's
switch sizes into xschem/mdac.sch. After a sign-off, `namset gains` (`make gains`)
prints Namset's OTA gain beside the extracted one at every corner, and
`namset report mdac` (`make report`) Namset's time constant, gain and noise of
the stage beside the simulated ones, with the misses listed. `make bench`
prints the wall time and peak memory of `namset size mdac` on one core and of
`namset tables` on `BENCH_JOBS` cores (2 by default); it rebuilds the tables
in build/bench/tables and removes them.

`make all` builds without signing off and runs the guard-ring rule on the
built OTA and the array check on the built stage, and `make pending` prints the open items. `make op` runs the
operating-point bench of the OTA at the nine corners, which CI runs as well,
`make headroom` the study of the output branch at 0.3 V at the hot corners,
`make offset`
prints the hand estimate and the device split of the OTA offset, and
`make switch-study` runs the step bench of the stage at ss_hot with other
switch widths. `make standin` writes build/standin/mdac.spice, the stage
schematic with the OTA as extracted for its sign-off in place of the
schematic OTA. It served as a study input before the stage was laid out and
is not a signed-off view. `signoff sim signoff/mdac.toml BENCH --schematic
-D stage=standin` runs any stage bench on it. The sign-off runs short forms of
the step and residue benches, and `make step-long` and `make residue-long`
run their long forms at tt and ss_hot on the extracted stage (`STAGE=xschem`
for the schematic, `STAGE=standin` for the stand-in). `make check-array` runs
the check of the cap array on the built layout, and `make coupling` the
summing-node coupling check on the extracted stage. After a sign-off, `make
layout-term` runs the residue bench at tt on the schematic and prints the
layout's part of the gain error. The Makefile
exports `PDK=ihp-sg13g2` and `KLAYOUT_PATH`, and creates `$HOME/.xschem`,
which xschem needs. It runs the scripts of layout/ and benches/ with the top
of the repository on `PYTHONPATH`, so that they import this copy's namset
package, and KLayout with the top and layout/ on `KLAYOUT_PYTHONPATH`, because
KLayout's Python does not read `PYTHONPATH`. CI runs `.ci/run`, which does the same on
a clean clone and prints signoff/pending at the end.

## Layout of the repository

| Path | Contents |
|---|---|
| namset/ | the Namset package and its `namset` command |
| xschem/ | schematics and symbols |
| layout/ | KLayout generators, run by make as `klayout -zz -r layout/NAME.py`, and the layout checks |
| benches/ | ngspice testbenches of the specification and the OTA studies |
| specs/ | the stages' Specs, read by `namset size` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest tests, with inputs in tests/cases/ |
| build/ | netlists, GDS and sign-off runs (never committed) |
