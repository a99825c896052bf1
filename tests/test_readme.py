import os
import re
import subprocess
import sys
from pathlib import Path

import pytest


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


def rfin_numbers(text, pattern):
    """The numbers that pattern finds in the one rfin row of the README's port table."""
    rows = re.findall(r"^\| `rfin` \|.*\|$", text, re.MULTILINE)
    assert len(rows) == 1, "the port table needs one rfin row"
    found = re.search(pattern, rows[0])
    assert found, rows[0]
    return tuple(float(value) for value in found.groups())


def lo_source(text):
    """Ohms, edge (ps), frequency (MHz) and duty that the rfin row names."""
    return rfin_numbers(text, r"from a (\d+) ohm source with (\d+) ps edges \(0 to 100%\), a square wave at (\d+) MHz "
                              r"with duty cycle ([\d.]+) ")


def lo_range(text):
    """The ends of the duty range that the rfin row names."""
    return rfin_numbers(text, r"with duty cycle [\d.]+ \(([\d.]+) to ([\d.]+)\)")


def check_lo_source(text):
    """The rfin row names the source that the decks are written with."""
    from welgen.benches import decks
    ohms, edge_ps, mhz, duty = lo_source(text)
    assert ohms == decks.RLOAD
    assert edge_ps * 1e-12 == decks.EDGE
    assert round(mhz * 1e6 * decks.PERIOD, 9) == 1
    assert duty == decks.DUTY
    return ohms


def test_the_readmes_lo_source_is_the_decks():
    ohms = check_lo_source(Path("README.md").read_text())
    written = sorted(Path("benches").glob("classe_*/*.sp"))
    assert [f"{deck.parent.name}/{deck.stem}" for deck in written] == [
        f"{design}/{bench}" for design in ("classe_base", "classe_bypass") for bench in ("enable", "powerdown", "rf")]
    for deck in written:
        assert f"Rgen gen rfin {ohms:g}\n" in deck.read_text(), deck


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("with 50 ps edges", "with 51 ps edges"),
    lambda text: text.replace("from a 50 ohm source", "from a 49 ohm source"),
    lambda text: text.replace("duty cycle 0.4 (", "duty cycle 0.41 ("),
    lambda text: text.replace("at 400 MHz", "at 401 MHz"),
])
def test_a_lo_source_just_off_the_decks_fails(edit):
    with pytest.raises(AssertionError):
        check_lo_source(edit(Path("README.md").read_text()))


@pytest.mark.parametrize("reader, edit", [
    (lo_source, lambda text: text.replace("| `rfin` |", "| `lo` |")),
    (lo_source, lambda text: text.replace("from a 50 ohm source with 50 ps edges (0 to 100%), ", "")),
    (lo_source, lambda text: text.replace("with 50 ps edges", "with fast edges")),
    (lo_source, lambda text: text + "\n| `rfin` | input | 0 to `vlo` | LO drive |\n"),
    (lo_range, lambda text: text.replace("| `rfin` |", "| `lo` |")),
    (lo_range, lambda text: text.replace(" (0.38 to 0.42)", "")),
    (lo_range, lambda text: text.replace("(0.38 to 0.42)", "(0.38 to x)")),
    (lo_range, lambda text: text + "\n| `rfin` | input | 0 to `vlo` | LO drive |\n"),
])
def test_a_missing_or_garbled_lo_source_fails(reader, edit):
    with pytest.raises(AssertionError):
        reader(edit(Path("README.md").read_text()))


def test_a_duty_range_just_off_the_crossings_fails():
    from welgen.benches import crossings

    text = Path("README.md").read_text().replace("(0.38 to 0.42)", "(0.38 to 0.43)")
    assert lo_range(text) != crossings.DUTY_EDGES
