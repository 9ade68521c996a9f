# ==============================================================================
# test_layers.py         ihp-gdsfactory map against sg13g2.lyp
# ==============================================================================

import pytest

from jigdelay import tech


def test_maps_agree_on_drawn_layers():
    own, theirs = tech.lyp_layer_map(), tech.gdsfactory_layer_map()
    assert set(own) == set(tech.DRAWN_LAYERS)
    assert own == theirs


def test_known_numbers():
    own = tech.lyp_layer_map()
    assert own["metal1"] == (8, 0)
    assert own["metal1_pin"] == (8, 2)
    assert own["metal1_label"] == (8, 25)
    assert own["boundary"] == (189, 4)


def test_missing_properties_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read layer properties"):
        tech.lyp_layer_map(tmp_path / "absent.lyp")


@pytest.mark.parametrize("text, words", [
    ("<layer-properties><properties><name>Metal1.drawing</name>", "cannot read layer properties"),
    ("<layer-properties><properties><name>Metal1.drawing</name><source>eight/0</source></properties></layer-properties>",
     "garbled source"),
    ("<layer-properties><properties><name>Metal1.drawing</name><source>8/0</source></properties></layer-properties>", "lack"),
])
def test_bad_properties_file(tmp_path, text, words):
    path = tmp_path / "bad.lyp"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        tech.lyp_layer_map(path)


def test_gdsfactory_map_falls_back_for_a_missing_layer(monkeypatch):
    import ihp.tech

    kept = [entry for entry in ihp.tech.LAYER if entry.name != "Metal1text"]
    monkeypatch.setattr(ihp.tech, "LAYER", kept)
    assert tech.gdsfactory_layer_map()["metal1_label"] == (8, 25)
