import dataclasses
import math
import re
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from gatra import kit
from gatra.checks import command
from gatra.tile import AXIS_ATTRIBUTE, GROUP_ATTRIBUTE, NAME_ATTRIBUTE

LIMIT_NM = 5
AXES = ("x", "y", "point")


class CentroidError(Exception):
    pass


@dataclasses.dataclass
class Result:
    file: str
    cell: str
    group: str
    axis: str
    position: object  # dbu: an int for x and y, an (x, y) pair of ints for point
    layer: str
    members: list  # instance names
    declared: int  # member count of the axis record
    centroid: tuple  # (x, y) in dbu, as Fractions
    offset_nm: float
    within: bool  # centroid within the limit of the axis
    passed: bool

    def line(self):
        mark = "pass" if self.passed else "FAIL"
        if self.axis == "point":
            declared = f"point ({self.position[0]}, {self.position[1]})"
            found = f"({_number(self.centroid[0])}, {_number(self.centroid[1])})"
        else:
            declared = f"{self.axis} = {self.position}"
            found = f"{self.axis} = {_number(self.centroid[AXES.index(self.axis)])}"
        if len(self.members) == self.declared:
            count = f"{_count(self.declared, 'member')} as declared"
        else:
            count = f"{_count(len(self.members), 'member')} found but {self.declared} declared"
        return (f"{mark} {self.offset_nm:7.3f} nm  group {self.group} in cell {self.cell} ({self.file}): "
                f"axis {declared}, centroid {found} dbu on {self.layer}, {count}")


def _number(value):
    return f"{float(value):.1f}" if value.denominator != 1 else str(value.numerator)


# RECORDS
def _text(value, key, where):
    if not isinstance(value, str) or not value.startswith(key + "="):
        raise CentroidError(f"{where}: garbled record {value!r}, expected '{key}=...'")
    return value.split("=", 1)[1]


def _axis_record(cell):
    """{group: (axis, position, layer, member count)} from the cell's gatra_axis property."""
    where = f"cell {cell.name}"
    text = _text(cell.property(AXIS_ATTRIBUTE), "gatra_axis", where)
    axes = {}
    for item in text.split(";"):
        fields = item.split()
        if len(fields) != 5:
            raise CentroidError(f"{where}: garbled axis record {item!r}, expected 'GROUP AXIS POSITION LAYER COUNT'")
        group, axis, position, layer, count = fields
        if group in axes:
            raise CentroidError(f"{where}: group {group} appears twice in the axis record")
        if axis not in AXES:
            raise CentroidError(f"{where}: group {group} has axis {axis!r}, not x, y or point")
        try:
            values = tuple(int(value) for value in position.split(","))
        except ValueError:
            values = ()
        if len(values) != (2 if axis == "point" else 1):
            shape = "X,Y" if axis == "point" else "a whole number"
            raise CentroidError(f"{where}: group {group} has position {position!r}, expected {shape} in dbu")
        if layer not in kit.LAYERS:
            raise CentroidError(f"{where}: group {group} is measured on {layer!r}, which is no layer of the kit")
        if not re.fullmatch(r"[0-9]+", count) or int(count) == 0:
            raise CentroidError(f"{where}: group {group} has member count {count!r}, expected a positive whole number")
        axes[group] = (axis, values if axis == "point" else values[0], layer, int(count))
    return axes


def _members(cell):
    """{group: [(instance name, instance)]} from the gatra_group and gatra_name properties of the cell's instances."""
    groups, names = {}, set()
    for instance in cell.each_inst():
        listed = instance.property(GROUP_ATTRIBUTE)
        named = instance.property(NAME_ATTRIBUTE)
        name = None if named is None else _text(named, "gatra_name", f"cell {cell.name}")
        if name is not None:
            if not name or any(character in name for character in " ,;="):
                raise CentroidError(f"cell {cell.name}: garbled instance name {name!r}")
            if name in names:
                raise CentroidError(f"cell {cell.name}: two instances are named {name}")
            names.add(name)
        if listed is None:
            continue
        where = f"cell {cell.name}, instance {name or 'of ' + cell.layout().cell(instance.cell_index).name}"
        if name is None:
            raise CentroidError(f"{where}: member of {listed!r} has no gatra_name property")
        text = _text(listed, "gatra_group", where)
        listed_groups = text.split(",")
        for group in listed_groups:
            if not group or any(character in group for character in " ;="):
                raise CentroidError(f"{where}: garbled group list {text!r}")
            if listed_groups.count(group) > 1:
                raise CentroidError(f"{where}: group list {text!r} names {group} twice")
            groups.setdefault(group, []).append((name, instance))
    return groups


# GEOMETRY
def _moments(region):
    """Area and first moments (2A, 6A.x, 6A.y) of the merged region, exactly, in dbu."""
    area = moment_x = moment_y = 0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
        for number, points in enumerate(contours):
            a = mx = my = 0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                a += cross
                mx += (first.x + second.x) * cross
                my += (first.y + second.y) * cross
            sign = (1 if a > 0 else -1) * (1 if number == 0 else -1)  # holes subtract whatever their winding
            area += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    return area, moment_x, moment_y


def _member_region(layout, instance, layer):
    region = db.Region()
    if layer is None:
        return region
    shapes = db.Region(layout.begin_shapes(instance.cell_index, layer))
    for trans in instance.cell_inst.each_cplx_trans():
        region += shapes.transformed(trans)
    return region


def _check_cell(path, layout, cell, limit):
    axes = _axis_record(cell)
    members = _members(cell)
    where = f"cell {cell.name}"
    for group in members:
        if group not in axes:
            raise CentroidError(f"{where}: group {group} is named on instances but missing from the cell's axis record")
    for group in axes:
        if group not in members:
            raise CentroidError(f"{where}: group {group} is in the axis record but no instance belongs to it")

    results = []
    for group, (axis, position, layer_name, declared) in axes.items():
        layer = layout.find_layer(*kit.LAYERS[layer_name])
        total = [0, 0, 0]
        for name, instance in members[group]:
            moments = _moments(_member_region(layout, instance, layer))
            if moments[0] <= 0:
                raise CentroidError(f"{where}: member {name} of group {group} has no shape on {layer_name}")
            total = [sum(pair) for pair in zip(total, moments)]
        centre = (Fraction(total[1], 3 * total[0]), Fraction(total[2], 3 * total[0]))
        if axis == "point":
            square = (centre[0] - position[0]) ** 2 + (centre[1] - position[1]) ** 2
        else:
            square = (centre[AXES.index(axis)] - position) ** 2
        dbu = Fraction(repr(layout.dbu)) * 1000  # nm per dbu
        within = square * dbu ** 2 <= limit ** 2
        names = [name for name, _ in members[group]]
        results.append(Result(str(path), cell.name, group, axis, position, layer_name, names, declared, centre,
                              math.sqrt(square) * float(dbu), within, within and len(names) == declared))
    return results


# CHECK
def check(path, limit=LIMIT_NM):
    """Results of every matched group in the GDS at path, worst first; CentroidError when it cannot be judged."""
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None

    results, recorded = [], False
    for cell in layout.each_cell():
        if cell.property(AXIS_ATTRIBUTE) is None:
            stray = _members(cell)
            if stray:
                raise CentroidError(f"{path}: cell {cell.name}: group {sorted(stray)[0]} is named on instances "
                                    "but the cell has no axis record")
            continue
        recorded = True
        try:
            results += _check_cell(path, layout, cell, limit)
        except CentroidError as error:
            raise CentroidError(f"{path}: {error}") from None
    if not recorded:
        raise CentroidError(f"{path}: no matched-group record in any cell")
    return worst_first(results)


def worst_first(results):
    return sorted(results, key=lambda result: (result.passed, -result.offset_nm, result.file, result.cell,
                                               result.group))


def check_files(paths, limit=LIMIT_NM):
    results = []
    for path in paths:
        results += check(path, limit)
    return worst_first(results)


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def summary(results, limit=LIMIT_NM):
    failed = [result for result in results if not result.passed]
    groups = _count(len(results), "group")
    cells = _count(len({(result.file, result.cell) for result in results}), "cell")
    files = _count(len({result.file for result in results}), "file")
    worst = min(results, key=lambda result: (-result.offset_nm, result.file, result.cell, result.group))
    if failed:
        off = sum(not result.within for result in failed)
        miscounted = sum(len(result.members) != result.declared for result in failed)
        verdict = (f"FAIL: {len(failed)} of {groups} in {cells} of {files} fail ({off} more than {limit} nm off "
                   f"the axis, {miscounted} with more or fewer members than declared)")
    else:
        verdict = (f"pass: {groups} in {cells} of {files} hold their declared member counts and lie within "
                   f"{limit} nm of their axes")
    return f"centroid {verdict}, worst {worst.offset_nm:.3f} nm (group {worst.group} in cell {worst.cell})"


def main(argv=None):
    description = "Hold every matched group of a GDS to its declared axis and member count."
    return command(argv, "centroid", description, check_files, summary, CentroidError)


if __name__ == "__main__":
    sys.exit(main())
