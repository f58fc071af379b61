"""Test setup for the post-processing scripts."""

import pathlib
import re
import subprocess
import sys

# import the scripts as modules
POST = pathlib.Path(__file__).resolve().parent.parent / "bench" / "post"
sys.path.insert(0, str(POST))


def run_main(module, folder, monkeypatch, capsys):
    """Exit status, printed figures and stderr of a post script's main() on folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = module.main([])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, err


def assert_post_fails(module, folder, monkeypatch, capsys, words):
    """The post script fails on folder with one error line that names every word."""
    status, figures, err = run_main(module, folder, monkeypatch, capsys)
    assert status != 0
    assert figures == {}
    assert len(err.strip().splitlines()) == 1
    assert err.startswith(f"{module.__name__}: error:")
    for word in words:
        assert word in err


def check_command_line(script, folder, names, missing):
    """The script run as a command prints names in order, then fails once missing is removed."""
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == names
    assert all(re.fullmatch(r"\w+ = -?\d+\.\d{4}", line) for line in lines)
    (folder / missing).unlink()
    done = subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    assert missing in done.stderr
