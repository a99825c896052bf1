import os
import subprocess
import sys

PROCESSES = 8

# Each child imports klayout first, says it is ready, then waits on its stdin, so that the
# eight loads of the kit start within a millisecond of each other.
CHILD = """
import sys
import tempfile
import klayout.db
import welgen.tech
print("ready", flush=True)
sys.stdin.readline()
welgen.tech.pcell_library()
print("loaded", tempfile.gettempdir(), flush=True)
"""


def environment(temporary):
    settings = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH",)}
    settings["TMPDIR"] = str(temporary)
    return settings


def load_at_once(temporary):
    children = [subprocess.Popen([sys.executable, "-P", "-c", CHILD], stdin=subprocess.PIPE,
                                 stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                 env=environment(temporary))
                for _ in range(PROCESSES)]
    try:
        for child in children:
            assert child.stdout.readline().strip() == "ready", child.stderr.read()
        for child in children:
            child.stdin.write("go\n")
            child.stdin.flush()
        results = [child.communicate(timeout=300) for child in children]
    finally:
        for child in children:
            if child.poll() is None:
                child.kill()
    return [(child.returncode, out, err) for child, (out, err) in zip(children, results)]


def test_eight_processes_load_the_kit_at_once(tmp_path):
    results = load_at_once(tmp_path)
    failed = [err.strip().splitlines()[-1:] for status, out, err in results
              if status != 0 or "loaded" not in out]
    assert not failed, f"{len(failed)} of {PROCESSES} loads failed: {failed}"
    assert all(out.split() == ["loaded", str(tmp_path)] for _, out, _ in results), \
        "a load did not give the temporary directory back"
    assert os.listdir(tmp_path) == [], "the loads left files in the temporary directory"

