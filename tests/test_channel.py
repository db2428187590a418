# ==============================================================================
# test_channel.py  channel network, ladder and their agreement
# ==============================================================================
import functools
import importlib.util
import os
import subprocess
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np
import pytest

from biaxo import channel

ROOT = Path(__file__).resolve().parents[1]
LADDER = ROOT / "channel" / "ladder.sp"
VDD = 1.2

_spec = importlib.util.spec_from_file_location("lane_codes", ROOT / "tools" / "lane_codes.py")
lane_codes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane_codes)


# ------------------------------------------------------------------------------
# ngspice helpers
# ------------------------------------------------------------------------------
def read_wrdata(path, vectors):
    """Time and one column per vector from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"garbled ngspice output in {path.name}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 2 * vectors:
        raise RuntimeError(f"{path.name} holds {data.shape} values, expected {vectors} vectors")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} holds non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or np.any(data[:, 0::2] != time[:, None]):
        raise RuntimeError(f"{path.name} has a broken time axis")
    return time, data[:, 1::2].T


def run_ngspice(folder, body, control, output, vectors):
    """Runs one deck around the committed ladder and returns its wrdata."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = "\n".join([
        "* channel testbench",
        f".include {LADDER}",
        f"vdd vdd 0 {VDD}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return read_wrdata(folder / output, vectors)


def terminated(prefix, drive=""):
    ports = " ".join(f"{prefix}{port}" for port in channel.PORTS)
    lines = [f"x{prefix}channel {ports} {channel.SUBCKT}"]
    for port in channel.PORTS:
        lines.append(f"rterm_{prefix}{port} vdd {prefix}{port} 50")
    return "\n".join(lines + [drive])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------
def test_loss_at_1ghz():
    network = channel.network(np.array([0.5e9, 1e9, 2e9]))
    loss = -network.s_db[1, 4, 1]
    assert 3.5 <= loss <= 4.5


def test_network_dc_is_series_resistance():
    resistance = channel.TABLE["resistance_dc_ohm_per_m"] * channel.TABLE["length_m"]
    scattering = channel.s_matrix(np.array([0.0]))[0]
    expected = 2 * 50 / (2 * 50 + resistance)
    assert scattering[4, 1].real == pytest.approx(expected, rel=1e-6)
    assert abs(scattering[4, 0]) < 1e-9


def test_skin_resistance_is_coupled():
    coupling = np.array(channel.TABLE["skin_coupling"])
    assert np.allclose(coupling, coupling.T)
    assert np.all(np.linalg.eigvalsh(coupling) > 0)
    internal = channel.series_impedance(np.array([1e9]))[0].real
    assert internal[0, 1] == pytest.approx(coupling[0, 1] * (internal[1, 1]
                                           - channel.TABLE["resistance_dc_ohm_per_m"]))


def test_network_reciprocal_and_symmetric():
    scattering = channel.s_matrix(np.array([0.3e9, 3e9]))
    assert np.allclose(scattering, scattering.transpose(0, 2, 1), atol=1e-9)
    assert np.allclose(scattering[:, 4, 0], scattering[:, 4, 2], atol=1e-9)


def test_fits_follow_the_laws():
    frequency = np.logspace(7, np.log10(20e9), 50)
    omega = 2 * np.pi * frequency
    inductance = channel.TABLE["inductance_h_per_m"][1][1]
    internal = channel.series_impedance(frequency)[:, 1, 1] - 1j * omega * inductance
    law = channel.TABLE["resistance_dc_ohm_per_m"] + channel._skin_target(frequency)
    assert np.max(np.abs(internal / law - 1)) < 0.09

    band = frequency >= 100e6
    factor = channel.dielectric_factor(frequency[band])
    tangent = -factor.imag / factor.real
    assert np.max(np.abs(tangent / channel.TABLE["loss_tangent"] - 1)) < 0.25
    assert channel.dielectric_factor(1e9)[0].real == pytest.approx(1.0, abs=1e-4)


def test_ramp_edge_is_20_80():
    time = np.arange(0, 400e-12, 0.1e-12)
    ramp = channel.ramp_step(time, 100e-12, 60e-12)
    t20 = time[np.argmax(ramp >= 0.2)]
    t80 = time[np.argmax(ramp >= 0.8)]
    assert t80 - t20 == pytest.approx(60e-12, abs=0.2e-12)


@pytest.mark.parametrize("edge", [60e-12, 80e-12])
def test_fext_from_network_is_inductive(edge):
    for aggressor in ("a", "b"):
        ratio = channel.fext_peak_ratio(edge, aggressor)
        assert -0.12 < ratio < -0.05


def test_signed_peak_keeps_sign():
    assert channel.signed_peak([0.0, 3.0, -5.0, 1.0]) == -5.0
    assert channel.signed_peak([0.0, -5.0, 3.0, 1.0]) == -5.0
    assert channel.signed_peak([0.0, 5.0, -3.0]) == 5.0
    with pytest.raises(ValueError):
        channel.signed_peak([0.0, np.nan])
    with pytest.raises(ValueError):
        channel.fext_peak_ratio(60e-12, "v")


def test_delay_is_plausible():
    delay = channel.delay_s()
    fastest = channel.TABLE["length_m"] * np.sqrt(
        channel.TABLE["inductance_h_per_m"][1][1] * channel.TABLE["capacitance_f_per_m"][1][1])
    assert 0.8 * fastest < delay < 1.4 * fastest


# ------------------------------------------------------------------------------
# Pad edge code
# ------------------------------------------------------------------------------
# Pad 20-80 % rise and fall (ps) at edge codes 0 to 3, figures pad_rise0_ps to
# pad_fall3_ps of signoff sim signoff/biaxo.toml tx_driver --corner tt, slow
# and fast, schematic, deck of commit 64b7a7a.
PAD_EDGES_PS = {
    "fast": [(43.7, 39.2), (62.6, 56.7), (81.8, 77.7), (101.5, 107.6)],
    "tt":   [(48.9, 45.0), (71.7, 67.8), (95.6, 93.4), (119.3, 122.9)],
    "slow": [(60.1, 64.1), (89.8, 99.2), (119.7, 134.7), (148.3, 173.1)],
}
CHOSEN_CODE = {"fast": 2, "tt": 1, "slow": 1}
END_MARGIN = 4


@functools.lru_cache(maxsize=None)
def canceller_codes(edge_20_80_ps):
    """Least-squares canceller codes of both neighbours for a linear pad edge."""
    if not edge_20_80_ps > 0:
        raise ValueError(f"pad edge must be positive, not {edge_20_80_ps}")
    time, responses = lane_codes.transimpedance(edge_20_80_ps * 1e-12 / 0.6)
    victim = responses["v"]
    above = np.flatnonzero(victim > 0.5 * victim.max())
    instant = 0.5 * (time[above[0]] + time[above[-1]])
    main = lane_codes.cursors(time, victim, instant)
    delayed = np.roll(main, 1)
    delayed[0] = np.interp(instant + (lane_codes.CURSORS[0] - 1) * lane_codes.UI, time, victim)
    codes = []
    for name in ("a", "b"):
        fext = lane_codes.cursors(time, responses[name], instant - lane_codes.SKEW)
        weights, _ = lane_codes.fit(fext, main, delayed)
        codes += [lane_codes.code_of(weight) for weight in weights]
    return tuple(codes)


def end_distance(codes):
    return min(min(code, 63 - code) for code in codes)


def first_code_with_headroom(edges):
    """The sequencer's choice: the fastest edge code that keeps every code off the ends."""
    for code, (rise, fall) in enumerate(edges):
        if end_distance(canceller_codes(min(rise, fall))) >= END_MARGIN:
            return code
    return None


def test_end_distance_picks_the_nearer_end():
    assert end_distance((10, 47)) == 10
    assert end_distance((47, 10)) == 10
    assert end_distance((0, 32)) == 0
    assert end_distance((32, 63)) == 0
    with pytest.raises(ValueError):
        canceller_codes(0.0)


def test_canceller_codes_follow_the_edge():
    # tools/lane_codes.py on the channel network: linear 0-100 % edges of 40
    # and 140 ps give (0, 63) and (10, 47)
    assert canceller_codes(24.0) == (0, 63, 0, 63)
    assert canceller_codes(84.0) == (10, 47, 10, 47)


@pytest.mark.parametrize("corner", ["fast", "tt", "slow"])
def test_edge_code_lands_in_the_window(corner):
    # The faster of rise and fall sets the codes, the slower the FEXT floor.
    edges = PAD_EDGES_PS[corner]
    chosen = first_code_with_headroom(edges)
    assert chosen == CHOSEN_CODE[corner]
    slower = max(edges[chosen])
    for aggressor in ("a", "b"):
        assert channel.fext_peak_ratio(slower * 1e-12, aggressor) <= -0.05


def test_fastest_edge_needs_the_code():
    # With no edge capacitors the pad is so fast that both taps of each
    # neighbour end on their end codes, at every corner.
    for corner, edges in PAD_EDGES_PS.items():
        assert end_distance(canceller_codes(min(edges[0]))) < END_MARGIN
    assert canceller_codes(min(PAD_EDGES_PS["fast"][0])) == (0, 63, 0, 63)
    assert canceller_codes(min(PAD_EDGES_PS["tt"][0])) == (0, 63, 0, 63)


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
def test_ladder_is_current():
    assert LADDER.read_text() == channel.ladder_text(channel.SEGMENTS)


def test_ladder_has_at_least_20_segments():
    with pytest.raises(ValueError):
        channel.ladder_text(12)
    text = LADDER.read_text()
    assert text.count("* segment ") >= 20
    assert f".subckt {channel.SUBCKT} a_near v_near b_near a_far v_far b_far" in text


@pytest.mark.parametrize("edge", [60e-12, 80e-12])
@pytest.mark.parametrize("aggressor", ["a", "b"])
def test_fext_on_ladder(tmp_path, aggressor, edge):
    # The twin channel carries the settled current from the start, so its far
    # pad gives the aggressor's DC swing without a separate run.
    full = edge / 0.6
    step = pwl([(0, 0), (1e-9, 0), (1e-9 + full, channel.DRIVE_A)])
    body = "\n".join([
        terminated("", f"idrive {aggressor}_near 0 {step}"),
        terminated("dc_", f"isettle dc_{aggressor}_near 0 dc {channel.DRIVE_A}"),
    ])
    control = (f"tran 2p 3n 0 2p\n"
               f"wrdata fext.txt v(v_far) v({aggressor}_far) v(dc_{aggressor}_far)")
    time, (victim, driven, settled) = run_ngspice(tmp_path, body, control, "fext.txt", 3)

    swing = settled[-1] - VDD
    peak = channel.signed_peak(victim - VDD)
    assert swing == pytest.approx(channel.settled_swing(channel.LINES.index(aggressor)), rel=1e-3)
    assert peak / swing <= -0.05
    assert driven[-1] - VDD <= 0.8 * swing
    assert peak / swing == pytest.approx(channel.fext_peak_ratio(edge, aggressor), rel=0.05)


def test_pulse_matches_network(tmp_path):
    width, edge, start = 500e-12, 30e-12, 1e-9
    full = edge / 0.6
    points = [(0, 0), (start - full / 2, 0), (start + full / 2, channel.DRIVE_A),
              (start + width - full / 2, channel.DRIVE_A), (start + width + full / 2, 0)]
    body = terminated("", f"ipulse v_near 0 {pwl(points)}")
    control = "tran 1p 6n 0 2p\nwrdata pulse.txt v(v_far)"
    time, (victim,) = run_ngspice(tmp_path, body, control, "pulse.txt", 1)

    reference_time, voltages = channel.pulse_response(1, width, edge, start)
    reference = np.interp(time, reference_time, voltages[4])
    peak = np.max(np.abs(reference))
    error = np.max(np.abs((victim - VDD) - reference)) / peak
    assert peak > 0.1
    assert error < 0.02


# ------------------------------------------------------------------------------
# Helper failures
# ------------------------------------------------------------------------------
def test_missing_output_raises(tmp_path):
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, terminated(""), "op", "never.txt", 1)


def test_garbled_output_raises(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2\n1e-12 abc\n" * 20)
    with pytest.raises(RuntimeError):
        read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1.2 0\n" * 20)
    with pytest.raises(RuntimeError):
        read_wrdata(short, 1)


def test_failed_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        run_ngspice(tmp_path, "xbroken a b nosuchcell", "tran 1p 1n\nwrdata out.txt v(a)",
                    "out.txt", 1)
