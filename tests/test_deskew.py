import numpy as np
import pytest

from hipvue import deskew

PERIOD = deskew.PERIOD
VDD = 1.2
GRID = 2e-12
RAMP = 20e-12
HOLD = deskew.HOLD_PERIODS * PERIOD
START = deskew.START


def square(t, rises, falls):
    """0 to VDD wave with linear ramps centred on the given 50% crossings."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    v = np.zeros_like(t)
    level = 0.0
    for time, up in edges:
        ramp = np.clip((t - time) / RAMP + 0.5, 0, 1)
        target = VDD if up else 0.0
        v = np.where(t >= time - RAMP / 2, level + (target - level) * ramp, v)
        level = target
    return v


def code_traces(t, codes, hold=HOLD, start=START):
    slot = np.clip(np.floor((t - start) / hold).astype(int), 0, len(codes) - 1)
    slot = np.where(t < start, 0, slot)
    value = np.asarray(codes)[slot]
    return {f"v(phase{bit})": VDD * ((value >> bit) & 1).astype(float) for bit in range(deskew.BITS)}


def held_run(codes, delay_of, skew_of=lambda code: 0.0, high=PERIOD / 2):
    """Codes held one after another; every ck0 edge follows the code standing when it left."""
    stop = START + len(codes) * HOLD
    source = 0.5e-9 + PERIOD * np.arange(int(stop / PERIOD))
    slot = np.clip(np.floor((source - START) / HOLD).astype(int), 0, len(codes) - 1)
    slot = np.where(source < START, 0, slot)
    code = np.asarray(codes)[slot]
    ck0 = source + np.array([delay_of(c) for c in code])
    keep = ck0 + PERIOD < stop
    ck0, code = ck0[keep], code[keep]
    t = np.arange(0, stop, GRID)
    data = {"time": t, "v(ckp_src)": square(t, source, source + PERIOD / 2),
            "v(ck0)": square(t, ck0, ck0 + high),
            "v(ck180)": square(t, ck0 + PERIOD / 2 + np.array([skew_of(c) for c in code]),
                               ck0 + PERIOD + np.array([skew_of(c) for c in code]))}
    data.update(code_traces(t, codes))
    return data


def linear(code):
    return 1.0e-9 + 20e-12 * code


def test_held_reads_each_code_delay_skew_and_duty():
    codes = (0, 1, 64, 127)
    result = deskew.held(held_run(codes, linear, skew_of=lambda c: 3e-12 if c == 64 else -1e-12,
                                  high=0.49 * PERIOD), VDD)
    for code in codes:
        assert result[code]["delay_s"] == pytest.approx(linear(code), abs=0.5e-12)
        assert result[code]["duty"] == pytest.approx(0.49, abs=1e-3)
    assert result[64]["skew_s"] == pytest.approx(3e-12, abs=0.5e-12)
    assert result[0]["skew_s"] == pytest.approx(-1e-12, abs=0.5e-12)


def test_table_figures_steps_range_and_worst_skew_in_both_orders():
    codes = deskew.TABLE_CODES
    for late in (0, 127):
        def delay(code):
            extra = {64: -5e-12, 32: 5e-12}.get(code, 0.0)
            return linear(code) + extra

        def skew(code):
            return 7e-12 if code == late else -2e-12

        figures = deskew.table_figures(deskew.held(held_run(codes, delay, skew), VDD))
        assert figures["range_ui"] == pytest.approx(127 * 20e-12 / (PERIOD / 2), abs=1e-3)
        assert figures["min_step_ps"] == pytest.approx(15.0, abs=0.5)
        assert figures["max_step_ps"] == pytest.approx(25.0, abs=0.5)
        assert figures["skew_abs_ps"] == pytest.approx(7.0, abs=0.5)
        assert figures["skew_ps"] == pytest.approx(7.0, abs=0.5)


def test_a_falling_delay_reads_as_a_negative_step():
    def delay(code):
        return linear(code) - (60e-12 if code >= 64 else 0.0)

    figures = deskew.table_figures(deskew.held(held_run(deskew.TABLE_CODES, delay), VDD))
    assert figures["min_step_ps"] == pytest.approx(-40.0, abs=0.5)


def interplay(code):
    """Bits 0 to 5 weigh 10% more with bit 6 set, as neighbouring stages' loads interact."""
    low = sum(10e-12 * (1 << bit) for bit in range(6) if code >> bit & 1)
    return 1e-9 + (700e-12 + 1.1 * low if code >= 64 else low)


def test_delay_table_joins_the_held_codes():
    table = deskew.delay_table({code: interplay(code) for code in deskew.MODEL_CODES})
    for code in deskew.MODEL_CODES:
        assert table[code] == pytest.approx(interplay(code), abs=1e-15)
    # halfway between 16 and 32, and between 112 and 127
    assert table[24] == pytest.approx((interplay(16) + interplay(32)) / 2)
    assert table[120] == pytest.approx(interplay(112) + 8 / 15 * (interplay(127) - interplay(112)))


def test_delay_table_needs_every_held_code():
    delay = {code: interplay(code) for code in deskew.MODEL_CODES}
    del delay[96]
    with pytest.raises(ValueError, match="96"):
        deskew.delay_table(delay)


def test_additivity_reads_the_interplay():
    delay = {code: interplay(code) for code in (0, 1, 2, 4, 8, 16, 32, 64, 127)}
    assert deskew.additivity(delay) == pytest.approx(0.1 * 630e-12)


def test_a_missing_code_or_trace_fails():
    data = held_run((0, 1), linear)
    with pytest.raises(ValueError, match="no clean edge"):
        deskew.table_figures(deskew.held(data, VDD), codes=(0, 1, 2))
    del data["v(phase3)"]
    with pytest.raises(ValueError, match="phase3"):
        deskew.held(data, VDD)


def glitch_run(drop=None, runt_at=None, extra_at=None):
    t = np.arange(0, 40e-9, GRID)
    source = 0.5e-9 + PERIOD * np.arange(24)
    ck0 = source + 1.2e-9
    keep = np.ones(len(ck0), bool)
    if drop is not None:
        keep[drop] = False
    rises, falls = list(ck0[keep]), list(ck0[keep] + PERIOD / 2)
    if extra_at is not None:
        rises.append(extra_at)
        falls.append(extra_at + 0.2 * PERIOD)
    data = {"time": t, "v(ckp_src)": square(t, source, source + PERIOD / 2),
            "v(ck0)": square(t, rises, falls),
            "v(ck180)": square(t, ck0[keep] + PERIOD / 2, ck0[keep] + PERIOD),
            "v(dck_p)": square(t, ck0[keep] - 0.1e-9, ck0[keep] + PERIOD / 2 - 0.1e-9),
            "v(dck_n)": square(t, ck0[keep] + PERIOD / 2 - 0.1e-9, ck0[keep] + PERIOD - 0.1e-9)}
    data.update(code_traces(t, (0, 1, 2, 3), hold=5e-9, start=5e-9))
    if runt_at is not None:
        data["v(dck_n)"] = np.maximum(data["v(dck_n)"], square(t, [runt_at], [runt_at + 0.3 * PERIOD]))
    return data


def test_glitches_count_lost_edges_and_runts():
    clean = deskew.glitches(glitch_run(), VDD)
    assert clean["glitches"] == 0
    assert clean["code_changes"] == 4
    lost = deskew.glitches(glitch_run(drop=10), VDD)
    assert lost["missing_edges"] == 1
    # a lost ck0 edge leaves ck180, dck_p and dck_n without it too, but makes no narrow pulse
    assert lost["runts"] == 0
    runt = deskew.glitches(glitch_run(runt_at=20.3e-9), VDD)
    assert runt["runts"] >= 1 and runt["missing_edges"] == 0


def test_an_extra_edge_is_counted():
    extra = deskew.glitches(glitch_run(extra_at=20.0e-9), VDD)
    assert extra["extra_edges"] >= 1 or extra["runts"] >= 1
    assert extra["glitches"] >= 2


def test_a_dead_clock_fails():
    data = glitch_run()
    data["v(ck0)"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="did not reach ck0"):
        deskew.glitches(data, VDD)
