"""Results tables rendered from signoff's report and the characterisation output."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import compare_tables  # noqa: E402
import render_results  # noqa: E402
from render_results import RenderError  # noqa: E402

CASES = ROOT / "tests/cases"
KNOWN = CASES / "render_known"
DOCS = CASES / "docs_check"
LOW_GAIN = [("ac", "bw_lg_mhz", "bandwidth, low gain", "20 MHz", "MHz", "tz_high")]


def run_of(folder):
    return render_results.SignoffRun(KNOWN, "demo.toml", folder=CASES / folder / "report")


def expected(name):
    return (KNOWN / name).read_text().rstrip("\n").split("\n")


def core_run():
    folder = CASES / "render_core"
    return render_results.SignoffRun(folder, "demo_core.toml", folder=folder / "report")


def test_results_known_rendering():
    lines = render_results.readme_results(run_of("render_known"), core_run(), "abc1234")
    print("\n".join(lines))
    assert lines == expected("results.md")


def test_results_of_another_run_follow_the_core():
    lines = render_results.readme_results(run_of("render_known"), core_run(), "abc1234", [run_of("render_known")])
    known = expected("results.md")
    rows = [line for line in known if line.startswith("| ") and not line.startswith("| figure")]
    channel_rows = [row for row in rows if row in lines[:len(rows) + 2]]
    assert lines.count(channel_rows[0]) == 2
    assert lines[-1].count("SIGNOFF") == 3


def test_results_own_row_marked():
    lines = render_results.results([run_of("render_known")], "abc1234")
    marked = [line for line in lines if "(project goal)" in line]
    assert marked == ["| supply ripple referred to the input | at most 60 uA/V (project goal) | extracted core "
                      "| 58.00 uA/V | 58.00 uA/V, tt |"]


def test_results_without_area_fails():
    with pytest.raises(RenderError, match="no rx_core.area_um2"):
        render_results.readme_results(run_of("render_known"), run_of("render_known"), "abc1234")


def test_characteristics_known_rendering():
    lines = render_results.characteristics(run_of("render_known"), "abc1234", figures=LOW_GAIN)
    print("\n".join(lines))
    assert lines == expected("characteristics.md")


def test_new_row_printed_with_its_about_text():
    lines = render_results.characteristics(run_of("render_known"), "abc1234", figures=[])
    assert "| supply ripple referred to the input |  | 41.00 | 58.00 | 58.00 | uA/V | extracted core |" in lines


def test_stretch_and_typical_copies_shown_once():
    lines = render_results.characteristics(run_of("render_known"), "abc1234", figures=[])
    assert sum(line.startswith("| bandwidth, high gain |") for line in lines) == 1


def test_spread_in_both_orders():
    assert render_results.spread({"tt": 2.0, "ss_cold": 1.0, "ff_hot": 3.0}, None) == ("1.000", "2.000", "3.000")
    assert render_results.spread({"ff_hot": 3.0, "ss_cold": 1.0, "tt": 2.0}, None) == ("1.000", "2.000", "3.000")


def test_largest_difference_in_both_orders():
    assert render_results.largest({"ss_cold": -5.0, "ff_hot": 4.0}) == ("ss_cold", -5.0)
    assert render_results.largest({"ff_hot": 4.0, "ss_cold": -5.0}) == ("ss_cold", -5.0)


def test_offset_sigma_known_answer():
    # offsets 1, -1, 3 and -3 mV have a sample sigma of sqrt(20 / 3)
    sigmas = render_results.offset_sigmas(run_of("render_known"))
    assert sigmas == {"ss_cold": pytest.approx(2.5820, abs=1e-4)}


def test_significant_digits():
    assert render_results.significant(72.3789) == "72.38"
    assert render_results.significant(-12.3229) == "-12.32"
    assert render_results.significant(0.0214) == "0.02140"
    assert render_results.significant(13686.4) == "13,686"
    assert render_results.significant(0.0) == "0"


def test_missing_report_fails(tmp_path):
    with pytest.raises(RenderError, match="no report"):
        render_results.SignoffRun(KNOWN, "demo.toml", folder=tmp_path)


def test_missing_figure_fails():
    with pytest.raises(RenderError, match="no figure for row bandwidth"):
        run_of("render_missing")


def test_garbled_report_fails():
    with pytest.raises(RenderError, match="not JSON"):
        run_of("render_garbled")


def test_garbled_value_fails():
    with pytest.raises(RenderError, match="'75.0x' is not a number"):
        run_of("render_garbled_value")


def test_missing_bench_figure_fails():
    figures = [("ac", "bw_mid_mhz", "bandwidth", "20 MHz", "MHz", "tz_high")]
    with pytest.raises(RenderError, match="prints no bw_mid_mhz"):
        render_results.characteristics(run_of("render_known"), "abc1234", figures=figures)


@pytest.mark.parametrize("marker", ["channel-startup", "mode-change"])
def test_bench_table_known_rendering(marker):
    lines = render_results.bench_corners(run_of("render_known"), marker, "abc1234")
    print("\n".join(lines))
    assert lines == expected(marker.replace("-", "_") + ".md")


def test_document_markers_all_named():
    named = render_results.blocks(ROOT, "abc1234")
    assert "gain-blanking" not in named
    for document in render_results.DOCUMENTS:
        for line in (ROOT / document).read_text().split("\n"):
            if begin := render_results.BEGIN.match(line):
                assert begin["name"] in named, f"{document}: no table is named {begin['name']}"


def run_with_log(tmp_path, bench, case):
    """Return the known run with one bench log at ss_cold taken from a case."""
    shutil.copytree(CASES / "render_known/report", tmp_path / "report")
    shutil.copy(CASES / case, tmp_path / "report/spec" / bench / "ss_cold/run.log")
    return render_results.SignoffRun(KNOWN, "demo.toml", folder=tmp_path / "report")


@pytest.mark.parametrize("marker, bench, case, message", [
    ("channel-startup", "channel_startup", "render_channel_startup_missing.log", "prints no startup_us"),
    ("mode-change", "mode_change", "render_mode_change_missing.log", "prints no to_high_2mv_us"),
    ("channel-startup", "channel_startup", "render_channel_startup_garbled.log", "'8.02488us' is not a number"),
    ("mode-change", "mode_change", "render_mode_change_garbled.log", "'-19S.5' is not a number"),
])
def test_bench_table_bad_log_fails(tmp_path, marker, bench, case, message):
    run = run_with_log(tmp_path, bench, case)
    with pytest.raises(RenderError, match=message):
        render_results.bench_corners(run, marker, "abc1234")


def test_bench_table_missing_corner_fails(tmp_path):
    shutil.copytree(CASES / "render_known/report", tmp_path / "report")
    shutil.rmtree(tmp_path / "report/spec/mode_change/ss_cold")
    run = render_results.SignoffRun(KNOWN, "demo.toml", folder=tmp_path / "report")
    with pytest.raises(RenderError, match="no run log"):
        render_results.bench_corners(run, "mode-change", "abc1234")


def test_report_from_another_run_fails(tmp_path):
    shutil.copytree(CASES / "render_known/report", tmp_path / "report")
    values = tmp_path / "report/spec/values.csv"
    values.write_text(values.read_text().replace("tz_high,ss_cold,72.5,", "tz_high,ss_cold,72.6,"))
    with pytest.raises(RenderError, match="not from the same run"):
        render_results.SignoffRun(KNOWN, "demo.toml", folder=tmp_path / "report")


def characterised(name):
    return render_results.Characterisation(CASES / name, "idle", ["tt", "ss_cold"])


def test_characterisation_known_rendering():
    lines = characterised("render_idle.txt").render(["tt", "ss_cold"], "abc1234")
    print("\n".join(lines))
    assert lines == (CASES / "render_idle.md").read_text().rstrip("\n").split("\n")


def test_characterisation_schematic_named():
    assert characterised("render_idle_schematic.txt").source == "schematic"


def test_characterisation_missing_figure_fails():
    with pytest.raises(RenderError, match="no supply_ma at ss_cold"):
        characterised("render_idle_missing.txt")


def test_characterisation_error_fails():
    with pytest.raises(RenderError, match="idle at ss_cold printed 'ngspice: Error"):
        characterised("render_idle_error.txt")


def test_characterisation_missing_output_fails(tmp_path):
    with pytest.raises(RenderError, match="run make idle"):
        render_results.Characterisation(tmp_path / "idle.txt", "idle", ["tt"])


def test_document_markers_replaced():
    document = "# Title\n\n<!-- begin demo -->\nold table\n<!-- end demo -->\n\nText after.\n"
    text, names = render_results.render_document(document, {"demo": lambda: ["| new |"]})
    assert names == ["demo"]
    assert text == "# Title\n\n<!-- begin demo -->\n\n| new |\n\n<!-- end demo -->\n\nText after.\n"


def test_document_unknown_marker_fails():
    with pytest.raises(RenderError, match="no table is named other"):
        render_results.render_document("<!-- begin other -->\n<!-- end other -->", {"demo": lambda: []})


def test_document_unclosed_marker_fails():
    with pytest.raises(RenderError, match="has no end marker"):
        render_results.render_document("<!-- begin demo -->\ntext\n", {"demo": lambda: []})


def test_document_stray_end_fails():
    with pytest.raises(RenderError, match="end marker with no begin"):
        render_results.render_document("text\n<!-- end demo -->\n", {"demo": lambda: []})


def test_main_leaves_document_alone_without_report(tmp_path, capsys):
    shutil.copy(KNOWN / "demo.toml", tmp_path / "demo.toml")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/rx_channel.toml", tmp_path / "signoff/rx_channel.toml")
    shutil.copy(ROOT / "signoff/rx_channel.limits.toml", tmp_path / "signoff/rx_channel.limits.toml")
    document = tmp_path / "sheet.md"
    document.write_text("<!-- begin characteristics -->\nold\n<!-- end characteristics -->\n")
    status = render_results.main(["--root", str(tmp_path), "--commit", "abc1234", "sheet.md"])
    assert status == 1
    assert "no report" in capsys.readouterr().err
    assert document.read_text() == "<!-- begin characteristics -->\nold\n<!-- end characteristics -->\n"


def test_pin_block_from_a_layout(tmp_path, monkeypatch):
    from test_pin_table import KNOWN, layout
    gds = layout(tmp_path, "pins_known")
    (tmp_path / "build/gds").mkdir(parents=True)
    gds.rename(tmp_path / render_results.LAYOUT)
    joins = {"a": "first", "b": "second", "c": "third", "d": "fourth", "rail": "ground"}
    monkeypatch.setattr(render_results, "CONNECTIONS", joins)
    lines = render_results.pins(tmp_path, "abc1234")
    print("\n".join(lines))
    assert lines[0].endswith("| layer | connect to |")
    rows = [line for line in lines if line.startswith("| ") and not line.startswith("| port")]
    assert rows == [f"{row} {joins[row.split()[1]]} |" for row in KNOWN]
    assert "Commit abc1234." in lines[-1]


def test_pin_without_a_connection_fails(tmp_path, monkeypatch):
    from test_pin_table import layout
    gds = layout(tmp_path, "pins_known")
    (tmp_path / "build/gds").mkdir(parents=True)
    gds.rename(tmp_path / render_results.LAYOUT)
    monkeypatch.setattr(render_results, "CONNECTIONS", {"a": "first", "b": "second", "c": "third", "d": "fourth"})
    with pytest.raises(render_results.RenderError, match="rail"):
        render_results.pins(tmp_path, "abc1234")


def test_pin_block_without_a_layout_fails(tmp_path):
    with pytest.raises(render_results.RenderError):
        render_results.pins(tmp_path, "abc1234")


class FigureStub:
    """A sign-off run that answers bench figures from a table."""

    def __init__(self, figures):
        self.figures = figures
        self.corners = list(figures)

    def bench_figure(self, bench, corner, figure):
        try:
            return self.figures[corner][f"{bench}.{figure}"]
        except KeyError:
            raise render_results.RenderError(f"{bench} at {corner} prints no {figure}") from None

    def line(self, what):
        return f"the {what} of a stub"


FILTER_FIGURES = {"op.rail_drop_mv": 90.0, "model.rail_hg_ohm": 100.0, "model.gm1_ms": 4.0,
                  "model.gm1_rail_ms": 3.0, "loop.pm_hg_deg": 77.8, "pulse_hg.overshoot_pct": 3.6,
                  "pulse_hg.undershoot_mv": 5.3}


def test_filter_cost_known_answer():
    # 90 mV over 100 ohm is 0.90 mA, and 3 of 4 mS is a fall of 25 %
    stub = FigureStub({"tt": FILTER_FIGURES, "ss_cold": {**FILTER_FIGURES, "op.rail_drop_mv": 20.0,
                                                          "model.gm1_rail_ms": 3.5}})
    lines = render_results.filter_cost(stub, "abc1234")
    print("\n".join(lines))
    assert lines[2] == "| tt | 90 | 100.0 | 0.90 | 4.00 | 3.00 | -25 | 77.8 | 3.6 | 5.3 |"
    assert lines[3] == "| ss_cold | 20 | 100.0 | 0.20 | 4.00 | 3.50 | -12 | 77.8 | 3.6 | 5.3 |"


def test_filter_cost_missing_figure_fails():
    figures = dict(FILTER_FIGURES)
    del figures["op.rail_drop_mv"]
    with pytest.raises(render_results.RenderError, match="rail_drop_mv"):
        render_results.filter_cost(FigureStub({"tt": figures}), "abc1234")


def test_filter_cost_zero_resistance_fails():
    with pytest.raises(render_results.RenderError, match="0.0 ohm"):
        render_results.filter_cost(FigureStub({"tt": {**FILTER_FIGURES, "model.rail_hg_ohm": 0.0}}), "abc1234")


def demo_named():
    """Render the blocks of the rendered case, as blocks() would from the runs."""
    rendered = (DOCS / "rendered.md").read_text()
    return {name: (lambda lines=lines: "\n".join(lines).strip("\n").split("\n"))
            for name, lines in compare_tables.marker_blocks(rendered, "rendered.md").items()}


def test_check_writes_a_copy_and_leaves_the_document(tmp_path, capsys):
    committed = (DOCS / "beyond_low.md").read_text()
    (tmp_path / "README.md").write_text(committed)
    differences = render_results.check(tmp_path, ["README.md"], demo_named())
    assert differences == ["README.md, channel-results, row 'bandwidth, high gain', column 'tt': committed 461.8 MHz, "
                           "rendered 464.2 MHz, 0.52 % apart, beyond 0.5 % and one unit of the last digit"]
    assert (tmp_path / "README.md").read_text() == committed
    assert (tmp_path / render_results.CHECKED / "README.md").read_text() == (DOCS / "rendered.md").read_text()
    assert "into build/docs-check/README.md" in capsys.readouterr().out


def test_check_of_equal_document_passes(tmp_path):
    shutil.copy(DOCS / "equal.md", tmp_path / "README.md")
    assert render_results.check(tmp_path, ["README.md"], demo_named()) == []


def test_check_without_report_fails(tmp_path, capsys):
    shutil.copy(KNOWN / "demo.toml", tmp_path / "demo.toml")
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/rx_channel.toml", tmp_path / "signoff/rx_channel.toml")
    shutil.copy(ROOT / "signoff/rx_channel.limits.toml", tmp_path / "signoff/rx_channel.limits.toml")
    document = tmp_path / "sheet.md"
    document.write_text("<!-- begin idle -->\nold\n<!-- end idle -->\n")
    status = render_results.main(["--root", str(tmp_path), "--commit", "abc1234", "--check", "sheet.md"])
    assert status == 1
    assert "no report" in capsys.readouterr().err
    assert document.read_text() == "<!-- begin idle -->\nold\n<!-- end idle -->\n"
    assert not (tmp_path / render_results.CHECKED).exists()


def test_targets_follow_the_markers(tmp_path, capsys):
    document = tmp_path / "sheet.md"
    document.write_text("<!-- begin overload -->\n<!-- end overload -->\n<!-- begin model -->\n<!-- end model -->\n"
                        "<!-- begin linearity -->\n<!-- end linearity -->\n<!-- begin lg-range -->\n<!-- end lg-range -->\n")
    assert render_results.main(["--root", str(tmp_path), "--targets", "sheet.md"]) == 0
    assert capsys.readouterr().out.split() == ["overload", "linearity", "lg-range"]


def test_targets_of_the_documents(capsys):
    assert render_results.main(["--targets"]) == 0
    targets = capsys.readouterr().out.split()
    assert {"idle", "lg-range", "overload", "schematic-noise", "linearity"} <= set(targets)
