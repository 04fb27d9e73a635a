# First-band edge measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

VDD = 1.2
SPACING = 3e-6
FIRST_EDGE = 0.5e-6
RAMP = 1e-9
G1_BIAS = 0.48
G1_PEAK_TIME = 40e-9
P1_DECAY = 0.25e-6

# Pin states (band, band_first) after each edge, as the bench steps them
SEQUENCE = [("first_rise", (0, 1)), ("band_rise", (1, 1)), ("band_fall", (0, 1)),
            ("both_out", (1, 0)), ("both_into", (0, 1)), ("first_fall", (0, 0))]

# Time constants of vfirst and vctl, p1's jump and g1's signed peak for each transition
VFIRST_TAU = {"first_rise": 200e-9, "first_fall": 170e-9, "band_rise": 160e-9,
              "band_fall": 190e-9, "both_into": 180e-9, "both_out": 150e-9}
VCTL_TAU = {"band_rise": 22e-9, "band_fall": 25e-9, "both_into": 24e-9, "both_out": 21e-9}
P1_JUMP = 0.07
G1_PEAK = {"first_rise": 0.013, "first_fall": -0.014, "band_rise": -0.012,
           "band_fall": 0.011, "both_into": 0.010, "both_out": -0.015}


def time_grid(end):
    # Draw steps between 0.5 ns and 2 ns from a fixed seed, with every edge's ramp on the grid
    steps = np.random.default_rng(800).uniform(0.5e-9, 2e-9, int(end / 0.5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    edges = FIRST_EDGE + SPACING * np.arange(len(SEQUENCE))
    time = np.concatenate((time[time < end], edges, edges + RAMP, [end]))
    return np.unique(time)


def approach(time, start, before, after, tau):
    later = np.clip(time - start, 0, None)
    return np.where(time >= start, after + (before - after) * np.exp(-later / tau), before)


def write_edges(path, wrdata_file, sequence=SEQUENCE, vfirst_tau=VFIRST_TAU,
                g1_peak=G1_PEAK, inverted=False, dead=False, spacing=SPACING, drop=None,
                taps_swapped=False):
    end = FIRST_EDGE + spacing * len(sequence)
    time = time_grid(end)
    band = np.zeros_like(time)
    band_first = np.zeros_like(time)
    vfirst = np.full_like(time, VDD if inverted else 0.0)
    vctl = np.full_like(time, (0.1 if taps_swapped else 0.9) * VDD)
    rf_in = np.zeros_like(time)
    g1 = np.full_like(time, G1_BIAS)
    state = (0, 0)

    # Build each transition on top of the state before it
    for number, (name, after) in enumerate(sequence):
        edge = FIRST_EDGE + number * spacing
        ramp = np.clip((time - edge) / RAMP, 0, 1)
        later = time >= edge
        band += (after[0] - state[0]) * VDD * ramp
        band_first += (after[1] - state[1]) * VDD * ramp
        state = after
        if name == drop:
            continue

        # Move vfirst to the decoded rail, or to the other one for an inverted decode
        target = VDD if (state == (0, 1)) != inverted else 0.0
        if dead:
            target = vfirst[np.searchsorted(time, edge) - 1]
        current = np.interp(edge, time, vfirst)
        vfirst = np.where(later, approach(time, edge, current, target, vfirst_tau[name]), vfirst)

        # Move vctl to its tap where the band pin changes
        if name in VCTL_TAU:
            tap = 0.1 * VDD if bool(state[0]) != taps_swapped else 0.9 * VDD
            current = np.interp(edge, time, vctl)
            vctl = np.where(later, approach(time, edge, current, tap, VCTL_TAU[name]), vctl)

        # Kick p1 with the node's step and g1 with a peak at 40 ns
        sign = 1 if target > current else -1
        delay = np.clip(time - edge, 0, None)
        rf_in += np.where(later, sign * P1_JUMP * np.exp(-delay / P1_DECAY), 0)
        shape = delay / G1_PEAK_TIME * np.exp(1 - delay / G1_PEAK_TIME)
        g1 += np.where(later, g1_peak[name] * shape, 0)

    wrdata_file(path, "time", time, [("v(band)", band), ("v(band_first)", band_first),
                                     ("v(rf_in)", rf_in), ("v(g1)", g1), ("v(vfirst)", vfirst),
                                     ("v(vctl)", vctl)])


def run_edge(measure, folder, vdd=VDD):
    return measure("edge", folder, env={"SIGNOFF_VDD": str(vdd)})


def test_known_edges(tmp_path, wrdata_file, measure, figures, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file)
    result = figures(run_edge(measure, tmp_path))
    progress(f"known edges: g1_excursion_mv {result['g1_excursion_mv']:.3f}, "
             f"vfirst_settle_ns {result['vfirst_settle_ns']:.1f}")

    # Check each transition against its closed form
    for name, _ in SEQUENCE:
        tau = VFIRST_TAU[name]
        assert result[f"vfirst_settle_{name}_ns"] == pytest.approx(
            1e9 * tau * math.log(100), rel=0.01), name
        assert result[f"vfirst_error_1us_{name}_pct"] == pytest.approx(
            100 * math.exp(-1e-6 / tau), rel=0.01), name
        assert result[f"g1_excursion_{name}_mv"] == pytest.approx(1e3 * G1_PEAK[name],
                                                                  rel=0.01), name
        rises = name in ("first_rise", "band_fall", "both_into")
        jump = P1_JUMP if rises else -P1_JUMP
        assert result[f"p1_excursion_{name}_mv"] == pytest.approx(1e3 * jump, rel=0.01), name

        # Take the array's bias as vfirst less p1, 1 us after the edge
        vfirst = (VDD if rises else 0.0) - (1 if rises else -1) * VDD * math.exp(-1e-6 / tau)
        bias = vfirst - jump * math.exp(-1e-6 / P1_DECAY)
        assert result[f"array_bias_1us_{name}_v"] == pytest.approx(bias, abs=2e-4), name
        error = 100 * abs(bias - (VDD if rises else 0.0)) / VDD
        assert result[f"array_bias_error_1us_{name}_pct"] == pytest.approx(error, rel=0.01)

    for name, tau in VCTL_TAU.items():
        assert result[f"vctl_settle_{name}_ns"] == pytest.approx(1e9 * tau * math.log(100),
                                                                 rel=0.01), name
    assert "vctl_settle_first_rise_ns" not in result

    # Check the worst over the transitions
    assert result["g1_excursion_mv"] == pytest.approx(15.0, rel=0.01)
    assert result["vfirst_settle_ns"] == pytest.approx(200 * math.log(100), rel=0.01)
    assert result["vfirst_error_1us_pct"] == pytest.approx(100 * math.exp(-5), rel=0.01)
    assert result["vctl_settle_ns"] == pytest.approx(25 * math.log(100), rel=0.01)


def test_rc_stand_in(tmp_path, simulate, measure, figures, progress):
    # Run ngspice on an RC decode with time constants of 100 ns (vfirst) and 20 ns (vctl)
    simulate(CASES / "edge_rc.cir", tmp_path)
    result = figures(run_edge(measure, tmp_path))
    progress(f"RC stand-in: vfirst_settle_ns {result['vfirst_settle_ns']:.1f}, "
             f"vctl_settle_ns {result['vctl_settle_ns']:.1f}")
    assert result["vfirst_settle_ns"] == pytest.approx(100 * math.log(100), rel=0.01)
    assert result["vctl_settle_ns"] == pytest.approx(20 * math.log(100), rel=0.01)
    assert result["vfirst_error_1us_pct"] == pytest.approx(100 * math.exp(-10), rel=0.05)
    assert result["p1_excursion_first_rise_mv"] == pytest.approx(60, rel=0.01)
    assert result["p1_excursion_first_fall_mv"] == pytest.approx(-60, rel=0.01)
    assert result["g1_excursion_both_out_mv"] == pytest.approx(-12, rel=0.01)
    assert result["g1_excursion_mv"] == pytest.approx(12, rel=0.01)


@pytest.mark.parametrize("order", ["rise_worst", "fall_worst"])
def test_worst_in_both_orders(order, tmp_path, wrdata_file, measure, figures, progress):
    # Give first_rise or first_fall the slowest vfirst and the largest g1 kick
    slow, fast = ("first_rise", "first_fall") if order == "rise_worst" else \
        ("first_fall", "first_rise")
    taus = dict(VFIRST_TAU, **{slow: 210e-9, fast: 120e-9})
    peaks = dict(G1_PEAK, **{slow: 0.030 if slow == "first_rise" else -0.030, fast: 0.020})
    write_edges(tmp_path / "edge.txt", wrdata_file, vfirst_tau=taus, g1_peak=peaks)
    result = figures(run_edge(measure, tmp_path))
    progress(f"{order}: g1_excursion_mv {result['g1_excursion_mv']:.3f}, "
             f"vfirst_settle_ns {result['vfirst_settle_ns']:.1f}")
    assert result["g1_excursion_mv"] == pytest.approx(30.0, rel=0.01)
    assert result["vfirst_settle_ns"] == pytest.approx(210 * math.log(100), rel=0.01)
    assert result[f"vfirst_settle_{fast}_ns"] == pytest.approx(120 * math.log(100), rel=0.01)


def test_late_settling_is_caught(tmp_path, wrdata_file, measure, figures, progress):
    # Slow one transition to 300 ns, past 1 us to 1%
    taus = dict(VFIRST_TAU, both_out=300e-9)
    write_edges(tmp_path / "edge.txt", wrdata_file, vfirst_tau=taus)
    result = figures(run_edge(measure, tmp_path))
    progress(f"slow both_out: vfirst_settle_ns {result['vfirst_settle_ns']:.1f}")
    assert result["vfirst_settle_ns"] == pytest.approx(300 * math.log(100), rel=0.01)
    assert result["vfirst_error_1us_pct"] == pytest.approx(100 * math.exp(-1 / 0.3), rel=0.01)


def test_inverted_decode(tmp_path, wrdata_file, measure, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file, inverted=True)
    result = run_edge(measure, tmp_path)
    progress(f"inverted decode: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "moves by -1.2 V on the first_rise edge" in result.stderr
    assert result.stdout == ""


def test_swapped_pins(tmp_path, wrdata_file, measure, progress):
    # Swap the two pin columns, so that the first edge reads as a band edge
    write_edges(tmp_path / "edge.txt", wrdata_file)
    lines = (tmp_path / "edge.txt").read_text().splitlines()
    lines[0] = lines[0].replace("v(band) ", "v(swap) ").replace("v(band_first)", "v(band)     ")
    lines[0] = lines[0].replace("v(swap) ", "v(band_first)")
    (tmp_path / "edge.txt").write_text("\n".join(lines) + "\n")
    result = run_edge(measure, tmp_path)
    progress(f"swapped pins: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "does not move vfirst" in result.stderr


def test_swapped_taps(tmp_path, wrdata_file, measure, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file, taps_swapped=True)
    result = run_edge(measure, tmp_path)
    progress(f"swapped taps: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "vctl moves by +0.96 V on the band_rise edge" in result.stderr


def test_dead_node(tmp_path, wrdata_file, measure, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file, dead=True)
    result = run_edge(measure, tmp_path)
    progress(f"vfirst never moves: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "vfirst moves by" in result.stderr


def test_missing_transition(tmp_path, wrdata_file, measure, progress):
    # Step five transitions only, leaving out both_into and its return
    sequence = SEQUENCE[:3] + [("first_fall", (0, 0))]
    write_edges(tmp_path / "edge.txt", wrdata_file, sequence=sequence)
    result = run_edge(measure, tmp_path)
    progress(f"transitions missing: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "both_into" in result.stderr and "both_out" in result.stderr


def test_edge_that_leaves_vfirst(tmp_path, wrdata_file, measure, progress):
    # Raise band with band_first low, which moves only vctl
    sequence = [("band_only", (1, 0))] + SEQUENCE
    taus = dict(VFIRST_TAU, band_only=100e-9)
    peaks = dict(G1_PEAK, band_only=0.0)
    write_edges(tmp_path / "edge.txt", wrdata_file, sequence=sequence, vfirst_tau=taus,
                g1_peak=peaks, drop="band_only")
    result = run_edge(measure, tmp_path)
    progress(f"edge that leaves vfirst: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "does not move vfirst" in result.stderr


def test_edges_too_close(tmp_path, wrdata_file, measure, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file, spacing=0.8e-6)
    result = run_edge(measure, tmp_path)
    progress(f"edges 0.8 us apart: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "settled data" in result.stderr


def test_missing_column(tmp_path, wrdata_file, measure, progress):
    time = np.linspace(0, 1e-6, 11)
    wrdata_file(tmp_path / "edge.txt", "time", time, [("v(band)", time), ("v(g1)", time)])
    result = run_edge(measure, tmp_path)
    progress(f"missing columns: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "no column named v(band_first)" in result.stderr


def test_garbled_line(tmp_path, wrdata_file, measure, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file)
    lines = (tmp_path / "edge.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    (tmp_path / "edge.txt").write_text("\n".join(lines) + "\n")
    result = run_edge(measure, tmp_path)
    progress(f"garbled line: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "line 501" in result.stderr


def test_missing_file(tmp_path, measure, progress):
    result = run_edge(measure, tmp_path)
    progress(f"missing file: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_unset_supply(tmp_path, wrdata_file, measure, progress):
    write_edges(tmp_path / "edge.txt", wrdata_file)
    result = measure("edge", tmp_path)
    progress(f"no supply setting: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
