# Two-tone first-band measurement tests

import math

import numpy as np
import pytest

TONES_HZ = {"first": 0.8e9, "second": 1.575e9}
PHASES = {"first": 0.4, "second": -1.3}
VDD = 1.2

# Set -40 dBm available from a 50 ohm source
SOURCE_AMPLITUDE = math.sqrt(8 * 50 * 1e-7)

# Place the windows either side of the band_first edge
FIRST = 20e-9
SWITCH = 100e-9
SECOND = 400e-9
END = 500e-9
VFIRST_TAU = 40e-9

# Gain and s11 (dB) of each tone with band_first low and high
FIRST_LOW = {"first": (20.5, -8.0), "second": (14.8, -17.5)}
FIRST_HIGH = {"first": (20.2, -16.0), "second": (15.8, -30.0)}
EXPECTED = {
    "gain_first_high_db": 20.2, "s11_first_high_db": -16.0,
    "gain_second_high_db": 15.8, "s11_second_high_db": -30.0,
    "gain_second_low_db": 14.8, "s11_second_low_db": -17.5,
    "gain_first_low_db": 20.5, "s11_first_low_db": -8.0,
    "first_contrast_db": 8.0, "tone_margin_db": 5.0,
}


def time_grid():
    # Draw steps between 2 ps and 5 ps from a fixed seed
    steps = np.random.default_rng(1575).uniform(2e-12, 5e-12, int(END / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < END]
    return np.append(time, END)


def write_tones(path, wrdata_file, first_half, second_half, high_first=False, missing=None,
                band_level=0.0, vfirst_tau=VFIRST_TAU, dead=False):
    time = time_grid()
    later = time >= SWITCH
    source = np.zeros_like(time)
    rf_in = np.zeros_like(time)
    rf_out = np.full_like(time, 0.3)

    # Sum each tone with the response of the half it falls in
    for tone, hertz in TONES_HZ.items():
        amplitude = 0.0 if tone == missing else SOURCE_AMPLITUDE
        carrier = amplitude * np.exp(1j * (2 * np.pi * hertz * time + PHASES[tone]))
        gain = np.where(later, second_half[tone][0], first_half[tone][0])
        s11 = np.where(later, second_half[tone][1], first_half[tone][1])
        transfer = 10 ** (gain / 20) * np.exp(0.7j)
        reflection = 10 ** (s11 / 20) * np.exp(-0.4j)
        source += carrier.real
        rf_in += (carrier * (1 + reflection) / 2).real
        rf_out += (carrier * transfer / 2).real

    # Switch band_first with a 1 ns edge and let vfirst follow it, carrying some of the tones
    edge = np.clip((time - SWITCH) / 1e-9, 0, 1)
    band_first = VDD * (1 - edge if high_first else edge)
    start, target = (VDD, 0.0) if high_first else (0.0, VDD)
    if dead:
        target = start
    settling = np.exp(-np.clip(time - SWITCH, 0, None) / vfirst_tau)
    vfirst = np.where(later, target + (start - target) * settling, start) + 0.5 * rf_in
    band = np.full_like(time, band_level)
    wrdata_file(path, "time", time, [("v(source)", source), ("v(rf_in)", rf_in),
                                     ("v(rf_out)", rf_out), ("v(band)", band),
                                     ("v(band_first)", band_first), ("v(vfirst)", vfirst)])


def run_tones(measure, folder, second=SECOND):
    return measure("tones_first", folder, "--first", FIRST, "--second", second,
                   env={"SIGNOFF_VDD": str(VDD)})


def test_low_first(tmp_path, wrdata_file, measure, figures, progress):
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, FIRST_HIGH)
    result = figures(run_tones(measure, tmp_path))
    progress(f"band_first low first: tone_margin_db {result['tone_margin_db']:.4f}")
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=0.05), name

    # Check vfirst's error at the second window against its closed form
    error = 100 * math.exp(-(SECOND - SWITCH) / VFIRST_TAU)
    assert result["vfirst_window_error_pct"] == pytest.approx(error, rel=0.05)


def test_high_first(tmp_path, wrdata_file, measure, figures, progress):
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_HIGH, FIRST_LOW,
                high_first=True)
    result = figures(run_tones(measure, tmp_path))
    progress(f"band_first high first: tone_margin_db {result['tone_margin_db']:.4f}")
    for name, value in EXPECTED.items():
        assert result[name] == pytest.approx(value, abs=0.05), name


@pytest.mark.parametrize("least_in", ["high", "low"])
def test_least_margin(least_in, tmp_path, wrdata_file, measure, figures, progress):
    # Give the high window a 0.5 dB first-band s11 margin and the low window a 1.2 dB
    # second-band gain margin, or the other way round
    tight, loose = (0.5, 1.2) if least_in == "high" else (1.2, 0.5)
    high = dict(FIRST_HIGH, first=(20.2, -6.0 - tight))
    low = dict(FIRST_LOW, first=(20.5, -1.0), second=(7.0 + loose, -17.5))
    write_tones(tmp_path / "tones_first.txt", wrdata_file, low, high)
    result = figures(run_tones(measure, tmp_path))
    progress(f"least margin with band_first {least_in}: tone_margin_db "
             f"{result['tone_margin_db']:.4f}")
    assert result["tone_margin_db"] == pytest.approx(min(tight, loose), abs=0.05)
    assert result["s11_first_high_db"] == pytest.approx(-6.0 - tight, abs=0.05)
    assert result["gain_second_low_db"] == pytest.approx(7.0 + loose, abs=0.05)


def test_first_band_gain(tmp_path, wrdata_file, measure, figures, progress):
    # Hold the 0.8 GHz gain 0.4 dB under its 10 dB limit with band_first high
    high = dict(FIRST_HIGH, first=(9.6, -16.0))
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, high)
    result = figures(run_tones(measure, tmp_path))
    progress(f"low first-band gain: tone_margin_db {result['tone_margin_db']:.4f}")
    assert result["tone_margin_db"] == pytest.approx(-0.4, abs=0.05)


def test_weak_contrast(tmp_path, wrdata_file, measure, figures, progress):
    # Leave the 0.8 GHz tone only 1.5 dB better matched with band_first high
    low = dict(FIRST_LOW, first=(20.5, -14.5))
    write_tones(tmp_path / "tones_first.txt", wrdata_file, low, FIRST_HIGH)
    result = figures(run_tones(measure, tmp_path))
    progress(f"weak contrast: tone_margin_db {result['tone_margin_db']:.4f}")
    assert result["first_contrast_db"] == pytest.approx(1.5, abs=0.05)
    assert result["tone_margin_db"] == pytest.approx(1.5 - 3.0, abs=0.05)


def test_responses_against_pin(tmp_path, wrdata_file, measure, figures, progress):
    # Give the low window the moved band's response, as a swapped decode would
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_HIGH, FIRST_LOW)
    result = figures(run_tones(measure, tmp_path))
    progress(f"responses against the pin: tone_margin_db {result['tone_margin_db']:.4f}")
    assert result["first_contrast_db"] == pytest.approx(-8.0, abs=0.05)
    assert result["tone_margin_db"] == pytest.approx(-11.0, abs=0.05)


@pytest.mark.parametrize("tone", list(TONES_HZ))
def test_missing_tone(tone, tmp_path, wrdata_file, measure, progress):
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, FIRST_HIGH, missing=tone)
    result = run_tones(measure, tmp_path)
    progress(f"missing {tone} tone: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert f"{TONES_HZ[tone] / 1e9:g} GHz" in result.stderr
    assert result.stdout == ""


def test_pin_never_switches(tmp_path, wrdata_file, measure, progress):
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, FIRST_HIGH)
    result = measure("tones_first", tmp_path, "--first", FIRST, "--second", 5e-9,
                     env={"SIGNOFF_VDD": str(VDD)})
    progress(f"band_first low in both windows: exit {result.returncode}, "
             f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert "band_first must be low in one window" in result.stderr


def test_band_high(tmp_path, wrdata_file, measure, progress):
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, FIRST_HIGH,
                band_level=VDD)
    result = run_tones(measure, tmp_path)
    progress(f"band pin high: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "band pin must stay low" in result.stderr


@pytest.mark.parametrize("case", ["slow", "dead"])
def test_window_before_settling(case, tmp_path, wrdata_file, measure, progress):
    # Start the second window at 3 time constants, or leave vfirst where it was
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, FIRST_HIGH,
                dead=case == "dead")
    second = SWITCH + 3 * VFIRST_TAU if case == "slow" else SECOND
    result = run_tones(measure, tmp_path, second=second)
    progress(f"{case} vfirst: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "before vfirst has settled" in result.stderr


def test_missing_column(tmp_path, wrdata_file, measure, progress):
    time = np.linspace(0, END, 101)
    wrdata_file(tmp_path / "tones_first.txt", "time", time,
                [("v(source)", time), ("v(rf_in)", time), ("v(rf_out)", time),
                 ("v(band)", time), ("v(band_first)", time)])
    result = run_tones(measure, tmp_path)
    progress(f"no vfirst column: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no column named v(vfirst)" in result.stderr


def test_garbled_line(tmp_path, wrdata_file, measure, progress):
    write_tones(tmp_path / "tones_first.txt", wrdata_file, FIRST_LOW, FIRST_HIGH)
    path = tmp_path / "tones_first.txt"
    lines = path.read_text().splitlines()
    lines[1000] = " ".join(lines[1000].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    result = run_tones(measure, tmp_path)
    progress(f"short line: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "line 1001" in result.stderr


def test_missing_file(tmp_path, measure, progress):
    result = run_tones(measure, tmp_path)
    progress(f"missing file: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "missing" in result.stderr
