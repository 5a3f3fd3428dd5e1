import numpy as np
import pytest

from twisq import model_bench, records
from twisq.model import (CLOCK_S, FIRST_RELEASE_EDGE, FRAME_CLOCKS, Channel, Filter, Pair, Ramp, Squarer, code_sum,
                         edge_time, fit_filter, fit_ramp)


def ideal_squarer(c2=8.0, c0=0.0):
    """A squarer with no dynamics: its tones at 1 MHz are exactly those of c2 v^2."""
    amplitudes = np.array([0.05, 0.1])
    mean = c2 * amplitudes**2 / 2
    second = -c2 * amplitudes**2 / 2 * np.exp(0j)
    return Squarer(c0=c0, c1=0.0, c2=c2, tone_frequencies=np.array([1e6]), tone_amplitudes=amplitudes,
                   tone_mean=mean[None, :].astype(complex), tone_first=np.zeros((1, 2), dtype=complex),
                   tone_second=second[None, :].astype(complex))


def linear_channel(slope_lsb=1e-3, delay=0.0, offset=0.0):
    """One LSB of filter output a clock, no pedestal, no filter lag to speak of."""
    ramp = Ramp(pedestal=0.0, slope=slope_lsb / CLOCK_S, curvature=0.0, delay=delay)
    return Channel(squarer=ideal_squarer(), filter=Filter(a=1e-9, b=1e-19), ramps={"wide": ramp, "narrow": ramp},
                   offset=offset)


def frame_code(channel, level):
    t = np.arange(0, 10e-6, 0.25e-9)
    codes = channel.convert(t, np.full_like(t, level), "wide")
    return codes[1][1]


def test_filter_fit_returns_the_poles_it_was_made_from():
    f = np.logspace(3, 6.5, 60)
    made = Filter(a=1.2e-6, b=1.5e-13)
    fitted = fit_filter(f, made.response(f))
    assert fitted.a == pytest.approx(made.a, rel=1e-9)
    assert fitted.b == pytest.approx(made.b, rel=1e-9)


def test_filter_starts_in_the_steady_state():
    t = np.arange(0, 5e-6, 1e-9)
    out = Filter(a=1.2e-6, b=1.5e-13).apply(t, np.full_like(t, 0.03))
    assert np.allclose(out, 0.03, atol=1e-9)


def test_ramp_fit_on_an_exact_parabola():
    tau = np.linspace(0, 4e-6, 400)
    ramp = fit_ramp(tau, 2e-4 + 18e3 * tau + 3e7 * tau**2)
    assert (ramp.pedestal, ramp.slope, ramp.curvature) == pytest.approx((2e-4, 18e3, 3e7), rel=1e-6)


def test_straight_ramp_has_no_nonlinearity_and_a_curved_one_has():
    assert Ramp(0.0, 18e3, 0.0, 0.0).nonlinearity_pct == pytest.approx(0, abs=1e-9)
    # a parabola departs from its chord by a quarter of its curvature term at mid-span
    span = 128 * CLOCK_S
    curved = Ramp(0.0, 18e3, 1e6, 0.0)
    expected = 1e6 * span**2 / 4 / (18e3 * span + 1e6 * span**2) * 100
    assert curved.nonlinearity_pct == pytest.approx(expected, rel=1e-3)


def test_frame_code_counts_clocks_to_the_crossing():
    channel = linear_channel()
    # 10.5 LSB crosses half-way through the eleventh clock, so the eleventh edge reads it: code 10
    assert frame_code(channel, 10.5e-3) == 10
    assert frame_code(channel, 60.2e-3) == 60


def test_frame_code_catches_a_slope_off_by_two():
    assert frame_code(linear_channel(slope_lsb=2e-3), 60.2e-3) == 30


def test_comparator_delay_and_offset_move_the_code():
    assert frame_code(linear_channel(delay=2 * CLOCK_S), 10.5e-3) == 12
    assert frame_code(linear_channel(offset=3e-3), 10.5e-3) == 13


def test_overload_is_held_at_127_and_a_negative_level_reads_0():
    channel = linear_channel()
    assert frame_code(channel, 140e-3) == 127
    assert frame_code(channel, -5e-3) == 0


def test_frames_follow_the_control_timing():
    channel = linear_channel()
    t = np.arange(0, 22e-6, 0.5e-9)
    times = [time for time, _ in channel.convert(t, np.full_like(t, 0.01), "wide")]
    assert len(times) == 5
    assert times[0] == pytest.approx(edge_time(FIRST_RELEASE_EDGE + 131))
    assert np.allclose(np.diff(times), FRAME_CLOCKS * CLOCK_S)


def test_ideal_squarer_has_unit_mean_square_gain_and_static_low_frequencies():
    squarer = ideal_squarer()
    assert squarer.mean_square_gain(0.1, 1e6) == pytest.approx(1.0, rel=1e-9)
    t = np.array([0.0, 2.5e-3])
    assert squarer.output(t, 0.1, 100.0) == pytest.approx(8.0 * (0.1 * np.sin(2 * np.pi * 100 * t)) ** 2)


def test_ideal_squarer_output_is_the_square_of_the_sine():
    t = np.linspace(0, 2e-6, 101)
    out = ideal_squarer().output(t, 0.1, 1e6)
    assert out == pytest.approx(8.0 * (0.1 * np.sin(2 * np.pi * 1e6 * t)) ** 2, abs=1e-12)


def test_compare_takes_the_largest_difference_in_either_order():
    model = [(8.73e-6, 60), (12.98e-6, 64), (17.23e-6, 61), (21.48e-6, 63)]
    measured = [(8.73e-6, 61), (12.98e-6, 61), (17.23e-6, 61), (21.48e-6, 63)]
    assert model_bench.compare(model, measured) == 3
    assert model_bench.compare(list(reversed(model)), list(reversed(measured))) == 3


def test_compare_refuses_a_frame_the_model_lacks():
    measured = [(8.73e-6, 61), (12.98e-6, 61), (17.23e-6, 61), (21.48e-6, 63)]
    with pytest.raises(model_bench.BenchError):
        model_bench.compare(measured[:3], measured)


def test_worst_frame_is_the_one_furthest_from_mid_scale_in_either_order():
    codes = [(7e-6, 60), (9e-6, 72), (11e-6, 66)]
    assert model_bench.worst(codes) == 72
    assert model_bench.worst(list(reversed(codes))) == 72


def test_only_the_channel_switch_adds_the_channel_and_pair_runs():
    blocks = [name for name, _ in model_bench.decks("tt", channel=False)]
    full = [name for name, _ in model_bench.decks("tt", channel=True)]
    channels = [model_bench.channel_name(amplitude) for amplitude in model_bench.LEVELS]
    assert not set(channels) & set(blocks)
    assert model_bench.PAIR_NAME not in blocks
    assert full == [model_bench.PAIR_NAME] + channels + blocks
    assert model_bench.arguments(["--channel"]).channel and not model_bench.arguments([]).channel


def test_records_need_the_model_run(tmp_path):
    with pytest.raises(records.RecordError):
        records.model_folder(tmp_path, "tt")


def test_records_need_the_comparison_with_the_channel(tmp_path):
    folder = tmp_path / "model" / "spec" / "model" / "tt"
    with pytest.raises(records.RecordError):
        records.comparison_figures(tmp_path)
    folder.mkdir(parents=True)
    (folder / "params.json").write_text('{"figures": {"range_ratio": 4.0}}')
    with pytest.raises(records.RecordError):
        records.comparison_figures(tmp_path)
    (folder / "params.json").write_text('{"comparison": {"code_error": 1}}')
    assert records.comparison_figures(tmp_path) == {"code_error": 1}


def test_garbled_bench_log_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("vn_uv = 150\nvn_uv = 151\n", "vn_uv")
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("nothing here\n", "vn_uv")


def test_pair_must_share_one_ramp():
    channel = linear_channel()
    with pytest.raises(ValueError):
        Pair(i=channel, q=linear_channel())
    assert Pair.matched(channel).q.ramps is channel.ramps


def test_matched_pair_reads_alike_at_the_same_input_and_in_quadrature_a_quarter_period_apart():
    pair = Pair.matched(linear_channel(slope_lsb=0.5e-3))
    same_i, same_q = pair.run(0.1, quadrature=False)
    assert same_i == same_q
    quad_i, quad_q = pair.run(0.1)
    # the same frames, and Q is I a quarter period (250 ns) later in time
    assert [t for t, _ in quad_i] == [t for t, _ in quad_q]
    ahead_i, _ = pair.run(0.1, phase=np.pi / 2, quadrature=False)
    assert quad_q == ahead_i


def test_code_sum_adds_frame_by_frame_and_refuses_frames_that_differ():
    i = [(8.73e-6, 60), (12.98e-6, 64)]
    q = [(8.73e-6, 70), (12.98e-6, 61)]
    assert code_sum(i, q) == [(8.73e-6, 130), (12.98e-6, 125)]
    with pytest.raises(ValueError):
        code_sum(i, q[:1])
    with pytest.raises(ValueError):
        code_sum(i, [(8.74e-6, 70), (12.98e-6, 61)])


def test_pair_draws_with_no_mismatch_read_no_difference(monkeypatch):
    monkeypatch.setattr(records, "sample_values", lambda build, bench, figure: np.zeros(30))
    monkeypatch.setattr(records, "DRAWS", 3)
    rows = records.pair_mismatch_rows("unused", linear_channel(slope_lsb=0.5e-3))
    assert [row["difference"] for row in rows] == [0, 0, 0]
    assert rows[0]["code_i"] == rows[0]["code_q"]


def test_pair_draws_catch_an_offset_in_one_channel(monkeypatch):
    # one 30-sample spread, so every draw moves each channel by its own offset
    spread = np.array([-1.0, 1.0] * 15)
    monkeypatch.setattr(records, "sample_values", lambda build, bench, figure: spread if figure == "trip_err_mv" else np.zeros(30))
    monkeypatch.setattr(records, "DRAWS", 20)
    rows = records.pair_mismatch_rows("unused", linear_channel(slope_lsb=0.5e-3))
    assert max(abs(row["difference"]) for row in rows) >= 2


def test_inlined_deck_puts_project_includes_in_place_and_points_the_logic_at_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "sim").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "sim" / "top.spice").write_text("title\n.include spice/logic.spice\n.include /elsewhere/kit.spice\n.end\n")
    (tmp_path / "spice" / "logic.spice").write_text('.model m d_cosim sim_args=["$ROOT/build/rtl/x.vvp"]\n')
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    text = model_bench.inlined("sim/top.spice")
    assert 'sim_args=["./cosim"]' in text and "$ROOT" not in text
    assert ".include /elsewhere/kit.spice" in text
    (tmp_path / "spice" / "logic.spice").write_text('sim_args=["a"]\nsim_args=["b"]\n')
    with pytest.raises(model_bench.BenchError):
        model_bench.inlined("sim/top.spice")
