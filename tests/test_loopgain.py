# =============================================================================
# test_loopgain.py : return ratio and phase margin checks
# =============================================================================

import numpy as np
import pytest

from busrill.loopgain import (LoopGainError, phase_margins, probe_return_ratio,
                              response_at, tian_ratio)
from busrill.rawfile import Plot, read_plot
from synthetic import (LOOP_VARIABLES, crossings, loop_data, probe_runs, sweep, two_pole,
                       two_pole_crossing)

import make_cases

TWO_PI = 2 * np.pi


def as_plot(name, freq, run):
    return Plot(path=name, title=name, date="", plotname="AC Analysis", flags="complex",
                names=[n for n, _ in LOOP_VARIABLES], types=[t for _, t in LOOP_VARIABLES],
                data=loop_data(freq, run))


# -----------------------------------------------------------------------------
# Second-order loop
# -----------------------------------------------------------------------------
# Poles in rad/s, nominal margin as a guard on the pole choice
TWO_POLE_LOOPS = {
    #                gain  pole1           pole2             nominal
    "margin_65":    (1e3,  TWO_PI * 1e3,   TWO_PI * 1.9e6,   65),
    "margin_45":    (3e3,  TWO_PI * 1e3,   TWO_PI * 2.1e6,   45),
    "margin_30":    (1e4,  TWO_PI * 1e3,   TWO_PI * 2.9e6,   30),
}


@pytest.mark.parametrize("case", TWO_POLE_LOOPS)
def test_two_pole_margin(case):
    gain, pole1, pole2, nominal = TWO_POLE_LOOPS[case]
    crossing, margin = two_pole_crossing(gain, pole1, pole2)
    assert margin == pytest.approx(nominal, abs=3)

    freq = sweep()
    result = phase_margins(freq, two_pole(TWO_PI * freq, gain, pole1, pole2))

    assert result.crossed
    assert [c.direction for c in result.crossings] == ["down"]
    assert result.margin_deg == pytest.approx(margin, abs=2)
    assert result.freq_hz == pytest.approx(crossing / TWO_PI, rel=0.02)


def test_two_pole_margins_differ():
    margins = [two_pole_crossing(*loop[:3])[1] for loop in TWO_POLE_LOOPS.values()]
    freq = sweep()
    found = [phase_margins(freq, two_pole(TWO_PI * freq, *loop[:3])).margin_deg
             for loop in TWO_POLE_LOOPS.values()]
    assert np.ptp(margins) > 30
    assert np.allclose(found, margins, atol=2)


def test_loop_that_never_crosses():
    freq = sweep()
    result = phase_margins(freq, two_pole(TWO_PI * freq, 0.5, TWO_PI * 1e3, TWO_PI * 1e6))
    assert not result.crossed
    assert result.freq_hz is None


def test_sweep_ending_above_0db_is_refused():
    freq = sweep(stop=1e5)
    with pytest.raises(LoopGainError, match="sweep is too short"):
        phase_margins(freq, two_pole(TWO_PI * freq, 1e3, TWO_PI * 1e3, TWO_PI * 100e6))


# -----------------------------------------------------------------------------
# Several crossings
# -----------------------------------------------------------------------------
def bump(freq, low_hz, high_hz, margin_low, margin_high, peak_db=12.0):
    """Gain peaking above 0 dB between two crossings, phase linear in log f.

    The gain is a parabola in log f, so it crosses 0 dB exactly at low_hz and
    high_hz, and the phase there is exactly margin - 180.
    """
    x = np.log10(freq)
    x_low, x_high = np.log10(low_hz), np.log10(high_hz)
    centre, half = (x_low + x_high) / 2, (x_high - x_low) / 2
    gain_db = peak_db * (1 - ((x - centre) / half) ** 2)
    phase = (margin_low - 180) + (margin_high - margin_low) * (x - x_low) / (x_high - x_low)
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margin_low, margin_high", [(32, 58), (58, 32)],
                         ids=["worst_first", "worst_last"])
def test_worst_of_two_crossings(margin_low, margin_high):
    freq = sweep(start=1e3, stop=1e9)
    result = phase_margins(freq, bump(freq, 1e5, 1e7, margin_low, margin_high))

    assert [c.direction for c in result.crossings] == ["up", "down"]
    assert [c.freq_hz for c in result.crossings] == pytest.approx([1e5, 1e7], rel=0.01)
    assert [c.margin_deg for c in result.crossings] == pytest.approx(
        [margin_low, margin_high], abs=0.5)

    worst_hz = 1e5 if margin_low < margin_high else 1e7
    assert result.margin_deg == pytest.approx(min(margin_low, margin_high), abs=0.5)
    assert result.freq_hz == pytest.approx(worst_hz, rel=0.01)


def resonant_loop(freq):
    """Single-pole loop with a resonance that lifts it back above 0 dB."""
    s = 1j * TWO_PI * np.asarray(freq)
    resonance = TWO_PI * 4e6
    peak = ((s * s + 2 * 1.0 * resonance * s + resonance ** 2)
            / (s * s + 2 * 0.1 * resonance * s + resonance ** 2))
    return 1e3 / ((1 + s / (TWO_PI * 1e3)) * (1 + s / (TWO_PI * 10e6))) * peak


def test_worst_of_three_crossings():
    # The resonance needs a denser sweep than 20 points a decade, because the
    # phase is interpolated linearly between points
    freq = sweep(per_decade=50)
    response = resonant_loop(freq)

    expected = crossings(resonant_loop, freq)
    assert len(expected) == 3
    worst_hz, worst_margin = min(expected, key=lambda pair: pair[1])
    assert worst_hz == expected[-1][0]

    result = phase_margins(freq, response)
    assert [c.direction for c in result.crossings] == ["down", "up", "down"]
    assert [c.margin_deg for c in result.crossings] == pytest.approx(
        [m for _, m in expected], abs=2)
    assert result.margin_deg == pytest.approx(worst_margin, abs=2)
    assert result.freq_hz == pytest.approx(worst_hz, rel=0.02)


def band_pass_loop(freq):
    """Loop with no gain at DC, so it rises through 0 dB near +60 degrees."""
    s = 1j * TWO_PI * np.asarray(freq)
    poles = (1 + s / (TWO_PI * 1e6)) * (1 + s / (TWO_PI * 2e6)) * (1 + s / (TWO_PI * 10e6))
    return s / (TWO_PI * 0.3e6) / poles


def test_rising_crossing_of_a_band_pass_loop():
    freq = sweep()
    found = crossings(band_pass_loop, freq)
    assert len(found) == 2

    # margin is the distance of the phase from -180 degrees either way round
    phase = [np.degrees(np.angle(band_pass_loop(at_hz))) for at_hz, _ in found]
    assert 55 < phase[0] < 65 and -95 < phase[1] < -80
    expected = [180 - abs(p) for p in phase]

    result = phase_margins(freq, band_pass_loop(freq))
    assert [c.direction for c in result.crossings] == ["up", "down"]
    assert [c.freq_hz for c in result.crossings] == pytest.approx(
        [at_hz for at_hz, _ in found], rel=0.02)
    assert [c.margin_deg for c in result.crossings] == pytest.approx(expected, abs=2)
    assert result.margin_deg == pytest.approx(min(expected), abs=2)
    assert result.freq_hz == pytest.approx(found[1][0], rel=0.02)


# -----------------------------------------------------------------------------
# Inverted loops and lag past 360 degrees
# -----------------------------------------------------------------------------
# -T of a good loop is refused rather than read: its margin would come out
# as the good margin less 180 degrees or, with enough lag, wrap round into a
# good one.
@pytest.mark.parametrize("case", TWO_POLE_LOOPS)
def test_negated_loop_is_refused(case):
    freq = sweep()
    good = two_pole(TWO_PI * freq, *TWO_POLE_LOOPS[case][:3])
    assert phase_margins(freq, good).margin_deg > 25
    with pytest.raises(LoopGainError, match="positive feedback, or an inverted loop"):
        phase_margins(freq, -good)


def test_negated_loop_swept_above_its_pole_is_refused():
    # from 10 kHz the good loop starts at -84.6 degrees and -T at +95.4
    freq = sweep(start=1e4)
    good = two_pole(TWO_PI * freq, *TWO_POLE_LOOPS["margin_65"][:3])
    assert np.degrees(np.angle(good[0])) == pytest.approx(-84.6, abs=0.1)
    assert phase_margins(freq, good).margin_deg == pytest.approx(
        two_pole_crossing(*TWO_POLE_LOOPS["margin_65"][:3])[1], abs=2)
    with pytest.raises(LoopGainError, match=r"at 95 degrees at the lowest frequency"):
        phase_margins(freq, -good)


def test_negated_band_pass_loop_is_refused():
    # -T crosses 0 dB at 60 and 87 degrees from -180, which read as good
    # margins, but passes -180 degrees between them
    freq = sweep()
    assert phase_margins(freq, band_pass_loop(freq)).margin_deg > 90
    with pytest.raises(LoopGainError, match="passes 180 degrees above 0 dB"):
        phase_margins(freq, -band_pass_loop(freq))


def five_pole(freq, gain=1e3, pole=TWO_PI * 1e5):
    return gain / (1 + 1j * TWO_PI * np.asarray(freq) / pole) ** 5


def test_lag_past_360_degrees_is_refused():
    # (1 + x^2)^2.5 = 1000 puts the crossing at x = 3.85, where five poles lag
    # by 5 atan(3.85) = 377 degrees; wrapped, that read as a 163 degree margin
    freq = sweep()
    x = np.sqrt(1000 ** 0.4 - 1)
    assert 5 * np.degrees(np.arctan(x)) == pytest.approx(377.3, abs=0.1)
    with pytest.raises(LoopGainError, match=r"lags by 377 degrees .* past 360 degrees"):
        phase_margins(freq, five_pole(freq))


def test_lag_short_of_360_degrees_reads_its_margin():
    # gain 100: x = 2.30 and 5 atan(x) = 332.7 degrees, a margin of -152.7
    freq = sweep()
    x = np.sqrt(100 ** 0.4 - 1)
    expected = 180 - 5 * np.degrees(np.arctan(x))
    assert expected == pytest.approx(-152.7, abs=0.1)
    result = phase_margins(freq, five_pole(freq, gain=100))
    assert result.margin_deg == pytest.approx(expected, abs=2)


# -----------------------------------------------------------------------------
# Tian double injection
# -----------------------------------------------------------------------------
def loop_admittances(freq, reverse):
    """Admittances around the break that give the margin_65 return ratio."""
    s = 1j * TWO_PI * freq
    target = two_pole(TWO_PI * freq, *TWO_POLE_LOOPS["margin_65"][:3])
    yaa = 50e-6 + s * 0.2e-12
    ybb = 10e-6 + s * 1e-12
    yba = (20e-6 + s * 0.3e-12) if reverse else 0 * s
    yab = target * (yaa + ybb) - yba
    return target, (yaa, yab, yba, ybb)


@pytest.mark.parametrize("reverse", [False, True], ids=["yba_zero", "yba_nonzero"])
def test_tian_ratio_from_admittances(reverse):
    freq = sweep()
    target, admittances = loop_admittances(freq, reverse)
    yaa, yab, yba, ybb = admittances
    runs = probe_runs(*admittances)

    # the reverse term must matter for this case to mean anything
    if reverse:
        assert np.max(np.abs(yab / (yaa + ybb) / target - 1)) > 0.1

    assert np.allclose(runs["v"]["pb"] - runs["v"]["pa"], 1)
    assert np.allclose(runs["i"]["pb"], runs["i"]["pa"])

    # The atol is needed because x / (1 - x) loses its digits to rounding
    # where |T| is small
    ratio = tian_ratio(runs["v"]["pb"], runs["v"]["ipr"], runs["i"]["pb"], runs["i"]["ipr"])
    assert np.allclose(ratio, target, rtol=1e-6, atol=1e-9)

    sweep_hz, probed = probe_return_ratio(as_plot("v", freq, runs["v"]),
                                          as_plot("i", freq, runs["i"]))
    assert np.array_equal(sweep_hz, freq)
    assert np.allclose(probed, target, rtol=1e-6, atol=1e-9)

    _, margin = two_pole_crossing(*TWO_POLE_LOOPS["margin_65"][:3])
    assert phase_margins(sweep_hz, probed).margin_deg == pytest.approx(margin, abs=2)


def test_swapped_runs_are_refused():
    freq = sweep()
    _, admittances = loop_admittances(freq, reverse=True)
    runs = probe_runs(*admittances)
    run_v, run_i = as_plot("v", freq, runs["v"]), as_plot("i", freq, runs["i"])

    with pytest.raises(LoopGainError, match="not the voltage-injection run"):
        probe_return_ratio(run_i, run_v)
    with pytest.raises(LoopGainError, match="not the voltage-injection run"):
        probe_return_ratio(run_i, run_i)
    with pytest.raises(LoopGainError, match="not the current-injection run"):
        probe_return_ratio(run_v, run_v)


def test_different_sweeps_are_refused():
    freq = sweep()
    _, admittances = loop_admittances(freq, reverse=False)
    runs = probe_runs(*admittances)
    shifted = as_plot("i", freq * 1.01, runs["i"])
    with pytest.raises(LoopGainError, match="different frequency sweeps"):
        probe_return_ratio(as_plot("v", freq, runs["v"]), shifted)


# -----------------------------------------------------------------------------
# Probe runs written by ngspice
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("case", make_cases.LOOPS)
def test_ngspice_probe_runs(cases_dir, case):
    run_v = read_plot(cases_dir / f"{case}_v.raw")
    run_i = read_plot(cases_dir / f"{case}_i.raw")
    freq, ratio = probe_return_ratio(run_v, run_i)
    assert np.allclose(ratio, make_cases.loop_return_ratio(case, freq), rtol=1e-6, atol=0)

    with pytest.raises(LoopGainError, match="not the voltage-injection run"):
        probe_return_ratio(run_i, run_v)


# -----------------------------------------------------------------------------
# Response at one frequency
# -----------------------------------------------------------------------------
def test_response_at():
    gain, pole1, pole2, _ = TWO_POLE_LOOPS["margin_45"]
    freq = sweep()
    exact = two_pole(TWO_PI * 1e6, gain, pole1, pole2)

    gain_db, phase_deg = response_at(freq, two_pole(TWO_PI * freq, gain, pole1, pole2), 1e6)
    assert gain_db == pytest.approx(20 * np.log10(abs(exact)), abs=0.01)
    assert phase_deg == pytest.approx(np.degrees(np.angle(exact)), abs=0.1)

    with pytest.raises(LoopGainError, match="outside the sweep"):
        response_at(freq, two_pole(TWO_PI * freq, gain, pole1, pole2), 1e11)
