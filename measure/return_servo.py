# Return cascode servo loop gain

import os
import sys
from pathlib import Path

import numpy as np

from measure.harness import harness_deck, start_session
from measure.ngshared import NgspiceError
from measure.servo import INPUT_POINTS, break_loop, measure_probe, phase_margin

# Each loop by its servo output net and the drain that its cascode holds
LOOPS = (("a", "ga", "poa"), ("b", "gb", "pob"))
MIRROR_PATH = "xdut.xinput"


def run(environment):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(name):
            raise RuntimeError(f"{name} is not set")
    folder = Path(environment["SIGNOFF_DIR"])

    # Copy the netlist with both loops broken at the cascode gates
    lines = Path(environment["SIGNOFF_NETLIST"]).read_text().splitlines()
    for _, net, held in LOOPS:
        lines = break_loop(lines, "input_mirrors", net, held)
    netlist = folder / "return_servo_broken.spice"
    netlist.write_text("\n".join(lines) + "\n")

    session = start_session()
    session.load(harness_deck("tsuga-quad return servo loop gain", environment["SIGNOFF_HEADER"],
                              netlist, ["Vdd vdd 0 {vdd}", "Vxc xc 0 0", "Vyc yc 0 0"]))

    # Sweep every loop at every input point and keep the worst
    worst = None
    for x, y in INPUT_POINTS:
        session.command(f"alter vxc dc={x}")
        session.command(f"alter vyc dc={y}")
        for loop, net, _ in LOOPS:
            frequency, gain = measure_probe(session, folder, net, MIRROR_PATH)
            margin, unity = phase_margin(frequency, gain)
            print(f"return servo {loop} at x {x:+d} uA, y {y:+d} uA: {margin:.2f} degrees at "
                  f"{unity / 1e6:.3f} MHz, {20 * np.log10(abs(gain[0])):.1f} dB at "
                  f"{frequency[0]:g} Hz", flush=True)
            if worst is None or margin < worst[0]:
                worst = (margin, unity, abs(gain[0]))

    margin, unity, low_gain = worst
    print(f"return_servo_phase_margin_deg = {margin:.4f}")
    print(f"return_servo_unity_gain_mhz = {unity / 1e6:.4f}")
    print(f"return_servo_low_frequency_gain_db = {20 * np.log10(low_gain):.3f}")


def main():
    try:
        run(os.environ)
    except (NgspiceError, RuntimeError, ValueError, OSError) as error:
        print(f"measure.return_servo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
