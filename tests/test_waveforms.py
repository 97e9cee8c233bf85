import math

import numpy as np
import pytest

import receiver
import waveforms as wf


def sine(frequency=50e3, amplitude=1.0, stop=100e-6, points=20001):
    time = np.linspace(0, stop, points)
    return time, amplitude * np.sin(2 * math.pi * frequency * time)


def test_crossings_rising_and_falling():
    time, signal = sine()
    rising = wf.crossings(time, signal, 0.5, 1)
    falling = wf.crossings(time, signal, 0.5, -1)
    # sin = 0.5 at 1/12 and 5/12 of a 20 us period
    assert rising[:2] == pytest.approx([20e-6 / 12, 20e-6 * 13 / 12], abs=2e-9)
    assert falling[:2] == pytest.approx([20e-6 * 5 / 12, 20e-6 * 17 / 12], abs=2e-9)
    assert len(rising) == 5 and len(falling) == 5


def test_crossings_refuse_a_bad_direction():
    time, signal = sine()
    with pytest.raises(ValueError):
        wf.crossings(time, signal, 0.0, 0)


def test_integral_of_a_ramp_over_a_partial_window():
    time = np.array([0.0, 1.0, 2.0, 4.0])
    signal = 3 * time
    # integral of 3t from 0.5 to 3 is 1.5 * (9 - 0.25)
    assert wf.integral(time, signal, 0.5, 3.0) == pytest.approx(13.125)
    assert wf.integral(time, -signal, 0.5, 3.0) == pytest.approx(-13.125)


def test_integral_outside_the_data_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(wf.MeasureError):
        wf.integral(time, time, 1.0, 3.0)
    with pytest.raises(wf.MeasureError):
        wf.integral(time, time, 1.5, 1.0)


def test_count_edges_in_a_window():
    time = np.linspace(0, 10, 10001)
    square = (np.floor(time) % 2).astype(float)
    assert wf.count_edges(time, square, 0.5, 0.0, 10.0) == 5
    assert wf.count_edges(time, -square, -0.5, 0.0, 9.5) == 4
    assert wf.count_edges(time, square, 0.5, 2.5, 6.5) == 2


def test_largest_magnitude_keeps_sign_in_both_orders():
    assert wf.largest_magnitude([-5.0, 3.0]) == -5.0
    assert wf.largest_magnitude([3.0, -5.0]) == -5.0
    assert wf.largest_magnitude([5.0, -3.0]) == 5.0
    assert wf.largest_magnitude([-3.0, 5.0]) == 5.0
    with pytest.raises(wf.MeasureError):
        wf.largest_magnitude([])


def test_window_needs_enough_events():
    assert wf.window_of_events([1.0, 2.0, 3.0], [1.5, 2.5, 3.5], 1, 3) == (1.5, 3.5)
    with pytest.raises(wf.MeasureError):
        wf.window_of_events([1.0, 2.0], [1.5, 2.5], 1, 3)


def test_window_ends_with_the_charging_after_each_switch():
    # an end before the first switch belongs to no event, and the last charging must end
    assert wf.window_of_events([1.0, 2.0, 3.0], [0.2, 1.4, 2.3, 3.6], 1, 3) == (1.4, 3.6)
    with pytest.raises(wf.MeasureError):
        wf.window_of_events([1.0, 2.0, 3.0], [1.4, 2.3], 1, 3)


def test_input_power_with_a_longer_first_event():
    # source 0.1 V and coil current 2 mA in phase: 100 uW on average
    time = np.linspace(0, 400e-6, 400001)
    emf = 0.1 * np.sin(2 * math.pi * 50e3 * time)
    current = 2e-3 * np.sin(2 * math.pi * 50e3 * time)
    # first event 70 us from rest, then 60 us events
    switch = np.array([70e-6, 130e-6, 190e-6, 250e-6])
    charge = np.zeros_like(time)
    for start in switch:
        charge[(time >= start) & (time < start + 1e-6)] = 1.8
    data = {"time": time, "v(emf)": emf, "i(lcoil)": current, "v(charge)": charge}
    switches = receiver.switch_times(data, 1.8)
    assert switches == pytest.approx(switch, abs=2e-9)
    start, stop = receiver.event_window(data, 1.8, 1, 3)
    assert (start, stop) == pytest.approx((71e-6, 191e-6), abs=2e-9)
    assert receiver.input_power(data, start, stop) == pytest.approx(100e-6, rel=1e-3)
    # the same current reversed is power sent back to the source
    data["i(lcoil)"] = -current
    assert receiver.input_power(data, start, stop) == pytest.approx(-100e-6, rel=1e-3)


def test_first_guess_grows_with_power():
    low = receiver.first_guess(1e-6, 3)
    high = receiver.first_guess(4e-6, 3)
    assert high / low == pytest.approx(2.0)
    assert 0.03 < receiver.first_guess(4e-6, 3) < 0.1


def write(path, text):
    path.write_text(text)
    return path


def test_load_wrdata_reads_named_columns(tmp_path):
    path = write(tmp_path / "good.dat", "time v(a) i(b)\n0 1 2\n1e-9 3 4\n")
    data = wf.load_wrdata(path)
    assert list(data) == ["time", "v(a)", "i(b)"]
    assert data["v(a)"] == pytest.approx([1, 3])


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1e-9 oops\n",
    "time v(a) v(b)\n0 1\n1e-9 2\n",
    "time v(a)\n0 1\n",
    "time v(a)\n1e-9 1\n0 2\n",
    "time v(a)\n0 nan\n1e-9 2\n",
    "",
])
def test_load_wrdata_refuses_garbled_files(tmp_path, text):
    with pytest.raises(wf.MeasureError):
        wf.load_wrdata(write(tmp_path / "bad.dat", text))


def test_load_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(wf.MeasureError):
        wf.load_wrdata(tmp_path / "absent.dat")


def test_serious_errors_pass_only_tiny_time_reversals():
    tiny = "Error: time reversal (0.000544975403->0.0005449753779) in Icarus Shim VPI!"
    large = "Error: time reversal (0.000544975403->0.000544970000) in Icarus Shim VPI!"
    other = "Error: measure  t1  when(WHEN) : out of interval"
    assert receiver.serious_errors("Note: fine\n" + tiny + "\n") == []
    assert receiver.serious_errors(large) == [large]
    assert receiver.serious_errors(other + "\n" + tiny) == [other]


def test_field_amplitude_of_a_sine_and_of_a_step_in_level():
    time, signal = sine(amplitude=0.05, stop=200e-6, points=200001)
    data = {"time": time, "v(emf)": signal}
    assert receiver.field_amplitude(data, 0.0, 200e-6) == pytest.approx(0.05, rel=1e-4)
    # half the window at 40 mV and half at 60 mV average to the RMS of both
    data["v(emf)"] = signal * np.where(time < 100e-6, 0.8, 1.2)
    expected = 0.05 * math.sqrt((0.8 ** 2 + 1.2 ** 2) / 2)
    assert receiver.field_amplitude(data, 0.0, 200e-6) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(wf.MeasureError):
        receiver.field_amplitude(data, 0.0, 300e-6)


def test_energy_balance_of_a_lossless_tank_is_zero_and_sees_a_loss():
    # coil current ramps from 0 to 1 mA with nothing else moving: the EMF gives L di/dt * i
    # and the coil resistance takes i^2 R, so the balance is zero
    time = np.linspace(0, 1e-3, 100001)
    inductance = receiver.BENCH["coil_inductance"]
    resistance = receiver.BENCH["coil_resistance"]
    current = 1.0 * time
    zeros = np.zeros_like(time)
    data = {"time": time, "i(lcoil)": current, "v(emf)": inductance * 1.0 + resistance * current,
            "i(vsupply)": zeros, "i(vbattery)": zeros, "v(iref)": zeros, "v(vc)": zeros, "v(lx)": zeros}
    assert receiver.energy_balance(data, 2.5, 1.8, 0.0, 1e-3) == pytest.approx(0.0, abs=1e-12)
    # 100 nA drawn from the 1.8 V supply and lost inside is 180 nW of loss
    data["i(vsupply)"] = np.full_like(time, -100e-9)
    assert receiver.energy_balance(data, 2.5, 1.8, 0.0, 1e-3) == pytest.approx(180e-9 * 1e-3, rel=1e-6)
    # a battery that gains more than was given shows as a negative loss
    data["i(vsupply)"] = zeros
    data["i(vbattery)"] = np.full_like(time, 1e-6)
    assert receiver.energy_balance(data, 2.5, 1.8, 0.0, 1e-3) < -2.4e-9


def charging_data(done_times, clock_period=50e-9, clock_start=100e-9):
    """Two charging windows of 1 us at 10 us and 20 us, the coil current falling through zero."""
    time = np.linspace(0, 30e-6, 300001)
    sw2 = np.zeros_like(time)
    gate = np.full_like(time, 2.5)
    clock = np.zeros_like(time)
    done = np.zeros_like(time)
    current = np.zeros_like(time)
    for closed, done_at in zip((10e-6, 20e-6), done_times):
        opened = done_at + 20e-9
        inside = (time >= closed) & (time < opened)
        sw2[inside] = 2.5
        gate[inside] = 0.0
        phase = (time - closed - clock_start) % clock_period
        clock[inside & (time >= closed + clock_start) & (phase < clock_period / 2)] = 2.5
        done[(time >= done_at) & (time < opened + 50e-9)] = 1.8
        ramp = (time >= closed) & (time < closed + 2e-6)
        current[ramp] = 200e-6 - 200e-6 * (time[ramp] - closed) / 0.8e-6
    return {"time": time, "v(xcore.sw2_on)": sw2, "v(xcore.g2a)": gate, "v(xcore.det_clk)": clock,
            "v(done)": done, "i(lcoil)": current, "v(lx)": 2.5 + 350 * current,
            "v(vbat)": np.full_like(time, 2.5)}


def test_charging_windows_find_the_deciding_edge_and_currents():
    data = charging_data((10.8e-6 + 5e-9, 20.7e-6 + 5e-9))
    windows = receiver.charging_windows(data, 1.8, 2.5, 5e-6, 29e-6)
    assert len(windows) == 2
    assert windows[0]["deciding_clock"] == pytest.approx(10.8e-6, abs=1e-9)
    figures = receiver.window_figures(data, windows)
    assert figures["done_without_clock"] == 0
    assert figures["first_clock_ns"] == pytest.approx(100, abs=1)
    # the first window opens 25 ns after the zero, the second 75 ns before it
    assert figures["coil_current_at_open_min_ua"] == pytest.approx(-6.25, abs=0.1)
    assert figures["coil_current_at_open_max_ua"] == pytest.approx(18.75, abs=0.1)
    # lx - vbat at the deciding edges: 0 mV at 10.8 us and +8.75 mV at 20.7 us
    assert figures["lx_minus_vbat_at_decision_mv"] == pytest.approx(8.75, abs=0.1)


def test_charging_windows_in_the_other_order_and_an_unclocked_done():
    data = charging_data((10.7e-6 + 5e-9, 20.05e-6))
    figures = receiver.window_figures(data, receiver.charging_windows(data, 1.8, 2.5, 5e-6, 29e-6))
    assert figures["coil_current_at_open_min_ua"] == pytest.approx(18.75, abs=0.1)
    assert figures["coil_current_at_open_max_ua"] == pytest.approx(182.5, abs=0.1)
    # the second done comes 50 ns after switch 2 closed, before det_clk's first edge
    assert figures["done_without_clock"] == 1


def test_charging_windows_need_switch_2_to_open():
    data = charging_data((10.8e-6, 20.8e-6))
    data["v(xcore.g2a)"] = np.zeros_like(data["time"])
    with pytest.raises(wf.MeasureError):
        receiver.charging_windows(data, 1.8, 2.5, 5e-6, 29e-6)
