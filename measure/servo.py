# Drain servo loop gain

import os
import sys
from pathlib import Path

import numpy as np

from measure.harness import harness_deck, start_session
from measure.ngshared import NgspiceError
from measure.rawfile import read_raw

# Each loop by its servo output net and the drain that M6 holds
LOOPS = (("a", "g6a", "d5a"), ("b", "g6b", "d5b"))
INPUT_POINTS = ((8, 8), (8, -8), (-8, 8), (-8, -8), (0, 0))
SWEEP = "ac dec 40 1k 10g"
CORE_PATH = "xdut.xcore"


def probe_lines(net):
    """Return the series voltage probe and the shunt current probe that break a net.

    The net keeps its name on the amplifier side and the load side becomes
    NET_loop, so v(NET_loop) - v(NET) is the voltage probe's value and the
    current probe pushes into NET_loop.
    """
    return [f"Vprobe_{net} {net}_loop {net} dc 0 ac 0",
            f"Iprobe_{net} 0 {net}_loop dc 0 ac 0"]


def break_loop(lines, subckt, net, held):
    """Return netlist lines with the gate of every device on net that touches held moved
    to NET_loop, and the two probes added inside the subcircuit."""
    result, inside, moved = [], False, 0
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside = True
        elif inside and keyword == ".ends":
            if moved == 0:
                raise ValueError(f"no device in {subckt} has its gate on {net} and a terminal on {held}")
            result.extend(probe_lines(net))
            inside = False
        elif inside and keyword[:1] in ("x", "m") and len(fields) >= 5:
            drain, gate, source = (name.lower() for name in fields[1:4])
            if gate == net.lower() and held.lower() in (drain, source):
                fields[2] = f"{net}_loop"
                line = " ".join(fields)
                moved += 1
        result.append(line)
    if moved == 0:
        raise ValueError(f"no subcircuit {subckt} with a device gated by {net}")
    return result


def loop_gain(forward, returned, amplifier_current):
    """Return the loop gain by Tian's method from the two probe runs.

    forward and returned are the amplifier-side and load-side voltages with the
    voltage probe at 1; amplifier_current is the current into the amplifier side
    with the current probe at 1.
    """
    forward, returned, amplifier_current = (np.asarray(values, dtype=complex)
                                            for values in (forward, returned, amplifier_current))
    if not len(forward) == len(returned) == len(amplifier_current):
        raise ValueError("probe vectors differ in length")
    if not all(np.all(np.isfinite(values)) for values in (forward, returned, amplifier_current)):
        raise ValueError("probe vectors hold NaN or inf")
    voltage_ratio = -forward / returned
    current_ratio = amplifier_current / (1 - amplifier_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Return the phase margin in degrees and the unity-gain frequency of a loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise ValueError("frequency and gain need equal lengths of 2 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain holds NaN or inf")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")

    # Find the first fall through unity gain
    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {gain[0]:.4g}, positive feedback")
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:g}, not above 1")
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise ValueError("loop gain never falls to 1 in the sweep")
    index = below[0]

    # Interpolate on log frequency and log magnitude
    span = np.log(magnitude[index - 1]) - np.log(magnitude[index])
    part = np.log(magnitude[index - 1]) / span if span > 0 else 1.0
    log_frequency = np.log(frequency)
    unity = float(np.exp(log_frequency[index - 1] + part * (log_frequency[index] - log_frequency[index - 1])))

    # Unwrap the phase from the lowest frequency, where negative feedback sits near 0
    phase = np.unwrap(np.angle(gain))
    crossing = phase[index - 1] + part * (phase[index] - phase[index - 1])
    return float(180 + np.degrees(crossing)), unity


def measure_probe(session, folder, name, path=""):
    """Run both probe sweeps on a broken net and return frequency and loop gain."""
    prefix = f"{path}." if path else ""
    source = f"v.{prefix}vprobe_{name}" if path else f"vprobe_{name}"
    current = f"i.{prefix}iprobe_{name}" if path else f"iprobe_{name}"
    voltage_raw = Path(folder) / f"servo_{name}_voltage.raw"
    current_raw = Path(folder) / f"servo_{name}_current.raw"

    # Inject the voltage
    session.command(f"alter @{source}[acmag]=1")
    session.command(f"alter @{current}[acmag]=0")
    session.command(SWEEP)
    session.command("let frequency_hz = real(frequency)")
    session.command(f"let forward = v({prefix}{name})")
    session.command(f"let returned = v({prefix}{name}_loop)")
    session.command("settype notype frequency_hz forward returned")
    session.command(f"write {voltage_raw} frequency_hz forward returned")

    # Inject the current
    session.command(f"alter @{source}[acmag]=0")
    session.command(f"alter @{current}[acmag]=1")
    session.command(SWEEP)
    session.command("let frequency_hz = real(frequency)")
    session.command(f"let amplifier = {source}#branch")
    session.command("settype notype frequency_hz amplifier")
    session.command(f"write {current_raw} frequency_hz amplifier")
    session.command(f"alter @{current}[acmag]=0")

    voltage, current = read_raw(voltage_raw), read_raw(current_raw)
    frequency = np.real(voltage["frequency_hz"])
    if not np.array_equal(frequency, np.real(current["frequency_hz"])):
        raise ValueError(f"the two probe sweeps of {name} differ in frequency")
    return frequency, loop_gain(voltage["forward"], voltage["returned"], current["amplifier"])


def sweep_loops(environment, cell, loops, path, name, prefix):
    """Break each loop of a cell in a copy of the netlist, sweep its loop gain at every
    input point, and print the worst phase margin under the prefix."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(variable):
            raise RuntimeError(f"{variable} is not set")
    folder = Path(environment["SIGNOFF_DIR"])

    # Copy the netlist with every loop broken at its amplifier's output
    # The probes carry no DC, so every sweep runs at the closed loop's operating point.
    lines = Path(environment["SIGNOFF_NETLIST"]).read_text().splitlines()
    for _, net, held in loops:
        lines = break_loop(lines, cell, net, held)
    netlist = folder / f"{prefix}_broken.spice"
    netlist.write_text("\n".join(lines) + "\n")

    session = start_session()
    session.load(harness_deck(f"tsuga-quad {name} loop gain", environment["SIGNOFF_HEADER"],
                              netlist, ["Vdd vdd 0 {vdd}", "Vxc xc 0 0", "Vyc yc 0 0"]))

    # Sweep every loop at every input point and keep the worst
    worst = None
    for x, y in INPUT_POINTS:
        session.command(f"alter vxc dc={x}")
        session.command(f"alter vyc dc={y}")
        for loop, net, _ in loops:
            frequency, gain = measure_probe(session, folder, net, path)
            margin, unity = phase_margin(frequency, gain)
            print(f"{name} {loop} at x {x:+d} uA, y {y:+d} uA: {margin:.2f} degrees at "
                  f"{unity / 1e6:.3f} MHz, {20 * np.log10(abs(gain[0])):.1f} dB at "
                  f"{frequency[0]:g} Hz", flush=True)
            if worst is None or margin < worst[0]:
                worst = (margin, unity, abs(gain[0]))

    margin, unity, low_gain = worst
    print(f"{prefix}_phase_margin_deg = {margin:.4f}")
    print(f"{prefix}_unity_gain_mhz = {unity / 1e6:.4f}")
    print(f"{prefix}_low_frequency_gain_db = {20 * np.log10(low_gain):.3f}")


def run(environment):
    sweep_loops(environment, "mtl_core", LOOPS, CORE_PATH, "drain servo", "servo")


def main():
    try:
        run(os.environ)
    except (NgspiceError, RuntimeError, ValueError, OSError) as error:
        print(f"measure.servo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
