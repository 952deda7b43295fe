import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402
from measure.runlog import NUMBER  # noqa: E402

# Delay between the SH1 and SH2 samples.
CDS_DELAY = 2.0e-6

# C2 holds from SH2 falling (clock 26 of the frame) to the end of the ramp, which starts at clock 32 and
# climbs from 0.05 V to 0.75 V in 5 mV steps of one clock each.
CLOCK = 100e-9
HOLD_TIME = (32 - 26 + round((0.75 - 0.05) / 5e-3)) * CLOCK
HOLD_CAPACITANCE = 100e-15

# The shot noise of C2's leakage over the hold is not simulated. It is bounded by the most leakage that
# the hold may have (5 pA at fast_hot).
HOLD_LEAKAGE = 5e-12

# TERMS
# Paths are instance paths of the devices, and of the bench's own resistors, in lower case. A drawn pixel
# is flat, so its devices are sorted by the nets they touch.
SCHEMATIC = {"ctia": r"xpix\.xctia\..*", "clamp": r"xpix\.xsh1", "track": r"xpix\.xbuf\..*|xpix\.xsh2[np]|xpix\.xinv[np]",
             "readout": r"xpix\.xsf|xpix\.xrsel"}
BENCH = {"ctia": "rbctia|rvref|rfb|rrst", "clamp": "rvcl|rsh1", "shunt": "rdet|rdetcom", "track": "rbbuf|rsh2",
         "readout": r"xcol\..*|rbcol|rrsel"}


def pixel_view(netlist):
    """The noise terms of the pixel in the netlist, and the names of BP and BPS as the bench reaches them.
    Every device must fall in exactly one term, so that a renamed or added device stops the bench."""
    body = re.search(r"(?ims)^\.subckt\s+pixel\b.*?^\.ends\b", netlist)
    if not body:
        raise noise.MeasureError("the netlist holds no pixel")
    if re.search(r"(?im)^xctia\s", body.group(0)):
        pixel, bias = SCHEMATIC, "xpix.xctia.bp xpix.xctia.bps"
    else:
        pixel, bias = noise.pixel_terms(noise.pixel_devices(netlist), "xpix"), "xpix.xctia_bp xpix.xctia_bps"
    terms = {name: "|".join(part for part in (pixel.get(name, ""), BENCH[name]) if part) for name in BENCH}
    return terms, bias


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|singular|failed", result.stdout + result.stderr):
        raise noise.MeasureError(f"ngspice failed on {deck}, see {name}.log")
    return result.stdout


def levels(log, name):
    match = re.search(rf"(?m)^{name} = (\S+) (\S+) (\S+) (\S+)\s*$", log)
    if not match:
        raise noise.MeasureError(f"the {name} levels are missing from the log")
    return [float(value) for value in match.groups()]


def figure(log, name):
    match = re.search(rf"(?m)^{name} = ({NUMBER})\s*$", log)
    if not match:
        raise noise.MeasureError(f"{name} is missing from the log")
    return float(match[1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    template = (ROOT / "bench/noise.sp").read_text()
    patterns, bias = pixel_view(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    files = {"@HEADER@": os.environ["SIGNOFF_HEADER"], "@NETLIST@": os.environ["SIGNOFF_NETLIST"], "@ROOT@": str(ROOT)}
    high = "{vdd}"

    # Every analysis sits at OUT's level in a dark frame, which a transient of one frame gives. The column's
    # conversion gain is the slope of the CDS output at the dark end, from a second frame with 0.1 nA.
    dark = (ROOT / "bench/noise_dark.sp").read_text()
    for key, value in files.items():
        dark = dark.replace(key, value)
    log = run(folder, "dark", dark)
    dark_out, conversion = figure(log, "dark_out"), figure(log, "volts_per_electron")
    files.update({"@DARK@": f"{dark_out:.6f}", "@BIAS@": bias})

    def deck(state, sh1, sh2, mode, output="col", raw="none.raw"):
        text = template
        fields = dict(files, **{"@STATE@": state, "@SH1@": str(sh1), "@SH2@": str(sh2), "@MODE@": str(mode),
                                "@OUTPUT@": output, "@RAW@": raw})
        for key, value in fields.items():
            text = text.replace(key, value)
        if "@" in text.split(".control")[1].replace("$&", ""):
            raise noise.MeasureError("a field of bench/noise.sp was left unfilled")
        return text

    log = run(folder, "gain", deck("gains with every switch closed", high, high, 0))
    (x0, y0, hold0, column0), (x1, y1, hold1, column1) = levels(log, "low"), levels(log, "high")
    buffer_gain, follower_gain = (y1 - y0) / (x1 - x0), (column1 - column0) / (hold1 - hold0)

    # An open SH1 leaves X with no DC level, so while integrating its gate sits 0.2 V above VCL. SH1 is then
    # a resistor of 0.15 to 1.4 gigaohms (fast_hot to slow_cold), which holds X at VCL for the operating point
    # and is open above about 5 kHz, far below the CDS band.
    states = {
        "track": ("integrating, SH1 open, SH2 tracking", 0.92, high, "xpix.hold"),
        "track_x": ("integrating, SH1 open, SH2 tracking, at X", 0.92, high, "xpix.x"),
        "clamp": ("clamp, SH1 and SH2 closed", high, high, "xpix.x"),
        "readout": ("readout, SH2 open, RSEL closed", 0.92, 0, "col"),
    }
    spectra = {}
    for name, (state, sh1, sh2, output) in states.items():
        raw = f"{name}.raw"
        run(folder, name, deck(state, sh1, sh2, 1, output, raw))
        vectors = noise.read_raw((folder / raw).read_text())
        spectra[name] = (vectors["frequency"], noise.device_spectra(vectors))

    # SOURCES AHEAD OF THE SH1 SAMPLE
    # The first sample is frozen on X by the clamp and the second is taken on HOLD, behind the buffer and
    # SH2, and .noise gives no phase to combine them. The CDS weight on HOLD's spectrum filters both samples
    # and gives the low end, on X's spectrum neither, which gives the high end. The row takes the high end.
    frequency, devices = spectra["track"]
    track = noise.group(devices, patterns)
    frequency_x, devices_x = spectra["track_x"]
    track_x = noise.group(devices_x, patterns)
    ahead = {"ctia": ("ctia",), "shunt_leak": ("shunt", "clamp")}
    low, high_end = {}, {}
    for name, groups in ahead.items():
        low[name] = follower_gain ** 2 * sum(noise.cds_variance(frequency, track[group], CDS_DELAY) for group in groups)
        high_end[name] = (buffer_gain * follower_gain) ** 2 * sum(
            noise.cds_variance(frequency_x, track_x[group], CDS_DELAY) for group in groups)

    # C2 TRACKING
    terms = {"buffer_sh2": follower_gain ** 2 * noise.variance(frequency, track["track"])}

    # CLAMP KT/C ON X
    frequency, devices = spectra["clamp"]
    clamp = noise.group(devices, patterns)
    terms["sh1_ktc"] = (buffer_gain * follower_gain) ** 2 * noise.variance(frequency, clamp["clamp"])

    # FOLLOWER, COLUMN AND HOLD LEAKAGE
    frequency, devices = spectra["readout"]
    readout = noise.group(devices, patterns)
    terms["follower_column"] = noise.variance(frequency, readout["readout"])
    terms["hold_leak"] = follower_gain ** 2 * noise.collected_shot(HOLD_LEAKAGE, HOLD_TIME, HOLD_CAPACITANCE)

    print(f"dark_out = {dark_out:.4f}")
    print(f"buffer_gain = {buffer_gain:.4f}")
    print(f"follower_gain = {follower_gain:.4f}")
    for name in ahead:
        print(f"{name}_low_mv = {1e3 * low[name] ** 0.5:.4f}")
        print(f"{name}_mv = {1e3 * high_end[name] ** 0.5:.4f}")
    for name, value in terms.items():
        print(f"{name}_mv = {1e3 * value ** 0.5:.4f}")
    read_low_mv = noise.total_mv(dict(terms, **low))
    read_mv = noise.total_mv(dict(terms, **high_end))
    print(f"conversion_uv_per_e = {1e6 * conversion:.4f}")
    print(f"read_low_mv = {read_low_mv:.4f}")
    print(f"read_mv = {read_mv:.4f}")
    print(f"read_low_e = {noise.electrons(read_low_mv, conversion):.1f}")
    print(f"read_e = {noise.electrons(read_mv, conversion):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (noise.MeasureError, KeyError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
