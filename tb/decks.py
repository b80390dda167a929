import os
import re
import subprocess
from pathlib import Path

from wrdata import flat_name

ROOT = Path(__file__).resolve().parents[1]
CORE = "fogwake_core"
KIT_DEVICE = "sky130_fd_pr__"
MODE = "mode.spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class DeckError(Exception):
    pass


# RUN FOLDER

def signoff_folder():
    """$SIGNOFF_DIR with the sign-off header and netlist in it as header.spice and cells.spice."""
    required = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in required if not os.environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set; run it as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = Path(os.environ[variable])
        if not source.is_file():
            raise DeckError(f"{variable} names {source}, which is missing")
        if source.resolve() != (folder / name).resolve():
            (folder / name).write_text(source.read_text())
    (folder / ".spiceinit").write_text(SPICEINIT)
    write_mode(folder, low_power())
    return folder


def low_power():
    """0 or 1 from $SIGNOFF_LOW_POWER, which signoff sets only for a row in the low-power mode."""
    text = os.environ.get("SIGNOFF_LOW_POWER", "0")
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise DeckError(f"SIGNOFF_LOW_POWER is {text!r}, not 0 or 1")
    return int(value)


def write_mode(folder, value, name=MODE):
    """The mode file that a deck includes after header.spice, with low_power at 0 or 1."""
    if value not in (0, 1):
        raise DeckError(f"low_power {value!r} is not 0 or 1")
    (Path(folder) / name).write_text(f".param low_power = {value}\n")


def flat_core(netlist, core=CORE):
    """True when the core in the netlist is flat (extracted), False when it calls subcircuits of its own."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{core}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise DeckError(f"{netlist} does not define {core}")
    called = set()
    for line in body.group(0).splitlines()[1:]:
        if line[:1].lower() == "x":
            names = [field for field in line.split()[1:] if "=" not in field]
            if names:
                called.add(names[-1].lower())
    return not [name for name in called if not name.startswith(KIT_DEVICE)]


# DECKS

def deck_text(name, flat, copies=None, core=CORE, includes=(), mode=None):
    """tb/NAME.sp for a run folder that holds header.spice and cells.spice.

    flat spells inner probes as the extracted core names them. copies puts exactly those
    instances of fogwake_core on core instead, and the deck must have no other. mode names
    the file that the deck includes in place of mode.spice."""
    path = ROOT / "tb" / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()

    if copies is not None:
        found, others = set(), []
        for number, line in enumerate(lines):
            fields = line.split()
            if fields and fields[-1].lower() == CORE and line[:1].lower() == "x":
                if fields[0] in copies:
                    lines[number] = " ".join(fields[:-1] + [core])
                    found.add(fields[0])
                else:
                    others.append(fields[0])
        if found != set(copies) or others:
            raise DeckError(f"tb/{name}.sp no longer has {' and '.join(sorted(copies))} as its only "
                            f"copies of {CORE}")
    if mode is not None:
        if f".include {MODE}" not in lines:
            raise DeckError(f"tb/{name}.sp does not include {MODE}")
        lines[lines.index(f".include {MODE}")] = f".include {mode}"
    if ".include cells.spice" not in lines:
        raise DeckError(f"tb/{name}.sp does not include cells.spice")
    after = lines.index(".include cells.spice") + 1
    lines[after:after] = [f".include {include}" for include in includes]

    text = "\n".join(lines) + "\n"
    if flat:
        text = re.sub(r"\bv\([\w.]+\)", lambda match: flat_name(match.group(0)), text)
    return text


def write_deck(folder, name, flat, **retarget):
    (Path(folder) / f"{name}.sp").write_text(deck_text(name, flat, **retarget))


def run_deck(folder, name):
    """ngspice on NAME.sp in the folder, one thread, with its output in NAME.log."""
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise DeckError(f"{folder} has no .spiceinit, so ngspice would not be held to one thread")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode or re.search(r"^\s*Error", output, re.MULTILINE):
        raise DeckError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    return result.stdout
