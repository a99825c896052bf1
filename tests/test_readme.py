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


def test_the_readmes_lo_source_is_the_decks():
    from welgen.benches import decks
    text = Path("README.md").read_text()
    row = re.search(r"^\| `rfin` \|.*\|$", text, re.MULTILINE).group(0)
    found = re.search(r"from a (\d+) ohm source with (\d+) ps edges \(0 to 100%\), a square wave at (\d+) MHz "
                      r"with duty cycle ([\d.]+) ", row)
    assert found, row
    ohms, edge_ps, mhz, duty = found.groups()
    assert float(ohms) == decks.RLOAD
    assert float(edge_ps) * 1e-12 == decks.EDGE
    assert round(float(mhz) * 1e6 * decks.PERIOD, 9) == 1
    assert float(duty) == decks.DUTY
    for deck in sorted(Path("benches").glob("classe_*/*.sp")):
        assert f"Rgen gen rfin {ohms}\n" in deck.read_text(), deck
