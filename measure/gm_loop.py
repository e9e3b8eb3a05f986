# Transconductor amplifier loop gain

import os
import sys
from pathlib import Path

import numpy as np

from measure.harness import harness_deck, start_session
from measure.ngshared import NgspiceError
from measure.servo import break_loop, measure_probe, phase_margin

CELL = "transconductor"
INSTANCES = ("xgmx", "xgmy")

# Each side by its pfet gate; the summing pfet and its copy have their sources on vdd
SIDES = (("p", "gp"), ("n", "gn"))
HELD = "vdd"
SUMMING_DEVICES = {"p": ("xmsp", "xmsp2"), "n": ("xmsn", "xmsn2")}

# Input points: name, inputs' common mode against vcm, vx and vy in volts
# At vcm - 0.1 V, vx = vy = -0.4 V drives each p side hardest and +0.4 V each n side.
POINTS = (("rest", 0.0, 0.0, 0.0),
          ("largest p", -0.1, -0.4, -0.4),
          ("largest n", -0.1, 0.4, 0.4),
          ("smallest p", 0.1, 0.4, 0.4),
          ("smallest n", 0.1, -0.4, -0.4))

SOURCES = ["Vdd vdd 0 {vdd}", "Vxc xc 0 0", "Vyc yc 0 0", "Vcmc cmc 0 0"]


def summing_current_vectors(instance, side):
    """Return the ngspice vectors of the drain currents of the summing pfet's two halves."""
    return [f"@m.xdut.{instance}.{device}.msky130_fd_pr__pfet_01v8_lvt[id]"
            for device in SUMMING_DEVICES[side]]


def capacitors_to_loop_side(lines, subckt, net):
    """Return netlist lines with every capacitor on net inside subckt moved to NET_loop."""
    result, inside, moved = [], False, 0
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and len(fields) >= 4 and (
                keyword.startswith("c") or (keyword.startswith("x") and "__cap_" in fields[3].lower())):
            for index in (1, 2):
                if fields[index].lower() == net.lower():
                    fields[index] = f"{net}_loop"
                    moved += 1
            line = " ".join(fields)
        result.append(line)
    if moved == 0:
        raise ValueError(f"no capacitor in {subckt} on {net}")
    return result


def broken_netlist(lines):
    """Return the netlist lines with both sides' pfet gate nodes broken in the transconductor.

    The gates and every capacitor on the node go to the loop side, so only the
    amplifier's drains stay on its own side. The loop through the feed-forward
    capacitor (gate, summing pfet, cascode, summing node, capacitor, gate) then
    lies wholly on the loop side, stays closed and is left out of the return ratio.
    """
    for _, net in SIDES:
        lines = break_loop(lines, CELL, net, HELD)
        lines = capacitors_to_loop_side(lines, CELL, net)
    return lines


def worst_loop(results):
    """Return the result with the least phase margin from (label, margin, unity, low gain) rows."""
    results = list(results)
    if not results:
        raise ValueError("no loop was measured")
    return min(results, key=lambda result: result[1])


def check_operating_point(session, first):
    """Fail when ngspice reached an operating point only by its transient fallback."""
    if any("transient op finished" in line.lower() for line in session.log[first:]):
        raise RuntimeError("an operating point converged only by ngspice's transient fallback")


def run(environment):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environment.get(variable):
            raise RuntimeError(f"{variable} is not set")
    folder = Path(environment["SIGNOFF_DIR"])

    # Copy the netlist with both pfet gate nodes of the cell broken
    # The probes carry no DC, so every sweep runs at the closed loop's operating point.
    lines = Path(environment["SIGNOFF_NETLIST"]).read_text().splitlines()
    netlist = folder / "gm_loop_broken.spice"
    netlist.write_text("\n".join(broken_netlist(lines)) + "\n")

    session = start_session()
    session.load(harness_deck("tsuga-quad transconductor loop gain", environment["SIGNOFF_HEADER"],
                              netlist, SOURCES, levels=("tsuga_quad.spice", "tsuga_quad_v.spice"),
                              harness="harness_v.spice"))

    # Sweep both sides of both transconductors at every input point
    results = []
    for point, common, vx, vy in POINTS:
        session.command(f"alter vcmc dc={common}")
        session.command(f"alter vxc dc={vx}")
        session.command(f"alter vyc dc={vy}")
        first = len(session.log)
        session.command("op")
        check_operating_point(session, first)
        currents = {(instance, side): sum(abs(session.vector(vector))
                                          for vector in summing_current_vectors(instance, side))
                    for instance in INSTANCES for side, _ in SIDES}
        for instance in INSTANCES:
            for side, net in SIDES:
                first = len(session.log)
                frequency, gain = measure_probe(session, folder, net, f"xdut.{instance}")
                check_operating_point(session, first)
                margin, unity = phase_margin(frequency, gain)
                current = abs(currents[(instance, side)])
                label = f"{instance[1:]} side {side} at {point}"
                print(f"{label} (cm {common:+.1f} V, vx {vx:+.1f} V, vy {vy:+.1f} V, summing pfet "
                      f"{current * 1e6:.1f} uA): {margin:.2f} degrees at {unity / 1e6:.2f} MHz, "
                      f"{20 * np.log10(abs(gain[0])):.1f} dB at {frequency[0]:g} Hz", flush=True)
                results.append((label, margin, unity, abs(gain[0]), current))

    # Report the worst margin and the span of unity-gain frequencies
    label, margin, unity, low_gain, current = worst_loop(results)
    unities = [result[2] for result in results]
    currents = [result[4] for result in results]
    print(f"worst: {label}")
    print(f"gm_loop_phase_margin_deg = {margin:.4f}")
    print(f"gm_loop_unity_gain_mhz = {unity / 1e6:.4f}")
    print(f"gm_loop_unity_gain_min_mhz = {min(unities) / 1e6:.4f}")
    print(f"gm_loop_unity_gain_max_mhz = {max(unities) / 1e6:.4f}")
    print(f"gm_loop_low_frequency_gain_db = {20 * np.log10(min(result[3] for result in results)):.3f}")
    print(f"gm_loop_summing_max_ua = {max(currents) * 1e6:.3f}")
    print(f"gm_loop_summing_min_ua = {min(currents) * 1e6:.3f}")


def main():
    try:
        run(os.environ)
    except (NgspiceError, RuntimeError, ValueError, OSError) as error:
        print(f"measure.gm_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
