# Fixed-band gain of the fitted model

import numpy as np

from rfmeasure import FIXED_HZ, GRID_TOLERANCE_HZ, MeasureError, parser, run, run_folder

FIXED_LIMIT_DB = 10.0
SETTINGS = {0: "pin low", 1: "pin high"}


def read_comparison(path):
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; run the model bench first")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency_hz", "band", "s21_transistor_db",
                                         "s21_model_db"]:
        raise MeasureError(f"{path}: the header is not the model bench's")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 4 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: rows must hold four finite numbers")
    return table


def fixed_gain(table, source):
    gains = {}
    for band in SETTINGS:
        rows = table[(table[:, 1] == band) & (np.abs(table[:, 0] - FIXED_HZ) <= GRID_TOLERANCE_HZ)]
        if len(rows) != 1:
            raise MeasureError(f"{source}: expected one row at {FIXED_HZ / 1e9:g} GHz for "
                               f"band {band}, found {len(rows)}")
        gains[band] = float(rows[0, 3])
    return gains


def check():
    options = parser("Fail when the model's S21 at 0.9 GHz is under 10 dB in either pin setting")
    args = options.parse_args()
    folder = run_folder(args.dir)
    path = folder / "model_s21.txt"
    gains = fixed_gain(read_comparison(path), path)
    short = []
    for band, gain in gains.items():
        print(f"model S21 at {FIXED_HZ / 1e9:g} GHz, {SETTINGS[band]}: {gain:.2f} dB")
        if gain < FIXED_LIMIT_DB:
            short.append(band)
    if short:
        names = " and ".join(SETTINGS[band] for band in short)
        raise MeasureError(f"model S21 at {FIXED_HZ / 1e9:g} GHz is under the specification's "
                           f"{FIXED_LIMIT_DB:g} dB with the {names}")
    print("model fixed band: met")


if __name__ == "__main__":
    run(check)
