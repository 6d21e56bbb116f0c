import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
LO_FREQ = 2.442e9
TARGET = 2.44e9


def run_post(folder, *arguments):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env["OPENBLAS_NUM_THREADS"] = "1"
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "benches/post.py", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(run):
    assert run.returncode == 0, run.stderr
    assert all(line.startswith("note: ") for line in run.stderr.splitlines()), run.stderr
    values = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        assert name not in values, f"{name} printed twice"
        values[name] = float(value)
    return values


def failed(run):
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == ""
    assert run.stderr.splitlines()[-1].startswith("post.py ")
    return run.stderr


# WRDATA LAYOUT

def write_wrdata(path, columns):
    """One line per point, every value as ngspice prints it."""
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        for row in rows:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def write_sweep(path, freq, values):
    values = np.asarray(values, dtype=complex)
    write_wrdata(path, [freq, values.real, values.imag])


def write_record(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    write_wrdata(path, columns)


# TRIM

TANK_SWEEP = np.linspace(2.1e9, 2.8e9, 351)
TANK_L = 6.8e-9
TANK_R = 1.0e3


def tank_impedance(freq, resonance):
    omega = 2 * np.pi * freq
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * TANK_L)
    return 1 / (1 / TANK_R + 1 / (1j * omega * TANK_L) + 1j * omega * capacitance)


def write_tanks(folder, resonances_ghz, load_ghz=2.47):
    for code, resonance in enumerate(resonances_ghz):
        write_sweep(folder / f"tank_code{code}", TANK_SWEEP,
                    tank_impedance(TANK_SWEEP, resonance * 1e9))
    write_sweep(folder / "load_tank", TANK_SWEEP, tank_impedance(TANK_SWEEP, load_ghz * 1e9))


TYPICAL_TANKS = [2.60, 2.55, 2.50, 2.46, 2.41, 2.37, 2.33, 2.29]
LOW_TANKS = [2.70, 2.65, 2.60, 2.55, 2.50, 2.435, 2.39, 2.34]


@pytest.mark.parametrize("resonances, code", [(TYPICAL_TANKS, 3), (LOW_TANKS, 5)])
def test_trim_picks_nearest_code(tmp_path, resonances, code):
    write_tanks(tmp_path, resonances)
    values = figures(run_post(tmp_path, "trim"))

    expected = {f"res_code{each}_ghz": resonance for each, resonance in enumerate(resonances)}
    expected["codes_outside_sweep"] = 0
    expected["trim_code"] = code
    expected["res_error_pct"] = abs(resonances[code] * 1e9 - TARGET) / TARGET * 100
    expected["untrimmed_error_pct"] = abs(resonances[4] * 1e9 - TARGET) / TARGET * 100
    expected["load_res_ghz"] = 2.47
    expected["load_error_pct"] = (2.47e9 - TARGET) / TARGET * 100
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-5, abs=1e-4), name


def test_trim_known_errors(tmp_path):
    write_tanks(tmp_path, TYPICAL_TANKS)
    values = figures(run_post(tmp_path, "trim"))

    # 2.46 GHz after trim, 2.41 GHz at code 4
    assert values["res_error_pct"] == pytest.approx(0.8197, abs=2e-4)
    assert values["untrimmed_error_pct"] == pytest.approx(1.2295, abs=2e-4)


@pytest.mark.parametrize("load_ghz, error_pct", [(2.47, 1.2295), (2.41, -1.2295)])
def test_trim_load_tank_error_keeps_its_sign(tmp_path, load_ghz, error_pct):
    write_tanks(tmp_path, TYPICAL_TANKS, load_ghz)
    values = figures(run_post(tmp_path, "trim"))
    assert values["load_res_ghz"] == pytest.approx(load_ghz, rel=1e-4)
    assert values["load_error_pct"] == pytest.approx(error_pct, abs=0.01)


def test_trim_missing_load_tank(tmp_path):
    write_tanks(tmp_path, TYPICAL_TANKS)
    (tmp_path / "load_tank").unlink()
    assert "load_tank" in failed(run_post(tmp_path, "trim"))


def test_trim_missing_code(tmp_path):
    write_tanks(tmp_path, TYPICAL_TANKS)
    (tmp_path / "tank_code6").unlink()
    assert "tank_code6" in failed(run_post(tmp_path, "trim"))


def test_trim_garbled_code(tmp_path):
    write_tanks(tmp_path, TYPICAL_TANKS)
    impedance = tank_impedance(TANK_SWEEP, 2.41e9)
    write_wrdata(tmp_path / "tank_code4", [TANK_SWEEP, impedance.real])
    assert "tank_code4" in failed(run_post(tmp_path, "trim"))


@pytest.mark.parametrize("outside", [0, 7])
def test_trim_code_outside_sweep_left_out(tmp_path, outside):
    resonances = list(TYPICAL_TANKS)
    resonances[outside] = 2.05 if outside == 7 else 2.85
    write_tanks(tmp_path, resonances)
    run = run_post(tmp_path, "trim")
    assert run.stderr == f"note: tank code {outside} has no resonance inside the sweep\n"
    values = figures(run)
    assert f"res_code{outside}_ghz" not in values
    assert values["codes_outside_sweep"] == 1
    assert values["trim_code"] == 3
    assert values["res_error_pct"] == pytest.approx(0.8197, abs=2e-4)


def test_trim_nearest_code_outside_sweep(tmp_path):
    # The code nearest the target would be code 3, but it has no resonance.
    resonances = list(TYPICAL_TANKS)
    write_tanks(tmp_path, resonances)
    write_sweep(tmp_path / "tank_code3", TANK_SWEEP, tank_impedance(TANK_SWEEP, 2.95e9))
    values = figures(run_post(tmp_path, "trim"))
    assert values["trim_code"] == 4
    assert values["codes_outside_sweep"] == 1


def test_trim_untrimmed_code_outside_sweep(tmp_path):
    resonances = list(TYPICAL_TANKS)
    resonances[4] = 2.05
    write_tanks(tmp_path, resonances)
    assert "untrimmed" in failed(run_post(tmp_path, "trim"))


def test_trim_no_code_inside_sweep(tmp_path):
    write_tanks(tmp_path, [2.05] * 8)
    assert "no code" in failed(run_post(tmp_path, "trim"))


# INPUT MATCH

BAND_SWEEP = np.linspace(2.40e9, 2.48e9, 41)


def reflection(freq, worst_db, peak_freq, turns):
    """Reflection whose magnitude peaks at worst_db at a sweep point, with its phase turning."""
    level_db = worst_db - 6.0 * ((freq - peak_freq) / 80e6) ** 2
    phase = 2 * np.pi * turns * (freq - freq[0]) / (freq[-1] - freq[0])
    return 10 ** (level_db / 20) * np.exp(1j * phase)


def write_match(folder, worst_db, sweep=BAND_SWEEP):
    for code, value in enumerate(worst_db):
        peak = sweep[(7 * code) % len(sweep)]
        write_sweep(folder / f"s11_code{code}", sweep,
                    reflection(sweep, value, peak, 0.6 + 0.1 * code))


MATCH_WORST_FIRST = [-8.7, -14.2, -12.9, -11.5, -10.8, -11.9, -13.1, -12.4]


@pytest.mark.parametrize("worst_db, code", [(MATCH_WORST_FIRST, 0),
                                            (MATCH_WORST_FIRST[::-1], 7)])
def test_s11_worst_code(tmp_path, worst_db, code):
    write_match(tmp_path, worst_db)
    values = figures(run_post(tmp_path, "s11"))

    expected = {f"s11_code{each}_db": value for each, value in enumerate(worst_db)}
    expected["s11_worst_code"] = code
    expected["s11_max_db"] = -8.7
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name


@pytest.mark.parametrize("start, stop", [(2.41e9, 2.48e9), (2.40e9, 2.47e9)])
def test_s11_sweep_short_of_band(tmp_path, start, stop):
    write_match(tmp_path, MATCH_WORST_FIRST)
    short = np.linspace(start, stop, 41)
    write_sweep(tmp_path / "s11_code5", short, reflection(short, -11.9, short[3], 0.5))
    assert "band" in failed(run_post(tmp_path, "s11"))


def test_s11_missing_code(tmp_path):
    write_match(tmp_path, MATCH_WORST_FIRST)
    (tmp_path / "s11_code0").unlink()
    assert "s11_code0" in failed(run_post(tmp_path, "s11"))


# SUPPLY

SUPPLY_TIME = np.linspace(0, 210e-9, 42001)


def supply_current(mean, ripple, start_up):
    """Mean plus LO-rate ripple, with a start-up tail that is gone by 100 ns."""
    phase = 2 * np.pi * LO_FREQ * SUPPLY_TIME
    return (mean + ripple * np.sin(phase + 2.0) + 0.3 * ripple * np.cos(2 * phase)
            + start_up * np.exp(-SUPPLY_TIME / 4e-9))


def test_idd_mean(tmp_path):
    write_record(tmp_path / "supply", SUPPLY_TIME, supply_current(1.83e-3, 0.9e-3, 6e-3))
    write_record(tmp_path / "if_levels", SUPPLY_TIME, np.full(SUPPLY_TIME.size, 0.9),
                 np.full(SUPPLY_TIME.size, 0.9))
    assert figures(run_post(tmp_path, "idd"))["idd_ma"] == pytest.approx(1.83, rel=1e-4)


def test_pd_mean(tmp_path):
    write_record(tmp_path / "supply", SUPPLY_TIME, supply_current(0.74e-6, 0.5e-6, 40e-6))
    assert figures(run_post(tmp_path, "pd")) == {"ipd_ua": pytest.approx(0.74, rel=1e-4)}


@pytest.mark.parametrize("bench", ["idd", "pd"])
def test_supply_garbled(tmp_path, bench):
    current = supply_current(1.83e-3, 0.9e-3, 0)
    write_wrdata(tmp_path / "supply", [SUPPLY_TIME, current, SUPPLY_TIME])
    failed(run_post(tmp_path, bench))


def test_idd_reads_its_own_window(tmp_path):
    # The idd deck stops at 91 ns, and a later change of current is not read.
    current = supply_current(1.83e-3, 0.9e-3, 6e-3) + np.where(SUPPLY_TIME > 91e-9, 0.5e-3, 0)
    inside = SUPPLY_TIME <= 91e-9
    write_record(tmp_path / "supply", SUPPLY_TIME[inside], current[inside])
    write_record(tmp_path / "if_levels", SUPPLY_TIME[inside], np.full(inside.sum(), 0.9),
                 np.full(inside.sum(), 0.9))
    assert figures(run_post(tmp_path, "idd"))["idd_ma"] == pytest.approx(1.83, rel=1e-4)


def test_pd_reads_from_100ns(tmp_path):
    current = supply_current(0.74e-6, 0.5e-6, 40e-6) + np.where(SUPPLY_TIME < 99e-9, 3e-6, 0)
    write_record(tmp_path / "supply", SUPPLY_TIME, current)
    assert figures(run_post(tmp_path, "pd")) == {"ipd_ua": pytest.approx(0.74, rel=1e-4)}


@pytest.mark.parametrize("bench, stop", [("idd", 90e-9), ("pd", 180e-9)])
def test_supply_record_too_short(tmp_path, bench, stop):
    inside = SUPPLY_TIME <= stop
    current = supply_current(1.83e-3, 0.9e-3, 0)
    write_record(tmp_path / "supply", SUPPLY_TIME[inside], current[inside])
    write_record(tmp_path / "if_levels", SUPPLY_TIME, np.full(SUPPLY_TIME.size, 0.9),
                 np.full(SUPPLY_TIME.size, 0.9))
    assert "outside the record" in failed(run_post(tmp_path, bench))


@pytest.mark.parametrize("bench", ["idd", "pd"])
def test_supply_missing(tmp_path, bench):
    assert "supply" in failed(run_post(tmp_path, bench))


# ENABLE

EDGE = 100e-9
ENABLE_TIME = np.linspace(0, 3.1e-6, 1551)


def first_order(time, before, after, tau):
    elapsed = np.clip(time - EDGE, 0, None)
    return after + (before - after) * np.exp(-elapsed / tau)


def final_mean(before, after, tau, window=0.5e-6):
    """Mean of first_order over the last window of the record."""
    stop = ENABLE_TIME[-1] - EDGE
    start = stop - window
    decay = tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / window
    return after + (before - after) * decay


def test_enable_settling_and_gate(tmp_path):
    before, after, tau = 0.9e-6, 1.85e-3, 0.28e-6
    gate_before, gate_after, gate_tau = 0.0, 0.62, 0.35e-6
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, before, after, tau),
                 first_order(ENABLE_TIME, gate_before, gate_after, gate_tau))
    values = figures(run_post(tmp_path, "enable"))

    # last exit from 2% below the final mean, then the gate 1.2 us after the edge
    final = final_mean(before, after, tau)
    settle = tau * math.log((after - before) / (after - 0.98 * final))
    gate = gate_after + (gate_before - gate_after) * math.exp(-1.2e-6 / gate_tau)
    gate_error = gate - final_mean(gate_before, gate_after, gate_tau)
    assert settle == pytest.approx(tau * math.log(50), rel=0.01)
    assert gate_error == pytest.approx(-20.0e-3, rel=0.02)
    assert values == {"settle_us": pytest.approx(settle * 1e6, rel=1e-4),
                      "m1_gate_error_mv": pytest.approx(gate_error * 1e3, rel=1e-3),
                      "final_ma": pytest.approx(final * 1e3, rel=1e-4)}


def test_enable_falling_current(tmp_path):
    # current that overshoots at enable and decays to its final value from above
    before, after, tau = 4.0e-3, 1.85e-3, 0.2e-6
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, before, after, tau),
                 first_order(ENABLE_TIME, 0.0, 0.62, 0.35e-6))
    values = figures(run_post(tmp_path, "enable"))

    final = final_mean(before, after, tau)
    settle = tau * math.log((before - after) / (1.02 * final - after))
    assert values["settle_us"] == pytest.approx(settle * 1e6, rel=1e-4)


def test_enable_final_current(tmp_path):
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, 0.9e-6, 1.37e-3, 0.2e-6),
                 first_order(ENABLE_TIME, 0.0, 0.62, 0.35e-6))
    values = figures(run_post(tmp_path, "enable"))
    assert values["final_ma"] == pytest.approx(1.37, rel=1e-4)


def test_enable_stack_never_started(tmp_path):
    # Settled at once, but at the power-down current, so final_ma fails its 1.2 mA row.
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, 0.9e-6, 1.1e-6, 0.05e-6),
                 np.full(ENABLE_TIME.size, 0.0))
    values = figures(run_post(tmp_path, "enable"))
    assert values["settle_us"] < 0.2
    assert values["final_ma"] == pytest.approx(1.1e-3, rel=1e-3)


def test_enable_missing(tmp_path):
    assert "supply" in failed(run_post(tmp_path, "enable"))


def test_enable_garbled(tmp_path):
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, 0.9e-6, 1.85e-3, 0.28e-6),
                 first_order(ENABLE_TIME, 0.0, 0.62, 0.35e-6))
    lines = (tmp_path / "supply").read_text().splitlines()
    lines[-3] = lines[-3].replace("e-0", "nan", 1)
    (tmp_path / "supply").write_text("\n".join(lines) + "\n")
    assert "supply" in failed(run_post(tmp_path, "enable"))


def test_enable_not_settled(tmp_path):
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, 0.9e-6, 1.85e-3, 2e-6),
                 first_order(ENABLE_TIME, 0.0, 0.62, 0.35e-6))
    assert "not settled" in failed(run_post(tmp_path, "enable"))


def test_enable_without_gate(tmp_path):
    write_record(tmp_path / "supply", ENABLE_TIME,
                 first_order(ENABLE_TIME, 0.9e-6, 1.85e-3, 0.28e-6))
    failed(run_post(tmp_path, "enable"))


# NOISE

EMF = 2 * math.sqrt(2 * 1e-7 * 50)
SOURCE_PSD = 4 * BOLTZMANN * 290.0 * 50.0


def write_noise(folder, nf_db, if_share, gain=3.0 - 4.0j, if_amplitude=0.05):
    """Noise files for a known NF, with the IF stage adding if_share to the noise factor."""
    gain_sq = abs(gain) ** 2
    rf_density = math.sqrt((10 ** (nf_db / 10) - 1) * SOURCE_PSD * gain_sq)
    conversion_sq = (if_amplitude / EMF) ** 2
    if_density = math.sqrt(if_share * SOURCE_PSD * conversion_sq)

    write_wrdata(folder / "rf_noise", [[LO_FREQ], [rf_density]])
    write_sweep(folder / "rf_gain", np.array([LO_FREQ]), [gain])
    write_wrdata(folder / "if_noise", [[2e6], [if_density]])

    # tone settling in over the first 50 ns, with DC and LO feedthrough
    time = np.linspace(0, 150e-9, 30001)
    envelope = 1 - np.exp(-time / 5e-9)
    wave = (if_amplitude * envelope * np.sin(2 * np.pi * 20e6 * time + 1.1) + 0.012
            + 0.004 * np.sin(2 * np.pi * LO_FREQ * time))
    write_record(folder / "if_wave", time, wave)


def test_noise_figures(tmp_path):
    write_noise(tmp_path, 3.0, 2.0)
    values = figures(run_post(tmp_path, "noise"))
    total = 10 * math.log10(10 ** 0.3 + 2.0)
    assert total == pytest.approx(6.015, abs=1e-3)
    assert values == {"nf_db": pytest.approx(3.0, abs=2e-3),
                      "nf_total_est_db": pytest.approx(total, abs=2e-3)}


def test_noise_small_if_share(tmp_path):
    write_noise(tmp_path, 4.5, 0.1, gain=0.8 + 2.5j, if_amplitude=0.02)
    values = figures(run_post(tmp_path, "noise"))
    assert values["nf_db"] == pytest.approx(4.5, abs=2e-3)
    assert values["nf_total_est_db"] == pytest.approx(
        10 * math.log10(10 ** 0.45 + 0.1), abs=2e-3)


@pytest.mark.parametrize("name", ["rf_noise", "rf_gain", "if_noise", "if_wave"])
def test_noise_missing_file(tmp_path, name):
    write_noise(tmp_path, 3.0, 2.0)
    (tmp_path / name).unlink()
    assert name in failed(run_post(tmp_path, "noise"))


def test_noise_gain_not_complex(tmp_path):
    write_noise(tmp_path, 3.0, 2.0)
    write_wrdata(tmp_path / "rf_gain", [[LO_FREQ], [5.0]])
    assert "rf_gain" in failed(run_post(tmp_path, "noise"))


def test_noise_wave_too_short(tmp_path):
    write_noise(tmp_path, 3.0, 2.0)
    time = np.linspace(0, 120e-9, 24001)
    write_record(tmp_path / "if_wave", time, 0.05 * np.sin(2 * np.pi * 20e6 * time))
    failed(run_post(tmp_path, "noise"))


# ARGUMENTS AND RUN FOLDER

@pytest.mark.parametrize("arguments", [(), ("gain",), ("trim", "s11")])
def test_wrong_argument(tmp_path, arguments):
    run = run_post(tmp_path, *arguments)
    assert run.returncode == 2
    assert run.stdout == ""
    assert "usage" in run.stderr


def test_no_run_folder():
    run = run_post(None, "idd")
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr


def test_run_folder_absent(tmp_path):
    run = run_post(tmp_path / "absent", "idd")
    assert run.returncode == 1
    assert "SIGNOFF_DIR" in run.stderr


# QUAD WITH THE LO ALONE

def write_quad(folder, floor_p, floor_n):
    """Two pairs whose currents dip to known floors where the LO drive crosses zero."""
    time = np.linspace(0, 60e-9, 60001)
    drive = 1.2 * np.sin(2 * np.pi * LO_FREQ * time)
    dip = np.abs(np.sin(2 * np.pi * LO_FREQ * time))
    pair_p = floor_p + 400e-6 * dip
    pair_n = floor_n + 400e-6 * dip
    write_record(folder / "quad", time, drive, -pair_p, -pair_p, -pair_n, -pair_n)


@pytest.mark.parametrize("floor_p, floor_n", [(30e-6, 80e-6), (80e-6, 30e-6)])
def test_quad_lo_lowest_crossing_current(tmp_path, floor_p, floor_n):
    write_quad(tmp_path, floor_p, floor_n)
    values = figures(run_post(tmp_path, "quad_lo"))
    assert values["quad_crossover_min_ua"] == pytest.approx(30.0, abs=0.5)
    assert values["quad_peak_ua"] == pytest.approx(480.0, abs=1.0)


def test_quad_lo_too_few_crossings(tmp_path):
    time = np.linspace(0, 60e-9, 601)
    drive = 0.3 + 0 * time
    write_record(tmp_path / "quad", time, drive, drive, drive, drive, drive)
    failed(run_post(tmp_path, "quad_lo"))


def test_quad_lo_missing(tmp_path):
    failed(run_post(tmp_path, "quad_lo"))


# VB_R LOOP

LOOP_SWEEP = np.logspace(3, 9, 241)  # the deck's sweep, 40 points a decade
LOOP_GAIN = 1800.0
LOOP_DOMINANT = 10e3  # Hz
LOOP_SECOND = 100e6  # Hz, two poles
PD_TIME = np.linspace(0, 6e-6, 6001)
IREP = 200e-6

# the deck's two supply ramps, each recorded 20 us past its end
FAST_END = 10e-6
SLOW_END = 1e-3
FAST_TIME = np.linspace(0, 30e-6, 6001)
SLOW_TIME = np.concatenate((np.linspace(0, 0.99e-3, 991),
                            np.linspace(0.99e-3, 1.02e-3, 6001)[1:]))
START_TAU = 1e-6
FAST_STARTUP = 2.5e-6
SLOW_STARTUP = 4e-6
TREF = 80e-3  # V across the temperature reference's resistor, running


def vb_r_loop(freq, sign=1.0):
    s = 1j * np.asarray(freq)
    return sign * LOOP_GAIN / ((1 + s / LOOP_DOMINANT) * (1 + s / LOOP_SECOND) ** 2)


def loop_lag_deg(freq):
    return math.degrees(math.atan(freq / LOOP_DOMINANT) + 2 * math.atan(freq / LOOP_SECOND))


def falling_root(function, low, high):
    """Where function goes from positive to negative, by bisection on log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return low


def vb_r_loop_figures():
    unity = falling_root(lambda freq: abs(vb_r_loop(freq)) - 1, 1e3, 1e9)
    crossing = falling_root(lambda freq: 180 - loop_lag_deg(freq), 1e3, 1e9)
    return {"pm_deg": 180 - loop_lag_deg(unity),
            "gm_db": -20 * math.log10(abs(vb_r_loop(crossing))),
            "unity_mhz": unity / 1e6,
            "gain_1k_db": 20 * math.log10(abs(vb_r_loop(1e3)))}


def rising(time, edge, tau, final=IREP):
    elapsed = np.clip(time - edge, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def rising_settle(time, edge, tau, window, final=IREP):
    """Last exit from 2 % below the mean over the record's last window."""
    stop = time[-1] - edge
    start = stop - window
    mean = final * (1 - tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / window)
    return -tau * math.log(1 - 0.98 * mean / final), mean


def starting(time, ramp_end, startup, final=IREP):
    """irep that enters 2 % below IREP startup after the ramp end, when final is IREP."""
    return rising(time, ramp_end + startup - START_TAU * math.log(50), START_TAU, final)


def write_bias_loop(folder, loop=None, fast=None, slow=None, enable=None, tref=None):
    if fast is None:
        fast = starting(FAST_TIME, FAST_END, FAST_STARTUP)
    if slow is None:
        slow = starting(SLOW_TIME, SLOW_END, SLOW_STARTUP)
    if enable is None:
        enable = rising(PD_TIME, 1e-6, 50e-9)
    tref = {"fast": TREF, "slow": TREF, "enable": TREF, **(tref or {})}
    write_sweep(folder / "loop_gain", LOOP_SWEEP, vb_r_loop(LOOP_SWEEP) if loop is None else loop)
    write_record(folder / "ramp", FAST_TIME, fast, 1.1e-3 * FAST_TIME / FAST_TIME[-1],
                 np.full(FAST_TIME.size, tref["fast"]))
    write_record(folder / "ramp_slow", SLOW_TIME, slow, 1.1e-3 * SLOW_TIME / SLOW_TIME[-1],
                 np.full(SLOW_TIME.size, tref["slow"]))
    write_record(folder / "enable", PD_TIME, enable, np.full(PD_TIME.size, 1.1e-3),
                 np.full(PD_TIME.size, tref["enable"]))
    (folder / "cells.spice").write_text((ROOT / "circuits" / "rxfe_bias.sp").read_text())
    (folder / "run.sp").write_text((ROOT / "benches" / "bias_loop.sp").read_text())


def test_bias_loop_figures(tmp_path):
    write_bias_loop(tmp_path)
    values = figures(run_post(tmp_path, "bias_loop"))
    expected = vb_r_loop_figures()
    enable_settle, enable_final = rising_settle(PD_TIME, 1e-6, 50e-9, 1e-6)
    assert expected["pm_deg"] == pytest.approx(70.2, abs=0.1)
    assert expected["gm_db"] == pytest.approx(20.9, abs=0.1)
    assert values == {"pm_deg": pytest.approx(expected["pm_deg"], abs=0.3),
                      "gm_db": pytest.approx(expected["gm_db"], abs=0.1),
                      "unity_mhz": pytest.approx(expected["unity_mhz"], rel=0.01),
                      "gain_1k_db": pytest.approx(expected["gain_1k_db"], abs=0.01),
                      "startup_fast_us": pytest.approx(2.5, rel=1e-3),
                      "startup_slow_us": pytest.approx(4.0, rel=1e-3),
                      "startup_us": pytest.approx(4.0, rel=1e-3),
                      "enable_settle_us": pytest.approx(enable_settle * 1e6, rel=1e-3),
                      "irep_ua": pytest.approx(enable_final * 1e6, rel=1e-6)}


@pytest.mark.parametrize("fast_startup, slow_startup", [(3e-6, 7e-6), (7e-6, 3e-6)])
def test_bias_loop_later_ramp(tmp_path, fast_startup, slow_startup):
    write_bias_loop(tmp_path, fast=starting(FAST_TIME, FAST_END, fast_startup),
                    slow=starting(SLOW_TIME, SLOW_END, slow_startup))
    values = figures(run_post(tmp_path, "bias_loop"))
    assert values["startup_fast_us"] == pytest.approx(fast_startup * 1e6, rel=1e-3)
    assert values["startup_slow_us"] == pytest.approx(slow_startup * 1e6, rel=1e-3)
    assert values["startup_us"] == pytest.approx(7.0, rel=1e-3)


def test_bias_loop_started_before_ramp_end(tmp_path):
    write_bias_loop(tmp_path, fast=starting(FAST_TIME, FAST_END, -2e-6),
                    slow=starting(SLOW_TIME, SLOW_END, -100e-6))
    values = figures(run_post(tmp_path, "bias_loop"))
    assert values["startup_fast_us"] == 0
    assert values["startup_slow_us"] == 0
    assert values["startup_us"] == 0


def test_bias_loop_startup_past_limit(tmp_path):
    # 12 us still fits before the last 5 us of the record, so it is printed as measured.
    write_bias_loop(tmp_path, fast=starting(FAST_TIME, FAST_END, 12e-6))
    values = figures(run_post(tmp_path, "bias_loop"))
    assert values["startup_fast_us"] == pytest.approx(12.0, rel=1e-3)
    assert values["startup_us"] == pytest.approx(12.0, rel=1e-3)


def test_bias_loop_startup_from_enable_value(tmp_path):
    # The ramp settles 1 % above the enable run and enters that run's band
    # 0.396 us before its own.
    write_bias_loop(tmp_path, fast=starting(FAST_TIME, FAST_END, 1e-6, final=1.01 * IREP))
    values = figures(run_post(tmp_path, "bias_loop"))
    early = START_TAU * (math.log(50) + math.log(1 - 0.98 / 1.01))
    assert early == pytest.approx(0.396e-6, abs=1e-9)
    assert values["startup_fast_us"] == pytest.approx((1e-6 - early) * 1e6, rel=1e-3)


def test_bias_loop_startup_from_above(tmp_path):
    # irep overshoots by half at the ramp end and falls back into the band.
    elapsed = np.clip(SLOW_TIME - SLOW_END, 0, None)
    overshoot = IREP * (1 + 0.5 * np.exp(-elapsed / START_TAU))
    write_bias_loop(tmp_path, slow=overshoot)
    values = figures(run_post(tmp_path, "bias_loop"))
    assert values["startup_slow_us"] == pytest.approx(START_TAU * math.log(25) * 1e6, rel=1e-3)
    assert values["startup_us"] == pytest.approx(START_TAU * math.log(25) * 1e6, rel=1e-3)


@pytest.mark.parametrize("record", ["fast", "slow"])
def test_bias_loop_dead_start(tmp_path, record):
    time = FAST_TIME if record == "fast" else SLOW_TIME
    leakage = 50e-9 + 5e-9 * np.sin(2 * np.pi * time / 3e-6)
    write_bias_loop(tmp_path, **{record: leakage})
    run = run_post(tmp_path, "bias_loop")
    values = figures(run)
    assert f"{record} supply ramp ends" in run.stderr
    assert values[f"startup_{record}_us"] == pytest.approx(20.0, rel=1e-6)
    assert values["startup_us"] == pytest.approx(20.0, rel=1e-6)


def test_bias_loop_dead_in_every_run(tmp_path):
    write_bias_loop(tmp_path, fast=np.full(FAST_TIME.size, 50e-9),
                    slow=np.full(SLOW_TIME.size, 50e-9), enable=np.full(PD_TIME.size, 50e-9))
    run = run_post(tmp_path, "bias_loop")
    values = figures(run)
    assert "neither ramp can start" in run.stderr
    assert values["startup_fast_us"] == pytest.approx(20.0, rel=1e-6)
    assert values["startup_slow_us"] == pytest.approx(20.0, rel=1e-6)
    assert values["startup_us"] == pytest.approx(20.0, rel=1e-6)


def test_bias_loop_reference_dead_in_every_run(tmp_path):
    # irep agrees in all three runs, carried by its fixed share alone
    write_bias_loop(tmp_path, tref={"fast": 1e-3, "slow": 1e-3, "enable": 1e-3})
    run = run_post(tmp_path, "bias_loop")
    assert "neither ramp can start" in run.stderr
    assert figures(run)["startup_us"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("record", ["fast", "slow"])
def test_bias_loop_reference_dead_after_one_ramp(tmp_path, record):
    other = "slow" if record == "fast" else "fast"
    write_bias_loop(tmp_path, tref={record: 1e-3})
    values = figures(run_post(tmp_path, "bias_loop"))
    assert values[f"startup_{record}_us"] == pytest.approx(20.0, rel=1e-6)
    assert values[f"startup_{other}_us"] == pytest.approx(
        (FAST_STARTUP if other == "fast" else SLOW_STARTUP) * 1e6, rel=1e-3)


def test_bias_loop_reference_dead_after_enable(tmp_path):
    write_bias_loop(tmp_path, tref={"enable": 1e-3})
    values = figures(run_post(tmp_path, "bias_loop"))
    assert values["startup_fast_us"] == pytest.approx(20.0, rel=1e-6)
    assert values["startup_slow_us"] == pytest.approx(20.0, rel=1e-6)


def test_bias_loop_positive_feedback(tmp_path):
    write_bias_loop(tmp_path, loop=vb_r_loop(LOOP_SWEEP, sign=-1.0))
    assert "positive feedback" in failed(run_post(tmp_path, "bias_loop"))


def test_bias_loop_phase_short_of_minus_180(tmp_path):
    write_bias_loop(tmp_path, loop=LOOP_GAIN / (1 + 1j * LOOP_SWEEP / LOOP_DOMINANT))
    assert "-180 degrees" in failed(run_post(tmp_path, "bias_loop"))


@pytest.mark.parametrize("record", ["fast", "slow"])
@pytest.mark.parametrize("final", [0.5 * IREP, 1.05 * IREP])
def test_bias_loop_ramp_ends_elsewhere(tmp_path, record, final):
    time, end = (FAST_TIME, FAST_END) if record == "fast" else (SLOW_TIME, SLOW_END)
    write_bias_loop(tmp_path, **{record: starting(time, end, 1e-6, final=final)})
    run = run_post(tmp_path, "bias_loop")
    assert f"{record} supply ramp ends" in run.stderr
    assert figures(run)["startup_us"] == pytest.approx(20.0, rel=1e-6)


def test_bias_loop_ramp_not_settled(tmp_path):
    # irep rings 5 % about the enable value to the end of the record
    ringing = IREP * (1 + 0.05 * np.sin(2 * np.pi * FAST_TIME / 1.3e-6))
    write_bias_loop(tmp_path, fast=ringing)
    assert "not settled" in failed(run_post(tmp_path, "bias_loop"))


@pytest.mark.parametrize("name", ["loop_gain", "ramp", "ramp_slow", "enable", "cells.spice",
                                  "run.sp"])
def test_bias_loop_missing(tmp_path, name):
    write_bias_loop(tmp_path)
    (tmp_path / name).unlink()
    assert name in failed(run_post(tmp_path, "bias_loop"))


def test_bias_loop_garbled_record(tmp_path):
    write_bias_loop(tmp_path)
    write_wrdata(tmp_path / "enable", [PD_TIME, rising(PD_TIME, 1e-6, 50e-9), PD_TIME,
                                       np.full(PD_TIME.size, 1.1e-3), PD_TIME])
    failed(run_post(tmp_path, "bias_loop"))


def test_bias_loop_garbled_slow_ramp(tmp_path):
    write_bias_loop(tmp_path)
    lines = (tmp_path / "ramp_slow").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-0", "x-0", 1)
    (tmp_path / "ramp_slow").write_text("\n".join(lines) + "\n")
    assert "ramp_slow" in failed(run_post(tmp_path, "bias_loop"))


def test_bias_loop_slow_ramp_cut_short(tmp_path):
    # a run that stopped at the ramp end leaves no window after it
    inside = SLOW_TIME <= SLOW_END
    slow = starting(SLOW_TIME, SLOW_END, -100e-6)
    write_bias_loop(tmp_path)
    write_record(tmp_path / "ramp_slow", SLOW_TIME[inside], slow[inside], slow[inside],
                 np.full(inside.sum(), TREF))
    failed(run_post(tmp_path, "bias_loop"))


def test_bias_loop_time_columns_differ(tmp_path):
    write_bias_loop(tmp_path)
    current = starting(FAST_TIME, FAST_END, FAST_STARTUP)
    write_wrdata(tmp_path / "ramp", [FAST_TIME, current, FAST_TIME * 1.001, current, FAST_TIME,
                                     np.full(FAST_TIME.size, TREF)])
    assert "time columns" in failed(run_post(tmp_path, "bias_loop"))


@pytest.mark.parametrize("file, old, new", [
    ("run.sp", "xrep10 irep vb_r_gate", "xrep10 irep vb_r"),
    ("run.sp", "xcr vb_r vdd sky130_fd_pr__cap_mim_m3_1 w=16", "xcr vb_r vdd sky130_fd_pr__cap_mim_m3_1 w=20"),
    ("cells.spice", "xcr vb_r vdd", "xcr vb_r vss"),
    ("cells.spice", "xrep10 irep vb_r vdd vdd", "xrep10 irep vb_r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1\n"
                                               "xrep11 irep vb_r vdd vdd"),
])
def test_bias_loop_open_copy_out_of_step(tmp_path, file, old, new):
    write_bias_loop(tmp_path)
    text = (tmp_path / file).read_text()
    assert text.count(old) == 1
    (tmp_path / file).write_text(text.replace(old, new))
    assert "rxfe_bias_open" in failed(run_post(tmp_path, "bias_loop"))


def test_bias_loop_cell_without_gates_on_vb_r(tmp_path):
    write_bias_loop(tmp_path)
    text = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(text.replace(" vb_r ", " vb_x "))
    assert "no gate on vb_r" in failed(run_post(tmp_path, "bias_loop"))
