"""The sh bench around a linear stand-in for ota3 against the closed-form one-pole S/H, and its switches into Cs."""

import math
import re
from pathlib import Path

import pytest

from serac_miller import ngspice, targets

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "sh.sp").read_text()
STAND_IN = Path(__file__).parent / "cases" / "sh_linear_ota.spice"
LIMITS = ROOT / "signoff" / "ota3.limits.toml"
PROJECT = ROOT / "signoff" / "ota3.toml"

GM, RO, CIN, VICM = 1e-3, 500e3, 0.4e-12, 0.55
CS, CL = 1e-12, 2e-12


def corner(name):
    return {entry.name: entry for entry in targets.read_limits(LIMITS, PROJECT).corners}[name]


def bench_text(step=1.0):
    """The bench with the stand-in's values and without its device voltage block, which names ota3's own nodes."""
    text = re.sub(r"(?s)\* begin device voltage\n.*?\* end device voltage\n", "", BENCH)
    assert "device_pair_v" not in text
    title, _, body = text.partition("\n")
    values = f".param lin_gm={GM!r} lin_ro={RO!r} lin_cin={CIN!r} lin_vicm={VICM!r}\n"
    body = body.replace(".param step = 1\n", f".param step = {step!r}\n")
    return title + "\n" + values + body


def run(folder, step=1.0):
    job = ngspice.bench_job(bench_text(step), corner("tt"), (STAND_IN,), ("settle_ns", "held_error_pct"), "sh.sp")
    return ngspice.run_all([job], folder, workers=1)[0].figures


def hand():
    """Held error, closed-loop time constant and 10 to 90 % slew of the one-pole S/H, switches ideal."""
    beta = CS / (CS + CIN)
    gain = 2 * GM * RO
    held_error = 100 / (1 + gain * beta)
    load = CL + CS * CIN / (CS + CIN)
    tau = load / (2 * GM * beta)
    return held_error, tau


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run(tmp_path_factory.mktemp("sh_linear"))


def test_held_error_follows_the_loop_gain(figures):
    held_error, _ = hand()
    assert figures["held_error_pct"][0] == pytest.approx(held_error, rel=0.05)


def test_edges_rise_at_the_one_pole_rate(figures):
    _, tau = hand()
    slew = 0.8 / (tau * math.log(9)) * 1e-6
    assert figures["slew_vus"] == [pytest.approx(slew, rel=0.15), pytest.approx(slew, rel=0.15)]


def test_settling_follows_the_time_constant(figures):
    held_error, tau = hand()
    settle = tau * math.log(1 / 0.0005) * 1e9
    assert figures["settle_ns"][0] == pytest.approx(settle, rel=0.15)


def test_inputs_rest_at_vicm_in_the_hold(figures):
    assert figures["vx_pos_v"][0] == pytest.approx(VICM, abs=0.005)
    assert figures["vx_neg_v"][0] == pytest.approx(VICM, abs=0.005)


def test_each_edge_starts_from_reset(figures):
    # the loop is open from the end of the reset to the hold start, so the output drifts by a few tens of mV
    assert abs(figures["reset_pos_mv"][0]) < 25
    assert abs(figures["reset_neg_mv"][0]) < 25


# switches

SWITCHES = BENCH[BENCH.index(".subckt sh_boot in"):BENCH.index(".control")]
PHASE = 43e-9


def switch_deck(switch, vin, vdd, step):
    """One switch of the bench turned on into Cs, then its input stepped once the gate is up."""
    return f"""switch time constant
.include corner.spice
.param vdd={vdd!r}
{SWITCHES}
vsup vdd 0 {vdd!r}
vgnd vss 0 0
vin in 0 pwl(0 {vin!r} 20n {vin!r} 20.01n {vin + step!r})
vck clk 0 pulse(0 {vdd!r} 5n 0.2n 0.2n 100n 200n)
vckb clkb 0 pulse({vdd!r} 0 5n 0.2n 0.2n 100n 200n)
xs in out clk clkb vdd vss {switch}
cs out 0 1p
.control
tran 1p 30n
meas tran crossing when v(out)={vin + step * (1 - math.exp(-1))!r} from=20n
let tau_ns = (crossing - 20n) * 1e9
print tau_ns
.endc
.end
"""


@pytest.mark.parametrize("name", ["tt", "ss_m40_1v08"])
def test_each_switch_charges_cs_within_a_tenth_of_the_phase(tmp_path, name):
    """Ron times Cs of the input and flip-around switches, settled to 0.05 % in a tenth of a 43 ns phase."""
    at = corner(name)
    jobs = []
    for switch in ("sh_boot_in", "sh_boot_out"):
        for vin in (0.04, at.vdd / 2, at.vdd - 0.04):
            step = -0.05 if vin > at.vdd / 4 else 0.05
            files = (("corner.spice", ngspice.header(at.process, at.temp)),)
            jobs.append(ngspice.Job(switch_deck(switch, vin, at.vdd, step), name, files=files, expect=("tau_ns",),
                                    name=f"{switch}_{vin:.2f}.sp"))
    results = ngspice.run_all(jobs, tmp_path, workers=2)
    limit = PHASE / 10 / math.log(1 / 0.0005) * 1e9
    for job, result in zip(jobs, results):
        assert 0 < result.figures["tau_ns"][0] < limit, job.name
