import sys

import klayout.db as kdb
import pytest

from glueswitch.gds import ihp_layer_name, write_gds
from glueswitch.layers import LAYERS
from glueswitch.shapes import CellLayout, Label

TEXT_LAYERS = ("Metal1.pin", "Metal1.text", "Metal2.pin", "Metal2.text")


def every_layer_cell(name="gds_probe"):
    layout = CellLayout(name, 4800, 7560)
    for step, layer in enumerate(LAYERS):
        x0 = 120 + 300 * step
        layout.add(layer, x0, 480 + 5 * step, x0 + 240 + step, 1440 + 7 * step, f"net{step}")
    layout.add("prBoundary.drawing", 0, 0, 4800, 7560)
    for step, layer in enumerate(TEXT_LAYERS):
        layout.labels.append(Label(layer, f"PIN{step}", 135 + 11 * step, 905 - 3 * step))
    return layout


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def layer_regions(layout):
    top = layout.top_cell()
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(top.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions


def texts(layout):
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(kdb.Shapes.STexts):
            found.append(((info.layer, info.datatype), shape.text.string, shape.text.x, shape.text.y))
    return sorted(found)


# BOTH PATHS
def test_gdsfactory_and_klayout_paths_write_the_same_shapes(tmp_path, monkeypatch):
    layout = every_layer_cell()
    primary = tmp_path / "primary.gds"
    fallback = tmp_path / "fallback.gds"

    assert write_gds(layout, primary) == "gdsfactory"
    # A None entry in sys.modules makes `import ihp` raise ImportError.
    with monkeypatch.context() as patch:
        patch.setitem(sys.modules, "ihp", None)
        assert write_gds(layout, fallback) == "klayout"

    first, second = read(primary), read(fallback)
    for written in (first, second):
        assert [cell.name for cell in written.each_cell()] == [layout.name]
        assert written.dbu == pytest.approx(0.001, abs=1e-12)

    first_regions, second_regions = layer_regions(first), layer_regions(second)
    assert sorted(first_regions) == sorted(second_regions) == sorted(LAYERS.values())
    for layer, region in first_regions.items():
        difference = region ^ second_regions[layer]
        assert difference.is_empty(), f"XOR on {layer} not empty: {difference}"

    expected_texts = sorted((LAYERS[label.layer], label.text, label.x, label.y) for label in layout.labels)
    assert texts(first) == texts(second) == expected_texts


def test_prefer_ihp_false_takes_klayout(tmp_path):
    assert write_gds(every_layer_cell(), tmp_path / "plain.gds", prefer_ihp=False) == "klayout"


def test_same_cell_written_twice_through_gdsfactory(tmp_path):
    layout = every_layer_cell("written_twice")
    assert write_gds(layout, tmp_path / "one.gds") == "gdsfactory"
    assert write_gds(layout, tmp_path / "two.gds") == "gdsfactory"
    assert [cell.name for cell in read(tmp_path / "two.gds").each_cell()] == ["written_twice"]


# LAYER MAP
def test_own_layer_map_agrees_with_ihp():
    import ihp

    for name, numbers in LAYERS.items():
        entry = getattr(ihp.LAYER, ihp_layer_name(name))
        assert (entry.layer, entry.datatype) == numbers, name


# BAD INPUT
@pytest.mark.parametrize("prefer_ihp", [True, False])
def test_unknown_layer_name_fails_with_the_name(tmp_path, prefer_ihp):
    layout = every_layer_cell()
    layout.add("Metal9.drawing", 0, 0, 100, 100)
    path = tmp_path / "garbled.gds"
    with pytest.raises(ValueError, match=r"Metal9\.drawing"):
        write_gds(layout, path, prefer_ihp=prefer_ihp)
    assert not path.exists()


def test_unknown_label_layer_fails_with_the_name(tmp_path):
    layout = every_layer_cell()
    layout.labels.append(Label("Metal1.label", "A", 0, 0))
    with pytest.raises(ValueError, match=r"Metal1\.label"):
        write_gds(layout, tmp_path / "garbled.gds")


def test_cell_without_name_fails(tmp_path):
    with pytest.raises(ValueError, match="without a name"):
        write_gds(every_layer_cell(""), tmp_path / "unnamed.gds", prefer_ihp=False)


def test_excluded_layer_is_caught_on_read_back(tmp_path, monkeypatch):
    # gdsfactory reads EXCLUDE_LAYERS from the environment when it starts, so
    # the setting is changed on its live configuration.
    from gdsfactory.config import CONF

    monkeypatch.setattr(CONF, "exclude_layers", [LAYERS["Metal1.drawing"]])
    path = tmp_path / "excluded.gds"
    with pytest.raises(RuntimeError, match=r"missing .*\(8, 0\)"):
        write_gds(every_layer_cell("excluded"), path)
    assert not path.exists()
