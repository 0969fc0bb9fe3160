import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def readme_example():
    """The PHY example of the README's section on the loop model."""
    section = ROOT.joinpath("README.md").read_text().split("## Loop model", 1)[1]
    found = re.search(r"```python\n(.*?)```", section, re.S)
    assert found, "the README's loop model section has no Python example"
    return found.group(1)


def test_the_readme_example_imports_the_installed_package():
    assert "from nelqa import phy" in readme_example()


def test_the_model_installs_as_nelqa_and_runs_from_another_folder(tmp_path):
    # the files a clone holds for the package, so the build leaves the repository untouched
    clone = tmp_path / "clone"
    (clone / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "pyproject.toml", clone)
    shutil.copytree(ROOT / "model", clone / "model", symlinks=True, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "rtl" / "trim_tables.svh", clone / "rtl")
    site = tmp_path / "site"
    installed = subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--no-deps", "--no-cache-dir",
                                "--target", str(site), str(clone)], capture_output=True, text=True)
    assert installed.returncode == 0, installed.stdout + installed.stderr
    assert not (site / "nelqa" / "trim_tables.svh").is_symlink()
    packaged = {path.name for path in (site / "nelqa" / "corners").glob("*.json")}
    assert {f"{corner}{kind}.json" for corner in ("tt", "ss", "ff") for kind in ("", "_noise")} <= packaged

    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    check = ("import importlib.util\n"
             "assert importlib.util.find_spec('model') is None, 'the repository is on the path'\n"
             + readme_example()
             + "assert phy.__file__.startswith(" + repr(str(site)) + ")\n"
             "assert trace.lock_cycle() is not None and abs(trace.phase_error[-1]) < 10e-12\n")
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    environment["PYTHONPATH"] = str(site)
    result = subprocess.run([sys.executable, "-c", check], cwd=elsewhere, env=environment, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    cycle, error, code = result.stdout.split()[:3]
    assert 1e-6 < float(cycle) < 4e-6 and abs(float(error)) < 10e-12 and 0 <= int(code) <= 1023
