import tomllib
from pathlib import Path


def read_toml(path, error):
    """A TOML file as a dict, or the given error class naming the file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path} is not valid TOML: {problem}") from None
