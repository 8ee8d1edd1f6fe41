#!/usr/bin/env python3
# ------------------------------------------------------------------
# run.py: stock ORFS flow of the sequencer on sky130hd
# ------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
THREADS = 2


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    if len(arguments) != 1:
        print("usage: python3 flow/run.py WORK", file=sys.stderr)
        return 2
    work = Path(arguments[0]).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("run.py: FLOW_HOME does not hold the ORFS Makefile", file=sys.stderr)
        return 2

    # Every run starts from an empty folder, so no stage is taken over
    # from an earlier run.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"

    # Yosys's abc writes its scratch files under TMPDIR. The flags and
    # variables of a calling make stay out of the flow's own make.
    environment = dict(os.environ, TMPDIR="/tmp")
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}",
               "finish"]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"run.py: the flow stopped with exit code {result.returncode}, "
              f"log in {log}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
