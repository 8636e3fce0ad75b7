import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / ".ci" / "clean-tree"


@pytest.fixture
def clone(tmp_path):
    copy = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(copy)], check=True, capture_output=True)
    return copy


def run_step(folder):
    return subprocess.run(["bash", str(STEP)], cwd=folder, capture_output=True, text=True)


def test_clean_copy_passes(clone):
    result = run_step(clone)
    assert result.returncode == 0, result.stderr
    assert "work tree clean" in result.stdout


def test_edited_view_fails_and_is_named(clone):
    view = clone / "cells" / "switch_pair.spice"
    view.write_text(view.read_text() + "* stale\n")
    result = run_step(clone)
    assert result.returncode != 0
    assert "cells/switch_pair.spice" in result.stderr


def test_new_file_fails_and_is_named(clone):
    (clone / "lef" / "extra.lef").write_text("VERSION 5.7 ;\n")
    result = run_step(clone)
    assert result.returncode != 0
    assert "lef/extra.lef" in result.stderr


def test_outside_a_repository_fails(tmp_path):
    result = run_step(tmp_path)
    assert result.returncode != 0
