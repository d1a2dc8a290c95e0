import re
import shutil

import numpy as np
import pytest

from hipvue import channel
from hipvue.channel import UI_S



@pytest.fixture(scope="session")
def ngspice_on_path():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the ladder cannot be checked")


needs_ngspice = pytest.mark.usefixtures("ngspice_on_path")

RISE_S = 10e-12
PRE = 2
POST = 20


def model_pulse(name, **kwargs):
    return channel.pulse_response(name, remove_delay=True, samples_per_ui=128, rise_s=RISE_S,
                                  **kwargs)


@pytest.fixture(scope="module", params=channel.CHANNELS)
def pulses(request):
    name = request.param
    return name, model_pulse(name), channel.spice_pulse(name, rise_s=RISE_S)


# model

@pytest.mark.parametrize("name, target", [("cable", 15.0), ("flex", 4.0)])
def test_model_loss_at_nyquist(name, target):
    assert channel.loss_db(name, [channel.F_NYQUIST_HZ])[0] == pytest.approx(target, abs=0.05)


def test_model_line_is_matched_and_delayed():
    assert channel.LINES["cable"].inductance_h_per_m / channel.LINES["cable"].capacitance_f_per_m \
        == pytest.approx(50.0 ** 2)
    assert 10 <= channel.CABLE_LENGTH_M <= 25
    assert 40e-9 <= channel.bulk_delay("cable") <= 100e-9
    assert channel.bulk_delay("flex") == pytest.approx(channel.FLEX_LENGTH_M * 5.48e-9)


def test_model_loss_grows_with_frequency():
    f = np.linspace(50e6, 2e9, 40)
    for name in channel.CHANNELS:
        assert np.all(np.diff(channel.loss_db(name, f)) > 0)


def test_model_dc_is_the_series_resistance():
    # A 50 ohm source and load around the DC resistance of the line
    r = channel.CABLE_RDC_OHM_PER_M * channel.CABLE_LENGTH_M
    assert abs(channel.s21("cable", [0.0])[0]) == pytest.approx(100 / (100 + r), rel=1e-4)


def test_model_pulse_has_no_precursor_before_the_line_delay():
    t, h = model_pulse("flex")
    assert np.max(np.abs(h[t < -0.1 * UI_S])) < 1e-3 * np.max(h)


def test_flex_echo_within_two_ui_in_the_model():
    tm, hm = model_pulse("flex")
    tr, hr = channel.pulse_response(
        None, samples_per_ui=128, rise_s=RISE_S,
        transfer=lambda f: channel.s21("flex", f, connector=False)
        * np.exp(2j * np.pi * f * channel.bulk_delay("flex")))
    delay, size = channel.echo(tm, hm, tr, hr)
    round_trip = 2 * channel.FLEX_CONNECTOR_TO_END_M * channel.FLEX_DELAY_S_PER_M / UI_S
    assert delay < 2.0
    assert delay == pytest.approx(round_trip + 0.1, abs=0.1)
    assert size < -0.005


@pytest.mark.parametrize("bad", ["", "Cable", "twinax", None])
def test_unknown_channel_raises(bad):
    with pytest.raises(ValueError):
        channel.s21(bad, [1e9])
    with pytest.raises(ValueError):
        channel.bulk_delay(bad)


@pytest.mark.parametrize("f", [[], [-1.0], [np.nan], [[1e9, 2e9]]])
def test_bad_frequencies_raise(f):
    with pytest.raises(ValueError):
        channel.s21("cable", f)


# pulse response on known transfers

def test_pulse_through_a_wire_is_the_pulse():
    t, h = channel.pulse_response(None, samples_per_ui=64, n_ui=64,
                                  transfer=lambda f: np.ones_like(f), rise_s=100e-12)
    inside = (t > 0.2 * UI_S) & (t < 0.8 * UI_S)
    outside = (t < -0.2 * UI_S) | (t > 1.3 * UI_S)
    assert np.allclose(h[inside], 1.0, atol=0.02)
    assert np.allclose(h[outside], 0.0, atol=0.02)
    assert np.sum(h) * (t[1] - t[0]) == pytest.approx(UI_S, rel=1e-3)


def test_pulse_keeps_gain_sign_and_delay():
    # a Gaussian low-pass of 3 GHz rounds the top without lowering it
    delay = 3.3 * UI_S
    rise = 100e-12
    t, h = channel.pulse_response(
        None, samples_per_ui=64, n_ui=64, rise_s=rise,
        transfer=lambda f: -0.5 * np.exp(-(f / 3e9) ** 2 - 2j * np.pi * f * delay))
    t_main, values = channel.cursors(t, -h, pre=1, post=1)
    assert values[1] == pytest.approx(0.5, abs=0.002)
    assert t_main == pytest.approx(delay + (UI_S + rise) / 2, abs=2e-12)
    assert np.max(h) < 0.01


def test_pulse_with_and_without_delay_agree():
    t0, h0 = channel.pulse_response("flex", samples_per_ui=32)
    t1, h1 = channel.pulse_response("flex", samples_per_ui=32, remove_delay=True)
    shifted = np.interp(t1 + channel.bulk_delay("flex"), t0, h0)
    assert np.max(np.abs(shifted - h1)) < 0.01


def test_bad_samples_per_ui_raises():
    with pytest.raises(ValueError):
        channel.pulse_response("cable", samples_per_ui=2)


# cursor extraction

def raised_cosine_train(cursors, t_main, ui=UI_S, span=12):
    """Sum of cos^2 pulses one UI wide at each side, so sample k*UI equals cursor k."""
    step = ui / 32
    t = np.arange(-span * ui, span * ui, step) + 0.37 * step
    h = np.zeros_like(t)
    for k, value in cursors.items():
        x = (t - t_main - k * ui) / ui
        h += value * np.where(np.abs(x) < 1, np.cos(np.pi * x / 2) ** 2, 0.0)
    return t, h


def test_cursors_on_a_known_pulse():
    known = {-1: 0.05, 0: 0.8, 1: 0.3, 2: -0.1, 3: 0.02}
    t_main_known = 1.234 * UI_S
    t, h = raised_cosine_train(known, t_main_known)
    t_main, values = channel.cursors(t, h, pre=1, post=3)
    assert t_main == pytest.approx(t_main_known, abs=0.005 * UI_S)
    assert values == pytest.approx([known[k] for k in range(-1, 4)], abs=2e-3)


def test_cursors_follow_the_ui():
    known = {0: 1.0, 1: 0.5}
    t, h = raised_cosine_train(known, 0.0)
    _, values = channel.cursors(t, h, pre=0, post=1, ui=UI_S / 2)
    assert values[1] == pytest.approx(0.5 * (1.0 + 0.5), abs=0.01)


@pytest.mark.parametrize("case", ["nan", "length", "negative", "reversed", "short", "edge"])
def test_cursors_reject_bad_records(case):
    t, h = raised_cosine_train({0: 1.0, 1: 0.2}, 0.0)
    if case == "nan":
        h[10] = np.nan
    elif case == "length":
        h = h[:-1]
    elif case == "negative":
        h = -h
    elif case == "reversed":
        t = t[::-1]
    elif case == "short":
        t, h = t[:5], h[:5]
    elif case == "edge":
        t, h = t[t > 0], h[t > 0]
    with pytest.raises(ValueError):
        channel.cursors(t, h, pre=1, post=1)


def test_echo_finds_a_known_copy():
    base = {0: 1.0, 1: 0.2}
    t, h_reference = raised_cosine_train(base, 0.0)
    echo_at = 1.5 * UI_S
    _, h = raised_cosine_train(base, 0.0)
    x = (t - echo_at) / (0.2 * UI_S)
    h = h - 0.03 * np.exp(-x ** 2)
    delay, size = channel.echo(t, h, t, h_reference)
    assert delay == pytest.approx(1.5, abs=0.02)
    assert size == pytest.approx(-0.03, abs=1e-3)


# written ladders

def parse_cards(text):
    cards = {}
    for line in text.splitlines():
        if line and line[0] in "rlct":
            words = line.split()
            cards[words[0]] = words[1:]
    return cards


@pytest.mark.parametrize("name", channel.CHANNELS)
def test_written_ladder_is_the_generator_output(name):
    text = (channel.ROOT / "spice" / f"channel_{name}.spice").read_text()
    assert text.splitlines()[0].startswith("* Generated by `python3 -m hipvue.channel --write spice`")
    assert re.search(rf"^\.subckt channel_{name} inp inn outp outn vss\b", text, re.M)
    written, fresh = parse_cards(text), parse_cards(channel.spice_subckt(name))
    assert written.keys() == fresh.keys()
    for key, words in fresh.items():
        for a, b in zip(words, written[key]):
            if re.fullmatch(r"[-+.0-9e]+", a):
                assert float(b) == pytest.approx(float(a), rel=1e-3), key
            else:
                assert a == b, key


@pytest.mark.parametrize("name", channel.CHANNELS)
def test_written_ladder_uses_plain_elements(name):
    text = (channel.ROOT / "spice" / f"channel_{name}.spice").read_text()
    for card in parse_cards(text):
        assert card[0] in "rlct"
    for line in text.splitlines():
        if line.startswith("t"):
            assert "rel=10" in line
    assert not re.search(r"\b(ltra|txl|cpl)\b", text, re.I)


@needs_ngspice
def test_ladder_pulse_matches_the_model(pulses):
    name, (tm, hm), (ts, hs) = pulses
    _, model = channel.cursors(tm, hm, pre=PRE, post=POST)
    _, ladder = channel.cursors(ts, hs, pre=PRE, post=POST)
    main = model[PRE]
    assert ladder[PRE] == pytest.approx(main, rel=0.05)
    others = np.delete(ladder - model, PRE) / main
    assert np.max(np.abs(others)) < 0.02, name


@needs_ngspice
def test_ladder_pulse_area_matches_the_model(pulses):
    # The area over the same window checks the pulse width and level together
    name, (tm, hm), (ts, hs) = pulses
    t_model, _ = channel.cursors(tm, hm, pre=0, post=0)
    t_ladder, _ = channel.cursors(ts, hs, pre=0, post=0)
    grid = np.linspace(-2 * UI_S, 25 * UI_S, 20000)
    model = np.trapezoid(np.interp(grid + t_model, tm, hm), grid)
    ladder = np.trapezoid(np.interp(grid + t_ladder, ts, hs), grid)
    assert ladder == pytest.approx(model, rel=0.005), name


@needs_ngspice
def test_ladder_keeps_its_stated_delay(pulses):
    name, (tm, hm), (ts, hs) = pulses
    t_model, _ = channel.cursors(tm, hm, pre=0, post=0)
    t_ladder, _ = channel.cursors(ts, hs, pre=0, post=0)
    assert t_ladder - t_model == pytest.approx(channel.ladder_kept_delay(name), abs=0.05 * UI_S)


@needs_ngspice
@pytest.mark.parametrize("name", channel.CHANNELS)
def test_ladder_loss_at_nyquist(name):
    f, h = channel.spice_ac(name, channel.F_NYQUIST_HZ, channel.F_NYQUIST_HZ, 1)
    ladder = -20 * np.log10(np.abs(h[0]))
    assert ladder == pytest.approx(channel.loss_db(name, [channel.F_NYQUIST_HZ])[0], abs=0.3)


@needs_ngspice
@pytest.mark.parametrize("name", channel.CHANNELS)
def test_ladder_ac_matches_its_element_values(name):
    f, h = channel.spice_ac(name, 10e6, 5e9, 30)
    expected = channel.ladder_s(name, f, channel.fit_ladder(name))[1]
    assert np.max(np.abs(h - expected)) < 1e-3


@needs_ngspice
def test_flex_ladder_shows_the_echo():
    t, h = channel.spice_pulse("flex", rise_s=RISE_S, n_ui=8)
    t0, h0 = channel.spice_pulse("flex", rise_s=RISE_S, n_ui=8, params={"cconn": 0, "cland": 0})
    tm, hm = model_pulse("flex")
    tr, hr = channel.pulse_response(
        None, samples_per_ui=128, rise_s=RISE_S,
        transfer=lambda f: channel.s21("flex", f, connector=False)
        * np.exp(2j * np.pi * f * channel.bulk_delay("flex")))
    delay, size = channel.echo(t, h, t0, h0)
    model_delay, model_size = channel.echo(tm, hm, tr, hr)
    assert delay < 2.0
    assert delay == pytest.approx(model_delay, abs=0.05)
    assert size == pytest.approx(model_size, rel=0.3)
    assert size < -0.005


@needs_ngspice
def test_missing_ladder_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.spice_ac("cable", spice_folder=tmp_path)


@needs_ngspice
def test_broken_ladder_file_raises(tmp_path):
    (tmp_path / "channel_cable.spice").write_text(".subckt channel_cable inp inn outp outn vss\n"
                                                  "r1 inp outp\n.ends\n")
    with pytest.raises(RuntimeError):
        channel.spice_ac("cable", spice_folder=tmp_path)
