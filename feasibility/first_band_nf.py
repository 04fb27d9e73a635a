# Noise figure at the selected first-band centre, a scratch analysis

import math

from rfmeasure import MeasureError, band_setting, grid_index, parser, read_sweeps, report, run, run_folder
from rfmeasure.noise import noise_factor
from feasibility.first_band_common import first_centre, first_setting

LOW_HZ = 0.8e9


def measure():
    options = parser("NF at the selected first-band centre and at 0.8 GHz")
    options.add_argument("--band", help="second band setting (default: $SIGNOFF_BAND)")
    options.add_argument("--band-first", help="first band setting (default: $SIGNOFF_BAND_FIRST)")
    options.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    args = options.parse_args()
    folder = run_folder(args.dir)
    band = band_setting(args.band)
    first = first_setting(args.band_first)

    # Refer the added output noise to the source
    noise, gain, frequency = read_sweeps(folder, "nf_noise.txt", "nf_gain.txt")
    factor = noise_factor(noise.real("onoise_spectrum"), gain.complex("v(rf_out)"), args.rs)

    figures = {}
    for name, hertz in (("nf_first_db", first_centre(band, first)), ("nf_low_db", LOW_HZ)):
        value = factor[grid_index(frequency, hertz, noise.path)]
        if not value > 0:
            raise MeasureError(f"noise factor at {hertz / 1e9:g} GHz is {value}")
        figures[name] = 10 * math.log10(value)
    report(figures)


if __name__ == "__main__":
    run(measure)
