import tomllib

import pytest

from welgen.benches import crossings
from welgen.measure.rf import BenchError

CONDITIONS = ("typical", "slow_hot")


def figures(pae=23.0, margins=(0.2, 0.1, 0.3)):
    common = {"soa_margin_v": 0.0}
    found = {bench: {} for bench in crossings.BENCHES}
    for condition in CONDITIONS:
        found["rf"][condition] = dict(common, pout_dbm=-1.0, pae_pct=pae, de_pct=36.0, vswitch_peak_v=0.7,
                                      soa_margin_v=margins[0])
        found["enable"][condition] = dict(common, vswitch_peak_v=0.7, t90_ns=150.0, tau_ns=80.0,
                                          soa_margin_v=margins[1])
        found["powerdown"][condition] = dict(common, idd_na=35.0, soa_margin_v=margins[2])
    return found


def test_crossing_corners_take_their_familys_vlo_and_q():
    entries = tomllib.loads(crossings.crossing_corners("signoff/classe_base.limits.toml"))["corner"]
    by_name = {entry["name"]: entry for entry in entries}
    assert sorted(by_name) == sorted(crossing[0] for crossing in crossings.BLOCK_CROSSINGS)
    assert by_name["fast_hot_high"]["params"] == {"vlo": 1.32, "inductor_q": 8.8}
    assert by_name["fast_hot_low"]["params"] == {"vlo": 1.08, "inductor_q": 4.5}
    assert by_name["fast_wcs"]["params"] == {"vlo": 1.32, "inductor_q": 8.8}
    assert "res" not in by_name["fast_hot_low"]
    assert (by_name["slow_bcs"]["process"], by_name["slow_bcs"]["cap"]) == ("ss", "bcs")


def test_blocks_cross_fast_hot_transistors_with_wcs_passives_at_both_supplies():
    """The largest coupling MIM beside the leakiest switch, which the gate drive's five crossings leave out."""
    entries = tomllib.loads(crossings.crossing_corners("signoff/classe_bypass.limits.toml"))["corner"]
    by_name = {entry["name"]: entry for entry in entries}
    assert {name: (entry["process"], entry["temp"], entry["res"], entry["cap"], entry["vdd"], entry["params"])
            for name, entry in by_name.items() if name.startswith("fast_hot_wcs")} == {
        "fast_hot_wcs_high": ("ff", 85, "wcs", "wcs", 0.55, {"vlo": 1.32, "inductor_q": 4.5}),
        "fast_hot_wcs_low": ("ff", 85, "wcs", "wcs", 0.45, {"vlo": 1.08, "inductor_q": 4.5}),
    }
    assert len(by_name) == len(crossings.CROSSINGS) + 2


def test_crossing_names_are_their_own():
    names = [crossing[0] for crossing in crossings.BLOCK_CROSSINGS]
    assert len(set(names)) == len(names)
    assert not set(names) & {"typical", "slow_hot", "fast_cold"}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('name = "fast_cold"', 'name = "fast_cold_renamed"'),
    lambda text: text.replace("inductor_q = 4.5", 'inductor_q = "high"'),
    lambda text: text.replace("vlo = 1.32", "volts = 1.32"),
])
def test_crossing_corners_refuse_a_missing_or_garbled_corner(tmp_path, edit):
    limits = tmp_path / "limits.toml"
    limits.write_text(edit(open("signoff/classe_bypass.limits.toml").read()))
    with pytest.raises(BenchError):
        crossings.crossing_corners(limits)


def test_printed_reads_name_equals_number():
    text = "xsw.xm1 VDS 1.0 V at 2 ns, rated 3 V\npout_dbm = -1.5\npae_pct = 23.2\n"
    assert crossings.printed(text, "log") == {"pout_dbm": -1.5, "pae_pct": 23.2}


@pytest.mark.parametrize("text", ["pout_dbm = x\n", "pout dbm = 1\n", "", "no figure here\n"])
def test_printed_refuses_a_garbled_log(text):
    with pytest.raises(BenchError):
        crossings.printed(text, "log")


@pytest.mark.parametrize("value, row, shown", [
    (20.0, {"min": 20}, "20.00"),
    (19.99, {"min": 20}, "**19.99** (miss)"),
    (200.01, {"max": 200}, "**200.01** (miss)"),
    (32.99, {"min": 33, "stretch": True}, "32.99 (under the stretch)"),
    (0.5, None, "0.500"),
])
def test_judged_marks_a_value_just_past_its_row(value, row, shown):
    assert crossings.judged(value, row) == shown


@pytest.mark.parametrize("margins", [(0.2, 0.1, 0.3), (0.3, 0.2, 0.1), (0.1, 0.3, 0.2)])
def test_table_takes_the_least_margin_of_the_benches(margins):
    lines = crossings.table("classe_base", figures(margins=margins), CONDITIONS)
    assert lines[2].startswith("| typical |") and lines[2].endswith("| 0.100 |")


def test_table_marks_the_pae_row():
    lines = crossings.table("classe_base", figures(pae=19.5), CONDITIONS)
    assert "**19.50** (miss)" in lines[2]


def test_table_refuses_a_missing_figure():
    found = figures()
    del found["enable"]["slow_hot"]["t90_ns"]
    with pytest.raises(BenchError, match="no enable.t90_ns at slow_hot"):
        crossings.table("classe_base", found, CONDITIONS)


def test_run_bench_refuses_a_run_without_its_post_log(tmp_path, monkeypatch):
    import subprocess

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, "", "error"))
    with pytest.raises(BenchError, match="left no run"):
        crossings.run_bench("config.toml", "classe_base", "rf")
    run = tmp_path / "build" / "signoff" / "classe_base.sim.rf" / "spec" / "rf" / "typical"
    run.mkdir(parents=True)
    with pytest.raises(BenchError, match="no post.log"):
        crossings.run_bench("config.toml", "classe_base", "rf")
    (run / "post.log").write_text("pout_dbm = -1.5\n")
    assert crossings.run_bench("config.toml", "classe_base", "rf") == {"typical": {"pout_dbm": -1.5}}


# DUTY EDGES

def duty_figures(pout=-3.5):
    return {"pout_dbm": pout, "pae_pct": 23.0, "de_pct": 35.0, "vswitch_peak_v": 0.7, "soa_margin_v": 0.2}


def test_duty_edges_are_the_readmes_range():
    from test_readme import lo_range

    assert lo_range(open("README.md").read()) == crossings.DUTY_EDGES


def test_duty_runs_split_the_runs_by_duty(monkeypatch):
    asked = []

    def runs(config, design, bench, at=()):
        asked.append((bench, tuple(at)))
        return {f"{condition}_duty_{duty}": duty_figures(pout) for condition in CONDITIONS
                for duty, pout in (("0.38", -4.1), ("0.42", -3.9))}

    monkeypatch.setattr(crossings, "run_bench", runs)
    by_duty = crossings.duty_runs("config.toml", "classe_bypass")
    assert asked == [("rf", ("duty=0.38,0.42",))]
    assert by_duty[0.38]["slow_hot"]["pout_dbm"] == -4.1 and by_duty[0.42]["typical"]["pout_dbm"] == -3.9


def test_duty_runs_refuse_a_run_of_no_duty_edge(monkeypatch):
    monkeypatch.setattr(crossings, "run_bench", lambda *args, **kwargs: {
        "slow_hot_duty_0.38": duty_figures(), "slow_hot_duty_0.42": duty_figures(), "slow_hot": duty_figures()})
    with pytest.raises(BenchError, match="no duty edge"):
        crossings.duty_runs("config.toml", "classe_bypass")


@pytest.mark.parametrize("pout, shown", [(-4.0, "| -4.00 |"), (-4.01, "| **-4.01** (miss) |")])
def test_duty_table_marks_the_pout_row_just_past_its_limit(pout, shown):
    rf = {condition: duty_figures() for condition in CONDITIONS}
    by_duty = {0.38: {condition: duty_figures(pout) for condition in CONDITIONS},
               0.42: {condition: duty_figures() for condition in CONDITIONS}}
    lines = crossings.duty_table("classe_bypass", rf, by_duty, CONDITIONS)
    assert [line.split(" | ")[:2] for line in lines[2:5]] == [["| typical", "0.38"], ["| typical", "0.40"],
                                                               ["| typical", "0.42"]]
    assert shown in lines[2] and "miss" not in lines[3] + lines[4]


def test_duty_table_refuses_a_missing_figure():
    rf = {condition: duty_figures() for condition in CONDITIONS}
    by_duty = {0.38: {condition: duty_figures() for condition in CONDITIONS}, 0.42: {"typical": duty_figures()}}
    with pytest.raises(BenchError, match="no rf figures at slow_hot, duty 0.42"):
        crossings.duty_table("classe_bypass", rf, by_duty, CONDITIONS)
    del by_duty[0.38]["typical"]["pout_dbm"]
    with pytest.raises(BenchError, match="no rf figures at typical, duty 0.38"):
        crossings.duty_table("classe_bypass", rf, by_duty, CONDITIONS)
