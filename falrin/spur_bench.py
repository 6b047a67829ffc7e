"""Spur bench: settle the core at this corner, then run the whole circuit from that amplitude.

The sequencer's co-simulation cannot restart inside one ngspice deck, so the search for the steady
amplitude runs in decks of its own before the whole-circuit deck.
"""

import math
import os
import pathlib
import re
import sys

from falrin import post
from falrin.decks import ROOT, expand, ngspice, print_cpu
from falrin.model_bench import figure
from falrin.waves import MeasureError

TRIALS = (0.3, 0.8)
SECANT_STEPS = 3


def deck(body, folder, name, amplitude, source):
    """Write a deck of the kit header, the cells under test and a bench body, started at amplitude.

    source is the core's source voltage at t = 0, or negative for the source at rest.
    """
    title, rest = expand(ROOT / "benches" / body).split("\n", 1)
    path = folder / f"{name}.sp"
    path.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                    f".param astart={amplitude:.6g}\n.param src_start={source:.6g}\n{rest}\n")
    return path


def growth(folder, step, amplitude, source):
    """Envelope growth rate in 1/s, mean gate-source voltage and gate at rest, from a start at amplitude."""
    log = ngspice(deck("spur_settle.sp", folder, f"settle_{step}", amplitude, source), folder)
    rate, vgs, gate = (figure(log, name, f"settle_{step}") for name in ("growth_per_s", "vgs_mean", "gate_rest"))
    print(f"settle step {step}: {amplitude * 1e3:.1f} mV grows at {rate:.4g} per second, mean vgs {vgs:.4f} V")
    return rate, vgs, gate


def running_source(points, amplitude):
    """Source level for a start at amplitude.

    The mean gate-source voltage falls about linearly with amplitude, so it is taken from the last trial
    and moved along the slope between the two bracketing trials, which lie far enough apart to give it.
    """
    (low, _, vgs_low, gate), (high, _, vgs_high, _) = points[:2]
    last, _, vgs_last, _ = points[-1]
    return gate - (vgs_last + (vgs_high - vgs_low) / (high - low) * (amplitude - last))


def settled_amplitude(folder):
    """Secant search, in log amplitude, for the amplitude at which the envelope stands still.

    The bracketing trials start with the core's source at rest, and each later trial with the source at
    the running level that the trials before it give, as does the whole-circuit run.
    """
    points = [(amplitude, *growth(folder, step, amplitude, -1)) for step, amplitude in enumerate(TRIALS, start=1)]
    for step in range(len(TRIALS) + 1, len(TRIALS) + SECANT_STEPS + 1):
        (before, rate_before, _, _), (last, rate_last, _, _) = points[-2:]
        if rate_last == rate_before:
            raise MeasureError("the growth rate did not change between two trials")
        amplitude = last * math.exp(-rate_last * math.log(last / before) / (rate_last - rate_before))
        if not 0.05 < amplitude < 1.5:
            raise MeasureError(f"the search left the range of a running core at {amplitude:.3f} V")
        if step == len(TRIALS) + SECANT_STEPS:
            return amplitude, running_source(points, amplitude)
        points.append((amplitude, *growth(folder, step, amplitude, running_source(points, amplitude))))
    raise MeasureError("no steady amplitude found")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        amplitude, source = settled_amplitude(folder)
        print(f"settled_mv = {amplitude * 1e3:.2f}")
        print(f"source_start_v = {source:.4f}")
        log = ngspice(deck("spur.sp", folder, "run", amplitude, source), folder)
        for line in log.splitlines():
            if re.match(r"^(t_ready|vdd_pin_pp_mv)\s*=", line):
                print(line)
        post.spur()
        print_cpu()
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
