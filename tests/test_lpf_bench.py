# ==============================================================================
# test_lpf_bench.py  block bench corner file, log figures and netlists
# ==============================================================================
import json
import math
import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from coast_sizer import design, kit, spice
from coast_sizer.cells import lpf, lpf_bench, lpf_post
from coast_sizer.design import DesignError

import ideal_deck
from conftest import CASES, ROOT

NUMBER  = spice.NUMBER
CHOICE  = re.compile(rf"abs\(vdd-({NUMBER})\) < ({NUMBER}) \? ({NUMBER}) : (.*)")
CODES   = {"tt": 13, "ss": 2, "ff": 28}
SOURCES = "signoff/lpf.limits.toml with the netlists of cells/"


@pytest.fixture(scope="module")
def sized():
    return design.load(ROOT / "design/lpf.json")


@pytest.fixture(scope="module")
def corners():
    return kit.corners(ROOT / kit.LIMITS)


def _stand_in(case):
    path = CASES / case
    return SimpleNamespace(path=path, filter=json.loads(path.read_text())["filter"])


def _predicted(code):
    return SimpleNamespace(path=Path("design/lpf.json"), filter={"predicted": {"tt": {"code": code}}})


def _supplies(**supplies):
    return {name: SimpleNamespace(vdd=vdd) for name, vdd in supplies.items()}


def _evaluate(expression, vdd):
    """The value of a by_supply expression at one supply, read as ngspice reads its ternary."""
    text = expression.removeprefix("{").removesuffix("}")
    while match := CHOICE.fullmatch(text):
        if abs(vdd - float(match.group(1))) < float(match.group(2)):
            return float(match.group(3))
        text = match.group(4)
    return float(text)


def _nodesets(names):
    return {name: {net: 0.5 + 0.001 * k + 0.1 * n for k, net in enumerate(lpf_bench.nodeset_nets())}
            for n, name in enumerate(names)}


def _echo(name, vector):
    return [f"let {name} = {vector}", f'echo "{name} = $&{name}"']


def _folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------
def test_design_file_codes_are_integers(sized):
    codes = {name: lpf_bench.trim_code(sized, name) for name in CODES}
    assert codes == CODES
    assert all(type(code) is int for code in codes.values())


@pytest.mark.parametrize("corner, code", [("tt", 13), ("zero", 0), ("limit", 31)])
def test_codes_of_the_array_range_pass(corner, code):
    value = lpf_bench.trim_code(_stand_in("lpf_bench_codes.json"), corner)
    assert value == code and type(value) is int


@pytest.mark.parametrize("corner, message", [
    ("past",     "is not a code from 0 to 31: 32"),
    ("negative", "is not a code from 0 to 31: -1"),
    ("half",     "is not a code from 0 to 31: 13.5"),
    ("text",     "is not a number: '13'"),
    ("flag",     "is not a number: True"),
    ("empty",    "is not a number: None"),
    ("no_code",  "is missing"),
    ("garbled",  "is missing"),
    ("ff",       "is missing"),
])
def test_bad_codes_fail(corner, message):
    with pytest.raises(DesignError, match=re.escape(f"lpf_bench_codes.json: filter.predicted.{corner}.code {message}")):
        lpf_bench.trim_code(_stand_in("lpf_bench_codes.json"), corner)


@pytest.mark.parametrize("code", [math.nan, math.inf])
def test_codes_that_are_not_finite_fail(code):
    with pytest.raises(DesignError, match="not a number"):
        lpf_bench.trim_code(_predicted(code), "tt")


def test_design_without_predicted_figures_fails():
    with pytest.raises(DesignError, match=re.escape("filter.predicted.tt.code is missing")):
        lpf_bench.trim_code(_stand_in("lpf_bench_no_predicted.json"), "tt")


def test_garbled_predicted_section_fails():
    with pytest.raises(DesignError, match="filter.predicted"):
        lpf_bench.trim_code(_stand_in("lpf_bench_predicted_garbled.json"), "tt")


# ------------------------------------------------------------------------------
# Codes by supply
# ------------------------------------------------------------------------------
def test_two_corners_of_one_supply_fail():
    with pytest.raises(DesignError, match="share a supply"):
        lpf_bench.by_supply({"tt": 13, "hot": 9}, _supplies(tt=2.5, hot=2.5))


def test_two_corners_within_the_supply_tolerance_fail():
    with pytest.raises(DesignError, match="share a supply"):
        lpf_bench.by_supply({"tt": 13, "hot": 9}, _supplies(tt=2.5, hot=2.5 + 4e-7))


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_each_corner_takes_its_own_value(corners, order):
    values = {name: CODES[name] for name in order}
    expression = lpf_bench.by_supply(values, corners)
    assert {name: _evaluate(expression, corners[name].vdd) for name in order} == values
    assert _evaluate(expression, 2.45) == -1


def test_supplies_one_millivolt_apart_are_told_apart():
    expression = lpf_bench.by_supply({"tt": 13, "hot": 9}, _supplies(tt=2.5, hot=2.501))
    assert [_evaluate(expression, vdd) for vdd in (2.5, 2.501, 2.5005)] == [13, 9, -1]


def test_supply_just_past_the_tolerance_takes_no_value():
    expression = lpf_bench.by_supply({"tt": 13}, _supplies(tt=2.5))
    assert _evaluate(expression, 2.5 + 0.5 * lpf_bench.VDD_TOL) == 13
    assert _evaluate(expression, 2.5 + 2 * lpf_bench.VDD_TOL) == -1


def test_values_keep_nine_digits():
    expression = lpf_bench.by_supply({"tt": 1.23456789, "ss": -0.000123456789}, _supplies(tt=2.5, ss=2.375))
    assert _evaluate(expression, 2.5) == 1.23456789
    assert _evaluate(expression, 2.375) == -0.000123456789


def test_ngspice_reads_the_corner_file_at_each_supply(sized, corners, tmp_path):
    text = lpf_bench.corner_lines(sized, corners, _nodesets(corners), SOURCES)
    nodeset = next(line for line in text if line.startswith(".nodeset v(xdut.vbn)"))
    supplies = {**{name: corner.vdd for name, corner in corners.items()},
                "inside": 2.5 + 0.5 * lpf_bench.VDD_TOL, "past": 2.5 + 2 * lpf_bench.VDD_TOL, "other": 2.45}
    expected = {**CODES, "inside": 13, "past": -1, "other": -1}

    control = []
    for name, vdd in supplies.items():
        control += [f"alterparam vdd = {vdd!r}", "reset", "op", *_echo(f"{name}_code", "v(code)"),
                    *_echo(f"{name}_vbn", "v(vbn)")]
        control += [line for bit in range(lpf_bench.BITS) for line in _echo(f"{name}_b{bit}", f"v(b{bit})")]
    body = "\n".join([
        "* corner file codes at each supply",
        ".param vdd = 2.5",
        *[line for line in text if line.startswith(".param")],
        "VCODE code 0 {trim_code}",
        "VVBN vbn 0 " + nodeset.split(" = ", 1)[1],
        *[f"VB{bit} b{bit} 0 {{trim_b{bit}}}" for bit in range(lpf_bench.BITS)],
        ".control", *control, ".endc", ".end",
    ]) + "\n"
    expect = [f"{name}_{what}" for name in supplies for what in ("code", "vbn", "b0", "b1", "b2", "b3", "b4")]
    figures = ideal_deck.run(tmp_path / "corners", body, expect)

    assert {name: figures[f"{name}_code"] for name in supplies} == expected
    for name in corners:
        bits = sum(int(figures[f"{name}_b{bit}"]) << bit for bit in range(lpf_bench.BITS))
        assert bits == CODES[name]
        assert figures[f"{name}_vbn"] == pytest.approx(_nodesets(corners)[name]["xdut.vbn"], abs=1e-9)
    assert figures["past_vbn"] == -1


# ------------------------------------------------------------------------------
# Trim bits
# ------------------------------------------------------------------------------
def test_bits_are_five_parameters():
    assert [line.split()[1] for line in lpf_bench.bit_lines()] == [f"trim_b{bit}" for bit in range(5)]


def test_bits_of_every_code_give_back_the_code(tmp_path):
    codes = range(2**lpf_bench.BITS)
    control = ["op", *[line for bit in range(5) for line in _echo(f"start_b{bit}", f"v(b{bit})")]]
    for code in codes:
        control += [f"alterparam trim_code = {code}", "reset", "op"]
        control += [line for bit in range(5) for line in _echo(f"code{code}_b{bit}", f"v(b{bit})")]
    body = "\n".join([
        "* trim bits of every code",
        ".param trim_code = 31",
        *lpf_bench.bit_lines(),
        *[f"VB{bit} b{bit} 0 {{trim_b{bit}}}\nRB{bit} b{bit} 0 1k" for bit in range(5)],
        ".control", *control, ".endc", ".end",
    ]) + "\n"
    expect = [f"start_b{bit}" for bit in range(5)] + [f"code{code}_b{bit}" for code in codes for bit in range(5)]
    figures = ideal_deck.run(tmp_path / "bits", body, expect)

    assert [figures[f"start_b{bit}"] for bit in range(5)] == [1] * 5
    for code in codes:
        bits = [figures[f"code{code}_b{bit}"] for bit in range(5)]
        assert set(bits) <= {0, 1}
        assert sum(int(value) << bit for bit, value in enumerate(bits)) == code


# ------------------------------------------------------------------------------
# Corner file
# ------------------------------------------------------------------------------
def test_corner_file_heading(sized, corners):
    text = lpf_bench.corner_lines(sized, corners, _nodesets(corners), SOURCES)
    assert text[0].startswith("* lpf_corners.inc  ")
    assert text[1] == f"* Generated by coast-sizer corners from {sized.path.as_posix()} and {SOURCES}; do not edit."


def test_corner_file_sets_every_net_once(sized, corners):
    text = lpf_bench.corner_lines(sized, corners, _nodesets(corners), SOURCES)
    nets = [line.split()[1] for line in text if line.startswith(".nodeset")]
    assert nets == [f"v({net})" for net in lpf_bench.nodeset_nets()]
    assert len(set(nets)) == len(nets)


@pytest.mark.parametrize("missing", ["ss", "tt"])
def test_net_missing_at_one_corner_fails(sized, corners, missing):
    nodesets = _nodesets(corners)
    del nodesets[missing]["xdut.xq.xlb2.g"]
    with pytest.raises(DesignError, match=rf"no operating point of net xdut\.xq\.xlb2\.g at {missing}$"):
        lpf_bench.corner_lines(sized, corners, nodesets, SOURCES)


def test_corner_without_nodesets_fails(sized, corners):
    nodesets = _nodesets(["tt", "ff"])
    with pytest.raises(DesignError, match=r"no operating point of net xdut\.vbn at ss"):
        lpf_bench.corner_lines(sized, corners, nodesets, SOURCES)


def test_corner_without_code_fails(corners):
    with pytest.raises(DesignError, match=re.escape("filter.predicted.ss.code is missing")):
        lpf_bench.corner_lines(_stand_in("lpf_bench_codes.json"), corners, _nodesets(corners), SOURCES)


# ------------------------------------------------------------------------------
# Operating-point fallbacks
# ------------------------------------------------------------------------------
NOTES = ("Note: Starting dynamic gmin stepping", "Note: Starting true gmin stepping",
         "Note: Starting source stepping", "Note: Transient op started")


def test_clean_log_has_no_fallback():
    assert lpf_post.fallbacks((CASES / "lpf_post_fourier_log.txt").read_text()) == 0


@pytest.mark.parametrize("note", NOTES)
def test_each_note_counts_once(note):
    assert lpf_post.fallbacks(f"Initial Transient Solution\n{note}\nNo. of Data Rows : 5008\n") == 1


def test_two_notes_count_two():
    assert lpf_post.fallbacks(f"{NOTES[0]}\nWarning: Dynamic gmin stepping failed\n{NOTES[2]}\n") == 2


def test_stepping_log_counts_its_notes():
    assert lpf_post.fallbacks((CASES / "lpf_post_stepping_log.txt").read_text()) == 2


# ------------------------------------------------------------------------------
# Fourier tables
# ------------------------------------------------------------------------------
def _log(case):
    return (CASES / case).read_text()


def test_third_harmonic_of_the_real_table():
    rows = lpf_post.harmonics(_log("lpf_post_fourier_log.txt"), "v(a)")
    assert sorted(rows) == list(range(10))
    assert rows[1] == pytest.approx(0.1, rel=1e-4)
    assert lpf_post.hd3_dbc(rows) == pytest.approx(20 * math.log10(0.001 / 0.1), abs=0.1)


def test_each_vector_takes_its_own_table():
    text = _log("lpf_post_fourier_iq_log.txt")
    assert lpf_post.hd3_dbc(lpf_post.harmonics(text, "v(a)")) == pytest.approx(-40, abs=0.1)
    assert lpf_post.hd3_dbc(lpf_post.harmonics(text, "V(B)")) == pytest.approx(-20, abs=0.1)


@pytest.mark.parametrize("case, vector", [("lpf_post_fourier", "v(a)"), ("lpf_post_fourier_iq", "v(b)")])
def test_fixture_is_what_ngspice_prints(tmp_path, case, vector):
    ideal_deck.run(tmp_path / case, (CASES / f"{case}.sp").read_text(), ())
    fresh = lpf_post.harmonics((tmp_path / case / "run.log").read_text(), vector)
    assert fresh == pytest.approx(lpf_post.harmonics(_log(f"{case}_log.txt"), vector), rel=1e-4, abs=1e-12)


@pytest.mark.parametrize("case, vector, message", [
    ("lpf_post_no_table_log.txt", "v(a)", "holds 0 Fourier tables of v(a)"),
    ("lpf_post_fourier_log.txt",  "v(b)", "holds 0 Fourier tables of v(b)"),
    ("lpf_post_twice_log.txt",    "v(a)", "holds 2 Fourier tables of v(a)"),
    ("lpf_post_no_third_log.txt", "v(a)", "has no harmonic 3"),
])
def test_bad_tables_fail(case, vector, message):
    with pytest.raises(lpf_post.PostError, match=re.escape(message)):
        lpf_post.harmonics(_log(case), vector)


@pytest.mark.parametrize("first, third", [(0.0, 0.001), (math.nan, 0.001), (0.1, -1e-12), (0.1, math.nan),
                                          (0.1, math.inf)])
def test_bad_magnitudes_fail(first, third):
    with pytest.raises(lpf_post.PostError, match="fundamental"):
        lpf_post.hd3_dbc({1: first, 3: third})


def test_silent_third_harmonic_passes():
    assert lpf_post.hd3_dbc({1: 0.1, 3: 0.0}) < -500


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(lpf_post.PostError, match="run.log: ngspice failed"):
        lpf_post.log_text(_folder(tmp_path, "lpf_post_error_log.txt"))


def test_ngspice_error_is_quoted(tmp_path):
    with pytest.raises(lpf_post.PostError, match=re.escape('ngspice failed: Error: RHS "v(b)" invalid')):
        lpf_post.log_text(_folder(tmp_path, "lpf_post_error_log.txt"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(lpf_post.PostError, match="run.log does not exist"):
        lpf_post.log_text(tmp_path)


# ------------------------------------------------------------------------------
# Post-processing command
# ------------------------------------------------------------------------------
def _main(monkeypatch, folder, *argv):
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return lpf_post.main(list(argv))


def test_command_without_folder_fails(monkeypatch, capsys):
    assert _main(monkeypatch, None) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_prints_stepping(monkeypatch, capsys, tmp_path):
    assert _main(monkeypatch, _folder(tmp_path, "lpf_post_fourier_log.txt")) == 0
    assert capsys.readouterr().out.splitlines() == ["stepping = 0"]


def test_command_counts_stepping(monkeypatch, capsys, tmp_path):
    assert _main(monkeypatch, _folder(tmp_path, "lpf_post_stepping_log.txt")) == 0
    assert capsys.readouterr().out.splitlines() == ["stepping = 2"]


@pytest.mark.parametrize("vectors, expected", [(("v(a)", "v(b)"), (-40, -20)), (("v(b)", "v(a)"), (-20, -40))])
def test_command_prints_each_channel(monkeypatch, capsys, tmp_path, vectors, expected):
    assert _main(monkeypatch, _folder(tmp_path, "lpf_post_fourier_iq_log.txt"), "--fourier", *vectors) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "stepping = 0"
    figures = dict(line.split(" = ") for line in lines[1:])
    assert list(figures) == ["hd3_i_dbc", "hd3_q_dbc"]
    assert [float(value) for value in figures.values()] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("case, argv", [
    ("lpf_post_error_log.txt",    ()),
    ("lpf_post_no_third_log.txt", ("--fourier", "v(a)", "v(a)")),
    ("lpf_post_fourier_log.txt",  ("--fourier", "v(a)", "v(b)")),
])
def test_command_fails_on_a_bad_log(monkeypatch, capsys, tmp_path, case, argv):
    assert _main(monkeypatch, _folder(tmp_path, case), *argv) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("lpf_post: ")


def test_command_fails_without_log(monkeypatch, capsys, tmp_path):
    assert _main(monkeypatch, tmp_path) == 1
    assert "run.log does not exist" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Damping resistors
# ------------------------------------------------------------------------------
def test_design_file_resistors_are_positive(sized):
    sizes = {biquad: lpf.damping(sized, biquad) for biquad in ("A", "B")}
    resistors = {biquad: sized.filter["biquads"][biquad]["damping_resistor"] for biquad in ("A", "B")}
    assert sizes == {biquad: {"w_um": entry["w_um"], "l_um": entry["l_um"]} for biquad, entry in resistors.items()}
    assert all(entry["l_um"] > 0 for entry in sizes.values())


def test_short_resistor_passes():
    assert lpf.damping(_stand_in("lpf_damping.json"), "short") == {"w_um": 2.0, "l_um": 0.001}


@pytest.mark.parametrize("biquad, message", [
    ("B",              "damping_resistor is missing"),
    ("C",              "damping_resistor is missing"),
    ("text_resistor",  "damping_resistor is missing"),
    ("zero_length",    "damping_resistor: 'l_um' is not a positive number: 0"),
    ("negative_width", "damping_resistor: 'w_um' is not a positive number: -2.0"),
    ("no_length",      "damping_resistor: 'l_um' is not a positive number: None"),
    ("text_length",    "damping_resistor: 'l_um' is not a positive number: '223.5'"),
    ("flag_length",    "damping_resistor: 'l_um' is not a positive number: True"),
])
def test_bad_resistors_fail(biquad, message):
    with pytest.raises(DesignError, match=re.escape(f"lpf_damping.json: filter.biquads.{biquad}.{message}")):
        lpf.damping(_stand_in("lpf_damping.json"), biquad)


def test_resistor_length_not_a_number_fails():
    table = SimpleNamespace(path=Path("design/lpf.json"),
                            filter={"biquads": {"A": {"damping_resistor": {"w_um": 2.0, "l_um": math.nan}}}})
    with pytest.raises(DesignError, match="'l_um' is not a positive number: nan"):
        lpf.damping(table, "A")


def test_resistor_of_infinite_length_fails():
    table = SimpleNamespace(path=Path("design/lpf.json"),
                            filter={"biquads": {"A": {"damping_resistor": {"w_um": 2.0, "l_um": math.inf}}}})
    with pytest.raises(DesignError, match="'l_um' is not a positive number"):
        lpf.damping(table, "A")


def test_garbled_biquad_fails():
    with pytest.raises(DesignError, match="filter.biquads.garbled"):
        lpf.damping(_stand_in("lpf_damping.json"), "garbled")


# ------------------------------------------------------------------------------
# Channel and I/Q netlists
# ------------------------------------------------------------------------------
def _instances(text):
    return {line.split()[0]: line.split()[1:] for line in text if line.startswith("X")}


def _ports(name):
    cells = tomllib.loads((ROOT / "signoff/lpf.toml").read_text())["cell"]
    return next(cell["ports"] for cell in cells if cell["name"] == name).split()


def test_channel_gm_cells_and_signs(sized):
    lines = lpf.channel_lines(sized)
    gm = [line for line in lines if line.split()[:1] and line.split()[0] in ("XINA", "XFBA", "XINTA", "XINB", "XFBB", "XINTB")]
    assert gm == [
        "XINA INP INN A1N A1P VBN VSS gm_cell",
        "XFBA A2P A2N A1P A1N VBN VSS gm_cell",
        "XINTA A1P A1N A2N A2P VBI VSS gm_int",
        "XINB A2P A2N B1N B1P VBN VSS gm_cell",
        "XFBB OUTP OUTN B1P B1N VBN VSS gm_cell",
        "XINTB B1P B1N OUTN OUTP VBI VSS gm_int",
    ]


def test_channel_damping_and_arrays(sized):
    instances = _instances(lpf.channel_lines(sized))
    lengths = {biquad: sized.filter["biquads"][biquad]["damping_resistor"]["l_um"] for biquad in ("A", "B")}
    assert instances["XRQA"] == ["A1P", "A1N", "VSS", "rppd", "w=2u", f"l={lengths['A']:g}u"]
    assert instances["XRQB"] == ["B1P", "B1N", "VSS", "rppd", "w=2u", f"l={lengths['B']:g}u"]
    for array, pair in (("XCA1", "A1"), ("XCA2", "A2"), ("XCB1", "B1"), ("XCB2", "OUT")):
        assert instances[array][:7] == [f"{pair}P", f"{pair}N", "B0", "B1", "B2", "B3", "B4"]


def test_channel_without_damping_fails():
    with pytest.raises(DesignError, match=re.escape("filter.biquads.B.damping_resistor is missing")):
        lpf.channel_lines(_stand_in("lpf_damping.json"))


def test_iq_block_holds_two_channels_and_one_bias(sized):
    lines = lpf.iq_lines(sized)
    instances = _instances(lines)
    assert {name: nodes[-1] for name, nodes in instances.items()} == {"XI": "lpf_channel", "XQ": "lpf_channel",
                                                                       "XB": "bias"}
    assert instances["XB"][:-1] == _ports("bias")
    for channel in ("XI", "XQ"):
        pins = dict(zip(lpf.CHANNEL_PORTS.split(), instances[channel][:-1]))
        assert [pins[f"B{bit}"] for bit in range(5)] == [f"TRIM[{bit}]" for bit in range(5)]
    subckt = next(line for line in lines if line.startswith(".subckt")).split()
    assert all(pin in subckt for pin in lpf.TRIM)


def test_channel_outputs_of_each_path(sized):
    instances = _instances(lpf.iq_lines(sized))
    pins = {name: dict(zip(lpf.CHANNEL_PORTS.split(), instances[name][:-1])) for name in ("XI", "XQ")}
    assert [pins["XI"][port] for port in ("INP", "INN", "OUTP", "OUTN")] == ["INP_I", "INN_I", "OUTP_I", "OUTN_I"]
    assert [pins["XQ"][port] for port in ("INP", "INN", "OUTP", "OUTN")] == ["INP_Q", "INN_Q", "OUTP_Q", "OUTN_Q"]


@pytest.mark.parametrize("name", ["lpf_channel", "lpf_iq"])
def test_ports_are_those_of_the_signoff_file(sized, name):
    subckt = next(line for line in lpf.lines(sized, name) if line.startswith(".subckt")).split()
    assert subckt[1] == name and subckt[2:] == _ports(name)


def test_nodeset_nets_are_nets_of_the_block(sized):
    channel = lpf.channel_lines(sized)
    nets = {node.lower() for nodes in _instances(channel).values() for node in nodes}
    loads = {name.lower() for name in _instances(channel)}
    assert set(lpf_bench.CHANNEL_NETS) <= nets
    assert set(lpf_bench.LOAD_NETS) <= loads
    bias = {node.lower() for node in _instances(lpf.iq_lines(sized))["XB"]}
    assert {net.removeprefix("xdut.") for net in lpf_bench.BIAS_NETS} <= bias


def test_unknown_block_fails(sized):
    with pytest.raises(DesignError, match="no block 'lpf_single'"):
        lpf.lines(sized, "lpf_single")


# ------------------------------------------------------------------------------
# Committed corner file and block decks
# ------------------------------------------------------------------------------
DECKS   = ("op", "ac", "noise", "mc", "psrr", "vce", "hd3")
REUSERS = ("op", "noise", "mc", "psrr", "vce", "hd3")


def _deck(name):
    return (ROOT / "benches" / f"lpf_{name}.sp").read_text()


def _control(text):
    return text[text.index(".control"):text.index(".endc")]


def test_committed_corner_file_holds_the_design_file_codes(sized, corners):
    committed = (ROOT / "benches/lpf_corners.inc").read_text()
    codes = {name: lpf_bench.trim_code(sized, name) for name in corners}
    assert f".param trim_code = {lpf_bench.by_supply(codes, corners)}" in committed.splitlines()


def test_committed_corner_file_sets_every_nodeset_net():
    committed = (ROOT / "benches/lpf_corners.inc").read_text()
    nets = re.findall(r"^\.nodeset v\(([^)]+)\)", committed, re.MULTILINE)
    assert nets == lpf_bench.nodeset_nets()


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_reads_the_corner_file_and_forbids_stepping(name):
    text = _deck(name)
    assert ".include benches/lpf_corners.inc" in text.splitlines()
    control = _control(text).splitlines()
    analyses = [k for k, line in enumerate(control) if re.match(r"\s*(op|ac|noise|tran)\b", line)]
    assert analyses and control.index("optran 1 0 0 0 0 0") < analyses[0]


@pytest.mark.parametrize("name", REUSERS)
def test_benches_other_than_the_search_keep_the_corner_code(name):
    control = _control(_deck(name))
    assert "alterparam" not in control and "trim_code" not in control


@pytest.mark.parametrize("name", REUSERS)
def test_benches_other_than_the_search_refuse_a_supply_of_no_corner(name):
    text = _deck(name)
    assert "VCODE code 0 {trim_code}" in text
    assert re.search(r"if \S*code_now < 0|if v\(code\) < 0", _control(text))


@pytest.mark.parametrize("name", DECKS)
def test_every_deck_takes_the_block_from_one_file(name):
    lines = _deck(name).splitlines()
    assert ".include benches/lpf_dut.inc" in lines
    assert not any(line.startswith(("XDUT", "VT", "CL", "EP", "EN")) for line in lines)


@pytest.mark.parametrize("bit", range(lpf_bench.BITS))
def test_the_block_file_drives_each_trim_bit_from_the_code(bit):
    assert f"VT{bit}   t{bit} 0 {{vdd*trim_b{bit}}}" in (ROOT / "benches/lpf_dut.inc").read_text()
