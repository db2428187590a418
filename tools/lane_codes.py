#!/usr/bin/env python3
# ==============================================================================
# lane_codes.py  hand-set tap codes from the channel network
# ==============================================================================
"""Post tap from the victim's pulse, canceller taps by least squares on FEXT.

Drivers are Norton sources with 50 ohm at the near pad; every far pad has
50 ohm. The pulses are one UI of driver current with linear edges. Prints the
codes and the FEXT left at the victim's samples for two timings of the taps'
data: with the victim's d (as built) and with the neighbour's own launch.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from biaxo import channel  # noqa: E402

UI = 500e-12
MAIN = 8e-3
UNIT = 13e-6
SKEW = 250e-12
STEP = 1e-12
SPAN = 64e-9
CURSORS = range(-3, 8)


def transimpedance(edge):
    """Victim far-pad voltage per ampere of driver current, victim and neighbours."""
    count = int(round(SPAN / STEP))
    frequencies = np.fft.rfftfreq(count, STEP)
    network = channel.network(frequencies[1:])
    # the lowest computed point stands for DC
    s = np.concatenate([network.s[:1], network.s])
    time = np.arange(count) * STEP

    # one-UI current pulse with linear edges
    pulse = np.clip(np.minimum(time / edge, (UI + edge - time) / edge), 0, 1)
    spectrum = np.fft.rfft(pulse)

    responses = {}
    for name, port in (("v", 1), ("a", 0), ("b", 2)):
        # 50 ohm Norton source into a 50 ohm reference: far voltage = S x I x 25 ohm
        gain = s[:, 4, port] * 25.0
        gain[0] = abs(gain[0])
        responses[name] = np.fft.irfft(spectrum * gain, count)
    return time, responses


def cursors(time, response, instant):
    return np.array([np.interp(instant + m * UI, time, response) for m in CURSORS])


def fit(fext, main, delayed):
    """Weights of the taps on bit k and bit k-1 that best cancel the FEXT cursors."""
    basis = np.column_stack([main, delayed])
    weights, *_ = np.linalg.lstsq(basis, MAIN * fext, rcond=None)
    residual = MAIN * fext - basis @ weights
    return weights, residual


def code_of(weight):
    return int(np.clip(np.round((weight / UNIT + 63) / 2), 0, 63))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--edge", type=float, default=60e-12, help="driver 0-100 %% edge, s")
    args = parser.parse_args()

    time, responses = transimpedance(args.edge)
    victim = responses["v"]
    # sampling instant at the eye centre, midway between the pulse's half-height points
    half = 0.5 * victim.max()
    above = np.flatnonzero(victim > half)
    instant = 0.5 * (time[above[0]] + time[above[-1]])
    h = cursors(time, victim, instant)
    zero = list(CURSORS).index(0)
    post_weight = MAIN * h[zero + 1] / h[zero]
    print(f"main cursor        {MAIN * h[zero] * 1e3:8.1f} mV")
    print(f"first post-cursor  {MAIN * h[zero + 1] * 1e3:8.1f} mV")
    print(f"post tap           {post_weight * 1e3:8.3f} mA wanted, code {code_of(post_weight)}")

    # taps switched with d: responses on the victim's own timing
    shifted = np.roll(h, 1)
    shifted[0] = np.interp(instant + (CURSORS[0] - 1) * UI, time, victim)
    for name in ("a", "b"):
        fext = cursors(time, responses[name], instant - SKEW)
        weights, residual = fit(fext, h, shifted)
        before = np.sum((MAIN * fext) ** 2)
        codes = [code_of(weight) for weight in weights]
        built = UNIT * (2 * np.array(codes) - 63)
        quantised = MAIN * fext - np.column_stack([h, shifted]) @ built
        print(f"neighbour {name}: fext peak {MAIN * np.max(np.abs(fext)) * 1e3:6.2f} mV, "
              f"codes {codes[0]} {codes[1]}, "
              f"left {10 * np.log10(before / np.sum(residual ** 2)):5.1f} dB below, "
              f"{10 * np.log10(before / np.sum(quantised ** 2)):5.1f} dB with the codes")

        # taps switched with the neighbour's launch, for comparison
        late = cursors(time, victim, instant - SKEW)
        late_shifted = cursors(time, victim, instant - SKEW - UI)
        _, residual = fit(fext, late, late_shifted)
        print(f"neighbour {name}: taps with the neighbour's launch leave "
              f"{10 * np.log10(before / np.sum(residual ** 2)):5.1f} dB below")


if __name__ == "__main__":
    main()
