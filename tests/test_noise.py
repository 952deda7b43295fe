import math

import numpy as np
import pytest

from measure.noise import (BOLTZMANN, ELECTRON, MeasureError, cds_transfer, cds_variance, collected_shot, device_spectra,
                           electrons, group, ktc, pixel_devices, pixel_terms, read_raw, total_mv, variance)

FREQUENCY = np.logspace(0, 11, 2201)


def raw_text(vectors, points):
    names = list(vectors)
    lines = ["Title: probe", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {points}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point + 1.0:e}")
        lines += [f"\t{vectors[name][point]:e}" for name in names]
    return "\n".join(lines) + "\n"


def test_rc_thermal_noise_integrates_to_ktc():
    resistance, capacitance, kelvin = 20e3, 200e-15, 358.15
    corner = 1 / (2 * math.pi * resistance * capacitance)
    power = 4 * BOLTZMANN * kelvin * resistance / (1 + (FREQUENCY / corner) ** 2)
    assert variance(FREQUENCY, power) == pytest.approx(ktc(capacitance, kelvin), rel=0.01)


def test_cds_doubles_white_noise_and_cancels_slow_noise():
    corner = 50e6
    power = 1e-15 / (1 + (FREQUENCY / corner) ** 2)
    once = variance(FREQUENCY, power)
    twice = cds_variance(FREQUENCY, power, 2e-6)
    assert twice == pytest.approx(2 * once, rel=0.02)
    drift = 1e-10 / FREQUENCY ** 2 * (FREQUENCY < 1e3)
    assert cds_variance(FREQUENCY, drift, 2e-6) < 1e-3 * variance(FREQUENCY, drift)


def test_cds_of_integrated_white_current_grows_with_the_delay():
    # White current into a capacitor: the difference of two samples T apart has variance S*T/(2*C**2).
    density, capacitance = 4e-30, 12e-15
    power = density / (2 * math.pi * FREQUENCY * capacitance) ** 2
    for delay in (1e-6, 2e-6):
        assert cds_variance(FREQUENCY, power, delay) == pytest.approx(density * delay / (2 * capacitance ** 2), rel=0.03)


def test_cds_transfer_zeros_and_peaks():
    assert cds_transfer(np.array([0.25e6]), 2e-6)[0] == pytest.approx(4.0)
    assert cds_transfer(np.array([0.5e6]), 2e-6)[0] == pytest.approx(0.0, abs=1e-12)


def test_integration_starts_at_low_limit():
    power = np.where(FREQUENCY < 10, 1.0, 0.0)
    assert variance(FREQUENCY, power, low=1.0) == pytest.approx(9.0, rel=0.02)
    assert variance(FREQUENCY, power, low=5.0) == pytest.approx(5.0, rel=0.05)


def test_total_is_root_sum_square():
    assert total_mv({"a": (0.3e-3) ** 2, "b": (0.4e-3) ** 2}) == pytest.approx(0.5)
    assert total_mv({"b": (0.4e-3) ** 2, "a": (0.3e-3) ** 2}) == pytest.approx(0.5)


def test_bad_totals_fail():
    with pytest.raises(MeasureError):
        total_mv({})
    with pytest.raises(MeasureError):
        total_mv({"a": -1e-9})
    with pytest.raises(MeasureError):
        total_mv({"a": float("nan")})


def test_raw_round_trip_and_grouping():
    vectors = {
        "onoise.m.xpix.xctia.xm1.msky130_fd_pr__nfet_01v8": np.full(3, 3e-9),
        "onoise.m.xpix.xctia.xm1.msky130_fd_pr__nfet_01v8.id": np.full(3, 2e-9),
        "onoise.m.xpix.xbuf.xm2.msky130_fd_pr__pfet_01v8_lvt": np.full(3, 4e-9),
        "onoise_rshunt": np.full(3, 1e-9),
        "onoise_rshunt_thermal": np.full(3, 1e-9),
        "onoise_spectrum": np.full(3, 9e-9),
    }
    read = read_raw(raw_text(vectors, 3))
    assert read["onoise_rshunt"] == pytest.approx([1e-9] * 3)
    spectra = device_spectra(read)
    assert sorted(spectra) == ["rshunt", "xpix.xbuf.xm2", "xpix.xctia.xm1"]
    sums = group(spectra, {"ctia": r"xpix\.xctia\..*", "buffer": r"xpix\.xbuf\..*", "shunt": r"rshunt"})
    assert sums["ctia"] == pytest.approx([9e-18] * 3)
    assert sums["buffer"] == pytest.approx([16e-18] * 3)


def test_a_device_in_no_term_or_two_fails():
    spectra = {"xpix.xctia.xm1": np.ones(3), "xcol.xm1": np.ones(3)}
    with pytest.raises(MeasureError):
        group(spectra, {"ctia": r"xpix\..*"})
    with pytest.raises(MeasureError):
        group(spectra, {"ctia": r"xpix\..*", "column": r"xcol\..*", "all": r".*"})
    with pytest.raises(MeasureError):
        group(spectra, {"ctia": r"xpix\..*", "column": r"xcol\..*", "empty": r"nothing"})


@pytest.mark.parametrize("text", ["", "Title: x\nNo. Variables: 2\n", "garbage\nValues:\n1 2 3"])
def test_garbled_raw_fails(text):
    with pytest.raises(MeasureError):
        read_raw(text)


def test_truncated_raw_fails():
    text = raw_text({"onoise_r1": np.ones(4)}, 4)
    with pytest.raises(MeasureError):
        read_raw(text.rsplit("\n", 3)[0])


def test_electrons_of_a_column_noise():
    assert electrons(0.80, 0.44 * 13.35e-6) == pytest.approx(136.2, rel=1e-3)
    assert electrons(0.40, 0.44 * 13.35e-6) == pytest.approx(68.1, rel=1e-3)


@pytest.mark.parametrize("read_mv, gain", [(-0.1, 5e-6), (0.8, 0.0), (float("nan"), 5e-6), (0.8, float("inf"))])
def test_bad_electron_input_fails(read_mv, gain):
    with pytest.raises(MeasureError):
        electrons(read_mv, gain)


FLAT_PIXEL = """* pixel, extracted
.subckt pixel IN VREF VCL IB_CTIA IB_BUF RST FB SH1 SH2 RSEL COL VDD VSS
X0 VDD hold sfs VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5
X1 xctia_p RST VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 x SH1 VCL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 xbuf_d1 x xbuf_tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X4 xctia_bps RST xctia_bp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 x out sky130_fd_pr__cap_mim_m3_2 l=13.3 w=3.6
C0 x VSS 1e-15
.ends pixel
"""


def test_flat_pixel_devices_fall_in_their_terms():
    devices = pixel_devices(FLAT_PIXEL)
    assert sorted(devices) == ["x0", "x1", "x2", "x3", "x4"]
    terms = pixel_terms(devices, "xpix")
    spectra = {f"xpix.x{index}": np.full(2, 1.0 + index) for index in range(5)}
    sums = group(spectra, terms)
    assert sums["readout"] == pytest.approx([1.0, 1.0])
    assert sums["ctia"] == pytest.approx([4.0 + 25.0] * 2)
    assert sums["clamp"] == pytest.approx([9.0] * 2)
    assert sums["track"] == pytest.approx([16.0] * 2)


def test_flat_pixel_without_a_known_net_or_subcircuit_fails():
    with pytest.raises(MeasureError):
        pixel_terms({"x9": {"a", "b", "vss", "vdd"}}, "xpix")
    with pytest.raises(MeasureError):
        pixel_devices(FLAT_PIXEL.replace(".subckt pixel", ".subckt other"))
    with pytest.raises(MeasureError):
        pixel_devices(FLAT_PIXEL.replace("X1 xctia_p RST VREF VSS sky130_fd_pr__nfet_01v8", "X1 xctia_p RST VREF VSS mystery"))


def test_collected_shot_is_the_count_variance_over_c_squared():
    current, time, capacitance = 5e-12, 7.6e-6, 100e-15
    count = current * time / ELECTRON
    expected = count * ELECTRON ** 2 / capacitance ** 2
    assert collected_shot(current, time, capacitance) == pytest.approx(expected, rel=1e-9)
    assert collected_shot(2 * current, time, capacitance) == pytest.approx(2 * expected, rel=1e-9)
    assert collected_shot(current, time, 2 * capacitance) == pytest.approx(expected / 4, rel=1e-9)


@pytest.mark.parametrize("current, time, capacitance", [(0, 1e-6, 1e-13), (1e-12, -1e-6, 1e-13),
                                                        (1e-12, 1e-6, float("nan")), (1e-12, 1e-6, 0)])
def test_bad_collected_shot_input_fails(current, time, capacitance):
    with pytest.raises(MeasureError):
        collected_shot(current, time, capacitance)
