import math

import numpy as np
import pytest

from yelenv import model

UT = model.thermal_voltage(27)


# Device laws

def test_pair_current_is_bessel_in_weak_inversion():
    # Deep in weak inversion the EKV law is an exponential, whose average over a cosine
    # of amplitude a is the modified Bessel function I0(a / (n UT)).
    ispec, vt, n, coupling = 1e-5, 0.7, 1.4, 0.9
    vb = 0.0
    dc = model.pair_current(vb, 0.0, ispec, vt, n, coupling, UT)
    for amp in (0.05, 0.2, 0.4):
        ratio = model.pair_current(vb, amp, ispec, vt, n, coupling, UT) / dc
        assert ratio == pytest.approx(np.i0(coupling * amp / 2 / (n * UT)), rel=1e-3)


def test_pair_current_strong_inversion_is_square_law():
    ispec, vt, n = 1e-5, 0.3, 1.3
    vg = 1.0
    expected = ispec * ((vg - vt) / (2 * n * UT)) ** 2
    assert model.pair_current(vg, 0.0, ispec, vt, n, 0.9, UT) == pytest.approx(expected, rel=0.02)


def test_comparator_folds_sit_at_the_half_window():
    half = 0.032
    slope = model.comparator_slope(half)
    feedback = model.COMPARATOR_FEEDBACK
    # On the upper fold the state's own curve has unit slope: tanh'(u) * feedback = 1.
    state = math.sqrt(1 - 1 / feedback)
    u = math.atanh(state)
    assert (u - feedback * state) / slope == pytest.approx(-half, rel=1e-9)


def test_comparator_delay_scales_with_tau_and_falls_with_overdrive():
    slow = model.comparator_delay(1e-7, 0.03, 0.005)
    fast = model.comparator_delay(1e-7, 0.03, 0.05)
    assert fast < slow
    assert model.comparator_delay(2e-7, 0.03, 0.02) == pytest.approx(2 * model.comparator_delay(1e-7, 0.03, 0.02))


# Fits with known answers

def test_fit_load_recovers_its_parameters():
    vdd, vav0 = 1.8, 1.0
    vav = np.linspace(vav0 - 0.15, vav0 + 0.15, 61)
    current = model.load_current(vav, vdd, 2e-5, 0.85, 1.6, UT)
    fitted, error = model.fit_load(np.column_stack([vav, current]), vav0, vdd, UT)
    assert error < 1e-4
    assert fitted["load_ispec"] == pytest.approx(2e-5, rel=0.02)
    assert fitted["load_vt"] == pytest.approx(0.85, abs=2e-3)
    assert fitted["load_n"] == pytest.approx(1.6, rel=0.01)


def test_fit_pair_recovers_its_parameters():
    vb0 = 0.5
    truth = (3e-5, 0.62, 1.45, 0.95)
    vb = np.linspace(vb0 - 0.35, vb0 + 0.1, 91)
    dc = np.column_stack([vb, model.pair_current(vb, 0 * vb, *truth, UT)])
    rows = [(vb0 + shift, amp, float(model.pair_current(vb0 + shift, amp, *truth, UT)))
            for shift in (0, -0.07, -0.14) for amp in (0, 0.05, 0.2, 0.35, 0.5)]
    iav0 = float(model.pair_current(vb0, 0.0, *truth, UT))
    fitted, error = model.fit_pair(dc, np.array(rows), iav0, vb0, UT)
    assert error < 1e-3
    assert fitted["coupling"] == pytest.approx(0.95, rel=0.01)
    assert fitted["pair_n"] == pytest.approx(1.45, rel=0.01)


def test_fit_resistors():
    # RM of 400 kohm, 0.5 uS of output conductance, a 5 kohm short, 10 mV either side
    span = np.array([-0.01, 0.0, 0.01])
    rm_dc = np.column_stack([span, span * (1 / 400e3 + 0.5e-6), -span / 400e3])
    short_dc = np.column_stack([span, span * (1 / 400e3 + 1 / 5e3)])
    fitted = model.fit_resistors(rm_dc, short_dc)
    assert fitted["rm"] == pytest.approx(400e3)
    assert fitted["gout"] == pytest.approx(0.5e-6)
    assert fitted["rshort"] == pytest.approx(5e3)


def test_fit_amplifier():
    vav = np.linspace(0.7, 1.3, 301)
    current = 4e-8 * np.tanh((vav - 1.01) / 0.07)
    vb = np.linspace(0.4, 0.6, 21)
    fitted, error = model.fit_amplifier(np.column_stack([vav, current]),
                                        np.column_stack([vb, -(vb - 0.5) / 2e8]), 0.5)
    assert error < 1e-4
    assert fitted["itail"] == pytest.approx(4e-8, rel=1e-4)
    assert fitted["centre"] == pytest.approx(1.01, abs=1e-6)
    assert fitted["rout"] == pytest.approx(2e8)


def test_fit_amplifier_refuses_a_rising_output():
    vav = np.linspace(0.7, 1.3, 301)
    vb = np.linspace(0.4, 0.6, 21)
    with pytest.raises(model.ModelError):
        model.fit_amplifier(np.column_stack([vav, 4e-8 * np.tanh((vav - 1) / 0.07)]),
                            np.column_stack([vb, (vb - 0.5) / 2e8]), 0.5)


def test_comparator_parameters_follow_the_search():
    # CAL centre +2.9 mV and a step of -1.4 mV a code: the search moves two codes, and the
    # reception centre of +1.0 mV moves by -2.8 mV.
    runs = {"rx_up": 0.033, "rx_down": -0.031, "cal16_up": 0.0039, "cal16_down": 0.0019,
            "cal17_up": 0.0025, "cal17_down": 0.0005}
    fitted = model.comparator_parameters(runs, 300e-9)
    assert fitted["cmp_codes"] == 2
    assert fitted["cmp_offset"] == pytest.approx(0.001 - 0.0028)
    assert fitted["cmp_half_window"] == pytest.approx(0.032)
    assert model.comparator_delay(fitted["cmp_tau"], 0.032, model.OVERDRIVE) == pytest.approx(300e-9, rel=1e-3)


# Figures

@pytest.mark.parametrize("low, high", [(1.40, 1.55), (1.55, 1.40)])
def test_iav_deviation_takes_the_worse_end(low, high):
    amps = np.linspace(0.05, 0.5, 19)
    iav = np.full(len(amps), 1.5)
    iav[0], iav[-1] = low, high
    expected = 100 * max(abs(low / 1.5 - 1), abs(high / 1.5 - 1))
    assert model.iav_deviation(np.column_stack([amps, iav])) == pytest.approx(expected)


def test_iav_deviation_refuses_a_short_sweep():
    amps = np.linspace(0.1, 0.5, 9)
    with pytest.raises(model.ModelError):
        model.iav_deviation(np.column_stack([amps, np.ones(len(amps))]))


def test_transistor_gain_of_a_known_square(tmp_path):
    # VO swings 20 mV peak to peak at 1 MHz under a 100 MHz carrier ripple: h A / 2 = 10 mV, so 6.02 dB
    time = np.arange(0, 6e-6, 0.5e-9)
    square = 0.01 * np.sign(np.sin(2 * np.pi * 1e6 * time + 0.3))
    vo = 0.9 + square + 0.005 * np.sin(2 * np.pi * 100e6 * time)
    rows = ["time vo iav vb"] + ["%.9e %.9e 1.5e-6 0.5" % (t, v) for t, v in zip(time, vo)]
    (tmp_path / "gain.dat").write_text("\n".join(rows) + "\n")
    (tmp_path / "gain.params").write_text("f_carrier_hz = 1e8\nf_mod_hz = 1e6\nh = 0.1\namp_v = 0.2\n"
                                          "from_s = 1e-6\nto_s = 5e-6\n")
    gain, _ = model.transistor_gain(tmp_path)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.05)


def test_transistor_gain_refuses_a_truncated_record(tmp_path):
    (tmp_path / "gain.dat").write_text("time vo iav vb\n0 0.9 1e-6 0.5\n1e-9 0.9 1e-6\n")
    (tmp_path / "gain.params").write_text("f_carrier_hz = 1e8\nf_mod_hz = 1e6\nh = 0.1\namp_v = 0.2\n"
                                          "from_s = 1e-6\nto_s = 5e-6\n")
    with pytest.raises(model.ModelError):
        model.transistor_gain(tmp_path)


def test_read_table_refuses_garbled_numbers(tmp_path):
    path = tmp_path / "pair_dc.dat"
    path.write_text("v-sweep ipair\n0.1 1e-9\n0.2 x\n")
    with pytest.raises(model.ModelError):
        model.read_table(path, 2)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "load_dc.dat", 2)


def test_fit_load_network_recovers_its_parameters():
    frequency = np.logspace(4, 8, 41)
    impedance = model.load_impedance(frequency, 440e3, 0.65e-6, 28e-6, 5.3e-12, 200e-15)
    table = np.column_stack([frequency, impedance.real, impedance.imag])
    fitted, error = model.fit_load_network(table, 440e3, 28e-6, {"gout": 0.5e-6, "cm": 5e-12, "cvo": 210e-15})
    assert error < 1e-6
    assert fitted["gout"] == pytest.approx(0.65e-6, rel=1e-4)
    assert fitted["cm"] == pytest.approx(5.3e-12, rel=1e-4)
    assert fitted["cvo"] == pytest.approx(200e-15, rel=1e-4)


def test_load_impedance_limits():
    # 1/(gm3 + gout) at low frequency, VO's capacitance alone at high frequency
    low, high = model.load_impedance(np.array([1.0, 1e10]), 440e3, 0.5e-6, 28e-6, 5e-12, 200e-15)
    assert abs(low) == pytest.approx(1 / (28e-6 + 0.5e-6), rel=1e-3)
    assert abs(high) == pytest.approx(1 / (2 * np.pi * 1e10 * 200e-15), rel=1e-3)
