from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Long-channel induced gate noise (van der Ziel), from Design of a 900 MHz low-noise amplifier
# for a CMOS system on chip, sections 2.2 and 2.5 and table 4.2: delta = 4/3 against gamma = 2/3,
# |c| = 0.395. The drain noise of M1 is measured, so delta keeps the long-channel ratio to it.
# With the gate current taken from gate to source and the drain current from drain to source, as
# here, c is -0.395j: that sign puts the optimum source susceptance at -w Cgs (1 + |c| sqrt(delta/5 gamma)).
DELTA_OVER_GAMMA = 2.0
GATE_CORRELATION = -0.395j

GATE, DRAIN, SOURCE = 0, 1, 2


@dataclass
class Device:
    """Small-signal data of one MOSFET at its operating point. Capacitances include overlaps.
    y, where given, holds the measured terminal admittances per frequency, y[k, i, j] being the
    current into terminal i per volt on terminal j (gate, drain, source; body held)."""
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    current: float
    temperature: float = 300.15
    drain_noise: float = 0.0    # A^2/Hz of the channel at the operating point
    gd0: float = 0.0            # channel conductance at zero drain-source voltage
    cgs_intrinsic: float = 0.0
    y: np.ndarray = None

    @property
    def gamma(self):
        return self.drain_noise / (4 * BOLTZMANN * self.temperature * self.gd0) if self.gd0 else 0.0


@dataclass
class Amplifier:
    """Parts of the whole amplifier at one corner. nets holds wiring capacitance to AC ground by
    net name, and between two nets that share a part under the key 'a:b'."""
    temperature: float
    rs: float
    lg: float
    rlg: float
    ls: float
    rls: float
    cdc: float
    cex: float
    r1: float
    cc2: float
    rs3: float
    r3: float
    ccf: float
    rg1: float
    m1: Device
    m2: Device
    m3: Device
    m4: Device
    m5: Device
    c_load: float                               # gate capacitance of the mixer transconductors
    rail_r: float = 0.0                         # vdd_rf's feed from vdd; 0 puts the loads on vdd
    rail_c: float = 0.0                         # vdd_rf's MIM to vss
    nets: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)    # admittance into the bias block by net, per frequency


def jw(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def series(y_a, y_b):
    return y_a * y_b / (y_a + y_b)


def net(amp, name):
    return amp.nets.get(name, 0.0)


def bias_admittance(amp, name, f):
    return np.asarray(amp.bias.get(name, np.zeros(np.shape(f))), dtype=complex)


def device_admittance(device, f):
    """Terminal admittances of a device: measured ones where given, else its gm, gds, gmb and capacitances."""
    if device.y is not None:
        return device.y
    w = jw(f)
    y = np.zeros((np.size(f), 3, 3), dtype=complex)
    y[:, GATE, GATE] = w * (device.cgs + device.cgd + device.cgb)
    y[:, GATE, DRAIN] = -w * device.cgd
    y[:, GATE, SOURCE] = -w * device.cgs
    y[:, DRAIN, GATE] = device.gm - w * device.cgd
    y[:, DRAIN, DRAIN] = device.gds + w * (device.cgd + device.cdb)
    y[:, DRAIN, SOURCE] = -(device.gm + device.gmb + device.gds)
    y[:, SOURCE, GATE] = -device.gm - w * device.cgs
    y[:, SOURCE, DRAIN] = -device.gds
    y[:, SOURCE, SOURCE] = device.gm + device.gmb + device.gds + w * (device.cgs + device.csb)
    return y


# INPUT STAGE
# The source, Lg, the pad node and Cdc form a Thevenin source at g1. Behind it, KCL at M1's gate,
# rf_src, x1 and out1, with M1 and M2 as their terminal admittances (M2's gate on vbc, held):
#   gate:   (1/Z + y1_gg + Y_ct) v_g + y1_gd v_x + (y1_gs - Y_ct) v_s          = v_th/Z - i_gate
#   rf_src: (y1_sg - Y_ct) v_g + y1_sd v_x + (y1_ss + Y_ct + Y_s) v_s          = i_src + i_gate + i_drain
#   x1:     y1_dg v_g + (y1_dd + y2_ss + Y_x1) v_x + y1_ds v_s + y2_sd v_o    = -i_drain + i_m2
#   out1:   y2_ds v_x + (y2_dd + Y_L1) v_o                                    = -i_m2 + i_out1
# Y_ct is Cex with the g1 to rf_src wiring, Y_s is Ls with its loss and rf_src's wiring, and Z the
# Thevenin impedance with M1's gate resistance in series. Without parasitics this reduces to
# Zin = jw(Lg+Ls) + 1/jwCdc + 1/jwC_t + gm1*Ls/C_t.

def g1_admittance(amp, f):
    """Wiring and the bias block at g1, outside the gate resistance."""
    return jw(f) * net(amp, "g1") + bias_admittance(amp, "g1", f)


def source_thevenin(amp, f):
    """Open-circuit voltage per unit Vs, and impedance, seen from g1 back towards the source."""
    z_source = amp.rs + amp.rlg + jw(f) * amp.lg
    pad = 1 / (1 + z_source * jw(f) * net(amp, "rf_in"))
    z_dc = z_source * pad + 1 / (jw(f) * (amp.cdc + net(amp, "g1:rf_in")))
    gate = 1 / (1 + z_dc * g1_admittance(amp, f))
    return pad * gate, z_dc * gate


def source_admittance(amp, f):
    """Ls with its loss, and rf_src's wiring."""
    return 1 / (amp.rls + jw(f) * amp.ls) + jw(f) * net(amp, "rf_src")


def input_stage(amp, f, v_thevenin, z_thevenin, i_gate=0, i_drain=0, i_source=0, i_m2=0, i_out1=0):
    """Node voltages (gate, rf_src, x1, out1) for a Thevenin drive and any injected noise currents:
    i_gate and i_drain run inside M1 from gate and drain to source, i_m2 inside M2 from out1 to x1,
    i_source into rf_src and i_out1 into out1."""
    y1 = device_admittance(amp.m1, f)
    y2 = device_admittance(amp.m2, f)
    z = z_thevenin + amp.rg1
    y_ct = jw(f) * (amp.cex + net(amp, "g1:rf_src"))
    y_s = source_admittance(amp, f)
    y_x1 = jw(f) * net(amp, "x1")
    y_l1 = out1_load(amp, f)

    size = np.size(f)
    matrix = np.zeros((size, 4, 4), dtype=complex)
    gate_, src_, x1_, out1_ = range(4)
    matrix[:, gate_, gate_] = 1 / z + y1[:, GATE, GATE] + y_ct
    matrix[:, gate_, x1_] = y1[:, GATE, DRAIN]
    matrix[:, gate_, src_] = y1[:, GATE, SOURCE] - y_ct
    matrix[:, src_, gate_] = y1[:, SOURCE, GATE] - y_ct
    matrix[:, src_, x1_] = y1[:, SOURCE, DRAIN]
    matrix[:, src_, src_] = y1[:, SOURCE, SOURCE] + y_ct + y_s
    matrix[:, x1_, gate_] = y1[:, DRAIN, GATE]
    matrix[:, x1_, x1_] = y1[:, DRAIN, DRAIN] + y2[:, SOURCE, SOURCE] + y_x1
    matrix[:, x1_, src_] = y1[:, DRAIN, SOURCE]
    matrix[:, x1_, out1_] = y2[:, SOURCE, DRAIN]
    matrix[:, out1_, x1_] = y2[:, DRAIN, SOURCE]
    matrix[:, out1_, out1_] = y2[:, DRAIN, DRAIN] + y_l1

    drive = np.zeros((size, 4), dtype=complex)
    drive[:, gate_] = v_thevenin / z - i_gate
    drive[:, src_] = i_source + i_gate + i_drain
    drive[:, x1_] = -i_drain + i_m2
    drive[:, out1_] = -i_m2 + i_out1
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def input_impedance(amp, f):
    """Zin at the board side of Lg, where the 50 ohm port sits."""
    # Drive g1 with 1 V through almost no impedance and read the current it draws
    tiny = 1e-6
    nodes = input_stage(amp, f, 1.0, tiny)
    current = (1.0 - nodes[:, 0]) / (tiny + amp.rg1)
    z_g1 = 1 / (current + g1_admittance(amp, f))
    z_pad = z_g1 + 1 / (jw(f) * (amp.cdc + net(amp, "g1:rf_in")))
    return amp.rlg + jw(f) * amp.lg + 1 / (1 / z_pad + jw(f) * net(amp, "rf_in"))


def stage1_out1(amp, f):
    """out1 per unit open-circuit source voltage."""
    v_th, z_th = source_thevenin(amp, f)
    return input_stage(amp, f, v_th, z_th)[:, 3]


def transconductance(amp, f):
    """Gm, the signal current into out1's load per unit open-circuit source voltage."""
    return -stage1_out1(amp, f) * out1_load(amp, f)


def out1_load(amp, f):
    """R1, out1's wiring and stage 2 through Cc2."""
    y_cc2 = series(jw(f) * (amp.cc2 + net(amp, "g2:out1")), g2_admittance(amp, f))
    return 1 / amp.r1 + jw(f) * net(amp, "out1") + y_cc2


# GAIN STAGE
# M3 over its degeneration into R3. With the gate driven, KCL at its source and drain:
#   source: y3_sg + y3_sd a_2 + (y3_ss + Y_s3) a_s = 0
#   drain:  y3_dg + (y3_dd + Y_L2) a_2 + y3_ds a_s = 0
# gives the source's follow a_s and the stage gain a_2 per volt on g2.

def s3_admittance(amp, f):
    return 1 / amp.rs3 + jw(f) * net(amp, "s3")


def out2_load(amp, f):
    """R3, out2's wiring and the follower through Ccf."""
    y_ccf = series(jw(f) * (amp.ccf + net(amp, "gf:out2")), gf_admittance(amp, f))
    return 1 / amp.r3 + jw(f) * net(amp, "out2") + y_ccf


def stage2_response(amp, f, out2_admittance=None, i_drain=0, i_source=0):
    """(a_s, a_2): source and drain voltages per volt on g2, or with the gate held, per unit
    of a current i_drain inside M3 from drain to source or i_source into s3."""
    y = device_admittance(amp.m3, f)
    y_l = out2_load(amp, f) if out2_admittance is None else out2_admittance
    gate = 0 if (np.any(i_drain) or np.any(i_source)) else 1
    a11, a12 = y[:, SOURCE, SOURCE] + s3_admittance(amp, f), y[:, SOURCE, DRAIN]
    a21, a22 = y[:, DRAIN, SOURCE], y[:, DRAIN, DRAIN] + y_l
    b1 = -gate * y[:, SOURCE, GATE] + i_drain + i_source
    b2 = -gate * y[:, DRAIN, GATE] - i_drain
    determinant = a11 * a22 - a12 * a21
    return (b1 * a22 - a12 * b2) / determinant, (a11 * b2 - a21 * b1) / determinant


def stage2_gain(amp, f):
    return stage2_response(amp, f)[1]


def g2_admittance(amp, f):
    y = device_admittance(amp.m3, f)
    a_s, a_2 = stage2_response(amp, f)
    return (jw(f) * net(amp, "g2") + y[:, GATE, GATE] + y[:, GATE, DRAIN] * a_2 + y[:, GATE, SOURCE] * a_s
            + bias_admittance(amp, "g2", f))


def cc2_divider(amp, f):
    y_cc2 = jw(f) * (amp.cc2 + net(amp, "g2:out1"))
    return y_cc2 / (y_cc2 + g2_admittance(amp, f))


# FOLLOWER
# M4's body is on its source, so it has no body effect, and its gate-source capacitance is bootstrapped

def rf_out_admittance(amp, f):
    """M4's drain junction (its body is rf_out), the sink M5, wiring, the replica and the bias's switch."""
    m5 = amp.m5
    return (amp.m4.gds + m5.gds + jw(f) * (net(amp, "rf_out") + amp.m4.cdb + m5.cdb + m5.cgd + amp.c_load)
            + bias_admittance(amp, "rf_out", f))


def follower_source_admittance(amp, f):
    m4 = amp.m4
    return m4.gm + jw(f) * (m4.cgs + m4.cgb + net(amp, "gf:rf_out"))


def follower_gain(amp, f):
    y_gs = follower_source_admittance(amp, f)
    return y_gs / (y_gs + rf_out_admittance(amp, f))


def gf_admittance(amp, f):
    m4 = amp.m4
    bootstrapped = jw(f) * (m4.cgs + m4.cgb + net(amp, "gf:rf_out")) * (1 - follower_gain(amp, f))
    return jw(f) * (net(amp, "gf") + m4.cgd) + bootstrapped + bias_admittance(amp, "gf", f)


def ccf_divider(amp, f):
    y_ccf = jw(f) * (amp.ccf + net(amp, "gf:out2"))
    return y_ccf / (y_ccf + gf_admittance(amp, f))


# WHOLE CHAIN

def stage_gains(amp, f):
    """Each transfer; their product is the gain to the replica gate over Vs/2."""
    return {
        "stage1": 2 * stage1_out1(amp, f),
        "cc2_divider": cc2_divider(amp, f),
        "stage2": stage2_gain(amp, f),
        "ccf_divider": ccf_divider(amp, f),
        "follower": follower_gain(amp, f),
    }


# SIGNAL RAIL
# R1, R3 and M4's drain hang from vdd_rf, which rail_c holds and rail_r feeds from vdd. Every stage
# draws its signal current through it, so its voltage is solved once for the whole chain:
#   v_rail = -Z_rail (A + B v_rail)
# with A the current drawn per volt of source and B per volt on the rail.

def rail_impedance(amp, f):
    return amp.rail_r / (1 + jw(f) * amp.rail_r * (amp.rail_c + net(amp, "vdd_rf")))


def rail_response(amp, f):
    """out1, out2 and rf_out per volt on vdd_rf, with the source at rest."""
    _, z_th = source_thevenin(amp, f)
    out1 = input_stage(amp, f, 0, z_th, i_out1=1 / amp.r1)[:, 3]
    _, out2_direct = stage2_response(amp, f, i_drain=-1 / amp.r3, i_source=1 / amp.r3)
    out2 = out1 * cc2_divider(amp, f) * stage2_gain(amp, f) + out2_direct
    drain = amp.m4.gds / (follower_source_admittance(amp, f) + rf_out_admittance(amp, f))
    rf_out = out2 * ccf_divider(amp, f) * follower_gain(amp, f) + drain
    return out1, out2, rf_out


def rail_factor(amp, f):
    """Gain with vdd_rf's response over the gain with vdd_rf held."""
    gains = stage_gains(amp, f)
    out1 = gains["stage1"] / 2
    out2 = out1 * gains["cc2_divider"] * gains["stage2"]
    rf_out = out2 * gains["ccf_divider"] * gains["follower"]
    out1_rail, out2_rail, rf_out_rail = rail_response(amp, f)
    y_rf_out = rf_out_admittance(amp, f)
    drawn = -out1 / amp.r1 - out2 / amp.r3 + y_rf_out * rf_out
    drawn_per_volt = (1 - out1_rail) / amp.r1 + (1 - out2_rail) / amp.r3 + y_rf_out * rf_out_rail
    z_rail = rail_impedance(amp, f)
    v_rail = -z_rail * drawn / (1 + z_rail * drawn_per_volt)
    return 1 + v_rail * rf_out_rail / rf_out


def gain(amp, f):
    total = np.ones(np.shape(f), dtype=complex)
    for transfer in stage_gains(amp, f).values():
        total = total * transfer
    return total * rail_factor(amp, f)


def gain_db(amp, f):
    return 20 * np.log10(np.abs(gain(amp, f)))


# NOISE
# Each source is carried to rf_out and compared with the source resistor's own noise at 290 K

def after_out1(amp, f):
    return cc2_divider(amp, f) * stage2_gain(amp, f) * ccf_divider(amp, f) * follower_gain(amp, f)


def input_noise_to_out(amp, f, v_series=0, v_gate=0, i_g1=0, **currents):
    """rf_out per unit of a source in the input stage: a voltage in series with Rs or with M1's gate,
    a current into g1, or one of the currents that input_stage takes."""
    v_th, z_th = source_thevenin(amp, f)
    v_drive = v_series * v_th + v_gate + i_g1 * z_th
    return input_stage(amp, f, v_drive, z_th, **currents)[:, 3] * after_out1(amp, f)


def induced_gate_noise(device, f):
    """Induced gate current noise, 4kT delta w^2 Cgs^2 / (5 gd0), with delta = 2 gamma."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    delta = DELTA_OVER_GAMMA * device.gamma
    return 4 * BOLTZMANN * device.temperature * delta * (w * device.cgs_intrinsic) ** 2 / (5 * device.gd0)


def noise_terms(amp, f, gate_noise=True):
    """F - 1 of every source, each a share of the source resistor's output noise."""
    kt = 4 * BOLTZMANN * amp.temperature
    signal = input_noise_to_out(amp, f, v_series=1)
    reference = np.abs(signal) ** 2 * 4 * BOLTZMANN * T0 * amp.rs
    terms = {}

    def share(name, power):
        terms[name] = np.asarray(power, dtype=float) / reference

    # BOARD PARTS
    share("lg_loss", np.abs(signal) ** 2 * kt * amp.rlg)
    y_ls = 1 / (amp.rls + jw(f) * amp.ls)
    share("ls_loss", np.abs(input_noise_to_out(amp, f, i_source=y_ls)) ** 2 * kt * amp.rls)

    # M1
    m1 = amp.m1
    share("m1_gate_resistance", np.abs(input_noise_to_out(amp, f, v_gate=1)) ** 2 * kt * amp.rg1)
    to_drain = input_noise_to_out(amp, f, i_drain=1)
    share("m1_channel", np.abs(to_drain) ** 2 * m1.drain_noise)
    if gate_noise and m1.drain_noise > 0:
        # The correlated part of the gate current rides on the drain noise, the rest is independent
        gate_power = induced_gate_noise(m1, f)
        to_gate = input_noise_to_out(amp, f, i_gate=1)
        correlated = GATE_CORRELATION * np.sqrt(gate_power / m1.drain_noise)
        combined = np.abs(to_drain + to_gate * correlated) ** 2 * m1.drain_noise
        independent = np.abs(to_gate) ** 2 * gate_power * (1 - abs(GATE_CORRELATION) ** 2)
        share("m1_induced_gate", combined + independent - np.abs(to_drain) ** 2 * m1.drain_noise)

    # BIAS AT G1, CASCODE AND R1
    share("rb1", np.abs(input_noise_to_out(amp, f, i_g1=1)) ** 2 * kt * np.real(bias_admittance(amp, "g1", f)))
    share("m2", np.abs(input_noise_to_out(amp, f, i_m2=1)) ** 2 * amp.m2.drain_noise)
    share("r1", np.abs(input_noise_to_out(amp, f, i_out1=1)) ** 2 * kt / amp.r1)

    # GAIN STAGE
    past_out2 = ccf_divider(amp, f) * follower_gain(amp, f)
    share("m3", np.abs(stage2_response(amp, f, i_drain=1)[1] * past_out2) ** 2 * amp.m3.drain_noise)
    share("rs3", np.abs(stage2_response(amp, f, i_source=1)[1] * past_out2) ** 2 * kt / amp.rs3)
    # R3's current sees out2 with M3's gate held
    y3 = device_admittance(amp.m3, f)
    a11, a12 = y3[:, SOURCE, SOURCE] + s3_admittance(amp, f), y3[:, SOURCE, DRAIN]
    a21, a22 = y3[:, DRAIN, SOURCE], y3[:, DRAIN, DRAIN] + out2_load(amp, f)
    z_out2 = a11 / (a11 * a22 - a12 * a21)
    share("r3", np.abs(z_out2 * past_out2) ** 2 * kt / amp.r3)
    # Rb2's current sees g2 against Cc2 into out1, which the cascode and R1 hold low
    y_cc2 = jw(f) * (amp.cc2 + net(amp, "g2:out1"))
    y_out1 = 1 / amp.r1 + jw(f) * net(amp, "out1")
    z_g2 = 1 / (g2_admittance(amp, f) + series(y_cc2, y_out1))
    share("rb2", np.abs(z_g2 * stage2_gain(amp, f) * past_out2) ** 2 * kt * np.real(bias_admittance(amp, "g2", f)))

    # FOLLOWER
    y_source = follower_source_admittance(amp, f) + rf_out_admittance(amp, f)
    share("m4", amp.m4.drain_noise / np.abs(y_source) ** 2)
    share("m5", amp.m5.drain_noise / np.abs(y_source) ** 2)
    y_ccf = jw(f) * (amp.ccf + net(amp, "gf:out2"))
    y_out2_alone = 1 / z_out2 - series(y_ccf, gf_admittance(amp, f))
    z_gf = 1 / (gf_admittance(amp, f) + series(y_ccf, y_out2_alone))
    share("rbf", np.abs(z_gf * follower_gain(amp, f)) ** 2 * kt * np.real(bias_admittance(amp, "gf", f)))
    return terms


def noise_factor(amp, f, gate_noise=True):
    return 1 + sum(noise_terms(amp, f, gate_noise).values())


def noise_figure_db(amp, f, gate_noise=True):
    return 10 * np.log10(noise_factor(amp, f, gate_noise))


# GATE RESISTANCE
# A finger contacted at both ends has a twelfth of its poly strip's resistance, one contacted at
# one end a third, and the fingers are in parallel

def finger_gate_resistance(sheet_ohms, finger_width, length, fingers, both_ends=True):
    strip = sheet_ohms * finger_width / length
    return strip / (12 if both_ends else 3) / fingers


# WAKE-UP SETTLING
# While fc is high each gate is charged from its bias branch alone, so a gate whose charge
# C*V needs longer than fc stays short by V - I*T/C. After fc falls the rest settles through its
# bias resistor with tau = Rb*C. The switches' own settling and charge injection are not carried.

@dataclass
class BiasNetwork:
    device: str        # the signal device whose gate the network sets
    voltage: float     # the gate's running level
    current: float     # the bias branch that charges it while fc is high
    capacitance: float
    resistance: float  # Rb with the bias line behind it


def residual_after_fc(network, fc_high_s):
    shortfall = network.voltage - network.current * fc_high_s / network.capacitance
    return max(shortfall, 0.0)


def residual_at(network, fc_high_s, after_fc_s):
    tau = network.resistance * network.capacitance
    return residual_after_fc(network, fc_high_s) * np.exp(-after_fc_s / tau)


def with_gm(device, factor):
    """A copy of the device with its transconductance scaled, in its admittances too."""
    scaled = Device(**{name: getattr(device, name) for name in device.__dataclass_fields__})
    extra = device.gm * (factor - 1)
    scaled.gm = device.gm + extra
    if device.y is not None:
        scaled.y = device.y.copy()
        scaled.y[:, DRAIN, GATE] += extra
        scaled.y[:, DRAIN, SOURCE] -= extra
        scaled.y[:, SOURCE, GATE] -= extra
        scaled.y[:, SOURCE, SOURCE] += extra
    return scaled


def wake_error_db(amp, f, networks, gm_slopes, fc_high_s, after_fc_s):
    """Largest gain error across the band at the gain window from every network's residual.
    gm_slopes gives each device's dgm/dVgs."""
    error = np.zeros(np.shape(f))
    steady = gain_db(amp, f)
    for network in networks:
        residual = residual_at(network, fc_high_s, after_fc_s)
        device = getattr(amp, network.device)
        factor = 1 - gm_slopes[network.device] * residual / device.gm
        moved = Amplifier(**{name: getattr(amp, name) for name in amp.__dataclass_fields__})
        setattr(moved, network.device, with_gm(device, factor))
        error = error + (gain_db(moved, f) - steady)
    return float(np.max(np.abs(error)))
