import math
import re
from pathlib import Path

import numpy as np
import pytest

from serac_miller import ngspice

ROOT = Path(__file__).resolve().parents[1]
FRAGMENT = ROOT / "benches" / "sh_measure.sp"
CASE = (Path(__file__).parent / "cases" / "sh_waveform.sp").read_text()
STARTS, ENDS = (150e-9, 350e-9), (194e-9, 394e-9)
BAND = 0.0005

DEFAULTS = {
    "sp": 1.0, "sn": -1.0, "offset": 0.0, "late": 0.0,
    "s1": 0.0, "a1": 1.0, "kind1": 1, "sr1": 100e6, "tau1": 4e-9, "bump1": 0.0, "tb1": 30e-9,
    "s2": 0.0, "a2": -1.0, "kind2": 1, "sr2": 100e6, "tau2": 4e-9, "bump2": 0.0, "tb2": 30e-9,
    "d1": 0.2, "d2": 0.25, "dout": 0.4, "p1": 200e-6, "p2": 300e-6, "q1": 0.1, "q2": 0.12,
}


def deck(values, stop="396n", step="0.1n"):
    text = re.sub(r"(?m)^\.param .*\n", "", CASE)
    parameters = " ".join(f"{name}={value!r}" for name, value in values.items())
    text = text.replace(".func hump", f".param {parameters}\n\n.func hump", 1)
    text = text.replace("tran 0.1n 396n", f"tran {step} {stop}")
    lines = FRAGMENT.read_text().splitlines()
    assert lines[0] == "*ng_script"
    return text + "\n".join(lines) + "\n.endc\n.end\n"


def run(folder, changes=(), stop="396n", step="0.1n"):
    values = {**DEFAULTS, **dict(changes)}
    job = ngspice.Job(deck(values, stop, step), "waveform", name="sh_waveform.sp", may_fail=("slew_vus",))
    return ngspice.run_all([job], folder, workers=1)[0].figures, values


def log_of(folder):
    (log,) = Path(folder).glob("*/run.out")
    return log.read_text()


def edge(values, index, t):
    """The deck's edge as a function of time since its hold start, offset included."""
    s, a, kind, sr, tau, bump, tb = (values[f"{name}{index}"] for name in ("s", "a", "kind", "sr", "tau", "bump", "tb"))
    if kind:
        shape = s + (a - s) * (1 - np.exp(-t / tau))
    else:
        shape = s + (a - s) * np.minimum(1, sr * t / abs(a - s))
    return values["offset"] + shape + np.where(t >= tb, bump, 0.0)


def hand_settle(values, index):
    """Last time in the hold at which the edge lies outside the band around its end value, on a 1 ps grid."""
    length = ENDS[index - 1] - STARTS[index - 1]
    t = np.arange(0, length + 0.5e-12, 1e-12)
    v = edge(values, index, t)
    band = BAND * abs(values["sp" if index == 1 else "sn"])
    outside = np.nonzero(np.abs(v - v[-1]) > band)[0]
    return t[outside[-1]] if len(outside) else 0.0


def hand_slew(values, index):
    """0.8 of the way from the reset value to the sampled input, over the 10 to 90 % time, in V/us."""
    start = values["offset"] + values[f"s{index}"]
    swing = values["sp" if index == 1 else "sn"] - start
    t = np.arange(0, 44e-9, 1e-13)
    v = edge(values, index, t)
    sense = math.copysign(1, swing)
    t10 = t[np.argmax(sense * (v - start - 0.1 * swing) >= 0)]
    t90 = t[np.argmax(sense * (v - start - 0.9 * swing) >= 0)]
    return 0.8 * abs(swing) / (t90 - t10) * 1e-6


def held(values, index):
    length = ENDS[index - 1] - STARTS[index - 1]
    return float(edge(values, index, np.array([length]))[0])


# settling

@pytest.mark.parametrize("taus", [(5e-9, 3e-9), (3e-9, 5e-9)])
def test_settling_is_the_slower_edge_in_either_order(tmp_path, taus):
    figures, values = run(tmp_path, {"tau1": taus[0], "tau2": taus[1]})
    positive, negative = hand_settle(values, 1) * 1e9, hand_settle(values, 2) * 1e9
    assert abs(positive - negative) > 2
    assert figures["settle_pos_ns"][0] == pytest.approx(positive, abs=0.11)
    assert figures["settle_neg_ns"][0] == pytest.approx(negative, abs=0.11)
    assert figures["settle_ns"] == [pytest.approx(max(positive, negative), abs=0.11)]


@pytest.mark.parametrize("bump, settled_by_bump", [(0.51e-3, True), (0.49e-3, False)])
def test_a_late_step_just_past_the_band_sets_the_settling_time(tmp_path, bump, settled_by_bump):
    changes = {"tau1": 2e-9, "tau2": 2e-9, "bump1": bump, "tb1": 30e-9}
    figures, values = run(tmp_path, changes)
    hand = hand_settle(values, 1) * 1e9
    assert (hand == pytest.approx(30, abs=0.01)) == settled_by_bump
    assert figures["settle_pos_ns"][0] == pytest.approx(hand, abs=0.11)


def test_an_edge_still_moving_at_the_end_reads_the_whole_hold(tmp_path):
    figures, values = run(tmp_path, {"tau2": 40e-9})
    assert figures["settle_ns"] == [pytest.approx(44, abs=0.11)]


# slew

@pytest.mark.parametrize("rates", [(150e6, 90e6), (90e6, 150e6)])
def test_slew_of_each_edge_is_printed_positive_edge_first(tmp_path, rates):
    changes = {"kind1": 0, "kind2": 0, "sr1": rates[0], "sr2": rates[1]}
    figures, values = run(tmp_path, changes)
    assert figures["slew_vus"] == [pytest.approx(rates[0] / 1e6, rel=0.005), pytest.approx(rates[1] / 1e6, rel=0.005)]
    assert figures["slew_vus"] == [pytest.approx(hand_slew(values, 1), rel=0.005), pytest.approx(hand_slew(values, 2), rel=0.005)]


def test_slew_of_an_exponential_is_its_10_to_90_percent_average(tmp_path):
    figures, values = run(tmp_path, {"tau1": 3e-9, "tau2": 6e-9})
    hand = 0.8 / (6e-9 * math.log(9)) * 1e-6
    assert hand_slew(values, 2) == pytest.approx(hand, rel=0.002)
    assert figures["slew_vus"][1] == pytest.approx(hand, rel=0.005)
    assert figures["slew_vus"][0] == pytest.approx(2 * hand, rel=0.005)


def test_slew_is_taken_from_the_reset_value_the_edge_starts_at(tmp_path):
    changes = {"kind1": 0, "s1": -0.2, "sr1": 60e6}
    figures, values = run(tmp_path, changes)
    assert figures["reset_pos_mv"] == [pytest.approx(-200, abs=0.5)]
    assert figures["slew_vus"][0] == pytest.approx(60, rel=0.005)
    assert figures["slew_vus"][0] == pytest.approx(hand_slew(values, 1), rel=0.005)


@pytest.mark.parametrize("end, reaches", [(0.895, False), (0.905, True)])
def test_an_edge_that_stops_short_of_90_percent_prints_failed(tmp_path, end, reaches):
    figures, _ = run(tmp_path, {"kind2": 0, "a2": -end, "sr2": 80e6})
    assert math.isfinite(figures["slew_vus"][0])
    assert math.isfinite(figures["slew_vus"][1]) == reaches
    assert math.isfinite(figures["settle_ns"][0]) and math.isfinite(figures["held_error_pct"][0])


# held error

@pytest.mark.parametrize("ends", [(0.9994, -0.9990), (0.9990, -0.9994)])
def test_held_error_is_the_gain_error_of_the_two_edges(tmp_path, ends):
    figures, values = run(tmp_path, {"a1": ends[0], "a2": ends[1], "tau1": 1e-9, "tau2": 1e-9})
    gain = (held(values, 1) - held(values, 2)) / (values["sp"] - values["sn"])
    assert abs(1 - gain) * 100 == pytest.approx(0.08, abs=1e-6)
    assert figures["held_error_pct"] == [pytest.approx(0.08, abs=2e-4)]
    assert figures["vhold_pos_v"] == [pytest.approx(held(values, 1), abs=2e-6)]
    assert figures["vhold_neg_v"] == [pytest.approx(held(values, 2), abs=2e-6)]


def test_an_offset_on_both_edges_leaves_the_held_error(tmp_path):
    plain, _ = run(tmp_path / "plain", {"a1": 0.999, "a2": -0.999, "tau1": 1e-9, "tau2": 1e-9})
    shifted, _ = run(tmp_path / "shifted", {"a1": 0.999, "a2": -0.999, "tau1": 1e-9, "tau2": 1e-9, "offset": 0.005})
    assert plain["held_error_pct"] == [pytest.approx(0.1, abs=2e-4)]
    assert shifted["held_error_pct"] == [pytest.approx(0.1, abs=2e-4)]
    assert shifted["vhold_pos_v"][0] - plain["vhold_pos_v"][0] == pytest.approx(0.005, abs=2e-6)


def test_a_gain_above_one_reads_as_an_error_too(tmp_path):
    figures, _ = run(tmp_path, {"a1": 1.001, "a2": -1.001, "tau1": 1e-9, "tau2": 1e-9})
    assert figures["held_error_pct"] == [pytest.approx(0.1, abs=2e-4)]


def test_a_smaller_step_is_judged_against_its_own_size(tmp_path):
    changes = {"sp": 0.05, "sn": -0.05, "a1": 0.04995, "a2": -0.04995, "tau1": 1e-9, "tau2": 1e-9}
    figures, values = run(tmp_path, changes)
    assert figures["held_error_pct"] == [pytest.approx(0.1, abs=1e-3)]
    assert figures["settle_pos_ns"][0] == pytest.approx(hand_settle(values, 1) * 1e9, abs=0.11)


# error at fixed times into the holds

DELAYS = (5, 10, 15, 20, 30)


def one_pole_error_pct(values, delay):
    """The two-edge error of exponential edges from their reset values, in percent of the step."""
    t = delay * 1e-9
    positive = values["offset"] + values["s1"] + (values["a1"] - values["s1"]) * (1 - math.exp(-t / values["tau1"]))
    negative = values["offset"] + values["s2"] + (values["a2"] - values["s2"]) * (1 - math.exp(-t / values["tau2"]))
    return (1 - (positive - negative) / (values["sp"] - values["sn"])) * 100


def test_error_at_fixed_times_follows_the_one_pole_edges(tmp_path):
    # most reading times fall between the points of a 0.3 ns grid, so the figures must interpolate
    changes = {"tau1": 4e-9, "tau2": 6e-9, "s1": -0.1, "s2": 0.05, "offset": 0.005}
    figures, values = run(tmp_path, changes, step="0.3n")
    for delay in DELAYS:
        assert figures[f"error_{delay}ns_pct"] == [pytest.approx(one_pole_error_pct(values, delay), abs=0.1)]
    assert one_pole_error_pct(values, 30) > 0.1


@pytest.mark.parametrize("taus", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_unequal_edges_are_read_each_from_its_own_hold(tmp_path, taus):
    changes = {"tau1": taus[0], "tau2": taus[1], "s1": -0.3, "s2": 0.0, "a1": 0.999, "a2": -0.998}
    figures, values = run(tmp_path, changes)
    swapped = {**values, "tau1": taus[1], "tau2": taus[0]}
    for delay in DELAYS:
        hand = one_pole_error_pct(values, delay)
        assert figures[f"error_{delay}ns_pct"] == [pytest.approx(hand, abs=0.1)]
    assert abs(one_pole_error_pct(values, 10) - one_pole_error_pct(swapped, 10)) > 1


def test_an_output_past_the_input_reads_as_a_negative_error(tmp_path):
    changes = {"tau1": 1e-9, "tau2": 1e-9, "a1": 1.01, "a2": -1.01, "bump1": -0.01, "bump2": 0.01,
               "tb1": 12e-9, "tb2": 12e-9}
    figures, values = run(tmp_path, changes)
    assert one_pole_error_pct(values, 10) == pytest.approx(-1.0, abs=0.01)
    assert figures["error_5ns_pct"] == [pytest.approx(one_pole_error_pct(values, 5), abs=0.1)]
    assert figures["error_10ns_pct"] == [pytest.approx(one_pole_error_pct(values, 10), abs=0.1)]
    assert figures["error_10ns_pct"][0] < -0.9
    assert figures["error_20ns_pct"] == [pytest.approx(0, abs=0.01)]


def test_a_small_step_is_judged_against_its_own_size(tmp_path):
    changes = {"sp": 0.05, "sn": -0.05, "a1": 0.05, "a2": -0.05, "tau1": 12e-9, "tau2": 9e-9}
    figures, values = run(tmp_path, changes)
    for delay in DELAYS:
        assert figures[f"error_{delay}ns_pct"] == [pytest.approx(one_pole_error_pct(values, delay), abs=0.1)]


@pytest.mark.parametrize("index", [0, 1])
def test_a_hold_just_too_short_for_30_ns_leaves_that_figure_out(tmp_path, index):
    start = (150, 350)[index]
    text = deck(DEFAULTS).replace(f"let hold_end[{index}] = {start + 44}n", f"let hold_end[{index}] = {start + 29.9}n")
    job = ngspice.Job(text, "waveform", name="sh_waveform.sp", expect=("error_30ns_pct",))
    with pytest.raises(ngspice.NgspiceError, match="error_30ns_pct is not printed"):
        ngspice.run_all([job], tmp_path, workers=1)
    log = log_of(tmp_path)
    assert re.search(r"(?m)^error_20ns_pct = ", log)
    assert not re.search(r"(?m)^error_30ns_pct = ", log)


@pytest.mark.parametrize("index", [0, 1])
def test_a_hold_of_exactly_30_ns_gives_the_figure(tmp_path, index):
    start = (150, 350)[index]
    text = deck(DEFAULTS).replace(f"let hold_end[{index}] = {start + 44}n", f"let hold_end[{index}] = {start + 30}n")
    job = ngspice.Job(text, "waveform", name="sh_waveform.sp", expect=("error_30ns_pct",))
    figures = ngspice.run_all([job], tmp_path, workers=1)[0].figures
    assert figures["error_30ns_pct"] == [pytest.approx(one_pole_error_pct(DEFAULTS, 30), abs=0.1)]


# stage-1 cm and the output devices, each from its own hold

@pytest.mark.parametrize("dips", [(0.2, 0.25), (0.25, 0.2)])
def test_cm_excursion_of_each_hold_ignores_the_sampling_phase(tmp_path, dips):
    figures, _ = run(tmp_path, {"d1": dips[0], "d2": dips[1], "dout": 0.4})
    assert figures["cm1_excursion_pos_mv"] == [pytest.approx(dips[0] * 1e3, rel=1e-3)]
    assert figures["cm1_excursion_neg_mv"] == [pytest.approx(dips[1] * 1e3, rel=1e-3)]


def test_boosted_devices_are_read_in_their_own_hold(tmp_path):
    figures, _ = run(tmp_path, {"p1": 300e-6, "p2": 200e-6, "q1": 0.12, "q2": 0.1})
    assert figures["m5a_peak_ua"] == [pytest.approx(320, rel=1e-3)]
    assert figures["m6a_peak_ua"] == [pytest.approx(225, rel=1e-3)]
    assert figures["m5a_margin_mv"] == [pytest.approx(180, rel=1e-3)]
    assert figures["m6a_margin_mv"] == [pytest.approx(200, rel=1e-3)]
    assert figures["m5a_rest_ua"] == [pytest.approx(20, rel=1e-3)]
    assert figures["m6a_rest_ua"] == [pytest.approx(25, rel=1e-3)]


def test_output_device_voltages_at_the_end_of_each_hold(tmp_path):
    figures, values = run(tmp_path, {"a1": 0.98, "a2": -0.96})
    positive, negative = held(values, 1), held(values, 2)
    assert figures["m13_vds_pos_v"] == [pytest.approx(0.6 - positive / 2, abs=1e-5)]
    assert figures["m14_vds_pos_v"] == [pytest.approx(0.6 + positive / 2, abs=1e-5)]
    assert figures["m15_vds_pos_v"] == [pytest.approx(0.6 + positive / 2, abs=1e-5)]
    assert figures["m16_vds_pos_v"] == [pytest.approx(0.6 - positive / 2, abs=1e-5)]
    assert figures["m13_vds_neg_v"] == [pytest.approx(0.6 - negative / 2, abs=1e-5)]
    assert figures["m16_vds_neg_v"] == [pytest.approx(0.6 - negative / 2, abs=1e-5)]
    assert figures["vx_pos_v"] == [pytest.approx(0.51, abs=1e-6)]
    assert figures["vx_neg_v"] == [pytest.approx(0.52, abs=1e-6)]


# what must fail

def test_a_run_that_ends_inside_the_second_hold_is_refused(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="second hold ends after the last point"):
        run(tmp_path, stop="380n")


def test_inputs_of_the_wrong_sign_are_refused(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="second hold did not sample a negative input"):
        run(tmp_path, {"late": 200e-9})


def test_a_missing_vector_fails(tmp_path):
    values = dict(DEFAULTS)
    text = deck(values).replace("let m6a_margin = v(m6)\n", "")
    with pytest.raises(ngspice.NgspiceError, match="reported|cannot read"):
        ngspice.run_all([ngspice.Job(text, "waveform", name="sh_waveform.sp")], tmp_path, workers=1)
