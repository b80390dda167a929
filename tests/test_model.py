import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import fogwake_model as model  # noqa: E402
import model_bench as bench  # noqa: E402

F0 = 921e6
W0 = 2 * np.pi * F0


def ideal_device(gm, cgs, **extra):
    values = dict(gm=gm, gds=0.0, gmb=0.0, cgs=cgs, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0, current=1e-3)
    values.update(extra)
    return model.Device(**values)


def matched_amplifier(gm1, c_t=1.0e-12, ls=1.5e-9):
    """A lossless input loop at match: gm1 Ls / C_t = 50 ohm and w0^2 (Lg + Ls) C_t = 1."""
    ls = 50 * c_t / gm1
    lg = 1 / (W0 ** 2 * c_t) - ls
    follower = ideal_device(20e-3, 0.1e-12)
    return model.Amplifier(
        temperature=300.0, rs=50.0, lg=lg, rlg=0.0, ls=ls, rls=0.0, cdc=1.0, cex=0.0,
        r1=100.0, cc2=1.0, rs3=50.0, r3=200.0, ccf=1.0, rg1=0.0,
        m1=ideal_device(gm1, c_t), m2=ideal_device(1e3, 0.0), m3=ideal_device(15e-3, 0.1e-12),
        m4=follower, m5=ideal_device(5e-3, 0.0, gds=1e-4), c_load=0.1e-12)


# INPUT LOOP

@pytest.mark.parametrize("gm1", [20e-3, 60e-3])
def test_matched_transconductance_is_one_over_2_w0_ls_whatever_gm1(gm1):
    amp = matched_amplifier(gm1)
    gm_stage = abs(model.transconductance(amp, np.array([F0])))[0]
    assert gm_stage == pytest.approx(1 / (2 * W0 * amp.ls), rel=2e-3)


def test_matched_input_impedance_is_fifty_ohm():
    amp = matched_amplifier(40e-3)
    z_in = model.input_impedance(amp, np.array([F0]))[0]
    assert z_in.real == pytest.approx(50.0, rel=2e-3)
    assert abs(z_in.imag) < 0.5


def test_input_impedance_real_part_follows_gm1_ls_over_ct():
    # Double the source inductance at fixed gm1: the real part doubles, and it is not a factor 2 off
    amp = matched_amplifier(40e-3)
    wider = replace(amp, ls=2 * amp.ls, lg=amp.lg - amp.ls)
    assert model.input_impedance(wider, np.array([F0]))[0].real == pytest.approx(100.0, rel=5e-3)


# NOISE

def test_noiseless_amplifier_has_noise_factor_one():
    amp = matched_amplifier(40e-3)
    quiet = replace(amp, temperature=0.0)
    assert model.noise_factor(quiet, np.array([F0]))[0] == pytest.approx(1.0, abs=1e-12)


def test_channel_noise_at_match_is_gamma_rs_w0_squared_ct_squared_over_gm1():
    # At match half the drain noise reaches out1, and v_gs = Vs / (2 j w0 C_t Rs)
    amp = matched_amplifier(40e-3)
    gm1, c_t = amp.m1.gm, amp.m1.cgs
    drain_noise = 4 * model.BOLTZMANN * model.T0 * gm1  # gamma = 1 referred to gm1, at 290 K
    noisy = replace(amp, temperature=0.0, m1=replace(amp.m1, drain_noise=drain_noise, gd0=gm1))
    terms = model.noise_terms(noisy, np.array([F0]), gate_noise=False)
    expected = 50 * W0 ** 2 * c_t ** 2 / gm1
    assert terms["m1_channel"][0] == pytest.approx(expected, rel=2e-2)


def test_gate_resistance_adds_rg_over_rs_at_match():
    amp = matched_amplifier(40e-3)
    with_rg = replace(amp, temperature=model.T0, rg1=5.0)
    terms = model.noise_terms(with_rg, np.array([F0]))
    assert terms["m1_gate_resistance"][0] == pytest.approx(5.0 / 50.0, rel=5e-2)


def bare_device_noise_factor(device, y_source, f):
    """F of M1 alone (gate and drain noise, gamma and delta at 290 K) driven from a source admittance."""
    conductance, susceptance = y_source.real, y_source.imag
    r_source = conductance / abs(y_source) ** 2
    x_source = -susceptance / abs(y_source) ** 2
    lg = x_source / (2 * np.pi * f)
    amp = matched_amplifier(device.gm)
    amp = replace(amp, temperature=0.0, rs=r_source, lg=lg, ls=1e-15, cdc=1.0, m1=device)
    terms = model.noise_terms(amp, np.array([f]))
    return 1 + terms["m1_channel"][0] + terms["m1_induced_gate"][0]


def test_induced_gate_noise_optimum_source_follows_van_der_ziel():
    # Lee's classical results with alpha = 1: B_opt = -w Cgs (1 + |c| sqrt(delta / 5 gamma)) and
    # F_min = 1 + 2/sqrt(5) (w/wT) sqrt(gamma delta (1 - |c|^2)). The sign of c decides B_opt.
    gm, cgs, gamma = 40e-3, 0.3e-12, 1.0
    device = ideal_device(gm, cgs, drain_noise=4 * model.BOLTZMANN * model.T0 * gamma * gm, gd0=gm,
                          cgs_intrinsic=cgs, temperature=model.T0)
    delta = model.DELTA_OVER_GAMMA * gamma
    c = abs(model.GATE_CORRELATION)
    b_opt = -W0 * cgs * (1 + c * np.sqrt(delta / (5 * gamma)))
    g_opt = W0 * cgs * np.sqrt(delta / (5 * gamma) * (1 - c ** 2))
    f_min = 1 + 2 / np.sqrt(5) * (W0 * cgs / gm) * np.sqrt(gamma * delta * (1 - c ** 2))

    best = bare_device_noise_factor(device, complex(g_opt, b_opt), F0)
    assert best == pytest.approx(f_min, rel=1e-2)
    for factor in (0.9, 1.1):
        assert bare_device_noise_factor(device, complex(g_opt, b_opt * factor), F0) > best
        assert bare_device_noise_factor(device, complex(g_opt * factor, b_opt), F0) > best


def test_finger_gate_resistance():
    # 48.2 ohm/sq poly, 100 fingers of 3 um at 0.15 um, contacted at both ends: 0.803 ohm
    assert model.finger_gate_resistance(48.2, 3.0, 0.15, 100) == pytest.approx(0.8033, rel=1e-3)
    assert model.finger_gate_resistance(48.2, 3.0, 0.15, 100, both_ends=False) == pytest.approx(3.213, rel=1e-3)
    assert model.finger_gate_resistance(48.2, 30.0, 0.15, 10) == pytest.approx(80.33, rel=1e-3)


# WAKE-UP

def test_residual_follows_the_charge_rule_and_rb_c():
    network = model.BiasNetwork(device="m1", voltage=0.8, current=10e-6, capacitance=10e-12, resistance=100e3)
    # 10 pF to 0.8 V at 10 uA takes 0.8 us, so 0.5 us of fc leaves 0.3 V, which then decays with 1 us
    assert model.residual_after_fc(network, 0.5e-6) == pytest.approx(0.3)
    assert model.residual_at(network, 0.5e-6, 1e-6) == pytest.approx(0.3 * np.exp(-1), rel=1e-9)
    assert model.residual_after_fc(network, 1.0e-6) == 0.0


# BENCH

@pytest.mark.parametrize("model_db, transistors_db, expected", [
    ([20.0, 20.3, 20.1], [20.1, 20.0, 20.1], 0.3),
    ([20.1, 20.0, 20.1], [20.0, 20.3, 20.1], 0.3),
    ([19.4, 20.0], [20.0, 20.2], 0.6),
])
def test_worst_gain_error_picks_the_largest_magnitude_either_way(model_db, transistors_db, expected):
    assert bench.worst_gain_error(model_db, transistors_db) == pytest.approx(expected)


def test_worst_gain_error_refuses_unequal_or_missing_points():
    with pytest.raises(bench.BenchError):
        bench.worst_gain_error([20.0, 20.1], [20.0])
    with pytest.raises(bench.BenchError):
        bench.worst_gain_error([], [])
    with pytest.raises(bench.BenchError):
        bench.worst_gain_error([20.0, float("nan")], [20.0, 20.0])


def test_garbled_block_run_fails():
    text = "device xdut.xinput.xm1 gm 0.037\ndevice xdut.xinput.xm1 gds oops\n"
    with pytest.raises(bench.BenchError):
        bench.parse_records(text, "device", 3)
    with pytest.raises(bench.BenchError):
        bench.parse_records("device xdut.xinput.xm1 0.037\n", "device", 3)


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.parse_operating_point("")
    with pytest.raises(bench.BenchError):
        bench.read_bias_admittance(tmp_path)
    (tmp_path / "bias_admittance.txt").write_text("frequency y_g1_re y_g1_im\n9.15e8 1e-5 6e-5\n9.2e8 1e-5 6e-5\n")
    with pytest.raises(bench.BenchError):
        bench.read_bias_admittance(tmp_path)


def test_extracted_nets_need_the_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fogwake_core vdd vss\nX0 a b c d sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.extracted_nets(netlist)
    with pytest.raises(bench.BenchError):
        bench.drawn_m1_fingers(netlist)


def test_extracted_nets_pair_and_ground(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fogwake_core vdd vss g1 rf_in\n"
                       "Cw1 g1 rf_in 3.5e-13\nCw2 g1 vss 4e-14\nCw3 out1 vdd 2e-14\nCw4 out1 g1 1e-16\n"
                       "X1 xinput_x1 g1 rf_src vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n"
                       "X2 rf_src g1 xinput_x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n.ends\n")
    nets = bench.extracted_nets(netlist)
    assert nets["g1:rf_in"] == pytest.approx(3.5e-13)
    assert nets["g1"] == pytest.approx(4e-14 + 1e-16)
    assert nets["out1"] == pytest.approx(2e-14 + 1e-16)
    assert bench.drawn_m1_fingers(netlist) == (2, 3.0)


# SIGNAL RAIL

def test_rail_held_at_vdd_leaves_the_gain_alone():
    amp = matched_amplifier(40e-3)
    f = np.array([F0])
    product = np.prod([transfer for transfer in model.stage_gains(amp, f).values()], axis=0)
    assert model.gain(amp, f) == pytest.approx(product, rel=1e-12)


def test_rail_moves_the_gain_only_through_its_impedance():
    # A rail with a large MIM is as good as vdd; one fed through 1 kohm with no MIM is not
    amp = matched_amplifier(40e-3)
    f = np.array([F0])
    held = abs(model.gain(amp, f))[0]
    stiff = abs(model.gain(replace(amp, rail_r=23.0, rail_c=1e-6), f))[0]
    soft = abs(model.gain(replace(amp, rail_r=1e3, rail_c=0.0), f))[0]
    assert stiff == pytest.approx(held, rel=1e-4)
    assert abs(20 * np.log10(soft / held)) > 0.5
