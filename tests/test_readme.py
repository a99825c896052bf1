import os
import re
import subprocess
import sys
from pathlib import Path


def example():
    text = Path("README.md").read_text()
    section = text[text.index("### Example"):text.index("## Ports of classe_base")]
    return re.search(r"python -P -c '\n(.*?)'\n", section, re.DOTALL).group(1)


def test_the_readmes_example_writes_three_views(tmp_path):
    (tmp_path / "tmp").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path / "tmp"))
    done = subprocess.run([sys.executable, "-P", "-c", example()], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert "pF in build/demo_c/demo_c" in done.stdout
    for suffix in (".spice", ".gds", ".lef"):
        assert (tmp_path / "build" / "demo_c" / f"demo_c{suffix}").stat().st_size > 0
    assert ".subckt demo_c top bottom" in (tmp_path / "build" / "demo_c" / "demo_c.spice").read_text()
