import pytest

from motlay import kit as kits


def test_unknown_kit_is_named(sky130):
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")


def test_rules_are_integer_nm(sky130):
    assert sky130.rule("poly.width") == 150
    assert sky130.rule_names["poly.width"] == "poly.1a"
    assert all(isinstance(value, int) for value in sky130.rules.values())


def test_missing_rule_layer_and_device_raise(sky130):
    with pytest.raises(kits.KitError, match="no rule"):
        sky130.rule("poly.colour")
    with pytest.raises(kits.KitError, match="no layer"):
        sky130.layer("met9")
    with pytest.raises(kits.KitError, match="no device"):
        sky130.device("bjt")


def test_grid(sky130):
    assert sky130.on_grid(425, "x") == 425
    with pytest.raises(ValueError, match="grid"):
        sky130.on_grid(423, "x")
    assert sky130.snap_up(421) == 425


def test_garbled_kit_table_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.toml").write_text('name = "broken"\n[rules\n')
    monkeypatch.setattr(kits, "KIT_DIR", tmp_path)
    with pytest.raises(Exception):
        kits.load("broken")


def test_float_rule_fails(tmp_path, monkeypatch):
    (tmp_path / "floaty.toml").write_text(
        'name = "floaty"\npdk = "x"\ngrid = 5\n[layers]\n[rules]\n"poly.width" = { value = 0.15, rule = "poly.1a" }\n')
    monkeypatch.setattr(kits, "KIT_DIR", tmp_path)
    with pytest.raises(kits.KitError, match="integer"):
        kits.load("floaty")
