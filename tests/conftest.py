# Shared test fixtures

import pytest

from clatchgen.rules import build_table
from spice import PDK_ROOT, ROOT


@pytest.fixture(scope="session")
def table_data():
    print("building the rule table from the kit")
    return build_table(PDK_ROOT, kinds_path=ROOT / "rules/kinds.csv", documented_path=ROOT / "rules/document.csv")
