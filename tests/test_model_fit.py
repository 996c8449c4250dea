import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

SOURCES = [ROOT / "model" / "hoswake.sv", ROOT / "model" / "hoswake_harness.sv",
           ROOT / "rtl" / "pgood_ctrl.sv"]

US = 1e-6
NS = 1e-9

# rise from 1 us with tau 1 us, enable at 0.5 us. The 1 us mean ending at m is
# 1 - (e - 1) exp(-(m - 1 us) / tau), within 3 % of 1 from
# m = 1 us + ln((e - 1) / 0.03) us = 5.0479 us
EXPONENTIAL_WAKE = 4.5479 * US

TYPICAL = dict(
    F_OSC_LO=41.34e6, F_OSC_HI=78.56e6,
    ISAT_LO=34.61e-6, ISAT_HI=126.9e-6,
    VOC_LO=1.119, VOC_HI=1.537,
    ROUT_LO=5.69e3, ROUT_HI=4.77e3,
    IQ_LO=1.03e-6, IQ_HI=1.03e-6,
    V_TRIP_LO=1.0007, V_TRIP_HI=1.0007,
    V_HYST_LO=11.7e-3, V_HYST_HI=11.7e-3,
    DELAY_RISE_LO=43e-9, DELAY_RISE_HI=43e-9,
    DELAY_FALL_LO=89e-9, DELAY_FALL_HI=89e-9,
    T_START_LO=0.3e-6, T_START_HI=0.3e-6,
    T_HOLD_LO=0.3e-6, T_HOLD_HI=0.3e-6,
    T_SOFT_LO=0.2e-6, T_SOFT_HI=0.1e-6,
    V_LOCKOUT=0.65, C_OUT=100e-12,
)


def exponential(times):
    return np.where(times < 1 * US, 0.0, 1.0 - np.exp(-(times - 1 * US) / US))


def record(pgood_low=()):
    t = np.arange(0, 30001) * NS
    pgood = np.ones_like(t)
    for start, stop in pgood_low:
        pgood[(t >= start) & (t < stop)] = 0.0
    return t, exponential(t), pgood


# wake-up definition

def test_exponential_known_answer():
    t, vout, pgood = record()
    assert fit.wake_time(t, vout, pgood, 0.5 * US) == pytest.approx(EXPONENTIAL_WAKE, abs=3 * NS)


def test_uneven_record_in_volts():
    steps = np.tile([0.6 * NS, 1.4 * NS], 15000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    pgood = np.full_like(t, 1.2)
    assert fit.wake_time(t, exponential(t), pgood, 0.5 * US) == \
        pytest.approx(EXPONENTIAL_WAKE, abs=3 * NS)


def test_final_value_sets_the_band():
    t, vout, pgood = record()
    assert fit.wake_time(t, 0.5 * vout, pgood, 0.5 * US) == \
        pytest.approx(EXPONENTIAL_WAKE, abs=3 * NS)


def test_late_pgood_sets_answer():
    t, vout, pgood = record(pgood_low=[(0, 7 * US)])
    assert fit.wake_time(t, vout, pgood, 0.5 * US) == pytest.approx(6.5 * US, abs=2 * NS)


def test_pgood_drop_moves_answer():
    t, vout, pgood = record(pgood_low=[(0, 2 * US), (10 * US, 10.2 * US)])
    assert fit.wake_time(t, vout, pgood, 0.5 * US) == pytest.approx(9.7 * US, abs=2 * NS)


def test_dip_seen_through_trailing_window():
    # a 10 % dip over 12.0 to 12.5 us holds the mean under 0.97 until 13.2 us
    t, vout, pgood = record()
    vout[(t >= 12 * US) & (t < 12.5 * US)] *= 0.9
    assert fit.wake_time(t, vout, pgood, 0.5 * US) == pytest.approx(12.7 * US, abs=3 * NS)


def test_record_ending_unsettled():
    t, vout, pgood = record(pgood_low=[(29 * US, 31 * US)])
    assert fit.wake_time(t, vout, pgood, 0.5 * US) is None


def test_pgood_never_high():
    t, vout, pgood = record(pgood_low=[(0, 31 * US)])
    assert fit.wake_time(t, vout, pgood, 0.5 * US) is None


def garbled(kind):
    t, vout, pgood = record()
    if kind == "short column":
        vout = vout[:-1]
    elif kind == "short pgood":
        pgood = pgood[1:]
    elif kind == "repeated time":
        t = t.copy()
        t[100] = t[99]
    elif kind == "time backwards":
        t = t[::-1]
    elif kind == "shorter than window":
        t, vout, pgood = t[:900], vout[:900], pgood[:900]
    elif kind == "nan":
        vout = vout.copy()
        vout[5000] = math.nan
    elif kind == "inf":
        pgood = pgood.copy()
        pgood[7] = math.inf
    return t, vout, pgood


@pytest.mark.parametrize("kind", ["short column", "short pgood", "repeated time",
                                  "time backwards", "shorter than window", "nan", "inf"])
def test_garbled_record_fails(kind):
    with pytest.raises(ValueError):
        fit.wake_time(*garbled(kind), 0.5 * US)


def test_enable_not_finite_fails():
    with pytest.raises(ValueError):
        fit.wake_time(*record(), math.nan)


# peak

def test_peak_known_answer():
    # 1 + 0.05 sin(2 pi t / 2 us) peaks at 0.5 us
    t = np.arange(0, 3001) * NS
    v = 1 + 0.05 * np.sin(2 * np.pi * t / (2 * US))
    assert fit.peak(t, v, 0, 3 * US) == pytest.approx(1.05, abs=1e-9)
    assert fit.peak(t, v, 1 * US, 2 * US) == pytest.approx(1.0, abs=1e-9)


def test_peak_picks_higher_in_either_order():
    t = np.arange(0, 5) * US
    assert fit.peak(t, [0.0, 1.02, 0.9, 1.04, 0.0], 0, 4 * US) == pytest.approx(1.04)
    assert fit.peak(t, [0.0, 1.04, 0.9, 1.02, 0.0], 0, 4 * US) == pytest.approx(1.04)


def test_peak_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0]) * US
    assert fit.peak(t, [0.0, 1.0, 0.0], 0, 0.25 * US) == pytest.approx(0.25)
    assert fit.peak(t, [0.0, 1.0, 0.0], 1.5 * US, 2 * US) == pytest.approx(0.5)


@pytest.mark.parametrize("t, v, start, stop", [
    ([0.0, 1e-6, 2e-6], [1.0, 1.1], 0, 2e-6),
    ([0.0, 1e-6, 2e-6], [1.0, math.nan, 1.0], 0, 2e-6),
    ([0.0, 1e-6, 2e-6], [1.0, "high", 1.0], 0, 2e-6),
    ([0.0, 2e-6, 1e-6], [1.0, 1.1, 1.0], 0, 2e-6),
    ([0.0], [1.0], 0, 0),
    ([0.0, 1e-6, 2e-6], [1.0, 1.1, 1.0], 0, 3e-6),
    ([0.0, 1e-6, 2e-6], [1.0, 1.1, 1.0], 1.5e-6, 0.5e-6),
    ([0.0, 1e-6, 2e-6], [1.0, 1.1, 1.0], None, 2e-6),
])
def test_peak_rejects(t, v, start, stop):
    with pytest.raises(ValueError):
        fit.peak(t, v, start, stop)


# pump fit

def knee_pump(v):
    # 60 uA flat up to its knee at 0.8 V, then 10 kOhm down to 1.4 V
    return max(0.0, min(60e-6, (1.4 - v) / 10e3))


def test_pump_fit_recovers_knee():
    held = {level: knee_pump(level) for level in (0.5, 0.8, 0.99)}
    result = fit.pump_fit(held, 1.4, (1.35, knee_pump(1.35)))
    assert result.isat == pytest.approx(60e-6)
    assert result.voc == pytest.approx(1.4)
    assert result.rout == pytest.approx(10e3)
    for level in (0.3, 0.5, 0.8, 0.9, 0.99, 1.2, 1.35, 1.4, 1.6):
        assert fit.pump_current(level, result) == pytest.approx(knee_pump(level), abs=1e-12)


def test_pump_fit_saturation_is_mean_of_low_holds():
    held = {0.5: 64e-6, 0.8: 56e-6, 0.99: 41e-6}
    assert fit.pump_fit(held, 1.4, (0.99, 41e-6)).isat == pytest.approx(60e-6)
    held = {0.5: 56e-6, 0.8: 64e-6, 0.99: 41e-6}
    assert fit.pump_fit(held, 1.4, (0.99, 41e-6)).isat == pytest.approx(60e-6)


def test_pump_current_never_negative():
    result = fit.PumpFit(isat=60e-6, voc=1.4, rout=10e3)
    assert fit.pump_current(1.5, result) == 0.0
    assert fit.pump_current(0.99, result) == pytest.approx(41e-6)


GOOD_HELD = {0.5: 60e-6, 0.8: 60e-6, 0.99: 41e-6}


@pytest.mark.parametrize("held, voc, near", [
    ({0.5: 60e-6, 0.99: 41e-6}, 1.4, (1.35, 5e-6)),
    ({0.5: 60e-6, 0.8: math.nan, 0.99: 41e-6}, 1.4, (1.35, 5e-6)),
    ({0.5: 60e-6, 0.8: 0.0, 0.99: 41e-6}, 1.4, (1.35, 5e-6)),
    ({0.5: 60e-6, 0.8: 60e-6, 0.99: -41e-6}, 1.4, (1.35, 5e-6)),
    (GOOD_HELD, math.inf, (1.35, 5e-6)),
    (GOOD_HELD, None, (1.35, 5e-6)),
    (GOOD_HELD, 1.4, (1.4, 5e-6)),
    (GOOD_HELD, 1.4, (1.45, 5e-6)),
    (GOOD_HELD, 1.4, (1.35, 0.0)),
    (GOOD_HELD, 1.4, (1.35, math.nan)),
    (GOOD_HELD, 1.4, (1.35,)),
    (GOOD_HELD, 1.4, None),
])
def test_pump_fit_rejects(held, voc, near):
    with pytest.raises(ValueError):
        fit.pump_fit(held, voc, near)


# agreement

def test_error_pct_either_side():
    assert fit.error_pct(6.6, 6.0) == pytest.approx(10.0)
    assert fit.error_pct(5.4, 6.0) == pytest.approx(10.0)
    assert fit.error_pct(6.0, 6.6) == pytest.approx(9.0909, abs=1e-4)


@pytest.mark.parametrize("model, circuit", [(1.0, 0.0), (1.0, -2.0), (math.nan, 1.0), (1.0, math.inf)])
def test_error_pct_rejects(model, circuit):
    with pytest.raises(ValueError):
        fit.error_pct(model, circuit)


def test_worst_in_either_order():
    assert fit.worst([2.0, 7.5]) == 7.5
    assert fit.worst([7.5, 2.0]) == 7.5
    assert fit.worst([1.0, 9.0, 3.0]) == 9.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], ["x"]])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        fit.worst(values)


# record files

def write(tmp_path, text):
    path = tmp_path / "wake.txt"
    path.write_text(text)
    return path


def test_read_wake_columns(tmp_path):
    t, vout, pgood = fit.read_wake(write(tmp_path, "0 0 0\n1e-9 0.5 0\n\n2e-9 1.0 1\n"))
    assert list(t) == [0.0, 1e-9, 2e-9]
    assert list(vout) == [0.0, 0.5, 1.0]
    assert list(pgood) == [0.0, 0.0, 1.0]


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("0 0 0\n", "fewer than two"),
    ("0 0 0\n1e-9 0.5\n", "2 fields"),
    ("0 0 0\n1e-9 0.5 0 1\n", "4 fields"),
    ("0 0 0\n1e-9 0.5 x\n", "not a number"),
    ("0 0 0\n1e-9 nan 0\n", "not finite"),
    ("0 0 0\n1e-9 0.5 0\n1e-9 0.6 0\n", "does not increase"),
    ("1e-9 0 0\n0 0.5 0\n", "does not increase"),
])
def test_read_wake_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        fit.read_wake(write(tmp_path, text))


def test_read_wake_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        fit.read_wake(tmp_path / "absent.txt")


# parameter include

def test_params_include_names():
    text = fit.params_include(TYPICAL)
    assert text.startswith("`define HOSWAKE_PARAMS \\\n")
    for name in fit.PARAMETERS:
        assert f".{name}(" in text


@pytest.mark.parametrize("change", [
    {"F_OSC_MID": 1.0},
    {"C_OUT": math.nan},
    {"ISAT_LO": "weak"},
])
def test_params_include_rejects(change):
    with pytest.raises(ValueError):
        fit.params_include({**TYPICAL, **change})


def test_params_include_needs_every_name():
    values = dict(TYPICAL)
    del values["T_START_HI"]
    with pytest.raises(ValueError, match="T_START_HI"):
        fit.params_include(values)


# model in icarus

def simulate(folder, include, *plusargs, testbench="wakeup_tb"):
    image = folder / f"{testbench}.vvp"
    sources = [*SOURCES, ROOT / "model" / f"{testbench}.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(include), "-o", str(image),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                          capture_output=True, text=True)


def wake_record(folder, include):
    result = simulate(folder, include, "+vin=0.65", "+iload=5e-6", "+stop=22e-6",
                      f"+out={folder / 'wake.txt'}")
    assert result.returncode == 0, result.stdout + result.stderr
    return fit.read_wake(folder / "wake.txt")


@pytest.fixture(scope="module")
def typical_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    (folder / "hoswake_params.svh").write_text(fit.params_include(TYPICAL))
    return wake_record(folder, folder)


def test_model_regulates(typical_record):
    t, vout, pgood = typical_record
    assert len(t) == 22001
    assert t[-1] == pytest.approx(22e-6)
    assert not pgood[t < 1 * US].any()
    assert pgood[-1] == 1

    late = t > 12 * US
    assert vout[late].mean() == pytest.approx(1.0, abs=0.02)
    assert vout[late].min() > 0.95
    assert vout[late].max() < 1.05


def test_model_start_slope(typical_record):
    # flat pump current at 0.65 V: (34.61 - 5 - 1.03) uA / 100 pF = 0.2858 V/us
    t, vout, pgood = typical_record
    rise = np.interp(2 * US, t, vout) - np.interp(1 * US, t, vout)
    assert rise == pytest.approx(0.2858, rel=0.005)


def test_model_wakes_in_time(typical_record):
    t_wake = fit.wake_time(*typical_record, 100 * NS)
    assert t_wake is not None
    assert 3 * US < t_wake < 10 * US


def test_generated_include_is_used(tmp_path, typical_record):
    (tmp_path / "hoswake_params.svh").write_text(
        fit.params_include({**TYPICAL, "ISAT_LO": TYPICAL["ISAT_LO"] / 2}))
    weak = fit.wake_time(*wake_record(tmp_path, tmp_path), 100 * NS)
    assert weak is not None
    assert weak > fit.wake_time(*typical_record, 100 * NS) + 2 * US


def test_missing_plusarg_fails(tmp_path):
    result = simulate(tmp_path, ROOT / "model", "+vin=0.65", "+iload=5e-6", "+stop=22e-6")
    assert result.returncode != 0
    assert "+out=PATH is missing" in result.stdout + result.stderr
    assert not (tmp_path / "wake.txt").exists()


def test_committed_typical_parameters_regulate(tmp_path):
    t, vout, pgood = wake_record(tmp_path, ROOT / "model")
    assert pgood[-1] == 1
    assert vout[t > 12 * US].mean() == pytest.approx(1.0, abs=0.02)


# start hold

def enable_record(folder, charged):
    (folder / "hoswake_params.svh").write_text(fit.params_include(TYPICAL))
    result = simulate(folder, folder, f"+charged={charged}", "+vin=0.9", "+iload=0",
                      f"+out={folder / 'enable.txt'}", testbench="enable_tb")
    assert result.returncode == 0, result.stdout + result.stderr
    return fit.read_wake(folder / "enable.txt")


def test_ring_waits_out_hold_above_lockout(tmp_path):
    # EN falls at 2 us for 2 us at 5 uA and rises at 4 us on about 0.9 V, the hold is 0.3 us
    t, vout, en = enable_record(tmp_path, 1)
    start = np.interp(4.0 * US, t, vout)
    assert 0.8 < start < 0.95
    held = (t > 4.0 * US) & (t < 4.29 * US)
    assert vout[held].max() <= start
    assert np.interp(4.4 * US, t, vout) > start + 0.05
    assert fit.peak(t, vout, 4.0 * US, 7.0 * US) > TYPICAL["V_TRIP_HI"]


def test_ring_runs_to_lockout_then_waits_for_hold_from_en(tmp_path):
    # EN rises at 0.1 us on 0.55 V, the ring stops at the lockout until 0.3 us after EN
    t, vout, en = enable_record(tmp_path, 0)
    reached = t[np.argmax(vout >= TYPICAL["V_LOCKOUT"])]
    assert 0.1 * US < reached < 0.3 * US
    waiting = (t > reached + 20 * NS) & (t < 0.39 * US)
    assert vout[waiting].max() < TYPICAL["V_LOCKOUT"] + 0.02
    assert np.interp(0.5 * US, t, vout) > TYPICAL["V_LOCKOUT"] + 0.05
    assert fit.peak(t, vout, 0.1 * US, 3.1 * US) > TYPICAL["V_TRIP_HI"]
