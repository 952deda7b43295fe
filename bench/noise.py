import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise  # noqa: E402

# Delay between the SH1 and SH2 samples, and the longest hold of C2 before the ramp ends.
CDS_DELAY = 2.0e-6
HOLD_TIME = 10e-6
HOLD_CAPACITANCE = 100e-15
ELECTRON = 1.602176634e-19

# The shot noise of C2's leakage over the hold is not simulated. It is bounded by the most leakage that
# the hold may have (5 pA at fast_hot).
HOLD_LEAKAGE = 5e-12
DARK_OUT = 0.45
FREQUENCY = "dec 20 1 10g"

BENCH = """teapix noise: {state}
.include "{header}"
.include "{netlist}"
.include "{root}/circuit/pixel.spice"

* SUPPLY AND BIASES
vdd vdd 0 {{vdd}}
ibctia vdd ib_ctia 1u
rbctia vdd ib_ctia 10meg
ibbuf vdd ib_buf 0.5u
rbbuf vdd ib_buf 10meg
ibcol vdd ib_col 1u
rbcol vdd ib_col 10meg

* REFERENCES
vvref vref_src 0 dc 0.4 ac 0
rvref vref_src vref 1k
cvref vref 0 2p
vvcl vcl_src 0 0.7
rvcl vcl_src vcl 1k
cvcl vcl 0 2p
vdetcom detcom_src 0 0.5
rdetcom detcom_src detcom 1k
cdetcom detcom 0 2p

* DARK DETECTOR
cdet in detcom 40f
rdet in detcom 10g

* DC-ONLY PATH
* IN is held at DC through a huge inductor, open from 1 Hz up, so the loop through Cint works at every
* analysed frequency while OUT sits at the dark level.
lhold in hold 1e15
vhold hold 0 dc 0.5

* PHASES
vrst rst_src 0 dc 0
rrst rst_src rst 1k
vfb fb_src 0 dc {{vdd}}
rfb fb_src fb 1k
vsh1 sh1_src 0 dc {sh1}
rsh1 sh1_src sh1 1k
vsh2 sh2_src 0 dc {sh2}
rsh2 sh2_src sh2 1k
vrsel rsel_src 0 dc {{vdd}}
rrsel rsel_src rsel 1k

* PIXEL AND COLUMN
xpix in vref vcl ib_ctia ib_buf rst fb sh1 sh2 rsel col vdd 0 pixel
xcol col ib_col vdd 0 column
ccol col 0 1p

.control
set num_threads=1
set filetype=ascii
dc vhold 0.2 0.9 2m
meas dc coarse when v(xpix.out)={dark}
let low = coarse - 2m
let high = coarse + 2m
dc vhold $&low $&high 10u
meas dc fine when v(xpix.out)={dark}
alter vhold dc = $&fine
op
print v(xpix.out) v(xpix.x) v(xpix.y) v(xpix.hold) v(col)
{analysis}
.endc
.end
"""

GAIN = """let x = v(xpix.x)
let y = v(xpix.y)
let hold = v(xpix.hold)
let column = v(col)
echo "low = $&x $&y $&hold $&column"
alter vvcl dc = 0.71
op
let x = v(xpix.x)
let y = v(xpix.y)
let hold = v(xpix.hold)
let column = v(col)
echo "high = $&x $&y $&hold $&column"
"""

NOISE = """noise v({output}) vvref {frequency} 1
setplot previous
write {raw}
"""

# TERMS
# Paths are instance paths of the devices, and of the bench's own resistors, in lower case.
CTIA = r"xpix\.xctia\..*|rbctia|rvref|rfb|rrst"
CLAMP = r"xpix\.xsh1|rvcl|rsh1"
SHUNT = r"rdet|rdetcom"
TRACK = r"xpix\.xbuf\..*|xpix\.xsh2[np]|xpix\.xinv[np]|rbbuf|rsh2"
READOUT = r"xpix\.xsf|xpix\.xrsel|xcol\..*|rbcol|rrsel"

# Every device must fall in exactly one term, so that a renamed or added device stops the bench.
TERMS = {"ctia": CTIA, "clamp": CLAMP, "shunt": SHUNT, "track": TRACK, "readout": READOUT}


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    files = dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, dark=DARK_OUT)
    high = "{vdd}"

    def deck(state, sh1, sh2, analysis):
        return BENCH.format(state=state, sh1=sh1, sh2=sh2, analysis=analysis, **files)

    log = run(folder, "gain", deck("gains with every switch closed", high, high, GAIN))
    (x0, y0, hold0, column0), (x1, y1, hold1, column1) = levels(log, "low"), levels(log, "high")
    buffer_gain, follower_gain = (y1 - y0) / (x1 - x0), (column1 - column0) / (hold1 - hold0)

    # An open SH1 leaves X with no DC level, so while integrating its gate sits 0.2 V above VCL. SH1 is then
    # a resistor of gigaohms, which holds X at VCL for the operating point and is open above the CDS band.
    # The follower and column are read with SH2 closed for the same reason. Their noise does not depend on it.
    states = {
        "track": ("integrating, SH1 open, SH2 tracking", 0.9, high, "xpix.hold"),
        "clamp": ("clamp, SH1 and SH2 closed", high, high, "xpix.x"),
        "readout": ("readout, RSEL closed", high, high, "col"),
    }
    spectra = {}
    for name, (state, sh1, sh2, output) in states.items():
        raw = f"{name}.raw"
        run(folder, name, deck(state, sh1, sh2, NOISE.format(output=output, frequency=FREQUENCY, raw=raw)))
        vectors = noise.read_raw((folder / raw).read_text())
        spectra[name] = (vectors["frequency"], noise.device_spectra(vectors))

    # SOURCES AHEAD OF THE SH1 SAMPLE, AND C2 TRACKING
    frequency, devices = spectra["track"]
    track = noise.group(devices, TERMS)
    terms = {
        "ctia": follower_gain ** 2 * noise.cds_variance(frequency, track["ctia"], CDS_DELAY),
        "shunt_leak": follower_gain ** 2 * (noise.cds_variance(frequency, track["shunt"], CDS_DELAY)
                                            + noise.cds_variance(frequency, track["clamp"], CDS_DELAY)),
        "buffer_sh2": follower_gain ** 2 * noise.variance(frequency, track["track"]),
    }

    # CLAMP KT/C ON X
    frequency, devices = spectra["clamp"]
    clamp = noise.group(devices, TERMS)
    terms["sh1_ktc"] = (buffer_gain * follower_gain) ** 2 * noise.variance(frequency, clamp["clamp"])

    # FOLLOWER, COLUMN AND HOLD LEAKAGE
    frequency, devices = spectra["readout"]
    readout = noise.group(devices, TERMS)
    terms["follower_column"] = noise.variance(frequency, readout["readout"])
    terms["hold_leak"] = follower_gain ** 2 * 2 * ELECTRON * HOLD_LEAKAGE * HOLD_TIME / HOLD_CAPACITANCE ** 2

    print(f"buffer_gain = {buffer_gain:.4f}")
    print(f"follower_gain = {follower_gain:.4f}")
    for name, value in terms.items():
        print(f"{name}_mv = {1e3 * value ** 0.5:.4f}")
    print(f"read_mv = {noise.total_mv(terms):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (noise.MeasureError, KeyError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
