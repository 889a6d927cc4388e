"""Node model cases with hand-computed answers."""

from dataclasses import replace

import numpy as np
import pytest

from model.small_signal import (Parameters, closed_loop_poles, miller_admittance,
                                outer_loop_gain, with_load)

# A plain network: every parasitic tiny, so the closed forms hold
PLAIN = replace(Parameters(), c_x=1e-18, c_y=1e-18, c_string=1e-18, c_diode=1e-18,
                c_sink=1e-18, c_sense_mirror=1e-18, c_sense_gs=1e-18, c_sense_gd=1e-18,
                c_tail=1e-18, gm_diode=1e-2, gm_sink=1e-2,
                gm_sense_mirror=1e-2, cc=5e-12, k=4.0, gm_s=150e-6, gm_cb=100e-6,
                ra=1e3, ri=2e3, r_on=80.0)


def test_req_counts_ra_every_ri_and_closed_switch():
    # code 10: Ra + 10 Ri + 22 switches of 80 Ohm shunting 2 kOhm
    closed = 2e3 * 80 / (2e3 + 80)
    assert PLAIN.req(10) == pytest.approx(1e3 + 10 * 2e3 + 22 * closed)


def test_dynamic_miller_capacitance_and_zero():
    # code 32: Req = 65 kOhm, C_DMC = 4 x 5 pF x (1 + 150 uS x 65 kOhm) = 215 pF
    assert PLAIN.req(32) == pytest.approx(65e3)
    assert PLAIN.c_dmc(32) == pytest.approx(215e-12)
    # zero at 1/(2 pi x 5 pF x (65 kOhm + 10 kOhm)) = 424.4 kHz
    assert PLAIN.zero_hz(32) == pytest.approx(424.4e3, rel=1e-3)


def test_network_follows_the_closed_form_of_the_input_impedance():
    # Y = s C_DMC / (1 + s Cc (Req + 1/gm_cb)), below, at and above the zero
    freqs = np.array([10e3, 424.4e3, 10e6])
    s = 2j * np.pi * freqs
    code = 32
    expected = s * PLAIN.c_dmc(code) / (1 + s * PLAIN.cc * (PLAIN.req(code) + 1 / PLAIN.gm_cb))
    got = miller_admittance(PLAIN, code, freqs)
    print("admittance", got, "expected", expected)
    assert np.allclose(got, expected, rtol=0.02)


def test_outer_loop_is_one_pole_in_the_middle_band():
    # Well below the zero and with a strong Miller loop, T = gm1_eff / (s C_DMC)
    # where half of gm1 passes the mirror and half goes straight to N1
    p = with_load(PLAIN, 20e-12, 5e-3, 5e-3, 20e-6)
    f = np.array([5e3])
    gain = outer_loop_gain(p, 32, f)
    single_pole = p.gm1 / (2 * np.pi * f * p.c_dmc(32))
    print("loop gain", gain, "single pole", single_pole)
    assert abs(gain[0]) == pytest.approx(single_pole[0], rel=0.1)
    assert np.degrees(np.angle(gain[0])) == pytest.approx(-90, abs=10)


def test_damping_keeps_the_poles_in_the_left_half_plane():
    p = with_load(Parameters(), 8.4e-9, 2.1e-3, 1.3e-3, 38e-6)
    assert np.all(closed_loop_poles(p, 32).real < 0)


def test_without_damping_the_miller_loop_has_right_half_plane_poles():
    # N1 and N2 bare, as in the first plan: two integrators in the Miller loop
    p = with_load(Parameters(), 8.4e-9, 2.1e-3, 1.3e-3, 38e-6)
    bare = replace(p, g_damp1=1e-12, g_damp2p=1e-12, g_damp2n=1e-12)
    poles = closed_loop_poles(bare, 32)
    print("right-half-plane poles", poles[poles.real > 0])
    assert np.any(poles.real > 0)


def test_second_stage_mirror_gain_and_damper_gate():
    # at DC the MDP gate sits on its bias, so N1 reaches GP through the gain to
    # P2 and the mirror alone: gain2 x gm2_mirror
    from model.small_signal import build
    p = replace(Parameters(), gain2=0.3, gm2_mirror=120e-6)
    net = build(p, 32)
    index = net.index
    free = [index[node] for node in ("p2", "g2p", "g2n")]
    n1 = index["n1"]
    voltages = np.linalg.solve(net.g[np.ix_(free, free)], -net.g[np.ix_(free, [n1])][:, 0])
    v = np.zeros(len(net.index))
    v[n1] = 1.0
    v[free] = voltages
    into_gp = -(net.g[index["gp"]] @ v)
    assert into_gp == pytest.approx(0.3 * 120e-6, rel=1e-6)
    assert v[index["g2p"]] == pytest.approx(0.0, abs=1e-12)


def test_output_capacitance_stays_with_the_load():
    p = with_load(Parameters(), 1e-9, 2e-3, 1e-3, 40e-6)
    assert p.c_out == Parameters().c_out
    q = with_load(Parameters(), 1e-9, 2e-3, 1e-3, 40e-6, c_out=0.5e-12)
    assert q.c_out == 0.5e-12 and q.cload == 1e-9
