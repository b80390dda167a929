import re
from functools import lru_cache
from pathlib import Path


@lru_cache
def schematic(folder="spice"):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = re.split(r";|\s\$", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cell = None
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                cell = cells.setdefault(words[1].lower(), {})
            elif keyword == ".ends":
                cell = None
            elif cell is not None and not keyword.startswith("."):
                cell[keyword] = words[1:]
    return cells


def sizes(cell, instance, folder="spice"):
    """Parameters of one instance, such as sizes("lna_input_stage", "xm1")["w"]."""
    try:
        words = schematic(folder)[cell.lower()][instance.lower()]
    except KeyError:
        raise KeyError(f"no {instance} in {cell} under {folder}") from None
    values = {}
    for word in words:
        if "=" not in word:
            continue
        key, text = word.split("=", 1)
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise ValueError(f"{cell} {instance}: {word} is not a plain number") from None
    if "nf" in values:
        if values["nf"] != int(values["nf"]):
            raise ValueError(f"{cell} {instance}: nf={values['nf']:g} is not whole")
        values["nf"] = int(values["nf"])
    return values


def array_sizes(block, names):
    values = [sizes(block, name) for name in names]
    if any(value != values[0] for value in values):
        raise ValueError(f"{block}: {', '.join(names)} must share one size to be drawn as one array")
    return values[0]
