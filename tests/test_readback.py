# ==============================================================================
# test_readback.py  read-back of the built cells and the cells file
# ==============================================================================
import dataclasses
import json
import math

import pytest

from coast_sizer import cli, design, kit, readback, spice

from conftest import CASES, ROOT, workers


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------
GM = readback.FIGURES["gm"]


def _log(case):
    return (CASES / f"readback_gm_cell_{case}_log.txt").read_text()


def test_complete_log_gives_every_figure():
    values = readback.parse((CASES / "readback_gm_cell_log.txt").read_text(), GM, "log")
    assert set(values) == set(GM)
    assert values["output_c_vss_ff"] == 207.466
    assert values["tail_current_ua"] == 25.7205


@pytest.mark.parametrize("case, message", [
    ("missing", "no figure input_c_diff_ff"),
    ("garbled", "output_c_vss_ff is not a number"),
    ("nan",     "tail_current_ua is not a number"),
    ("twice",   "hbt_base_ff was printed 2 times"),
])
def test_broken_log_fails(case, message):
    with pytest.raises(readback.ReadbackError, match=message):
        readback.parse(_log(case), GM, "log")


def test_infinite_figure_fails():
    with pytest.raises(readback.ReadbackError, match="not finite"):
        readback.parse("tail_current_ua = 1e999\n", ("tail_current_ua",), "log")


def test_run_folder_without_log_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no ngspice log"):
        spice.log_text(tmp_path)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
def test_input_devices_of_the_schematic():
    found = readback.input_devices(ROOT / "cells" / "gm_cell.spice", "gm_cell")
    assert found[0] == "xqa1"
    assert len(found) == design.load().cell("gm_cell").n


def test_cell_without_a_port_fails():
    with pytest.raises(readback.ReadbackError, match="the bench needs INP INN OUTP OUTN VBN VSS"):
        readback.input_devices(CASES / "readback_gm_cell_no_vbn.spice", "gm_cell")


def test_cell_without_an_input_device_fails():
    with pytest.raises(readback.ReadbackError, match="collector on OUTP and its base on INP"):
        readback.input_devices(CASES / "readback_gm_cell_no_input.spice", "gm_cell")


def test_node_load_without_sense_diode_fails():
    with pytest.raises(readback.ReadbackError, match="no sense diode on X"):
        readback.load_fingers(CASES / "readback_node_load_no_sense.spice", "node_load1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(readback.ReadbackError, match="no complete subcircuit gm_int"):
        readback.input_devices(ROOT / "cells" / "gm_cell.spice", "gm_int")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(readback.ReadbackError, match="gm_cell.spice of gm_cell does not exist"):
        readback.netlist_paths(tmp_path)


def test_finger_lists_of_the_schematic():
    fingers = readback.load_fingers(ROOT / "cells" / "node_load2.spice", "node_load2")
    names = {key: [instance for instance, _ in chosen] for key, chosen in fingers["lists"].items()}
    assert names == {"load_p": ["xmlp"], "replica": ["xmr"], "pair": ["xm1"], "sense": ["xms"]}
    assert fingers["gate"] == "g"


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
def _with_cmfb(table, cmfb):
    loads = {}
    for node, entry in table.filter["node_loads"].items():
        entry = {key: value for key, value in entry.items() if key != "cmfb"}
        loads[node] = {**entry, "cmfb": cmfb} if cmfb else entry
    return dataclasses.replace(table, filter={**table.filter, "node_loads": loads})


def test_sizes_copy_the_design_file():
    table = design.load()
    sizes = readback.sizes(table)
    assert set(sizes) == set(readback.CELLS)
    assert sizes["gm_int"] == {"n": table.cell("gm_int").n, "it_ua": table.cell("gm_int").it_ua}
    assert sizes["node_load2"]["node"] == "A2"
    assert sizes["node_load2"]["w_um"] == table.filter["node_loads"]["A2"]["pmos"]["w_um"]
    assert sizes["cap_array_b2"]["array_pf"] == table.filter["biquads"]["B"]["array2_pf"]
    assert sizes["bias"]["replica_ua"]["VBN"] == 2 * table.cell("gm_cell").it_ua


def test_sizes_take_the_cmfb_entry_when_present():
    sizes = readback.load_sizes(_with_cmfb(design.load(), {"current_ua": 45.0, "steer": 0.3}), "node_load1")
    assert sizes["cmfb_ua"] == 45.0
    assert sizes["steer"] == 0.3


def test_sizes_skip_an_absent_cmfb_entry():
    sizes = readback.load_sizes(_with_cmfb(design.load(), None), "node_load1")
    assert set(sizes) <= {"node", "load_current_ua", "w_um", "l_um", "drop_v"}


# ------------------------------------------------------------------------------
# Cells file
# ------------------------------------------------------------------------------
RESPONSE = {"freq_hz": [1e5, 1e6, 1e7, 1e8], "mag": [1.0, 0.99, 0.7, 0.1], "phase_deg": [0.0, -5.0, -45.0, -84.0]}


def _data():
    corners = {corner: {name: {figure: 1.0 for figure in readback.figures_of(name)} for name in readback.CELLS}
               for corner in readback.CORNERS}
    for cells in corners.values():
        for name in ("node_load1", "node_load2"):
            cells[name]["loop_response"] = {key: list(values) for key, values in RESPONSE.items()}
    return {"source": readback.SOURCE, "kit": "ihp-sg13g2", "block": "lpf", "design": {}, "netlists": {},
            "sizes": readback.sizes(design.load()), "corners": corners}


def _written(tmp_path, data):
    return readback.write(data, tmp_path / "models" / "cells.json")


def test_written_file_loads(tmp_path):
    data = _data()
    assert readback.load(_written(tmp_path, data)) == data


def test_missing_file_fails(tmp_path):
    with pytest.raises(readback.ReadbackError, match="does not exist"):
        readback.load(tmp_path / "cells.json")


def test_unreadable_file_fails():
    with pytest.raises(readback.ReadbackError, match="not valid JSON"):
        readback.load(CASES / "readback_cells_garbled.json")


def _broken(data, case):
    if case == "kit":
        data["kit"] = "nokit"
    elif case == "block":
        data["block"] = "lpf_iq"
    elif case == "cell":
        del data["corners"]["ss"]["node_load2"]
    elif case == "sizes":
        del data["sizes"]["bias"]
    elif case == "corner":
        del data["corners"]["ff"]
    elif case == "figure":
        del data["corners"]["tt"]["gm_int"]["hbt_base_ff"]
    elif case == "text":
        data["corners"]["tt"]["bias"]["supply_current_ua"] = "131.3"
    elif case == "flag":
        data["corners"]["tt"]["bias"]["supply_current_ua"] = True
    return data


@pytest.mark.parametrize("case, message", [
    ("kit",    "kit 'nokit', not ihp-sg13g2"),
    ("block",  "block 'lpf_iq', not lpf"),
    ("cell",   "ss holds no cell node_load2"),
    ("sizes",  "sizes of bias are missing"),
    ("corner", "corner ff is missing"),
    ("figure", "tt gm_int has no figure hbt_base_ff"),
    ("text",   "supply_current_ua is not a finite number"),
    ("flag",   "supply_current_ua is not a finite number"),
])
def test_file_of_another_design_fails(tmp_path, case, message):
    path = _written(tmp_path, _broken(_data(), case))
    with pytest.raises(readback.ReadbackError, match=message):
        readback.load(path)


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_figure_fails(tmp_path, value):
    path = _written(tmp_path, _data())
    text = path.read_text().replace('"tail_current_ua": 1.0', f'"tail_current_ua": {value}', 1)
    path.write_text(text)
    with pytest.raises(readback.ReadbackError, match="tail_current_ua is not a finite number"):
        readback.load(path)


# ------------------------------------------------------------------------------
# Convergence
# ------------------------------------------------------------------------------
TOLERANCE_CASES = [
    ("gm_cell", "output_c_vss_ff", 0.02),
    ("gm_int",  "tail_current_ua", 0.02),
    ("node_load1", "load_gm_us",   0.03),
    ("node_load2", "load_gds_us",  0.03),
    ("node_load1", "rout_diff_mohm", 0.05),
]


def _pair(name, figure, old, new):
    before, after = _data(), _data()
    before["corners"]["ss"][name][figure] = old
    after["corners"]["ss"][name][figure] = new
    return before, after


def _moved(before, after):
    return [(change.cell, change.corner, change.figure) for change in readback.compare(before, after) if change.moved]


def _value(change):
    # the new value that is a relative change away from 100, against the mean of both
    return 100 * (2 + change) / (2 - change)


@pytest.mark.parametrize("name, figure, limit", TOLERANCE_CASES)
@pytest.mark.parametrize("share, moved", [(0.99, False), (1.01, True), (-0.99, False), (-1.01, True)])
def test_change_against_its_tolerance(name, figure, limit, share, moved):
    assert readback.tolerance(figure) == limit
    before, after = _pair(name, figure, 100.0, _value(share * limit))
    expected = [(name, "ss", figure)] if moved else []
    assert _moved(before, after) == expected
    assert _moved(after, before) == expected


def test_change_is_signed_from_old_to_new():
    before, after = _pair("bias", "supply_current_ua", 100.0, 104.0)
    up = [change for change in readback.compare(before, after) if change.moved]
    down = [change for change in readback.compare(after, before) if change.moved]
    assert up[0].change == pytest.approx(4 / 102)
    assert down[0].change == pytest.approx(-4 / 102)


def test_unchanged_files_have_not_moved():
    assert _moved(_data(), _data()) == []


def test_figure_new_to_the_old_file_has_moved():
    before, after = _data(), _data()
    del before["corners"]["tt"]["cap_array_a1"]["code31_c_vss_ff"]
    assert _moved(before, after) == [("cap_array_a1", "tt", "code31_c_vss_ff")]


def test_figure_without_a_tolerance_fails():
    with pytest.raises(readback.ReadbackError, match="has no unit with a tolerance"):
        readback.tolerance("port_c_vss_loop_share")


def test_non_finite_value_cannot_be_compared():
    with pytest.raises(readback.ReadbackError, match="not a finite number"):
        readback.relative_change(1.0, math.nan)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_without_netlists_exits_with_an_error(tmp_path, capsys):
    assert cli.main(["characterise", "--netlists", str(tmp_path), "--runs", str(tmp_path / "runs"),
                     "--out", str(tmp_path / "cells.json")]) == 2
    assert "run 'make extract' first" in capsys.readouterr().err


def _command(tmp_path, monkeypatch, data, against):
    monkeypatch.setattr(readback, "run", lambda *args, **kwargs: data)
    old = readback.write(against, tmp_path / "old.json")
    return cli.main(["characterise", "--out", str(tmp_path / "cells.json"), "--compare", str(old)])


def test_command_passes_a_converged_round(tmp_path, monkeypatch, capsys):
    assert _command(tmp_path, monkeypatch, _data(), _data()) == 0
    assert "0 figures moved" in capsys.readouterr().out
    written = readback.load(tmp_path / "cells.json")
    assert written["round"]["moved"] == 0 and written["round"]["figures"] > 0
    assert {key: value for key, value in written.items() if key != "round"} == _data()


def test_command_fails_a_moved_figure(tmp_path, monkeypatch, capsys):
    before, after = _pair("node_load2", "rout_diff_mohm", 100.0, 106.0)
    assert _command(tmp_path, monkeypatch, after, before) == 1
    out = capsys.readouterr().out
    assert "MOVED  ss node_load2 rout_diff_mohm: 100 to 106" in out
    assert "1 figures moved" in out
    largest = readback.load(tmp_path / "cells.json")["round"]["largest"]
    assert {"cell": "node_load2", "corner": "ss", "figure": "rout_diff_mohm"}.items() <= \
        next(row for row in largest if row["figure"].endswith("_mohm")).items()


def test_command_fails_without_the_file_to_compare(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(readback, "run", lambda *args, **kwargs: _data())
    assert cli.main(["characterise", "--out", str(tmp_path / "cells.json"),
                     "--compare", str(tmp_path / "none.json")]) == 2
    assert "does not exist" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Extracted cells at tt
# ------------------------------------------------------------------------------
RESULTS = {}


def _extracted():
    folder = ROOT / "build" / "extracted"
    missing = [name for name in readback.CELLS if not (folder / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"build/extracted lacks {', '.join(missing)}: run 'make extract' first")
    return folder


def _measured(tmp_path_factory):
    # a failed run is kept, so that every test of it fails at once
    if "tt" not in RESULTS:
        try:
            RESULTS["tt"] = readback.run(design.load(), _extracted(), {"tt": kit.corners()["tt"]},
                                         tmp_path_factory.mktemp("readback"), workers=workers())
        except (readback.ReadbackError, spice.SimulationError) as error:
            RESULTS["tt"] = error
    if isinstance(RESULTS["tt"], Exception):
        raise RESULTS["tt"]
    return RESULTS["tt"]


def test_extracted_cells_give_every_figure(tmp_path_factory, tmp_path):
    data = _measured(tmp_path_factory)
    path = readback.write(data, tmp_path / "cells.json")
    assert readback.load(path, corners=("tt",)) == json.loads(path.read_text())
    for name in readback.CELLS:
        assert data["netlists"][name]["path"] == f"build/extracted/{name}.spice"
        for figure in readback.figures_of(name):
            assert data["corners"]["tt"][name][figure] > 0, f"{name} {figure}"


@pytest.mark.parametrize("name", ["gm_cell", "gm_int"])
def test_tail_current_follows_the_replica(tmp_path_factory, name):
    measured = _measured(tmp_path_factory)["corners"]["tt"][name]["tail_current_ua"]
    assert measured == pytest.approx(2 * design.load().cell(name).it_ua, rel=0.05)


@pytest.mark.parametrize("name", ["node_load1", "node_load2"])
def test_cmfb_pair_is_balanced_at_vcm(tmp_path_factory, name):
    # the CMFB current is both tails, and each tail splits over its two pair devices
    values = _measured(tmp_path_factory)["corners"]["tt"][name]
    assert values["pair_current_ua"] == pytest.approx(values["cmfb_current_ua"] / 4, rel=0.1)


def _wiring_ff(netlist, net, others):
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].upper().startswith("C"):
            nets = {word.upper().split("__")[0] for word in words[1:3]}
            if net in nets and nets - {net} <= others:
                total += float(words[3]) * 1e15
    return total


def test_gm_cell_output_against_its_devices_and_wiring(tmp_path_factory):
    # In common mode OUTN moves with OUTP, and the current coupled into the
    # emitter nets returns through the pair to the collectors, so only the
    # wiring to VSS and the inputs loads OUTP.
    values = _measured(tmp_path_factory)["corners"]["tt"]["gm_cell"]
    wiring = _wiring_ff(ROOT / "build" / "extracted" / "gm_cell.spice", "OUTP", {"VSS", "INP", "INN"})
    assert wiring > 0
    hand = design.load().cell("gm_cell").n * values["hbt_collector_ff"] + wiring
    assert values["output_c_vss_ff"] == pytest.approx(hand, rel=0.1)


# ------------------------------------------------------------------------------
# Node-load response
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    lambda table: table.pop("phase_deg"),
    lambda table: table["mag"].pop(),
    lambda table: table["freq_hz"].reverse(),
])
def test_cells_file_with_a_garbled_response_fails(tmp_path, change):
    data = _data()
    change(data["corners"]["ss"]["node_load2"]["loop_response"])
    with pytest.raises(readback.ReadbackError, match="node_load2"):
        readback.load(_written(tmp_path, data))


def test_cells_file_without_a_response_fails(tmp_path):
    data = _data()
    del data["corners"]["tt"]["node_load1"]["loop_response"]
    with pytest.raises(readback.ReadbackError, match="node_load1"):
        readback.load(_written(tmp_path, data))


def _response_run(tmp_path, rows):
    folder = tmp_path / "response"
    folder.mkdir()
    (folder / "response.txt").write_text("frequency y_mag y_ph\n" + "".join(f"{row}\n" for row in rows))
    return folder


def test_response_pole_is_the_first_point_3_db_down(tmp_path):
    folder = _response_run(tmp_path, ["1e5 2e-4 180", "1e6 1.9e-4 170", "1e7 1.4e-4 135", "1e8 1.0e-5 96"])
    figures = readback._response(folder, {"loop_gm": 2e-4, "supply": 1e-4})
    assert figures["loop_gm_us"] == pytest.approx(200.0)
    assert figures["loop_pole_mhz"] == pytest.approx(10.0)
    assert figures["loop_response"]["phase_deg"][2] == pytest.approx(-45.0)


def test_response_that_never_falls_3_db_fails(tmp_path):
    folder = _response_run(tmp_path, ["1e5 2e-4 0", "1e6 1.9e-4 -5", "1e7 1.5e-4 -20"])
    with pytest.raises(readback.ReadbackError, match="does not fall"):
        readback._response(folder, {"loop_gm": 2e-4, "supply": 1e-4})


def test_response_without_its_table_fails(tmp_path):
    (tmp_path / "response").mkdir()
    with pytest.raises(readback.ReadbackError, match="does not exist"):
        readback._response(tmp_path / "response", {"loop_gm": 2e-4, "supply": 1e-4})


def test_response_without_its_figure_fails(tmp_path):
    folder = _response_run(tmp_path, ["1e5 2e-4 0", "1e6 1.9e-4 -5", "1e7 1.0e-4 -50"])
    with pytest.raises(readback.ReadbackError):
        readback._response(folder, {"supply": 1e-4})


@pytest.mark.parametrize("cell, key", [("node_load2", "drop_v"), ("node_load1", "cmfb_ua"),
                                       ("cap_array_b2", "drawn_code0_pf"), ("gm_int", "n")])
def test_cells_file_without_a_built_size_fails(tmp_path, cell, key):
    data = _data()
    del data["sizes"][cell][key]
    with pytest.raises(readback.ReadbackError, match=f"sizes of {cell} lack {key}"):
        readback.load(_written(tmp_path, data))
