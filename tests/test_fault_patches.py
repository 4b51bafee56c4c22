import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"
SIGNOFF = ROOT / "signoff" / "isoslice.toml"
LAYOUT_ONLY = FAULTS / "header_gate_to_va.patch"
BOTH = FAULTS / "header_gate_to_va_schematic_and_layout.patch"


def header(text):
    """The lines before the first diff, which patch skips."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("diff ", "--- ", "Index: ")):
            break
        lines.append(line)
    return lines


def says_deliberate(text):
    lines = [line for line in header(text) if line.strip()]
    return bool(lines) and "deliberate test bug" in lines[0].lower()


def touched(text):
    return sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.MULTILINE)))


def dry_run(path):
    """patch -p1 --dry-run on the tree with no fuzz; an offset, a fuzz, a reject or a patch that
    names no file is not clean."""
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    clean = done.returncode == 0 and "checking file" in output and not re.search(r"offset|fuzz|FAILED|Reversed|malformed|Only garbage",
                                                   output, re.IGNORECASE)
    return clean, output


def configured_patches():
    with SIGNOFF.open("rb") as handle:
        return [ROOT / fault["patch"] for fault in tomllib.load(handle).get("fault", []) if "patch" in fault]


# THE PATCHES

def test_every_patch_is_a_fault_entry():
    listed = configured_patches()
    assert LAYOUT_ONLY in listed and BOTH in listed
    assert all(path.is_file() for path in listed), listed
    assert sorted(set(listed)) == sorted(FAULTS.glob("*.patch"))


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_applies_cleanly(path):
    clean, output = dry_run(path)
    assert clean, output


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_test_bug(path):
    assert says_deliberate(path.read_text())


def test_layout_only_patch_leaves_the_schematic():
    assert touched(LAYOUT_ONLY.read_text()) == ["pcells/isoslice.rb"]


def test_both_patch_moves_the_schematic_gate():
    text = BOTH.read_text()
    assert touched(text) == ["cells/ls_dls_inv_1.cdl", "pcells/isoslice.rb"]
    assert "-MH VDDH Y VA VA " in text and "+MH VDDH VA VA VA " in text


def test_layout_hunks_are_the_same_in_both_patches():
    def pcell_part(text):
        return text[text.index("diff --git a/pcells/isoslice.rb"):].split("\ndiff --git", 1)[0].splitlines()[2:]
    assert pcell_part(LAYOUT_ONLY.read_text()) == pcell_part(BOTH.read_text())


# THE CHECKS ON BAD PATCHES

def test_patch_without_the_header_is_refused():
    text = (CASES / "fault_no_header.patch").read_text()
    assert not says_deliberate(text)
    assert dry_run(CASES / "fault_no_header.patch")[0]


def test_header_only_later_is_refused():
    assert not says_deliberate("Moves a gate.\nDeliberate test bug.\n\n--- a/x\n+++ b/x\n")
    assert says_deliberate("\nDeliberate test bug: moves a gate.\n\n--- a/x\n+++ b/x\n")


@pytest.mark.parametrize("name", ["fault_stale.patch", "fault_offset.patch"])
def test_patch_that_does_not_apply_cleanly_is_refused(name):
    clean, output = dry_run(CASES / name)
    assert not clean, output


def test_missing_and_garbled_patches_are_refused(tmp_path):
    assert not dry_run(tmp_path / "none.patch")[0]
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("Deliberate test bug.\n\n--- a/cells/ls_dls_inv_1.cdl\n+++ b/cells/ls_dls_inv_1.cdl\n@@ -1 +1 @@\n")
    assert not dry_run(garbled)[0]
    empty = tmp_path / "empty.patch"
    empty.write_text("")
    assert not dry_run(empty)[0]
    assert not says_deliberate("")
