#!/usr/bin/env python3
"""Spectrum of the differential PA driver in the package, one tone 3 dB past the corner's own input 1-dB point."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "records" / "post"))

import spectrum  # noqa: E402
from two_tone_search import Chain, MeasureError, compression_run, includes, simulate  # noqa: E402
from compression import finite, format_figures  # noqa: E402

OVERDRIVE_DB = 3.0

# The step ceiling is a quarter of the compression ramp's. At 6.4 ps the single-ended chain in
# the package shows a numerical component near -68 dBc at f0/2, and none above -100 dBc at 1.6 ps.
# 200 ns after 200 ns of settling is 488 carrier periods on the ramp's 32-point grid.
SPECTRUM_DECK = """* Differential PA driver spectrum in the package, one tone past the input 1-dB point
{includes}
.param tone_dbm={tone_dbm:.4f} carrier=2.44g
.param tone_amp={{sqrt(8*100*1e-3*10**(tone_dbm/10))}}
Bsrc_p src_p 0 V = {{tone_amp/2}}*sin(2*3.141592653589793*{{carrier}}*time)
Bsrc_n src_n 0 V = -v(src_p)
Rsrc_p src_p rf_in_p 50
Rsrc_n src_n rf_in_n 50
Rload_p rf_out_p 0 50
Rload_n rf_out_n 0 50
Xdut rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vdd_ps vss_ps ibias vctrl lin_disable pa_driver_diff

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nodes = ( v(src_p) v(src_n) v(rf_in_p) v(rf_in_n) v(rf_out_p) v(rf_out_n) )
save $nodes
tran 12.807377p 400n 200n 1.6p
linearize $nodes
let src = v(src_p) - v(src_n)
let in = v(rf_in_p) - v(rf_in_n)
let out = v(rf_out_p) - v(rf_out_n)
let in_cm = (v(rf_in_p) + v(rf_in_n)) / 2
let out_cm = (v(rf_out_p) + v(rf_out_n)) / 2
wrdata spectrum_diff.dat src in out in_cm out_cm
.endc
.end
"""


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    chain = Chain(differential=True)
    try:
        figures, _ = compression_run(folder, chain)
        tone_dbm = figures["ip1db_dbm"] + OVERDRIVE_DB
        deck = SPECTRUM_DECK.format(includes=includes(chain.passives, pins="package"), tone_dbm=tone_dbm)
        simulate(deck, folder / "spectrum")
        result = spectrum.measure(str(folder / "spectrum"))
    except MeasureError as error:
        print(f"spectrum_diff: error: {error}", file=sys.stderr)
        return 1
    result.update(tone_in_dbm=tone_dbm, ip1db_dbm=figures["ip1db_dbm"], op1db_dbm=figures["op1db_dbm"])
    print(format_figures(finite(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
