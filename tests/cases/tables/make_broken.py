"""Broken copies of the slice for tests/test_tables.py; written by make_cases.sh."""
import io
import json
import sys
import zipfile
from pathlib import Path

import numpy as np

from namset.tables import read_table, write_table

cases = Path(sys.argv[1])
good = cases / "nmos-tt-27C-slice.npz"
table = read_table(good)

# first half of the file
raw = good.read_bytes()
(cases / "truncated.npz").write_bytes(raw[: len(raw) // 2])

with zipfile.ZipFile(good) as archive:
    members = {name: archive.read(name) for name in archive.namelist()}
chunks = {name: content for name, content in members.items() if name != "header.npy"}

# a whole archive whose header is not JSON
buffer = io.BytesIO()
np.savez(buffer, header=np.array(json.dumps(table.header)[:-40]))
with zipfile.ZipFile(buffer, "a") as archive:
    for name, content in chunks.items():
        archive.writestr(name, content)
(cases / "garbled-header.npz").write_bytes(buffer.getvalue())

# a whole archive without its data
buffer = io.BytesIO()
np.savez(buffer, header=np.array(json.dumps(table.header)))
(cases / "no-data.npz").write_bytes(buffer.getvalue())

# one data byte changed in the last chunk, with the zip's own checksum made to agree
last = sorted(chunks)[-1]
data = bytearray(members[last])
data[-3] ^= 0x40
members[last] = bytes(data)
with zipfile.ZipFile(cases / "changed-data.npz", "w") as archive:
    for name, content in members.items():
        archive.writestr(name, content)

# a whole table from other model files
header = dict(table.header, models_sha256="0" * 64)
write_table(cases / "other-models.npz", header, table.data)
