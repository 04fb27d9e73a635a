# Model fit and model bench tests

import math
from pathlib import Path

import numpy as np
import pytest

from rfmeasure import MeasureError, model, wrdata
from rfmeasure.check_model import fixed_gain, read_comparison

CASES = Path(__file__).parent / "cases"
GRID_HZ = np.linspace(0.5e9, 2.5e9, 401)

# Values of the order of those fitted on the core at tt
PARAMETERS = {
    "l1": 7.22e-9, "l2": 14.2e-9, "k": 0.555, "lg": 12.6e-9, "ls": 0.55e-9, "lpk": 2e-9,
    "c1": 1.79e-12, "cp1": 17e-15, "cp2": 10e-15, "c2_low": 0.9e-12, "c2_high": 0.38e-12,
    "r2_low": 5.8, "r2_high": 5.7, "cbp": 24e-15, "cin": 10.4e-12, "gb": 0.36e-3,
    "cg": 0.94e-12, "rg": 6.9, "cgx": 0.25e-12, "csrc": 0.3e-12, "gm": 80e-3, "tau": 2.3e-12,
    "gmbs": 13e-3, "cref": 3.5e-12, "gref": 12e-3,
    "gm2": 0.35, "gm3": 0.49, "gmc": 61e-3, "cm": 0.61e-12, "rl": 51.4, "cpk": 27e-15,
    "gd": 0.13e-3, "cd": 0.23e-12, "cc": 5e-12, "rb3": 5e3, "gmb": 39e-3, "gout": 12.2e-3,
    "co": 27e-15, "cf": 0.18e-12, "cout": 15e-12, "crf": 82e-15, "band_threshold": 0.6,
    "band_width": 0.06, "viref": 0.49, "idd": 10.9e-3,
}


def flat(decibels):
    return {0: np.full(len(GRID_HZ), decibels[0]), 1: np.full(len(GRID_HZ), decibels[1])}


@pytest.mark.parametrize("order", ["worst pin low", "worst pin high"])
def test_error_takes_largest_magnitude(order, progress):
    transistors = flat((17.0, 17.5))
    modelled = flat((17.0, 17.5))
    low, high = model.SECOND_HZ[0], model.SECOND_HZ[1]

    # Put the model 0.6 dB above the transistors in one setting and 0.9 dB below in the other
    above, below = (0, 1) if order == "worst pin high" else (1, 0)
    centre = {0: low, 1: high}
    modelled[above][np.abs(GRID_HZ - centre[above]) < 10e6] += 0.6
    modelled[below][np.abs(GRID_HZ - centre[below]) < 10e6] -= 0.9
    error = model.second_band_error(GRID_HZ, transistors, modelled)
    progress(f"{order}: {error:.3f} dB")
    assert error == pytest.approx(0.9, abs=1e-9)

    # The same with the signs swapped, so that the worst is the model above the transistors
    swapped = model.second_band_error(GRID_HZ, modelled, transistors)
    assert swapped == pytest.approx(0.9, abs=1e-9)


def test_error_of_a_model_off_by_2_db(progress):
    transistors = {0: 15 + np.sin(GRID_HZ / 1e8), 1: 16 + np.cos(GRID_HZ / 1e8)}
    modelled = {band: values - 2.0 for band, values in transistors.items()}
    error = model.second_band_error(GRID_HZ, transistors, modelled)
    progress(f"model 2 dB low: {error:.6f} dB")
    assert error == pytest.approx(2.0, abs=1e-9)


def test_error_ignores_frequencies_outside_the_band():
    # Points 2.5% from each centre are outside the band, points exactly 2% away are inside
    edges = [factor * centre for centre in model.SECOND_HZ.values() for factor in (0.98, 1.02)]
    grid = np.sort(np.concatenate([GRID_HZ, edges]))
    transistors = {0: np.full(len(grid), 17.0), 1: np.full(len(grid), 17.0)}
    modelled = {0: np.full(len(grid), 17.0), 1: np.full(len(grid), 17.0)}
    for band, centre in model.SECOND_HZ.items():
        modelled[band][np.argmin(np.abs(grid - 1.025 * centre))] += 5
    assert model.second_band_error(grid, transistors, modelled) == 0
    modelled[0][np.argmin(np.abs(grid - 0.98 * model.SECOND_HZ[0]))] += 0.4
    modelled[1][np.argmin(np.abs(grid - 1.02 * model.SECOND_HZ[1]))] -= 0.3
    assert model.second_band_error(grid, transistors, modelled) == pytest.approx(0.4)


def test_error_fails_without_band_points():
    sparse = np.array([0.9e9, 1.2e9, 2.5e9])
    values = {0: np.zeros(3), 1: np.zeros(3)}
    with pytest.raises(MeasureError, match="no frequency point"):
        model.second_band_error(sparse, values, values)


def test_error_fails_on_non_finite_gain():
    transistors = flat((17.0, 17.0))
    modelled = flat((17.0, 17.0))
    modelled[1][np.argmin(np.abs(GRID_HZ - model.SECOND_HZ[1]))] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.second_band_error(GRID_HZ, transistors, modelled)


def test_tone_power_of_a_known_sine(progress):
    step = model.TONE_STEP
    time = np.arange(int(round(model.TONE_WINDOW / step))) * step
    amplitude = 0.1
    samples = amplitude * np.sin(2 * np.pi * 0.895e9 * time + 0.3) + \
        0.01 * np.cos(2 * np.pi * 0.885e9 * time)
    power = model.tone_power(samples, step, 0.895e9)
    weak = model.tone_power(samples, step, 0.885e9)
    progress(f"0.1 V and 0.01 V tones: {power:.3f} and {weak:.3f} dBm")
    assert power == pytest.approx(10 * math.log10(amplitude ** 2 / 100 / 1e-3), abs=0.01)
    assert weak == pytest.approx(power - 20, abs=0.01)


def test_intercept_from_ideal_products():
    # Fundamental of gain 20 dB and third-order products 60 dB down at -35 dBm
    levels = (-35.0, -25.0)
    fundamental = [level + 20 for level in levels]
    third = [fundamental[0] - 60, fundamental[0] - 60 + 30]
    iip3, slopes = model.intercept(levels, fundamental, third)
    assert iip3 == pytest.approx(-5.0)
    assert slopes["fundamental"] == pytest.approx(1.0)
    assert slopes["third"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", ["low level first", "high level first"])
def test_intercept_of_a_cubic_amplifier(order, tmp_path, wrdata_file, progress):
    # y = g x + c x^3 on the source EMF x, so that the intercept's EMF is sqrt(4 g / 3 |c|)
    gain, cubic = 4.0, -20.0
    step, settle, length = 10e-12, 20e-9, 200e-9
    time = np.arange(int(round((settle + length) / step))) * step
    vectors = []
    amplitudes = (0.02, 0.0632) if order == "low level first" else (0.0632, 0.02)
    for index, amplitude in enumerate(amplitudes):
        source = amplitude * (np.sin(2 * np.pi * 0.895e9 * time) +
                              np.sin(2 * np.pi * 0.905e9 * time + 1.0))
        output = gain * source + cubic * source ** 3
        vectors += [(f"v(tone{index}_source)", source), (f"v(tone{index}_out)", output)]
    wrdata_file(tmp_path / "tones.txt", "time", time, vectors)
    expected = 10 * math.log10((4 * gain / (3 * abs(cubic))) / (8 * 50) / 1e-3)
    if order == "high level first":
        with pytest.raises(MeasureError, match="lower first"):
            model.measure_tones(tmp_path / "tones.txt", step, settle, length)
        return
    figures = model.measure_tones(tmp_path / "tones.txt", step, settle, length)
    progress(f"cubic amplifier: IIP3 {figures['iip3_fixed_dbm']:.3f} dBm, "
             f"expected {expected:.3f} dBm")
    assert figures["tone_low_level_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert figures["iip3_fixed_dbm"] == pytest.approx(expected, abs=0.1)


def test_intercept_fails_on_missing_data(tmp_path, wrdata_file):
    time = np.arange(1000) * 10e-12
    wrdata_file(tmp_path / "tones.txt", "time", time, [("v(tone0_out)", np.zeros(1000))])
    with pytest.raises(MeasureError):
        model.measure_tones(tmp_path / "tones.txt", 10e-12, 0, 5e-9)
    with pytest.raises(MeasureError, match="does not hold"):
        model.measure_tones(tmp_path / "tones.txt", 10e-12, 0, 20e-9)


@pytest.mark.parametrize("rise", [20.0, 40.0])
def test_intercept_fails_off_slope(rise):
    # A third-order product that rises by 2 or 4 dB/dB is noise or compression, not an IM3
    levels = (-35.0, -25.0)
    with pytest.raises(MeasureError, match="third product rises"):
        model.intercept(levels, [-15.0, -5.0], [-75.0, -75.0 + rise])


def test_tank_fit_recovers_known_values():
    omega = 2 * np.pi * GRID_HZ
    c1, cp1, cp2, c2, r2 = 1.79e-12, 17e-15, 10e-15, 0.9e-12, 5.8

    # Admittance of C1 between p1 and p2, plates to ground, and the varactor on sec
    between = 1j * omega * c1
    admittance = np.zeros((len(omega), 3, 3), dtype=complex)
    admittance[:, 0, 0] = between + 1j * omega * cp1
    admittance[:, 1, 1] = between + 1j * omega * cp2
    admittance[:, 0, 1] = admittance[:, 1, 0] = -between
    admittance[:, 2, 2] = 1 / (r2 + 1 / (1j * omega * c2))
    values, error = model.fit_tank(omega, admittance)
    assert values["c1"] == pytest.approx(c1, rel=1e-6)
    assert values["cp1"] == pytest.approx(cp1, rel=1e-6)
    assert values["cp2"] == pytest.approx(cp2, rel=1e-6)
    assert values["c2"] == pytest.approx(c2, rel=1e-6)
    assert values["r2"] == pytest.approx(r2, rel=1e-6)
    assert error < 1e-9


def test_tank_fit_rejects_negative_capacitance():
    omega = 2 * np.pi * GRID_HZ
    admittance = np.zeros((len(omega), 3, 3), dtype=complex)
    admittance[:, 0, 1] = admittance[:, 1, 0] = -1j * omega * 1e-12
    admittance[:, 0, 0] = 1j * omega * 0.5e-12
    admittance[:, 1, 1] = 1j * omega * 1e-12
    admittance[:, 2, 2] = 1 / (5 + 1 / (1j * omega * 1e-12))
    with pytest.raises(MeasureError, match="cannot be physical"):
        model.fit_tank(omega, admittance)


INPUT_STAGE = {"cbp": 24e-15, "cin": 10.2e-12, "gb": 0.42e-3, "cgx": 0.37e-12, "cg": 1.35e-12,
               "rg": 8.3, "gm": 72e-3, "tau": 6.4e-12, "csrc": 0.65e-12, "gmbs": 12.8e-3,
               "cref": 3.5e-12, "gref": 12e-3}


def input_drives(omega, values):
    # Solve g1, the reference node and the inner gate for a 1 V drive at the gate, then at src
    v = values
    ones = np.ones_like(omega)
    conductance = {"g1": v["gb"] + 1j * omega * (v["cgx"] + v["cin"]) + 1 / v["rg"],
                   "inner": 1 / v["rg"] + 1j * omega * v["cg"],
                   "reference": v["gb"] + v["gref"] + 1j * omega * v["cref"]}
    drives = {}
    for name, gate, src in (("gate_drive", ones, 0 * ones), ("source_drive", 0 * ones, ones)):
        # Nodal equations in g1, inner gate and reference, with gate and src forced
        matrix = np.zeros((len(omega), 3, 3), dtype=complex)
        vector = np.zeros((len(omega), 3), dtype=complex)
        matrix[:, 0, 0] = conductance["g1"]
        matrix[:, 0, 1] = -1 / v["rg"]
        matrix[:, 0, 2] = -v["gb"]
        matrix[:, 1, 0] = -1 / v["rg"]
        matrix[:, 1, 1] = conductance["inner"]
        matrix[:, 2, 0] = -v["gb"]
        matrix[:, 2, 2] = conductance["reference"]
        vector[:, 0] = 1j * omega * v["cin"] * gate
        vector[:, 1] = 1j * omega * v["cg"] * src
        vector[:, 2] = v["gref"] * src
        g1, inner, reference = np.linalg.solve(matrix, vector[..., None])[..., 0].T
        drain = v["gm"] * (inner - src) / (1 + 1j * omega * v["tau"]) - v["gmbs"] * src
        out_of_src = (drain + 1j * omega * v["cg"] * (inner - src)
                      - 1j * omega * v["csrc"] * src + v["gref"] * (reference - src))
        drives[name] = {"g1": g1, "src_current": out_of_src,
                        "gate_current": 1j * omega * v["cbp"] * gate
                        + 1j * omega * v["cin"] * (gate - g1)}
    return drives["gate_drive"], drives["source_drive"]


def test_input_fit_recovers_known_values(progress):
    omega = 2 * np.pi * GRID_HZ
    gate_drive, source_drive = input_drives(omega, INPUT_STAGE)
    values, error = model.fit_input(omega, gate_drive, source_drive)
    progress(f"input stage: gmbs {values['gmbs'] * 1e3:.3f} mS, cref "
             f"{values['cref'] * 1e12:.3f} pF, gref {values['gref'] * 1e3:.3f} mS, "
             f"error {error:.2e}")
    for name, expected in INPUT_STAGE.items():
        assert values[name] == pytest.approx(expected, rel=1e-3), name
    assert error < 1e-6


def test_input_fit_fails_on_garbled_drive():
    omega = 2 * np.pi * GRID_HZ
    gate_drive, source_drive = input_drives(omega, INPUT_STAGE)
    source_drive["src_current"][5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_input(omega, gate_drive, source_drive)

    # A gate drive that draws no current leaves C_in undetermined
    gate_drive, source_drive = input_drives(omega, INPUT_STAGE)
    gate_drive["gate_current"] = np.zeros_like(gate_drive["gate_current"])
    with pytest.raises(MeasureError, match="cannot be physical"):
        model.fit_input(omega, gate_drive, source_drive)


@pytest.mark.parametrize("gd, passes", [(0.5e-3, True), (-0.05e-3, True), (-0.5e-3, False)])
def test_load_fit_holds_the_drain_conductance(gd, passes):
    omega = 2 * np.pi * GRID_HZ
    rl, cpk, cd, cf = 51.4, 27e-15, 0.23e-12, 0.18e-12

    # Drive pk with 1 V and let the drain settle on R_L, its own admittance, Cf and the feed
    out_ratio = -1.2 + 0.3j
    feed = 1 / (1 / (1j * omega * model.COUPLING_FARAD) + model.BUFFER_FEED_OHMS)
    shunt = gd + 1j * omega * cd + 1j * omega * cf * (1 - out_ratio) + feed
    drain = (1 / rl) / (1 / rl + shunt)
    load = {"drain": drain, "out": out_ratio * drain,
            "pk_current": 1j * omega * cpk + (1 - drain) / rl}
    if not passes:
        with pytest.raises(MeasureError, match="drain conductance"):
            model.fit_load(omega, load, {"cf": cf})
        return
    values, error, _ = model.fit_load(omega, load, {"cf": cf})
    assert values["rl"] == pytest.approx(rl, rel=1e-6)
    assert values["gd"] == pytest.approx(gd, rel=1e-4)
    assert values["cd"] == pytest.approx(cd, rel=1e-4)
    assert error < 1e-6


def test_third_order_of_a_cubic():
    volts = np.arange(0.3, 0.8001, 0.005)
    bias = 0.48
    offset = volts - bias
    amps = 5.5e-3 + 0.08 * offset + 0.35 * offset ** 2 + 0.49 * offset ** 3
    terms = model.third_order(volts, amps, bias)
    assert terms["gm_dc"] == pytest.approx(0.08, rel=1e-6)
    assert terms["gm2"] == pytest.approx(0.35, rel=1e-6)
    assert terms["gm3"] == pytest.approx(0.49, rel=1e-4)
    with pytest.raises(MeasureError, match="too few points"):
        model.third_order(volts, amps, 0.9)


def test_coil_values_read_from_the_lna(tmp_path):
    values = model.coil_values()
    assert set(values) == {"l1", "l2", "k", "lg", "ls", "lpk"}
    assert all(value > 0 for value in values.values())

    # A second Lg is ambiguous
    netlist = tmp_path / "homing_band.spice"
    text = model.corebench.CIRCUIT.joinpath("homing_band.spice").read_text()
    netlist.write_text(text + "xlg p2 gate coil l=3n\n")
    with pytest.raises(MeasureError, match="lg"):
        model.coil_values(netlist)


def write_table(path, fixed_low, fixed_high, header="frequency_hz band s21_transistor_db "
                "s21_model_db"):
    rows = [f"{hertz:.6e} {band} 20.0 {value if hertz == 0.9e9 else 15.0:.3f}"
            for band, value in ((0, fixed_low), (1, fixed_high)) for hertz in GRID_HZ]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("gains, passes", [((10.5, 21.0), True), ((21.0, 9.5), False),
                                           ((9.5, 21.0), False)])
def test_check_model(gains, passes, tmp_path, measure, progress):
    write_table(tmp_path / "model_s21.txt", *gains)
    assert fixed_gain(read_comparison(tmp_path / "model_s21.txt"), "table") == \
        {0: gains[0], 1: gains[1]}
    result = measure("check_model", tmp_path)
    progress(f"fixed band {gains}: exit {result.returncode}")
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    if not passes:
        assert "under the specification's 10 dB" in result.stderr


def test_check_model_fails_on_bad_input(tmp_path, measure):
    assert measure("check_model", tmp_path).returncode != 0
    write_table(tmp_path / "model_s21.txt", 20, 20, header="frequency band s21")
    assert measure("check_model", tmp_path).returncode != 0
    (tmp_path / "model_s21.txt").write_text(
        "frequency_hz band s21_transistor_db s21_model_db\n1.0e9 0 20 20\n")
    result = measure("check_model", tmp_path)
    assert result.returncode != 0 and "expected one row" in result.stderr


@pytest.mark.parametrize("band", [0, 1])
def test_model_equals_its_ideal_netlist(band, tmp_path, simulate, progress):
    # Compile the model and run it between 50 ohm ports
    osdi = model.compile_model(tmp_path)
    body = "\n".join([
        "vdd vdd 0 1.2", f"vband band 0 {1.2 * band:g}",
        model.model_instance("lna", "rf_in", "rf_out"),
        "vport port 0 dc 0 ac 1", "rport port rf_in 50", "rload rf_out 0 50"])
    control = "set wr_singlescale\nset wr_vecnames\nac lin 41 0.5e9 2.5e9\n" \
              "wrdata model.txt v(rf_in) v(rf_out)"
    (tmp_path / "model.sp").write_text(model.model_deck("model", osdi, PARAMETERS, body,
                                                        control))
    simulate(tmp_path / "model.sp", tmp_path)

    # Run the same values as ideal elements
    setting = {"c2": PARAMETERS["c2_high" if band else "c2_low"],
               "r2": PARAMETERS["r2_high" if band else "r2_low"]}
    values = {**PARAMETERS, **setting}
    twin = (CASES / "model_twin.cir").read_text().replace(
        ".include ../../circuit/coils.spice",
        f".include {model.corebench.CIRCUIT / 'coils.spice'}")
    lines = twin.splitlines()
    lines[1:1] = [f".param {name}={value:.9g}" for name, value in values.items()]
    (tmp_path / "twin.sp").write_text("\n".join(lines) + "\n")
    simulate(tmp_path / "twin.sp", tmp_path)

    ours = wrdata.read(tmp_path / "model.txt")
    ideal = wrdata.read(tmp_path / "twin.txt")
    for node in ("v(rf_in)", "v(rf_out)"):
        difference = np.max(np.abs(ours.complex(node) / ideal.complex(node) - 1))
        progress(f"band {band}, {node}: largest relative difference {difference:.2e}")
        assert difference < 1e-4
