"""saunter netlist, run as a subprocess on the stand-in template in tests/cases/netlist/."""

import hashlib
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "netlist"


def netlist(tmp_path, case):
    """Copy CASE to tmp_path/designs/ and run saunter netlist from tmp_path; return the process."""
    (tmp_path / "designs").mkdir(exist_ok=True)
    (tmp_path / "cells").mkdir(exist_ok=True)
    if (CASES / case).exists():
        shutil.copy(CASES / case, tmp_path / "designs" / case)
    command = [sys.executable, "-m", "saunter.cli", "netlist", "--design", f"designs/{case}", "--out", "cells/"]
    return subprocess.run(command + ["--templates", str(CASES)], cwd=tmp_path, capture_output=True, text=True)


def test_good_design_renders_with_header(tmp_path):
    done = netlist(tmp_path, "good.json")
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "cells").iterdir()) == ["tia_sg13g2.spice"]
    text = (tmp_path / "cells" / "tia_sg13g2.spice").read_text()
    digest = hashlib.sha256((CASES / "good.json").read_bytes()).hexdigest()
    header = text.splitlines()[:3]
    assert all(line.startswith("*") for line in header)
    assert "saunter netlist" in header[0] and "designs/good.json" in header[0]
    assert digest in header[1]
    assert "not this file" in header[2]
    assert "XM1 out in vss vss sg13_lv_nmos w=40.0u l=0.13u ng=20" in text
    assert ".ends tia_sg13g2" in text


@pytest.mark.parametrize(
    "case, words",
    [
        ("nokit.json", ["'nokit'", "sg13g2, sky130"]),
        ("missing_key.json", ["devices.rf1"]),
        ("garbled.json", ["not valid JSON"]),
        ("absent.json", ["designs/absent.json", "no such file"]),
        ("not_numeric.json", ["devices.m1.w_um", "'wide'"]),
        ("sky130.json", ["no template tia_sky130.spice.j2"]),
    ],
)
def test_bad_input_exits_2_and_writes_nothing(tmp_path, case, words):
    done = netlist(tmp_path, case)
    assert done.returncode == 2
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("saunter: ")
    assert all(word in lines[0] for word in words), lines[0]
    assert list((tmp_path / "cells").iterdir()) == []


def test_failure_keeps_an_earlier_netlist(tmp_path):
    assert netlist(tmp_path, "good.json").returncode == 0
    before = (tmp_path / "cells" / "tia_sg13g2.spice").read_bytes()
    assert netlist(tmp_path, "missing_key.json").returncode == 2
    assert [path.name for path in (tmp_path / "cells").iterdir()] == ["tia_sg13g2.spice"]
    assert (tmp_path / "cells" / "tia_sg13g2.spice").read_bytes() == before


@pytest.mark.parametrize("words", [[], ["netlist"]])
def test_help(words):
    done = subprocess.run([sys.executable, "-m", "saunter.cli", *words, "--help"], capture_output=True, text=True)
    assert done.returncode == 0 and "usage: saunter" in done.stdout
