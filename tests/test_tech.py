from __future__ import annotations

import re
from pathlib import Path

import pytest

from blstash import tech
from blstash.errors import KitError


@pytest.fixture
def fresh(monkeypatch):
    """The layer cache emptied before and after, so a test's PDK_ROOT is the one read."""
    tech.layers.cache_clear()
    yield monkeypatch
    tech.layers.cache_clear()


def _made_up_kit(tmp_path: Path, map_text: str | None, lyp_text: str | None) -> Path:
    """A PDK_ROOT holding only the two layer files (None leaves one out); returns their folder."""
    folder = tmp_path / "pdk" / tech.KIT / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    if map_text is not None:
        (folder / "sg13g2.map").write_text(map_text)
    if lyp_text is not None:
        (folder / "sg13g2.lyp").write_text(lyp_text)
    return folder


@pytest.fixture
def kit_texts(fresh) -> tuple[str, str]:
    """The installed kit's layer map and layer table, read before a test moves PDK_ROOT."""
    return tech.map_file().read_text(), tech.lyp_file().read_text()


# kit folder

def test_pdk_root_unset_names_pdk_root(fresh):
    fresh.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        tech.kit_root()
    with pytest.raises(KitError, match="PDK_ROOT"):
        tech.layer("Activ")


def test_wrong_kit_folder_is_named(fresh, tmp_path):
    root = tmp_path / "nokit"
    root.mkdir()
    fresh.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match=r"nokit/ihp-sg13g2: no such folder"):
        tech.kit_root()


# layer map

def test_real_map_reads(fresh):
    m = tech.parse_map(tech.map_file())
    assert ("Metal1", "drawing") in m and ("Metal1", "pin") in m
    assert m[("Metal1", "drawing")] != m[("Metal1", "pin")]


def test_garbled_map_line_names_file_and_line(fresh, tmp_path):
    lines = tech.map_file().read_text().splitlines()
    bad = 3
    lines.insert(bad - 1, "Metal1 NET,SPNET eight zero")
    copy = tmp_path / "sg13g2.map"
    copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitError) as e:
        tech.parse_map(copy)
    assert f"{copy}:{bad}:" in str(e.value)


@pytest.mark.parametrize("text, why", [
    ("# comments only\n\n", "{path}: no layers found"),
    ("Metal1 NET,SPNET 8 0\nMetal1 BLOB 8 99\n", "{path}:2: unknown purpose 'BLOB'"),
])
def test_map_without_layers_or_with_an_unknown_purpose_fails(tmp_path, text, why):
    path = tmp_path / "sg13g2.map"
    path.write_text(text)
    with pytest.raises(KitError, match=re.escape(why.format(path=path))):
        tech.parse_map(path)


def test_missing_map_file_is_named(fresh, tmp_path):
    gone = tmp_path / "sg13g2.map"
    with pytest.raises(KitError, match=f"{gone}: kit file not found"):
        tech.parse_map(gone)


def test_kit_without_map_names_it(fresh, tmp_path, kit_texts):
    folder = _made_up_kit(tmp_path, None, kit_texts[1])
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=f"{folder / 'sg13g2.map'}: kit file not found"):
        tech.layer("Metal1")


def test_map_without_a_needed_layer_names_it(fresh, tmp_path, kit_texts):
    kept = [l for l in kit_texts[0].splitlines() if not l.startswith("Metal2 ")]
    assert len(kept) < len(kit_texts[0].splitlines())
    folder = _made_up_kit(tmp_path, "\n".join(kept) + "\n", kit_texts[1])
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=f"{folder / 'sg13g2.map'}: layer Metal2 missing"):
        tech.layer("Metal1")


# layer table

def test_copies_of_both_files_read(fresh, tmp_path, kit_texts):
    want = tech.layers()
    tech.layers.cache_clear()
    _made_up_kit(tmp_path, *kit_texts)
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert tech.layers() == want


def test_kit_without_layer_table_names_it(fresh, tmp_path, kit_texts):
    folder = _made_up_kit(tmp_path, kit_texts[0], None)
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=f"{folder / 'sg13g2.lyp'}: kit file not found"):
        tech.layer("Activ")


@pytest.mark.parametrize("text", [
    "",
    "this is not a layer table\n",
    "<?xml version=\"1.0\"?>\n<layer-properties>\n <properties>\n  <name>Metal1.drawing</name>\n",
    "<layer-properties><properties><name>Metal1.drawing</name><source>eight/0</source>"
    "</properties></layer-properties>\n",
])
def test_garbled_layer_table_names_it(fresh, tmp_path, kit_texts, text):
    folder = _made_up_kit(tmp_path, kit_texts[0], text)
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=f"{folder / 'sg13g2.lyp'}: no '<name>"):
        tech.layer("Activ")


def test_layer_table_disagreeing_with_the_map_names_both(fresh, tmp_path, kit_texts):
    entry = re.compile(r"(<name>Metal1\.drawing</name>\s*<source>)(\d+)/(\d+)")
    assert len(entry.findall(kit_texts[1])) == 1
    lyp = entry.sub(lambda m: f"{m[1]}{m[2]}/{int(m[3]) + 1}", kit_texts[1])
    folder = _made_up_kit(tmp_path, kit_texts[0], lyp)
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError) as e:
        tech.layer("Activ")
    text = str(e.value)
    assert str(folder / "sg13g2.map") in text and str(folder / "sg13g2.lyp") in text
    assert "Metal1.drawing" in text


def test_layer_table_without_a_needed_layer_names_it(fresh, tmp_path, kit_texts):
    assert "<name>NWell." in kit_texts[1]
    folder = _made_up_kit(tmp_path, kit_texts[0], kit_texts[1].replace("<name>NWell.", "<name>NoWell."))
    fresh.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match=f"{folder / 'sg13g2.lyp'}: layer NWell missing"):
        tech.layer("Activ")


def test_unknown_layer_or_purpose_fails(fresh):
    with pytest.raises(KitError, match=r"layer Metal1\.nopurpose is not in"):
        tech.layer("Metal1", "nopurpose")
    with pytest.raises(KitError, match=r"layer NoMetal\.drawing is not in"):
        tech.layer("NoMetal")
