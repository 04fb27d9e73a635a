# Three-tone measurement tests

import math

import numpy as np
import pytest

TONES_HZ = {"fixed": 0.9e9, "second_low": 1.575e9, "second_high": 1.88e9}
PHASES = {"fixed": 0.3, "second_low": -1.1, "second_high": 2.0}
VDD = 1.2

# Set -40 dBm available from a 50 ohm source
SOURCE_AMPLITUDE = math.sqrt(8 * 50 * 1e-7)

# Place the windows either side of the pin switch
FIRST = 10e-9
SWITCH = 217.5e-9
SECOND = 225e-9
END = 430e-9
WINDOW = 200e-9
GATE_SETTLING = 40e-9

# Gain and s11 (dB) of each tone with the pin low and high
# A tone out of its own setting keeps most of its gain and a fair match, as on the
# transistors, so only the change of S11 across the pin shows that the band moved.
PIN_LOW = {"fixed": (15.0, -12.0), "second_low": (12.0, -16.0), "second_high": (9.4, -8.8)}
PIN_HIGH = {"fixed": (14.5, -11.0), "second_low": (9.0, -9.0), "second_high": (11.0, -15.0)}
EXPECTED = {
    "gain_fixed_low_db": 15.0, "s11_fixed_low_db": -12.0,
    "gain_fixed_high_db": 14.5, "s11_fixed_high_db": -11.0,
    "gain_second_low_db": 12.0, "s11_second_low_db": -16.0,
    "gain_second_high_db": 11.0, "s11_second_high_db": -15.0,
    "s11_second_low_away_db": -9.0, "s11_second_high_away_db": -8.8,
    "pin_contrast_low_db": 7.0, "pin_contrast_high_db": 6.2,
    "tone_margin_db": 3.2,
}


def time_grid():
    # Draw steps between 2 ps and 5 ps from a fixed seed
    steps = np.random.default_rng(1575).uniform(2e-12, 5e-12, int(END / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < END]
    return np.append(time, END)


def gate_bias(time):
    return 0.55 - 0.02 * np.exp(-time / GATE_SETTLING)


def mean_gate_bias(start):
    # Integrate the settling gate over one window from its start
    decay = np.exp(-start / GATE_SETTLING) * (1 - np.exp(-WINDOW / GATE_SETTLING))
    return 0.55 - 0.02 * GATE_SETTLING / WINDOW * decay


def write_tones(path, wrdata_file, first_half, second_half, pin_first_high=False,
                missing=None):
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

    # Switch the band pin with a 100 ps edge
    edge = np.clip((time - SWITCH) / 100e-12, 0, 1)
    band = VDD * (1 - edge if pin_first_high else edge)

    # Put the tones on the gate as well, as the input network does
    gate = gate_bias(time) + 3 * rf_in
    wrdata_file(path, "time", time, [("v(source)", source), ("v(rf_in)", rf_in),
                                     ("v(rf_out)", rf_out), ("v(band)", band),
                                     ("v(gate)", gate)])


def run_tones(measure, folder):
    return measure("tones", folder, "--first", FIRST, "--second", SECOND,
                   env={"SIGNOFF_VDD": str(VDD)})


def check_figures(result, expected):
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=0.05), name


def test_pin_low_first(tmp_path, wrdata_file, measure, figures, progress):
    write_tones(tmp_path / "tones.txt", wrdata_file, PIN_LOW, PIN_HIGH)
    result = figures(run_tones(measure, tmp_path))
    progress(f"pin low first: tone_margin_db {result['tone_margin_db']:.4f}")
    check_figures(result, EXPECTED)

    # Check the mean gate bias of the first and last windows against its closed form
    start, final = mean_gate_bias(FIRST), mean_gate_bias(END - WINDOW)
    assert result["gate_bias_start_v"] == pytest.approx(start, abs=1e-6)
    assert result["gate_bias_final_v"] == pytest.approx(final, abs=1e-6)
    assert result["gate_bias_error_pct"] == pytest.approx(100 * abs(start - final) / final,
                                                         abs=1e-3)


def test_pin_high_first(tmp_path, wrdata_file, measure, figures, progress):
    write_tones(tmp_path / "tones.txt", wrdata_file, PIN_HIGH, PIN_LOW, pin_first_high=True)
    result = figures(run_tones(measure, tmp_path))
    progress(f"pin high first: tone_margin_db {result['tone_margin_db']:.4f}")
    check_figures(result, EXPECTED)


@pytest.mark.parametrize("least_in", ["first", "second"])
def test_least_margin(least_in, tmp_path, wrdata_file, measure, figures, progress):
    # Give the low window a 0.5 dB s11 margin and the high window a 1.2 dB gain margin, or
    # the other way round
    tight, loose = (0.5, 1.2) if least_in == "first" else (1.2, 0.5)
    low = dict(PIN_LOW, second_low=(12.0, -6.0 - tight))
    high = dict(PIN_HIGH, fixed=(10.0 + loose, -11.0), second_low=(9.0, -1.0))
    write_tones(tmp_path / "tones.txt", wrdata_file, low, high)
    result = figures(run_tones(measure, tmp_path))
    progress(f"least margin in the {least_in} window: tone_margin_db "
             f"{result['tone_margin_db']:.4f}")
    assert result["tone_margin_db"] == pytest.approx(min(tight, loose), abs=0.05)
    assert result["s11_second_low_db"] == pytest.approx(-6.0 - tight, abs=0.05)
    assert result["gain_fixed_high_db"] == pytest.approx(10.0 + loose, abs=0.05)


@pytest.mark.parametrize("weak", ["low", "high"])
def test_pin_contrast(weak, tmp_path, wrdata_file, measure, figures, progress):
    # Leave one second-band tone 1.5 dB better matched in its own setting, the other 5 dB
    low, high = dict(PIN_LOW), dict(PIN_HIGH)
    if weak == "low":
        high["second_low"] = (11.5, -14.5)
        low["second_high"] = (10.0, -10.0)
    else:
        low["second_high"] = (10.5, -13.5)
        high["second_low"] = (10.0, -11.0)
    write_tones(tmp_path / "tones.txt", wrdata_file, low, high)
    result = figures(run_tones(measure, tmp_path))
    progress(f"weak contrast with the pin {weak}: tone_margin_db {result['tone_margin_db']:.4f}")
    assert result[f"pin_contrast_{weak}_db"] == pytest.approx(1.5, abs=0.05)
    assert result["tone_margin_db"] == pytest.approx(1.5 - 3.0, abs=0.05)
    other = "high" if weak == "low" else "low"
    assert result[f"pin_contrast_{other}_db"] == pytest.approx(5.0, abs=0.05)


def test_dead_pin(tmp_path, wrdata_file, measure, figures, progress):
    # Give both halves the same response, as with the band input tied off
    same = {"fixed": (15.0, -12.0), "second_low": (11.0, -11.5), "second_high": (10.5, -10.0)}
    write_tones(tmp_path / "tones.txt", wrdata_file, same, same)
    result = figures(run_tones(measure, tmp_path))
    progress(f"dead pin: tone_margin_db {result['tone_margin_db']:.4f}")
    assert result["pin_contrast_low_db"] == pytest.approx(0.0, abs=0.05)
    assert result["pin_contrast_high_db"] == pytest.approx(0.0, abs=0.05)
    assert result["tone_margin_db"] == pytest.approx(-3.0, abs=0.05)


def test_responses_against_pin(tmp_path, wrdata_file, measure, figures, progress):
    write_tones(tmp_path / "tones.txt", wrdata_file, PIN_HIGH, PIN_LOW)
    result = figures(run_tones(measure, tmp_path))
    progress(f"responses against the pin: tone_margin_db {result['tone_margin_db']:.4f}")
    assert result["gain_second_low_db"] == pytest.approx(9.0, abs=0.05)
    assert result["gain_second_high_db"] == pytest.approx(9.4, abs=0.05)
    assert result["pin_contrast_low_db"] == pytest.approx(-7.0, abs=0.05)
    assert result["pin_contrast_high_db"] == pytest.approx(-6.2, abs=0.05)
    assert result["tone_margin_db"] == pytest.approx(-10.0, abs=0.05)


@pytest.mark.parametrize("tone", list(TONES_HZ))
def test_missing_tone(tone, tmp_path, wrdata_file, measure, progress):
    write_tones(tmp_path / "tones.txt", wrdata_file, PIN_LOW, PIN_HIGH, missing=tone)
    result = run_tones(measure, tmp_path)
    progress(f"missing {tone} tone: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert f"{TONES_HZ[tone] / 1e9:g} GHz" in result.stderr
    assert result.stdout == ""


def test_pin_never_switches(tmp_path, wrdata_file, measure, progress):
    write_tones(tmp_path / "tones.txt", wrdata_file, PIN_LOW, PIN_HIGH)
    result = measure("tones", tmp_path, "--first", FIRST, "--second", 100e-9,
                     env={"SIGNOFF_VDD": str(VDD)})
    progress(f"pin low in both windows: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "band pin" in result.stderr
