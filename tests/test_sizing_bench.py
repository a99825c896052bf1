import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from welgen.benches import ngspice, spec
from welgen.measure.rf import F0, MEASURED, STEP, BenchError, Span
from welgen.sizing import bench, search
from welgen.sizing.bench import Amplifier, Inductor
from welgen.study.networks import RLOAD

PERIOD = 1 / F0


def slow_hot():
    return spec.corners()["slow_hot"]


def amplifier(**changes):
    values = dict(network="base", drive="ac", switch_width=800.0, gate_switch_width=40.0, c0=1.2e-12,
                  c1=4.9e-12, c2=4.9e-12, c3=14.8e-12, l0=Inductor(14.4e-9, {"slow_hot": 2.5}),
                  l1=Inductor(17.8e-9, {"slow_hot": 9.9}), coupling=5e-12, bias_ratio=0.65, bias_resistor=3000.0)
    values.update(changes)
    return Amplifier(**values)


def dc_amplifier():
    return amplifier(drive="dc", coupling=0.0, bias_ratio=0.0, bias_resistor=0.0)


# CORNERS AND LIMITS

def test_corners_read_the_specification():
    corners = spec.corners()
    assert set(corners) == {"typical", "slow_hot", "fast_cold"}
    corner = corners["slow_hot"]
    assert (corner.process, corner.vdd, corner.temp, corner.cap) == ("ss", 0.45, 85.0, "wcs")
    assert (corner.vlo, corner.inductor_q) == (1.08, 4.5)
    assert corners["typical"].cap == "typ"


def test_limits_read_the_specification():
    limits = bench.limits()
    assert limits.pout_dbm == -4.0
    assert limits.pae_pct == 20.0
    assert limits.peak_v == 2.0
    assert limits.area_um2 == 600000.0
    assert limits.enable_ns == 200.0


def without(name):
    """The limits file less the one table named name, still valid TOML."""
    blocks = re.split(r"(?m)^(?=\[\[)", spec.LIMITS.read_text())
    kept = [block for block in blocks if f'name = "{name}"' not in block]
    assert len(kept) == len(blocks) - 1
    text = "".join(kept)
    tomllib.loads(text)
    return text


def test_missing_limits_file_raises(tmp_path):
    for read in (spec.corners, bench.limits):
        with pytest.raises(BenchError, match="no limits file"):
            read(tmp_path / "absent.toml")


def test_garbled_limits_file_raises(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text('kind = "analog\n[[corner]\nname = "typical"\n')
    for read in (spec.corners, bench.limits):
        with pytest.raises(BenchError, match="garbled.toml"):
            read(path)


def test_missing_corner_raises(tmp_path):
    path = tmp_path / "no_slow_hot.toml"
    path.write_text(without("slow_hot"))
    bench.limits(path)
    with pytest.raises(BenchError, match="no corner slow_hot"):
        spec.corners(path)


def test_missing_row_raises(tmp_path):
    path = tmp_path / "no_pae.toml"
    path.write_text(without("pae"))
    assert set(spec.corners(path)) == {"typical", "slow_hot", "fast_cold"}
    with pytest.raises(BenchError, match="pae"):
        bench.limits(path)


@pytest.mark.parametrize("cap", ["typ", "bcs", "wcs"])
def test_corner_with_cap(cap):
    corner = slow_hot().with_cap(cap)
    assert corner.cap == cap
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.45, 85.0)


def test_corner_with_unknown_cap_raises():
    with pytest.raises(BenchError, match="nokit"):
        slow_hot().with_cap("nokit")


# AMPLIFIER

def test_amplifiers_of_both_networks_build():
    assert amplifier().bias_time == pytest.approx(3000.0 * (1.1 * 5e-12 + 800 * bench.GATE_CAPACITANCE))
    dc_amplifier()
    amplifier(network="bypass", drive="dc", c4=2e-12, coupling=0.0, bias_ratio=0.0, bias_resistor=0.0)


def test_bias_time_counts_the_switch_gate():
    # 20 kOhm charging 5 pF at its largest corner (5.5 pF) and 800 um at 2.38 fF/um, 148.1 ns, where the
    # MIM alone gives 100 ns
    wide = amplifier(bias_resistor=20e3)
    assert wide.bias_time == pytest.approx(148.08e-9, rel=1e-4)
    assert amplifier(bias_resistor=20e3, switch_width=400.0).bias_time < wide.bias_time
    assert bench.timing(wide).gap == 60
    assert bench.timing(amplifier(bias_resistor=20e3, switch_width=10.0)).gap == 45


def test_gate_load_takes_the_largest_mim_corner():
    assert bench.gate_load(2e-12, 0.0) == pytest.approx(2.2e-12)
    assert bench.gate_load(0.0, 100.0) == pytest.approx(100 * bench.GATE_CAPACITANCE)


CAP_DECK = """* cap_cmim of 20 um square at the corner {corner}

.lib {models}/cornerCAP.lib {corner}

Vc c 0 dc 0 ac 1
Xc c 0 cap_cmim w=20u l=20u

.control
set num_threads=1
ac lin 1 400e6 400e6
let cmim = -imag(i(vc)) / (2 * pi * 400e6)
print cmim
echo {done}
.endc

.end
"""


def mim_at(tmp_path, corner):
    folder = tmp_path / corner
    folder.mkdir()
    return capacitance(folder, CAP_DECK.replace("{corner}", corner), "cmim")


def test_largest_mim_corner_is_the_kits(tmp_path):
    # A second simulation: the kit's cap_wcs over cap_typ on one drawn MIM, and cap_bcs below both
    typical = mim_at(tmp_path, "cap_typ")
    largest = mim_at(tmp_path, "cap_wcs")
    least = mim_at(tmp_path, "cap_bcs")
    assert largest / typical == pytest.approx(bench.MIM_LARGEST, rel=0.01)
    assert least < typical < largest


@pytest.mark.parametrize("changes, message", [
    (dict(switch_width=605.0), "fingers"),
    (dict(c1=0.0), "c1 is missing"),
    (dict(c4=1e-12), "c4"),
    (dict(network="bypass"), "c4"),
    (dict(coupling=0.0), "coupling"),
    (dict(drive="dc", coupling=0.0, bias_resistor=0.0), "dc drive"),
    (dict(c0=50e-15), "c0"),
    (dict(network="cascode"), "network"),
    (dict(gate_switch_width=-1.0), "gate switch width"),
    (dict(bias_ratio=0.0), "bias under vlo"),
    (dict(feed_length=6.0, feed_segments=3, replica_fingers=4), "or a bias cell"),
    (dict(bias_ratio=0.0, feed_length=6.0, feed_segments=3, replica_fingers=1), "bias cell of feed"),
    (dict(bias_ratio=0.0, feed_length=0.0, feed_segments=3, replica_fingers=4), "bias cell of feed"),
    (dict(drive="dc", coupling=0.0, bias_resistor=0.0, bias_ratio=0.0, feed_length=6.0, feed_segments=3,
          replica_fingers=4), "dc drive"),
])
def test_bad_amplifier_raises(changes, message):
    with pytest.raises(BenchError, match=message):
        amplifier(**changes)


def test_amplifier_with_a_bias_cell_and_no_series_switch():
    point = amplifier(gate_switch_width=0.0, bias_ratio=0.0, feed_length=6.0, feed_segments=3, replica_fingers=4)
    assert point.drawn_bias and not amplifier().drawn_bias


# DECK

def test_mim_side_of_one_picofarad():
    side = bench.mim_side(1e-12)
    assert side == pytest.approx(25.7666, abs=1e-4)
    assert 1.5e-15 * side ** 2 + 4 * 40e-18 * side == pytest.approx(1e-12, rel=1e-12)


def test_mim_lines_split_a_large_capacitor():
    lines = bench.mim_lines("c3", "out", "0", 20e-12)
    assert lines[0] == "Vc3 out c3_s 0"
    assert len(lines) == 4
    side = bench.mim_side(20e-12 / 3)
    for index, line in enumerate(lines[1:]):
        assert line == f"Xc3_{index} c3_s 0 cap_cmim w={side:.3f}u l={side:.3f}u"
    assert bench.mim_lines("c3", "out", "0", 0.0) == []


def test_deck_at_slow_hot():
    text = bench.deck(amplifier(), slow_hot())
    lib = [line for line in text.splitlines() if line.startswith(".lib")]
    assert lib[0].endswith("cornerMOShv.lib mos_ss")
    assert lib[1].endswith("cornerMOSlv.lib mos_ss")
    assert lib[2].endswith("cornerCAP.lib cap_wcs")
    assert ".temp 85\n" in text
    assert " m=" not in text


def test_deck_without_spiral_resistance_raises():
    with pytest.raises(BenchError, match="typical"):
        bench.deck(amplifier(), spec.corners()["typical"])


# FIGURES
# Synthetic waveforms of a dc-driven amplifier, whose windows are periods 40 to 50 and 50 to 60.

WINDOWS = bench.timing(dc_amplifier())
LATE = WINDOWS.late * PERIOD
PHASE = 0.3                   # rad, where the gate rises through its middle


def waveforms(amplitude=0.2, harmonics=(0.0, 0.0), early_power=1.0, early_gate=1.0):
    samples = round(PERIOD / STEP)
    times = np.arange(WINDOWS.early * samples, WINDOWS.periods * samples + 1) * STEP
    phase = 2 * math.pi * F0 * times
    early = times < LATE - STEP / 2
    vectors = {name: np.zeros_like(times) for name in bench.COLUMNS}

    out = amplitude * np.sin(phase) + harmonics[0] * np.sin(2 * phase) + harmonics[1] * np.cos(3 * phase)
    vectors["v(out)"] = np.where(early, math.sqrt(early_power), 1.0) * out
    vectors["v(g)"] = np.where(early, early_gate, 1.0) * 0.5 + 0.5 * np.sin(phase - PHASE)
    vectors["v(d)"] = 0.2 + 0.5 * (1 - np.cos(phase))
    vectors["v(gen)"] = 0.54 * (1 + np.sin(phase))
    vectors["i(vgen)"] = -vectors["v(gen)"] / 100
    vectors["v(rfin)"] = vectors["v(gen)"] + RLOAD * vectors["i(vgen)"]
    vectors["i(vdd)"] = np.full_like(times, -2e-3)
    vectors["i(vsw)"] = 3e-3 * np.sin(phase)
    return times, vectors


def figures_of(times, vectors):
    return bench.figures(times, vectors, dc_amplifier(), slow_hot())


def test_figures_of_a_sine():
    result = figures_of(*waveforms(amplitude=0.2))
    assert result.pout == pytest.approx(0.2 ** 2 / 100, rel=1e-6)
    assert result.pdc == pytest.approx(0.45 * 2e-3, rel=1e-9)
    assert result.pin == pytest.approx(0.54 ** 2 * 1.5 / 100, rel=1e-6)
    assert result.pin_rfin == pytest.approx(result.pin / 2, rel=1e-6)
    assert set(result.losses) == {"l0", "l1", "switch", "c0", "c1", "c2", "c3"}
    assert result.switch_rms == pytest.approx(3e-3 / math.sqrt(2), rel=1e-6)
    assert result.peak == pytest.approx(1.2, abs=1e-9)
    assert result.turn_on == pytest.approx((0.2 + 0.5 * (1 - math.cos(PHASE))) / 0.45, rel=1e-4)
    assert result.harmonics == pytest.approx((0.0, 0.0), abs=1e-15)
    assert result.settled
    assert result.pae == pytest.approx(100 * (result.pout - result.pin) / result.pdc)


def test_pdc_counts_en_and_vlo():
    times, vectors = waveforms(amplitude=0.2)
    vectors["i(ven)"] = np.full_like(times, -16e-6)
    vectors["i(vlo)"] = np.full_like(times, -3e-6)
    result = figures_of(times, vectors)
    vlo = slow_hot().vlo
    assert result.pdc == pytest.approx(0.45 * 2e-3 + vlo * 16e-6 + vlo * 3e-6, rel=1e-9)


def test_gate_low_level_of_a_sine():
    assert figures_of(*waveforms(amplitude=0.2)).gate_low == pytest.approx(0.0, abs=1e-3)


def test_harmonics_leave_pout_unchanged():
    result = figures_of(*waveforms(amplitude=0.2, harmonics=(0.05, 0.02)))
    assert result.pout == pytest.approx(0.2 ** 2 / 100, rel=1e-6)
    assert result.harmonics[0] == pytest.approx(0.05 ** 2 / 100, rel=1e-6)
    assert result.harmonics[1] == pytest.approx(0.02 ** 2 / 100, rel=1e-6)


def test_peak_is_taken_from_the_late_window_only():
    times, vectors = waveforms()
    vectors["v(d)"][np.argmin(np.abs(times - (WINDOWS.early + 5) * PERIOD))] = 3.0
    assert figures_of(times, vectors).peak == pytest.approx(1.2, abs=1e-9)
    vectors["v(d)"][np.argmin(np.abs(times - (WINDOWS.late + 5.5) * PERIOD))] = 1.7
    assert figures_of(times, vectors).peak == 1.7


@pytest.mark.parametrize("change, settled", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_settling_of_pout(change, settled):
    result = figures_of(*waveforms(early_power=1 + change))
    assert result.drift[0] == pytest.approx(abs(change), rel=1e-3)
    assert result.settled is settled


@pytest.mark.parametrize("change, settled", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_settling_of_the_gate(change, settled):
    result = figures_of(*waveforms(early_gate=1 + change))
    assert result.drift[1] == pytest.approx(abs(change), rel=1e-3)
    assert result.settled is settled


# NGSPICE

def fourier_magnitudes(text, vector):
    """Harmonic number to magnitude, from the table of ngspice's fourier command."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if f"Fourier analysis for {vector}" in line)
    found = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) == 6 and fields[0].isdigit():
            found[int(fields[0])] = float(fields[2])
        elif found and not fields:
            break
    return found


def test_bench_against_ngspice_fourier(tmp_path):
    folder = tmp_path / "bench"
    result = bench.simulate(amplifier(), slow_hot(), folder, keep=True)
    assert result.settled

    # Second method: ngspice's own Fourier analysis of the last period of the same deck
    deck = (folder / "bench.cir").read_text()
    assert deck.count("\nrun\n") == 1
    (folder / "fourier.cir").write_text(deck.replace("\nrun\n", "\nrun\nfourier 400e6 v(out)\n"))
    with open(folder / "fourier.log", "w") as log:
        status = subprocess.run([shutil.which("ngspice"), "-b", "fourier.cir"], cwd=folder,
                                env=ngspice.environment(), stdout=log, stderr=subprocess.STDOUT).returncode
    assert status == 0
    text = (folder / "fourier.log").read_text(errors="replace")
    ngspice.check_log(text)
    magnitudes = fourier_magnitudes(text, "v(out)")
    assert result.pout == pytest.approx(magnitudes[1] ** 2 / (2 * RLOAD), rel=0.02)
    assert result.harmonics[0] == pytest.approx(magnitudes[2] ** 2 / (2 * RLOAD), rel=0.02)

    # The rest of Pdc + Pin goes to the generator's 50 ohm, the series switch and the gate
    assert result.pdc + result.pin >= result.pout + sum(result.losses.values())
    assert 0 < result.pout < result.pdc

    # The generator's power less what its own 50 ohm burns is the power into rfin
    times, vectors = ngspice.read_wave(folder / "wave.txt", bench.COLUMNS)
    late = Span(times, bench.timing(amplifier()).late, MEASURED)
    burnt = RLOAD * late.mean(vectors["i(vgen)"] ** 2)
    assert result.pin - result.pin_rfin == pytest.approx(burnt, rel=1e-3)
    assert 0 < result.pin_rfin < result.pin


def capacitance(tmp_path, deck, name):
    executable = shutil.which("ngspice")
    assert executable is not None, "ngspice is not on PATH"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    (tmp_path / "probe.cir").write_text(deck.format(models=models, done=ngspice.DONE))
    (tmp_path / ".spiceinit").write_text(ngspice.spiceinit())
    run = subprocess.run([executable, "-b", "probe.cir"], cwd=tmp_path, env=ngspice.environment(),
                         capture_output=True, text=True)
    assert run.returncode == 0
    ngspice.check_log(run.stdout + run.stderr)
    found = re.search(rf"^{name}\s*=\s*(\S+)$", run.stdout, re.MULTILINE)
    assert found, f"ngspice printed no {name}"
    return float(found.group(1))


DRAIN_DECK = """* drain capacitance of sg13_hv_nmos

.lib {models}/cornerMOShv.lib mos_tt
.temp 27

Vd d 0 dc 0.5 ac 1
Xsw d 0 0 0 sg13_hv_nmos w=100u l=0.45u ng=10

.control
set num_threads=1
ac lin 1 400e6 400e6
let cdrain = -imag(i(vd)) / (2 * pi * 400e6)
print cdrain
echo {done}
.endc

.end
"""


def test_drain_capacitance_per_um(tmp_path):
    cdrain = capacitance(tmp_path, DRAIN_DECK, "cdrain")
    assert cdrain / 100 == pytest.approx(search.DRAIN_CAPACITANCE, rel=0.10)


GATE_DECK = """* gate capacitance of sg13_hv_nmos, on

.lib {{models}}/cornerMOShv.lib mos_{process}
.temp {temp}

Vd d 0 dc 0.05
Vg g 0 dc {vlo} ac 1
Xsw d g 0 0 sg13_hv_nmos w=100u l=0.45u ng=10

.control
set num_threads=1
ac lin 1 400e6 400e6
let cgate = -imag(i(vg)) / (2 * pi * 400e6)
print cgate
echo {{done}}
.endc

.end
"""


def gate_capacitance(tmp_path, corner):
    deck = GATE_DECK.format(process=corner.process, temp=corner.temp, vlo=corner.vlo)
    return capacitance(tmp_path, deck, "cgate") / 100


def test_gate_capacitance_per_um(tmp_path):
    corners = spec.corners()
    fast = gate_capacitance(tmp_path, corners["fast_cold"])
    assert fast == pytest.approx(bench.GATE_CAPACITANCE, rel=0.02)

    # The fast corner loads the gate most, so the time constant taken with it is the longest
    for name in ("typical", "slow_hot"):
        assert gate_capacitance(tmp_path, corners[name]) < fast


# ENABLE RUN

def test_enable_deck_steps_en_and_the_bias():
    text = bench.enable_deck(amplifier(), slow_hot())
    assert ".ic" not in text
    assert "Ven en 0 pulse(0 1.08 1e-08 " in text
    assert f"Vbias bias 0 pulse(0 {ngspice.number(0.65 * 1.08)} 1e-08 " in text
    assert ".tran 5e-12 8e-07 0 5e-12" in text
    assert "wrdata wave.txt " + " ".join(bench.COLUMNS) + " v(en)" in text
    with pytest.raises(BenchError, match="ac drive"):
        bench.enable_deck(dc_amplifier(), slow_hot())



def test_enable_deck_with_the_drawn_cells_steps_en_alone():
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {"slow_hot": 0.9}, 60e-9)
    text = bench.enable_deck(amplifier(gate_switch_width=0.0), slow_hot(), cells=cells)
    assert "Ven en 0 pulse(0 1.08 1e-08 " in text
    assert "Vbias" not in text.replace("Vbias unused_vbias 0 0", "")
    assert ".ic" not in text and "Xrb g bias 0 classe_rb" in text


def enable_waves(tau=40e-9, start=bench.ENABLE_AT, drain=1.4):
    times = np.arange(round(bench.ENABLE_STOP / STEP) + 1) * STEP
    phase = 2 * math.pi * F0 * times
    grown = np.where(times > start, 1 - np.exp(-(times - start) / tau), 0.0)
    return times, {"v(en)": np.clip((times - start) / bench.EDGE, 0, 1) * 1.08,
                   "v(out)": 0.2 * grown * np.sin(phase),
                   "v(d)": drain * grown * (1 + np.sin(phase)) / 2,
                   "v(g)": 0.5 * grown + 0.3 * np.sin(phase)}


def test_enable_figures_of_known_envelopes():
    # Hand calculation: envelopes 1 - exp(-t / tau) reach 90% at tau ln 10 from en's start, and en
    # reaches half vlo half an edge after its start; the gate's mean has the same tau.
    times, vectors = enable_waves()
    found = bench.enable_figures(times, vectors, 1.08)
    expected = 40e-9 * math.log(10) - bench.EDGE / 2
    assert expected <= found.t90 + STEP
    assert found.t90 < expected + 1 / F0
    assert found.peak == pytest.approx(1.4, rel=1e-3)
    assert found.time_constant == pytest.approx(40e-9, rel=0.03)


def test_enable_figures_refuse_an_en_that_never_rises():
    times, vectors = enable_waves()
    vectors["v(en)"] = np.zeros_like(times)
    with pytest.raises(BenchError, match="en never rises"):
        bench.enable_figures(times, vectors, 1.08)


def test_gate_deck_cuts_the_run_to_its_periods():
    cells = bench.GateCells(("* cells",), ("Xrb g bias 0 classe_rb",), {"slow_hot": 0.9}, 60e-9)
    text = bench.gate_deck(amplifier(gate_switch_width=0.0), slow_hot(), cells, periods=20)
    assert ".tran 5e-12 5e-08 2.5e-08 5e-12" in text
    assert ".ic " in text and "v(bias)=0.9" in text
    with pytest.raises(BenchError, match="nothing ahead"):
        bench.gate_deck(amplifier(gate_switch_width=0.0), slow_hot(), cells, periods=MEASURED)


def test_enable_figures_refuse_a_missing_wave():
    times, vectors = enable_waves()
    del vectors["v(out)"]
    with pytest.raises(BenchError, match="lack v\\(out\\)"):
        bench.enable_figures(times, vectors, 1.08)


def test_edited_deck_needs_every_key():
    assert bench.edited("a 1\nb 2\n", {"a ": "a 3", "b ": None}) == "a 3\n"
    with pytest.raises(BenchError, match="lacks"):
        bench.edited("a 1\n", {"c ": "c 1"})


def test_settled_low_moves_with_the_mean():
    # Hand calculation: a gate of 0.9 V - 0.4 V sin over the last periods has its least at 0.5 V and
    # its mean at 0.9 V; with a preset of 0.93 V the least moves up by 0.03 V to 0.53 V
    times = np.arange(round(20 / F0 / STEP) + 1) * STEP
    gate = 0.9 - 0.4 * np.sin(2 * math.pi * F0 * times)
    assert bench.settled_low(times, gate, 0.93) == pytest.approx(0.53, abs=1e-4)
    assert bench.settled_low(times, gate, 0.87) == pytest.approx(0.47, abs=1e-4)


def test_settled_low_refuses_a_garbled_wave():
    times = np.arange(round(20 / F0 / STEP) + 1) * STEP
    gate = np.full(len(times), 0.9)
    gate[7] = np.nan
    with pytest.raises(BenchError, match="gate levels"):
        bench.settled_low(times, gate, 0.9)
    with pytest.raises(BenchError, match="gate levels"):
        bench.settled_low(times, gate[:5], 0.9)
