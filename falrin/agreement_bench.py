"""Agreement bench: the model's 10 mV-start wake-up against the whole circuit's."""

import os
import pathlib
import re
import sys

from falrin import model, post
from falrin.model_bench import block_figures, figure, resonator_from_environment
from falrin.decks import ROOT, expand, ngspice, print_cpu
from falrin.waves import MeasureError, read_wrdata

START_V = 10e-3


def wake_deck(folder):
    """benches/wake.sp on this corner's header and cells, without its own supply parameter."""
    title, rest = expand(ROOT / "benches" / "wake.sp").split("\n", 1)
    body = "\n".join(line for line in rest.splitlines() if not re.match(r"^\.param vdd\s*=", line))
    path = folder / "wake.sp"
    path.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}\n")
    return path


def transistor_ready(folder):
    """clk_ready of the whole circuit from the 10 mV kick, and its measured start amplitude."""
    log = ngspice(wake_deck(folder), folder)
    ready_ns = figure(log, "t_ready_ns", "wake")
    if ready_ns <= 0:
        raise MeasureError("wake: clk_ready did not rise")
    wave = read_wrdata(folder / "wake.txt", ["v(res)", "v(clk_out)", "v(xana.vddf)", "v(clk_ready)"])
    start = post.start_amplitude(wave["time"], wave["v(res)"], START_V)
    return ready_ns, start


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        resonator = resonator_from_environment()
        fit = block_figures(folder, resonator, temp_c, every_supply=False)
        wake = model.wake_up(fit, resonator, model.load_from(fit), start=START_V, settled=True)
        if not wake["ready_in_horizon"] or wake["at_least"]:
            raise MeasureError(f"the model gives no clk_ready from {START_V * 1e3:.0f} mV (n = {wake['n']:.3f})")
        model_ns = wake["ready_s"] * 1e9
        print(f"model: {model_ns:.1f} ns from {START_V * 1e3:.0f} mV")

        transistor_ns, start = transistor_ready(folder)
        print(f"transistors: {transistor_ns:.1f} ns from {start * 1e3:.2f} mV")
        print(f"model_ready_ns = {model_ns:.2f}")
        print(f"transistor_ready_ns = {transistor_ns:.2f}")
        print(f"start_mv = {start * 1e3:.3f}")
        print(f"error_pct = {abs(model_ns - transistor_ns) / transistor_ns * 100:.2f}")
    except (KeyError, ValueError, MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
