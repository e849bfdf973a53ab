# ============================================================================
# conftest.py             shared fixtures of the model tests
# ============================================================================
import copy
import json
import os

import pytest

from model.params import load

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TYPICAL = os.path.join(ROOT, "tests", "cases", "model_params_typ.json")


@pytest.fixture(scope="session")
def typical():
    return load(TYPICAL)


@pytest.fixture
def raw():
    with open(TYPICAL) as handle:
        return copy.deepcopy(json.load(handle))
