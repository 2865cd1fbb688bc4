# ==============================================================================
# conftest.py  shared test fixtures
# ==============================================================================
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def workers():
    return max(1, min(2, len(os.sched_getaffinity(0))))
