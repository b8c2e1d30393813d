from collections import Counter
from pathlib import Path

import klayout.db as kdb

from glueswitch.layers import gds_layer
from glueswitch.shapes import CellLayout

DBU_UM = 0.001


def write_gds(layout: CellLayout, path, prefer_ihp=True) -> str:
    """Write the cell as the single top cell of a GDS file and return the path taken, "gdsfactory" or "klayout"."""
    rects = _all_rects(layout)
    _check_input(layout, rects)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    ihp = import_ihp() if prefer_ihp else None
    if ihp is None:
        _write_klayout(layout, rects, path)
        used = "klayout"
    else:
        _write_gdsfactory(layout, rects, path, ihp)
        used = "gdsfactory"

    try:
        _check_written(layout, rects, path)
    except RuntimeError:
        path.unlink(missing_ok=True)
        raise
    return used


def ihp_layer_name(name: str) -> str:
    return name.replace(".", "")


# INPUT
def _all_rects(layout):
    rects = list(layout.rects)
    drawn = set(rects)
    for pin_rects in layout.pins.values():
        rects.extend(rect for rect in pin_rects if rect not in drawn)
    return rects


def _check_input(layout, rects):
    if not layout.name:
        raise ValueError("cell layout without a name")
    for shape in [*rects, *layout.labels]:
        try:
            gds_layer(shape.layer)
        except ValueError as error:
            raise ValueError(f"{layout.name}: {error} ({shape})") from None


def import_ihp():
    try:
        import ihp
    except ImportError:
        return None
    return ihp


def _save_options():
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.gds2_write_cell_properties = False
    options.gds2_write_file_properties = False
    return options


# GDSFACTORY PATH
def _write_gdsfactory(layout, rects, path, ihp):
    import gdsfactory as gf

    layer_map = {}
    for name in {shape.layer for shape in [*rects, *layout.labels]}:
        try:
            layer_map[name] = getattr(ihp.LAYER, ihp_layer_name(name))
        except AttributeError:
            raise ValueError(f"{layout.name}: layer {name!r} has no entry {ihp_layer_name(name)} in the ihp layer map") from None

    # gdsfactory otherwise activates the module named by the PDK environment
    # variable, which on this machine is sky130A.
    ihp.PDK.activate()

    if layout.name in {cell.name for cell in gf.kcl.each_cell()}:
        raise ValueError(f"{layout.name}: a cell of that name is already open in gdsfactory")
    component = gf.Component(name=layout.name)
    try:
        if abs(component.kcl.dbu - DBU_UM) > 1e-12:
            raise RuntimeError(f"gdsfactory database unit is {component.kcl.dbu} um, not {DBU_UM} um")
        for rect in rects:
            box = kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1)
            component.add_polygon(kdb.Polygon(box), layer=layer_map[rect.layer])
        for label in layout.labels:
            component.add_label(label.text, (label.x * DBU_UM, label.y * DBU_UM), layer=layer_map[label.layer])
        component.write_gds(path, save_options=_save_options())
    finally:
        component.delete()


# KLAYOUT PATH
def _write_klayout(layout, rects, path):
    target = kdb.Layout()
    target.dbu = DBU_UM
    cell = target.create_cell(layout.name)
    for rect in rects:
        box = kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1)
        cell.shapes(target.layer(*gds_layer(rect.layer))).insert(box)
    for label in layout.labels:
        text = kdb.Text(label.text, kdb.Trans(label.x, label.y))
        cell.shapes(target.layer(*gds_layer(label.layer))).insert(text)
    target.write(str(path), _save_options())


# READ BACK
# gdsfactory takes settings such as excluded layers from the environment, so
# every write is read back and compared with the input.
def _check_written(layout, rects, path):
    written = kdb.Layout()
    written.read(str(path))
    names = [cell.name for cell in written.each_cell()]
    if names != [layout.name]:
        raise RuntimeError(f"{path}: expected the single cell {layout.name!r}, found {names}")
    if abs(written.dbu - DBU_UM) > 1e-12:
        raise RuntimeError(f"{path}: database unit {written.dbu} um, expected {DBU_UM} um")

    expected_boxes = Counter((gds_layer(r.layer), (r.x0, r.y0, r.x1, r.y1)) for r in rects)
    expected_texts = Counter((gds_layer(t.layer), t.text, t.x, t.y) for t in layout.labels)
    found_boxes, found_texts = _read_shapes(written)
    if found_boxes != expected_boxes:
        missing = expected_boxes - found_boxes
        extra = found_boxes - expected_boxes
        raise RuntimeError(f"{path}: shapes differ from the input, missing {dict(missing)}, extra {dict(extra)}")
    if found_texts != expected_texts:
        raise RuntimeError(f"{path}: texts differ from the input, missing {dict(expected_texts - found_texts)}, extra {dict(found_texts - expected_texts)}")


def _read_shapes(written):
    boxes = Counter()
    texts = Counter()
    top = written.top_cell()
    for index in written.layer_indexes():
        info = written.get_info(index)
        layer = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                texts[(layer, text.string, text.x, text.y)] += 1
            elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                box = shape.bbox()
                boxes[(layer, (box.left, box.bottom, box.right, box.top))] += 1
            else:
                boxes[(layer, str(shape))] += 1
    return boxes, texts
