import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def import_check(**environment):
    settings = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "MAKEFLAGS", "MFLAGS")}
    settings.update(environment)
    return subprocess.run(["make", "-s", "import-check"], cwd=ROOT, env=settings, capture_output=True, text=True)


def test_import_check_passes_on_the_installed_package():
    run = import_check()
    assert run.returncode == 0, run.stdout + run.stderr


def test_import_check_refuses_the_source_tree():
    run = import_check(PYTHONPATH=ROOT)
    assert run.returncode != 0
    assert f"welgen is imported from {ROOT}/welgen/__init__.py" in run.stderr
