import numpy as np
import pytest

from measure import osc

VDD = 1.2
SELECT = 20e-9
WAIT = 128e-9


def record(period, iref_pin=0.445, stop=1e-6, settle=None, raised=False):
    """OSC of the given period from SELECT on, with the levels the deck writes."""
    t = np.arange(0, stop, 0.05e-9)
    phase = np.zeros_like(t)
    running = t > SELECT
    if settle is None:
        phase[running] = (t[running] - SELECT) / period
    else:
        # the period is 2 % long until `settle` after SELECT, then exact
        stretch = np.where(t < SELECT + settle, 1.02, 1.0)
        dt = np.diff(t, prepend=t[0])
        phase = np.cumsum(np.where(running, dt / (period * stretch), 0.0))
    osc_wave = np.where(running, VDD / 2 * (1 + np.sin(2 * np.pi * phase)), 0.0)
    waves = {
        "scale": t,
        "v(osc)": osc_wave,
        "v(muxen_0)": np.where(t > SELECT, VDD, 0.0),
        "v(iref)": np.full_like(t, iref_pin),
    }
    if not raised:
        waves.update({"v(meas)": np.full_like(t, 0.69), "v(cd_0)": np.full_like(t, 0.645),
                      "v(s_h0)": np.full_like(t, 0.33)})
    return waves


def pair(period=25e-9, s=0.9):
    """Nominal and raised records whose periods follow T ~ I^-s for a 1 % step of current."""
    i1 = osc.IREF + (VDD - 0.445) / osc.RREF
    i2 = osc.IREF_RAISED + (VDD - 0.445) / osc.RREF
    return record(period), record(period * (i2 / i1) ** (-s), raised=True)


def test_known_ring_gives_its_figures():
    nominal, raised = pair(25e-9, 0.9)
    result = osc.measure(nominal, raised, VDD, WAIT)
    assert result["period_ns"] == pytest.approx(25.0, rel=1e-4)
    assert result["sens_s"] == pytest.approx(0.9, rel=0.02)
    # probe 8 periods = 100 half reference periods, M = floor(6800 / 100), on either side of 68
    assert result["periods_m"] in (67, 68)
    assert result["count_n"] == pytest.approx(2 * 250e6 * result["periods_m"] * 25e-9, rel=1e-4)
    assert result["count_step_pct"] == pytest.approx(100 / (result["count_n"] * 0.9), rel=0.02)
    assert result["cd_s_v"] == pytest.approx(0.315)
    assert result["mux_drop_v"] == pytest.approx(0.045)
    assert result["diode_vsg_v"] == pytest.approx(0.51)
    assert result["s_v"] == pytest.approx(0.33)


def test_twice_the_sensitivity_halves_the_step():
    one = osc.measure(*pair(25e-9, 0.45), VDD, WAIT)
    two = osc.measure(*pair(25e-9, 0.9), VDD, WAIT)
    assert one["count_step_pct"] == pytest.approx(2 * two["count_step_pct"], rel=0.05)


def test_twice_the_period_halves_m():
    fast = osc.measure(*pair(25.1e-9, 0.9), VDD, WAIT)
    slow = osc.measure(record(50.2e-9, stop=1.2e-6), record(50.2e-9 * 0.991, stop=1.2e-6, raised=True), VDD, WAIT)
    assert fast["periods_m"] == 67
    assert slow["periods_m"] == 33
    assert slow["f_osc_mhz"] == pytest.approx(1e3 / 50.2, rel=1e-4)


def test_a_ring_that_slows_with_current_fails():
    nominal, _ = pair(25e-9, 0.9)
    slower = record(25.5e-9, raised=True)
    with pytest.raises(osc.OscError):
        osc.measure(nominal, slower, VDD, WAIT)


def test_settling_ring_is_timed():
    settled = osc.measure(record(25e-9, settle=None), pair()[1], VDD, WAIT)
    slow = osc.measure(record(25e-9, settle=100e-9), pair()[1], VDD, WAIT)
    assert settled["ring_settle_ns"] < 25
    # the first rise at or after 100 ns, on the long periods' phase (25.5 ns)
    assert 100 <= slow["ring_settle_ns"] <= 100 + 25.5
    # the probe starts at the second rise after the 128 ns wait
    assert slow["settle_margin_ns"] == pytest.approx(WAIT * 1e9 + 25.0 - slow["ring_settle_ns"], abs=26.0)
    late = osc.measure(record(25e-9, settle=250e-9), pair()[1], VDD, WAIT)
    assert late["settle_margin_ns"] < 0


def test_too_short_a_record_fails():
    nominal = record(25e-9, stop=400e-9)
    with pytest.raises(osc.OscError):
        osc.measure(nominal, pair()[1], VDD, WAIT)


def test_missing_vector_fails():
    nominal, raised = pair()
    del nominal["v(cd_0)"]
    with pytest.raises(osc.OscError):
        osc.measure(nominal, raised, VDD, WAIT)


def test_sequence_parse_and_cell_time():
    text = "mux 0 62.000\narm 190.000\nmux 0 482.000\narm 610.000\nmux 1 2378.000\narm 2506.000\n" \
           "mux 2 4298.000\narm 4426.000\ndone 5000.000\n"
    events = osc.parse_sequence(text)
    assert osc.wait_ns(events) == pytest.approx(128.0)
    assert osc.cell_time_ns(events) == pytest.approx(1920.0)


@pytest.mark.parametrize("text", [
    "mux 0 62.0\narm 190.0\nerror 300.0\n",            # calibration failed
    "mux 0 62.0\narm 190.0\n",                          # never ended
    "mux 0 62.0\narm x\ndone 300.0\n",                  # garbled
])
def test_bad_sequences_fail(text):
    with pytest.raises(osc.OscError):
        osc.parse_sequence(text)


def test_unequal_waits_fail():
    events = osc.parse_sequence("mux 0 62.0\narm 190.0\nmux 1 300.0\narm 420.0\ndone 500.0\n")
    with pytest.raises(osc.OscError):
        osc.wait_ns(events)


def test_logic_sequence_runs():
    events = osc.sequence_times(25.0, 25.5, "build/test_osc_logic")
    assert osc.wait_ns(events) > 0
    assert 1000 < osc.cell_time_ns(events) < 3000
