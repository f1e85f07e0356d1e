import json
import math

import numpy as np
import pytest

from arrhythmic_sizer import bench, events, harmonics, loop, measure, spice, theory


def record(folder, gm_us, hd3=-80.0, points=2000):
    """A vi record: the differential output current of a converter of gm_us."""
    period = 1 / loop.TONE_HZ
    time = np.sort(np.random.default_rng(7).uniform(0, bench.VI_PERIODS * period, points))
    angle = 2 * np.pi * loop.TONE_HZ * time
    a1 = gm_us * 1e-6 * loop.TONE_V
    value = a1 * np.sin(angle) + a1 * 10 ** (hd3 / 20) * np.sin(3 * angle)
    np.savetxt(folder / bench.VI_RECORD, np.column_stack([time, value]))


def predicted(root, values):
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "vi_converter.json").write_text(json.dumps({"g_us": values}))


def environ(folder, corner="tt"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner}


def test_figures_of_a_converter(tmp_path):
    record(tmp_path, 40.0, hd3=-75.0)
    predicted(tmp_path, {"tt": 40.0})
    figures = bench.vi_post(tmp_path, environ(tmp_path))
    assert figures["gm_us"] == pytest.approx(40.0, rel=1e-4)
    assert figures["hd3_dbc"] == pytest.approx(-75.0, abs=0.1)
    assert figures["gm_error_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gm_us, error", [(44.04, 10.1), (35.96, -10.1), (43.96, 9.9)])
def test_error_against_the_prediction_just_past_and_inside_ten_percent(tmp_path, gm_us, error):
    record(tmp_path, gm_us)
    predicted(tmp_path, {"tt": 40.0, "ss_hot": 30.0})
    assert bench.vi_post(tmp_path, environ(tmp_path))["gm_error_pct"] == pytest.approx(error, abs=0.01)


def test_the_corner_picks_its_own_prediction(tmp_path):
    record(tmp_path, 33.0)
    predicted(tmp_path, {"tt": 40.0, "ss_hot": 30.0})
    figures = bench.vi_post(tmp_path, environ(tmp_path, "ss_hot"))
    assert figures["gm_error_pct"] == pytest.approx(10.0, abs=0.01)


def test_inverted_output_reads_negative(tmp_path):
    record(tmp_path, -40.0)
    predicted(tmp_path, {"tt": 40.0})
    assert bench.vi_post(tmp_path, environ(tmp_path))["gm_us"] < 0


def test_missing_corner_prediction_fails(tmp_path):
    record(tmp_path, 40.0)
    predicted(tmp_path, {"ss_hot": 30.0})
    with pytest.raises(bench.BenchError, match="tt"):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_missing_prediction_file_fails(tmp_path):
    record(tmp_path, 40.0)
    with pytest.raises(bench.BenchError):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_missing_environment_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.vi_post(tmp_path, {})


def test_empty_record_fails(tmp_path):
    (tmp_path / bench.VI_RECORD).write_text("")
    predicted(tmp_path, {"tt": 40.0})
    with pytest.raises(harmonics.HarmonicsError):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_garbled_record_fails(tmp_path):
    (tmp_path / bench.VI_RECORD).write_text("0 1e-6\n1e-9 nonsense\n")
    predicted(tmp_path, {"tt": 40.0})
    with pytest.raises(harmonics.HarmonicsError):
        bench.vi_post(tmp_path, environ(tmp_path))


def test_command_exits_non_zero_on_a_bad_record(tmp_path, monkeypatch, capsys):
    (tmp_path / bench.VI_RECORD).write_text("garbage\n")
    predicted(tmp_path, {"tt": 40.0})
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit) as stop:
        bench.main(["vi"])
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out


def test_deck_names_its_generator_and_the_cell():
    deck = bench.vi_deck()
    assert deck.splitlines()[0].startswith("* ") and bench.GENERATOR in deck.splitlines()[0]
    assert " vi_converter\n" in deck and bench.VI_RECORD in deck


# gmc bench

def integrator_records(folder, gc=1.2e-3, capacitance=1.6e-12, leak=80e-9, compression=0.1,
                       bump=(0.0, 0.0)):
    """ac and dc records of an integrator with a cubic transconductor."""
    frequency = np.logspace(0, 9, 181)
    admittance = np.abs(leak + 2j * np.pi * frequency * capacitance)
    impedance = 1 / admittance
    gain = abs(gc) / admittance
    np.savetxt(folder / bench.GMC_AC_RECORD,
               np.column_stack([frequency, impedance, frequency, gain]))
    time = np.linspace(0, bench.GMC_RAMP_S, 201)
    level = -0.2 + 0.4 * time / bench.GMC_RAMP_S
    current = gc * level * (1 - compression * (level / loop.SWING_V) ** 2)
    current[np.argmin(np.abs(level + loop.SWING_V))] += bump[0]
    current[np.argmin(np.abs(level - loop.SWING_V))] += bump[1]
    np.savetxt(folder / bench.GMC_DC_RECORD, np.column_stack([time, level, time, current]))
    (folder / "run.log").write_text("sum_cm_v = 2.0\nidda_ua = 250\noffset_ua = 1.5\n")


def integrator_predictions(root, **changes):
    figures = {"gc_ma_v": 1.2, "fu_mhz": 1.2e-3 / (2 * np.pi * 1.6e-12) / 1e6,
               "capacitance_pf": 1.6, "dc_gain_db": 20 * np.log10(1.2e-3 / 80e-9),
               "sum_cm_v": 2.0, "supply_ua": 250.0}
    figures.update(changes)
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "gmc_integrator.json").write_text(json.dumps({"predicted": {"tt": figures}}))


def test_integrator_figures_by_hand(tmp_path):
    integrator_records(tmp_path)
    integrator_predictions(tmp_path)
    figures = bench.gmc_post(tmp_path, environ(tmp_path))
    assert figures["gc_ma_v"] == pytest.approx(1.2, rel=1e-3)
    assert figures["deviation_pct"] == pytest.approx(slope_corrected(0.1), rel=1e-9)
    assert figures["capacitance_pf"] == pytest.approx(1.6, rel=1e-3)
    assert figures["leak_ns"] == pytest.approx(80.0, rel=1e-3)
    assert figures["leak_pole_hz"] == pytest.approx(80e-9 / (2 * np.pi * 1.6e-12), rel=1e-3)
    assert figures["fu_mhz"] == pytest.approx(119.37, rel=2e-3)
    assert figures["dc_gain_db"] == pytest.approx(83.52, abs=0.01)
    for name in ("gc_error_pct", "fu_error_pct", "capacitance_error_pct", "dc_gain_error_db",
                 "sum_cm_error_mv", "idda_error_pct"):
        assert figures[name] == pytest.approx(0.0, abs=0.3), name


@pytest.mark.parametrize("name, changes, figure, expected", [
    ("gc", {"gc_ma_v": 1.2 / 1.151}, "gc_error_pct", 15.1),
    ("gc", {"gc_ma_v": 1.2 / 0.849}, "gc_error_pct", -15.1),
    ("capacitance", {"capacitance_pf": 1.6 / 1.151}, "capacitance_error_pct", 15.1),
    ("common mode", {"sum_cm_v": 2.0 - 0.0501}, "sum_cm_error_mv", 50.1),
    ("common mode", {"sum_cm_v": 2.0 + 0.0501}, "sum_cm_error_mv", -50.1),
    ("supply", {"supply_ua": 250 / 1.101}, "idda_error_pct", 10.1),
    ("dc gain", {"dc_gain_db": 20 * np.log10(1.2e-3 / 80e-9) - 6.1}, "dc_gain_error_db", 6.1),
])
def test_errors_just_past_each_tolerance(tmp_path, name, changes, figure, expected):
    integrator_records(tmp_path)
    integrator_predictions(tmp_path, **changes)
    assert bench.gmc_post(tmp_path, environ(tmp_path))[figure] == pytest.approx(expected, abs=0.02)


def slope_corrected(compression):
    """Deviation of a cubic whose slope is fitted to the points within GMC_SLOPE_V of zero."""
    level = -0.2 + 0.4 * np.linspace(0, 1, 201)
    near = np.abs(level) <= bench.GMC_SLOPE_V
    cubic = level * (1 - compression * (level / loop.SWING_V) ** 2)
    slope = np.polyfit(level[near], cubic[near], 1)[0]
    return 100 * (slope - (1 - compression)) / slope


@pytest.mark.parametrize("compression, passes", [(0.2003, False), (0.1999, True)])
def test_deviation_either_side_of_its_limit(tmp_path, compression, passes):
    integrator_records(tmp_path, compression=compression)
    integrator_predictions(tmp_path)
    figure = bench.gmc_post(tmp_path, environ(tmp_path))["deviation_pct"]
    assert figure == pytest.approx(slope_corrected(compression), rel=1e-9)
    assert abs(figure - 20.0) < 0.05 and bool(figure <= 20.0) == passes


@pytest.mark.parametrize("bump", [(-3e-6, 6e-6), (6e-6, -3e-6)])
def test_deviation_takes_the_worse_end_in_either_order(tmp_path, bump):
    integrator_records(tmp_path, compression=0.0, bump=bump)
    integrator_predictions(tmp_path)
    # 6 uA over the line's 180 uA at full swing
    assert bench.gmc_post(tmp_path, environ(tmp_path))["deviation_pct"] == pytest.approx(
        100 * 6e-6 / (1.2e-3 * loop.SWING_V), rel=1e-6)


def test_least_transconductance_either_side_of_its_row(tmp_path):
    for gc, passes in ((0.7874e-3, False), (0.7876e-3, True)):
        integrator_records(tmp_path, gc=gc)
        integrator_predictions(tmp_path)
        figure = bench.gmc_post(tmp_path, environ(tmp_path))["gc_ma_v"]
        assert bool(figure >= 0.7875) == passes


def test_inverted_transconductor_fails(tmp_path):
    integrator_records(tmp_path, gc=-1.2e-3)
    integrator_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.gmc_post(tmp_path, environ(tmp_path))


def test_gain_that_never_falls_to_one_fails(tmp_path):
    integrator_records(tmp_path, gc=1e3)
    integrator_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.gmc_post(tmp_path, environ(tmp_path))


@pytest.mark.parametrize("record", [bench.GMC_AC_RECORD, bench.GMC_DC_RECORD])
def test_missing_or_garbled_integrator_record_fails(tmp_path, record):
    integrator_records(tmp_path)
    integrator_predictions(tmp_path)
    (tmp_path / record).unlink()
    with pytest.raises(spice.SimulationError):
        bench.gmc_post(tmp_path, environ(tmp_path))
    (tmp_path / record).write_text("1 2 3\n4 five 6\n")
    with pytest.raises(spice.SimulationError):
        bench.gmc_post(tmp_path, environ(tmp_path))


@pytest.mark.parametrize("level, message", [
    (np.linspace(-0.1, 0.1, 41), "span"),
    (np.linspace(-0.2, 0.2, 41), "three points"),
    (np.linspace(0.2, -0.2, 201), "rise"),
])
def test_short_coarse_or_falling_sweep_fails(tmp_path, level, message):
    integrator_records(tmp_path)
    integrator_predictions(tmp_path)
    time = np.linspace(0, 1e-6, level.size)
    np.savetxt(tmp_path / bench.GMC_DC_RECORD, np.column_stack([time, level, time, 1e-3 * level]))
    with pytest.raises(bench.BenchError, match=message):
        bench.gmc_post(tmp_path, environ(tmp_path))


@pytest.mark.parametrize("log", ["sum_cm_v = 2.0\n", "sum_cm_v = 2.0\nidda_ua = nan\n",
                                 "sum_cm_v = two\nidda_ua = 250\n"])
def test_missing_or_garbled_printed_figure_fails(tmp_path, log):
    integrator_records(tmp_path)
    integrator_predictions(tmp_path)
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(bench.BenchError):
        bench.gmc_post(tmp_path, environ(tmp_path))


def test_missing_integrator_prediction_fails(tmp_path):
    integrator_records(tmp_path)
    integrator_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="ss_hot"):
        bench.gmc_post(tmp_path, environ(tmp_path, "ss_hot"))


# comparator bench

def comparator_records(folder, rise=2.5e-9, fall=2.4e-9, drive_rise=2.45e-9, drive_fall=2.35e-9,
                       idac=40e-6, hysteresis=24e-6, idda=290.0):
    """A comparator run: the bench's own stimulus, and a dac and driver pair that follow the
    input's sign after the given delays, and switch at +-hysteresis on the ramp."""
    edges, ramp_start, stop = bench.comparator_timing()
    time = np.arange(0, stop + 1e-12, 10e-12)
    stimulus, _ = bench.comparator_stimulus()
    points = np.array(stimulus.split(), float).reshape(-1, 2)
    iin = 2 * np.interp(time, points[:, 0], points[:, 1])

    def follow(up_delay, down_delay, amplitude):
        # steps 40 ps long, so that a crossing falls on its midpoint exactly
        value = np.full(time.shape, -amplitude)

        def switch(at, level):
            fraction = np.clip((time - at) / 40e-12 + 0.5, 0.0, 1.0)
            value[:] = np.where(time >= at - 20e-12, value + (level - value) * fraction, value)

        for k, edge in enumerate(edges):
            switch(edge + (up_delay if k % 2 == 0 else down_delay),
                   amplitude if k % 2 == 0 else -amplitude)
        ramp = time >= ramp_start
        peak = ramp_start + (stop - ramp_start) / 2
        value[ramp & (time < peak) & (iin > hysteresis)] = amplitude
        value[ramp & (time < peak) & (iin <= hysteresis)] = -amplitude
        value[ramp & (time >= peak) & (iin >= -hysteresis)] = amplitude
        value[ramp & (time >= peak) & (iin < -hysteresis)] = -amplitude
        return value

    idac_wave = follow(rise, fall, idac)
    drive = follow(drive_rise, drive_fall, 3.3)
    np.savetxt(folder / bench.COMPARATOR_RECORD,
               np.column_stack([time, iin, time, idac_wave, time, drive]))
    (folder / "run.log").write_text(f"idda_ua = {idda}\ntran_points = 1000\n")


def comparator_predictions(root, corner="tt", **changes):
    figures = {"delay_rise_ns": 2.5, "delay_fall_ns": 2.4, "idac_ua": 40.0, "gc_ma_v": 1.2,
               "idle_mhz": {"27": 63.0, "-40": 70.0, "125": 55.0}}
    figures.update(changes)
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "current_comparator.json").write_text(
        json.dumps({"predicted": {corner: figures}}))


def test_comparator_figures_by_hand(tmp_path):
    comparator_records(tmp_path)
    comparator_predictions(tmp_path)
    figures = bench.comparator_post(tmp_path, environ(tmp_path))
    assert figures["delay_rise_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["delay_fall_ns"] == pytest.approx(2.4, abs=0.01)
    assert figures["delay_difference_ps"] == pytest.approx(100, abs=10)
    assert figures["driver_skew_ps"] == pytest.approx(100, abs=10)
    assert figures["idac_ua"] == pytest.approx(40.0, rel=1e-6)
    assert figures["hysteresis_ua"] == pytest.approx(24.0, abs=0.1)
    assert figures["hysteresis_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["idda_ua"] == 290.0
    assert figures["delay_rise_error_pct"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("changes, figure, expected", [
    ({"rise": 2.7525e-9}, "delay_rise_error_pct", 10.1),
    ({"rise": 2.2475e-9}, "delay_rise_error_pct", -10.1),
    ({"fall": 2.6424e-9}, "delay_fall_error_pct", 10.1),
    ({"fall": 2.1576e-9}, "delay_fall_error_pct", -10.1),
    ({"idac": 42.04e-6}, "idac_error_pct", 5.1),
    ({"idac": 37.96e-6}, "idac_error_pct", -5.1),
])
def test_comparator_errors_just_past_each_tolerance(tmp_path, changes, figure, expected):
    comparator_records(tmp_path, **changes)
    comparator_predictions(tmp_path)
    figures = bench.comparator_post(tmp_path, environ(tmp_path))
    assert figures[figure] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("order", [(2.0e-9, 3.0e-9), (3.0e-9, 2.0e-9)])
def test_comparator_delays_keep_their_edge_in_either_order(tmp_path, order):
    comparator_records(tmp_path, rise=order[0], fall=order[1])
    comparator_predictions(tmp_path)
    figures = bench.comparator_post(tmp_path, environ(tmp_path))
    assert (figures["delay_rise_ns"], figures["delay_fall_ns"]) == pytest.approx(
        (1e9 * order[0], 1e9 * order[1]), abs=0.01)
    assert figures["delay_difference_ps"] == pytest.approx(1e12 * (order[0] - order[1]), abs=10)


def test_inverted_dac_fails(tmp_path):
    comparator_records(tmp_path, idac=-40e-6)
    comparator_predictions(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.comparator_post(tmp_path, environ(tmp_path))


def test_short_comparator_record_fails(tmp_path):
    comparator_records(tmp_path)
    data = np.loadtxt(tmp_path / bench.COMPARATOR_RECORD)
    np.savetxt(tmp_path / bench.COMPARATOR_RECORD, data[: len(data) // 2])
    comparator_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="record ends"):
        bench.comparator_post(tmp_path, environ(tmp_path))


@pytest.mark.parametrize("text", ["", "0 1 2\n", "0 x 0 1 0 2\n"])
def test_missing_or_garbled_comparator_record_fails(tmp_path, text):
    comparator_records(tmp_path)
    (tmp_path / bench.COMPARATOR_RECORD).write_text(text)
    comparator_predictions(tmp_path)
    with pytest.raises((bench.BenchError, spice.SimulationError)):
        bench.comparator_post(tmp_path, environ(tmp_path))


@pytest.mark.parametrize("log", ["tran_points = 1\n", "idda_ua = nan\n", "idda_ua = lots\n"])
def test_missing_or_garbled_supply_fails(tmp_path, log):
    comparator_records(tmp_path)
    comparator_predictions(tmp_path)
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(bench.BenchError, match="idda_ua"):
        bench.comparator_post(tmp_path, environ(tmp_path))


def test_missing_comparator_prediction_fails(tmp_path):
    comparator_records(tmp_path)
    comparator_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="ff_cold"):
        bench.comparator_post(tmp_path, environ(tmp_path, "ff_cold"))


def test_comparator_deck_names_its_generator_and_the_cell():
    deck = bench.comparator_deck(0.955, 1.97)
    assert bench.GENERATOR in deck.splitlines()[0]
    assert " current_comparator\n" in deck and "vref vref 0 0.955" in deck


# loop study

def loop_record(folder, fc, stop=bench.LOOP_SETTLE_S + bench.LOOP_SPAN_S):
    time = np.arange(0, stop, 0.05e-9)
    wave = np.where(np.sin(2 * np.pi * fc * time + 0.3) > 0, 3.3, 0.0)
    np.savetxt(folder / bench.LOOP_RECORD, np.column_stack([time, wave, time, 3.3 - wave]))


def loop_environ(folder, corner="tt", temp="27"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}


@pytest.mark.parametrize("fc, error", [(63e6 / 0.851, 14.9), (63e6 / 0.849, 15.1),
                                       (63e6 / 1.149, 14.9), (63e6 / 1.151, 15.1)])
def test_loop_error_either_side_of_fifteen_percent(tmp_path, fc, error):
    loop_record(tmp_path, fc)
    comparator_predictions(tmp_path)
    figures = bench.loop_post(tmp_path, loop_environ(tmp_path))
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)
    assert figures["fc_error_pct"] == pytest.approx(error, abs=0.1)


def test_loop_reads_the_prediction_of_its_temperature(tmp_path):
    loop_record(tmp_path, 70e6)
    comparator_predictions(tmp_path)
    figures = bench.loop_post(tmp_path, loop_environ(tmp_path, temp="-40"))
    assert figures["predicted_mhz"] == 70.0 and figures["fc_error_pct"] < 0.2


def test_stopped_loop_reads_nan(tmp_path):
    loop_record(tmp_path, 0.5e6)
    comparator_predictions(tmp_path)
    figures = bench.loop_post(tmp_path, loop_environ(tmp_path))
    assert np.isnan(figures["fc_mhz"]) and np.isnan(figures["fc_error_pct"])


def test_loop_without_a_temperature_prediction_fails(tmp_path):
    loop_record(tmp_path, 63e6)
    comparator_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="85"):
        bench.loop_post(tmp_path, loop_environ(tmp_path, temp="85"))


def test_start_up_chatter_before_the_record_is_ignored(tmp_path):
    loop_record(tmp_path, 63e6)
    data = np.loadtxt(tmp_path / bench.LOOP_RECORD)
    # three points on one time step, which cross twice in zero time
    data[1000:1003, 0] = data[:, 2][1000:1003] = data[1000, 0]
    data[1000:1003, 1] = [3.3, 0.0, 3.3]
    data[1000:1003, 3] = [0.0, 3.3, 0.0]
    np.savetxt(tmp_path / bench.LOOP_RECORD, data)
    comparator_predictions(tmp_path)
    assert bench.loop_post(tmp_path, loop_environ(tmp_path))["fc_mhz"] == pytest.approx(63, rel=1e-3)


def test_loop_reads_the_bare_schematics_prediction_beside_its_own(tmp_path):
    loop_record(tmp_path, 100e6)
    comparator_predictions(tmp_path, idle_bare_mhz=100.0)
    figures = bench.loop_post(tmp_path, loop_environ(tmp_path))
    assert figures["bare_predicted_mhz"] == 100.0 and figures["bare_error_pct"] < 0.2
    assert figures["fc_error_pct"] == pytest.approx(37.0, abs=0.1)


# idle and startup benches of asdm1

MODULATOR_LOG = """idda                =  -1.234000e-03 from=  1.000000e-07 to=  3.000000e-07
idda_ma = 1.234
iddd_ua = 41.5
vddd_v = {vddd}
tran_points = 5321
No. of Data Rows : 5321
Total analysis time (seconds) = 12.75
"""


def trapezoid(time, edges, low, high, ramp):
    """A wave that starts low and changes level at each edge, crossing the middle on it."""
    points, levels = [time[0]], [low]
    level = low
    for edge in edges:
        other = high if level == low else low
        points += [edge - ramp / 2, edge + ramp / 2]
        levels += [level, other]
        level = other
    points.append(time[-1])
    levels.append(level)
    return np.interp(time, points, levels)


def modulator_record(folder, name="idle", fc=63e6, rise=40e-12, fall=30e-12, vddd=1.8,
                     stop=None, vdda=3.3):
    """A run's record and log: the driver pair at fc, and pwm after the given delays from its
    crossing. Ramps of 100 ps sampled every 10 ps put each crossing on a straight segment."""
    timing = bench.MODULATOR_BENCHES[name]
    stop = timing.stop if stop is None else stop
    time = np.arange(timing.settle - 10e-9, stop + 1e-9, 10e-12)
    drive = timing.settle - 5e-9 + np.arange(0, (stop - timing.settle + 10e-9) * 2 * fc) / (2 * fc)
    drive = drive[drive < stop - 1e-9]
    output = drive + np.where(np.arange(drive.size) % 2 == 0, rise, fall)
    drvp = trapezoid(time, drive, 0.0, vdda, 100e-12)
    pwm = trapezoid(time, output, 0.0, vddd, 100e-12)
    np.savetxt(folder / f"{name}.txt",
               np.column_stack([time, pwm, time, vddd - pwm, time, drvp, time, vdda - drvp]))
    (folder / "run.log").write_text(MODULATOR_LOG.format(vddd=vddd))


def garble(path, index):
    """A record whose line index holds a number that does not parse."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def modulator_predictions(root, drop=None, **tables):
    table = {"tt": {"idle_mhz": {"-40": 70.1, "27": 62.9, "125": 50.2}},
             "ss_hot": {"idle_mhz": {"-40": 60.0, "27": 55.0, "125": 45.0}},
             "ff_cold": {"idle_mhz": {"-40": 80.0, "27": 72.0, "125": 60.0}}}
    table.update(tables)
    table.pop(drop, None)
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "asdm1.json").write_text(
        json.dumps({"written_by": "arrhythmic_sizer", "predicted": table}))


def test_idle_figures_of_a_known_record(tmp_path):
    modulator_record(tmp_path, fc=62.9e6, rise=45e-12, fall=32e-12)
    modulator_predictions(tmp_path)
    figures = bench.idle_post(tmp_path, loop_environ(tmp_path))
    assert figures["fc_mhz"] == pytest.approx(62.9, rel=1e-6)
    assert figures["fc_pair_mhz"] == pytest.approx(62.9, rel=1e-6)
    assert figures["predicted_mhz"] == 62.9 and figures["fc_error_pct"] < 1e-4
    assert figures["rise_delay_ps"] == pytest.approx(45.0, abs=0.01)
    assert figures["fall_delay_ps"] == pytest.approx(32.0, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(13.0, abs=0.01)
    assert figures["idda_ma"] == 1.234
    assert figures["analysis_s"] == 12.75 and figures["tran_points"] == 5321


@pytest.mark.parametrize("rise, fall, skew", [(48e-12, 40e-12, 8.0), (40e-12, 48e-12, -8.0)])
def test_skew_keeps_its_sign_in_either_order(tmp_path, rise, fall, skew):
    modulator_record(tmp_path, rise=rise, fall=fall)
    modulator_predictions(tmp_path)
    assert bench.idle_post(tmp_path, loop_environ(tmp_path))["skew_ps"] == pytest.approx(skew, abs=0.01)


@pytest.mark.parametrize("fc, error", [(62.9e6 / 0.851, 14.9), (62.9e6 / 0.849, 15.1),
                                       (62.9e6 / 1.149, 14.9), (62.9e6 / 1.151, 15.1)])
def test_idle_error_either_side_of_fifteen_percent(tmp_path, fc, error):
    modulator_record(tmp_path, fc=fc)
    modulator_predictions(tmp_path)
    figures = bench.idle_post(tmp_path, loop_environ(tmp_path))
    assert figures["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-6)
    assert figures["fc_error_pct"] == pytest.approx(error, abs=1e-6)


def test_pwm_is_read_at_half_the_measured_vddd(tmp_path):
    # a threshold of 0.9 V on this 1.62 V swing would read a skew of 11 ps
    modulator_record(tmp_path, vddd=1.62, rise=40e-12, fall=40e-12)
    modulator_predictions(tmp_path)
    figures = bench.idle_post(tmp_path, loop_environ(tmp_path, "ss_hot", "125"))
    assert figures["skew_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["predicted_mhz"] == 45.0


def test_startup_reads_its_own_corner_and_temperature_after_its_settling(tmp_path):
    modulator_record(tmp_path, "startup", fc=80e6)
    modulator_predictions(tmp_path)
    figures = bench.startup_post(tmp_path, loop_environ(tmp_path, "ff_cold", "-40"))
    assert figures["fc_mhz"] == pytest.approx(80.0, rel=1e-6)
    assert figures["predicted_mhz"] == 80.0 and figures["fc_error_pct"] < 1e-4


def test_stopped_modulator_prints_nan_with_its_reason(tmp_path, monkeypatch, capsys):
    modulator_record(tmp_path, fc=1e6)
    modulator_predictions(tmp_path)
    monkeypatch.chdir(tmp_path)
    for name, value in loop_environ(tmp_path).items():
        monkeypatch.setenv(name, value)
    bench.main(["idle"])
    out = capsys.readouterr().out
    assert "fewer than three" in out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    for name in ("fc_mhz", "fc_pair_mhz", "fc_error_pct", "skew_ps", "rise_delay_ps",
                 "fall_delay_ps"):
        assert printed[name] == "nan"
    assert printed["predicted_mhz"] == "62.9" and printed["idda_ma"] == "1.234"


def test_stuck_output_behind_a_running_driver_reads_nan(tmp_path):
    modulator_record(tmp_path)
    data = np.loadtxt(tmp_path / "idle.txt")
    data[:, 1], data[:, 3] = 0.0, 1.8
    np.savetxt(tmp_path / "idle.txt", data)
    modulator_predictions(tmp_path)
    figures = bench.idle_post(tmp_path, loop_environ(tmp_path))
    assert np.isnan(figures["fc_mhz"]) and np.isnan(figures["skew_ps"])
    assert np.isnan(figures["fc_error_pct"])


@pytest.mark.parametrize("damage", ["no record", "no log", "garbled record", "garbled log",
                                    "no analysis time", "short record", "no vddd"])
def test_missing_or_garbled_run_fails(tmp_path, damage):
    modulator_record(tmp_path, stop=0.25e-6 if damage == "short record" else None)
    modulator_predictions(tmp_path)
    record, log = tmp_path / "idle.txt", tmp_path / "run.log"
    if damage == "no record":
        record.unlink()
    elif damage == "no log":
        log.unlink()
    elif damage == "garbled record":
        garble(record, 5000)
    elif damage == "garbled log":
        log.write_text(log.read_text().replace("idda_ma = 1.234", "idda_ma = 1.2.34"))
    elif damage == "no analysis time":
        log.write_text(log.read_text().replace("Total analysis time", "Total time"))
    elif damage == "no vddd":
        log.write_text(log.read_text().replace("vddd_v = 1.8\n", ""))
    with pytest.raises(bench.BenchError):
        bench.idle_post(tmp_path, loop_environ(tmp_path))


@pytest.mark.parametrize("corner, temp, drop, tables", [
    ("tt", "85", None, {}),
    ("ss_hot", "125", None, {"ss_hot": {"idle_mhz": {"27": 55.0}}}),
    ("ff_cold", "-40", "ff_cold", {}),
    ("tt", "27", None, {"tt": {"idle_mhz": {"27": 0.0}}}),
    ("tt", "27", None, {"tt": {"idle_mhz": {"27": "fast"}}}),
    ("tt", "27", None, {"tt": {"idle_mhz": [62.9]}}),
])
def test_missing_or_garbled_prediction_fails(tmp_path, corner, temp, drop, tables):
    modulator_record(tmp_path)
    modulator_predictions(tmp_path, drop, **tables)
    with pytest.raises(bench.BenchError):
        bench.idle_post(tmp_path, loop_environ(tmp_path, corner, temp))


def test_missing_prediction_file_makes_the_command_fail(tmp_path, monkeypatch, capsys):
    modulator_record(tmp_path)
    monkeypatch.chdir(tmp_path)
    for name, value in loop_environ(tmp_path).items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as stop:
        bench.main(["startup"])
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out


def element_lines(deck):
    body = deck.split(".control")[0].splitlines()[1:]
    return [line for line in body if line.strip() and not line.startswith("*")]


@pytest.mark.parametrize("name", ["idle", "startup"])
def test_modulator_decks(name):
    deck = getattr(bench, f"{name}_deck")(15.3, cm=1.6)
    title = deck.splitlines()[0]
    assert title.startswith("* ") and bench.GENERATOR in title
    elements = element_lines(deck)
    assert {line.split()[0] for line in elements} == {"vdda", "vddd", "vcm", "vkick", "ep", "en",
                                                      "xdut", "cpwm", "cpwmb"}
    assert "xdut vdda vddd 0 inp inn pwm pwm_b asdm1" in elements
    assert "cpwm pwm 0 15.3f" in elements and "cpwmb pwm_b 0 15.3f" in elements
    assert "vcm cm 0 1.6" in elements
    assert "ep inp cm kick 0 0.5" in elements and "en inn cm kick 0 -0.5" in elements
    assert "vddd vddd 0 {vddd}" in elements
    assert "uic" not in deck and ".ic" not in deck

    kick = next(line for line in elements if line.startswith("vkick"))
    points = np.array(kick[kick.index("(") + 1:-1].split(), float).reshape(-1, 2)
    start = {"idle": 1e-9, "startup": 0.25e-6}[name]
    assert points[:, 1].max() == pytest.approx(0.01)
    high = points[points[:, 1] > 0, 0]
    assert high[0] == pytest.approx(start + 0.1e-9) and high[-1] - high[0] == pytest.approx(9.9e-9)

    settle, stop = {"idle": (0.1e-6, 0.3e-6), "startup": (0.8e-6, 1.0e-6)}[name]
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert tran.split() == ["tran", "20p", f"{stop:g}", "0", "200p"]
    assert f"wrdata {name}.txt v(pwm) v(pwm_b) v(xdut.drvp) v(xdut.drvn)" in deck
    for vector in ("i(vdda)", "i(vddd)", "v(vddd)"):
        assert f"avg {vector} from={settle:g} to={stop:g}" in deck
    for figure in ("idda_ma", "iddd_ua", "vddd_v", "tran_points"):
        assert f'echo "{figure} = $&{figure}"' in deck
    assert "rusage time" in deck

    vdda = next(line for line in elements if line.startswith("vdda"))
    if name == "startup":
        assert vdda == "vdda vdda 0 pwl(0 0 2e-07 {vdd})"
        assert start == pytest.approx(0.2e-6 + 50e-9)
    else:
        assert vdda == "vdda vdda 0 {vdd}"


# tone bench of asdm1

TONE_POINTS = {"tt": bench.TonePoint(1.8, 0.99288, 161.4e-9),
               "ss_hot": bench.TonePoint(1.62, 0.95172, 194.7e-9),
               "ff_cold": bench.TonePoint(1.98, 1.0188, 135.7e-9)}

TONE_LOG = """tone_v = {tone_v}
noise_v = {noise_v}
idda_ma = 0.85
vddd_v = {vddd}
tran_points = 32458
Total analysis time (seconds) = 602.8
"""


def tone_run(folder, corner="tt", scale=1.0, third_dbc=None, seed=3, tone_v=None, rise=30e-12,
             fall=30e-12):
    """A tone run's record and log: the ideal loop of full scale scale times the corner's
    prediction under the deck's tone and a held gaussian source, with pwm, the pair and the
    drivers on its DAC edges."""
    point = TONE_POINTS[corner]
    tone_v = point.tone_v if tone_v is None else tone_v
    full_scale = scale * point.full_scale_v
    _, _, stop = bench.tone_timing()
    step = bench.TONE_NOISE_STEP_S
    draw = np.random.default_rng(seed).normal(0.0, point.sigma_v, int(stop / step) + 2)
    parts = [events.Sine(tone_v / full_scale, loop.TONE_HZ),
             events.Held(tuple(draw / full_scale), step)]
    if third_dbc is not None:
        parts.append(events.Sine(tone_v / full_scale * 10 ** (third_dbc / 20), 3 * loop.TONE_HZ))
    edges = events.simulate(40e-6 / 1.6e-12, 4e-9, stop, events.Sum(tuple(parts)), peak=0.7)
    held = events.Held(tuple(draw), step).record(stop)

    # the corners of every wave, so that each crossing lies on a straight segment
    late = edges.times + np.where(np.arange(edges.times.size) % 2 == edges.initial, rise, fall)
    time = np.unique(np.concatenate([[0.0, stop], edges.times - 50e-12, edges.times + 50e-12,
                                     late - 30e-12, late + 30e-12, held[0]]))
    vddd = point.vddd
    pwm = trapezoid(time, late, 0.0, vddd, 60e-12)
    drvp = trapezoid(time, edges.times, 0.0, 3.3, 100e-12)
    noise = np.interp(time, *held)
    np.savetxt(folder / bench.TONE_RECORD,
               np.column_stack([time, pwm, time, vddd - pwm, time, drvp, time, 3.3 - drvp,
                                time, noise]))
    (folder / "run.log").write_text(TONE_LOG.format(tone_v=tone_v, noise_v=point.sigma_v,
                                                    vddd=vddd))


def tone_predictions(root, drop_key=None, **extra):
    table = {name: {"full_scale_v": point.full_scale_v, "noise_nv": 1e9 * point.noise_v_rthz,
                    "converter_hd3_dbc": -84.0, "loop_hd3_dbc": -66.0,
                    "idle_mhz": {"27": 62.5, "125": 50.0, "-40": 70.0}}
             for name, point in TONE_POINTS.items()}
    for name in table:
        table[name].update(extra)
        table[name].pop(drop_key, None)
    (root / "bench").mkdir(exist_ok=True)
    (root / "bench" / "asdm1.json").write_text(
        json.dumps({"written_by": "arrhythmic_sizer", "predicted": table}))


def sndr_of(point, third_dbc, scale=1.0):
    signal = (point.tone_v / (scale * point.full_scale_v)) ** 2 / 2
    noise = point.noise_v_rthz ** 2 * bench.TONE_BAND_HZ / (scale * point.full_scale_v) ** 2
    return 10 * math.log10(signal / (noise + signal * 10 ** (third_dbc / 10)))


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_tone_figures_of_a_known_record(tmp_path, corner):
    tone_run(tmp_path, corner, scale=1.05, third_dbc=-64.0)
    tone_predictions(tmp_path)
    figures = bench.tone_post(tmp_path, loop_environ(tmp_path, corner, "27"))
    point = TONE_POINTS[corner]
    assert figures["tone_dbfs"] == pytest.approx(-6.02 - 20 * math.log10(1.05), abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-64.0, abs=0.5)
    assert figures["sfdr_dbc"] == pytest.approx(64.0, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(sndr_of(point, -64.0, 1.05), abs=0.5)
    assert figures["full_scale_v"] == pytest.approx(1.05 * point.full_scale_v, rel=1e-3)
    assert figures["full_scale_error_pct"] == pytest.approx(5.0, abs=0.1)
    for name in ("sndr_pair_db", "sfdr_pair_dbc", "hd3_pair_dbc", "sndr_driver_db"):
        assert name in figures
    assert figures["drift_dbfs"] < -90

    # the record's pwm follows the drivers by 30 ps both ways, so no skew enters the prediction
    assert figures["skew_ps"] == pytest.approx(0.0, abs=0.01)
    third = 10 ** (-84 / 20) + 10 ** (-66 / 20)
    noise = point.noise_v_rthz ** 2 * 1e6 / point.full_scale_v ** 2
    assert figures["predicted_hd3_dbc"] == pytest.approx(20 * math.log10(third))
    assert figures["predicted_sndr_db"] == pytest.approx(
        10 * math.log10(0.125 / (noise + (0.5 * third) ** 2 / 2)))
    assert figures["predicted_sfdr_dbc"] == pytest.approx(-20 * math.log10(third))
    assert figures["analysis_s"] == 602.8 and figures["tran_points"] == 32458


def test_tone_deck_of_another_corner_fails(tmp_path):
    tone_run(tmp_path, "tt", tone_v=TONE_POINTS["ss_hot"].tone_v)
    tone_predictions(tmp_path)
    with pytest.raises(bench.BenchError, match="expects"):
        bench.tone_post(tmp_path, loop_environ(tmp_path, "tt", "27"))


@pytest.mark.parametrize("damage", ["no record", "garbled record", "short record", "no noise_v",
                                    "no analysis time", "no full scale", "no noise",
                                    "no loop hd3", "no idle frequency"])
def test_missing_or_garbled_tone_run_fails(tmp_path, damage):
    tone_run(tmp_path)
    tone_predictions(tmp_path, drop_key={"no full scale": "full_scale_v", "no noise": "noise_nv",
                                         "no loop hd3": "loop_hd3_dbc",
                                         "no idle frequency": "idle_mhz"}.get(damage))
    record, log = tmp_path / bench.TONE_RECORD, tmp_path / "run.log"
    if damage == "no record":
        record.unlink()
    elif damage == "garbled record":
        garble(record, 2000)
    elif damage == "short record":
        lines = record.read_text().splitlines()
        record.write_text("\n".join(lines[:len(lines) * 9 // 10]) + "\n")
    elif damage == "no noise_v":
        log.write_text("\n".join(line for line in log.read_text().splitlines()
                                 if not line.startswith("noise_v")) + "\n")
    elif damage == "no analysis time":
        log.write_text(log.read_text().replace("Total analysis time", "Total time"))
    with pytest.raises(bench.BenchError):
        bench.tone_post(tmp_path, loop_environ(tmp_path))


def test_tone_deck_picks_each_corners_tone_and_noise_by_its_vddd():
    deck = bench.tone_deck(TONE_POINTS, 15.3)
    assert deck.splitlines()[0].startswith("* asdm1 tone testbench") and bench.GENERATOR in deck
    expressions = {line.split()[1]: line.split("=", 1)[1].strip() for line in deck.splitlines()
                   if line.startswith(".param")}
    for name, point in TONE_POINTS.items():
        for key, value in (("tone_v", point.tone_v), ("noise_v", point.sigma_v)):
            assert keyed_value(expressions[key], point.vddd) == pytest.approx(value)
    elements = element_lines(deck)
    assert "xdut vdda vddd 0 inp inn pwm pwm_b asdm1" in elements
    assert "cpwm pwm 0 15.3f" in elements and "cpwmb pwm_b 0 15.3f" in elements
    assert any(line.startswith("vnoise noise 0 trrandom(2 2e-08 0 {noise_v} 0)") for line in elements)
    assert "tran 20p 3.71e-06 0 200p" in deck and "uic" not in deck


def keyed_value(expression, vddd):
    """The value that a keyed parameter expression gives at a vddd."""
    parts = expression.strip("{}").replace("?", ":").split(":")
    low, first, high, second, middle = (part.strip() for part in parts)
    if vddd < float(low.split("<")[1]):
        return float(first)
    if vddd > float(high.split(">")[1]):
        return float(second)
    return float(middle)


@pytest.mark.parametrize("vddds, message", [((1.8, 1.62, 1.65), "share"),
                                            ((1.8, 1.62), "one corner in each")])
def test_tone_deck_refuses_corners_it_cannot_tell_apart(vddds, message):
    points = {name: bench.TonePoint(vddd, 1.0, 150e-9)
              for name, vddd in zip(("tt", "ss_hot", "ff_cold"), vddds)}
    with pytest.raises(bench.BenchError, match=message):
        bench.tone_deck(points, 15.3)


@pytest.mark.parametrize("vddd", [1.70, 1.72, 1.88, 1.90])
def test_tone_deck_key_either_side_of_its_splits(vddd):
    expression = bench.keyed(TONE_POINTS, lambda point: point.tone_v)
    expected = (TONE_POINTS["ss_hot"].tone_v if vddd < 1.71 else
                TONE_POINTS["ff_cold"].tone_v if vddd > 1.89 else TONE_POINTS["tt"].tone_v)
    assert keyed_value(expression, vddd) == expected


@pytest.mark.parametrize("rise, fall", [(45e-12, 30e-12), (30e-12, 45e-12)])
def test_tone_skew_keeps_its_sign_and_enters_the_prediction(tmp_path, rise, fall):
    tone_run(tmp_path, rise=rise, fall=fall)
    tone_predictions(tmp_path)
    figures = bench.tone_post(tmp_path, loop_environ(tmp_path))
    assert figures["skew_ps"] == pytest.approx(1e12 * (rise - fall), abs=0.05)
    expected = theory.skew_hd2(15e-12, 62.5e6, 0.5)
    assert figures["predicted_hd2_dbc"] == pytest.approx(20 * math.log10(expected))


def test_tone_skew_ignores_the_chatter_before_the_settling(tmp_path):
    tone_run(tmp_path)
    tone_predictions(tmp_path)
    data = np.loadtxt(tmp_path / bench.TONE_RECORD)
    # a glitch of the driver pair 5 ns after the operating point, as the loop's first edges give
    early = np.searchsorted(data[:, 0], 5e-9)
    data[early, 5], data[early, 7] = data[early, 7], data[early, 5]
    np.savetxt(tmp_path / bench.TONE_RECORD, data)
    assert bench.tone_post(tmp_path, loop_environ(tmp_path))["skew_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_long_form_reads_its_full_scale_from_the_dc_phase(scale):
    # the deck's levels are +-0.25 of the predicted 1.0 V, so the loop sees +-0.25/scale
    dc_v = bench.TONE_DC_FRACTION * 1.0
    low, high = bench.dc_windows()
    source = events.Sequence(((0.0, events.Constant(-dc_v / scale)),
                              (high[1] - bench.TONE_DC_SETTLE_S, events.Constant(dc_v / scale))))
    edges = events.simulate(40e-6 / 1.6e-12, 4e-9, high[2], source)
    time = np.unique(np.concatenate([[0.0, high[2]], edges.times - 50e-12, edges.times + 50e-12]))
    pwm = trapezoid(time, edges.times, 0.0, 1.8, 60e-12)
    assert bench.dc_full_scale(time, pwm, 1.8, dc_v) == pytest.approx(scale, rel=1e-3)
