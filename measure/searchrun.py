# Start-up offset search of the whole circuit, with the logic through Icarus

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from measure.harness import ROOT, start_session
from measure.ngshared import NgspiceError
from measure.search import code_at, cycles_between, first_rise
from measure.window import window_average

RAMP = 5e-6
EDGE = 0.5e-9
SEARCH_CYCLES = 50
READ_DELAY = 3e-6
READ_LENGTH = 2e-6
CODE_PINS = ("code4", "code3", "code2", "code1", "code0")
LOGIC_INPUTS = ("clk", "rst_n", "cal", "bias_ok", "cmp", "pin4", "pin3", "pin2", "pin1", "pin0")
# The bench load already has a node named half, so the half-LSB control is half_sink here
LOGIC_OUTPUTS = (*CODE_PINS, "done", "zero", "sense", "int_rst", "half_sink", "strobe")
RTL = ("rtl/offset_search_cosim.sv", "rtl/offset_search.sv")


def compile_logic(folder):
    """Compile the search logic for d_cosim into the run folder and return its path."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not on the PATH")
    program = Path(folder) / "offset_search.vvp"
    sources = [str(ROOT / source) for source in RTL]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.is_file():
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()}")
    return program


def timeline(clock_hz):
    """Return the input switch-off time and the read window, from the supply ramp's start."""
    inputs_off = RAMP / 2 + SEARCH_CYCLES / clock_hz
    start = inputs_off + READ_DELAY
    return inputs_off, start, start + READ_LENGTH


def deck(header, netlist, program, vdd, clock_hz):
    """Return the whole circuit with the logic, from power-up to the read window."""
    period = 1 / clock_hz
    inputs_off, _, stop = timeline(clock_hz)
    inputs = " ".join(f"d{name}" for name in LOGIC_INPUTS)
    outputs = " ".join(f"d{name}" for name in LOGIC_OUTPUTS)
    return ["* tsuga-quad start-up offset search",
            f".include {header}",
            f".include {netlist}",
            f".include {ROOT / 'spice' / 'tsuga_quad.spice'}",
            f".include {ROOT / 'spice' / 'tsuga_quad_cal.spice'}",
            "Xdut vdd 0 i1 xp xn yp yn out code4 code3 code2 code1 code0 "
            "zero sense int_rst half_sink strobe cmp bias_ok tsuga_quad_cal",
            f".include {ROOT / 'bench' / 'sources.spice'}",
            f".include {ROOT / 'bench' / 'load.spice'}",
            # Ramp the supply, and the reset with it, before the bias has settled
            f"Vdd vdd 0 pwl(0 0 {RAMP:.9g} {vdd})",
            f"Vrst rst_n 0 pwl(0 0 {RAMP:.9g} {vdd})",
            f"Vclk clk 0 pulse(0 {vdd} {period / 2:.9g} {EDGE:.9g} {EDGE:.9g} "
            f"{period / 2 - EDGE:.9g} {period:.9g})",
            f"Vcal cal 0 {vdd}",
            f"Vpin4 pin4 0 {vdd}",
            "Vpin3 pin3 0 0",
            "Vpin2 pin2 0 0",
            "Vpin1 pin1 0 0",
            "Vpin0 pin0 0 0",
            # Hold x = +8 uA and y = -8 uA through the search, then zero both
            f"Vxc xc 0 pwl(0 8 {inputs_off:.9g} 8 {inputs_off + 2e-9:.9g} 0)",
            f"Vyc yc 0 pwl(0 -8 {inputs_off:.9g} -8 {inputs_off + 2e-9:.9g} 0)",
            f"Ain [{' '.join(LOGIC_INPUTS)}] [{inputs}] to_logic",
            f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
            f"Alogic [{inputs}] [{outputs}] search_logic",
            f'.model search_logic d_cosim simulation="ivlng" sim_args=["{program}"]',
            f"Aout [{outputs}] [{' '.join(LOGIC_OUTPUTS)}] from_logic",
            f".model from_logic dac_bridge out_low=0 out_high={vdd} "
            f"t_rise={EDGE:.9g} t_fall={EDGE:.9g}",
            ".end"], stop


def run(environment, clock_hz, without_i1):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        if not environment.get(name):
            raise RuntimeError(f"{name} is not set")
    vdd = float(environment["SIGNOFF_VDD"])
    program = compile_logic(environment["SIGNOFF_DIR"])
    lines, stop = deck(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                       program, vdd, clock_hz)
    session = start_session()
    session.load(lines)
    if without_i1:
        session.command("alterparam i1_on=0")
        session.command("reset")
    probes = ["v(clk)", "v(rst_n)", "v(done)", "v(bias_ok)", "i(vmeas)",
              *(f"v({pin})" for pin in CODE_PINS)]
    session.command("save " + " ".join(probes))
    # Start from every node at 0 V, as the part does at power-up; the operating
    # point at vdd = 0 that tran would otherwise solve fails at ss and -40 C
    session.command(f"tran 2n {stop:.9g} 0 5n uic")

    # Read the waveforms
    time = session.vector("time")
    clock, reset = session.vector("v(clk)"), session.vector("v(rst_n)")
    done, bias_ok = session.vector("v(done)"), session.vector("v(bias_ok)")
    level = vdd / 2
    # The logic's outputs are unknown until its first evaluation, so read done
    # and bias_ok from rst_n rising on
    reset_time = first_rise(time, reset, level)
    if reset_time is None:
        raise RuntimeError("rst_n never rose")
    done_time = first_rise(time, done, level, after=reset_time)
    bias_time = first_rise(time, bias_ok, level, after=reset_time)

    # Without I1, any high level of done or bias_ok after rst_n rises counts
    if without_i1:
        later = time > reset_time
        print(f"done_without_i1 = {int(done[later].max() > level)}")
        print(f"bias_ok_without_i1 = {int(bias_ok[later].max() > level)}")
        return

    # Cycles from reset to done; a search that never ends counts past the run
    if done_time is None:
        cycles = cycles_between(time, clock, level, reset_time, time[-1]) + 1
        print("search never raised done; search_cycles is a lower bound", file=sys.stderr)
    else:
        cycles = cycles_between(time, clock, level, reset_time, done_time)
    _, start, stop = timeline(clock_hz)
    offset = window_average(time, session.vector("i(vmeas)"), start, stop)
    code = code_at([session.vector(f"v({pin})")[-1] for pin in CODE_PINS], level)

    print(f"clock_mhz = {clock_hz / 1e6:g}")
    print(f"search_done = {0 if done_time is None else 1}")
    print(f"search_cycles = {cycles}")
    if bias_time is not None:
        print(f"bias_ok_us = {bias_time * 1e6:.4f}")
    print(f"searched_code = {code}")
    print(f"offset_searched_signed_na = {offset * 1e9:.4f}")
    print(f"offset_searched_na = {abs(offset) * 1e9:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Start-up offset search of the whole circuit")
    parser.add_argument("--clock-mhz", type=float,
                        default=float(os.environ.get("SEARCH_CLOCK_MHZ", "2")))
    parser.add_argument("--without-i1", action="store_true")
    arguments = parser.parse_args()
    if not 0.1 <= arguments.clock_mhz <= 10:
        print(f"measure.searchrun: clock {arguments.clock_mhz} MHz is out of range",
              file=sys.stderr)
        return 1
    try:
        run(os.environ, arguments.clock_mhz * 1e6, arguments.without_i1)
    except (NgspiceError, RuntimeError, ValueError) as error:
        print(f"measure.searchrun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
