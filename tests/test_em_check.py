# Current density and series resistance check

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.cases.em_strap import write_strap

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "em_check.py"
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Hand values of the good strap: 4 um tracks, 17.5 um of Metal3, 20.5 um of Metal4
# and a 4 x 4 Via3 array, carrying 2 mA
STRAP_RESISTANCE = 0.103 * (17.5 + 20.5) / 4 + 20 / 16


def run_check(gds, paths, pdk_root=PDK_ROOT):
    environment = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(paths)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def path_line(result, name="strap"):
    lines = [line for line in result.stdout.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0]


def figures(line):
    width = re.search(r"width ([\d.]+) um (\w+) ([\d.]+)/([\d.]+) mA/um", line)
    cuts = re.search(r"cuts (\d+) (\w+) ([\d.]+)/([\d.]+) mA/cut", line)
    resistance = re.search(r"resistance ([\d.]+)", line)
    assert width and cuts and resistance, line
    return {
        "width": float(width[1]), "layer": width[2], "density": float(width[3]),
        "density_limit": float(width[4]), "cuts": int(cuts[1]), "via": cuts[2],
        "per_cut": float(cuts[3]), "cut_limit": float(cuts[4]),
        "resistance": float(resistance[1]),
    }


def test_tech_limits(progress):
    # Load the script as a module to read the kit's own LEF
    spec = importlib.util.spec_from_file_location("em_check", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    metals, vias = module.read_limits(PDK_ROOT)
    progress(f"tech LEF: Metal1 {metals['metal1']}, Via3 {vias['Via3']}")
    assert metals["metal1"] == {"current": 1.0, "sheet": 0.135}
    for name in ("metal2", "metal3", "metal4", "metal5"):
        assert metals[name] == {"current": 2.0, "sheet": 0.103}
    assert metals["topmetal1"] == {"current": 15.0, "sheet": 0.021}
    for name in ("Via1", "Via2", "Via3", "Via4"):
        assert vias[name] == {"current": 0.4, "resistance": 20.0}
    assert vias["TopVia1"] == {"current": 1.4, "resistance": 4.0}


def test_good_strap(tmp_path, progress):
    result = run_check(*write_strap(tmp_path))
    line = path_line(result)
    progress(line.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert line.endswith(" ok")
    values = figures(line)
    assert values["width"] == pytest.approx(4.0, abs=0.002)
    assert values["layer"] == "metal3"
    assert values["density"] == pytest.approx(0.5, abs=0.002)
    assert values["density_limit"] == pytest.approx(1.5)
    assert (values["cuts"], values["via"]) == (16, "Via3")
    assert values["per_cut"] == pytest.approx(0.125, abs=0.001)
    assert values["cut_limit"] == pytest.approx(0.3)
    assert values["resistance"] == pytest.approx(STRAP_RESISTANCE, rel=0.002)
    assert result.stdout.splitlines()[-1] == "em_check: 1 path, 0 over"


def test_missing_via_array(tmp_path, progress):
    result = run_check(*write_strap(tmp_path, cuts=0))
    line = path_line(result)
    progress(line.strip())
    assert result.returncode != 0
    assert "NOT TRACED" in line and "no Via3 cut" in line
    assert result.stdout.splitlines()[-1] == "em_check: 1 path, 0 over, 1 not traced"


def test_too_few_cuts(tmp_path, progress):
    # 2 mA through a 2 x 2 array is 0.5 mA a cut, over 75% of 0.4 mA
    result = run_check(*write_strap(tmp_path, cuts=2, budget="-"))
    line = path_line(result)
    progress(line.strip())
    assert result.returncode != 0
    values = figures(line)
    assert (values["cuts"], values["via"]) == (4, "Via3")
    assert values["per_cut"] == pytest.approx(0.5, abs=0.001)
    assert "OVER: current per Via3 cut" in line
    assert "density" not in line.split("OVER:")[1]


def test_neck(tmp_path, progress):
    # A 0.3 um neck, 1 um long, carries 6.7 mA/um against 1.5 mA/um
    result = run_check(*write_strap(tmp_path, neck=(0.3, 1.0)))
    line = path_line(result)
    progress(line.strip())
    assert result.returncode != 0
    values = figures(line)
    assert values["width"] == pytest.approx(0.3, abs=0.002)
    assert values["density"] == pytest.approx(2 / 0.3, rel=0.01)
    assert values["resistance"] == pytest.approx(
        STRAP_RESISTANCE - 0.103 / 4 + 0.103 / 0.3, rel=0.002)
    assert "OVER: current density on metal3" in line


def test_resistance_over_budget(tmp_path, progress):
    result = run_check(*write_strap(tmp_path, budget="1"))
    line = path_line(result)
    progress(line.strip())
    assert result.returncode != 0
    assert line.endswith("OVER: resistance over budget")


@pytest.mark.parametrize("label, net", [(None, "vdd"), ("vdd", "vcc")])
def test_missing_net(label, net, tmp_path, progress):
    result = run_check(*write_strap(tmp_path, label=label, net=net))
    line = path_line(result)
    progress(line.strip())
    assert result.returncode != 0
    assert f"missing net {net}" in line


TRACE_FAULTS = {
    "point off metal": ([("metal3", 1, 5), ("metal3", 18.5, 5)], "off metal"),
    "segment off the end": ([("metal3", 1, 0), ("metal3", 25, 0)], "leaves the metal at (20, 0)"),
    "diagonal segment": ([("metal3", 1, 0), ("metal3", 5, 1)], "neither horizontal nor vertical"),
    "layer and position at once": ([("metal3", 18.5, 0), ("metal4", 19, 0)],
                                   "changes layer and position at once"),
    "layer change off metal": ([("metal3", 1, 0), ("metal4", 1, 0)], "no metal4 at (1, 0)"),
    "single point": ([("metal3", 1, 0)], "fewer than two points"),
}


@pytest.mark.parametrize("fault", list(TRACE_FAULTS))
def test_untraceable(fault, tmp_path, progress):
    points, message = TRACE_FAULTS[fault]
    result = run_check(*write_strap(tmp_path, points=points))
    line = path_line(result)
    progress(f"{fault}: {line.strip()}")
    assert result.returncode != 0
    assert "NOT TRACED" in line and message in line


INPUT_FAULTS = {
    "unparsed line": ("path strap vdd 2 3\npont metal3 1 0\npoint metal3 5 0\n",
                      "line 2 not understood"),
    "unknown layer": ("path strap vdd 2 3\npoint metal9 1 0\npoint metal9 5 0\n",
                      "line 2 not understood"),
    "bad budget": ("path strap vdd 2 none\npoint metal3 1 0\npoint metal3 5 0\n",
                   "line 1 not understood"),
    "point before path": ("point metal3 1 0\n", "line 1 not understood"),
    "empty file": ("# nothing\n\n", "holds no path"),
}


@pytest.mark.parametrize("fault", list(INPUT_FAULTS))
def test_bad_path_file(fault, tmp_path, progress):
    text, message = INPUT_FAULTS[fault]
    result = run_check(*write_strap(tmp_path, path_text=text))
    progress(f"{fault}: {result.stdout.splitlines()[-1]}")
    assert result.returncode != 0
    assert message in result.stdout
    assert "0 over" not in result.stdout


@pytest.mark.parametrize("missing", ["gds", "paths"])
def test_missing_file(missing, tmp_path, progress):
    gds, paths = write_strap(tmp_path)
    (gds if missing == "gds" else paths).unlink()
    result = run_check(gds, paths)
    progress(f"missing {missing}: {result.stdout.splitlines()[-1]}")
    assert result.returncode != 0
    assert "cannot read" in result.stdout
    assert "0 over" not in result.stdout


def test_unreadable_gds(tmp_path, progress):
    gds, paths = write_strap(tmp_path)
    gds.write_text("not a stream file\n")
    result = run_check(gds, paths)
    progress(f"unreadable GDS: {result.stdout.splitlines()[-1]}")
    assert result.returncode != 0
    assert "cannot read GDS" in result.stdout


def test_wrong_kit(tmp_path, progress):
    result = run_check(*write_strap(tmp_path), pdk_root=tmp_path / "nokit")
    progress(f"nokit: {result.stdout.splitlines()[-1]}")
    assert result.returncode != 0
    assert "cannot read tech LEF" in result.stdout


def test_lef_without_via_limit(tmp_path, progress):
    # Copy the kit's LEF and drop the current limit of Via3 only
    lef = tmp_path / "kit" / KIT_LEF
    lef.parent.mkdir(parents=True)
    text = (PDK_ROOT / KIT_LEF).read_text()
    block = re.search(r"^LAYER Via3\n.*?^END Via3\n", text, re.M | re.S)
    assert block, "Via3 block not found in the kit's tech LEF"
    trimmed = re.sub(r"^\s*DCCURRENTDENSITY.*\n", "", block[0], flags=re.M)
    lef.write_text(text.replace(block[0], trimmed))
    result = run_check(*write_strap(tmp_path), pdk_root=tmp_path / "kit")
    progress(f"LEF without Via3 limit: {result.stdout.splitlines()[-1]}")
    assert result.returncode != 0
    assert "no DCCURRENTDENSITY AVERAGE for Via3" in result.stdout
