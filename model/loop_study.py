#!/usr/bin/env python3
"""Loop study of the omegaxl force-feedback channel"""

import argparse
import sys

import numpy as np
from scipy.linalg import expm

from sensor import Sensor, hann_density

# Period timing in ns after CLK rising
PERIOD_NS = 1000.0
D_F_NS = 30.0
D_S_NS = 285.0
FIRST_SAMPLE_NS = D_S_NS - 10.0
SECOND_SAMPLE_NS = 502.0
FORCE_START_NS = 500.0 + D_F_NS


class Channel:
    """Mass, sense and force timing, charge amplifier with CDS, active lead and one-bit quantizer."""

    def __init__(self, sensor, cf_ff=2.15, cds_gain=0.6, lead=(20.0, 0.6, 0.0), band_mv=0.0, offset_mv=0.0,
                 quantizer_noise_mv=0.0, electronic_af=0.0, brownian=False, vcm=0.6, vfb_over=2.035, seed=1):
        self.sensor = sensor
        self.gain_v_per_c = cds_gain / (cf_ff * 1e-15)
        self.a, self.b, self.c = lead
        self.band = band_mv * 1e-3
        self.offset = offset_mv * 1e-3
        self.quantizer_noise = quantizer_noise_mv * 1e-3
        self.electronic = electronic_af * 1e-18 * np.sqrt(0.5e6)
        self.brownian = brownian
        self.vcm = vcm
        self.vfb_over = vfb_over
        self.random = np.random.default_rng(seed)
        self._steps = {}

    def _step(self, h):
        if h not in self._steps:
            s = self.sensor
            system = np.array([[0.0, 1.0], [-s.k / s.m, -s.d / s.m]])
            block = np.zeros((3, 3))
            block[:2, :2] = system
            block[1, 2] = 1.0 / s.m
            whole = expm(block * h)
            self._steps[h] = (whole[:2, :2], whole[:2, 2])
        return self._steps[h]

    def _advance(self, state, t0, t1, voltages, accel_g, substeps=6):
        """Move the mass from t0 to t1 (ns) under the input and the electrode voltages held meanwhile."""
        s = self.sensor
        h = (t1 - t0) * 1e-9 / substeps
        phi, gamma = self._step(round(h, 15))
        for _ in range(substeps):
            force = s.m * 9.81 * accel_g + s.electrostatic(state[0], voltages)
            if self.brownian:
                force += self.random.normal(0.0, np.sqrt(4 * 1.380649e-23 * 300.0 * s.d / (2 * h)))
            state = phi @ state + gamma * force
        return state

    def run(self, accel_g, cycles, start_bit=0):
        """Bits of the loop for a constant acceleration, and the lead output at each decision."""
        s, state = self.sensor, np.zeros(2)
        bit, x_last, y_last = start_bit, 0.0, 0.0
        bits, outputs = np.zeros(cycles, dtype=int), np.zeros(cycles)
        low, high = self.vcm, self.vcm + self.vfb_over
        for n in range(cycles):
            force_top, force_bottom = (low, high) if bit else (high, low)
            # Force window of the last bit, then sensing with the top sense electrode at VSS
            state = self._advance(state, 0, D_F_NS, dict(stop=0.0, sbot=low, ftop=force_top, fbot=force_bottom), accel_g)
            state = self._advance(state, D_F_NS, FIRST_SAMPLE_NS, dict(stop=0.0, sbot=low, ftop=low, fbot=low), accel_g)
            charge_first = s.mass_charge(state[0], dict(stop=0.0, sbot=low))
            state = self._advance(state, FIRST_SAMPLE_NS, D_S_NS, dict(stop=0.0, sbot=low, ftop=low, fbot=low), accel_g, 2)
            state = self._advance(state, D_S_NS, SECOND_SAMPLE_NS, dict(stop=low, sbot=0.0, ftop=low, fbot=low), accel_g)
            charge_second = s.mass_charge(state[0], dict(stop=low, sbot=0.0))
            pulled = charge_first - charge_second
            pulled += self.random.normal(0.0, self.electronic) * self.vcm if self.electronic else 0.0
            x = self.gain_v_per_c * pulled
            y = self.c * y_last + self.a * (x - self.b * x_last)
            decided = y + self.offset + (self.random.normal(0.0, self.quantizer_noise) if self.quantizer_noise else 0.0)
            if abs(decided) >= self.band:
                bit = int(decided > 0)
            x_last, y_last = x, y
            bits[n], outputs[n] = bit, y
            force_top, force_bottom = (low, high) if bit else (high, low)
            # Bit decided, force window of the new bit from CLK falling + D_F
            state = self._advance(state, SECOND_SAMPLE_NS, FORCE_START_NS, dict(stop=low, sbot=0.0, ftop=low, fbot=low), accel_g, 2)
            state = self._advance(state, FORCE_START_NS, 500.0 + D_S_NS, dict(stop=low, sbot=0.0, ftop=force_top, fbot=force_bottom), accel_g)
            state = self._advance(state, 500.0 + D_S_NS, PERIOD_NS, dict(stop=0.0, sbot=low, ftop=force_top, fbot=force_bottom), accel_g)
        return bits, outputs


def difference(channel, settle, measured, start_bits=(0, 1)):
    """Density at +1 g minus density at -1 g, with the estimator of the channel bench."""
    plus = channel.run(1.0, settle + measured, start_bits[0])
    minus = channel.run(-1.0, settle + measured, start_bits[1])
    return hann_density(plus[0][settle:]) - hann_density(minus[0][settle:]), plus, minus


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lead", nargs=3, type=float, default=[20.0, 0.6, 0.0], metavar=("A", "B", "C"))
    parser.add_argument("--cds-gain", type=float, default=0.6)
    parser.add_argument("--offset-mv", type=float, default=0.0, help="lead output offset at the quantizer")
    parser.add_argument("--cycles", type=int, default=4000)
    parser.add_argument("--settle", type=int, default=400)
    parser.add_argument("--sweep", action="store_true", help="sweep b and c at the given A")
    args = parser.parse_args(argv)
    sensor = Sensor()
    lead = tuple(args.lead)

    if args.sweep:
        print("b      c      diff")
        for b in (0.8, 0.85, 0.9, 0.95, 0.969):
            for c in (0.0, 0.3, 0.5, 0.7, 0.8, 0.9):
                channel = Channel(sensor, lead=(lead[0], b, c), cds_gain=args.cds_gain)
                print(f"{b:5.3f}  {c:5.2f}  {difference(channel, args.settle, args.cycles)[0]:.4f}", flush=True)
        return 0

    # Report the noiseless loop first
    channel = Channel(sensor, lead=lead, cds_gain=args.cds_gain, offset_mv=args.offset_mv)
    diff, plus, minus = difference(channel, args.settle, args.cycles)
    limit_cycle_mv = 1e3 * np.std(plus[1][args.settle:])
    limit_cycle_minus_mv = 1e3 * np.std(minus[1][args.settle:])
    print(f"lead A={lead[0]:g} b={lead[1]:g} c={lead[2]:g}, CDS gain {args.cds_gain:g}, offset {args.offset_mv:g} mV")
    print(f"noiseless density difference = {diff:.4f}")
    print(f"limit cycle at the quantizer = {limit_cycle_mv:.2f} mV rms at +1 g, {limit_cycle_minus_mv:.2f} mV rms at -1 g")
    print(f"dc loop gain estimate = {diff / max(0.5 - diff, 1e-6):.1f}")

    # Quantizer band and noise
    for band in (0.1, 0.3, 1.0):
        channel = Channel(sensor, lead=lead, cds_gain=args.cds_gain, offset_mv=args.offset_mv, band_mv=band)
        print(f"with a last-bit band of +-{band:g} mV: diff = {difference(channel, args.settle, args.cycles)[0]:.4f}", flush=True)
    for noise in (0.1, 0.3, 1.0):
        channel = Channel(sensor, lead=lead, cds_gain=args.cds_gain, offset_mv=args.offset_mv, quantizer_noise_mv=noise)
        print(f"with {noise:g} mV rms quantizer noise: diff = {difference(channel, args.settle, args.cycles)[0]:.4f}", flush=True)
    for noise_af in (0.01, 0.031, 0.05):
        channel = Channel(sensor, lead=lead, cds_gain=args.cds_gain, offset_mv=args.offset_mv, electronic_af=noise_af)
        print(f"with {noise_af:g} aF/rtHz electronic noise: diff = {difference(channel, args.settle, args.cycles)[0]:.4f}", flush=True)
    channel = Channel(sensor, lead=lead, cds_gain=args.cds_gain, offset_mv=args.offset_mv, brownian=True)
    print(f"with Brownian noise: diff = {difference(channel, args.settle, args.cycles)[0]:.4f}")

    # Find the cycles after which the running density holds
    channel = Channel(sensor, lead=lead, cds_gain=args.cds_gain, offset_mv=args.offset_mv)
    bits, _ = channel.run(1.0, 600, 0)
    window = 100
    running = np.convolve(bits, np.ones(window) / window, mode="valid")
    settled = int(np.argmax(np.abs(running - running[-1]) < 0.02))
    print(f"density within 0.02 of its final value after {settled + window} cycles (window {window})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
