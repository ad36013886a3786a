import json
import os
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from gestep import rules
from gestep.errors import GestepError

REPO = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"


def real_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT must name the directory that holds ihp-sg13g2"
    root = Path(pdk_root) / KIT
    assert (root / VALUES).is_file(), f"kit DRC value table not found under {root}"
    assert (root / LAYERS).is_file(), f"kit layer map not found under {root}"
    return root


def run_rules(*args, pdk_root=None):
    env = dict(os.environ)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(
        [sys.executable, "-m", "gestep", "rules", *args],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=60,
    )


@pytest.fixture
def fake_pdk(tmp_path):
    pdk_root = tmp_path / "pdk"
    for relative in (VALUES, LAYERS, DECK):
        target = pdk_root / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(real_kit() / relative, target)
    return pdk_root


# kit edits

def edit_values(pdk_root, change):
    path = pdk_root / KIT / VALUES
    data = json.loads(path.read_text())
    change(data["drc_rules"])
    path.write_text(json.dumps(data, indent=1))


def edit_layer(pdk_root, name, change):
    path = pdk_root / KIT / LAYERS
    tree = ElementTree.parse(path)
    root = tree.getroot()
    for parent in root.iter():
        for props in list(parent.findall("properties")):
            if (props.findtext("name") or "").strip() == name:
                change(parent, props)
                tree.write(path)
                return
    raise AssertionError(f"{name} not found in the copied layer map")


def set_value(key, value):
    def change(table):
        table[key] = value
    return change


def drop_value(key):
    def change(table):
        del table[key]
    return change


def set_source(source):
    def change(parent, props):
        props.find("source").text = source
    return change


def drop_layer(parent, props):
    parent.remove(props)


def truncate(relative):
    def breaker(pdk_root):
        path = pdk_root / KIT / relative
        text = path.read_text()
        path.write_text(text[: len(text) // 2])
    return breaker


def remove(relative):
    def breaker(pdk_root):
        (pdk_root / KIT / relative).unlink()
    return breaker


BROKEN_KITS = {
    "values missing": (remove(VALUES), ["DRC value table not found"]),
    "values malformed": (truncate(VALUES), ["not valid JSON"]),
    "no drc_rules section": (
        lambda root: (root / KIT / VALUES).write_text('{"rules": {}}'),
        ["no drc_rules section"],
    ),
    "Cnt.f removed": (lambda root: edit_values(root, drop_value("Cnt_f")), ["Cnt.f", "missing"]),
    "Cnt.f as string": (lambda root: edit_values(root, set_value("Cnt_f", "0.11um")), ["Cnt.f", "garbled", "0.11um"]),
    "Cnt.f as boolean": (lambda root: edit_values(root, set_value("Cnt_f", True)), ["Cnt.f", "garbled"]),
    "Cnt.f as null": (lambda root: edit_values(root, set_value("Cnt_f", None)), ["Cnt.f", "garbled"]),
    "Cnt.f negative": (lambda root: edit_values(root, set_value("Cnt_f", -0.11)), ["Cnt.f", "negative"]),
    "deck missing": (remove(DECK), ["DRC deck not found"]),
    "M2.c1 gone from the deck": (
        lambda root: (root / KIT / DECK).write_text((root / KIT / DECK).read_text().replace('"M2.c1"', '"M2.cx"')),
        ["M2.c1", "no value"],
    ),
    "M2.c1 twice with two values": (
        lambda root: (root / KIT / DECK).write_text((root / KIT / DECK).read_text()
                                                     + '\nend.().output("M2.c1", "Min. Metal2 endcap = 0.06")\n'),
        ["M2.c1", "more than one"],
    ),
    "layers missing": (remove(LAYERS), ["layer map not found"]),
    "layers malformed": (truncate(LAYERS), ["not valid XML"]),
    "Cont removed": (lambda root: edit_layer(root, "Cont.drawing", drop_layer), ["Cont.drawing", "missing"]),
    "Cont source garbled": (lambda root: edit_layer(root, "Cont.drawing", set_source("6/zero")), ["Cont.drawing", "garbled", "6/zero"]),
    "Cont source without datatype": (lambda root: edit_layer(root, "Cont.drawing", set_source("6")), ["Cont.drawing", "garbled"]),
}


# broken kits

@pytest.mark.parametrize("case", BROKEN_KITS)
def test_broken_kit_stops_the_command(case, fake_pdk, tmp_path):
    breaker, words = BROKEN_KITS[case]
    breaker(fake_pdk)
    out = tmp_path / "table.toml"

    result = run_rules("--out", str(out), pdk_root=fake_pdk)

    assert result.returncode != 0
    assert result.stderr.startswith("error: "), result.stderr
    for word in words:
        assert word in result.stderr
    assert not out.exists()


@pytest.mark.parametrize("case", BROKEN_KITS)
def test_broken_kit_stops_the_generator(case, fake_pdk, tmp_path, monkeypatch):
    breaker, words = BROKEN_KITS[case]
    breaker(fake_pdk)
    monkeypatch.setenv("PDK_ROOT", str(fake_pdk))
    out = tmp_path / "table.toml"

    with pytest.raises(GestepError) as caught:
        rules.generate(out=out)

    for word in words:
        assert word in str(caught.value)
    assert not out.exists()


def test_untouched_copy_of_the_kit_generates(fake_pdk, tmp_path):
    out = tmp_path / "table.toml"
    result = run_rules("--out", str(out), pdk_root=fake_pdk)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == rules.TABLE.read_text()


def test_other_kit_is_refused(tmp_path):
    out = tmp_path / "table.toml"
    result = run_rules("--kit", "nokit", "--out", str(out))
    assert result.returncode != 0
    assert result.stderr.startswith("error: ")
    assert "nokit" in result.stderr
    assert not out.exists()

    with pytest.raises(GestepError, match="nokit"):
        rules.generate(kit="nokit", out=out)
    assert not out.exists()


def test_unset_pdk_root_is_refused(tmp_path):
    out = tmp_path / "table.toml"
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = subprocess.run(
        [sys.executable, "-m", "gestep", "rules", "--out", str(out)],
        cwd=REPO, env=env, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert not out.exists()


# committed table

def test_committed_table_matches_the_kit(tmp_path):
    real_kit()
    out = tmp_path / "table.toml"
    result = run_rules("--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (REPO / "gestep/rules/sg13g2.toml").read_text()


def test_committed_table_names_its_generator():
    first = (REPO / "gestep/rules/sg13g2.toml").read_text().splitlines()[0]
    assert first.startswith("#")
    assert "generated by" in first.lower()
    assert "python -m gestep rules" in first


def test_committed_values_equal_the_kit_values():
    kit_values = json.loads((real_kit() / VALUES).read_text())["drc_rules"]
    table = tomllib.loads((REPO / "gestep/rules/sg13g2.toml").read_text())

    assert table["kit"] == KIT
    assert list(table["rules"]) == rules.RULES + rules.DECK_RULES
    for name in rules.RULES:
        assert table["rules"][name] == kit_values[name.replace(".", "_")], name


def test_deck_rule_equals_the_deck_message():
    text = (real_kit() / DECK).read_text()
    table = tomllib.loads((REPO / "gestep/rules/sg13g2.toml").read_text())
    assert 'output("M2.c1", "Min. Metal2 endcap enclosure of Via1' in text
    assert f"= {table['rules']['M2.c1']}\")" in text.split('output("M2.c1"')[1].split("\n")[0]


def test_committed_layers_equal_the_kit_layers():
    sources = {}
    for props in ElementTree.parse(real_kit() / LAYERS).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source:
            sources.setdefault(name.strip(), source.strip())
    table = tomllib.loads((REPO / "gestep/rules/sg13g2.toml").read_text())

    assert list(table["layers"]) == rules.LAYERS
    for name, (layer, datatype) in table["layers"].items():
        assert sources[name].split("@")[0] == f"{layer}/{datatype}", name


def test_loaded_table_gives_kit_values():
    table = rules.load()
    assert table["Cnt.f"] == 0.11
    assert table["NW.c1"] == 0.62
    assert table.layer("Cont") == (6, 0)
    with pytest.raises(GestepError, match="Cnt.z"):
        table["Cnt.z"]
    with pytest.raises(GestepError, match="Nothing.drawing"):
        table.layer("Nothing")


# loader

def committed_text():
    return (REPO / "gestep/rules/sg13g2.toml").read_text()


def replace_line(text, start, new):
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(hits) == 1, start
    if new is None:
        del lines[hits[0]]
    else:
        lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def test_load_names_a_missing_rule(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(replace_line(committed_text(), '"Cnt.f" =', None))
    with pytest.raises(GestepError, match=r"Cnt\.f"):
        rules.load(path)


def test_load_refuses_a_table_without_rules(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(committed_text().split("[rules]")[0])
    with pytest.raises(GestepError):
        rules.load(path)


def test_load_refuses_garbled_toml(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(replace_line(committed_text(), '"Cnt.f" =', '"Cnt.f" = 0.11um'))
    with pytest.raises(GestepError, match="garbled"):
        rules.load(path)


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(GestepError, match="not found"):
        rules.load(tmp_path / "table.toml")


@pytest.mark.parametrize("value", ['"0.11um"', "true", "-0.11", "[0.11]"])
def test_load_names_a_garbled_value(value, tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(replace_line(committed_text(), '"Cnt.f" =', f'"Cnt.f" = {value}'))
    with pytest.raises(GestepError, match=r"Cnt\.f"):
        rules.load(path)


def test_load_refuses_rules_that_are_not_a_table(tmp_path):
    path = tmp_path / "table.toml"
    text = committed_text().replace("[rules]", "rules = 5\n[unused]")
    path.write_text(text)
    with pytest.raises(GestepError):
        rules.load(path)


@pytest.mark.parametrize("value", [None, '"6/0"', "[6]", "[6, true]"])
def test_load_names_a_missing_or_garbled_layer(value, tmp_path):
    path = tmp_path / "table.toml"
    new = None if value is None else f'"Cont.drawing" = {value}'
    path.write_text(replace_line(committed_text(), '"Cont.drawing" =', new))
    with pytest.raises(GestepError, match=r"Cont\.drawing"):
        rules.load(path)
