"""Block parameters of the filter model, as the model bench writes them for one corner."""

import json
import math
from pathlib import Path

FILE_NAME = "parameters.json"

# complex figures are [real, imaginary] pairs, per differential volt
COMPLEX = {
    "unit": ["gm", "y_in", "y_out"],
    "integrator": ["gm_4", "gm_8", "y_in_4", "y_in_8", "y_out_4", "y_out_8"],
    "sense": ["y"],
    "ngm": ["y_node1_idle", "y_node2_idle", "y_node1_on", "y_node2_on"],
    "comparator": ["y_off", "y_on_high", "y_on_low"],
}
REAL = {
    "conditions": ["frequency_hz", "temperature_c", "vdd"],
    "ngm": ["tail_a"],
    "wiring": ["node1_f", "node2_f", "load_node1_f"],
}
CURVES = {
    "unit_curve": ["v", "i"],
    "ngm_curve": ["v", "i"],
    "unit_noise": ["frequency_hz", "current_a2_per_hz"],
}


class ParameterError(ValueError):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _group(data, name):
    group = data.get(name)
    if not isinstance(group, dict):
        raise ParameterError(f"group {name} is missing")
    return group


def _key(group, name, key):
    if key not in group:
        raise ParameterError(f"{name}.{key} is missing")
    return group[key]


def _sweep(group):
    """Every complex figure again over a list of frequencies, as lists of pairs."""
    frequencies = _key(group, "sweep", "frequency_hz")
    if not isinstance(frequencies, list) or len(frequencies) < 2:
        raise ParameterError("sweep.frequency_hz is not a list of at least 2 numbers")
    frequencies = [_number(f, "sweep.frequency_hz") for f in frequencies]
    if frequencies[0] <= 0 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ParameterError("sweep.frequency_hz must be positive and rising")
    result = {"frequency_hz": frequencies}
    for name, keys in COMPLEX.items():
        inner = _group(group, name)
        out = result.setdefault(name, {})
        for key in keys:
            pairs = _key(inner, f"sweep.{name}", key)
            if (not isinstance(pairs, list) or len(pairs) != len(frequencies)
                    or not all(isinstance(pair, list) and len(pair) == 2 for pair in pairs)):
                raise ParameterError(f"sweep.{name}.{key} is not one [real, imaginary] pair a frequency")
            out[key] = [complex(_number(a, f"sweep.{name}.{key}"), _number(b, f"sweep.{name}.{key}"))
                        for a, b in pairs]
    return result


def validate(data):
    """The parameter set with complex figures as complex numbers and curves as lists."""
    if not isinstance(data, dict):
        raise ParameterError("the parameter file does not hold an object")
    result = {"corner": data.get("corner")}
    if not isinstance(result["corner"], str) or not result["corner"]:
        raise ParameterError("corner is missing")

    for name, keys in COMPLEX.items():
        group = _group(data, name)
        out = result.setdefault(name, {})
        for key in keys:
            pair = _key(group, name, key)
            if not isinstance(pair, list) or len(pair) != 2:
                raise ParameterError(f"{name}.{key} is not a [real, imaginary] pair")
            out[key] = complex(_number(pair[0], f"{name}.{key}"), _number(pair[1], f"{name}.{key}"))

    for name, keys in REAL.items():
        group = _group(data, name)
        out = result.setdefault(name, {})
        for key in keys:
            out[key] = _number(_key(group, name, key), f"{name}.{key}")

    for name, keys in CURVES.items():
        group = _group(data, name)
        out = result.setdefault(name, {})
        for key in keys:
            values = _key(group, name, key)
            if not isinstance(values, list) or len(values) < 8:
                raise ParameterError(f"{name}.{key} is not a list of at least 8 numbers")
            out[key] = [_number(v, f"{name}.{key}") for v in values]
        lengths = {len(out[key]) for key in keys}
        if len(lengths) != 1:
            raise ParameterError(f"the lists of {name} differ in length")

    result["sweep"] = _sweep(_group(data, "sweep"))

    # sanity of the physics, so a garbled run fails here rather than in a solver
    if result["conditions"]["frequency_hz"] <= 0:
        raise ParameterError("conditions.frequency_hz must be positive")
    if result["unit"]["gm"].real <= 0 or result["integrator"]["gm_4"].real <= 0:
        raise ParameterError("unit and integrator transconductance must be positive")
    if result["integrator"]["gm_8"].real <= result["integrator"]["gm_4"].real:
        raise ParameterError("integrator transconductance must grow from four to eight units")
    if result["ngm"]["tail_a"] <= 0:
        raise ParameterError("ngm.tail_a must be positive")
    if any(value <= 0 for value in result["unit_noise"]["current_a2_per_hz"]):
        raise ParameterError("unit noise density must be positive")
    return result


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    return validate(data)


def dump(path, data):
    """Write a parameter set (complex values as pairs) after checking it."""
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        return value

    data = plain(data)
    validate(data)
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
