# Run provenance
import re
import subprocess

from plumbdelay import provenance


def git(folder, *args):
    subprocess.run(["git", "-C", str(folder), *args], check=True, capture_output=True)


def test_clean_and_changed_checkout_and_no_checkout(tmp_path):
    print("provenance: a clean checkout, then an edited one, then a folder that is not a checkout")
    assert provenance.commit(tmp_path) == "outside a git checkout"
    git(tmp_path, "init", "-q")
    (tmp_path / "note.txt").write_text("one\n")
    git(tmp_path, "add", "note.txt")
    git(tmp_path, "-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()
    assert provenance.commit(tmp_path) == f"at commit {head}"
    assert re.fullmatch(rf"at commit {head} on \d{{4}}-\d\d-\d\d", provenance.stamp(tmp_path))
    (tmp_path / "note.txt").write_text("two\n")
    assert provenance.commit(tmp_path) == f"at commit {head} with uncommitted changes"


def test_generated_files_are_not_changes(tmp_path):
    print("provenance: a changed summary that names the bench as its writer is not an uncommitted change")
    git(tmp_path, "init", "-q")
    (tmp_path / "summary.md").write_text("<!-- Written by python -m plumbdelay solve --doc at commit 0 -->\n")
    (tmp_path / "note.txt").write_text("one\n")
    git(tmp_path, "add", "summary.md", "note.txt")
    git(tmp_path, "-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-q", "-m", "first")
    (tmp_path / "summary.md").write_text("<!-- Written by python -m plumbdelay solve --doc at commit 1 -->\n")
    assert not provenance.commit(tmp_path).endswith("uncommitted changes")
    (tmp_path / "summary.md").write_text("edited by hand\n")
    assert provenance.commit(tmp_path).endswith("with uncommitted changes")
    (tmp_path / "summary.md").write_text("<!-- Written by python -m plumbdelay solve --doc at commit 1 -->\n")
    (tmp_path / "note.txt").write_text("two\n")
    assert provenance.commit(tmp_path).endswith("with uncommitted changes")
    (tmp_path / "note.txt").unlink()
    assert provenance.commit(tmp_path).endswith("with uncommitted changes")
