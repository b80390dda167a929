import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def flat_name(name):
    """The spelling of a probe on an extracted netlist, where only the top instance keeps its dot:
    v(xwake.xbias.vb1) is written as v(xwake.xbias_vb1)."""
    if not name.startswith("v(") or name.count(".") < 2:
        return name
    top, rest = name[2:-1].split(".", 1)
    return f"v({top}.{rest.replace('.', '_')})"


def read_table(path, names):
    """Columns of an ngspice wrdata table written with wr_vecnames and wr_singlescale, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")

    header = [name.lower() for name in lines[0].split()]
    columns = {}
    for name in names:
        found = sorted({spelling for spelling in (name, flat_name(name)) if spelling in header})
        if len(found) > 1:
            raise MeasureError(f"{path} holds {name} twice, as {' and '.join(found)}")
        if found:
            columns[name] = header.index(found[0])
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, columns[name]] for name in names}


def report(program, arguments, measure):
    """Print measure(run folder) as name = value lines, the folder being the first argument or $SIGNOFF_DIR."""
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = measure(Path(folder))
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
