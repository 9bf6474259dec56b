#!/usr/bin/env python3
"""omegaxl electronic noise referred to the sense capacitance"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from folding import (BOLTZMANN, autozero_weights, band_rms_density, folded, sampled_once,  # noqa: E402
                     white_equivalent)
from run_decks import run  # noqa: E402
import channel  # noqa: E402
from measure import crossings, read_columns  # noqa: E402

RATE = 1e6
# Auto-zero opening (FW falling, 25 to 37 ns after CLK rising) to the strobe (9 to 18 ns after CLK falling)
AUTOZERO_DELAY = 480e-9
SENSE_VOLTS = 0.6
BAND = np.linspace(10.0, 1000.0, 199)
# Mass node at the reset: 360 fF of sensor and pad, the amplifier's gate and wiring
MASS_FARADS = 450e-15
# Clamped CDS node per side: the 120 fF CDS capacitor, 47 fF of lead input and 8 fF of wiring
CLAMP_FARADS = 175e-15
# Lead zero b and pole c as the loop study set them; the lead_zero and lead_pole rows hold them in place
LEAD_ZERO = 0.6
LEAD_POLE = 0.0
SPECTRA = ("spectrum", "track", "zero", "preamp")
# The channel at 0 g is awake by 8 us; its output common mode is read over 17 to 22 us, where
# successive periods agree within 0.1 mV.
RUNNING_FROM, RUNNING_TO = 17e-6, 22e-6
RUNNING_STOP = 22.2e-6
# The noise deck's operating point must sit at the running common mode within this
CM_TOLERANCE = 0.5e-3
AMP = "xbench.xdut"
RUNNING_RECORD = f"v({AMP}.s1) v({AMP}.s2) v({AMP}.xamp.outp) v({AMP}.xamp.outn)"


def value(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no value of {name} was printed")


def spectrum(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ValueError(f"{path.name} holds no spectrum")
    return data[:, 0], data[:, 1] ** 2


def running_deck(folder, header, netlist, settings):
    """The whole channel on transistors at 0 g, as the channel bench runs it, recording S1, S2 and the outputs."""
    text = channel.DECK.format(
        name="running", header=header, netlist=netlist, kit_cells=channel.KIT_CELLS, root=ROOT, folder=folder,
        supply=f"pwl(0 0 {channel.RAMP:g} {{vdd}})", clock_delay="0.25u", enable=f"{channel.ENABLE_AT:g}", accel=0,
        brownian=channel.brownian_line(None), stop=f"{RUNNING_STOP:g}", step=f"{settings['step_ns']:g}n",
        chgtol=settings["chgtol"], trtol=settings["trtol"], record=RUNNING_RECORD, tie=channel.TIE,
        ramp=f"{channel.RAMP:g}", measure_from=f"{RUNNING_FROM:g}")
    path = folder / "running.sp"
    path.write_text(text)
    return path


def running_channel(folder, header, netlist, vdd):
    """The charge amplifier's output common mode and the CDS interval in the running channel at 0 g, over the
    periods that open S1 within 17 to 22 us: the mean of (OUTP + OUTN) / 2 from each S1 opening to the next
    S2 opening, and the mean S1 opening to S2 opening."""
    vvp = ROOT / "build/channel_logic.vvp"
    if not vvp.exists():
        raise RuntimeError("build/channel_logic.vvp is missing; run make first")
    # ngspice lowercases the co-simulation's arguments, so the RTL sits in the run folder
    shutil.copy(vvp, folder / vvp.name)
    periods = round(RUNNING_STOP / channel.PERIOD)
    try:
        channel.run_deck(running_deck(folder, header, netlist, channel.FIRST), "running channel", periods)
    except RuntimeError as error:
        print(f"noise: the running channel stopped ({error}); rerunning it once at a {channel.RERUN['step_ns']:g} ns "
              f"largest step, chgtol {channel.RERUN['chgtol']:g} and trtol {channel.RERUN['trtol']:g}", flush=True)
        shutil.copy(folder / "running.log", folder / "running_first.log")
        channel.run_deck(running_deck(folder, header, netlist, channel.RERUN), "running channel rerun", periods)
    time, s1, s2, outp, outn = read_columns(folder / "running.dat", 4)
    opens = crossings(time, s1, vdd / 2, rising=False)
    closes = crossings(time, s2, vdd / 2, rising=False)
    means, intervals = [], []
    for start in opens[(opens >= RUNNING_FROM) & (opens <= RUNNING_TO)]:
        later = closes[closes > start]
        if later.size == 0:
            continue
        inside = (time >= start) & (time <= later[0])
        if np.count_nonzero(inside) < 2:
            raise RuntimeError(f"the running channel has fewer than two points between {start:.4g} and {later[0]:.4g} s")
        span = time[inside]
        means.append(np.trapezoid((outp[inside] + outn[inside]) / 2, span) / (span[-1] - span[0]))
        intervals.append(later[0] - start)
    if len(means) < 3:
        raise RuntimeError(f"the running channel opened S1 and then S2 {len(means)} times within 17 to 22 us, "
                           "not at least 3")
    print(f"noise: running output common mode {1e3 * min(means):.1f} to {1e3 * max(means):.1f} mV, CDS interval "
          f"{1e9 * min(intervals):.1f} to {1e9 * max(intervals):.1f} ns, over {len(means)} periods", flush=True)
    return float(np.mean(means)), float(np.mean(intervals))


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("noise: run me from signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are unset)", file=sys.stderr)
        return 2
    folder = Path(folder)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15
    print("noise: an estimate from .noise with CDS, auto-zero and sampling folding, since ngspice has no "
          "periodic noise analysis, at the output common mode of the running channel", flush=True)
    try:
        for name in SPECTRA:
            (folder / f"noise_{name}.dat").unlink(missing_ok=True)
        print("noise: the channel on transistors at 0 g to 22.2 us, for the charge amplifier's running output "
              "common mode and the CDS timing", flush=True)
        vdd = float(os.environ.get("SIGNOFF_VDD", 1.2))
        common_mode, cds_delay = running_channel(folder, header, netlist, vdd)
        print("noise: .noise of the charge amplifier sensing at that common mode, the core tracking and "
              "auto-zeroing, and the preamplifier", flush=True)
        text = run(ROOT / "benches/noise.sp", folder, header, netlist, {"cm_target": common_mode})
        held = value(text, "cm_out")
        if abs(held - common_mode) > CM_TOLERANCE:
            raise ValueError(f"the noise deck sits at an output common mode of {1e3 * held:.2f} mV, "
                             f"not at the running {1e3 * common_mode:.2f} mV")
        gains = {name: value(text, name) for name in
                 ("charge_gain", "lead_gain", "preamp_gain", "noise_gain", "input_share")}
        spectra = {name: spectrum(folder / f"noise_{name}.dat") for name in SPECTRA}
        if not min(gains.values()) > 0:
            raise ValueError("a gain of the deck is not positive")
        stored, carried = autozero_weights(gains["noise_gain"], gains["lead_gain"], gains["input_share"], LEAD_ZERO)
        print("noise: reset residue from the residue deck", flush=True)
        residue = value(run(ROOT / "benches/residue.sp", folder, header, netlist), "residue_pct") / 100
    except (OSError, ValueError, RuntimeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    # Refer the lead's output to XP - XN through the lead's gain in the band, A (1 - b) / (1 - c)
    charge_gain = gains["charge_gain"]
    lead_band_gain = gains["lead_gain"] * (1 - LEAD_ZERO) / (1 - LEAD_POLE)
    print(f"noise: the auto-zero sample reaches the strobe {stored:.3g} times, the last strobe sample "
          f"{carried:.3g} times", flush=True)

    # Sum the sources as charge on the mass, then refer to differential sense capacitance
    # The lead's samples are independent above the track's bandwidth, and its flicker cancels
    # between the auto-zero and the strobe.
    tracking = (1 + carried ** 2) * sampled_once(*spectra["track"], RATE, BAND, AUTOZERO_DELAY)
    zeroing = stored ** 2 * sampled_once(*spectra["zero"], RATE, BAND, AUTOZERO_DELAY)
    lead = tracking + zeroing
    print(f"noise: of the lead's power, {100 * np.mean(zeroing / lead):.1f} % is the auto-zero sample", flush=True)
    quantizer = folded(*spectra["preamp"], RATE, BAND) / gains["preamp_gain"] ** 2
    parts = {
        "amplifier": folded(*spectra["spectrum"], RATE, BAND, delay=cds_delay) / charge_gain ** 2,
        "reset": np.full_like(BAND, white_equivalent(residue ** 2 * BOLTZMANN * kelvin * MASS_FARADS, RATE)),
        "clamp": np.full_like(BAND, white_equivalent(2 * BOLTZMANN * kelvin / CLAMP_FARADS, RATE) / charge_gain ** 2),
        "lead": lead / (lead_band_gain * charge_gain) ** 2,
        "quantizer": quantizer / (lead_band_gain * charge_gain) ** 2,
    }
    total = sum(parts.values())
    power = band_rms_density(BAND, total) ** 2
    for name, charge in parts.items():
        share = 100 * band_rms_density(BAND, charge) ** 2 / power
        print(f"noise: {name} {share:.1f} % of the noise power", flush=True)
    for name, charge in parts.items():
        print(f"noise_{name}_af = {1e18 * band_rms_density(BAND, charge) / SENSE_VOLTS:.6g}")
    print(f"output_cm_v = {common_mode:.6g}")
    print(f"cds_interval_ns = {1e9 * cds_delay:.6g}")
    print(f"charge_gain_mv_per_fc = {charge_gain * 1e-12:.6g}")
    print(f"lead_gain = {gains['lead_gain']:.6g}")
    print(f"lead_noise_gain = {gains['noise_gain']:.6g}")
    print(f"noise_af = {1e18 * np.sqrt(power) / SENSE_VOLTS:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
