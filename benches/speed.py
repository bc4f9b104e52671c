#!/usr/bin/env python3
"""Wall time and peak memory of namset size mdac (on one core) and namset tables (on --jobs cores)."""
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path


def timed(command, cores, environment):
    started = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, env=environment,
                               preexec_fn=lambda: os.sched_setaffinity(0, cores))
    _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - started
    error = process.stderr.read().decode(errors="replace")
    process.stderr.close()
    code = os.waitstatus_to_exitcode(status)
    if code not in (0, 2):
        sys.exit(f"{' '.join(command)} exited {code}:\n{error}")
    # ru_maxrss is in kB on Linux: the largest resident set of the command or any process it waited for
    return wall, usage.ru_maxrss / 1024


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="workers of namset tables (default 2)")
    parser.add_argument("--out", default="build/bench/tables", help="folder for the tables it builds")
    arguments = parser.parse_args()
    allowed = sorted(os.sched_getaffinity(0))
    if arguments.jobs < 1 or arguments.jobs > len(allowed):
        sys.exit(f"--jobs {arguments.jobs}: this process may use {len(allowed)} cores")
    environment = dict(os.environ)
    python = sys.executable

    print(f"machine: {os.cpu_count()} cores, {len(allowed)} allowed here")
    wall, memory = timed([python, "-m", "namset", "size", "mdac"], allowed[:1], environment)
    print(f"namset size mdac on 1 core: {wall:.2f} s, peak {memory:.0f} MB")

    out = Path(arguments.out)
    shutil.rmtree(out, ignore_errors=True)
    command = [python, "-m", "namset", "tables", "--devices", "sg13_hv_nmos,sg13_hv_pmos", "--corners", "all",
               "--jobs", str(arguments.jobs), "--out", str(out)]
    wall, memory = timed(command, allowed[:arguments.jobs], environment)
    size = sum(path.stat().st_size for path in out.glob("*.npz"))
    count = len(list(out.glob("*.npz")))
    print(f"namset tables --jobs {arguments.jobs}: {wall:.1f} s, peak {memory:.0f} MB, "
          f"{count} tables of {size / 1e6:.1f} MB")
    shutil.rmtree(out, ignore_errors=True)


if __name__ == "__main__":
    main()
