from __future__ import annotations

import pytest

from blstash import rules, tech, template
from blstash.errors import KitError

CACHED = (tech.layers, rules.table, rules.deck_values, rules.grid, rules.kit_overhang, template.core_site)


def _clear_caches() -> None:
    for f in CACHED:
        f.cache_clear()


@pytest.fixture
def kit(monkeypatch):
    """Rule values from a dict that each test fills in, caches emptied before and after."""
    values: dict[str, float] = {}
    _clear_caches()
    monkeypatch.setattr(rules, "rule", lambda name: values[name])
    yield values
    _clear_caches()


# tap Cnt.a 0.16 + 2 x Cnt.c 0.07 = 300, half 150
TAP = {"Cnt.a": 0.16, "Cnt.c": 0.07}


@pytest.mark.parametrize("gate, implant, edge", [
    ({"Gat.d": 0.07, "Gat.c": 0.07}, {"pSD.c1": 0.03, "pSD.j": 0.3}, 480),    # 150+140=290 < 150+330=480
    ({"Gat.d": 0.3, "Gat.c": 0.1}, {"pSD.c1": 0.03, "pSD.j": 0.3}, 550),      # 150+400=550 > 480
    ({"Gat.d": 0.2, "Gat.c": 0.13}, {"pSD.c1": 0.03, "pSD.j": 0.3}, 480),     # 150+330 both
])
def test_nmos_edge_takes_the_greater_sum(kit, gate, implant, edge):
    kit.update(TAP | gate | implant)
    assert template.tap_h() == 300
    assert template.nmos_edge() == edge


@pytest.mark.parametrize("m1b, m1e, gap", [(0.18, 0.22, 220), (0.3, 0.22, 300), (0.2, 0.2, 200)])
def test_strap_gap_takes_the_greater_space(kit, m1b, m1e, gap):
    kit.update({"M1.b": m1b, "M1.e": m1e})
    assert template.strap_gap() == gap


@pytest.mark.parametrize("v1c1, m2c1, pad", [
    (0.05, 0.06, 310),        # 190 + 2 x 60
    (0.07, 0.05, 330),        # 190 + 2 x 70
    (0.05, 0.05, 290),        # 190 + 2 x 50
])
def test_via1_pad_takes_the_greater_enclosure(kit, v1c1, m2c1, pad):
    kit.update({"V1.a": 0.19, "V1.c1": v1c1, "M2.c1": m2c1})
    assert template.via1_pad() == pad


# kit site

def _made_up_lef(tmp_path, monkeypatch, text: str | None):
    folder = tmp_path / "pdk" / tech.KIT / "libs.ref" / "sg13g2_stdcell" / "lef"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "sg13g2_stdcell.lef").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder / "sg13g2_stdcell.lef"


def test_site_from_a_made_up_lef(kit, tmp_path, monkeypatch):
    _made_up_lef(tmp_path, monkeypatch, "SITE  CoreSite\n    CLASS CORE ;\n    SIZE 0.5 BY 4.2 ;\nEND  CoreSite\n")
    assert template.core_site() == (500, 4200)
    assert template.cell_h() == 8400


@pytest.mark.parametrize("text, why", [
    (None, "kit file not found"),
    ("MACRO nokit_inv\n  SIZE 1.44 BY 3.78 ;\nEND nokit_inv\n", "no 'SITE CoreSite"),
    ("SITE  CoreSite\n    SIZE 0.48 3.78 ;\nEND  CoreSite\n", "no 'SITE CoreSite"),
    ("SITE  CoreSite\n    CLASS CORE ;\nEND  CoreSite\nMACRO nokit_inv\n  SIZE 1.44 BY 3.78 ;\nEND nokit_inv\n",
     "no 'SITE CoreSite"),
    ("SITE  CoreSite\n    CLASS CORE ;\n", "no 'SITE CoreSite"),
    ("SITE  CoreSite\n    SIZE 0.4.8 BY 3.78 ;\nEND  CoreSite\n", "no 'SITE CoreSite"),
    ("SITE  CoreSite\n    SIZE 0 BY 3.78 ;\nEND  CoreSite\n", "no 'SITE CoreSite"),
])
def test_lef_without_a_core_site_fails(kit, tmp_path, monkeypatch, text, why):
    lef = _made_up_lef(tmp_path, monkeypatch, text)
    with pytest.raises(KitError, match=f"{lef}: {why}"):
        template.core_site()
