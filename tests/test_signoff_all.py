"""tools/signoff_all.sh on small project copies; no case here runs the real signoff."""

import os
import shutil
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).parents[1] / "tools" / "signoff_all.sh"
# The commands the script uses besides bash builtins; signoff is left out on purpose.
TOOLS = ("bash", "awk", "basename", "cat", "mktemp", "rm", "tail", "tee")


def project(tmp_path, pending=None, config=False):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.limits.toml").write_text('kind = "analog"\n')
    if config:
        (tmp_path / "signoff" / "a.toml").write_text('include = "signoff/a.limits.toml"\n')
    if pending is not None:
        (tmp_path / "signoff" / "pending").write_text(pending)
    return tmp_path


def bin_without_signoff(tmp_path, signoff=None):
    """A PATH folder with the script's tools, and signoff only as the stub text given."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        (folder / tool).symlink_to(shutil.which(tool))
    if signoff is not None:
        (folder / "signoff").write_text("#!/bin/bash\n" + signoff)
        (folder / "signoff").chmod(0o755)
    return str(folder)


def run(root, path=None):
    env = dict(os.environ, PATH=path) if path else None
    return subprocess.run(["bash", str(SCRIPT), str(root)], capture_output=True, text=True, env=env)


def test_missing_configuration_without_block_row_fails(tmp_path):
    done = run(project(tmp_path, pending="other:spec:bw  not met yet\n"))
    assert done.returncode != 0
    assert "signoff/a.toml" in done.stdout and "FAIL" in done.stdout
    assert "other:spec:bw" in done.stdout


def test_missing_configuration_with_block_row_passes(tmp_path):
    done = run(project(tmp_path, pending="# open rows\nblock:a  no configuration yet\n"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "block:a  no configuration yet" in done.stdout.split("== signoff/pending")[1]


def test_block_row_in_a_comment_does_not_count(tmp_path):
    done = run(project(tmp_path, pending="# block:a  only a comment\n#block:a\n"))
    assert done.returncode != 0
    assert "no block:a row" in done.stdout


def test_no_pending_list_and_no_configuration_fails(tmp_path):
    done = run(project(tmp_path))
    assert done.returncode != 0


def test_configuration_without_signoff_command_fails(tmp_path):
    root = project(tmp_path, pending="block:a  also listed\n", config=True)
    done = run(root, bin_without_signoff(tmp_path))
    assert done.returncode != 0
    assert "signoff command is not on PATH" in done.stdout


def test_signoff_exit_status_and_last_line_are_kept(tmp_path):
    root = project(tmp_path, pending="", config=True)
    stub = 'echo "stub run of ${@: -1}"\necho "SIGNOFF FAIL"\nexit 1\n'
    done = run(root, bin_without_signoff(tmp_path, stub))
    assert done.returncode != 0
    assert "stub run of signoff/a.toml" in done.stdout
    assert "a: exit 1: SIGNOFF FAIL" in done.stdout


def test_passing_signoff_passes(tmp_path):
    root = project(tmp_path, pending="", config=True)
    done = run(root, bin_without_signoff(tmp_path, 'echo "SIGNOFF PASS"\n'))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "a: exit 0: SIGNOFF PASS" in done.stdout


def test_no_limits_file_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    assert run(tmp_path).returncode != 0
