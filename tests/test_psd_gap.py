"""Report reading of the pSD gap probe"""

import pytest

from sg13cells.checks.psd_gap import ProbeError, violated_rules

REPORT = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories><category><name>Cnt.g1</name></category><category><name>pSD.b</name></category></categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'{rule}'</category><cell>nmos_ptap_ring</cell><values><value>box: (0,0;1,1)</value></values></item>"


def write(tmp_path, text):
    path = tmp_path / "probe.lyrdb"
    path.write_text(text)
    return path


def test_items_are_counted_by_rule(tmp_path):
    items = "".join(ITEM.format(rule=rule) for rule in ("Cnt.g1", "Cnt.g1", "pSD.b"))
    found = violated_rules(write(tmp_path, REPORT.format(items=items)))
    print(found)
    assert found == {"Cnt.g1": 2, "pSD.b": 1}


def test_a_clean_report_has_no_rule(tmp_path):
    assert violated_rules(write(tmp_path, REPORT.format(items=""))) == {}


@pytest.mark.parametrize("text", ["<report-database><items>", "<report-database></report-database>",
                                  "<other><items></items></other>",
                                  REPORT.format(items="<item><category></category></item>")],
                         ids=["truncated", "no items", "foreign root", "item without a rule"])
def test_a_garbled_report_fails(tmp_path, text):
    with pytest.raises(ProbeError):
        violated_rules(write(tmp_path, text))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(ProbeError, match="no DRC report"):
        violated_rules(tmp_path / "none.lyrdb")
