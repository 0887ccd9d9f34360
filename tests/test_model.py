# Model tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))

from runfiles import edit_line, write_wave  # noqa: E402
from wgain import model, model_bench  # noqa: E402
from wgain.waves import MeasurementError  # noqa: E402

UNIT = 1000.0
SEGMENTS = np.array([1.25e-6, 2.5e-6, 5e-6, 10e-6, 20e-6])


def known_core(follower=0.99, s_conductance=2e-6):
    return model.Core(model.RD_UNITS * UNIT, model.RF_UNITS * UNIT, s_conductance, SEGMENTS,
                      follower)


def replace_phase(core):
    return model.replace(core, phase_segments=SEGMENTS * 1.05)


def ideal_model(gain_of_code, thresholds=(-0.4, 0.4)):
    """A model whose core gain at each code is given, with an ideal sampler and settling."""
    class Table(model.Core):
        def gain(self, code, common_mode=0.0, phase=False):
            return np.asarray(gain_of_code)[code]

    core = Table(1.0, 1.0, 0.0, np.zeros(5), 1.0)
    channel = model.Channel(1.0, 0.0)
    sampling = model.Sampling((channel, channel), channel, 0.0)
    settling = model.Settling(slew=1e15, tau=1e-15, delay=0.0)
    return model.Model(core, sampling, settling, model.Timing(9e-9),
                       model.Comparator(thresholds))


# Gain against code

def test_gain_at_codes_is_the_resistor_ratio():
    core = known_core(follower=1.0, s_conductance=0.0)
    assert core.gain(0) == pytest.approx(1 + 9 / 7, rel=1e-12)
    conductance = 1 / (9 * UNIT) + SEGMENTS[4] + SEGMENTS[0]
    assert core.gain(17) == pytest.approx(1 + 1 / (7 * UNIT) / conductance, rel=1e-12)


def test_higher_code_lowers_the_gain():
    gains = known_core().gain(model.CODES)
    assert np.all(np.diff(gains) < 0)


def test_fit_recovers_the_conductances():
    truth = known_core()
    core, error_pct = model.fit_core(model.CODES, truth.gain(model.CODES), truth.follower, UNIT)
    assert error_pct < 1e-6
    assert core.s_conductance == pytest.approx(truth.s_conductance, rel=1e-4)
    assert core.segments == pytest.approx(SEGMENTS, rel=1e-6)


def test_fit_of_doubled_gains_is_another_curve():
    truth = known_core()
    doubled, _ = model.fit_core(model.CODES, 2 * truth.gain(model.CODES), truth.follower, UNIT)
    assert not np.allclose(doubled.gain(model.CODES), truth.gain(model.CODES), rtol=0.01)


def test_fit_refuses_inverted_gains():
    truth = known_core()
    with pytest.raises(model.ModelError, match="at or below"):
        model.fit_core(model.CODES, -truth.gain(model.CODES), truth.follower, UNIT)


def test_transfer_terms():
    x = np.linspace(-0.25, 0.25, 51)
    offset, linear, second, third = model.fit_transfer(x, 0.01 + 2 * (x + 0.1 * x**2 - 0.5 * x**3))
    assert (offset, linear, second, third) == pytest.approx((0.01, 2, 0.1, -0.5), rel=1e-6)


# Settling

def test_settling_slews_then_settles():
    settling = model.Settling(slew=0.5e9, tau=1e-9, delay=0.5e-9)
    assert settling.value(0.0, 1.0, 0.5e-9) == pytest.approx(0.0)
    assert settling.value(0.0, 1.0, 1.0e-9) == pytest.approx(0.25)
    assert settling.value(0.0, -1.0, 1.0e-9) == pytest.approx(-0.25)
    assert settling.value(0.0, 1.0, 1.5e-9) == pytest.approx(0.5)
    assert settling.value(0.0, 1.0, 2.5e-9) == pytest.approx(1 - 0.5 * np.exp(-1))
    assert settling.value(0.2, 0.3, 1.5e-9) == pytest.approx(0.3 - 0.1 * np.exp(-1))


def test_settling_fit_recovers_a_step():
    truth = model.Settling(slew=0.4e9, tau=1.1e-9, delay=1.5e-9)
    times = np.arange(0.5e-9, 9.8e-9, 0.05e-9)
    segments = [(times, truth.value(start, final, times), start)
                for start, final in ((0.0, -0.4), (-0.4, 0.0), (0.0, 0.4), (0.5, -0.5))]
    fitted, finals, _ = model.fit_settling(segments)
    assert finals == pytest.approx([-0.4, 0.0, 0.4, -0.5], abs=1e-6)
    for start, final in ((0.0, -0.4), (0.4, -0.4)):
        assert fitted.value(start, final, 9.3e-9) == pytest.approx(
            truth.value(start, final, 9.3e-9), abs=2e-6)


# Memory

def test_sampling_fit_recovers_transfer_memory_and_slow_segments():
    core = known_core()
    truth = model.Sampling((model.Channel(0.98, 1e-3), model.Channel(0.975, -2e-3)),
                           model.Channel(0.97, 1e-3), 0.015)
    phased = model.replace(core, phase_segments=SEGMENTS * [0.9, 0.95, 0.98, 1.02, 0.99])
    samples, previous = [], 0.0
    for n, channel, path, vid, code in model_bench.step_samples():
        chosen = truth.calibration if path == "calibration" else truth.signal[channel - 1]
        previous = truth.next_input(vid, previous, chosen)
        samples.append((channel, path, vid, code,
                        phased.output(code, previous, phase=True) + chosen.offset))
    fitted, segments, rms_mv = model.fit_sampling(samples, core)
    assert rms_mv < 1e-6
    assert fitted.memory == pytest.approx(0.015, rel=1e-4)
    assert fitted.signal[1].transfer == pytest.approx(0.975, rel=1e-6)
    assert fitted.calibration.transfer == pytest.approx(0.97, rel=1e-6)
    assert segments == pytest.approx(phased.phase_segments, rel=1e-4)


# First phase after a code change

STEADY = np.array([-0.398, -0.396, -0.393, -0.387, -0.401])


@pytest.mark.parametrize("share", [-0.003, 0.0011])
def test_edge_share_of_the_code_edges(share):
    assert model.fit_edge_share(STEADY * (1 + share), STEADY) == pytest.approx(share, rel=1e-9)


def test_edge_share_is_the_least_squares_share():
    # One edge short by 0.2% and one by 0.4%, of equal size
    steady = np.array([-0.4, 0.4])
    settled = steady * [0.998, 0.996]
    assert model.fit_edge_share(settled, steady) == pytest.approx(-0.003, rel=1e-9)


def test_edge_share_from_the_step_samples():
    core = replace_phase(known_core())
    sampling = model.Sampling((model.Channel(0.98, 1e-3), model.Channel(0.975, -2e-3)),
                              model.Channel(0.97, 1e-3), 0.015)
    samples = [(channel, path, vid, code, None)
               for _, channel, path, vid, code in model_bench.step_samples()]
    steady, offsets = model.sampling_outputs(samples, sampling, core)
    edges = list(model_bench.CODE_EDGES)
    assert np.all(offsets[edges] == 1e-3)
    assert np.all(np.abs(steady[edges]) > 0.3)
    assert model.fit_edge_share(steady[edges] * 0.9975, steady[edges]) == pytest.approx(-0.0025)


@pytest.mark.parametrize("settled, steady", [
    ([], []),
    (STEADY[:4], STEADY),
    ([-0.398, np.nan, -0.393], [-0.398, -0.396, -0.393]),
    ([-0.398, 0.001], [-0.398, 0.0]),
    ([[-0.398]], [[-0.398]]),
])
def test_edge_share_refuses_garbled_edges(settled, steady):
    with pytest.raises(model.ModelError, match="code-edge fit"):
        model.fit_edge_share(settled, steady)


# Search as the calibration logic runs it

def falling_curve(crossing):
    """Gain above 2 up to and including code crossing, 0.5% a code."""
    return 2 * (1 + 0.005 * (crossing + 0.5 - model.CODES))


@pytest.mark.parametrize("crossing", [0, 3, 10, 16, 21, 30])
def test_search_finds_the_last_code_above_two(crossing):
    code, searches, _ = ideal_model(falling_curve(crossing)).calibrate()
    assert searches == [crossing, crossing]
    assert code == crossing


def test_search_clips_at_the_ends():
    assert ideal_model(falling_curve(40)).calibrate()[:2] == (31, [31, 31])
    assert ideal_model(falling_curve(-5)).calibrate()[:2] == (0, [0, 0])


@pytest.mark.parametrize("offset, expected", [(0.004, (12, 8)), (-0.004, (8, 12))])
def test_comparator_offset_splits_the_searches(offset, expected):
    # An offset shifts both thresholds the same way: polarity 0 then keeps bits down
    # to a gain of 2 - 5 offset, and polarity 1 only above 2 + 5 offset.
    curve = 2 + 0.01 * (10.5 - model.CODES)
    code, searches, _ = ideal_model(curve, (-0.4 + offset, 0.4 + offset)).calibrate()
    assert tuple(searches) == expected
    assert code == 10


def test_average_rounds_up():
    curve = 2 + 0.01 * (10.5 - model.CODES)
    code, searches, _ = ideal_model(curve, (-0.4 + 0.004, 0.4 - 0.006)).calibrate()
    assert searches == [12, 13]
    assert code == 13


def test_pair_gain_is_the_gain_after_zero():
    amplifier = ideal_model(np.full(32, 2.0))
    amplifier.sampling = model.Sampling((model.Channel(0.99, 0.003), model.Channel(0.98, 0.0)),
                                        model.Channel(0.99, 0.0), 0.01)
    gains = amplifier.pair_gains(16)
    assert gains[1] == pytest.approx(2 * 0.99, rel=1e-3)
    assert gains[2] == pytest.approx(2 * 0.98, rel=1e-3)


# Damaged simulation output

def write_comparator(directory, offsets, thresholds, decisions=None, output=1.8):
    """Wave of one comparator sweep whose latch input is 3 times the residue's
    distance below each polarity's threshold offset."""
    directory.mkdir(exist_ok=True)
    levels = model_bench.residue_levels(offsets)
    count = len(offsets[0])
    times, dec, clock, latches, vod = [], [], [], [], []
    for period, level in enumerate(levels):
        polarity = int(period >= count)
        offset = offsets[polarity][period - polarity * count]
        value = -3 * (offset - thresholds[polarity])
        bit = int(value < 0) if decisions is None else decisions[period]
        ready = model_bench.FIRST_READY + model_bench.PERIOD * period
        fire = ready - 7e-9
        for instant, clk in ((ready - 19.4e-9, 0.0), (fire - 1e-9, 0.0), (fire, 1.8),
                             (ready - 0.5e-9, 1.8), (ready - 0.3e-9, 0.0), (ready, 0.0)):
            times.append(instant)
            clock.append(clk)
            dec.append(output * bit)
            latches.append(value)
            vod.append(level)
    write_wave(directory, {"time": times, "v(dec)": dec, "v(clkc)": clock, "latch": latches,
                           "vod": vod})


def sweep_comparator(directory, thresholds):
    """Coarse and fine sweeps as the bench runs them, on a comparator of known thresholds."""
    coarse = (list(model_bench.COARSE_OFFSETS),) * 2
    write_comparator(directory / "coarse", coarse, thresholds)
    decisions, latches = model_bench.read_comparator(directory / "coarse", coarse, 1.8)
    fine = tuple(model_bench.fine_offsets(
        model_bench.COARSE_OFFSETS, model_bench.bracket(coarse[polarity], decisions[polarity],
                                                        polarity)) for polarity in (0, 1))
    write_comparator(directory / "fine", fine, thresholds)
    fine_decisions, fine_latches = model_bench.read_comparator(directory / "fine", fine, 1.8)
    return model_bench.fit_comparator((coarse, decisions, latches),
                                      (fine, fine_decisions, fine_latches))


@pytest.mark.parametrize("offsets", [(-0.0012, 0.0007), (0.0023, -0.0041)])
def test_comparator_thresholds(tmp_path, offsets):
    comparator, figures = sweep_comparator(tmp_path, offsets)
    assert comparator.thresholds == pytest.approx((-0.4 + offsets[0], 0.4 + offsets[1]),
                                                  abs=1e-7)
    assert figures["comparator_offset_mv"] == pytest.approx(sum(offsets) / 2 * 1e3, abs=1e-4)


def test_comparator_threshold_at_the_ends_of_the_bracket(tmp_path):
    comparator, _ = sweep_comparator(tmp_path, (-0.0096, 0.0098))
    assert comparator.thresholds == pytest.approx((-0.4096, 0.4098), abs=1e-7)


@pytest.mark.parametrize("offsets", [(-0.0105, 0.0), (0.0, 0.0102)])
def test_comparator_threshold_outside_the_bracket_fails(tmp_path, offsets):
    with pytest.raises(MeasurementError, match="no threshold inside the bracket"):
        sweep_comparator(tmp_path, offsets)


@pytest.mark.parametrize("decisions", [[0, 1, 0, 1, 1], [1, 1, 0, 0, 0], [0, 0, 1, 1], [0, 2, 1, 1, 1]])
def test_comparator_refuses_garbled_decisions(decisions):
    with pytest.raises(MeasurementError, match="polarity 1 decisions"):
        model_bench.bracket(model_bench.COARSE_OFFSETS, decisions, 1)


def test_comparator_refuses_a_swapped_sweep(tmp_path):
    coarse = (list(model_bench.COARSE_OFFSETS),) * 2
    write_comparator(tmp_path, coarse, (0.0, 0.0), decisions=[0, 0, 1, 1, 1, 1, 1, 0, 0, 0])
    decisions, _ = model_bench.read_comparator(tmp_path, coarse, 1.8)
    assert decisions == ([0, 0, 1, 1, 1], [1, 1, 0, 0, 0])
    with pytest.raises(MeasurementError, match="change once from 0 to 1"):
        model_bench.bracket(coarse[1], decisions[1], 1)


def test_comparator_refuses_an_output_between_the_rails(tmp_path):
    coarse = (list(model_bench.COARSE_OFFSETS),) * 2
    write_comparator(tmp_path, coarse, (0.0, 0.0), output=0.9)
    with pytest.raises(MeasurementError, match="no decision"):
        model_bench.read_comparator(tmp_path, coarse, 1.8)


def test_comparator_refuses_levels_of_another_sweep(tmp_path):
    coarse = (list(model_bench.COARSE_OFFSETS),) * 2
    write_comparator(tmp_path, coarse, (0.0, 0.0))
    shifted = ([offset + 0.001 for offset in model_bench.COARSE_OFFSETS],) * 2
    with pytest.raises(MeasurementError, match="not the sweep's"):
        model_bench.read_comparator(tmp_path, shifted, 1.8)


def test_comparator_refuses_a_fine_sweep_outside_the_coarse_bracket(tmp_path):
    coarse = (list(model_bench.COARSE_OFFSETS),) * 2
    fine = ([-0.004, -0.003, -0.002, -0.001],) * 2
    write_comparator(tmp_path / "coarse", coarse, (0.0015, 0.0015))
    write_comparator(tmp_path / "fine", fine, (0.0015, 0.0015), decisions=[1] * 8)
    with pytest.raises(MeasurementError, match="fine levels"):
        model_bench.fit_comparator(
            (coarse, *model_bench.read_comparator(tmp_path / "coarse", coarse, 1.8)),
            (fine, *model_bench.read_comparator(tmp_path / "fine", fine, 1.8)))


def test_comparator_sweep_fills_the_deck():
    values = model_bench.comparator_values(([-0.01, 0.0], [0.0, 0.01]))
    assert values["PERIODS"] == "4"
    assert float(values["POLARITY_START"]) == pytest.approx(50.7e-9)
    assert "1.105000" in values["RESIDUE_N"] and "1.105000" in values["RESIDUE_P"]
    assert "0.695000" in values["RESIDUE_P"]
    with pytest.raises(MeasurementError, match="equal length"):
        model_bench.comparator_values(([-0.01, 0.0], [0.0]))


def test_comparator_refuses_a_missing_wave(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        model_bench.read_comparator(tmp_path, (list(model_bench.COARSE_OFFSETS),) * 2, 1.8)


def test_comparator_refuses_a_cut_wave(tmp_path):
    coarse = (list(model_bench.COARSE_OFFSETS),) * 2
    write_comparator(tmp_path, coarse, (0.0, 0.0))
    path = tmp_path / "wave.txt"
    path.write_text(path.read_text()[:-9])
    with pytest.raises(MeasurementError, match="cut"):
        model_bench.read_comparator(tmp_path, coarse, 1.8)


def write_codes(directory, core, skip=None):
    lines = [" v-sweep v(code) v(dif) vod vs vocm"]
    for code in range(32):
        if code == skip:
            continue
        for dif in (-0.2, 0.2):
            vod = core.gain(code) * dif
            lines.append(f" {dif: .10e} {code: .10e} {dif: .10e} {vod: .10e} "
                         f"{core.follower * dif: .10e} {0.9: .10e}")
    (directory / "codes.txt").write_text("\n".join(lines) + "\n")


def write_core_dc(directory, core, skip=None):
    write_codes(directory, core, skip)
    x = np.round(np.arange(-0.25, 0.2501, 0.01), 6)
    rows = [" v-sweep v(dif) vod vs"]
    rows += [f" {v: .10e} {v: .10e} {core.gain(16) * v: .10e} {v: .10e}" for v in x]
    (directory / "transfer.txt").write_text("\n".join(rows) + "\n")
    rows = [" v-sweep v(cmo) v(dif) vod vocm"]
    for cm in (-0.025, 0.0, 0.025):
        for dif in (-0.2, 0.0, 0.2):
            rows.append(f" {dif: .10e} {cm: .10e} {dif: .10e} {core.gain(16) * dif: .10e} "
                        f"{0.9: .10e}")
    (directory / "common_mode.txt").write_text("\n".join(rows) + "\n")
    (directory / "operating.txt").write_text(
        f"unit_ohm = {UNIT}\nvcmi_v = 1.15\nvs_v = 0.5\nvocm_v = 0.9\n")


def test_core_dc_reads_its_files(tmp_path):
    truth = known_core()
    write_core_dc(tmp_path, truth)
    core, figures = model_bench.fit_core_dc(tmp_path)
    assert figures["core_gain_code16"] == pytest.approx(truth.gain(16), rel=1e-9)
    assert core.segments == pytest.approx(SEGMENTS, rel=1e-5)


def test_core_dc_refuses_a_missing_code(tmp_path):
    write_core_dc(tmp_path, known_core(), skip=7)
    with pytest.raises(MeasurementError, match="not 0 to 31"):
        model_bench.fit_core_dc(tmp_path)


def test_core_dc_refuses_a_garbled_value(tmp_path):
    write_core_dc(tmp_path, known_core())
    edit_line(tmp_path / "codes.txt", 5, " 2.0e-01 1.0e+00 2.0e-01 nan 1.0e-01 9.0e-01")
    with pytest.raises(MeasurementError, match="not finite"):
        model_bench.fit_core_dc(tmp_path)


def test_core_dc_refuses_a_missing_operating_point(tmp_path):
    write_core_dc(tmp_path, known_core())
    (tmp_path / "operating.txt").write_text("vcmi_v = 1.15\n")
    with pytest.raises(MeasurementError, match="unit_ohm"):
        model_bench.fit_core_dc(tmp_path)


def test_noise_needs_resistor_noise(tmp_path):
    (tmp_path / "core_noise.txt").write_text(
        "onoise_total = 1e-3\nonoise_total_m.xcore.x1.msky130_fd_pr__nfet_01v8 = 1e-3\n")
    (tmp_path / "sampler_noise.txt").write_text("onoise_total = 8e-5\n")
    with pytest.raises(MeasurementError, match="no resistor"):
        model_bench.fit_noise(tmp_path, 2.0)


def test_simulator_errors_are_failures(tmp_path):
    with pytest.raises(MeasurementError, match="Error"):
        model_bench.check_log(tmp_path, "Circuit: x\nError: no such vector vod\n")
    model_bench.check_log(tmp_path, "Warning: vdd ramps\nNote: gmin stepping\n")


def test_bench_fails_without_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main([]) != 0
    assert capsys.readouterr().out == ""


def test_compare_shift_moves_the_searches():
    # A residue that shrinks by 1% before the comparator samples it reads as 1% less gain.
    curve = 2 + 0.01 * (10.5 - model.CODES)
    amplifier = ideal_model(curve)
    amplifier.timing = model.Timing(9e-9, compare_shift=-0.01)
    code, searches, _ = amplifier.calibrate()
    assert searches == [8, 8]
    assert code == 8


@pytest.mark.parametrize("share, expected", [(-0.01, [8, 8]), (0.01, [12, 12])])
def test_edge_share_moves_the_searches(share, expected):
    # Every trial after the first changes the code, so a 1% share reads as 1% of gain
    # there, and the first trial at code 16 is far from the threshold.
    curve = 2 + 0.01 * (10.5 - model.CODES)
    amplifier = ideal_model(curve)
    amplifier.core.edge_share = share
    code, searches, _ = amplifier.calibrate()
    assert searches == expected
    assert code == expected[0]


def test_edge_share_leaves_a_held_code():
    amplifier = ideal_model(np.full(32, 2.0))
    held = amplifier.pair_gains(16)
    amplifier.core.edge_share = -0.01
    assert amplifier.pair_gains(16) == pytest.approx(held, rel=1e-12)


def test_saved_model_keeps_the_edge_share(tmp_path):
    core = replace_phase(known_core())
    core.edge_share = -0.0021
    channel = model.Channel(0.97, 0.0)
    settling = model.Settling(slew=0.3e9, tau=0.5e-9, delay=1e-9)
    amplifier = model.Model(core, model.Sampling((channel, channel), channel, 0.01), settling,
                            model.Timing(9.8e-9), model.Comparator(), model.Noise(5e-4, 8e-5),
                            settling)
    assert model.from_dict(model.to_dict(amplifier)).core.edge_share == -0.0021
