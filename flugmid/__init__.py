"""Sizing, netlisting and layout of analog blocks on open process kits."""

from pathlib import Path

import yaml


class FlugmidError(Exception):
    """An input or build error, reported one line per problem and without a traceback."""

    def __init__(self, *lines):
        super().__init__("\n".join(lines))
        self.lines = list(lines)


class _UniqueKeyLoader(yaml.SafeLoader):
    pass


def _construct_mapping(loader, node, deep=False):
    # PyYAML keeps the last of two equal keys without a word, so a device
    # listed twice would silently lose its first size
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeyLoader.add_constructor(
    yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _construct_mapping)


def read_lines(path, missing="no such file"):
    """The lines of a text file, or FlugmidError naming the file."""
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise FlugmidError(f"{path}: {missing}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlugmidError(f"{path}: cannot be read ({error})") from None


def read_yaml(path):
    """Return the mapping at the top of a YAML file, or raise FlugmidError."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise FlugmidError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlugmidError(f"{path}: cannot be read ({error})") from None

    try:
        data = yaml.load(text, Loader=_UniqueKeyLoader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        problem = getattr(error, "problem", None) or str(error)
        raise FlugmidError(f"{path}: {where}not valid YAML ({problem})") from None

    if not isinstance(data, dict):
        raise FlugmidError(f"{path}: the file must hold a mapping of keys at the top")
    return data
