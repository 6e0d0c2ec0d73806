import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_make_without_python_3_11_stops_with_one_line(tmp_path):
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([shutil.which("make"), "--no-print-directory", "venv"], cwd=tmp_path,
                            env={"PATH": str(empty), "HOME": str(tmp_path)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.endswith("*** python3.11 is not on the PATH (pastrimsizer runs on Python 3.11).  Stop.\n")
    assert len(result.stderr.splitlines()) == 1
    assert not (tmp_path / ".venv").exists()
