from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import FieldError
from .kits import kit_by_name

NUMBER = (int, float)

# FIELDS
# Each entry is (type, lower bound, upper bound). Bounds are inclusive.
TOP_FIELDS = {
    "kit": (str, None, None),
    "vdd_v": (NUMBER, 3.0, 3.6),
    "cells": (int, 2, 10),
    "pitch_um": (NUMBER, 15.0, 25.0),
    "column_gain_target_uv_per_e": (NUMBER, 12.0, 30.0),
}

DIODE_KIT_FIELDS = {
    "area_um2": (NUMBER, 1.0, 25.0),
    "perimeter_um": (NUMBER, 4.0, 40.0),
}

DIODE_MODEL_FIELDS = {
    "capacitance_ff": (NUMBER, 0.5, 20.0),
}

COLUMN_FIELDS = {
    "hold_capacitance_ff": (NUMBER, 50.0, 10000.0),
    "sink_w_um": (NUMBER, 0.3, 100.0),
    "sink_l_um": (NUMBER, 0.45, 20.0),
}

BURST_FIELDS = {
    "reset_ns": (NUMBER, 50.0, 10000.0),
    "slot_ns": (NUMBER, 20.0, 10000.0),
    "sample_rise_ns": (NUMBER, 0.5, 1000.0),
    "sample_fall_ns": (NUMBER, 1.0, 10000.0),
    "write_input_fall_ns": (NUMBER, 1.0, 10000.0),
    "write_load_fall_ns": (NUMBER, 1.0, 10000.0),
    "reset_after_burst_ns": (NUMBER, 0.0, 50.0),
    "hold_us": (NUMBER, 0.0, 1000.0),
    "read_preset_ns": (NUMBER, 20.0, 10000.0),
    "read_slot_ns": (NUMBER, 100.0, 100000.0),
    "read_sample_first_ns": (NUMBER, 1.0, 100000.0),
    "read_sample_second_ns": (NUMBER, 1.0, 100000.0),
}


@dataclass(frozen=True)
class PixelSpec:
    path: str
    kit: object
    vdd_v: float
    cells: int
    pitch_um: float
    diode: dict
    column_gain_target_uv_per_e: float
    burst: dict
    column: dict
    sizing_crossings: tuple = ()


def _check_fields(source, data, fields, prefix):
    if not isinstance(data, dict):
        raise FieldError(source, prefix.rstrip(".") or "(top)", "must be a mapping")
    values = {}
    for key, (kind, low, high) in fields.items():
        name = prefix + key
        if key not in data:
            raise FieldError(source, name, "missing")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise FieldError(source, name, f"must be {_kind_name(kind)}, got {value!r}")
        if low is not None and value < low:
            raise FieldError(source, name, f"{value} is below the least allowed value {low}")
        if high is not None and value > high:
            raise FieldError(source, name, f"{value} is above the greatest allowed value {high}")
        values[key] = value
    return values


def _kind_name(kind):
    if kind is str:
        return "a string"
    if kind is int:
        return "a whole number"
    return "a number"


def _reject_unknown(source, data, allowed, prefix):
    for key in data:
        if key not in allowed:
            raise FieldError(source, prefix + str(key), "unknown field")


def parse_spec(data, source="spec"):
    if not isinstance(data, dict):
        raise FieldError(source, "(top)", "the file must hold a mapping of fields")
    _reject_unknown(source, data, set(TOP_FIELDS) | {"diode", "burst", "column", "sizing_crossings"}, "")
    top = _check_fields(source, data, TOP_FIELDS, "")
    kit = kit_by_name(top["kit"], source)

    if "diode" not in data:
        raise FieldError(source, "diode", "missing")
    diode_data = data["diode"]
    if not isinstance(diode_data, dict):
        raise FieldError(source, "diode", "must be a mapping")
    diode_source = diode_data.get("source")
    if diode_source == "kit":
        fields = DIODE_KIT_FIELDS
    elif diode_source == "model":
        fields = DIODE_MODEL_FIELDS
    elif diode_source is None:
        raise FieldError(source, "diode.source", "missing")
    else:
        raise FieldError(source, "diode.source", f"must be 'kit' or 'model', got {diode_source!r}")
    _reject_unknown(source, diode_data, set(fields) | {"source"}, "diode.")
    diode = _check_fields(source, diode_data, fields, "diode.")
    diode["source"] = diode_source
    if diode_source == "kit":
        least_perimeter = 4.0 * diode["area_um2"] ** 0.5
        if diode["perimeter_um"] < least_perimeter * 0.999:
            raise FieldError(source, "diode.perimeter_um",
                             f"{diode['perimeter_um']} is less than the least perimeter "
                             f"{least_perimeter:.3f} of a region of {diode['area_um2']} um2")

    if "burst" not in data:
        raise FieldError(source, "burst", "missing")
    _reject_unknown(source, data["burst"] if isinstance(data["burst"], dict) else {}, set(BURST_FIELDS), "burst.")
    burst = _check_fields(source, data["burst"], BURST_FIELDS, "burst.")
    _check_burst_order(source, burst)

    if "column" not in data:
        raise FieldError(source, "column", "missing")
    _reject_unknown(source, data["column"] if isinstance(data["column"], dict) else {}, set(COLUMN_FIELDS),
                    "column.")
    column = _check_fields(source, data["column"], COLUMN_FIELDS, "column.")
    for key, least in (("sink_w_um", kit.min_nmos_w_um), ("sink_l_um", kit.min_nmos_l_um)):
        if column[key] < least:
            raise FieldError(source, f"column.{key}", f"{column[key]} is below the least {least} of {kit.nmos}")

    crossings = data.get("sizing_crossings", [])
    if not isinstance(crossings, list):
        raise FieldError(source, "sizing_crossings", f"must be a list of crossing names, got {crossings!r}")
    for index, name in enumerate(crossings):
        if not isinstance(name, str) or not name:
            raise FieldError(source, f"sizing_crossings[{index}]", f"must be a crossing name, got {name!r}")

    return PixelSpec(path=str(source), kit=kit, vdd_v=float(top["vdd_v"]), cells=top["cells"],
                     pitch_um=float(top["pitch_um"]), diode=diode,
                     column_gain_target_uv_per_e=float(top["column_gain_target_uv_per_e"]),
                     burst=burst, column=column, sizing_crossings=tuple(crossings))


def _check_burst_order(source, burst):
    # Write slot: SAMPLE closes and opens inside the slot, WRITE_INPUT falls before WRITE_LOAD.
    order = [("sample_rise_ns", "sample_fall_ns"),
             ("sample_fall_ns", "write_input_fall_ns"),
             ("write_input_fall_ns", "write_load_fall_ns"),
             ("write_load_fall_ns", "slot_ns"),
             ("read_sample_first_ns", "read_sample_second_ns"),
             ("read_sample_second_ns", "read_slot_ns")]
    for early, late in order:
        if not burst[early] < burst[late]:
            raise FieldError(source, "burst." + late,
                             f"{burst[late]} must be later than burst.{early} ({burst[early]})")
    if not burst["read_preset_ns"] < burst["read_sample_first_ns"]:
        raise FieldError(source, "burst.read_sample_first_ns",
                         f"{burst['read_sample_first_ns']} must be later than the preset "
                         f"(burst.read_preset_ns = {burst['read_preset_ns']})")


def load_spec(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FieldError(path, "(file)", f"cannot be read: {error.strerror}") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise FieldError(path, "(file)", f"is not valid YAML{where}") from None
    return parse_spec(data, path)
