"""Committed results tables compared with their rendering."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import compare_tables  # noqa: E402
from compare_tables import CompareError  # noqa: E402

CASES = ROOT / "tests/cases/docs_check"
RENDERED = (CASES / "rendered.md").read_text()


def differences(case):
    found = compare_tables.compare_documents((CASES / case).read_text(), RENDERED, case)
    print("\n".join(found))
    return found


def test_equal_tables_agree():
    assert differences("equal.md") == []


def test_figures_within_half_a_percent_agree():
    assert differences("within.md") == []


@pytest.mark.parametrize("case, printed", [("beyond_high.md", "466.6 MHz"), ("beyond_low.md", "461.8 MHz")])
def test_figure_just_beyond_half_a_percent_named(case, printed):
    found = differences(case)
    assert len(found) == 1
    assert found[0].startswith(f"{case}, channel-results, row 'bandwidth, high gain', column 'tt': "
                               f"committed {printed}, rendered 464.2 MHz, 0.52 % apart")


def test_missing_table_named():
    found = differences("missing_table.md")
    assert "missing_table.md, overload: table missing in the committed document" in found
    assert all(", overload" in difference for difference in found)


def test_missing_row_named():
    assert differences("missing_row.md") == ["missing_row.md, overload, row 'ss_cold': missing in the committed table"]


def test_garbled_figure_named():
    found = differences("garbled.md")
    assert len(found) == 1
    assert found[0].startswith("garbled.md, channel-results, row 'bandwidth, high gain (2)', column 'worst, corner': "
                               "figure missing or garbled in the committed table")


def test_rendered_side_missing_row_named():
    found = compare_tables.compare_documents(RENDERED, (CASES / "missing_row.md").read_text(), "README.md")
    assert found == ["README.md, overload, row 'ss_cold': missing in the rendered table"]


@pytest.mark.parametrize("committed, rendered", [
    ("0", "0"), ("0", "1"), ("1", "0"), ("0.00", "0.01"), ("-5.2", "-5.3"), ("-0.0", "+0.0"), ("1.3", "1.2"),
    ("1,005", "1,000"), ("995", "1,000"),
])
def test_few_digits_within_one_unit(committed, rendered):
    assert compare_tables.figure_apart(committed, rendered) is None


@pytest.mark.parametrize("committed, rendered", [
    ("0", "2"), ("2", "0"), ("0.00", "0.02"), ("-5.2", "-5.4"), ("1,006", "1,000"), ("994", "1,000"), ("-100.0", "100.0"),
])
def test_few_digits_beyond_one_unit(committed, rendered):
    assert compare_tables.figure_apart(committed, rendered) is not None


def table(*rows):
    return ["| " + " | ".join(row) + " |" for row in rows[:1]] + ["|---|---|"] + \
           ["| " + " | ".join(row) + " |" for row in rows[1:]]


def block(lines):
    return "<!-- begin demo -->\n\n" + "\n".join(lines) + "\n\n<!-- end demo -->\n"


def compared(committed, rendered):
    return compare_tables.compare_documents(block(committed), block(rendered), "sheet.md")


def test_text_cell_differs():
    found = compared(table(["figure", "worst, corner"], ["power", "5.809 mW, tt"]),
                     table(["figure", "worst, corner"], ["power", "5.809 mW, ss_cold"]))
    assert found == ["sheet.md, demo, row 'power', column 'worst, corner': "
                     "text differs: committed '5.809 mW, tt', rendered '5.809 mW, ss_cold'"]


def test_missing_figure_on_either_side():
    rendered = table(["figure", "min"], ["power", "5.809"])
    blank = table(["figure", "min"], ["power", ""])
    assert "figure missing or garbled in the committed table" in compared(blank, rendered)[0]
    assert "figure missing or garbled in the rendered table" in compared(rendered, blank)[0]


def test_missing_column_named():
    found = compared(table(["corner", "recovery (ns)"], ["tt", "472"]), table(["corner", "recovery (us)"], ["tt", "472"]))
    assert "sheet.md, demo, column 'recovery (us)': missing in the committed table" in found
    assert "sheet.md, demo, column 'recovery (ns)': missing in the rendered table" in found


def test_rows_in_another_order():
    found = compared(table(["corner", "tail (V)"], ["ss_cold", "0.316"], ["tt", "0.378"]),
                     table(["corner", "tail (V)"], ["tt", "0.378"], ["ss_cold", "0.316"]))
    assert found == ["sheet.md, demo: rows in another order"]


def test_short_row_named():
    found = compared(table(["corner", "tail (V)"], ["tt"]), table(["corner", "tail (V)"], ["tt", "0.378"]))
    assert "sheet.md, demo, row 'tt': the committed row has 1 cells, not 2" in found


def test_commit_left_out_and_verdict_compared():
    rendered = table(["corner", "tail (V)"], ["tt", "0.378"]) + ["", "_Generated from a run (SIGNOFF PASS) at commit abc1234._"]
    other_commit = rendered[:-1] + ["_Generated from a run (SIGNOFF PASS) at commit 0123def+changes._"]
    other_verdict = rendered[:-1] + ["_Generated from a run (SIGNOFF FAIL) at commit abc1234._"]
    assert compared(other_commit, rendered) == []
    assert "text differs" in compared(other_verdict, rendered)[0]


def test_figure_in_a_name_is_text():
    assert compare_tables.figures("nfet_01v8_lvt of 8,034 um2, -3 dB.") == ("nfet_01v8_lvt of # um2, # dB.", ["8,034", "-3"])


def test_unclosed_marker_fails():
    with pytest.raises(CompareError, match="has no end marker"):
        compare_tables.marker_blocks("<!-- begin demo -->\ntext\n", "sheet.md")


def test_repeated_marker_fails():
    with pytest.raises(CompareError, match="appears twice"):
        compare_tables.marker_blocks(block([]) + block([]), "sheet.md")
