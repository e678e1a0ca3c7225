import pytest

from etaprint import variant


def test_level_changes_the_array_instance_alone():
    text = "XARRAY RST RWL0\n+ VDDI VSS id_array\nXRESET CELL_RST RST VDDI VSS reset_driver\n"
    assert variant.level(text) == "XARRAY RST RWL0\n+ VDDI VSS id_array_cc\nXRESET CELL_RST RST VDDI VSS reset_driver\n"


def test_level_without_the_array_fails():
    with pytest.raises(variant.VariantError):
        variant.level("XRESET CELL_RST RST VDDI VSS reset_driver\n")


def test_configuration_swaps_cells_and_decks_and_drops_faults():
    text = ('[[cell]]\nname = "id_array"\nschematic = ["spice/id_array.spice", "spice/id_cell.spice"]\n'
            'layout = "build/gds/id_array.gds"\n\n[[bench]]\nname = "startup"\ndeck = "bench/startup.sp"\n\n'
            '[[bench]]\nname = "model"\ncell = ["id_array", "id_cell"]\n\n'
            '[[fault]]\npatch = "tests/faults/x.patch"\nfails = "spec:y"\n\n[[spec]]\nname = "z"\n')
    out = variant.configuration(text, "build/v", ["startup"])
    assert 'name = "id_array_cc"' in out and "spice/id_cell_cc.spice" in out and "build/gds/id_array_cc.gds" in out
    assert 'deck = "build/v/startup.sp"' in out and 'cell = ["id_array_cc", "id_cell_cc"]' in out
    assert "[[fault]]" not in out and "x.patch" not in out and "[[spec]]" in out


def test_deck_includes_the_copied_level():
    text = ".include ../spice/id_cell.spice\n.include $ROOT/spice/id_array.spice\n.include $ROOT/spice/etaprint_analog.spice\n"
    out = variant.deck(text, "build/v", "startup")
    assert out == ".include $ROOT/spice/id_cell_cc.spice\n.include $ROOT/spice/id_array_cc.spice\n.include $ROOT/build/v/etaprint_analog.spice\n"


def test_write_refuses_a_folder_outside_the_project():
    with pytest.raises(variant.VariantError):
        variant.write("/tmp/elsewhere")
