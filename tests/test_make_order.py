# ==============================================================================
# test_make_order.py   make chain builds the extracted netlist first
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

DRAW    = re.compile(r"\blayout/ifamp\.py\b")
EXTRACT = re.compile(r"^signoff extract \S+ ifamp\b")
MERGE   = re.compile(r"\bscripts/merge_fingers\.py\b.*\bbuild/extracted/ifamp_fingers\.spice\b")
CHAIN   = re.compile(r"^signoff sim \S+ chain\b")


def extraction_problem(commands):
    """None when make's commands draw, extract and merge the IF amplifier
    before the first chain simulation, else what is wrong."""
    lines = [line.strip() for line in commands.splitlines()]
    chains = [index for index, line in enumerate(lines) if CHAIN.search(line)]
    if not chains:
        return "no chain simulation"
    steps = []
    for name, pattern in (("drawing", DRAW), ("extraction", EXTRACT), ("finger merge", MERGE)):
        found = [index for index, line in enumerate(lines) if pattern.search(line)]
        if not found or found[0] > chains[0]:
            return f"the chain simulates before the {name} of the IF amplifier"
        steps.append(found[0])
    if steps != sorted(steps):
        return "drawing, extraction and finger merge run out of order"
    return None


def clean_copy(destination):
    """The tracked files of the working tree, as a clean checkout would hold them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    names = [name for name in listed.stdout.decode().split("\0") if name]
    assert "Makefile" in names, "git lists no Makefile"
    for name in names:
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return destination


def dry_run(folder, *arguments):
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "-n", *arguments], cwd=folder, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


# ------------------------------------------------------------------------------
# The checking function
# ------------------------------------------------------------------------------

GOOD = """mkdir -p build/gds
python3 layout/ifamp.py build/gds/ifamp.gds
signoff extract signoff/ifamp.toml ifamp
python3 scripts/merge_fingers.py build/extracted/ifamp.spice build/extracted/ifamp_fingers.spice
signoff sim signoff/limenrx.toml chain --corner tt
"""


def test_order_accepted():
    assert extraction_problem(GOOD) is None


def test_chain_first_rejected():
    lines = GOOD.splitlines()
    late = "\n".join([lines[-1]] + lines[:-1])
    assert "before the drawing" in extraction_problem(late)


def test_merge_after_chain_rejected():
    lines = GOOD.splitlines()
    late = "\n".join(lines[:3] + [lines[4], lines[3]])
    assert "finger merge" in extraction_problem(late)


def test_extraction_before_drawing_rejected():
    lines = GOOD.splitlines()
    swapped = "\n".join([lines[0], lines[2], lines[1]] + lines[3:])
    assert "out of order" in extraction_problem(swapped)


def test_missing_chain_or_empty_output_rejected():
    assert extraction_problem(GOOD.replace(" chain ", " startup ")) == "no chain simulation"
    assert extraction_problem("") == "no chain simulation"


# ------------------------------------------------------------------------------
# make -n chain in a clean copy
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    if shutil.which("make") is None or shutil.which("git") is None:
        pytest.fail("make and git are needed to check the Makefile")
    return clean_copy(tmp_path_factory.mktemp("checkout"))


def test_clean_checkout_builds_extraction_before_chain(checkout):
    assert not (checkout / "build").exists()
    assert extraction_problem(dry_run(checkout, "chain")) is None


def test_planted_makefile_rejected(checkout):
    commands = dry_run(checkout, "-f", str(CASES / "make_chain_unbuilt.mk"), "chain")
    assert extraction_problem(commands) == "the chain simulates before the drawing of the IF amplifier"
