"""Design target of a modulator, read from targets/NAME.yaml."""

import math
import re
from dataclasses import dataclass, fields, is_dataclass
from pathlib import Path

import yaml

KIT = "sky130A"
TARGETS = Path(__file__).resolve().parent.parent / "targets"


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    min_hz: float
    max_hz: float


@dataclass(frozen=True)
class Input:
    full_scale_v: float
    common_mode_v: float


@dataclass(frozen=True)
class Supplies:
    analog_v: float
    digital_v: float


@dataclass(frozen=True)
class Target:
    name: str
    kit: str
    band_hz: float
    window: Window
    input: Input
    supplies: Supplies
    budget_a: float


class Loader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=True)
            if key in seen:
                raise TargetError(f"line {key_node.start_mark.line + 1}: {key} appears twice")
            seen.add(key)
        return super().construct_mapping(node, deep)


# pyyaml follows yaml 1.1 and reads 1e6 or 1.0e6 as a string, so plain
# exponent forms are resolved as floats here as in yaml 1.2
Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)[eE][-+]?\d+$"),
    list("-+.0123456789"),
)


def load(name, directory=TARGETS):
    target = read(Path(directory) / f"{name}.yaml")
    if target.name != name:
        raise TargetError(f"name: {target.name!r} does not match the file {name}.yaml")
    return target


def read(path):
    path = Path(path)
    try:
        with path.open() as stream:
            data = yaml.load(stream, Loader=Loader)
        target = build(Target, data, "")
    except OSError as error:
        raise TargetError(f"{path}: cannot read: {error.strerror}") from None
    except yaml.YAMLError as error:
        raise TargetError(f"{path}: not valid YAML: {error}") from None
    except TargetError as error:
        raise TargetError(f"{path}: {error}") from None

    if target.kit != KIT:
        raise TargetError(f"{path}: kit: {target.kit!r} is not supported, only {KIT}")
    if target.window.min_hz >= target.window.max_hz:
        raise TargetError(f"{path}: window.min_hz: {target.window.min_hz} "
                          f"is not below window.max_hz {target.window.max_hz}")
    return target


def build(kind, data, path):
    if not isinstance(data, dict):
        raise TargetError(f"{path or 'top level'}: expected a mapping, got {data!r}")
    names = [field.name for field in fields(kind)]
    for key in data:
        if key not in names:
            raise TargetError(f"{dotted(path, key)}: unknown key")

    values = {}
    for field in fields(kind):
        key = dotted(path, field.name)
        if field.name not in data:
            raise TargetError(f"{key}: missing")
        value = data[field.name]
        if is_dataclass(field.type):
            values[field.name] = build(field.type, value, key)
        elif field.type is str:
            if not isinstance(value, str) or not value:
                raise TargetError(f"{key}: expected a name, got {value!r}")
            values[field.name] = value
        else:
            values[field.name] = positive(value, key)
    return kind(**values)


def positive(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"{key}: expected a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise TargetError(f"{key}: must be positive and finite, got {value!r}")
    return float(value)


def dotted(path, key):
    return f"{path}.{key}" if path else str(key)
