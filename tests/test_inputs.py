# Input fault tests for every measurement script

import shutil

import numpy as np
import pytest

SPARAM_HZ = np.linspace(0.1e9, 10e9, 1981)
NOISE_HZ = np.linspace(0.8e9, 2.0e9, 241)
TONES_HZ = (0.9e9, 1.575e9, 1.88e9)

SCRIPTS = {
    "sparams": (("sp_fwd.txt", "sp_rev.txt"), ["--band", "0"]),
    "noise": (("nf_noise.txt", "nf_gain.txt"), ["--band", "1"]),
    "tones": (("tones.txt",), ["--first", "10e-9", "--second", "225e-9", "--vdd", "1.2"]),
    "power": (("power_op.txt", "power_tran.txt"), ["--start", "1e-6", "--stop", "2e-6"]),
}
INPUTS = [(script, name) for script, (names, _) in SCRIPTS.items() for name in names]
FAULTS = ["missing", "empty", "header only", "non-numeric", "column count", "column name"]


def write_sparams(folder, write):
    through = np.full(len(SPARAM_HZ), 0.5 + 0.0j)
    write(folder / "sp_fwd.txt", "frequency", SPARAM_HZ,
          [("v(rf_in)", through * 1.1), ("v(rf_out)", through * 4)])
    write(folder / "sp_rev.txt", "frequency", SPARAM_HZ,
          [("v(rf_in)", through * 0.1), ("v(rf_out)", through * 0.8)])


def write_noise(folder, write):
    write(folder / "nf_noise.txt", "frequency", NOISE_HZ,
          [("onoise_spectrum", np.full(len(NOISE_HZ), 2e-9))])
    write(folder / "nf_gain.txt", "frequency", NOISE_HZ,
          [("v(rf_out)", np.full(len(NOISE_HZ), 2.0 - 1.0j))])


def write_tones(folder, write):
    # Use a matched 12 dB stage on a uniform 5 ps grid, the pin rising at 217.5 ns
    time = np.arange(0, 430e-9 + 1e-15, 5e-12)
    source = sum(6.3e-3 * np.cos(2 * np.pi * hertz * time) for hertz in TONES_HZ)
    write(folder / "tones.txt", "time", time,
          [("v(source)", source), ("v(rf_in)", source / 2), ("v(rf_out)", 2 * source),
           ("v(band)", np.where(time < 217.5e-9, 0.0, 1.2)),
           ("v(gate)", np.full(len(time), 0.55))])


def write_power(folder, write):
    time = np.linspace(0, 3e-6, 301)
    write(folder / "power_op.txt", "vdd", [1.2], [("v(vdd)", [1.2]), ("i(vdd)", [-4e-3])])
    write(folder / "power_tran.txt", "time", time,
          [("v(vdd)", np.full(len(time), 1.2)), ("i(vdd)", np.full(len(time), -4e-3))])


WRITERS = {"sparams": write_sparams, "noise": write_noise, "tones": write_tones,
           "power": write_power}


@pytest.fixture(scope="module")
def good_inputs(tmp_path_factory, wrdata_file):
    folders = {}
    for script, writer in WRITERS.items():
        folders[script] = tmp_path_factory.mktemp(script)
        writer(folders[script], wrdata_file)
    return folders


def run_script(measure, script, folder):
    return measure(script, folder, *SCRIPTS[script][1])


def damage(path, fault):
    lines = path.read_text().splitlines(keepends=True)
    middle = 1 + (len(lines) - 1) // 2
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "header only":
        path.write_text(lines[0])
    elif fault == "non-numeric":
        fields = lines[middle].split()
        fields[-1] = "1.2.3e-4"
        lines[middle] = " " + "  ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif fault == "column count":
        lines[middle] = " " + "  ".join(lines[middle].split()[:-1]) + "\n"
        path.write_text("".join(lines))
    elif fault == "column name":
        names = lines[0].split()
        names = [name if name != names[-1] else "v(unknown)" for name in names]
        lines[0] = " " + "  ".join(names) + "\n"
        path.write_text("".join(lines))


@pytest.mark.parametrize("script", list(SCRIPTS))
def test_good_inputs(script, good_inputs, measure, figures, progress):
    result = figures(run_script(measure, script, good_inputs[script]))
    progress(f"{script} with good inputs: {len(result)} figures")
    assert result


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("script, name", INPUTS)
def test_bad_input(script, name, fault, good_inputs, tmp_path, measure, progress):
    folder = tmp_path / script
    shutil.copytree(good_inputs[script], folder)
    damage(folder / name, fault)
    result = run_script(measure, script, folder)
    message = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else ""
    progress(f"{script}, {name} {fault}: exit {result.returncode}, {message}")
    assert result.returncode != 0
    assert name in result.stderr
    assert result.stdout == ""


def test_off_grid_frequency(good_inputs, tmp_path, wrdata_file, measure, progress):
    folder = tmp_path / "noise"
    shutil.copytree(good_inputs["noise"], folder)
    shifted = NOISE_HZ + 2e3
    wrdata_file(folder / "nf_noise.txt", "frequency", shifted,
                [("onoise_spectrum", np.full(len(shifted), 2e-9))])
    wrdata_file(folder / "nf_gain.txt", "frequency", shifted,
                [("v(rf_out)", np.full(len(shifted), 2.0 - 1.0j))])
    result = run_script(measure, "noise", folder)
    progress(f"noise grid 2 kHz off: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "not on the frequency grid" in result.stderr


def test_unequal_grids(good_inputs, tmp_path, wrdata_file, measure, progress):
    folder = tmp_path / "noise"
    shutil.copytree(good_inputs["noise"], folder)
    wrdata_file(folder / "nf_gain.txt", "frequency", NOISE_HZ[:-1],
                [("v(rf_out)", np.full(len(NOISE_HZ) - 1, 2.0 - 1.0j))])
    result = run_script(measure, "noise", folder)
    progress(f"noise files on unequal grids: exit {result.returncode}, "
             f"{result.stderr.strip()}")
    assert result.returncode != 0
    assert "same frequency grid" in result.stderr


def test_infinite_figure(good_inputs, tmp_path, wrdata_file, measure, progress):
    folder = tmp_path / "noise"
    shutil.copytree(good_inputs["noise"], folder)
    wrdata_file(folder / "nf_gain.txt", "frequency", NOISE_HZ,
                [("v(rf_out)", np.zeros(len(NOISE_HZ), dtype=complex))])
    result = run_script(measure, "noise", folder)
    progress(f"noise with zero gain: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "not a finite number" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script, option", [("sparams", "--band"), ("noise", "--band"),
                                             ("tones", "--vdd")])
def test_missing_setting(script, option, good_inputs, measure, progress):
    options = SCRIPTS[script][1]
    position = options.index(option)
    trimmed = options[:position] + options[position + 2:]
    result = measure(script, good_inputs[script], *trimmed)
    progress(f"{script} without {option}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert option in result.stderr


def test_missing_folder(measure, progress):
    result = measure("power", None, "--start", "1e-6", "--stop", "2e-6")
    progress(f"power without a run folder: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


@pytest.mark.parametrize("setting, accepted", [("1", True), ("1.0", True), ("0.0", True),
                                               ("0.5", False), ("2", False), ("high", False)])
def test_band_setting(setting, accepted, good_inputs, measure, progress):
    result = measure("noise", good_inputs["noise"], "--band", setting)
    progress(f"noise with --band {setting}: exit {result.returncode}")
    assert (result.returncode == 0) == accepted
    if not accepted:
        assert "band setting must be 0 or 1" in result.stderr
