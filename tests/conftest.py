# Shared test fixtures

import json
import os
import shutil
import subprocess
import sys

import pytest

from clatchgen.rules import build_table
from spice import PDK_ROOT, ROOT


@pytest.fixture(scope="session")
def table_data():
    print("building the rule table from the kit")
    return build_table(PDK_ROOT, kinds_path=ROOT / "rules/kinds.csv", documented_path=ROOT / "rules/document.csv")


@pytest.fixture
def project(tmp_path, table_data):
    # copy the inputs of one layout run into a scratch project
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "template").mkdir()
    shutil.copy(ROOT / "template/cml.yaml", tmp_path / "template")
    (tmp_path / "rules").mkdir()
    (tmp_path / "rules/sg13g2_rules.json").write_text(json.dumps(table_data))
    return tmp_path


def clatchgen(project, *arguments, umask=None):
    print("clatchgen", *arguments)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "clatchgen.cli", *map(str, arguments)], cwd=project,
                          env=environment, capture_output=True, text=True, timeout=120,
                          preexec_fn=(lambda: os.umask(umask)) if umask is not None else None)
