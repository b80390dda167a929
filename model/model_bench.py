#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import decks  # noqa: E402
import fogwake_model as model  # noqa: E402
import wake_bench  # noqa: E402
import wake_post  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tb" / "model"
MAGIC_TECH = "sky130A/libs.tech/magic/sky130A.tech"

# Signal devices by the model's name, with their schematic file and instance
DEVICES = {
    "m1": ("lna_input_stage", "xm1", "xdut.xinput.xm1"),
    "m2": ("lna_input_stage", "xm2", "xdut.xinput.xm2"),
    "m3": ("lna_gain_stage", "xm3", "xdut.xgain.xm3"),
    "m4": ("lna_follower", "xm4", "xdut.xfollow.xm4"),
    "m5": ("lna_follower", "xm5", "xdut.xfollow.xm5"),
}
REPLICA = ("xload.xrep.xmi", "xload.xrep.xmq")
CAPACITORS = {
    "cdc": ["xdut.xinput.xcdc1", "xdut.xinput.xcdc2", "xdut.xinput.xcdc3", "xdut.xinput.xcdc4"],
    "cex": ["xdut.xinput.xcex"],
    "cc2": ["xdut.xgain.xcc2a", "xdut.xgain.xcc2b"],
    "ccf": ["xdut.xfollow.xccf"],
    "rail": [f"xdut.xcrf{unit}" for unit in range(1, 21)],
}

# Nets of the extracted core that the model carries, by their extracted names
RF_NETS = {"rf_in": "rf_in", "rf_src": "rf_src", "g1": "g1", "x1": "xinput_x1", "out1": "out1",
           "g2": "g2", "s3": "xgain_s3", "out2": "out2", "gf": "gf", "rf_out": "rf_out", "vdd_rf": "vdd_rf"}
# Wiring between two nets that already share a part adds to that part, not to ground
PAIRED = {("g1", "rf_in"), ("g1", "rf_src"), ("g2", "out1"), ("gf", "out2"), ("gf", "rf_out")}

# Bias branch that charges each gate while fc is high
BAND = (915e6, 927.75e6)
BRANCHES = {"g1": "xdut.xbias.xpb1", "g2": "xdut.xbias.xpb2", "gf": "xdut.xbias.xpbf"}

# Sequencer timing at 16 MHz: fc is high for 12 cycles and falls at most 15 cycles after en,
# and the gain window opens 1.9 us after en
CLOCK_S = 62.5e-9
FC_HIGH_S = 12 * CLOCK_S
AFTER_FC_S = 1.9e-6 - 15 * CLOCK_S


class BenchError(Exception):
    pass


# RUNNING DECKS

def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        return decks.run_deck(folder, name)
    except decks.DeckError as error:
        raise BenchError(str(error)) from None


def deck_text(name):
    return (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))


def schematic_core(folder):
    """The core's own netlist, renamed, whose leaf blocks come from signoff's schematic cells."""
    lines = (ROOT / "spice" / "fogwake_core.spice").read_text().splitlines()
    kept = [line.replace("fogwake_core", "core_schematic") for line in lines if not line.startswith(".include")]
    (folder / "core_schematic.spice").write_text("\n".join(kept) + "\n")


# READING RESULTS

def parse_records(text, kind, fields):
    records = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != kind:
            continue
        if len(parts) != fields + 1:
            raise BenchError(f"garbled line: {line}")
        try:
            value = float(parts[-1])
        except ValueError:
            raise BenchError(f"garbled line: {line}") from None
        if not np.isfinite(value):
            raise BenchError(f"value not finite: {line}")
        records[tuple(parts[1:-1])] = value
    return records


def instance_sizes(block, instance):
    """w, l, nf and the junction sizes of one device, as the leaf block's schematic gives them."""
    text = (ROOT / "spice" / f"{block}.spice").read_text()
    match = re.search(rf"^{instance}\s+(.*)$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"spice/{block}.spice has no {instance}")
    sizes = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(1)))
    sizes.setdefault("nf", "1")
    missing = {"w", "l", "ad", "as", "pd", "ps"} - set(sizes)
    if missing:
        raise BenchError(f"{instance} in spice/{block}.spice lacks {', '.join(sorted(missing))}")
    return {key: float(value) for key, value in sizes.items()}


def extracted_nets(netlist):
    """Capacitance of each RF net to AC ground, and between the paired nets, from the extracted core."""
    names = {extracted: name for name, extracted in RF_NETS.items()}
    caps = {}
    inside = False
    found = 0
    for line in Path(netlist).read_text().splitlines():
        if line.startswith(".subckt fogwake_core"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        if not inside or not line.lower().startswith("c"):
            continue
        parts = line.split()
        if len(parts) < 4:
            raise BenchError(f"garbled capacitor in the extracted core: {line}")
        try:
            value = float(parts[3])
        except ValueError:
            raise BenchError(f"garbled capacitor in the extracted core: {line}") from None
        found += 1
        first, second = names.get(parts[1]), names.get(parts[2])
        if first and second and ((first, second) in PAIRED or (second, first) in PAIRED):
            key = ":".join(sorted((first, second)))
            caps[key] = caps.get(key, 0.0) + value
            continue
        for name in (first, second):
            if name:
                caps[name] = caps.get(name, 0.0) + value
    if found == 0:
        raise BenchError(f"{netlist} holds no wiring capacitance of fogwake_core; is the core extracted?")
    return caps


def drawn_m1_fingers(netlist):
    """Fingers of M1 in the extracted core: transistors with gate g1 between rf_src and x1."""
    fingers, widths = 0, set()
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if len(parts) < 6 or not parts[0].upper().startswith("X") or "nfet" not in parts[5]:
            continue
        if parts[2] == "g1" and {parts[1], parts[3]} == {"rf_src", "xinput_x1"}:
            fingers += 1
            widths.add(float(re.search(r"\bw=([0-9.eE+-]+)", line).group(1)))
    if fingers == 0 or len(widths) != 1:
        raise BenchError(f"M1's fingers not found in {netlist} ({fingers} fingers, widths {sorted(widths)})")
    return fingers, widths.pop()


def poly_sheet_ohms():
    tech = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_TECH
    match = re.search(r"^\s*resist\s+\(allpolynonres\)/active\s+(\d+)", tech.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"no poly sheet resistance in {tech}")
    return int(match.group(1)) / 1000  # milliohms per square in the tech file


# BLOCK RUNS

def operating_point(folder):
    return parse_operating_point(run_deck(folder, "op", deck_text("op")))


def parse_operating_point(text):
    devices = parse_records(text, "device", 3)
    capacitors = parse_records(text, "capacitor", 2)
    nodes = parse_records(text, "node", 2)
    nodes.update({key: abs(value) for key, value in parse_records(text, "branch", 2).items()})
    expected = [(path, parameter) for path in [d[2] for d in DEVICES.values()] + list(REPLICA)
                for parameter in ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo",
                                  "capbd", "capbs", "id", "vgs", "vds", "vbs")]
    missing = [key for key in expected if key not in devices]
    missing += [(path,) for paths in CAPACITORS.values() for path in paths if (path,) not in capacitors]
    missing += [(node,) for node in ("xdut.out1", "xdut.xgain.s3", "xdut.out2", "vdd", "xdut.vdd_rf", "rf_out", "xdut.g1",
                                     "xdut.g2", "xdut.gf", *BRANCHES.values())
                if (node,) not in nodes]
    if missing:
        raise BenchError(f"the operating point lacks {missing[:4]}")
    return devices, capacitors, nodes


def device_data(folder, devices, temperature):
    params = []
    for name, (block, instance, path) in DEVICES.items():
        sizes = instance_sizes(block, instance)
        for key in ("w", "l", "nf", "ad", "as", "pd", "ps"):
            params.append(f".param {name}_{key}={sizes[key]:.6g}")
        for key in ("vgs", "vds", "vbs"):
            params.append(f".param {name}_{key}={devices[(path, key)]:.9g}")
    (folder / "device_values.spice").write_text("\n".join(params) + "\n")
    text = run_deck(folder, "device_noise", deck_text("device_noise"))
    dc = parse_records(text, "dc", 3)
    noise = parse_records(text, "noise", 2)

    data = {}
    for name, (_, _, path) in DEVICES.items():
        if (name, "gd0") not in dc or (name,) not in noise:
            raise BenchError(f"the device run lacks {name}")
        get = lambda key: devices[(path, key)]  # noqa: E731
        data[name] = model.Device(
            gm=get("gm"), gds=get("gds"), gmb=get("gmbs"),
            cgs=-get("cgs") + get("cgso"), cgd=-get("cgd") + get("cgdo"), cgb=-get("cgb") + get("cgbo"),
            cdb=get("capbd"), csb=get("capbs"), current=get("id"),
            drain_noise=noise[(name,)] ** 2, gd0=dc[(name, "gd0")], cgs_intrinsic=-get("cgs"),
            temperature=temperature)
        data[name].gm_slope = (dc[(name, "gm_step")] - dc[(name, "gm")]) / 10e-3

    # Terminal admittances of the input stage's devices over the band
    terminals = "gds"
    names = ["frequency"] + [f"{device}_{driven}_{into}_{part}" for device in ("m1", "m2", "m3") for driven in terminals
                             for into in terminals for part in ("re", "im")]
    try:
        table = read_table(folder / "device_admittance.txt", names)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    for device in ("m1", "m2", "m3"):
        y = np.zeros((table["frequency"].size, 3, 3), dtype=complex)
        for column, driven in enumerate(terminals):
            for row, into in enumerate(terminals):
                key = f"{device}_{driven}_{into}"
                y[:, row, column] = table[key + "_re"] + 1j * table[key + "_im"]
        data[device].y = y
    return data


def bias_admittances(folder, nodes):
    (folder / "op_values.spice").write_text(f".param v_rf_out={nodes[('rf_out',)]:.9g}\n")
    run_deck(folder, "bias_ac", deck_text("bias_ac"))
    return read_bias_admittance(folder)


def read_bias_admittance(folder):
    nets = ("g1", "g2", "gf", "rf_out")
    names = ["frequency"] + [f"y_{net}_{part}" for net in nets for part in ("re", "im")]
    try:
        table = read_table(folder / "bias_admittance.txt", names)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return table["frequency"], {net: table[f"y_{net}_re"] + 1j * table[f"y_{net}_im"] for net in nets}


def transistor_run(folder):
    """Gain and NF of the whole amplifier, extracted core, over the band."""
    run_deck(folder, "amplifier", deck_text("amplifier"))
    try:
        table = read_table(folder / "amplifier.txt", ["frequency", "gain_db", "nf_db"])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return table


def board_parts():
    text = (ROOT / "tb" / "lib" / "board.spice").read_text()
    match = re.search(r"^\.param\s+lg=([0-9.]+)n\s+ls=([0-9.]+)n", text, re.MULTILINE)
    if not match:
        raise BenchError("tb/lib/board.spice gives no lg and ls")
    lg, ls = float(match.group(1)) * 1e-9, float(match.group(2)) * 1e-9
    w0 = 2 * np.pi * 921e6
    return {"lg": lg, "ls": ls, "rlg": w0 * lg / 40, "rls": w0 * ls / 8}


# MODEL

def build_amplifier(devices, capacitors, nodes, data, bias, nets, gate_resistance, temperature):
    cap = {name: sum(capacitors[(path,)] for path in paths) for name, paths in CAPACITORS.items()}
    rail = nodes[("xdut.vdd_rf",)]
    current2 = devices[(DEVICES["m2"][2], "id")]
    current3 = devices[(DEVICES["m3"][2], "id")]
    current4 = devices[(DEVICES["m4"][2], "id")]
    replica = sum(-devices[(path, "cgs")] + devices[(path, "cgso")] - devices[(path, "cgd")] + devices[(path, "cgdo")]
                  - devices[(path, "cgb")] + devices[(path, "cgbo")] for path in REPLICA)
    return model.Amplifier(
        temperature=temperature, rs=50.0, **board_parts(),
        cdc=cap["cdc"], cex=cap["cex"], cc2=cap["cc2"], ccf=cap["ccf"],
        r1=(rail - nodes[("xdut.out1",)]) / current2,
        r3=(rail - nodes[("xdut.out2",)]) / current3,
        rs3=nodes[("xdut.xgain.s3",)] / current3,
        rail_r=(nodes[("vdd",)] - rail) / (current2 + current3 + current4), rail_c=cap["rail"],
        rg1=gate_resistance, c_load=replica,
        nets=nets, bias=bias, **data)


def worst_gain_error(model_db, transistors_db):
    """The largest |model - transistors| across the band."""
    model_db, transistors_db = np.asarray(model_db, dtype=float), np.asarray(transistors_db, dtype=float)
    if model_db.shape != transistors_db.shape or model_db.size == 0:
        raise BenchError("the model and the transistor run cover different points")
    if not np.all(np.isfinite(model_db)) or not np.all(np.isfinite(transistors_db)):
        raise BenchError("a gain that is not finite")
    return float(np.max(np.abs(model_db - transistors_db)))


def bias_networks(amp, nodes, frequency):
    middle = np.argmin(np.abs(frequency - 921e6))
    m1, m3, m4 = amp.m1, amp.m3, amp.m4
    capacitance = {
        "g1": amp.cdc + amp.cex + m1.cgs + m1.cgd + m1.cgb + sum(amp.nets.get(key, 0.0) for key in
                                                                ("g1", "g1:rf_in", "g1:rf_src")),
        "g2": amp.cc2 + m3.cgs + m3.cgd + m3.cgb + amp.nets.get("g2", 0.0) + amp.nets.get("g2:out1", 0.0),
        "gf": amp.ccf + m4.cgd + amp.nets.get("gf", 0.0) + amp.nets.get("gf:out2", 0.0),
    }
    devices = {"g1": "m1", "g2": "m3", "gf": "m4"}
    return [model.BiasNetwork(device=devices[name], voltage=nodes[(f"xdut.{name}",)],
                              current=nodes[(BRANCHES[name],)], capacitance=capacitance[name],
                              resistance=1 / np.real(amp.bias[name][middle]))
            for name in ("g1", "g2", "gf")]


def simulated_wake(folder):
    """The wake decks on the leaf schematics, whose pair of runs gives the gain error at 2 us."""
    try:
        decks.write_mode(folder, decks.low_power())
        # Anything but each copy on the leaf schematics would simulate the extracted core under its name
        for name, copy in wake_bench.COPIES.items():
            decks.write_deck(folder, name, flat=False, copies={copy}, core="core_schematic",
                             includes=["core_schematic.spice"])
        for name in wake_bench.COPIES:
            decks.run_deck(folder, name)
        return wake_post.figures(*wake_post.read_pair(folder))["gain_error_db"]
    except decks.DeckError as error:
        raise BenchError(str(error)) from None
    except MeasureError as error:
        raise BenchError(f"the wake runs on the leaf schematics gave no gain error: {error}") from None


def measure(folder, netlist, temperature):
    """Every figure of the bench at one corner, with the sources of its inputs on stderr."""
    (folder / ".spiceinit").write_text(decks.SPICEINIT)
    schematic_core(folder)

    # BLOCK RUNS AND THE EXTRACTED CORE
    devices, capacitors, nodes = operating_point(folder)
    data = device_data(folder, devices, temperature)
    frequency, bias = bias_admittances(folder, nodes)
    nets = extracted_nets(netlist)
    fingers, finger_width = drawn_m1_fingers(netlist)
    m1_length = instance_sizes("lna_input_stage", "xm1")["l"]
    gate_resistance = model.finger_gate_resistance(poly_sheet_ohms(), finger_width, m1_length, fingers)
    amp = build_amplifier(devices, capacitors, nodes, data, bias, nets, gate_resistance, temperature)
    transistors = transistor_run(folder)
    if transistors["frequency"].size != frequency.size or np.max(np.abs(transistors["frequency"] - frequency)) > 1:
        raise BenchError("the transistor run and the bias run are on different frequencies")
    if frequency.size < 2 or abs(frequency[0] - BAND[0]) > 1e3 or abs(frequency[-1] - BAND[1]) > 1e3:
        raise BenchError("the runs do not cover the band")

    # MODEL
    predicted = model.gain_db(amp, frequency)
    terms = model.noise_terms(amp, frequency)
    networks = bias_networks(amp, nodes, frequency)
    slopes = {name: device.gm_slope for name, device in data.items()}
    wake_predicted = model.wake_error_db(amp, frequency, networks, slopes, FC_HIGH_S, AFTER_FC_S)
    wake_simulated = simulated_wake(folder)

    # SOURCES AND TERMS
    def note(text):
        print(f"model: {text}", file=sys.stderr)

    note(f"device data from op, noise and ac runs of the leaf schematics in {netlist.name} "
         "(lna_input_stage, lna_gain_stage, lna_follower, lna_bias, lna_replica)")
    note(f"net capacitance and M1's fingers ({fingers} of {finger_width:g} um) from the extracted fogwake_core "
         f"in {netlist.name}")
    note("transistor gain and NF from the whole amplifier, extracted fogwake_core with the schematic replica")
    note("simulated wake-up error from the wake deck on the leaf schematics with the sequencer")
    middle = np.argmin(np.abs(frequency - 921e6))
    for name, value in terms.items():
        note(f"F-1 {name} {value[middle]:.4f} at 921 MHz")
    for network in networks:
        tau = network.resistance * network.capacitance
        note(f"wake {network.device} gate {network.voltage:.3f} V, {network.capacitance * 1e12:.2f} pF, "
             f"charged in {network.capacitance * network.voltage / network.current * 1e6:.3f} us, "
             f"tau {tau * 1e6:.3f} us, residual at the window "
             f"{model.residual_at(network, FC_HIGH_S, AFTER_FC_S) * 1e3:.3f} mV")

    figures = {
        "gain_error_db": worst_gain_error(predicted, transistors["gain_db"]),
        "gain_model_db": float(np.min(predicted)),
        "gain_transistors_db": float(np.min(transistors["gain_db"])),
        "nf_db": float(np.max(model.noise_figure_db(amp, frequency))),
        "nf_no_gate_noise_db": float(np.max(model.noise_figure_db(amp, frequency, gate_noise=False))),
        "nf_transistors_db": float(np.max(transistors["nf_db"])),
        "gate_resistance_ohm": gate_resistance,
        "wake_error_model_db": wake_predicted,
        "wake_error_schematic_db": wake_simulated,
    }
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"figures that are not finite: {', '.join(bad)}")
    return figures


def main():
    required = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in required if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; run it as signoff's model bench", file=sys.stderr)
        return 2
    try:
        folder = decks.signoff_folder()
        figures = measure(folder, Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    except (BenchError, decks.DeckError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
