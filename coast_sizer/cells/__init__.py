# ==============================================================================
# __init__.py  integrator node and bias cells
# ==============================================================================
import importlib

from coast_sizer.design import DesignError

# cell name to the module that writes its netlist and runs its benches
CELLS = {
    "node_load1":   "node_load",
    "node_load2":   "node_load",
    "cap_array_a1": "cap_array",
    "cap_array_a2": "cap_array",
    "cap_array_b1": "cap_array",
    "cap_array_b2": "cap_array",
    "bias":         "bias",
    "lpf_channel":  "lpf",
    "lpf_iq":       "lpf",
}


def module(name):
    if name not in CELLS:
        raise DesignError(f"no cell '{name}'; the node and bias cells are {', '.join(CELLS)}")
    return importlib.import_module(f"coast_sizer.cells.{CELLS[name]}")
