import math
import re

import numpy as np

from measure.runlog import MeasureError

BOLTZMANN = 1.380649e-23


def read_raw(text):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError("not an ngspice ASCII raw file") from error
    if "complex" in text.split("Variables:")[0].lower():
        raise MeasureError("the raw file holds complex data")
    names = [lines[start + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"raw file has {len(numbers)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError("raw file holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError("raw file holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


DEVICE = re.compile(r"^onoise\.m\.(?P<path>.+)\.m(?:sky130_fd_pr__\w+)$")
RESISTOR = re.compile(r"^onoise_(?P<path>r[^\s]*?)$")


def device_spectra(vectors):
    """Output noise density (V/rtHz) of each device as a whole, by instance path in lower case."""
    spectra = {}
    for name, values in vectors.items():
        match = DEVICE.match(name) or (RESISTOR.match(name) if not name.endswith(("_thermal", "_1overf")) else None)
        if match and name != "onoise_spectrum":
            spectra[match["path"].lower()] = values
    if not spectra:
        raise MeasureError("no device noise spectra in the raw file")
    return spectra


def group(spectra, terms):
    """Summed power density of each term, terms given as {name: regular expression on the path}.
    A device matched by no term, or by two, is an error, so that nothing is lost or counted twice."""
    sums = {name: None for name in terms}
    for path, density in spectra.items():
        owners = [name for name, pattern in terms.items() if re.fullmatch(pattern, path)]
        if len(owners) != 1:
            raise MeasureError(f"device {path} belongs to {len(owners)} terms: {owners}")
        power = density ** 2
        sums[owners[0]] = power if sums[owners[0]] is None else sums[owners[0]] + power
    empty = [name for name, value in sums.items() if value is None]
    if empty:
        raise MeasureError(f"no device in the terms {empty}")
    return sums


def cds_transfer(frequency, delay):
    """Power transfer of a difference of two samples taken delay apart."""
    return 4.0 * np.sin(math.pi * np.asarray(frequency) * delay) ** 2


def variance(frequency, power, low=1.0):
    """Integral of a power density over frequency from low upwards (trapezoids on the given grid)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    if frequency.shape != power.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency grid and spectrum do not match")
    keep = frequency >= low
    return float(np.trapezoid(power[keep], frequency[keep]))


def cds_variance(frequency, power, delay, low=1.0, periods=50, points_per_period=40):
    """Variance of a double-sampled source. Up to periods/delay the transfer is taken point by point on a
    fine linear grid (the spectrum interpolated in log-log), because a log grid aliases its ripple; above,
    the transfer is replaced by its mean of 2."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(power, dtype=float)
    variance(frequency, power, low)
    edge = periods / delay
    if frequency[-1] <= edge or frequency[0] > low:
        raise MeasureError("the frequency grid must span the CDS ripple")
    fine = np.union1d(np.geomspace(low, 1 / (10 * delay), 200), np.linspace(0, edge, periods * points_per_period + 1)[1:])
    fine = fine[fine >= low]
    floor = np.max(power) * 1e-30 + 1e-300
    fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(power, floor))))
    below = float(np.trapezoid(fine_power * cds_transfer(fine, delay), fine))
    above = 2.0 * variance(frequency, power, low=edge)
    return below + above


def ktc(capacitance, kelvin):
    """Variance of a sampled kT/C charge."""
    return BOLTZMANN * kelvin / capacitance


def total_mv(terms_v2):
    """Root sum square of the terms' variances, in mV rms."""
    values = list(terms_v2.values())
    if not values or any(value < 0 or not math.isfinite(value) for value in values):
        raise MeasureError(f"bad variance among {terms_v2}")
    return 1e3 * math.sqrt(sum(values))


ELECTRON = 1.602176634e-19


def collected_shot(current, time, capacitance):
    """Variance of the voltage on a capacitor that collects the shot noise of a current over a time: the
    charge's count has the variance of its mean, q I T."""
    if not all(math.isfinite(value) and value > 0 for value in (current, time, capacitance)):
        raise MeasureError(f"bad current {current}, time {time} or capacitance {capacitance}")
    return ELECTRON * current * time / capacitance ** 2


def electrons(read_mv, volts_per_electron):
    """Input-referred noise in electrons of a column noise in mV rms."""
    if not (math.isfinite(read_mv) and read_mv >= 0 and math.isfinite(volts_per_electron) and volts_per_electron > 0):
        raise MeasureError(f"bad noise {read_mv} mV or conversion gain {volts_per_electron} V/e-")
    return 1e-3 * read_mv / volts_per_electron


# Pixel nets that mark a device's term in a flat, extracted pixel, in order of precedence. A device
# touching none of them belongs to the integrator.
PIXEL_NETS = (("clamp", {"sh1", "vcl"}), ("readout", {"sfs", "col", "rsel"}),
              ("track", {"sh2", "sh2b", "y", "ib_buf", "xbuf_d1", "xbuf_tail"}))
CTIA_NETS = {"in", "out", "ib_ctia", "vref", "rst", "fb"}


def pixel_devices(netlist, name="pixel"):
    """MOSFETs of a flat subcircuit, as {instance: set of its four nets}, all in lower case."""
    body = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?$(.*?)^\.ends\b", netlist)
    if not body:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    devices = {}
    for line in body.group(1).splitlines():
        fields = line.lower().split()
        if len(fields) >= 6 and fields[0].startswith("x") and re.match(r"sky130_fd_pr__[np]fet", fields[5]):
            devices[fields[0]] = set(fields[1:5])
        elif fields and fields[0].startswith("x") and not (len(fields) >= 4 and fields[3].startswith("sky130_fd_pr__cap")):
            raise MeasureError(f"unexpected instance in {name}: {line.strip()}")
    if not devices:
        raise MeasureError(f"no transistors in {name}")
    return devices


def pixel_terms(devices, instance):
    """Regular expressions on device paths for each noise term of a flat pixel, from the nets each device
    touches."""
    members = {"ctia": [], "clamp": [], "track": [], "readout": []}
    for device, nets in devices.items():
        owner = next((term for term, marks in PIXEL_NETS if nets & marks), None)
        if owner is None:
            if not nets & CTIA_NETS and not any(net.startswith("xctia_") for net in nets):
                raise MeasureError(f"device {device} touches no net of the pixel: {sorted(nets)}")
            owner = "ctia"
        members[owner].append(re.escape(f"{instance}.{device}"))
    return {term: "|".join(paths) for term, paths in members.items()}
