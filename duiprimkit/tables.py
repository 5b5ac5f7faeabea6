"""Reading the lists of TOML tables that name the sizes of the sweep and of the XOR."""

import pathlib

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib


def read_tables(path, key, error):
    """The [[key]] tables of a TOML file; error is raised with the reason where they cannot be read."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as stream:
            content = tomllib.load(stream)
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path} is not valid TOML: {failure}") from None
    unknown = [name for name in content if name != key]
    if unknown:
        raise error(f"{path}: unknown key {', '.join(unknown)}; each entry is a [[{key}]] table")
    entries = content.get(key)
    if not isinstance(entries, list) or not entries:
        raise error(f"{path} has no [[{key}]] entry")
    return entries


def repeated(names):
    return sorted({name for name in names if names.count(name) > 1})


def check_keys(entry, where, keys, error):
    missing = [key for key in keys if key not in entry]
    unknown = [key for key in entry if key not in keys]
    if missing:
        raise error(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise error(f"{where}: unknown key {', '.join(unknown)}")


def number(entry, where, key, error, whole=False):
    value = entry[key]
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds):
        wanted = "a whole number" if whole else "a number"
        raise error(f"{where}: {key} must be {wanted}, not {value!r}")
    return value
