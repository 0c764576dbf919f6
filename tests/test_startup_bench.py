"""The start-up bench's last-period figures and started on known waveforms, with the bench's own lines."""

import re
from pathlib import Path

import pytest

from serac_miller import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = (ROOT / "benches" / "startup.sp").read_text()
CASE = (Path(__file__).parent / "cases" / "startup_lines.sp").read_text()
FIRST, LAST = "* supply current and cm errors over the last clock period", "* elapsed time since ngspice started"


def bench_lines():
    start, end = BENCH.index(FIRST), BENCH.index(LAST)
    assert start < end
    return BENCH[start:end]


def start_up_run():
    runs = re.findall(r"^tran .*$", BENCH, re.M)
    assert len(runs) == 2
    return runs[1]


def run(folder, h1=0.010, h2=0.008, ilast=1.0e-3, idd_op=1.0, device=1.3):
    """Figures and log of the bench's lines; idd_op and device None leave their variables unset."""
    given = "".join(f"set {name} = {value}\n" for name, value in (("idd_op", idd_op), ("device_voltage_v", device)) if value is not None)
    text = CASE.replace("xdut 0 holder", f".param h1={h1!r} h2={h2!r} ilast={ilast!r}\nxdut 0 holder")
    text = text.replace("* run\n", start_up_run() + "\n" + given).replace("* lines\n", bench_lines())
    job = ngspice.Job(text, "case", name="startup_lines.sp")
    try:
        figures = ngspice.run_all([job], folder, workers=1)[0].figures
    except ngspice.NgspiceError:
        figures = None
    (log,) = Path(folder).glob("*/run.out")
    return figures, log.read_text()


def test_last_period_figures(tmp_path):
    figures, _ = run(tmp_path)
    assert figures["cm1_error_mv"] == [pytest.approx(10.0, abs=1e-3)]
    assert figures["cm2_error_mv"] == [pytest.approx(8.0, abs=1e-3)]
    assert figures["idd_ma"] == [pytest.approx(1.0, rel=1e-4)]
    assert figures["started"] == [1]


@pytest.mark.parametrize("change, started", [
    ({"h1": 0.0249}, 1), ({"h1": 0.0251}, 0),
    ({"h2": 0.0199}, 1), ({"h2": 0.0201}, 0),
    ({"ilast": 1.099e-3}, 1), ({"ilast": 1.101e-3}, 0),
    ({"ilast": 0.901e-3}, 1), ({"ilast": 0.899e-3}, 0),
    ({"device": 1.799}, 1), ({"device": 1.801}, 0),
], ids=["cm1 inside", "cm1 past", "cm2 inside", "cm2 past", "current high inside", "current high past",
        "current low inside", "current low past", "rating inside", "rating past"])
def test_started_against_each_limit(tmp_path, change, started):
    figures, _ = run(tmp_path, **change)
    assert figures["started"] == [started]


def test_a_peak_before_the_last_period_is_left_out(tmp_path):
    # 100 mV of cm error and 5 mA until 23.5 us, outside the window
    figures, _ = run(tmp_path)
    assert figures["cm1_error_mv"][0] < 25 and figures["idd_ma"][0] < 1.1


@pytest.mark.parametrize("missing", ["idd_op", "device"])
def test_started_is_not_printed_without_the_reference_or_the_device_voltage(tmp_path, missing):
    figures, log = run(tmp_path, **{missing: None})
    assert figures is None
    assert re.search(r"^error: .* so started is not printed", log, re.M)
    assert not re.search(r"^started\s*=", log, re.M)
