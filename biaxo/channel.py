# ==============================================================================
# channel.py  coupled three-line package channel, ladder and network
# ==============================================================================
import argparse
import functools
import os
import sys
from pathlib import Path

# One BLAS thread, set before numpy loads, because the team shares the cores
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np
import scipy.linalg
import scipy.optimize

PORTS = ("a_near", "v_near", "b_near", "a_far", "v_far", "b_far")
LINES = ("a", "v", "b")
SUBCKT = "biaxo_channel"
SEGMENTS = 20
REFERENCE_OHM = 50.0
DRIVE_A = 8e-3

# ------------------------------------------------------------------------------
# Per-unit-length table
# ------------------------------------------------------------------------------
# Three 4 um lines at 6.5 um pitch, 3 um copper on 3.5 um of build-up film
# (er 3.5) over a solid plane, no solder resist over the lines. L and C are
# the high-frequency values of that cross-section, C as a Maxwell matrix.
# The skin resistance is a matrix, because the return currents of close lines
# share the plane. skin_coupling holds it relative to one line's own value.
TABLE = {
    "length_m":                  25e-3,
    "width_um":                  4.0,
    "spacing_um":                2.5,
    "thickness_um":              3.0,
    "dielectric_um":             3.5,
    "permittivity":              3.5,
    "inductance_h_per_m":        [[291.0e-9, 112.5e-9,  52.2e-9],
                                  [112.5e-9, 279.0e-9, 112.5e-9],
                                  [ 52.2e-9, 112.5e-9, 291.0e-9]],
    "capacitance_f_per_m":       [[ 93.2e-12, -22.5e-12,  -1.2e-12],
                                  [-22.5e-12, 101.7e-12, -22.5e-12],
                                  [ -1.2e-12, -22.5e-12,  93.2e-12]],
    "resistance_dc_ohm_per_m":   1433.0,
    "resistance_skin_ohm_per_m": 578.0,
    "skin_coupling":             [[1.0,  0.50, 0.29],
                                  [0.50, 1.0,  0.50],
                                  [0.29, 0.50, 1.0 ]],
    "skin_reference_hz":         1e9,
    "loss_tangent":              0.015,
    "pad_capacitance_f":         200e-15,
    "skin_band_hz":              (10e6, 20e9),
    "skin_corners_hz":           (30e6, 1.4e9, 35e9),
    "dielectric_band_hz":        (100e6, 20e9),
    "dielectric_corners_hz":     (250e6, 8e9),
}


def table():
    return {key: (np.array(value).tolist() if isinstance(value, list) else value)
            for key, value in TABLE.items()}


def _matrices():
    inductance = np.array(TABLE["inductance_h_per_m"])
    capacitance = np.array(TABLE["capacitance_f_per_m"])
    ground = capacitance.sum(axis=1)
    coupling = -(capacitance - np.diag(np.diag(capacitance)))
    return inductance, ground, coupling


# ------------------------------------------------------------------------------
# Branch fits
# ------------------------------------------------------------------------------
def _significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def _band(key):
    low, high = TABLE[key]
    return np.logspace(np.log10(low), np.log10(high), 200)


def _skin_target(frequency):
    reference = TABLE["skin_reference_hz"]
    return TABLE["resistance_skin_ohm_per_m"] * (1 + 1j) * np.sqrt(frequency / reference)


def _fit_skin():
    # Corners are fixed and only the resistors are solved for, so the fit is
    # linear and the written values never depend on an optimizer's path. The
    # error is weighted by the whole internal impedance, DC part included.
    frequency = _band("skin_band_hz")
    target = _skin_target(frequency)
    weight = 1 / np.abs(target + TABLE["resistance_dc_ohm_per_m"])
    columns = []
    for corner in TABLE["skin_corners_hz"]:
        ratio = 1j * frequency / corner
        columns.append(ratio / (1 + ratio))
    basis = np.array(columns).T
    system = np.vstack([(basis.real.T * weight).T, (basis.imag.T * weight).T])
    rhs = np.concatenate([target.real * weight, target.imag * weight])
    resistance, _ = scipy.optimize.nnls(system, rhs)
    sections = []
    for corner, value in zip(TABLE["skin_corners_hz"], resistance):
        value = _significant(value)
        sections.append((value, _significant(value / (2 * np.pi * corner))))
    return sections


def _fit_dielectric():
    # Sections are normalised to 1 F/m of ground capacitance. The shunt part
    # is set so that the capacitance at the skin reference frequency equals
    # the table's value.
    frequency = _band("dielectric_band_hz")
    omega = 2 * np.pi * frequency
    target = omega * TABLE["loss_tangent"]
    columns = []
    for corner in TABLE["dielectric_corners_hz"]:
        tau = 1 / (2 * np.pi * corner)
        columns.append(omega ** 2 * tau / (1 + (omega * tau) ** 2))
    basis = np.array(columns).T
    weight = 1 / target
    capacitance, _ = scipy.optimize.nnls((basis.T * weight).T, target * weight)
    sections = []
    for corner, value in zip(TABLE["dielectric_corners_hz"], capacitance):
        value = _significant(value)
        sections.append((_significant(1 / (2 * np.pi * corner * value)), value))
    omega_ref = 2 * np.pi * TABLE["skin_reference_hz"]
    stored = sum((1 / (1 + 1j * omega_ref * r * c)).real * c for r, c in sections)
    shunt = _significant(1 - stored)
    return shunt, sections


SKIN = _fit_skin()
DIELECTRIC = _fit_dielectric()


def series_impedance(frequency):
    """Per-unit-length Z (ohm/m), shape (F, 3, 3), as the ladder realises it."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    inductance, _, _ = _matrices()
    skin = np.zeros(frequency.shape, dtype=complex)
    for resistance, section_l in SKIN:
        skin += 1j * omega * section_l * resistance / (resistance + 1j * omega * section_l)
    coupling = np.array(TABLE["skin_coupling"])
    return (TABLE["resistance_dc_ohm_per_m"] * np.eye(3) + skin[:, None, None] * coupling
            + 1j * omega[:, None, None] * inductance)


def dielectric_factor(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    shunt, sections = DIELECTRIC
    factor = np.full(frequency.shape, shunt, dtype=complex)
    for resistance, capacitance in sections:
        factor += capacitance / (1 + 1j * omega * resistance * capacitance)
    return factor


def shunt_admittance(frequency):
    """Per-unit-length Y (S/m), shape (F, 3, 3), as the ladder realises it."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    omega = 2 * np.pi * frequency
    _, ground, coupling = _matrices()
    maxwell = np.diag(coupling.sum(axis=1)) - coupling
    lossy = dielectric_factor(frequency)[:, None, None] * np.diag(ground)
    return 1j * omega[:, None, None] * (lossy + maxwell)


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
def admittance_matrix(frequency):
    """Six-port Y matrix (S), ports in PORTS order, pads included."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    length = TABLE["length_m"]
    impedance = series_impedance(frequency)
    admittance = shunt_admittance(frequency)
    count = len(frequency)
    system = np.zeros((count, 6, 6), dtype=complex)
    system[:, :3, 3:] = -impedance * length
    system[:, 3:, :3] = -admittance * length
    chain = scipy.linalg.expm(system)
    phi11, phi12 = chain[:, :3, :3], chain[:, :3, 3:]
    phi21, phi22 = chain[:, 3:, :3], chain[:, 3:, 3:]
    inverse12 = np.linalg.inv(phi12)
    result = np.zeros((count, 6, 6), dtype=complex)
    result[:, :3, :3] = -inverse12 @ phi11
    result[:, :3, 3:] = inverse12
    result[:, 3:, :3] = -(phi21 - phi22 @ inverse12 @ phi11)
    result[:, 3:, 3:] = -phi22 @ inverse12
    pad = 2j * np.pi * frequency * TABLE["pad_capacitance_f"]
    result += pad[:, None, None] * np.eye(6)
    return result


def s_matrix(frequency):
    admittance = admittance_matrix(frequency)
    reference = np.eye(6) / REFERENCE_OHM
    return (reference - admittance) @ np.linalg.inv(reference + admittance)


def network(frequencies):
    """Six-port skrf.Network of the channel, 50 ohm reference."""
    import skrf

    frequency = np.asarray(frequencies, dtype=float)
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                          s=s_matrix(frequency), z0=REFERENCE_OHM, name=SUBCKT)
    result.port_names = list(PORTS)
    return result


def insertion_loss_db(frequency):
    return -20 * np.log10(np.abs(s_matrix(np.atleast_1d(frequency))[:, 4, 1]))


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------
TIME_STEP_S = 2e-12
WINDOW_S = 32.768e-9


def ramp_step(time, start, edge_20_80):
    """Linear 0 to 1 ramp whose 20-80 % time is edge_20_80."""
    full = edge_20_80 / 0.6
    return np.clip((time - start) / full, 0.0, 1.0)


def trapezoid_pulse(time, start, width, edge_20_80):
    """One pulse of the given 50 % width with linear edges."""
    full = edge_20_80 / 0.6
    return (ramp_step(time, start - full / 2, edge_20_80)
            - ramp_step(time, start + width - full / 2, edge_20_80))


def time_grid():
    count = int(round(WINDOW_S / TIME_STEP_S))
    return np.arange(count) * TIME_STEP_S


@functools.lru_cache(maxsize=4)
def _grid_s(count, step):
    return s_matrix(np.fft.rfftfreq(count, step))


def pad_voltages(current, port=1):
    """Deviation (V) at the six pads for a Norton sink current into one pad.

    Every pad has 50 ohm to the supply, so the sink current pulls the pad
    down. The waveform must return to zero inside the window because the
    transform is periodic.
    """
    count = len(current)
    spectrum = np.fft.rfft(current)
    scattering = _grid_s(count, TIME_STEP_S)
    incident = -REFERENCE_OHM / 2 * spectrum
    voltages = scattering[:, :, port] * incident[:, None]
    voltages[:, port] += incident
    return np.fft.irfft(voltages, n=count, axis=0).T


def pulse_response(port=1, width_s=500e-12, edge_20_80_s=30e-12, start_s=1e-9,
                   current_a=DRIVE_A):
    """Time and the six pad deviations for one Norton current pulse."""
    time = time_grid()
    current = current_a * trapezoid_pulse(time, start_s, width_s, edge_20_80_s)
    return time, pad_voltages(current, port)


def step_response(port=1, edge_20_80_s=60e-12, start_s=1e-9, current_a=DRIVE_A):
    """Time and pad deviations for a Norton current step (first half window)."""
    time = time_grid()
    width = WINDOW_S / 2
    current = current_a * trapezoid_pulse(time, start_s, width, edge_20_80_s)
    half = len(time) // 2
    return time[:half], pad_voltages(current, port)[:, :half]


def settled_swing(port=0, current_a=DRIVE_A):
    """DC deviation (V) at the driven line's own far pad."""
    scattering = s_matrix(np.array([0.0]))[0]
    return (-REFERENCE_OHM / 2 * current_a * scattering[port + 3, port]).real


def delay_s(edge_20_80_s=60e-12):
    """Victim's delay from the drive's 50 % point to the far pad's 50 % point."""
    start = 1e-9
    time, voltages = step_response(1, edge_20_80_s, start)
    far = voltages[4]
    level = 0.5 * settled_swing(1)
    crossing = int(np.argmax(far <= level))
    if crossing == 0:
        raise RuntimeError("victim step never crossed 50 %")
    t0, t1 = time[crossing - 1], time[crossing]
    v0, v1 = far[crossing - 1], far[crossing]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0) - start


def signed_peak(values):
    """The sample of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("peak of an empty or non-finite waveform")
    return float(values[np.argmax(np.abs(values))])


def fext_peak_ratio(edge_20_80_s=60e-12, aggressor="a"):
    """Signed FEXT peak at the victim's far pad over the aggressor's far swing."""
    if aggressor not in ("a", "b"):
        raise ValueError(f"aggressor must be a or b, not {aggressor}")
    port = LINES.index(aggressor)
    _, voltages = step_response(port, edge_20_80_s)
    return signed_peak(voltages[4]) / settled_swing(port)


# ------------------------------------------------------------------------------
# SPICE ladder
# ------------------------------------------------------------------------------
def _value(number):
    return f"{number:.6g}"


def ladder_text(segments=SEGMENTS, command=None):
    if segments < 20:
        raise ValueError("the ladder needs at least 20 segments")
    length = TABLE["length_m"] / segments
    inductance, ground, coupling = _matrices()
    shunt, dielectric = DIELECTRIC
    command = command or f"python3 -m biaxo.channel --ladder channel/ladder.sp --segments {segments}"
    out = [
        "* " + "=" * 78,
        "* ladder.sp  coupled three-line channel, RLGC ladder",
        "* " + "=" * 78,
        "* Generated by biaxo/channel.py. Do not edit. Regenerate with",
        f"*   {command}",
        f"* {segments} segments of {length * 1e3:.6g} mm, pi sections, "
        f"{TABLE['pad_capacitance_f'] * 1e15:.0f} fF pads at both ends",
        "",
        f".subckt {SUBCKT} " + " ".join(PORTS),
        "",
    ]

    def node(line, index):
        if index == 0:
            return f"{line}_near"
        if index == segments:
            return f"{line}_far"
        return f"{line}{index}"

    out.append("* pads")
    for line in LINES:
        for end in ("near", "far"):
            out.append(f"cpad_{line}_{end} {line}_{end} 0 {_value(TABLE['pad_capacitance_f'])}")
    out.append("")

    # The skin sections' resistance matrix is realised as its conductance
    # matrix, with controlled sources for the off-diagonal terms.
    skin_coupling = np.array(TABLE["skin_coupling"])
    skin_conductance = np.linalg.inv(skin_coupling)
    pairs = [(first, second) for first in range(3) for second in range(first + 1, 3)]

    for index in range(1, segments + 1):
        out.append(f"* segment {index}")
        for number, line in enumerate(LINES):
            start, end = node(line, index - 1), node(line, index)
            inner = f"{line}{index}_r"
            out.append(f"r{line}{index} {start} {inner}0 "
                       f"{_value(TABLE['resistance_dc_ohm_per_m'] * length)}")
            for section, (resistance, section_l) in enumerate(SKIN):
                out.append(f"r{line}{index}_s{section} {inner}{section} {inner}{section + 1} "
                           f"{_value(resistance * length / skin_conductance[number, number])}")
                out.append(f"l{line}{index}_s{section} {inner}{section} {inner}{section + 1} "
                           f"{_value(section_l * length)}")
            out.append(f"l{line}{index} {inner}{len(SKIN)} {end} "
                       f"{_value(inductance[number, number] * length)}")
        for first, second in pairs:
            coefficient = inductance[first, second] / np.sqrt(
                inductance[first, first] * inductance[second, second])
            out.append(f"k{LINES[first]}{LINES[second]}{index} l{LINES[first]}{index} "
                       f"l{LINES[second]}{index} {_value(coefficient)}")
        for section, (resistance, _) in enumerate(SKIN):
            for first, second in pairs:
                out.append(f"k{LINES[first]}{LINES[second]}{index}_s{section} "
                           f"l{LINES[first]}{index}_s{section} l{LINES[second]}{index}_s{section} "
                           f"{_value(skin_coupling[first, second])}")
            for here in range(3):
                for there in range(3):
                    if here == there:
                        continue
                    gain = skin_conductance[here, there] / (resistance * length)
                    out.append(f"g{LINES[here]}{LINES[there]}{index}_s{section} "
                               f"{LINES[here]}{index}_r{section} {LINES[here]}{index}_r{section + 1} "
                               f"{LINES[there]}{index}_r{section} {LINES[there]}{index}_r{section + 1} "
                               f"{_value(gain)}")
        out.append("")

    out.append("* shunt branches, half weight at the ends")
    for index in range(segments + 1):
        weight = 0.5 if index in (0, segments) else 1.0
        for number, line in enumerate(LINES):
            here = node(line, index)
            total = ground[number] * length * weight
            out.append(f"c{line}{index} {here} 0 {_value(total * shunt)}")
            for section, (resistance, capacitance) in enumerate(dielectric):
                middle = f"{line}{index}_d{section}"
                out.append(f"r{line}{index}_d{section} {here} {middle} "
                           f"{_value(resistance / total)}")
                out.append(f"c{line}{index}_d{section} {middle} 0 "
                           f"{_value(capacitance * total)}")
        for first in range(3):
            for second in range(first + 1, 3):
                value = coupling[first, second] * length * weight
                out.append(f"c{LINES[first]}{LINES[second]}{index} "
                           f"{node(LINES[first], index)} {node(LINES[second], index)} "
                           f"{_value(value)}")
    out += ["", f".ends {SUBCKT}", ""]
    return "\n".join(out)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 5e9, 500)
    scattering = s_matrix(frequency)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    left.plot(frequency / 1e9, 20 * np.log10(np.abs(scattering[:, 4, 1])), label="victim S21")
    left.plot(frequency / 1e9, 20 * np.log10(np.abs(scattering[:, 4, 0])), label="FEXT from A")
    left.plot(frequency / 1e9, 20 * np.log10(np.abs(scattering[:, 4, 2])), "--", label="FEXT from B")
    left.set_ylim(-45, 0)
    left.set_title("victim loss and FEXT, 50 ohm", fontsize=9)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    for edge in (60e-12, 80e-12, 120e-12):
        time, voltages = step_response(0, edge)
        ratio = voltages[4] / settled_swing(0) * 100
        keep = (time > 0.8e-9) & (time < 1.8e-9)
        right.plot((time[keep] - 1e-9) * 1e12, ratio[keep], label=f"FEXT, {edge * 1e12:.0f} ps edge")
    right.set_title("FEXT at victim far pad, step on A", fontsize=9)
    right.set_xlabel("time after drive (ps)")
    right.set_ylabel("% of aggressor far swing")
    right.grid(True, alpha=0.3)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biaxo.channel")
    parser.add_argument("--ladder", type=Path)
    parser.add_argument("--segments", type=int, default=SEGMENTS)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--report", action="store_true")
    args = parser.parse_args(argv)

    if args.ladder:
        command = f"python3 -m biaxo.channel --ladder {args.ladder} --segments {args.segments}"
        args.ladder.write_text(ladder_text(args.segments, command))
    if args.plot:
        plot(args.plot)
    if args.report:
        figures = [("loss_1ghz_db", insertion_loss_db(1e9)[0]),
                   ("delay_ps", delay_s() * 1e12)]
        for edge in (50e-12, 60e-12, 80e-12, 100e-12, 120e-12):
            for aggressor in ("a", "b"):
                figures.append((f"fext_{aggressor}_{edge * 1e12:.0f}ps_pct",
                                fext_peak_ratio(edge, aggressor) * 100))
        for name, value in figures:
            print(f"{name:<20} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
