#!/usr/bin/env python3
"""omegaxl channel bench"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from measure import count_devices, crossings, density_from_record, read_columns  # noqa: E402
from run_decks import FAILED  # noqa: E402

PERIOD = 1e-6
ENABLE_AT = 0.5e-6
RAMP = 200e-9
VFB_VOLTS = 2.635
# step, charge tolerance and truncation-error tolerance of the first run and of its one rerun
FIRST = {"step_ns": 2.0, "chgtol": 1e-15, "trtol": 7}
RERUN = {"step_ns": 1.0, "chgtol": 1e-16, "trtol": 2}
PROGRESS = re.compile(r"progress: period (\d+)")
KIT_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TIE = "@n.xbench.xdut.xamp.xtie.xmta.nsg13_lv_nmos[ide]"
RECORD = "v(xbench.clk) v(dout) v(ready) v(xbench.xdut.yp) v(xbench.xdut.yn) v(xbench.xdut.stb)"

DECK = """\
* omegaxl channel, {name}
.include "{header}"
.include "{netlist}"
.include "{kit_cells}"
.include "{root}/cells/core.spice"
.include "{root}/cells/omegaxl.spice"
.include "{root}/benches/sequencer_cosim.spice"
.include "{root}/benches/top_bench.spice"
.options reltol=1e-4 method=gear klu chgtol={chgtol:g}

* supplies from zero, clock, enable and input
vsupply vdd_source 0 {supply}
vhigh vddh_source 0 pwl(0 0 {ramp} {{vddh}})
vclk clk_source 0 pulse(0 {{vdd}} {clock_delay} 2n 2n 498n 1u)
ven en_source 0 pwl(0 0 {enable} 0 {{{enable} + 2n}} {{vdd}})
vacc acc 0 {accel}
{brownian}
xbench vdd_source vddh_source clk_source en_source acc fn dout ready top_bench

.tran {step} {stop} 0 {step}
.save {record} i(vsupply) i(vhigh) i(v.xbench.vfb_source) {tie}
.control
set xtrtol={trtol:g}
set wr_singlescale
set wr_vecnames
run
meas tran supply_current avg i(vsupply) from={measure_from} to={stop}
meas tran high_current avg i(vhigh) from={measure_from} to={stop}
meas tran feedback_current avg i(v.xbench.vfb_source) from={measure_from} to={stop}
meas tran tie_current avg {tie} from={measure_from} to={stop}
wrdata {folder}/{name}.dat {record}
rusage totiter traniter tranpoints accept rejected trancuriters
.endc
.end
"""


def brownian_line(seed):
    """A seeded Brownian force on the mass, piecewise constant over 100 ns, in nN."""
    if seed is None:
        return "vfn fn 0 0"
    step = 100e-9
    sigma = np.sqrt(4 * 1.380649e-23 * 300.0 * 8.44e-6 / (2 * step)) * 1e9
    return f"vfn fn 0 trrandom(2 {step:g} 0 {sigma:.6g} 0)"


def write_deck(folder, name, accel, ripple, args, header, netlist, settings):
    supply = f"pwl(0 0 {RAMP:g} {{vdd}})"
    if ripple:
        # start the ripple once the channel is awake, before the settling cycles
        start = ENABLE_AT + args.wake * PERIOD
        corners = [(RAMP, 0), (start, 0), (start + 2e-9, 1), (start + 151.5e-9, 1), (start + 153.5e-9, -1),
                   (start + 303e-9, -1), (start + 305e-9, 1)]
        points = " ".join(f"{time:.6g} {{vdd + {0.025 * level:g}}}" for time, level in corners)
        supply = f"pwl(0 0 {points}) r={start + 2e-9:.6g}"
    stop = stop_time(args)
    text = DECK.format(name=name, header=header, netlist=netlist, kit_cells=KIT_CELLS, root=ROOT, folder=folder,
                       supply=supply, clock_delay="0.25u", enable=f"{ENABLE_AT:g}", accel=accel,
                       brownian=brownian_line(args.brownian_seed), stop=f"{stop:g}", step=f"{settings['step_ns']:g}n",
                       chgtol=settings["chgtol"], trtol=settings["trtol"],
                       record=RECORD, tie=TIE, ramp=f"{RAMP:g}",
                       measure_from=f"{ENABLE_AT + (args.wake + args.settle) * PERIOD:g}")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def total_cycles(args):
    return args.wake + args.settle + args.cycles


def stop_time(args):
    return ENABLE_AT + total_cycles(args) * PERIOD + 0.2e-6


def run_deck(path, label, cycles):
    """Run one deck, report its progress, and return its log and the CPU seconds of the ngspice process."""
    log = path.with_suffix(".log")
    # keep ngspice's output line-buffered, so that the progress lines arrive as they are printed
    process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", str(path)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, cwd=path.parent, stdin=subprocess.DEVNULL)
    kept, last = [], 0
    for line in process.stdout:
        text = line.decode(errors="replace")
        kept.append(text)
        found = PROGRESS.search(text)
        if found:
            last = int(found[1])
            print(f"channel: {label} at period {last} of {cycles}", flush=True)

    # reap the process here, so that its CPU time can be read
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = "".join(kept)
    log.write_text(text)
    if process.returncode != 0 or FAILED.search(text):
        raise RuntimeError(f"ngspice failed on {path.name} after period {last}; see {log}")
    return text, usage.ru_utime + usage.ru_stime


def run_with_rerun(folder, name, accel, ripple, args, header, netlist):
    """Run one case, and once more at a 1 ns largest step and tighter truncation-error control if it stops."""
    cycles = total_cycles(args)
    first = dict(FIRST, step_ns=args.step_ns)
    deck = write_deck(folder, name, accel, ripple, args, header, netlist, first)
    try:
        text, cpu = run_deck(deck, name, cycles)
        return text, cpu, False
    except RuntimeError as error:
        print(f"channel: {name} stopped ({error}); rerunning it once at a {RERUN['step_ns']:g} ns largest step, "
              f"chgtol {RERUN['chgtol']:g} and trtol {RERUN['trtol']:g}", flush=True)
    shutil.copy(deck.with_suffix(".log"), deck.with_name(f"{name}_first.log"))
    deck = write_deck(folder, name, accel, ripple, args, header, netlist, RERUN)
    text, cpu = run_deck(deck, f"{name} rerun", cycles)
    return text, cpu, True


def log_value(text, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not match:
        raise RuntimeError(f"the log has no value for {name}")
    return float(match[1])


def analyse(folder, name, text, args):
    """Density, limit cycle, decisions, power and cost of one run."""
    time, clock, dout, ready, yp, yn, strobe = read_columns(folder / f"{name}.dat", 6)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
    result = density_from_record(time, clock, dout, ready, vdd, args.settle, args.cycles)

    # read the lead output 1 ns before the strobe, once per recorded period
    strobes = crossings(time, strobe, vdd / 2)
    strobes = strobes[(strobes > result["edges"][0]) & (strobes < result["edges"][-1])]
    if strobes.size < args.cycles - 2:
        raise RuntimeError(f"{name}: the quantizer strobed {strobes.size} times in a record of {args.cycles} periods")
    held = np.interp(strobes - 1e-9, time, yp - yn)
    result["limit_cycle_mv"] = 1e3 * float(np.std(held))
    result["inside_band"] = float(np.mean(np.abs(held) < args.band_mv * 1e-3))

    # count the power that the chip draws from VDD, VDDH and VFB
    vddh = float(os.environ.get("SIGNOFF_VDDH", 3.3))
    drawn = (log_value(text, "supply_current") * vdd + log_value(text, "high_current") * vddh
             + log_value(text, "feedback_current") * VFB_VOLTS)
    result["power_uw"] = -1e6 * drawn
    result["mass_leak_pa"] = 1e12 * abs(log_value(text, "tie_current"))
    result["timepoints"] = log_value(text, "Accepted timepoints")
    result["rejected"] = log_value(text, "Rejected timepoints")
    result["iterations"] = log_value(text, "Transient iterations")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true", help="run +1 g and -1 g only, and print the offset")
    parser.add_argument("--wake", type=int, default=12, help="cycles from enable to the settling count")
    parser.add_argument("--settle", type=int, default=60, help="cycles after ready before the record")
    parser.add_argument("--cycles", type=int, default=100, help="cycles in the record")
    parser.add_argument("--band-mv", type=float, default=1.0, help="overdrive band of the quantizer")
    parser.add_argument("--brownian-seed", type=int, default=None)
    parser.add_argument("--step-ns", type=float, default=FIRST["step_ns"], help="largest time step of the first run")
    args = parser.parse_args(argv)
    if min(args.wake, args.settle) < 0 or args.cycles < 8 or args.step_ns <= 0:
        parser.error("wake and settle must not be negative, the record needs 8 cycles, and the step must be positive")

    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("channel: run me from signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are unset)", file=sys.stderr)
        return 2
    folder = Path(folder)
    built = [ROOT / "build/channel_logic.vvp", ROOT / "build/sensor.osdi"]
    if not all(path.exists() for path in built):
        print("channel: build/channel_logic.vvp or build/sensor.osdi is missing; run make first", file=sys.stderr)
        return 2

    # ngspice lowercases the co-simulation's arguments, so the RTL sits in the run folder
    shutil.copy(built[0], folder / built[0].name)

    runs = [("plus", 1.0, False), ("minus", -1.0, False)] + [("ripple", 1.0, True)] * (not args.mismatch)
    print(f"channel: {len(runs)} runs of {total_cycles(args)} cycles at {os.environ.get('SIGNOFF_CORNER', 'tt')}, "
          f"largest step {args.step_ns:g} ns", flush=True)
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        futures = {name: pool.submit(run_with_rerun, folder, name, accel, ripple, args, header, netlist)
                   for name, accel, ripple in runs}
        try:
            done = {name: future.result() for name, future in futures.items()}
        except RuntimeError as error:
            print(f"channel: {error}", file=sys.stderr)
            return 1

    results = {}
    for name, (text, cpu, rerun) in done.items():
        try:
            results[name] = analyse(folder, name, text, args)
        except RuntimeError as error:
            print(f"channel: {error}", file=sys.stderr)
            return 1
        one = results[name]
        one["cpu_s"], one["rerun"] = cpu, rerun
        print(f"channel: {name} density {one['density']:.4f}, ready at {one['ready_us']:.2f} us, "
              f"limit cycle {one['limit_cycle_mv']:.2f} mV rms, {100 * one['inside_band']:.1f} % of decisions inside "
              f"{args.band_mv:g} mV, {one['power_uw']:.1f} uW, {cpu:.0f} s of CPU{' in its rerun' if rerun else ''}",
              flush=True)

    plus, minus = results["plus"]["density"], results["minus"]["density"]
    print(f"diff = {plus - minus:.6f}")
    if args.mismatch:
        print(f"offset_g = {2 * (plus + minus) - 2:.6f}")
    else:
        print(f"shift = {abs(results['ripple']['density'] - plus):.6f}")
        print(f"power_uw = {results['plus']['power_uw']:.3f}")
    print(f"limit_cycle_mv = {results['plus']['limit_cycle_mv']:.4f}")
    print(f"inside_band = {results['plus']['inside_band']:.4f}")
    print(f"mass_leak_pa = {max(one['mass_leak_pa'] for one in results.values()):.6g}")
    print(f"reruns = {sum(one['rerun'] for one in results.values())}")

    # report the cost of the plus run
    devices = count_devices([Path(netlist), ROOT / "cells/core.spice", ROOT / "cells/omegaxl.spice",
                             ROOT / "build/sequencer.spice", Path(os.path.expandvars(KIT_CELLS))], "omegaxl")
    sequencer = count_devices([ROOT / "build/sequencer.spice", Path(os.path.expandvars(KIT_CELLS))], "sequencer")
    cost = results["plus"]
    total = stop_time(args) / PERIOD
    print(f"transistors = {devices - sequencer}")
    print(f"timepoints_per_cycle = {cost['timepoints'] / total:.1f}")
    print(f"rejected_per_cycle = {cost['rejected'] / total:.1f}")
    print(f"newton_per_timepoint = {cost['iterations'] / (cost['timepoints'] + cost['rejected']):.3f}")
    print(f"cpu_per_cycle_s = {cost['cpu_s'] / total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
