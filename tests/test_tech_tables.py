"""Layer and rule tables against the kit"""

import json
import re

from sg13cells.tech import kit, layers, rules


def _map_entries(kit_root):
    """(name, purposes, layer, datatype) of each line of the kit's layer map."""
    entries = []
    for line in (kit_root / kit.LAYER_MAP).read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and not line.startswith("#"):
            entries.append((fields[0], fields[1].split(","), int(fields[2]), int(fields[3])))
    return entries


def _lyp_sources(kit_root):
    """name.purpose -> (layer, datatype) from the kit's layer properties file."""
    text = (kit_root / "libs.tech/klayout/tech/sg13g2.lyp").read_text()
    pairs = re.findall(r"<name>(\S+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    return {name: (int(a), int(b)) for name, a, b in pairs}


def test_metal_layers_match_the_kit_map(kit_root):
    entries = _map_entries(kit_root)
    assert entries, "the kit's layer map was read but no line parsed"
    checked = 0
    for (name, purpose), number in layers.LAYERS.items():
        if purpose == "drawing" and name.startswith(("Metal", "Via")):
            assert any(e[0] == name and "NET" in e[1] or e[0] == name and "VIA" in e[1]
                       for e in entries if (e[2], e[3]) == number), f"{name}/{purpose} {number}"
            checked += 1
        elif purpose == "pin":
            assert any(e[0] == name and "PIN" in e[1] and (e[2], e[3]) == number for e in entries), name
            checked += 1
        elif purpose == "text":
            assert any(e[0] == "NAME" and e[1] == [f"{name}/PIN"] and (e[2], e[3]) == number for e in entries), name
            checked += 1
    print(f"{checked} layers match the map")
    assert checked >= 9


def test_every_layer_matches_the_kit_layer_properties(kit_root):
    sources = _lyp_sources(kit_root)
    assert len(sources) > 100, "the kit's layer properties file parsed to too few layers"
    print(f"{len(layers.LAYERS)} layers against {len(sources)} in the kit")
    for (name, purpose), number in layers.LAYERS.items():
        assert sources.get(f"{name}.{purpose}") == number, f"{name}.{purpose}: ours {number}, kit {sources.get(f'{name}.{purpose}')}"


def test_unknown_layer_fails():
    try:
        layers.gds_number("Metal9")
    except KeyError as error:
        assert "Metal9" in str(error)
    else:
        raise AssertionError("an unknown layer was given a number")


def test_rule_values_match_the_drc_deck(kit_root):
    table = json.loads((kit_root / kit.DRC_RULE_VALUES).read_text())["drc_rules"]
    deck = (kit_root / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    names = rules.rule_names()
    assert len(names) > 40
    print(f"{len(names)} rule values against the deck")
    for name in names:
        ours = getattr(rules, name)
        if name in rules.IN_DECK_MESSAGE:
            deck_name = re.escape(rules.IN_DECK_MESSAGE[name])
            found = re.search(rf'output\("{deck_name}", "[^"]*= ([0-9.]+)"\)', deck)
            assert found, f"{name}: the deck states no value for {rules.IN_DECK_MESSAGE[name]}"
            assert abs(float(found.group(1)) - ours) < 1e-9, name
        else:
            assert name in table, f"{name} is not in the deck's rule table"
            assert abs(table[name] - ours) < 1e-9, f"{name}: ours {ours}, deck {table[name]}"
    assert abs(table["grid"] - rules.GRID) < 1e-12


def test_nm_refuses_off_grid_values():
    assert rules.nm(0.13) == 130
    for off_grid in (0.1301, 0.132, 0.0025):
        try:
            rules.nm(off_grid)
        except ValueError:
            continue
        raise AssertionError(f"{off_grid} um was taken as on the grid")
