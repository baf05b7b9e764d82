# Liberty reading

from dataclasses import dataclass

from ..kit import kitlib


class LibraryError(Exception):
    pass


def numbers(value, where):
    try:
        return [float(v) for v in kitlib._unquote(value).replace('"', "").split(",") if v.strip()]
    except ValueError:
        raise LibraryError(f"{where}: cannot read the numbers {str(value)[:60]}") from None


def attribute(group, name, where):
    value = group[name]
    if value is None:
        raise LibraryError(f"{where}: no {name}")
    return value


def subgroup(parent, name):
    # the one subgroup of a name, or None; liberty-parser's get_group asserts on none
    found = parent.get_groups(name)
    if len(found) > 1:
        raise LibraryError(f"{parent.group_name} {parent.args}: {len(found)} {name} groups")
    return found[0] if found else None


def read_library(path):
    return kitlib.read_liberty(path, LibraryError)


@dataclass
class Units:
    time: float
    current: float
    capacitance: float
    vdd: float


def library_units(library, path):
    where = str(path)
    time = kitlib._unit_scale(attribute(library, "time_unit", where), "s")
    current = kitlib._unit_scale(attribute(library, "current_unit", where), "A")
    unit = library.get_attributes("capacitive_load_unit")
    if not unit:
        raise LibraryError(f"{where}: no capacitive_load_unit")
    value, name = unit[0]
    capacitance = float(value) * kitlib._unit_scale("1" + kitlib._unquote(name), "f")
    vdd = float(attribute(library, "nom_voltage", where))
    return Units(time, current, capacitance, vdd)


def timing_name(cell, pin, timing):
    related = kitlib._unquote(timing["related_pin"])
    kind = kitlib._unquote(timing["timing_type"] or "combinational")
    when = timing["when"]
    name = f"{cell}/{related}->{pin}"
    if kind != "combinational":
        name += f"({kind})"
    if when is not None:
        name += f" when {kitlib._unquote(when)}"
    return name


def timings(library):
    for cell in library.get_groups("cell"):
        cell_name = kitlib._unquote(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = kitlib._unquote(pin.args[0])
            for timing in pin.get_groups("timing"):
                yield cell_name, pin_name, timing


def grid_of(group, where):
    return (numbers(attribute(group, "index_1", where)[0], where),
            numbers(attribute(group, "index_2", where)[0], where))
