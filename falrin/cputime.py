#!/usr/bin/env python3
"""CPU time of the ngspice run that calls this script."""

import os
import sys


def parent(pid):
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    return int(fields[1]), fields


def main():
    pid, ticks = os.getppid(), os.sysconf("SC_CLK_TCK")
    for _ in range(6):
        with open(f"/proc/{pid}/comm") as handle:
            name = handle.read().strip()
        up, fields = parent(pid)
        if name == "ngspice":
            print(f"cpu_s = {(int(fields[11]) + int(fields[12])) / ticks:.1f}")
            return 0
        pid = up
    print("Error: no ngspice process above the CPU time probe", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
