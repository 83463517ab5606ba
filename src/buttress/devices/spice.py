import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from ..kit import kit_root


class SpiceError(RuntimeError):
    pass


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


def run(deck, folder, name="deck"):
    """Run one deck in batch mode in its own folder, with the kit's models and one thread."""
    program = ngspice()
    root = kit_root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless told otherwise, whatever OMP_NUM_THREADS says, and two
    # spinning threads per run slow parallel runs on two cores about twentyfold
    init = (root / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=root.name, PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder}/{name}.sp: {detail}")
    return result.stdout


def read_raw(path):
    """Read a binary or ASCII ngspice raw file of one real plot into {vector name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    data = path.read_bytes()
    names = []
    points = variables = None
    offset = 0
    def line_end(start):
        end = data.find(b"\n", start)
        if end < 0:
            raise SpiceError(f"{path}: header ends without data")
        return end

    while True:
        end = line_end(offset)
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value:
            raise SpiceError(f"{path}: complex data is not read")
        elif key in ("no. variables", "no. points"):
            try:
                count = int(value)
            except ValueError:
                raise SpiceError(f"{path}: garbled line {line!r}") from None
            if key == "no. variables":
                variables = count
            else:
                points = count
        elif key == "variables":
            if variables is None:
                raise SpiceError(f"{path}: variables listed before their count")
            for _ in range(variables):
                end = line_end(offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise SpiceError(f"{path}: garbled variable line {fields}")
                names.append(fields[1])
        elif key in ("binary", "values"):
            break
    if not names or points is None or len(names) != variables:
        raise SpiceError(f"{path}: garbled header")
    if key == "binary":
        if len(data) - offset != 8 * points * variables:
            raise SpiceError(f"{path}: {len(data) - offset} bytes of data where {points} x {variables} values were expected")
        values = np.frombuffer(data, dtype="<f8", offset=offset)
        table = values.reshape(points, variables)
    else:
        numbers = []
        for token in data[offset:].decode("latin-1").split():
            try:
                numbers.append(float(token))
            except ValueError:
                raise SpiceError(f"{path}: garbled value {token!r}") from None
        if len(numbers) != points * (variables + 1):
            raise SpiceError(f"{path}: {len(numbers)} numbers where {points * (variables + 1)} were expected")
        table = np.array(numbers).reshape(points, variables + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise SpiceError(f"{path}: values that are not finite")
    return {_plain(name): table[:, index].copy() for index, name in enumerate(names)}


def _plain(name):
    """Device parameters come back wrapped as v(@...) or i(@...)."""
    name = name.lower()
    wrapped = re.fullmatch(r"[vi]\((@.*)\)", name)
    return wrapped.group(1) if wrapped else name
