# ==============================================================================
# test_imports.py  models package imports without the filter package
# ==============================================================================
import pkgutil
import subprocess
import sys

import pytest

import coast_sizer.models

FILTER = "coast_sizer.filter"

IMPORT_ALONE = f"""
import importlib
import sys

importlib.import_module(sys.argv[1])
loaded = sorted(name for name in sys.modules if name == "{FILTER}" or name.startswith("{FILTER}."))
if loaded:
    sys.exit("loaded " + " ".join(loaded))
"""

MODELS = ["coast_sizer.models"] + [
    f"coast_sizer.models.{module.name}" for module in pkgutil.iter_modules(coast_sizer.models.__path__)
]


def import_alone(module):
    """Import one module in a fresh interpreter and return the run."""
    return subprocess.run([sys.executable, "-c", IMPORT_ALONE, module], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Models modules
# ------------------------------------------------------------------------------
def test_every_model_is_listed():
    assert {"coast_sizer.models.gummel", "coast_sizer.models.nthpower", "coast_sizer.models.mismatch"} <= set(MODELS)


@pytest.mark.parametrize("module", MODELS)
def test_model_imports_alone(module):
    run = import_alone(module)
    assert run.returncode == 0, run.stderr


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------
def test_missing_module_fails():
    run = import_alone("coast_sizer.models.no_such_model")
    assert run.returncode != 0
    assert "ModuleNotFoundError" in run.stderr


def test_filter_import_is_caught():
    run = import_alone("coast_sizer.filter.cell")
    assert run.returncode != 0
    assert f"loaded {FILTER}" in run.stderr
