"""Helpers of the command benches: project decks with their includes written out, batch ngspice runs
and the CPU time that each bench prints."""

import os
import pathlib
import re
import resource
import subprocess

from falrin.waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def expand(path):
    """Text of a bench file with its project includes written out, since ngspice does not expand $ROOT
    inside a model's arguments (the sequencer's image path)."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\.include \$ROOT/(\S+)$", line)
        lines.append(expand(ROOT / found.group(1)) if found else line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def ngspice(path, folder):
    """Run one deck in batch mode and return its log, failing on any ngspice error."""
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{path.stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error|mismatched XSPICE/co-simulator", log):
        raise MeasureError(f"{path.name}: ngspice failed, see {path.stem}.log")
    return log


def print_cpu():
    """Print the CPU time of every ngspice run this bench started."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
