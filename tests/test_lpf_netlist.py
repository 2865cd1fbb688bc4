# ==============================================================================
# test_lpf_netlist.py  channel netlists of both damping choices
# ==============================================================================
import dataclasses
import json
import re

import pytest

from coast_sizer import cells, design
from coast_sizer.cells import lpf, lpf_bench
from coast_sizer.design import DesignError
from coast_sizer.filter import emit

from conftest import CASES, ROOT

CHOICES    = CASES / "lpf_damping_choices.json"
GM_CELLS   = ("gm_cell", "gm_int")
NODE_CELLS = ("input", "feedback", "damping")


@pytest.fixture(scope="module")
def cell_damped():
    return design.load(CASES / "design_cell_damping.json")


@pytest.fixture(scope="module")
def built():
    return design.load("design/lpf.json")


def _choice(name):
    """The case file's cells with one of its filter tables."""
    loaded = design.load(CHOICES)
    return dataclasses.replace(loaded, filter=json.loads(CHOICES.read_text())["variants"][name])


def _instances(text):
    return {line.split()[0]: line.split()[1:] for line in text if line.startswith("X")}


# ------------------------------------------------------------------------------
# Cell damping
# ------------------------------------------------------------------------------
def test_cell_damped_design_names_a_damping_cell(cell_damped):
    assert cell_damped.filter["damping"] == "cell"
    assert cell_damped.filter["roles"]["damping"] == "gm_cell"
    assert all("damping_resistor" not in entry for entry in cell_damped.filter["biquads"].values())


def test_damping_cells_are_wired_straight_on_node_1(cell_damped):
    instances = _instances(lpf.channel_lines(cell_damped))
    assert instances["XQA"] == ["A1P", "A1N", "A1P", "A1N", "VBN", "VSS", "gm_cell"]
    assert instances["XQB"] == ["B1P", "B1N", "B1P", "B1N", "VBN", "VSS", "gm_cell"]
    assert not [name for name in instances if name.startswith("XRQ")]


def test_damping_cells_share_the_feedback_orientation(cell_damped):
    instances = _instances(lpf.channel_lines(cell_damped))
    for biquad in ("A", "B"):
        assert instances[f"XQ{biquad}"][2:4] == instances[f"XFB{biquad}"][2:4]
        assert instances[f"XQ{biquad}"][:2] == instances[f"XQ{biquad}"][2:4]


def test_cell_damping_leaves_every_other_instance(cell_damped, built):
    damped = _instances(lpf.channel_lines(cell_damped))
    resistive = _instances(lpf.channel_lines(built))
    assert {name: nodes for name, nodes in damped.items() if not name.startswith("XQ")} == \
        {name: nodes for name, nodes in resistive.items() if not name.startswith("XRQ")}


def test_damping_role_sets_cell_and_bias():
    instances = _instances(lpf.channel_lines(_choice("integrator_damping")))
    assert instances["XQA"] == ["A1P", "A1N", "A1P", "A1N", "VBI", "VSS", "gm_int"]


# ------------------------------------------------------------------------------
# rppd damping
# ------------------------------------------------------------------------------
def test_rppd_channel_is_the_built_netlist(built):
    text = "\n".join(lpf.lines(built, "lpf_channel")) + "\n"
    assert text == (ROOT / "cells/lpf_channel.spice").read_text()


def test_design_without_a_choice_holds_resistors():
    instances = _instances(lpf.channel_lines(_choice("no_choice")))
    assert instances["XRQA"] == ["A1P", "A1N", "VSS", "rppd", "w=2u", "l=220.4u"]
    assert "XQA" not in instances


# ------------------------------------------------------------------------------
# Bad damping choices
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant, value", [
    ("capitalised", "'Cell'"),
    ("resistor",    "'resistor'"),
    ("empty",       "''"),
    ("null",        "None"),
    ("number",      "1"),
    ("list",        "['cell']"),
])
def test_unknown_damping_fails(variant, value):
    with pytest.raises(DesignError, match=re.escape(f"filter.damping is neither rppd nor cell: {value}")):
        lpf.channel_lines(_choice(variant))


@pytest.mark.parametrize("variant, message", [
    ("rppd_role",     "no cell 'rppd'"),
    ("unknown_role",  "no cell 'gm_q'"),
    ("no_role",       "filter.roles.damping names no cell: None"),
    ("no_roles",      "filter.roles.damping names no cell: None"),
    ("garbled_roles", "filter.roles.damping names no cell: None"),
    ("number_role",   "filter.roles.damping names no cell: 3"),
])
def test_cell_damping_without_a_damping_cell_fails(variant, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        lpf.channel_lines(_choice(variant))


# ------------------------------------------------------------------------------
# Block cells of a cell-damped design
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", lpf_bench.CELLS)
def test_every_block_cell_generates(cell_damped, name):
    if name in GM_CELLS:
        text = emit.gm_cell_lines(cell_damped, name=name, cell_name=name)
    else:
        text = cells.module(name).lines(cell_damped, name)
    subckt = next(line for line in text if line.startswith(".subckt")).split()
    assert subckt[1] == name


def test_node_1_load_carries_the_damping_cell(cell_damped):
    roles = cell_damped.filter["roles"]
    current = sum(cell_damped.cell(roles[role]).it_ua for role in NODE_CELLS)
    title = cells.module("node_load1").lines(cell_damped, "node_load1")[0]
    assert f"node load, {current:g} uA per side" in title
