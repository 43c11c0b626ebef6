import importlib.util
import math
import pathlib

import numpy as np
import pytest

from measure import blocks, edges

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "blocks"
spec = importlib.util.spec_from_file_location("model_blocks", ROOT / "benches" / "model_blocks.py")
model_blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_blocks)

VDD = 1.8
PERIOD = 10e-9


# pi network of the bias outputs

def responses(frequency, r0, c0, r1, c1, couple):
    """Voltages at (vcs1, vcs0) for a unit current into vcs1, then into vcs0."""
    omega = 2 * math.pi * np.asarray(frequency)
    y0 = 1 / r0 + 1j * omega * c0
    y1 = 1 / r1 + 1j * omega * c1
    yc = 1j * omega * couple
    admittance = np.empty((omega.size, 2, 2), dtype=complex)
    admittance[:, 0, 0], admittance[:, 1, 1] = y0 + yc, y1 + yc
    admittance[:, 0, 1] = admittance[:, 1, 0] = -yc
    impedance = np.linalg.inv(admittance)
    into1 = (impedance[:, 1, 1], impedance[:, 0, 1])
    into0 = (impedance[:, 1, 0], impedance[:, 0, 0])
    return into1, into0


FREQUENCY = np.logspace(3, 10, 71)
BAND = (0.5e9, 5e9)


def test_pi_network_known_values():
    into1, into0 = responses(FREQUENCY, 1250, 450e-15, 1200, 490e-15, 190e-15)
    network = blocks.port_network(FREQUENCY, into1, into0, BAND)
    assert network["rshunt0_ohm"] == pytest.approx(1250, rel=1e-6)
    assert network["rshunt1_ohm"] == pytest.approx(1200, rel=1e-6)
    assert network["cshunt0_f"] == pytest.approx(450e-15, rel=1e-6)
    assert network["cshunt1_f"] == pytest.approx(490e-15, rel=1e-6)
    assert network["ccouple_f"] == pytest.approx(190e-15, rel=1e-6)
    assert network["rout1_ohm"] == pytest.approx(1200, rel=1e-3)


def test_pi_network_ports_swap_with_the_injections():
    into1, into0 = responses(FREQUENCY, 1250, 450e-15, 1200, 490e-15, 190e-15)
    swapped = blocks.port_network(FREQUENCY, into0[::-1], into1[::-1], BAND)
    assert swapped["rshunt1_ohm"] == pytest.approx(1250, rel=1e-6)
    assert swapped["cshunt1_f"] == pytest.approx(450e-15, rel=1e-6)
    assert swapped["rout0_ohm"] == pytest.approx(1200, rel=1e-3)


def test_pi_network_rejects_bad_sweeps():
    into1, into0 = responses(FREQUENCY, 1250, 450e-15, 1200, 490e-15, 190e-15)
    with pytest.raises(blocks.BlocksError):
        blocks.port_network(FREQUENCY, into1, into0, (20e9, 50e9))
    with pytest.raises(blocks.BlocksError):
        blocks.port_network(FREQUENCY[30:], tuple(v[30:] for v in into1),
                            tuple(v[30:] for v in into0), BAND)
    broken = (into1[0].copy(), into1[1])
    broken[0][40] = np.nan
    with pytest.raises(blocks.BlocksError):
        blocks.port_network(FREQUENCY, broken, into0, BAND)
    with pytest.raises(blocks.BlocksError):
        blocks.port_network(FREQUENCY, (into1[0][:-1], into1[1]), into0, BAND)
    # a negative coupling capacitor is no dtbg
    into1, into0 = responses(FREQUENCY, 1250, 450e-15, 1200, 490e-15, -50e-15)
    with pytest.raises(blocks.BlocksError):
        blocks.port_network(FREQUENCY, into1, into0, BAND)


# converter delays

def converter_run(delay1, delay0, step=1e-12, stop=30e-9):
    """Clock from 2.5 ns, channel 1 falling delay1 after clkp rises, channel 0 delay0 after it falls."""
    time = np.arange(0, stop, step)
    phase = (time - 2.5e-9) % PERIOD
    ramp = np.clip(phase / 80e-12, 0, 1) - np.clip((phase - PERIOD / 2) / 80e-12, 0, 1)
    clock_p = 0.9 + 0.4 * np.where(time < 2.5e-9, 0, ramp)
    clock_n = 2.2 - clock_p
    # crossings at 2.5 ns + 40 ps + k T/2
    def falling(delay, first):
        value = np.full_like(time, VDD)
        for start in np.arange(first, stop, PERIOD):
            value = np.minimum(value, np.interp(time, [start - 30e-12, start + 30e-12, start + 4e-9,
                                                       start + 4.2e-9], [VDD, 0, 0, VDD],
                                                left=VDD, right=VDD))
        return value
    phi1 = falling(delay1, 2.54e-9 + delay1)
    phi0 = falling(delay0, 7.54e-9 + delay0)
    return time, clock_p, clock_n, phi0, phi1


def test_clock_delays_known_answer_and_direction():
    time, clock_p, clock_n, phi0, phi1 = converter_run(400e-12, 380e-12)
    late = blocks.clock_delays(time, clock_p, clock_n, phi1, "rise", VDD, 7.5e-9, 30e-9)
    early = blocks.clock_delays(time, clock_p, clock_n, phi0, "fall", VDD, 2.5e-9, 30e-9)
    assert late == pytest.approx([400e-12, 400e-12], abs=0.05e-12)
    assert early == pytest.approx([380e-12] * 3, abs=0.05e-12)
    # from the other clock edge the same fall lies half a period later
    other = blocks.clock_delays(time, clock_p, clock_n, phi1, "fall", VDD, 2.5e-9, 25e-9,
                                within=10e-9)
    assert other == pytest.approx([PERIOD / 2 + 400e-12] * 2, abs=0.05e-12)


def test_clock_delays_without_a_fall_fails():
    time, clock_p, clock_n, phi0, phi1 = converter_run(400e-12, 380e-12)
    with pytest.raises(blocks.BlocksError):
        blocks.clock_delays(time, clock_p, clock_n, np.full_like(time, VDD), "rise", VDD,
                            7.5e-9, 30e-9)
    with pytest.raises(blocks.BlocksError):
        blocks.clock_delays(time, clock_p, clock_n, phi1, "rise", VDD, 40e-9, 50e-9)
    with pytest.raises(edges.EdgeError):
        blocks.clock_delays(time, clock_p, clock_n, phi1, "up", VDD, 7.5e-9, 30e-9)


# extracted copies

def test_copy_skews_sign_and_size():
    time, _, _, phi0, phi1 = converter_run(400e-12, 380e-12)
    skews = blocks.copy_skews(time, phi0, phi1, VDD, 10e-9, 30e-9, PERIOD)
    # channel 1 falls 20 ps later after its crossing, half a period after channel 0's
    assert skews == pytest.approx([20e-12, 20e-12], abs=0.05e-12)
    earlier = blocks.copy_skews(time, phi1, phi0, VDD, 10e-9, 30e-9, PERIOD)
    assert earlier == pytest.approx([-20e-12] * 2, abs=0.05e-12)


def test_copy_skews_without_channel_0_fails():
    time, _, _, phi0, phi1 = converter_run(400e-12, 380e-12)
    with pytest.raises(edges.EdgeError):
        blocks.copy_skews(time, np.full_like(time, VDD), phi1, VDD, 10e-9, 30e-9, PERIOD)
    with pytest.raises(blocks.BlocksError):
        blocks.copy_skews(time, phi0, phi1, VDD, 31e-9, 40e-9, PERIOD)


# trim curve

VCS = np.linspace(0.87, 0.94, 64)


def curve(vcs):
    return 400e-12 - 800e-9 * (vcs - 0.87) + 3e-6 * (vcs - 0.87) ** 2


def test_delay_curve_known_steps():
    points = np.array([VCS[k] for k in (0, 13, 25, 38, 50, 63)] + [0.9057])
    delays = model_blocks_curve(points)
    exact = curve(VCS) - curve(VCS[32])
    assert delays == pytest.approx(exact, abs=1e-17)
    assert delays[0] > 0 > delays[63]


def model_blocks_curve(points, values=None):
    values = curve(points) if values is None else values
    return blocks.delay_curve(points, values, VCS, 32, 4, 0.02e-12)


def test_delay_curve_that_rises_fails():
    points = np.linspace(0.87, 0.94, 7)
    with pytest.raises(blocks.BlocksError):
        model_blocks_curve(points, 400e-12 + 800e-9 * (points - 0.87))


def test_delay_curve_rejects_scatter_and_short_ranges():
    points = np.linspace(0.87, 0.94, 7)
    values = curve(points)
    values[3] += 0.1e-12
    with pytest.raises(blocks.BlocksError):
        model_blocks_curve(points, values)
    with pytest.raises(blocks.BlocksError):
        model_blocks_curve(np.linspace(0.88, 0.94, 7))
    with pytest.raises(blocks.BlocksError):
        model_blocks_curve(points[:5])
    values = curve(points)
    values[2] = np.nan
    with pytest.raises(blocks.BlocksError):
        model_blocks_curve(points, values)


# step agreement

@pytest.mark.parametrize("worst", [0, 62])
def test_step_error_finds_the_worst_code_either_way(worst):
    extracted = {0: 1.5, 15: 1.3, 31: 1.1, 47: 0.95, 62: 0.85}
    model = {code: value * 1.01 for code, value in extracted.items()}
    model[worst] = extracted[worst] * 0.9
    error, code = blocks.step_error_pct(model, extracted)
    assert error == pytest.approx(10.0)
    assert code == worst


def test_step_error_against_a_reversed_step_fails():
    with pytest.raises(blocks.BlocksError):
        blocks.step_error_pct({0: 1.0, 15: 1.0}, {0: 1.0, 15: -1.0})
    with pytest.raises(blocks.BlocksError):
        blocks.step_error_pct({0: 1.0}, {0: 1.0, 15: 1.0})
    with pytest.raises(blocks.BlocksError):
        blocks.step_error_pct({0: float("nan")}, {0: 1.0})


# third harmonic

def record(k3, amplitude=0.5, phase=0.7, count=20, fundamental_bin=9):
    x = amplitude * np.sin(2 * math.pi * fundamental_bin * np.arange(count) / count + phase)
    return x + k3 * x ** 3


@pytest.mark.parametrize("k3", [0.02, -0.005])
def test_third_harmonic_recovers_k3_with_its_sign(k3):
    found = blocks.third_harmonic(record(k3) + 0.01 + 0.002 * record(0) ** 2, 9)
    # the cubic also lifts the fundamental to A + 3 k3 A^3 / 4
    fundamental = 0.5 + 0.75 * k3 * 0.5 ** 3
    assert found["amplitude"] == pytest.approx(fundamental, rel=1e-9)
    assert found["k3"] == pytest.approx(k3 * (0.5 / fundamental) ** 3, rel=1e-9)
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(abs(k3) * 0.5 ** 3 / 4 / fundamental),
                                             abs=1e-6)
    assert abs(found["phase_deg"]) == pytest.approx(0 if k3 > 0 else 180, abs=0.01)


def test_third_harmonic_in_quadrature_reads_ninety_degrees():
    angle = 2 * math.pi * 9 * np.arange(20) / 20 + 0.3
    samples = 0.5 * np.sin(angle) + 1e-4 * np.cos(3 * angle)
    found = blocks.third_harmonic(samples, 9)
    assert abs(found["phase_deg"]) == pytest.approx(90, abs=0.01)
    assert abs(found["k3"]) == pytest.approx(4e-4 / 0.125, rel=1e-6)


def test_third_harmonic_rejects_incoherent_or_garbled_records():
    with pytest.raises(blocks.BlocksError):
        blocks.third_harmonic(record(0.01, count=20, fundamental_bin=9), 8)
    with pytest.raises(blocks.BlocksError):
        blocks.third_harmonic(record(0.01), 11)
    samples = record(0.01)
    samples[4] = np.nan
    with pytest.raises(blocks.BlocksError):
        blocks.third_harmonic(samples, 9)
    with pytest.raises(blocks.BlocksError):
        blocks.third_harmonic(np.zeros(20), 9)


# noise

def test_integrated_rms_of_a_single_pole():
    frequency = np.logspace(3, 13, 201)
    corner = 1.7e9
    density = 1.6e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 1.6e-9 * math.sqrt(corner * math.pi / 2)
    assert blocks.integrated_rms(frequency, density) == pytest.approx(expected, rel=0.002)


def test_integrated_rms_of_white_noise():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(blocks.BlocksError):
        blocks.integrated_rms(frequency, np.full_like(frequency, 1e-8))
    assert blocks.integrated_rms(frequency, np.full_like(frequency, 1e-8), tail=1) == \
        pytest.approx(1e-8 * math.sqrt(999), rel=0.002)


def test_integrated_rms_rejects_bad_spectra():
    frequency = np.logspace(3, 13, 201)
    density = 1.6e-9 / np.sqrt(1 + (frequency / 1.7e9) ** 2)
    with pytest.raises(blocks.BlocksError):
        blocks.integrated_rms(frequency[:110], density[:110])
    negative = density.copy()
    negative[50] = -1e-9
    with pytest.raises(blocks.BlocksError):
        blocks.integrated_rms(frequency, negative)
    with pytest.raises(blocks.BlocksError):
        blocks.integrated_rms(frequency[::-1], density[::-1])
    with pytest.raises(blocks.BlocksError):
        blocks.integrated_rms(frequency, np.full_like(frequency, np.nan))


# mismatch sigma

def test_sample_sigma():
    assert blocks.sample_sigma([1e-3, 2e-3, 3e-3, 4e-3]) == pytest.approx(1.2909944e-3)
    with pytest.raises(blocks.BlocksError):
        blocks.sample_sigma([1e-3, 2e-3])
    with pytest.raises(blocks.BlocksError):
        blocks.sample_sigma([1e-3, np.inf, 2e-3])


# bench helpers

def test_mismatch_header_switches_mismatch_on_at_the_seed():
    text = model_blocks.mismatch_header(CASES / "header.spice", 7)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=7 " in text.splitlines()
    assert "MC_MM_SWITCH=0" not in text


def test_mismatch_header_without_a_seed_line_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((CASES / "header.spice").read_text().replace(".option seed=1", "* no seed"))
    with pytest.raises(model_blocks.BlocksBenchError):
        model_blocks.mismatch_header(header, 7)


def test_device_card_reads_inside_its_own_subcircuit():
    text = (CASES / "cells.spice").read_text()
    card = model_blocks.device_card(text, "bootstrap_switch", "xmain")
    assert card == ["vin", "gate", "vout", "vss", "sky130_fd_pr__nfet_01v8_lvt", "w=20", "l=0.15",
                    "nf=4", "ad=2.9", "as=4.35", "pd=21.16", "ps=31.74"]
    with pytest.raises(model_blocks.BlocksBenchError):
        model_blocks.device_card(text, "bootstrap_switch", "xpass")
    with pytest.raises(model_blocks.BlocksBenchError):
        model_blocks.device_card(text, "channel", "xmain")


def test_offset_deck_keeps_its_title_first():
    deck = model_blocks.offset_deck(pathlib.Path("h.spice"), pathlib.Path("n.spice"))
    lines = deck.splitlines()
    assert lines[0].startswith("offset bench")
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert "$ROOT" not in deck
