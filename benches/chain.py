#!/usr/bin/env python3
"""Gain chain figures from the chain deck's waveforms"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

NAMES = ["clk", "rst", "s1", "s2", "sns", "stb", "fw", "outp", "outn", "xp", "xn", "yp", "yn", "d", "d_n",
         "qamp", "ramp", "i_core", "charge"]
# Periods of the deck: the fit runs over FIT, TAU has a large charge after the sense step,
# CLAMP a charge as the reset opens, and REFERENCE has no charge at all. The clamped
# response is fitted from 60 ns, after the reset's own recovery.
FIT = range(6, 18)
TAU, CLAMP, REFERENCE = 18, 19, 17
MIM_UNIT = 2.15e-15


def load(path):
    """Waveforms of the deck, one column of time and one of value per saved vector."""
    data = np.loadtxt(path)
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}
    return data[:, 0], waves


def crossing(time, wave, level, rising, start, stop=None):
    """First time after start at which wave crosses level in the given direction."""
    stop = time[-1] if stop is None else stop
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    above = wave[inside] > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    for k in flips:
        if above[k + 1] == rising:
            i = inside[k]
            return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing between {start:.4g} and {stop:.4g} s")


def settling(time, response, start, stop):
    """Time constant of an exponential approach fitted to response between start and stop."""
    grid = np.linspace(start, stop, 200)
    values = np.interp(grid, time, response)
    t = grid - start
    best = None
    for tau in np.geomspace(2e-9, 1e-6, 2000):
        basis = np.column_stack([np.ones_like(t), np.exp(-t / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        error = np.sum((basis @ coefficients - values) ** 2)
        if best is None or error < best[0]:
            best = (error, tau)
    return best[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", nargs="?", type=Path)
    args = parser.parse_args(argv)
    path = args.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / "chain_waves.txt"
    print(f"chain: reading {path}", flush=True)
    time, w = load(path)
    vdd = float(os.environ.get("SIGNOFF_VDD", np.max(w["clk"])))
    half = vdd / 2
    out = w["outp"] - w["outn"]
    x = w["xp"] - w["xn"]
    y = w["yp"] - w["yn"]
    charge = 1e-15 * w["charge"]

    # Find the edges and sample the chain in every period
    # y is read as STB starts to rise, since the latch's kickback moves YP - YN by a
    # fifth of its value within the strobe's edge.
    print("chain: sampling each period at its own edges", flush=True)
    rows = {}
    for n in range(int(np.ceil(time[0] * 1e6)), int(time[-1] * 1e6)):
        start = n * 1e-6
        try:
            up = crossing(time, w["clk"], half, True, start - 5e-9)
            down = crossing(time, w["clk"], half, False, up)
            row = dict(up=up, down=down,
                       reset_open=crossing(time, w["rst"], half, False, up),
                       first=crossing(time, w["s1"], half, False, up),
                       step=crossing(time, w["sns"], half, True, up),
                       second=crossing(time, w["s2"], half, False, down),
                       strobe=crossing(time, w["stb"], 0.1 * vdd, True, down))
        except RuntimeError:
            continue
        row["out"] = np.interp(row["second"], time, out) - np.interp(row["first"], time, out)
        row["x"] = np.interp(row["strobe"], time, x)
        row["y"] = np.interp(row["strobe"], time, y)
        row["y_second"] = np.interp(row["second"] + 1e-9, time, y)
        row["q"] = np.interp(row["second"], time, charge) - np.interp(row["step"] - 5e-9, time, charge)
        row["amplitude"] = np.interp(row["step"], time, w["qamp"])
        row["bit"] = np.interp(row["strobe"] + 20e-9, time, w["d"] - w["d_n"]) > 0
        rows[n] = row
    missing = [n for n in list(FIT) + [TAU, CLAMP, REFERENCE] if n not in rows or n - 1 not in rows]
    if missing:
        print(f"chain: periods {missing} are missing or incomplete", file=sys.stderr)
        return 1
    for n in sorted(rows):
        r = rows[n]
        print(f"chain: period {n}: q {r['q'] * 1e18:7.2f} aC, out {r['out'] * 1e3:8.3f} mV, "
              f"x {r['x'] * 1e3:8.3f} mV, y {r['y'] * 1e3:8.2f} mV, bit {int(r['bit'])}", flush=True)

    # Fit y[n] = A x[n] - A b x[n-1] + c y[n-1] + y0
    print("chain: fitting the lead over the stimulus periods", flush=True)
    xs = np.array([rows[n]["x"] for n in FIT])
    xp = np.array([rows[n - 1]["x"] for n in FIT])
    ys = np.array([rows[n]["y"] for n in FIT])
    yp = np.array([rows[n - 1]["y"] for n in FIT])
    basis = np.column_stack([xs, xp, yp, np.ones_like(xs)])
    (gain, past, c, y0), *_ = np.linalg.lstsq(basis, ys, rcond=None)
    a, b = gain, -past / gain
    fit_error = ys - basis @ np.array([gain, past, c, y0])

    # Fit the CDS divider and the charge to x
    qs = np.array([rows[n]["q"] for n in FIT])
    outs = np.array([rows[n]["out"] for n in FIT])
    divider = np.polyfit(outs, xs, 1)[0]
    x_per_charge = np.polyfit(qs, xs, 1)[0]

    # Offset at YP - YN where the charge is zero in this period and the last
    quiet = [n for n in FIT if rows[n]["amplitude"] == 0 and rows[n - 1]["amplitude"] == 0]
    offset = np.mean([rows[n]["y"] for n in quiet])
    wrong = sum(1 for n in rows if abs(rows[n]["y"]) > 5e-3 and rows[n]["bit"] != (rows[n]["y"] > 0))

    # Settling after the sense step and after the reset opens, against a period without charge
    def aligned(n, edge, span):
        t = np.linspace(0, span, 400)
        return t, np.interp(rows[n][edge] + t, time, out) - np.interp(rows[REFERENCE][edge] + t, time, out)

    r = rows[TAU]
    t, response = aligned(TAU, "step", r["second"] - r["step"])
    tau = settling(t, response, 30e-9, t[-1])
    r = rows[CLAMP]
    t, response = aligned(CLAMP, "reset_open", r["first"] - r["reset_open"])
    tau_clamp = settling(t, response, 60e-9, t[-1])
    first_margin = (r["first"] - r["reset_open"]) / tau_clamp
    second_margin = (rows[TAU]["second"] - rows[TAU]["step"]) / tau

    # Power of the core over the stimulus periods
    window = (time >= FIT[0] * 1e-6) & (time <= (FIT[-1] + 1) * 1e-6)
    core_uw = 1e6 * vdd * np.trapezoid(w["i_core"][window], time[window]) / (time[window][-1] - time[window][0])

    print(f"chain: fit residual {1e3 * np.max(np.abs(fit_error)):.3f} mV, decisions against the sign of y {wrong}")
    print(f"chain: reset opens to first sample {1e9 * (r['first'] - r['reset_open']):.1f} ns, "
          f"sense step to second sample {1e9 * (rows[TAU]['second'] - rows[TAU]['step']):.1f} ns")
    print(f"lead_a = {a:.4g}")
    print(f"lead_b = {b:.4g}")
    print(f"lead_c = {c:.4g}")
    print(f"cds_divider = {divider:.4g}")
    print(f"cds_gain = {abs(x_per_charge) * MIM_UNIT:.4g}")
    print(f"charge_gain_mv_per_ac = {abs(a * x_per_charge) * 1e-15:.4g}")
    print(f"offset_mv = {1e3 * offset:.4g}")
    print(f"lead_offset_mv = {1e3 * y0:.4g}")
    print(f"tau_ns = {1e9 * tau:.4g}")
    print(f"tau_clamp_ns = {1e9 * tau_clamp:.4g}")
    print(f"first_margin_tau = {first_margin:.4g}")
    print(f"second_margin_tau = {second_margin:.4g}")
    print(f"core_power_uw = {core_uw:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
