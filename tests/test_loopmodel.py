"""Loop model tests: linear equations, the SystemVerilog model and the step comparison"""

import math

import numpy as np
import pytest

from sawyer import loopmodel as lm

PLAN = dict(slope_a=200e-6, r_ohm=22e3, c1_f=15e-12, c2_f=0.5e-12, kvco_hz_per_v=-100e6)


def textbook(**changes):
    """Second-order loop with no C2, so its margin and bandwidth have closed forms."""
    values = dict(PLAN, c2_f=0.0, sampling_lag=False)
    values.update(changes)
    return lm.LoopParameters(**values)


def hand_figures(p):
    """Crossover, margin and -3 dB bandwidth of the textbook loop, worked by hand."""
    a = p.slope_a * abs(p.kvco_hz_per_v) / (p.n_div * p.c1_f)
    tau = p.r_ohm * p.c1_f
    # |L| = a sqrt(1 + (w tau)^2) / w^2 = 1 is a quadratic in w^2
    crossover = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    margin = math.degrees(math.atan(crossover * tau))
    natural = math.sqrt(a)
    damping = natural * tau / 2
    spread = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1))
    return crossover / (2 * math.pi), margin, bandwidth / (2 * math.pi)


def flat_table(gain=-100e6, vdd=1.8, step=0.005):
    grid = np.arange(0.0, vdd + step / 2, step)
    return np.array([4.0e9 + (8 - code) * 40e6 + gain * (grid - vdd / 2) for code in range(16)])


def model_parameters(**changes):
    values = dict(
        corner="test", vdd=1.8, vmid=0.9, compliance_low_v=0.35, compliance_high_v=1.39,
        null_lag_s=0.0, slope_null_a=200e-6, slope_minus60_a=200e-6, slope_plus60_a=200e-6,
        reset_s=150e-12, r_ohm=22e3, c1_f=15e-12, c2_f=0.5e-12, preset_s=0.2e-6,
        grid_start_v=0.0, grid_step_v=0.005, band_hz=flat_table(), lock_code=8,
    )
    values.update(changes)
    return lm.ModelParameters(**values)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    print("compiling the model with iverilog")
    return lm.compile_model(tmp_path_factory.mktemp("image"))


# Linear loop against hand figures
def test_textbook_loop_margin_and_bandwidth():
    p = textbook()
    crossover, margin, bandwidth = hand_figures(p)
    print(f"hand: {crossover / 1e6:.4f} MHz, {margin:.3f} deg, bandwidth {bandwidth / 1e6:.4f} MHz")
    assert lm.crossover_hz(p) == pytest.approx(crossover, rel=1e-6)
    assert lm.phase_margin_deg(p) == pytest.approx(margin, abs=1e-4)
    assert lm.bandwidth_hz(p) == pytest.approx(bandwidth, rel=1e-6)


def test_textbook_loop_with_the_sampling_lag():
    p = textbook(sampling_lag=True)
    crossover, margin, bandwidth = hand_figures(textbook())

    # The lag leaves |L| alone and takes w T / 2 of phase at the crossover
    lag = math.degrees(2 * math.pi * crossover / (2 * p.f_ref))
    assert lm.crossover_hz(p) == pytest.approx(crossover, rel=1e-6)
    assert lm.phase_margin_deg(p) == pytest.approx(margin - lag, abs=1e-4)
    assert lm.bandwidth_hz(p) > bandwidth


def test_doubled_slope_moves_every_figure():
    base, doubled = textbook(), textbook(slope_a=2 * PLAN["slope_a"])
    assert lm.crossover_hz(doubled) == pytest.approx(hand_figures(doubled)[0], rel=1e-6)
    assert lm.crossover_hz(doubled) > 1.5 * lm.crossover_hz(base)
    assert lm.bandwidth_hz(doubled) == pytest.approx(hand_figures(doubled)[2], rel=1e-6)


def test_plan_loop_figures():
    # The plan's loop: 2.15 MHz crossover, 3.2 MHz bandwidth and 66 deg with the lag
    p = lm.LoopParameters(**PLAN)
    assert lm.crossover_hz(p) == pytest.approx(2.15e6, rel=0.01)
    assert lm.bandwidth_hz(p) == pytest.approx(3.2e6, rel=0.02)
    assert lm.phase_margin_deg(p) == pytest.approx(66.0, abs=0.5)


def test_positive_gain_is_refused():
    with pytest.raises(ValueError):
        lm.LoopParameters(**dict(PLAN, kvco_hz_per_v=100e6))
    with pytest.raises(ValueError):
        lm.LoopParameters(**dict(PLAN, r_ohm=0.0))


# Sampled form
def test_sampled_loop_agrees_with_its_open_loop_and_with_the_continuous_form():
    p = lm.LoopParameters(**PLAN)
    offsets = lm.sampled_step_offsets_ps(p, 2.0, 800)
    assert offsets[0] == pytest.approx(2.0)
    assert abs(offsets[-1]) < 1e-4
    from_step = lm.sampled_bandwidth_hz(lm.step_response(offsets, 0.0, 2.0), 1 / lm.F_REF)

    # Closed loop of the sampled open-loop gain, on a fine grid
    grid = np.geomspace(1e5, 3e7, 20000)
    gain = lm.sampled_open_loop_gain(p, grid)
    closed = np.abs(gain / (1 + gain))
    from_gain = grid[np.flatnonzero(closed < 1 / math.sqrt(2))[0]]
    assert from_step == pytest.approx(from_gain, rel=1e-3)

    # The sampled loop lies between the continuous forms with and without the lag
    without = lm.bandwidth_hz(lm.LoopParameters(**PLAN, sampling_lag=False))
    assert without < from_step < lm.bandwidth_hz(p)
    assert from_step == pytest.approx(without, rel=0.02)
    assert lm.phase_margin_deg(p) < lm.sampled_phase_margin_deg(p) < 70.0


def test_sampled_loop_needs_c2():
    with pytest.raises(ValueError):
        lm.sampled_step_offsets_ps(textbook(), 2.0, 100)


# Bandwidth of a sampled step response
def test_sampled_bandwidth_of_a_first_order_response():
    period = 8e-9
    for pole in (0.9, 0.97):
        response = 1 - pole ** np.arange(2000)
        # |H|^2 = (1 - a)^2 / (1 - 2 a cos wT + a^2) = 1/2
        cosine = (1 + pole * pole - 2 * (1 - pole) ** 2) / (2 * pole)
        expected = math.acos(cosine) / (2 * math.pi * period)
        assert lm.sampled_bandwidth_hz(response, period) == pytest.approx(expected, rel=1e-6)
    faster = lm.sampled_bandwidth_hz(1 - 0.9 ** np.arange(2000), period)
    slower = lm.sampled_bandwidth_hz(1 - 0.97 ** np.arange(2000), period)
    assert faster > 2 * slower


def test_sampled_bandwidth_refuses_bad_responses():
    with pytest.raises(ValueError):
        lm.sampled_bandwidth_hz(1 - 0.99 ** np.arange(100), 8e-9)
    with pytest.raises(ValueError):
        lm.sampled_bandwidth_hz(np.full(100, np.nan), 8e-9)
    with pytest.raises(ValueError):
        lm.sampled_bandwidth_hz(np.ones(5), 8e-9)


def test_step_response_sign():
    response = lm.step_response([12.0, 7.0, 2.0], 2.0, 10.0)
    assert response == pytest.approx([0.0, 0.5, 1.0])
    with pytest.raises(ValueError):
        lm.step_response([1.0, 2.0], 0.0, 0.0)


# Step error between two records
def test_step_error_known_answer():
    model = 200 * np.exp(-np.arange(60) / 10.0)
    assert lm.step_error_pct(model + 10.0, model, 200.0) == pytest.approx(5.0)
    assert lm.step_error_pct(model, model + 10.0, 200.0) == pytest.approx(5.0)
    assert lm.step_error_pct(model, model, 200.0) == 0.0

    # Half the cycles off by 20 ps is 20 / sqrt(2) rms, with either sign of step
    other = model.copy()
    other[:30] += 20.0
    assert lm.step_error_pct(other, model, -200.0) == pytest.approx(10 / math.sqrt(2))


def test_step_error_refuses_bad_records():
    good = np.linspace(200, 0, 50)
    with pytest.raises(ValueError):
        lm.step_error_pct(good, good[:-1], 200.0)
    with pytest.raises(ValueError):
        lm.step_error_pct(np.where(good > 100, np.nan, good), good, 200.0)
    with pytest.raises(ValueError):
        lm.step_error_pct(good, good, 0.0)
    with pytest.raises(ValueError):
        lm.step_error_pct([1.0], [1.0], 200.0)


# Model parameters
def test_parameter_table_and_gain():
    p = model_parameters()
    assert p.frequency(8, 0.9) == pytest.approx(4.0e9)
    assert p.gain(8, 0.9123) == pytest.approx(-100e6)
    assert p.lock_vctrl() == pytest.approx(0.9)
    assert p.linear().kvco_hz_per_v == pytest.approx(-100e6)
    with pytest.raises(ValueError):
        model_parameters(band_hz=flat_table()[:15])
    with pytest.raises(ValueError):
        model_parameters(lock_code=16)


# SystemVerilog model runs
def test_divider_edges_exact_with_the_pump_held(tmp_path, image):
    print("model: preset held, divider alone")
    p = model_parameters()
    run = lm.run_model(p, tmp_path, 8, 0.9, 10, image=image, preset=True)
    periods = np.diff(run.feedback)
    assert np.max(np.abs(periods - 32 / 4.0e9)) < 2e-15
    p = model_parameters(band_hz=flat_table() + 50e6)
    run = lm.run_model(p, tmp_path, 8, 0.9, 10, image=image, preset=True)
    assert np.mean(np.diff(run.feedback)) == pytest.approx(32 / 4.05e9, abs=2e-15)


def test_model_small_step_matches_the_sampled_linear_loop(tmp_path, image):
    print("model: 2 ps step, 300 cycles")
    p = model_parameters()
    response, baseline = lm.small_step(p, tmp_path, cycles=300)
    assert abs(baseline) < 0.05
    linear = lm.step_response(lm.sampled_step_offsets_ps(p.linear(), lm.SMALL_STEP_PS, 300), 0.0, lm.SMALL_STEP_PS)
    assert np.sqrt(np.mean((response - linear) ** 2)) < 2e-3
    bandwidth = lm.sampled_bandwidth_hz(response, 1 / lm.F_REF)
    assert bandwidth == pytest.approx(lm.sampled_bandwidth_hz(linear, 1 / lm.F_REF), rel=0.005)


def test_model_locks_to_the_null_after_a_large_step(tmp_path, image):
    print("model: 200 ps step with an uneven detector")
    p = model_parameters(null_lag_s=12e-12, slope_null_a=400e-6)
    offsets = lm.model_offsets_ps(p, tmp_path, 0.9, 200.0, 480)
    assert offsets[0] == pytest.approx(200.0, abs=1.0)
    assert offsets[1] < offsets[0]
    assert offsets[-1] == pytest.approx(12.0, abs=0.02)


def test_model_follows_the_detector_slope(tmp_path, image):
    print("model: slope at the null doubled")
    single = model_parameters()
    double = model_parameters(slope_null_a=400e-6, slope_minus60_a=400e-6, slope_plus60_a=400e-6)
    bandwidths = []
    for p in (single, double):
        response, _ = lm.small_step(p, tmp_path, cycles=300)
        bandwidths.append(lm.sampled_bandwidth_hz(response, 1 / lm.F_REF))
    assert bandwidths[1] > 1.5 * bandwidths[0]


def test_model_refuses_a_rising_tuning_curve(tmp_path, image):
    p = model_parameters(band_hz=flat_table(gain=+100e6))
    with pytest.raises(lm.ModelError, match="tunes upwards"):
        lm.run_model(p, tmp_path, 8, 0.9, 4, image=image)


def test_model_asserts_the_fitted_table_in_lock(tmp_path, image):
    print("model: lock at 0.3 V, below a table fitted from 0.35 V")
    shifted = flat_table() - 60e6
    p = model_parameters(band_hz=shifted, compliance_low_v=0.25, table_low_v=0.35)
    with pytest.raises(lm.ModelError, match="fitted span"):
        lm.run_model(p, tmp_path, 8, 0.3, 40, image=image)

    # A table fitted down to 0.2 V holds the same lock
    lm.run_model(model_parameters(band_hz=shifted, compliance_low_v=0.25, table_low_v=0.2),
                 tmp_path, 8, 0.3, 40, image=image)


def test_model_allows_the_table_ends_during_pull_in(tmp_path, image):
    print("model: 4 cycles from 0.3 V, out of lock")
    lm.run_model(model_parameters(), tmp_path, 8, 0.3, 4, image=image)


def test_model_asserts_the_pump_compliance_in_lock(tmp_path, image):
    # Code 8 gives 4.0 GHz at 0.3 V, below the compliance, inside a table fitted from 0.2 V
    table = flat_table() - 100e6 * 0.6
    p = model_parameters(band_hz=table, table_low_v=0.2)
    assert p.lock_vctrl() == pytest.approx(0.3)
    with pytest.raises(lm.ModelError, match="compliance 0.350 to 1.390 V in lock"):
        lm.run_model(p, tmp_path, 8, 0.3, 40, image=image)

    # Short of the 16 cycles that make lock, the model stays quiet
    lm.run_model(p, tmp_path, 8, 0.3, 12, image=image)


def test_model_refuses_a_short_parameter_file(tmp_path, image):
    p = model_parameters()
    p.write(tmp_path / "short.par")
    text = (tmp_path / "short.par").read_text().splitlines()
    (tmp_path / "cut.par").write_text("\n".join(line for line in text if not line.startswith("c1 ")) + "\n")
    result = lm.subprocess.run(
        ["vvp", "-n", str(image), "+pll_parameters=cut.par", "+edges=x.txt", "+code=8", "+vctrl=0.9",
         "+start_cycles=-24", "+first_ns=8", "+period_ns=8", "+step_ps=0", "+step_cycle=0", "+cycles=3"],
        cwd=tmp_path, stdout=lm.subprocess.PIPE, stderr=lm.subprocess.STDOUT, text=True,
    )
    assert result.returncode != 0
    assert "18 of 19 parameters" in result.stdout


def test_overlap_assertion_fires_on_a_slow_reset(tmp_path):
    # Deliberate test bug, made in a copy of the model only: the reset waits twice its pulse
    source = lm.MODEL_SOURCES[0].read_text()
    assert source.count("#(reset_time / SEC);") == 1
    (tmp_path / "pll_model.sv").write_text(source.replace("#(reset_time / SEC);", "#(2.0 * reset_time / SEC);"))
    image = tmp_path / "mutant.vvp"
    lm.subprocess.run(["iverilog", "-g2012", "-o", str(image), str(tmp_path / "pll_model.sv"),
                       str(lm.MODEL_SOURCES[1])], check=True)
    with pytest.raises(lm.ModelError, match="both high"):
        lm.run_model(model_parameters(), tmp_path, 8, 0.9, 4, image=image)


# Edge records
def test_edge_record_must_be_whole(tmp_path):
    good = "reference 8.0\nfeedback 8.01\nreference 16.0\nfeedback 16.02\nend\n"
    (tmp_path / "good.txt").write_text(good)
    reference, feedback = lm.read_edges(tmp_path / "good.txt")
    assert reference == pytest.approx([8e-9, 16e-9])
    assert feedback == pytest.approx([8.01e-9, 16.02e-9])
    for name, text in (
        ("cut.txt", good.replace("end\n", "")),
        ("garbled.txt", good.replace("16.0\n", "16.0x\n")),
        ("unknown.txt", good.replace("feedback 8.01", "fb 8.01")),
        ("backwards.txt", good.replace("16.02", "8.005")),
        ("empty.txt", ""),
    ):
        (tmp_path / name).write_text(text)
        with pytest.raises(lm.ModelError):
            lm.read_edges(tmp_path / name)
    with pytest.raises(lm.ModelError):
        lm.read_edges(tmp_path / "missing.txt")


# Pump currents that fall towards the compliance ends
def test_model_follows_the_fitted_pump_current(tmp_path, image):
    # Both currents fall to half below 0.55 V; locked at 0.45 V the slope is halved
    grid = np.arange(0.0, 1.8025, 0.005)
    share = np.interp(grid, [0.55, 0.75], [0.5, 1.0])
    table = flat_table() - 100e6 * 0.45
    full = model_parameters(band_hz=table)
    falling = model_parameters(band_hz=table, source_share=share, sink_share=share)
    assert falling.lock_vctrl() == pytest.approx(0.45)
    assert falling.linear().slope_a == pytest.approx(100e-6)
    print("model: 2 ps step at 0.45 V, full and halved pump current")
    bandwidths = []
    for p in (full, falling):
        response, _ = lm.small_step(p, tmp_path, cycles=300)
        bandwidths.append(lm.sampled_bandwidth_hz(response, 1 / lm.F_REF))
        linear = lm.step_response(lm.sampled_step_offsets_ps(p.linear(), lm.SMALL_STEP_PS, 300), 0.0,
                                  lm.SMALL_STEP_PS)
        assert np.sqrt(np.mean((response - linear) ** 2)) < 3e-3
    assert bandwidths[0] > 1.5 * bandwidths[1]


def test_parameter_file_holds_its_header_and_pump_table(tmp_path):
    p = model_parameters(header="written by a test", startup_s=80e-9)
    p.write(tmp_path / "p.par")
    lines = (tmp_path / "p.par").read_text().splitlines()
    assert lines[0] == "# written by a test"
    assert "startup 8.000000000000e-08" in lines
    assert sum(line.startswith("pump ") for line in lines) == p.band_hz.shape[1]
    with pytest.raises(ValueError):
        model_parameters(source_share=np.ones(10))
    with pytest.raises(ValueError):
        model_parameters(header="two\nlines")


# Start-up and unknown inputs, in a testbench of their own
START_BENCH = """
`timescale 1ns/1fs
module start_tb;
  logic reference = 0, en = EN_BEFORE, preset = 1;
  logic [3:0] band = BAND_BEFORE;
  logic fb, f16;
  real vctrl, frequency;
  pll_model dut (.reference(reference), .en(en), .preset(preset), .band(band),
                 .fb(fb), .f16(f16), .vctrl(vctrl), .frequency(frequency));
  initial begin
    #10 band = 8;
    #10 en = 1;
    @(posedge f16) $display("first f16 at %.4f ns", $realtime);
    #5 band = BAND_AFTER;
    #5 $finish;
  end
  initial begin
    #1000 $display("no f16 by 1000 ns");
    $finish;
  end
endmodule
"""


def run_start_bench(tmp_path, parameters, band_after="4'd7", band_before="4'd8", en_before="1'b0"):
    source = tmp_path / "start_tb.sv"
    text = START_BENCH.replace("BAND_AFTER", band_after).replace("BAND_BEFORE", band_before)
    source.write_text(text.replace("EN_BEFORE", en_before))
    image = tmp_path / "start.vvp"
    lm.subprocess.run(["iverilog", "-g2012", "-o", str(image), str(lm.MODEL_SOURCES[0]), str(source)], check=True)
    parameters.write(tmp_path / "start.par")
    result = lm.subprocess.run(["vvp", "-n", str(image), "+pll_parameters=start.par"], cwd=tmp_path,
                               stdout=lm.subprocess.PIPE, stderr=lm.subprocess.STDOUT, text=True)
    return result.stdout


def first_f16_ns(output):
    found = lm.re.search(r"first f16 at ([0-9.]+) ns", output)
    assert found, output
    return float(found.group(1))


def test_oscillator_starts_after_its_start_up_time(tmp_path):
    # Eight cycles of 4.0 GHz after en at 20 ns, plus the start-up time
    for startup in (80e-9, 35e-9):
        output = run_start_bench(tmp_path, model_parameters(startup_s=startup))
        assert first_f16_ns(output) == pytest.approx(20 + startup * 1e9 + 2.0, abs=1e-3)
    assert "ERROR" not in output

    # An en that comes out of reset unknown and then rises starts the oscillator the same way
    output = run_start_bench(tmp_path, model_parameters(startup_s=35e-9), en_before="1'bx")
    assert first_f16_ns(output) == pytest.approx(20 + 35 + 2.0, abs=1e-3)


def test_unknown_band_after_it_was_driven_is_reported(tmp_path):
    output = run_start_bench(tmp_path, model_parameters(startup_s=40e-9), band_after="4'bx01x")
    assert "band is unknown" in output

    # Unknown before it was ever driven is the logic's reset state, and passes
    output = run_start_bench(tmp_path, model_parameters(startup_s=40e-9), band_before="4'bxxxx")
    assert "is unknown" not in output and "ERROR" not in output


# Sinusoidal phase modulation
def test_phase_transfer_of_a_known_output():
    window, periods, first = 512, 13, 240
    phase = 2 * math.pi * periods * (first + np.arange(window)) / window
    plain = 5.0 + 0.01 * np.arange(window)

    # Output edges move by 0.6 of the reference phase, 40 degrees late
    reference = -3.0 * np.sin(phase)
    output = -3.0 * 0.6 * np.sin(phase - math.radians(40))
    transfer = lm.phase_transfer(plain + output - reference, plain, 3.0, periods, window, first)
    assert abs(transfer) == pytest.approx(0.6, rel=1e-9)
    assert math.degrees(np.angle(transfer)) == pytest.approx(-40.0, abs=1e-6)

    # An output that leads instead, or the wrong starting phase, reads differently
    leading = -3.0 * 0.6 * np.sin(phase + math.radians(40))
    assert math.degrees(np.angle(lm.phase_transfer(plain + leading - reference, plain, 3.0, periods, window,
                                                    first))) == pytest.approx(40.0, abs=1e-6)
    assert abs(lm.phase_transfer(plain + output - reference, plain, 3.0, periods, window) - transfer) > 0.1


def test_phase_transfer_refuses_bad_records():
    good = np.zeros(512)
    with pytest.raises(ValueError):
        lm.phase_transfer(good[:-1], good, 3.0, 13, 512)
    with pytest.raises(ValueError):
        lm.phase_transfer(np.where(np.arange(512) == 7, np.nan, 0.0), good, 3.0, 13, 512)
    with pytest.raises(ValueError):
        lm.phase_transfer(good, good, 3.0, 256, 512)
    with pytest.raises(ValueError):
        lm.phase_transfer(good, good, 0.0, 13, 512)


def test_bandwidth_between_modulation_points():
    # First-order closed loop, 4 MHz: |H| = 1 / sqrt(1 + (f / 4 MHz)^2)
    frequency = np.array([2.8e6, 3.4e6, 4.0e6, 4.6e6, 5.2e6])
    transfer = 1 / (1 + 1j * frequency / 4e6)
    assert lm.SineResponse(frequency, transfer).bandwidth_hz() == pytest.approx(4e6, rel=1e-9)
    shifted = 1 / (1 + 1j * frequency / 3.6e6)
    assert lm.SineResponse(frequency, shifted).bandwidth_hz() == pytest.approx(3.6e6, rel=5e-3)
    with pytest.raises(ValueError, match="does not lie"):
        lm.SineResponse(frequency, 1 / (1 + 1j * frequency / 8e6)).bandwidth_hz()
    with pytest.raises(ValueError, match="does not lie"):
        lm.SineResponse(frequency, 1 / (1 + 1j * frequency / 1e6)).bandwidth_hz()


def test_modulation_bins():
    assert lm.modulation_bins(4e6) == [11, 14, 16, 19, 21]
    assert lm.modulation_bins(4e6, ratios=(1.0, 1.2)) == [16, 20]
    with pytest.raises(ValueError):
        lm.modulation_bins(4e6, ratios=(1.0,))
    with pytest.raises(ValueError):
        lm.modulation_bins(60e6)


def test_model_sine_response_matches_the_sampled_linear_loop(tmp_path):
    print("model: 3 ps phase modulation at three frequencies")
    p = model_parameters(null_lag_s=-16e-12, slope_null_a=280e-6, slope_minus60_a=265e-6, slope_plus60_a=259e-6)
    linear = p.linear()
    bandwidth = lm.bandwidth_hz(linear)
    response = lm.sine_response(p, tmp_path, bandwidth, ratios=(0.85, 1.0, 1.15), window=256, settle=160)
    sampled = lm.sampled_closed_loop_gain(linear, response.frequency_hz)
    assert np.max(np.abs(np.abs(response.transfer / sampled) - 1)) < 0.005
    assert np.max(np.abs(np.degrees(np.angle(response.transfer / sampled)))) < 0.5

    # The lag form sits above the sampled loop by a few percent, as the bench allows
    assert -12 < (response.bandwidth_hz() / bandwidth - 1) * 100 < -2


def test_lag_form_lies_above_the_sampled_loop_by_the_bench_window():
    # Loops around the plan's whose lag form gives 2 to 6 MHz with at least 55 deg
    gaps = []
    for c2 in (0.3e-12, 0.5e-12, 0.7e-12):
        for r, c1 in ((22e3, 15e-12), (18.4e3, 13.3e-12), (26e3, 16.8e-12)):
            for slope in (150e-6, 200e-6, 280e-6, 400e-6):
                for gain in (-80e6, -120e6, -150e6):
                    p = lm.LoopParameters(slope_a=slope, r_ohm=r, c1_f=c1, c2_f=c2, kvco_hz_per_v=gain)
                    lag = lm.bandwidth_hz(p)
                    if 2e6 <= lag <= 6e6 and lm.phase_margin_deg(p) >= 55:
                        gaps.append((lm.sampled_loop_bandwidth_hz(p) / lag - 1) * 100)
    print(f"{len(gaps)} loops: sampled bandwidth {min(gaps):.1f} to {max(gaps):.1f}% from the lag form")
    assert len(gaps) > 40
    assert -12 < min(gaps) and max(gaps) < -2
