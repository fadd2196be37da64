import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path


def ngspice_runs(folder, since):
    """command records (*.cmd) written since a moment that start ngspice"""
    count = 0
    for record in Path(folder).rglob("*.cmd"):
        if record.stat().st_mtime < since:
            continue
        text = record.read_text(errors="replace")
        count += sum(1 for line in text.splitlines() if "ngspice" in line.split("#")[0])
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.stage")
    parser.add_argument("name")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")

    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - start
    cores = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    runs = ngspice_runs(os.environ.get("STAGE_RECORDS", "build"), start)
    print(f"stage {arguments.name}: {wall:.0f} s wall, {cores:.0f} core-seconds, "
          f"{runs} ngspice processes, exit {status}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
