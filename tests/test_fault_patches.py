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
BUF_LAYOUT_ONLY = FAULTS / "buf_header_gate_to_va.patch"
BUF_BOTH = FAULTS / "buf_header_gate_to_va_schematic_and_layout.patch"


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
    assert all(path in listed for path in (LAYOUT_ONLY, BOTH, BUF_LAYOUT_ONLY, BUF_BOTH))
    assert all(path.is_file() for path in listed), listed
    assert sorted(set(listed)) == sorted(FAULTS.glob("*.patch"))


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_applies_cleanly(path):
    clean, output = dry_run(path)
    assert clean, output


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_says_it_is_a_deliberate_test_bug(path):
    assert says_deliberate(path.read_text())


@pytest.mark.parametrize("path", [LAYOUT_ONLY, BUF_LAYOUT_ONLY], ids=lambda path: path.name)
def test_layout_only_patch_leaves_the_schematic(path):
    assert touched(path.read_text()) == ["pcells/isoslice.rb"]


def test_both_patch_moves_the_schematic_gate():
    text = BOTH.read_text()
    assert touched(text) == ["cells/ls_dls_inv_1.cdl", "pcells/isoslice.rb"]
    assert "-MH VDDH Y VA VA " in text and "+MH VDDH VA VA VA " in text


def test_buffer_patch_moves_stage_two_only():
    text = BUF_BOTH.read_text()
    assert touched(text) == ["cells/ls_dls_buf_1.cdl", "pcells/isoslice.rb"]
    assert "-MH2 VDDH Y VA2 VA2 " in text and "+MH2 VDDH VA2 VA2 VA2 " in text
    assert "MH1" not in text
    added = [line for body in hunks(text) for line in body if line.startswith("+") and "gate.x, gate.y" in line]
    assert added and all("stage 2" in line for line in added if "unless" in line)


@pytest.mark.parametrize("pair", [(LAYOUT_ONLY, BOTH), (BUF_LAYOUT_ONLY, BUF_BOTH)], ids=["inverter", "buffer"])
def test_layout_hunks_are_the_same_in_both_patches(pair):
    def pcell_part(text):
        return text[text.index("diff --git a/pcells/isoslice.rb"):].split("\ndiff --git", 1)[0].splitlines()[2:]
    first, second = pair
    assert pcell_part(first.read_text()) == pcell_part(second.read_text())


# MH'S LINES ALONE
# The hunks carry no context, so an edit next to MH's lines (MP's or MN's) leaves the patch
# applying, while an edit to MH's own lines breaks it.

def hunks(text):
    """The body lines of each hunk, in order."""
    found = []
    for line in text.splitlines():
        if line.startswith("@@"):
            found.append([])
        elif found and not line.startswith(("diff ", "index ", "--- ", "+++ ")):
            found[-1].append(line)
    return found


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_hunks_carry_no_context(path):
    found = hunks(path.read_text())
    assert found
    for body in found:
        assert body and all(line[:1] in "+-" for line in body), body


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_removes_only_header_gate_lines(path):
    removed = [line[1:] for body in hunks(path.read_text()) for line in body if line.startswith("-")]
    assert removed
    for line in removed:
        assert line.startswith(("MH ", "MH2 ")) or "gate.x, gate.y" in line, line


def scratch_tree(folder, edits):
    """The schematic and the PCell in a scratch tree, each (path, old, new) edit made exactly once."""
    for name in ("cells/ls_dls_inv_1.cdl", "cells/ls_dls_buf_1.cdl", "pcells/isoslice.rb"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text((ROOT / name).read_text())
    for name, old, new in edits:
        text = (folder / name).read_text()
        assert text.count(old) == 1, f"{name}: {old!r}"
        (folder / name).write_text(text.replace(old, new))
    return folder


def applies(tree, path, dry):
    done = subprocess.run(["patch", "-p1", "--fuzz=0", *(["--dry-run"] if dry else []), "-i", str(path)],
                          cwd=tree, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    return done.returncode == 0 and not re.search(r"offset|fuzz|FAILED|Reversed", output, re.IGNORECASE), output


MP_EDITS = [
    ("cells/ls_dls_inv_1.cdl", "MP Y A VA VDDH sg13_hv_pmos w=0.3u l=0.4u", "MP Y A VA VDDH sg13_hv_pmos w=0.35u l=0.4u"),
    ("cells/ls_dls_inv_1.cdl", "MN Y A VSS VSS sg13_hv_nmos w=0.3u l=10.0u", "MN Y A VSS VSS sg13_hv_nmos w=0.3u l=20.0u"),
    ("cells/ls_dls_buf_1.cdl", "MP2 Y Y1 VA2 VDDH sg13_hv_pmos w=0.3u", "MP2 Y Y1 VA2 VDDH sg13_hv_pmos w=0.35u"),
    ("cells/ls_dls_buf_1.cdl", "MN2 Y Y1 VSS VSS sg13_hv_nmos w=0.3u", "MN2 Y Y1 VSS VSS sg13_hv_nmos w=0.35u"),
    ("pcells/isoslice.rb", "      Draw.via(out, drain_x, mp_pad)\n", "      Draw.via(out, drain_x, mp_pad, 'Metal2')\n"),
    ("pcells/isoslice.rb", "      mp_jog = t.snap(mp_pad - pad / 2.0 - space2 - m2 / 2.0)",
     "      mp_jog = t.snap(mp_pad - pad / 2.0 - space2 - m2)"),
    ("pcells/isoslice.rb", "      Draw.wire(out, 'Metal2.drawing', drain_x, mp_jog, out_x, mp_jog, m2)",
     "      Draw.wire(out, 'Metal2.drawing', drain_x, mp_jog, out_x, mp_jog, 2 * m2)"),
]


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.name)
def test_patch_survives_edits_next_to_mh(path, tmp_path):
    tree = scratch_tree(tmp_path, MP_EDITS)
    clean, output = applies(tree, path, dry=True)
    assert clean, output
    clean, output = applies(tree, path, dry=False)
    assert clean, output
    assert "deliberate test bug" in (tree / "pcells" / "isoslice.rb").read_text()
    for name, _, new in MP_EDITS:
        assert new in (tree / name).read_text()


@pytest.mark.parametrize("edit", [
    ("cells/ls_dls_inv_1.cdl", "MH VDDH Y VA VA sg13_hv_nmos w=6.0u", "MH VDDH Y VA VA sg13_hv_nmos w=6.5u"),
    ("cells/ls_dls_buf_1.cdl", "MH2 VDDH Y VA2 VA2 sg13_hv_nmos w=6.0u", "MH2 VDDH Y VA2 VA2 sg13_hv_nmos w=6.5u"),
    ("pcells/isoslice.rb", "      Draw.via(out, gate.x, gate.y)\n", "      Draw.via(out, gate.x, gate.y + 0.0)\n"),
], ids=["mh_schematic_line", "mh2_schematic_line", "mh_gate_via"])
def test_patch_breaks_on_an_edit_to_mh(edit, tmp_path):
    tree = scratch_tree(tmp_path, [edit])
    touched_files = [path for path in sorted(FAULTS.glob("*.patch")) if edit[0] in touched(path.read_text())]
    assert touched_files
    for path in touched_files:
        clean, output = applies(tree, path, dry=True)
        assert not clean, output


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
