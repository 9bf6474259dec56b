#!/usr/bin/env python3
"""omegaxl electronic noise referred to the sense capacitance"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

from folding import BOLTZMANN, band_rms_density, folded, white_equivalent  # noqa: E402
from run_decks import run  # noqa: E402

RATE = 1e6
CDS_DELAY = 252e-9
SENSE_VOLTS = 0.6
BAND = np.linspace(10.0, 1000.0, 199)
# Mass node at the reset: 360 fF of sensor and pad, the amplifier's gate and wiring
MASS_FARADS = 450e-15
# Clamped CDS node per side: the 120 fF CDS capacitor, 47 fF of lead input and 8 fF of wiring
CLAMP_FARADS = 175e-15


def value(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no value of {name} was printed")


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        print("noise: run me from signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR are unset)", file=sys.stderr)
        return 2
    folder = Path(folder)
    kelvin = float(os.environ.get("SIGNOFF_TEMP", 27)) + 273.15
    try:
        print("noise: .noise of the charge amplifier in the sense configuration", flush=True)
        text = run(ROOT / "benches/noise.sp", folder, header, netlist)
        gain = value(text, "charge_gain")
        spectrum = np.loadtxt(folder / "noise_spectrum.dat", ndmin=2)
        print("noise: reset residue from the residue deck", flush=True)
        residue = value(run(ROOT / "benches/residue.sp", folder, header, netlist), "residue_pct") / 100
    except (OSError, ValueError, RuntimeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if spectrum.shape[1] < 2 or gain <= 0:
        print("noise: the spectrum or the charge gain is unusable", file=sys.stderr)
        return 1

    # Sum the sources as charge on the mass, then refer to differential sense capacitance
    amplifier = folded(spectrum[:, 0], spectrum[:, 1] ** 2, RATE, BAND, delay=CDS_DELAY) / gain ** 2
    reset = np.full_like(BAND, white_equivalent(residue ** 2 * BOLTZMANN * kelvin * MASS_FARADS, RATE))
    clamp = np.full_like(BAND, white_equivalent(2 * BOLTZMANN * kelvin / CLAMP_FARADS, RATE) / gain ** 2)
    parts = {"amplifier": amplifier, "reset": reset, "clamp": clamp}
    for name, charge in parts.items():
        print(f"noise_{name}_af = {1e18 * band_rms_density(BAND, charge) / SENSE_VOLTS:.6g}")
    total = sum(parts.values())
    print(f"charge_gain_mv_per_fc = {gain * 1e-12:.6g}")
    print(f"noise_af = {1e18 * band_rms_density(BAND, total) / SENSE_VOLTS:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
