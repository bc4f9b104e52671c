gm/ID tables
============

Namset sizes from tables of sg13_hv_nmos and sg13_hv_pmos swept in ngspice at
every MOS corner of cornerMOShv.lib (mos_tt, mos_ss, mos_ff, mos_sf and mos_fs),
each at -40, 27 and 85 C. ``namset tables`` builds them in build/tables, or in
the folder that ``$NAMSET_TABLES`` names, and ``make tables`` builds all 30.
They are never committed.

Each table is one device at one corner and temperature. The device is drawn
with W = 20 um in two 10 um fingers, so that its drain junction is the shared
one of a folded device, and every value that grows with width is divided by
20 um. For the PMOS, the voltages are magnitudes (VGS stands for VSG, and so
on), and the quantities are as psp103 reports them, positive for a conducting
device.

Grid
----

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L (um)
     - 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.5, 2, 3, 5, 10
   * - VGS (V)
     - 0 to 3.3 in steps of 25 mV
   * - VDS (V)
     - 0.05 to 0.5 in steps of 25 mV, 0.6 to 1.0 in steps of 0.1 V, 1.2 to
       3.3 in steps of 0.3 V
   * - VSB (V)
     - 0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.4, 1.8

The fine VDS steps are there because the output sink and cascode work at 0.1
to 0.3 V at the bottom of the output range.

Quantities
----------

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - id
     - A/um
     - drain current
   * - gm, gds, gmb
     - S/um
     - transconductance, output conductance, bulk transconductance
   * - cgg
     - F/um
     - total gate capacitance, with the gate-source, gate-drain and gate-bulk
       overlaps
   * - cgs, cgd
     - F/um
     - gate-source and gate-drain capacitance, each with its overlap
   * - cdd
     - F/um
     - drain capacitance, with the gate-drain overlap and the drain junction
   * - sid
     - A^2/Hz/um
     - thermal noise density of the drain current
   * - sfl
     - A^2/Hz/um
     - flicker noise density of the drain current at 1 Hz (it falls as 1/f)
   * - vth, vdsat
     - V
     - threshold and saturation voltage, not divided by width

The psp103 operating point leaves the overlaps out of cgg, cgs, cgd and cdd and
has no output for the gate-bulk overlap. The sweep adds cgsol, cgdol and the
drain junction (cjd) and measures the gate-bulk overlap, which does not depend
on bias, with one AC run at VGS = 0 for each length. The result agrees with the
capacitance that an AC run sees at the gate to 0.1 % (below).

The sweep is one ngspice run for each device, corner, temperature and VSB.
Every length is one instance in the same deck, and a nested DC sweep of VGS
inside VDS gives the whole grid. Runs go in parallel on the cores, one run
folder and one ngspice thread (``set num_threads=1``) for each worker, and
spicelib reads the raw files.

Files and checks
----------------

A table is a NumPy archive named after device, corner and temperature (for
example sg13_hv_pmos-ss-m40C.npz for -40 C) with a JSON header and one member
for each length and VSB, holding every quantity over the VGS and VDS grid.
Quantities that are positive over the whole table (all but gm and gmb) are
stored as their natural logarithm, the rest as they are, all in float32. Each
member is the float32 words differenced along VGS as integers, grouped by byte
significance and deflated, which is lossless on the float32 values and takes
the 30 tables from 1373 MB to 251.5 MB. Against the float64 values of the
sweep, a stored value is within a relative 1e-5 (float32 rounding of a
logarithm down to -160 for sfl), and a quantity that changes sign and holds a
nonzero magnitude under float32's normal range (1.2e-38) is refused when the
table is written; the least such magnitude in the 30 tables is 1.4e-31 (gm).
The header holds the kit, the library and section (cornerMOShv.lib, mos_ss),
the temperature, the SHA-256 of the three hv model files, the ngspice version,
the device width and fingers, the grid, the quantities with their units, the
shape, the quantities stored as logarithms, the SHA-256 of every member and
the command that wrote it. A table is written to a hidden file first and
renamed when complete, and a failed sweep writes no table.

When Namset loads the table of a device, corner and temperature, it refuses
it, naming the file, when the file is missing, truncated or garbled, when a
member does not match its checksum, when it is of the earlier float64 format
(namset-table/1), or when any header field differs from what
the kit, the installed ngspice and the standard grid would give now. An
unknown device names sg13g2_moshv_mod.lib, an unknown corner names
cornerMOShv.lib, and a kit folder without ngspice set-up names the missing
file.

Lookup
------

``Table.lookup(quantity, l, vgs, vds, vsb)`` interpolates with four points
along each axis (cubic), on the logarithm of the values wherever all sixteen
points in reach are positive, so that weak inversion is followed. Arrays
broadcast. A point outside the grid is an error, never an extrapolation, and a
grid point returns the stored value. ``Table.point`` gives every quantity at
one bias from one stencil, and ``Table.points`` every quantity at many biases
in one call (the operating point takes all devices of a table at once with
it). Members are decoded when a lookup first reaches them, into a store that
is not resident until written, so the sizing holds only the lengths and VSB
values that it uses (877 of the 2016 members of its 18 tables). Over 300
random points of the ss, 85 C PMOS table, a lookup on the stored table is
within a relative 1.2e-5 of the same lookup on the float64 table (cgs, the
largest), well inside the interpolation's own error below.

``Table.gmid(gm_id, l, vds, vsb)`` finds the VGS at which gm/ID takes the
given value, on the falling side of its peak, and returns every quantity there
with the current density (id), fT = gm / (2 pi cgg) and gm/gds. A value above
the peak or below the value at VGS = 3.3 V is an error.

Accuracy
--------

tests/test_tables.py compares a lookup at an off-grid point (L = 0.53 um,
VGS = 0.8437 V for the NMOS and 0.9437 V for the PMOS, VDS = 0.2712 V,
VSB = 0.5 V, tt, 27 C) with a second ngspice run of the device alone at that
bias, where cgg and cgd come from AC currents. The test asks for 2 %. The
figures below were printed by the test's second run (direct_operating_point)
against the committed slices of tests/cases/tables, on commit 74cbf18.

.. list-table::
   :header-rows: 1

   * - Quantity
     - NMOS table
     - NMOS direct
     - PMOS table
     - PMOS direct
   * - id (A/um)
     - 1.2472e-06
     - 1.2461e-06
     - 5.7830e-07
     - 5.7771e-07
   * - gm (S/um)
     - 1.8049e-05
     - 1.8034e-05
     - 6.6286e-06
     - 6.6140e-06
   * - gds (S/um)
     - 5.7861e-07
     - 5.7789e-07
     - 1.1805e-07
     - 1.1753e-07
   * - cgg (F/um)
     - 1.8337e-15
     - 1.8336e-15
     - 1.7622e-15
     - 1.7610e-15
   * - cdd (F/um)
     - 4.9528e-16
     - 4.9528e-16
     - 3.3212e-16
     - 3.3206e-16
   * - sid (A^2/Hz/um)
     - 2.2689e-25
     - 2.2670e-25
     - 9.7977e-26
     - 9.7764e-26

The test's direct_operating_point, run again on d495eb5 against the same
slices, gives the same figures, and the largest difference over all twelve
quantities is 0.15 % for the NMOS (sfl) and 0.44 % for the PMOS (gds). A
coarser first grid (VSB in steps of 0.3 V, no L = 0.55 um) was 2.6 % off in
the PMOS gds at L = 0.55 um and VSB = 0.45 V, which is why the grid is as
above. The run of that grid is not recorded, and the grid is no longer
built, so it was not run again. The same test file checks sid and
sfl against an ngspice noise analysis of the NMOS at that bias. Its deck, run
on d495eb5, gives the table's sid + sfl/f 0.15 % above the analysis at 10 Hz
(the test asks for 2 %), and at 1 GHz the analysis 3.9 % above sid, because
the gate and access resistances add thermal noise of their own.

Build time and size
-------------------

``namset tables --corners all`` (both devices, five corners, three
temperatures, 240 ngspice runs) on a machine with 8 cores. The float64 tables
were timed on commit 9eb3b83 with ``/usr/bin/time -v``, the float32 tables by
``make bench`` (benches/speed.py, the peak of the command and its ngspice runs)
on commit f643fd1:

.. list-table::
   :header-rows: 1

   * - Tables
     - Workers
     - Wall time
     - Peak memory
     - Size
   * - float64 (9eb3b83)
     - 8
     - 38.8 s
     - 0.30 GB
     - 30 files, 1373 MB
   * - float64 (9eb3b83)
     - 2
     - 133.6 s
     - 0.30 GB
     - 30 files, 1373 MB
   * - float32 chunks (f643fd1)
     - 2
     - 155.2 s
     - 0.28 GB
     - 30 files, 251.5 MB

The chunked tables take 18 % of the space. Their build is about 16 % slower
with two workers, because the main process encodes each table (about 0.4 s)
while the workers wait.
