#!/usr/bin/env python3
"""Results tables of the datasheet and the README"""

import argparse
import csv
import json
import math
import re
import statistics
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import bench_table
import compare_tables
import pin_table
import rundata
from compare_tables import BEGIN, END

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "scripts/render_results.py"
DOCUMENTS = ["doc/datasheet.md", "README.md"]
CHANNEL = "signoff/rx_channel.toml"
CORE = "signoff/rx_core.toml"
MENDED = "signoff/rx_channel_mended.toml"
CHARACTERISATION = "benches/characterisation.toml"
RESULTS = "build/characterisation"
LINEARITY = "build/signoff/rx_channel_char.sim.linearity/spec/linearity"
LAYOUT = "build/gds/rx_core.gds"
CHECKED = "build/docs-check"

# what signoff writes for a row: "72.3789 dBohm (at least 70) at ff_hot; 5 values from 72.379 to 77.062"
ROW_TEXT = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^()]+?))? \((?P<limit>[^()]+)\) at (?P<where>[^;]+?)"
                      r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), [^:]*: (?P<text>.*)$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
UNITS = {"dBohm": "dBOhm"}

# Rows of the specification, as the datasheet names them
# A row missing here is printed with the words of its about key, so a new row needs no change.
ROWS = {
    "pulse_width_tt": ("half-height width", "20 uA, 4 ns pulse, tt"),
    "pulse_width": ("half-height width", "20 uA, 4 ns pulse"),
    "tz_high": ("transimpedance, high gain", "20 MHz"),
    "bandwidth": ("bandwidth, high gain", "upper -3 dB point against 20 MHz"),
    "bandwidth_stretch": ("bandwidth, high gain", "upper -3 dB point against 20 MHz"),
    "tz_low": ("transimpedance, low gain", "20 MHz"),
    "gain_step": ("gain step", "high less low gain at 20 MHz"),
    "low_gain_pulse": ("low-gain pulse peak error", "500 uA, 4 ns, against the corner's low-gain transimpedance"),
    "converter_pole": ("converter pole", "inn over inp"),
    "noise": ("input-referred noise", "1 MHz to 1 GHz, over the 20 MHz transimpedance"),
    "peaking_high": ("peaking, high gain", "largest above 20 MHz"),
    "peaking_low": ("peaking, low gain", "largest above 20 MHz"),
    "phase_margin_high": ("input-stage phase margin, high gain", "double injection between tia and fb"),
    "phase_margin_low": ("input-stage phase margin, low gain", "double injection between tia and fb"),
    "startup_level": ("bias reference after a supply ramp", "0 V to vdd in 10 us, over its operating point, beta_bias alone"),
    "startup_time": ("bias reference settling", "after the ramp, within 2 %, beta_bias alone"),
    "tail_headroom": ("gain-stage tail voltage", "no input"),
    "power": ("power", "no input, tt"),
    "mismatch_yield": ("mismatch yield", "share of 30 fixed-seed samples kept, ss_cold and ss_hot"),
    "model_agreement": ("model's transimpedance less the transistors'", "high gain, 20 MHz"),
    "dynamic_range_stretch": ("dynamic range", "10 % error current over rms input noise, times the gain ratio"),
    "core_converter_pole": ("converter pole, core alone", "rx_core loaded by gain_stage"),
    "supply_rejection": ("supply rejection, input-referred", "1 MHz to 1 GHz on vdd, worst, over the 20 MHz transimpedance"),
    "device_margin": ("device margin", "least Vds - Vdsat of the saturated devices, no input"),
    "model_bandwidth": ("model's bandwidth less the transistors'", "high gain, in % of the transistors'"),
    "mode_change": ("gain change, into 2 mV", "gain_hi toggled each way while idle, worse edge"),
    "mode_change_glitch": ("gain change, into 10 mV", "gain_hi toggled each way while idle, worse edge"),
    "channel_startup": ("channel start-up", "supply ramps of 1 and 10 us, from 1.62 V until the outputs stay within 5 mV"),
    "tz_low_fs_cold": ("transimpedance, low gain", "20 MHz, fs, 1.62 V, -40 C"),
    "low_gain_pulse_fs_cold": ("low-gain pulse peak error", "500 uA, 4 ns, fs, 1.62 V, -40 C"),
}

# Other figures of the sign-off benches, each placed after a row
# bench, figure, parameter, conditions, unit, after
FIGURES = [
    ("pulse_hg", "peak_mv", "pulse peak", "20 uA, 4 ns pulse", "mV", "pulse_width"),
    ("pulse_hg", "overshoot_pct", "pulse overshoot", "20 uA, 4 ns, over the level at 9 ns", "%", "pulse_width"),
    ("pulse_hg", "undershoot_mv", "pulse undershoot", "20 uA, 4 ns, below idle after the pulse", "mV", "pulse_width"),
    ("ac", "bw_lg_mhz", "bandwidth, low gain", "upper -3 dB point against 20 MHz", "MHz", "gain_step"),
    ("ac", "gain_stage_hg", "gain stage, high gain", "20 MHz", "", "converter_pole"),
    ("ac", "gain_stage_lg", "gain stage, low gain", "20 MHz", "", "converter_pole"),
    ("ac", "follower_gain", "followers", "20 MHz", "", "converter_pole"),
    ("model", "follower_pole_mhz", "follower pole", "into 100 fF", "MHz", "converter_pole"),
    ("op", "out_cm_v", "output common-mode level", "no input, outp and outn", "V", "device_margin"),
    ("psrr", "ripple_equal_noise_mv", "ripple equal to the input noise", "amplitude on vdd at the worst frequency", "mV",
     "supply_rejection"),
]

# Characterisation benches run by the make targets
# bench: make target, and columns of heading, figure, unit and decimals
CHARACTERISED = {
    "idle": ("idle", [
        ("iin", "iin_v", "V", 3),
        ("tia", "tia_v", "V", 3),
        ("vcm", "vcm_v", "V", 3),
        ("output common mode", "out_cm_v", "V", 3),
        ("supply current", "supply_ma", "mA", 2),
    ]),
    "lg_range": ("lg-range", [
        ("largest current within 15 %", "lg_range_ua", "uA", 0),
    ]),
    "overload": ("overload", [
        ("recovery", "recovery_ns", "ns", 0),
        ("output peak", "peak_mv", "mV", 0),
        ("undershoot", "undershoot_mv", "mV", 0),
        ("tia excursion", "tia_excursion_mv", "mV", 0),
        ("inp - inn at 300 ns", "converter_300ns_mv", "mV", 1),
        ("output at 300 ns", "output_300ns_mv", "mV", 1),
    ]),
    "schematic_noise": ("schematic-noise", [
        ("input-referred noise, schematic", "in_rms_na", "nA rms", 1),
    ]),
}


# Corner tables of sign-off benches, read from the bench logs of the channel's sign-off
# marker: bench, and columns of heading, figure, unit, decimals and whether the sign is shown
BENCH_TABLES = {
    "channel-startup": ("channel_startup", [
        ("1 us ramp, common mode", "ramp_1us_cm_us", "us", 2, False),
        ("1 us ramp, differential", "ramp_1us_diff_us", "us", 2, False),
        ("10 us ramp, common mode", "ramp_10us_cm_us", "us", 2, False),
        ("10 us ramp, differential", "ramp_10us_diff_us", "us", 2, False),
        ("start-up time", "startup_us", "us", 2, False),
    ]),
    "mode-change": ("mode_change", [
        ("to low gain, glitch", "to_low_glitch_mv", "mV", 0, True),
        ("to low gain, into 10 mV", "to_low_10mv_ns", "ns", 2, False),
        ("to low gain, into 2 mV", "to_low_2mv_us", "us", 4, False),
        ("to high gain, glitch", "to_high_glitch_mv", "mV", 0, True),
        ("to high gain, into 10 mV", "to_high_10mv_ns", "ns", 2, False),
        ("to high gain, into 2 mV", "to_high_2mv_us", "us", 4, False),
    ]),
}


class RenderError(Exception):
    pass


def significant(value, digits=4):
    """Format a value to a number of significant digits, with thousands grouped."""
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:,.{decimals}f}"


def fixed(value, decimals, signed=False):
    return f"{value:{'+' if signed else ''},.{decimals}f}"


def unit_text(unit):
    return UNITS.get(unit, unit)


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RenderError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RenderError(f"{path} is not TOML: {error}") from None


def read_config(root, config):
    """Return a configuration with its included files merged in, lists joined."""
    settings = read_toml(root / config)
    includes = settings.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in read_config(root, include).items():
            if isinstance(value, list):
                settings[key] = value + settings.get(key, [])
            else:
                settings.setdefault(key, value)
    return settings


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise RenderError(f"{where}: {value!r} is not a number")
    try:
        return rundata.number(str(value), where)
    except rundata.RunDataError as error:
        raise RenderError(str(error)) from None


def close(first, second, tolerance=1e-5):
    return abs(first - second) <= tolerance * max(abs(first), abs(second), 1e-30)


class SignoffRun:
    """Rows and bench logs of one signoff run"""

    def __init__(self, root, config, folder=None):
        self.root = Path(root)
        self.config = config
        settings = read_config(self.root, config)
        self.name = settings.get("name", Path(config).stem)
        self.folder = Path(folder) if folder else self.root / "build/signoff" / self.name
        self.corners = [corner["name"] for corner in settings.get("corner", [])]
        self.benches = {bench["name"]: bench for bench in settings.get("bench", [])}
        specs = {spec["name"]: spec for spec in settings.get("spec", [])}
        own = {spec.get("name") for spec in read_toml(self.root / config).get("spec", [])}

        # read the report
        path = self.folder / "report.json"
        print(f"reading {path}")
        try:
            report = json.loads(path.read_text())
        except OSError:
            raise RenderError(f"no report at {path}; run signoff run {config}") from None
        except json.JSONDecodeError as error:
            raise RenderError(f"{path} is not JSON: {error}") from None
        try:
            self.verdict = str(report["verdict"])
            figures = dict(report["figures"])
            spec_check = report["checks"]["spec"]
            items = {item["name"]: item["text"] for item in spec_check["items"]}
            notes = list(spec_check["notes"])
        except (KeyError, TypeError, ValueError) as error:
            raise RenderError(f"{path} lacks the verdict, figures or spec check ({error})") from None
        for note in notes:
            match = STRETCH_NOTE.match(str(note))
            if match:
                items[match["name"]] = match["text"]
        self.figures = {key: number(value, f"{path}: {key}") for key, value in figures.items()}

        # read every row's worst, limit and corner values
        values = self.read_values()
        self.rows = []
        for key, worst in self.figures.items():
            if not key.startswith("spec."):
                continue
            name = key[len("spec."):]
            if name not in items:
                raise RenderError(f"{path} gives figure {key} but no text for row {name}")
            if name not in specs:
                raise RenderError(f"row {name} of {path} is not in {config}")
            match = ROW_TEXT.match(str(items[name]))
            if not match:
                raise RenderError(f"{path}: row {name} reads '{items[name]}', which is not a row's text")
            if not close(number(match["value"], f"{path}: row {name}"), worst):
                raise RenderError(f"{path}: row {name} gives {worst} as its figure and {match['value']} in its text")
            if name not in values:
                raise RenderError(f"{self.folder}/spec/values.csv has no value of row {name}")
            if not any(close(value, worst, 1e-9) for value in values[name]["values"].values()):
                raise RenderError(f"{self.folder}/spec/values.csv does not hold row {name}'s figure {worst}, "
                                  "so it is not from the same run as the report")
            spec = specs[name]
            self.rows.append({
                "name": name,
                "figure": spec["figure"],
                "about": spec.get("about", name),
                "stretch": bool(spec.get("stretch", False)),
                "own": name in own,
                "samples": spec.get("samples", 0),
                "worst": worst,
                "limit": match["limit"],
                "where": match["where"],
                "unit": values[name]["unit"],
                "values": values[name]["values"],
            })
        missing = [name for name in specs if f"spec.{name}" not in self.figures]
        if missing:
            raise RenderError(f"{path} gives no figure for row {', '.join(missing)} of {config}")

    def read_values(self):
        path = self.folder / "spec/values.csv"
        try:
            with open(path, newline="") as handle:
                records = list(csv.DictReader(handle))
        except OSError:
            raise RenderError(f"no values at {path}; run signoff run {self.config}") from None
        values = {}
        for count, record in enumerate(records, 2):
            if None in record or any(record.get(key) is None for key in ("row", "where", "value", "unit")):
                raise RenderError(f"{path}:{count} is not a row of row, where, value, unit")
            row = values.setdefault(record["row"], {"unit": record["unit"], "values": {}})
            row["values"][record["where"]] = number(record["value"], f"{path}:{count}")
        return values

    def source(self, bench):
        """Tell which netlist a bench ran on: extracted core, schematic, or model for a command."""
        if bench not in self.benches:
            raise RenderError(f"bench {bench} is not in {self.config}")
        if "command" in self.benches[bench]:
            return "model"
        folders = sorted(path for path in (self.folder / "spec" / bench).glob("*") if path.is_dir())
        if not folders:
            raise RenderError(f"no run folder of bench {bench} in {self.folder}/spec")
        try:
            kinds = {rundata.is_extracted(folder) for folder in folders}
        except rundata.RunDataError as error:
            raise RenderError(str(error)) from None
        if len(kinds) > 1:
            raise RenderError(f"bench {bench} ran on the extraction at some corners and not at others")
        return "extracted core" if kinds.pop() else "schematic"

    def bench_figure(self, bench, corner, figure):
        folder = self.folder / "spec" / bench / corner
        log = folder / ("command.log" if "command" in self.benches.get(bench, {}) else "run.log")
        try:
            return rundata.read_figures(log, [figure])[figure]
        except rundata.RunDataError as error:
            raise RenderError(str(error)) from None

    def samples(self, bench, names):
        """Return each sampled corner's figures, one list a figure."""
        corners = {}
        for folder in sorted((self.folder / "spec" / bench).glob("*_sample_*")):
            match = SAMPLE_FOLDER.match(folder.name)
            if not match:
                continue
            try:
                figures = rundata.read_figures(folder / "run.log", names)
            except rundata.RunDataError as error:
                raise RenderError(str(error)) from None
            corner = corners.setdefault(match["corner"], {name: [] for name in names})
            for name in names:
                corner[name].append(figures[name])
        if not corners:
            raise RenderError(f"no sample of bench {bench} in {self.folder}/spec")
        return corners

    def line(self, what="report"):
        return f"the {what} of `signoff run {self.config}` (SIGNOFF {self.verdict})"


class Characterisation:
    """Figures that one make target printed for every corner"""

    def __init__(self, path, bench, corners):
        self.bench = bench
        self.target, self.columns = CHARACTERISED[bench]
        path = Path(path)
        print(f"reading {path}")
        try:
            text = path.read_text()
        except OSError:
            raise RenderError(f"no output at {path}; run make {self.target}") from None
        figures, trouble = bench_table.parse(text, bench)
        if trouble:
            corner, rest = next(iter(trouble.items()))
            raise RenderError(f"{path}: {bench} at {corner} printed '{rest}'")

        # insist on every corner and figure
        self.values = {}
        for corner in corners:
            if corner not in figures:
                raise RenderError(f"{path} has no figures at {corner}; run make {self.target}")
            self.values[corner] = {}
            for _, figure, _, _ in self.columns:
                if figure not in figures[corner]:
                    raise RenderError(f"{path} has no {figure} at {corner}")
                self.values[corner][figure] = number(figures[corner][figure], f"{path}: {figure} at {corner}")

        # tell the netlist from what signoff sim says it kept as schematic
        kept = re.findall(r"^Not a sign-off\. Schematic of ([^;]*);", text, re.MULTILINE)
        if len(kept) < len(corners):
            raise RenderError(f"{path} does not say which cells ran as schematics at every corner")
        if any("rx_core" in cells for cells in kept):
            self.source = "schematic"
        else:
            self.source = "extracted core"

    def render(self, corners, commit):
        headings = ["corner"] + [f"{heading} ({unit})" for heading, _, unit, _ in self.columns]
        rows = [[corner] + [fixed(self.values[corner][figure], decimals) for _, figure, _, decimals in self.columns]
                for corner in corners]
        return table(headings, rows) + ["", generated(f"the output of `make {self.target}` ({CHARACTERISATION}, "
                                                      f"{self.source})", commit)]


def generated(what, commit):
    return f"_Generated by {SCRIPT} from {what} at commit {commit}._"


def spread(values, corners):
    """Return min, typ at tt and max of a row's values, blank where the row has too few."""
    numbers = list(values.values())
    typ = significant(values["tt"]) if "tt" in values else ""
    if len(numbers) < 2:
        return "", typ, ""
    return significant(min(numbers)), typ, significant(max(numbers))


def row_words(row):
    return ROWS.get(row["name"], (row["about"], ""))


def shown_rows(run):
    """Keep one row a figure, the one with most values, so a stretch or typical-only copy is not repeated."""
    shown = []
    for row in run.rows:
        twin = next((other for other in shown
                     if other["figure"] == row["figure"] and other["samples"] == row["samples"]), None)
        if twin is None:
            shown.append(row)
        elif len(row["values"]) > len(twin["values"]):
            shown[shown.index(twin)] = row
    return shown


def offset_sigmas(run):
    """Return the sample sigma of the output offset at each mismatch corner."""
    sigmas = {}
    for corner, figures in run.samples("mismatch", ["offset_mv"]).items():
        if len(figures["offset_mv"]) < 2:
            raise RenderError(f"mismatch at {corner} has fewer than two samples")
        sigmas[corner] = statistics.stdev(figures["offset_mv"])
    return sigmas


def characteristics(run, commit, figures=FIGURES):
    """Electrical characteristics: every row of the report, then the benches' other figures."""
    for name in {row["name"] for row in run.rows} - set(ROWS):
        print(f"note: row {name} has no words in {SCRIPT}, so its about text is printed")
    lines = []
    extras = {}
    for bench, figure, parameter, conditions, unit, after in figures:
        values = {corner: run.bench_figure(bench, corner, figure) for corner in run.corners}
        extras.setdefault(after, []).append(
            [parameter, conditions, *spread(values, run.corners), unit, run.source(bench)])
    for row in shown_rows(run):
        parameter, conditions = row_words(row)
        bench = row["figure"].split(".")[0]
        lines.append([parameter, conditions, *spread(row["values"], run.corners), unit_text(row["unit"]),
                      run.source(bench)])
        lines += extras.pop(row["name"], [])
        if row["name"] == "mismatch_yield":
            sigmas = offset_sigmas(run)
            lines.append(["output offset sigma", "30 fixed-seed samples, " + " and ".join(sigmas),
                          significant(min(sigmas.values())), "", significant(max(sigmas.values())), "mV",
                          run.source("mismatch")])
    if extras:
        raise RenderError(f"figures placed after rows that the report lacks: {', '.join(extras)}")
    headings = ["parameter", "conditions", "min", "typ", "max", "unit", "source"]
    return table(headings, lines) + ["", generated(run.line("report and bench logs"), commit)]


def results(runs, commit):
    """Sign-off rows of every run with their limit, typical and worst value, for the README."""
    lines = []
    for run in runs:
        for row in run.rows:
            parameter, conditions = row_words(row)
            words = f"{parameter}, {conditions}" if conditions else parameter
            unit = unit_text(row["unit"])
            limit = f"{row['limit']} {unit}".strip()
            limit += " (stretch)" if row["stretch"] else ""
            limit += " (project goal)" if row["own"] else ""
            typ = f"{significant(row['values']['tt'])} {unit}".strip() if "tt" in row["values"] else ""
            worst = f"{significant(row['worst'])} {unit}".strip()
            lines.append([words, limit, run.source(row["figure"].split(".")[0]), typ,
                          f"{worst}, {row['where']}"])
    sources = " and ".join(run.line() for run in runs)
    return table(["figure", "limit", "source", "tt", "worst, corner"], lines) + ["", generated(sources, commit)]


def readme_results(channel, core, commit, others=()):
    """Rows of the channel, of the drawn core and of any other sign-off in one table, with the core's area."""
    lines = results([channel, core, *others], commit)
    if "rx_core.area_um2" not in core.figures:
        raise RenderError(f"{core.folder}/report.json gives no rx_core.area_um2")
    area = f"The drawn core's area is {core.figures['rx_core.area_um2']:,.0f} um2."
    return lines[:-1] + [area, ""] + lines[-1:]


def mismatch(run, commit):
    samples = run.samples("mismatch", ["ok", "tz_dbohm", "offset_mv"])
    sigmas = offset_sigmas(run)
    lines = []
    for corner, figures in samples.items():
        kept = sum(1 for ok in figures["ok"] if ok == 1)
        model = run.bench_figure("model", corner, "offset_sigma_mv")
        lines.append([corner, f"{kept} of {len(figures['ok'])}", f"{min(figures['tz_dbohm']):.2f}",
                      f"{max(abs(offset) for offset in figures['offset_mv']):.2f}", f"{sigmas[corner]:.2f}",
                      f"{model:.2f}"])
    headings = ["corner", "samples kept", "lowest transimpedance (dBOhm)", "largest offset (mV)",
                "offset sigma (mV)", "model's offset sigma (mV)"]
    return table(headings, lines) + ["", generated(run.line("bench logs"), commit)]


def largest(differences):
    """Return the corner and value of the largest difference by magnitude."""
    corner = max(differences, key=lambda name: abs(differences[name]))
    return corner, differences[corner]


def model(run, commit):
    lines = []
    tz_error, bw_error, stage_error = {}, {}, {}
    for corner in run.corners:
        figure = lambda name: run.bench_figure("model", corner, name)
        tz_error[corner] = figure("tz_error_db")
        bw_error[corner] = figure("bw_error_pct")
        stage_error[corner] = figure("stage_bw_error_pct")
        lines.append([corner, f"{figure('tz_hg_dbohm'):.3f}", f"{figure('channel_tz_hg_dbohm'):.3f}",
                      fixed(tz_error[corner], 3, True), fixed(figure("tz_lg_error_db"), 3, True),
                      f"{figure('bw_hg_mhz'):.1f}", f"{figure('channel_bw_hg_mhz'):.1f}", fixed(bw_error[corner], 2, True),
                      f"{figure('stage_bw_mhz'):.1f}", f"{figure('core_bw_mhz'):.1f}",
                      f"{figure('gm12_rf_eff_lg'):.2f}"])
    headings = ["corner", "model Tz (dBOhm)", "transistors (dBOhm)", "error (dB)", "low-gain error (dB)",
                "model bandwidth (MHz)", "transistors (MHz)", "bandwidth error (%)", "input stage, model (MHz)",
                "core, transistors (MHz)", "(gm1 + gm2) Rf_eff, low gain"]
    summary = ("Over the corners the model's largest difference from the transistors is "
               "{1:+.3f} dB of transimpedance at {0}, ".format(*largest(tz_error)) +
               "{1:+.2f} % of channel bandwidth at {0} ".format(*largest(bw_error)) +
               "and {1:+.2f} % of the input stage's own bandwidth at {0}.".format(*largest(stage_error)))
    return table(headings, lines) + ["", summary, "", generated(run.line("bench logs"), commit)]


def margins(run, commit):
    lines = []
    for corner in run.corners:
        folder = run.folder / "spec" / "op" / corner
        try:
            post = rundata.read_figures(folder / "post.log", ["margin_mv", "swing_mv"])
            text = (folder / "post.log").read_text()
        except (rundata.RunDataError, OSError) as error:
            raise RenderError(f"op at {corner}: {error}") from None
        least = re.search(r"^least margin: \S+ \((?P<block>\S+) (?P<device>\S+), (?P<role>[^)]+)\)$", text, re.MULTILINE)
        if not least:
            raise RenderError(f"{folder}/post.log names no least device")
        lines.append([corner, f"{post['margin_mv']:.1f}", f"{least['device']} ({least['block']}, {least['role']})",
                      f"{run.bench_figure('op', corner, 'out_cm_v'):.3f}", f"{post['swing_mv']:.0f}"])
    headings = ["corner", "least margin (mV)", "device", "output common mode (V)", "differential swing (mV)"]
    return table(headings, lines) + ["", generated(run.line("bench logs"), commit)]


def supply(run, commit):
    columns = [("1 MHz", "psrr_in_1mhz_ua_per_v", 1), ("10 MHz", "psrr_in_10mhz_ua_per_v", 1),
               ("100 MHz", "psrr_in_100mhz_ua_per_v", 1), ("1 GHz", "psrr_in_1ghz_ua_per_v", 1),
               ("worst", "psrr_in_worst_ua_per_v", 1), ("at (MHz)", "psrr_worst_mhz", 0),
               ("tia/vdd, 1 MHz", "tia_supply_1mhz", 3), ("tia/vdd, 500 MHz", "tia_supply_500mhz", 3),
               ("ripple equal to the noise (mV)", "ripple_equal_noise_mv", 2)]
    lines = []
    for corner in run.corners:
        lines.append([corner] + [f"{run.bench_figure('psrr', corner, figure):.{decimals}f}"
                                 for _, figure, decimals in columns])
    headings = ["corner"] + [heading if "(" in heading or "/" in heading else f"{heading} (uA/V)"
                             for heading, _, _ in columns]
    return table(headings, lines) + ["", generated(run.line("bench logs"), commit)]


def filter_cost(run, commit):
    """What Mp1's rail filter costs at each corner, from the op, model, loop and pulse_hg benches."""
    lines = []
    for corner in run.corners:
        drop = run.bench_figure("op", corner, "rail_drop_mv")
        resistance = run.bench_figure("model", corner, "rail_hg_ohm")
        gm1 = run.bench_figure("model", corner, "gm1_ms")
        gm1_rail = run.bench_figure("model", corner, "gm1_rail_ms")
        if resistance <= 0 or gm1 <= 0:
            raise RenderError(f"model at {corner} gives a rail of {resistance} ohm and gm1 of {gm1} mS")
        lines.append([corner, f"{drop:.0f}", f"{resistance:.1f}", f"{drop / resistance:.2f}", f"{gm1:.2f}",
                      f"{gm1_rail:.2f}", fixed(100 * (gm1_rail / gm1 - 1), 0, True),
                      f"{run.bench_figure('loop', corner, 'pm_hg_deg'):.1f}",
                      f"{run.bench_figure('pulse_hg', corner, 'overshoot_pct'):.1f}",
                      f"{run.bench_figure('pulse_hg', corner, 'undershoot_mv'):.1f}"])
    headings = ["corner", "rail drop (mV)", "filter resistance (ohm)", "Mp1 current (mA)", "gm1 (mS)",
                "gm1 through the rail (mS)", "change (%)", "phase margin, high gain (deg)",
                "20 uA pulse overshoot (%)", "undershoot (mV)"]
    return table(headings, lines) + ["", generated(run.line("bench logs"), commit)]


def dynamic_range(run, commit):
    lines = []
    for corner in run.corners:
        figure = lambda name: run.bench_figure("model", corner, name)
        lines.append([corner, f"{figure('current_10pct_ua'):.1f}", f"{figure('in_rms_na'):.1f}",
                      f"{figure('gain_ratio_db'):.2f}", f"{figure('dynamic_range'):,.0f}"])
    headings = ["corner", "current at 10 % error, model (uA)", "rms input noise, model (nA)",
                "gain ratio, transistors (dB)", "dynamic range"]
    return table(headings, lines) + ["", generated(run.line("bench logs"), commit)]


def bench_corners(run, marker, commit):
    """One row a corner of the figures that a sign-off bench printed."""
    bench, columns = BENCH_TABLES[marker]
    lines = []
    for corner in run.corners:
        lines.append([corner] + [fixed(run.bench_figure(bench, corner, figure), decimals, signed)
                                 for _, figure, _, decimals, signed in columns])
    headings = ["corner"] + [f"{heading} ({unit})" for heading, _, unit, _, _ in columns]
    what = f"the bench logs of `signoff run {run.config}` (SIGNOFF {run.verdict}, {run.source(bench)})"
    return table(headings, lines) + ["", generated(what, commit)]


def linearity(root, run, commit):
    lines = []
    for corner in run.corners:
        folder = Path(root) / LINEARITY / corner
        try:
            figures = rundata.read_figures(folder / "run.log", ["current_10pct_ua", "peak_error_20ua_pct"])
            steps = rundata.read_table(folder / "linearity.dat", ["current_a", "peak_v", "ideal_v", "peak_error_pct"], 10)
            extracted = rundata.is_extracted(folder)
        except rundata.RunDataError as error:
            raise RenderError(f"{error}; run make linearity") from None
        if not extracted:
            raise RenderError(f"the linearity run at {corner} took the core's schematic")
        model_current = run.bench_figure("model", corner, "current_10pct_ua")
        error = 100 * (model_current / figures["current_10pct_ua"] - 1)
        lines.append([corner, f"{figures['current_10pct_ua']:.1f}", f"{model_current:.1f}", fixed(error, 1, True),
                      fixed(figures["peak_error_20ua_pct"], 2, True), f"{max(steps['peak_v']) * 1e3:.0f}"])
    headings = ["corner", "current at -10 %, extracted core (uA)", "model (uA)", "model error (%)",
                "peak error at 20 uA (%)", "largest peak up to 2 mA (mV)"]
    return table(headings, lines) + ["", generated("the runs of `make linearity` and the model's bench logs "
                                                  f"of `signoff run {run.config}`", commit)]


# What the integrator joins each pin of the drawn core to
CONNECTIONS = {
    "iin": "photodiode cathode",
    "tia": "fb, outside the core; you must make this join",
    "fb": "tia, outside the core; you must make this join",
    "inp": "gain stage, inp",
    "inn": "gain stage, inn",
    "gain_hi": "gain pin, shared with the gain stage",
    "vbp": "beta_bias, vbp",
    "vcm": "beta_bias, vcm",
    "vdd": "supply, abutting rail",
    "vss": "ground, abutting rail",
}


def pins(root, commit):
    path = Path(root) / LAYOUT
    print(f"reading {path}")
    try:
        name, boundary, rows = pin_table.pin_rows(path)
    except (OSError, pin_table.PinError, struct.error, UnicodeDecodeError, KeyError, IndexError) as error:
        raise RenderError(f"cannot read the pins of {path} ({error}); run make layout") from None
    missing = [row[0] for row in rows if row[0] not in CONNECTIONS]
    if missing:
        raise RenderError(f"no connection is given for the pins {', '.join(missing)} in {SCRIPT}")
    lines = pin_table.table(LAYOUT, name, boundary, rows).rstrip("\n").split("\n")
    body = [lines[2] + " connect to |", lines[3] + "---|"]
    body += [f"{line} {CONNECTIONS[row[0]]} |" for line, row in zip(lines[4:], rows)]
    return body + ["", lines[0].replace("Generated by scripts/pin_table.py", "_Generated by scripts/render_results.py "
                                         "with scripts/pin_table.py", 1) + f" Commit {commit}._"]


def commit_name(root):
    """Return the short commit, with +changes when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RenderError(f"cannot read the commit: {error}") from None
    return head + ("+changes" if status.strip() else "")


def blocks(root, commit):
    """Map each marker name to the lines that render it, loading each run once and only when asked."""
    runs = {}

    def run(config):
        if config not in runs:
            runs[config] = SignoffRun(root, config)
        return runs[config]

    named = {
        "channel-results": lambda: readme_results(run(CHANNEL), run(CORE), commit, [run(MENDED)]),
        "characteristics": lambda: characteristics(run(CHANNEL), commit),
        "mismatch": lambda: mismatch(run(CHANNEL), commit),
        "model": lambda: model(run(CHANNEL), commit),
        "dynamic-range": lambda: dynamic_range(run(CHANNEL), commit),
        "margins": lambda: margins(run(CHANNEL), commit),
        "pins": lambda: pins(root, commit),
        "supply-rejection": lambda: supply(run(CHANNEL), commit),
        "filter-cost": lambda: filter_cost(run(CHANNEL), commit),
        "linearity": lambda: linearity(root, run(CHANNEL), commit),
    }
    for marker in BENCH_TABLES:
        named[marker] = lambda marker=marker: bench_corners(run(CHANNEL), marker, commit)
    for bench in CHARACTERISED:
        named[bench.replace("_", "-")] = (
            lambda bench=bench: Characterisation(root / RESULTS / f"{bench}.txt", bench, run(CHANNEL).corners)
            .render(run(CHANNEL).corners, commit))
    return named


def render_document(text, named, where="document"):
    """Replace the lines between each pair of markers with its rendering, and return the text and the names."""
    lines = text.split("\n")
    output, names = [], []
    index = 0
    while index < len(lines):
        line = lines[index]
        if END.match(line):
            raise RenderError(f"{where}:{index + 1}: end marker with no begin marker")
        begin = BEGIN.match(line)
        if not begin:
            output.append(line)
            index += 1
            continue
        name = begin["name"]
        end = next((position for position in range(index + 1, len(lines)) if END.match(lines[position])), None)
        if end is None or END.match(lines[end])["name"] != name:
            raise RenderError(f"{where}:{index + 1}: marker {name} has no end marker of its own")
        if name not in named:
            raise RenderError(f"{where}:{index + 1}: no table is named {name}")
        output += [line, ""] + named[name]() + ["", lines[end]]
        names.append(name)
        index = end + 1
    return "\n".join(output), names


def characterisation_targets(names):
    """Return the make targets whose output the named tables are rendered from."""
    targets = {bench.replace("_", "-"): target for bench, (target, _) in CHARACTERISED.items()}
    targets["linearity"] = "linearity"
    return [targets[name] for name in names if name in targets]


def read_document(path):
    try:
        return path.read_text()
    except OSError as error:
        raise RenderError(f"cannot read {path}: {error.strerror}") from None


def check(root, documents, named, out=CHECKED):
    """Render each document into a copy under out, and return every difference from the committed tables."""
    differences = []
    for document in documents:
        committed = read_document(root / document)
        text, names = render_document(committed, named, document)
        if not names:
            raise RenderError(f"{document} has no results markers")
        copy = root / out / document
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(text)
        print(f"rendered {', '.join(names)} of {document} into {copy.relative_to(root)}")
        differences += compare_tables.compare_documents(committed, text, document)
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the results tables of the datasheet and the README.")
    parser.add_argument("--root", type=Path, default=ROOT, help="project folder")
    parser.add_argument("--commit", help="commit to name, in place of the work tree's")
    parser.add_argument("--check", action="store_true",
                        help=f"render into {CHECKED} and compare with the committed tables, writing no document")
    parser.add_argument("--targets", action="store_true",
                        help="print the characterisation targets that the documents' tables are rendered from")
    parser.add_argument("documents", nargs="*", default=DOCUMENTS, help="documents to render, under the root")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()

    try:
        # list the targets without rendering
        if arguments.targets:
            names = []
            for document in arguments.documents:
                names += compare_tables.marker_blocks(read_document(root / document), document)
            print("\n".join(characterisation_targets(names)))
            return 0

        # compare the committed tables with a rendering of their own
        commit = arguments.commit or commit_name(root)
        named = blocks(root, commit)
        if arguments.check:
            differences = check(root, arguments.documents, named)
            for difference in differences:
                print(f"differs: {difference}")
            if differences:
                print(f"docs-check: {len(differences)} differences between the committed tables and their rendering; "
                      "run make docs and commit the documents")
                return 1
            print("docs-check: every committed table agrees with its rendering")
            return 0

        # render every document before writing any
        rendered = {}
        for document in arguments.documents:
            path = root / document
            rendered[path], names = render_document(read_document(path), named, document)
            if not names:
                raise RenderError(f"{document} has no results markers")
            print(f"rendered {', '.join(names)} in {document}")
    except (RenderError, compare_tables.CompareError) as error:
        print(f"render_results: error: {error}", file=sys.stderr)
        return 1

    # write the documents that changed
    for path, text in rendered.items():
        if path.read_text() != text:
            path.write_text(text)
            print(f"wrote {path.relative_to(root)}")
        else:
            print(f"{path.relative_to(root)} is unchanged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
