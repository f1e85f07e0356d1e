"""Testbenches of the cells for the sign-off, and the figures computed after each run."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import harmonics, loop

GENERATOR = "arrhythmic_sizer.bench"

VI_RECORD = "vi_out.txt"
VI_PERIODS = 3
VI_FITTED = 2
VI_STEP = "10n"


class BenchError(RuntimeError):
    pass


def vi_deck(unit=loop.UNIT_A, cm=1.65, load=loop.C_INT_F):
    period = 1 / loop.TONE_HZ
    stop = VI_PERIODS * period
    start = (VI_PERIODS - VI_FITTED) * period
    half = loop.TONE_V / 2
    return f"""* vi_converter testbench, written by {GENERATOR}
* tone of {loop.TONE_V:g} V peak differential at {loop.TONE_HZ / 1e3:g} kHz, outputs held together
* through vsense and loaded with the integrating capacitance
vdda vdda 0 pwl(0 0 0.5u {{vdd}})
vbias vbias 0 {{vdd}}
ibias vbias ibias {unit:g}
vinp inp 0 sin({cm:g} {half:g} {loop.TONE_HZ:g})
vinn inn 0 sin({cm:g} {-half:g} {loop.TONE_HZ:g})
xdut vdda 0 inp inn outp outn ibias vi_converter
vsense outp outn 0
cloadp outp 0 {load:g}
cloadn outn 0 {load:g}
.control
tran {VI_STEP} {stop:.6g} 0 {VI_STEP}
let iout = -2*i(vsense)
wrdata {VI_RECORD} iout
meas tran idda avg i(vdda) from={start:.6g} to={stop:.6g}
meas tran outcm avg v(outp) from={start:.6g} to={stop:.6g}
let idda_ua = -1e6*idda
let tran_points = length(time)
echo "idda_ua = $&idda_ua"
echo "out_cm_v = $&outcm"
echo "tran_points = $&tran_points"
rusage time
.endc
.end
"""


def vi_post(root=Path("."), environ=os.environ):
    """Figures of a vi run: harmonics, transconductance and its error against the prediction."""
    folder = environ.get("SIGNOFF_DIR")
    corner = environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    predicted_path = Path(root) / "bench" / "vi_converter.json"
    try:
        predicted = json.loads(predicted_path.read_text())["g_us"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{predicted_path}: no predicted transconductance: {error}") from None
    if corner not in predicted:
        raise BenchError(f"{predicted_path}: no prediction for corner {corner}")

    time, value = harmonics.read_wrdata(Path(folder) / VI_RECORD)
    fitted = harmonics.fit(time, value, loop.TONE_HZ, VI_FITTED)
    result = harmonics.figures(fitted, loop.TONE_V)
    expected = float(predicted[corner])
    if not (expected > 0 and math.isfinite(expected)):
        raise BenchError(f"{predicted_path}: prediction {expected} for {corner} is not positive")
    return {"hd3_dbc": result["hd3_dbc"], "hd5_dbc": result["hd5_dbc"],
            "gm_us": result["gm_us"],
            "gm_error_pct": 100 * (result["gm_us"] - expected) / expected}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arrhythmic_sizer.bench")
    parser.add_argument("bench", choices=["vi"])
    args = parser.parse_args(argv)
    try:
        figures = vi_post()
    except (BenchError, harmonics.HarmonicsError) as error:
        sys.exit(f"bench {args.bench}: {error}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
