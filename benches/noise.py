#!/usr/bin/env python3
"""omegaxl electronic noise referred to the sense capacitance"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from folding import (BOLTZMANN, autozero_weights, band_rms_density, folded, sampled_once,  # noqa: E402
                     white_equivalent)
from run_decks import run  # noqa: E402

RATE = 1e6
CDS_DELAY = 252e-9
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


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("noise: run me from signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are unset)", file=sys.stderr)
        return 2
    folder = Path(folder)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15
    print("noise: an estimate from .noise with CDS, auto-zero and sampling folding, since ngspice has no "
          "periodic noise analysis", flush=True)
    try:
        print("noise: .noise of the charge amplifier sensing, the core tracking and auto-zeroing, "
              "and the preamplifier", flush=True)
        for name in SPECTRA:
            (folder / f"noise_{name}.dat").unlink(missing_ok=True)
        text = run(ROOT / "benches/noise.sp", folder, header, netlist)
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
        "amplifier": folded(*spectra["spectrum"], RATE, BAND, delay=CDS_DELAY) / charge_gain ** 2,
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
    print(f"charge_gain_mv_per_fc = {charge_gain * 1e-12:.6g}")
    print(f"lead_gain = {gains['lead_gain']:.6g}")
    print(f"lead_noise_gain = {gains['noise_gain']:.6g}")
    print(f"noise_af = {1e18 * np.sqrt(power) / SENSE_VOLTS:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
