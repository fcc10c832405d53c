import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from echtap import measure, netlist, post

CASES = Path(__file__).parent / "cases"


def run_post(folder, bench, monkeypatch, capsys, temp=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    code = post.main([bench])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def write_table(path, names, columns):
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def write_raw(path, columns):
    """A binary raw file as ngspice writes it, from columns by name, time first."""
    names = list(columns)
    points = len(columns[names[0]])
    listing = "".join(f"\t{index}\t{name if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}\n"
                      for index, name in enumerate(names))
    header = (f"Title: test record\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {points}\nVariables:\n{listing}Binary:\n")
    path.write_bytes(header.encode() + np.column_stack([columns[name] for name in names]).astype("<f8").tobytes())


# npn13G2 of the test run, a gm pair inside the dut, its tail's mirror and a follower at the top,
# each as (device, collector, emitter, the net that sets its Vce in a record)
RUN_NPN = [("xdut.xq1", "xdut.loadp", "xdut.tail", "xdut.loadp"), ("xdut.xq2", "xdut.loadn", "xdut.tail", "xdut.loadn"),
           ("xdut.xmirror.xqm", "xdut.sink", "0", "xdut.sink"), ("xqf", "vdd", "out", "out")]


def write_npn_run(folder):
    """The run folder's deck and cells, as signoff leaves them, holding the devices of RUN_NPN."""
    (folder / "cells.spice").write_text(
        "* cells\n.subckt mirror sink vss\nxqm sink bias vss vss npn13G2 Nx=8\nr1 bias vss 1k\n.ends mirror\n"
        ".subckt dut out vdd vss\nxq1 loadp inp tail vss npn13G2 Nx=8\nxq2 loadn inn tail vss npn13G2 Nx=8\n"
        "xmirror sink vss mirror\nrt tail sink 10\nrl vdd loadp 256\n.ends dut\n")
    (folder / "run.sp").write_text("* run at tt\n.include cells.spice\nxdut out vdd 0 dut\n"
                                   "xqf vdd drive out 0 npn13G2 Nx=4\nvsupply vdd 0 1.8\n.end\n")


def npn_record(time, vce=None, extra=None, vdd=1.8):
    """Nets of RUN_NPN over time, with every device at a Vce of 0.6 V or less, unless vce names a
    device with its Vce waveform; extra adds or replaces nets, such as a supply ramp."""
    nets = {"time": time, "vdd": np.full_like(time, vdd), "xdut.tail": np.full_like(time, 0.5),
            "xdut.loadp": np.full_like(time, 1.1), "xdut.loadn": np.full_like(time, 1.1),
            "xdut.sink": np.full_like(time, 0.45), "out": np.full_like(time, vdd - 0.6)} | (extra or {})
    for device, collector, emitter, knob in RUN_NPN:
        if device in (vce or {}):
            level = vce[device](time)
            nets[knob] = nets.get(emitter, 0.0) + level if knob == collector else nets[collector] - level
    return nets


def level_record(time, level_dbm, carrier):
    peak = np.sqrt(2 * 100 * 1e-3 * 10 ** (np.asarray(level_dbm) / 10))
    return peak * np.sin(2 * np.pi * carrier * time)


def write_loop_record(folder, name, level_dbm_of_time, stop=2e-6, step=0.8e-6, carrier=0.9e9, vce=None, fall=None,
                      markers=None):
    """A loop bench's record: output carrier with the given level, marker at the step, and the run's
    deck with npn.raw (every device low unless vce gives a device's Vce); with fall, a second
    marker column that rises there, and markers adds more columns by name and rise time."""
    time = np.arange(0, stop, 1 / carrier / 24)
    write_npn_run(folder)
    write_raw(folder / "npn.raw", npn_record(time, vce))
    names = ["time", "vout", "mark", "v(carrier)"]
    columns = [time, level_record(time, level_dbm_of_time(time), carrier), (time >= step).astype(float),
               np.full_like(time, carrier)]
    for marker, at in (({"fall": fall} if fall is not None else {}) | (markers or {})).items():
        names.append(marker)
        columns.append((time >= at).astype(float))
    write_table(folder / name, names, columns)


def decay_to(final_dbm, step=0.8e-6, start_dbm=6.0, tau=0.1e-6):
    return lambda time: np.where(time < step, -10.0, final_dbm + (start_dbm - final_dbm) * np.exp(-np.clip(time - step, 0, None) / tau))


def attack_and_release(attack_tau, release_tau, released_dbm=-10.0, step=0.8e-6, fall=1.6e-6, slow=None, slow_tau=None):
    """16 dB above the setpoint at the step and 16 dB below it at the fall, each decaying back; with
    slow, 16 dB above it again there, decaying with slow_tau."""
    attack = decay_to(-10.0, step, 6.0, attack_tau)
    release = decay_to(released_dbm, fall, -26.0, release_tau)
    if slow is None:
        return lambda time: np.where(time < fall, attack(time), release(time))
    slow_attack = decay_to(-10.0, slow, 6.0, slow_tau)
    return lambda time: np.where(time < fall, attack(time), np.where(time < slow, release(time), slow_attack(time)))


SETTLE_MARKERS = {"switch": 2.4e-6, "slow": 2.5e-6, "enable": 20e-9}


def settle_record(folder, attack_tau, release_tau, slow_tau, dip=None, **options):
    """The settle bench's record: fast attack at 0.8 us, release at 1.6 us, fast low at 2.4 us and
    the slow attack at 2.5 us; dip adds a level change (dB, start, length) after the enable edge."""
    levels = attack_and_release(attack_tau, release_tau, slow=2.5e-6, slow_tau=slow_tau, **options)
    if dip:
        size, start, length = dip
        levels = (lambda base: lambda t: base(t) + size * ((t >= start) & (t < start + length)))(levels)
    write_loop_record(folder, "settle.txt", levels, stop=4.5e-6, fall=1.6e-6, markers=SETTLE_MARKERS)


# gain

def write_gain(folder, ripple_by_frequency, outer_ripple=None, skipped=()):
    """A law of -30 dB/V with a given ripple amplitude at each frequency; outer_ripple replaces the
    ripple outside the central 18 dB, and no point is written inside a skipped range of vctrl."""
    vctrl = np.round(np.arange(0.2, 1.2001, 0.02), 6)
    for low, high in skipped:
        vctrl = vctrl[(vctrl < low) | (vctrl > high)]
    rows = []
    for v in vctrl:
        for frequency in np.arange(0.8e9, 2.71e9, 0.1e9):
            line = 14 - 30 * (v - 0.2) - frequency / 1e9
            centre = 14 - 15 - frequency / 1e9
            ripple = ripple_by_frequency.get(round(frequency / 1e8), 0.0)
            if outer_ripple is not None and abs(line - centre) > 9:
                ripple = outer_ripple
            rows.append((frequency, line + ripple * math.cos(2 * math.pi * (v - 0.2) / 0.2), v))
    write_table(folder / "gain.txt", ["frequency", "s21_db", "vctrl_v"], list(zip(*rows)))


def test_gain_figures_of_a_known_law(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, {})
    code, printed = run_post(tmp_path, "gain", monkeypatch, capsys)
    assert code == 0
    assert printed["max_db"] == pytest.approx(14 - 2.7, abs=1e-3)
    assert printed["min_db"] == pytest.approx(14 - 30 - 2.7, abs=1e-3)
    assert printed["law_error_db"] < 1e-3
    assert printed["slope_db_per_v"] == pytest.approx(-30, abs=1e-3)


def test_gain_law_takes_the_worst_frequency_first_or_last(tmp_path, monkeypatch, capsys):
    for ripples in ({8: 0.9, 19: 0.2, 27: 0.1}, {8: 0.1, 19: 0.2, 27: 0.9}, {8: 0.2, 19: 0.9, 27: 0.1}):
        write_gain(tmp_path, ripples)
        code, printed = run_post(tmp_path, "gain", monkeypatch, capsys)
        assert code == 0
        assert printed["law_error_db"] == pytest.approx(0.9, abs=0.05)


def test_gain_law_is_judged_over_the_central_18_db_only(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, {8: 0.2, 19: 0.2, 27: 0.2}, outer_ripple=1.2)
    code, printed = run_post(tmp_path, "gain", monkeypatch, capsys)
    assert code == 0
    assert printed["law_error_db"] == pytest.approx(0.2, abs=0.05)


def test_gain_figures_of_the_bench_sweep(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, {8: 0.2, 19: 0.6, 27: 0.1}, skipped=[(0.23, 0.35), (1.15, 1.19)])
    code, printed = run_post(tmp_path, "gain", monkeypatch, capsys)
    assert code == 0
    assert printed["max_db"] == pytest.approx(14 - 2.7 + 0.1, abs=1e-3)
    assert printed["law_error_db"] == pytest.approx(0.6, abs=0.05)


def test_gain_law_fails_on_a_gap_in_the_central_span(tmp_path, monkeypatch, capsys):
    for gap in ((0.37, 0.41), (0.69, 0.71), (0.99, 1.03)):
        write_gain(tmp_path, {}, skipped=[gap])
        assert run_post(tmp_path, "gain", monkeypatch, capsys)[0] == 1


# s11 and noise

def test_s11_takes_the_highest_point_first_or_last(tmp_path, monkeypatch, capsys):
    frequency = np.linspace(0.8e9, 2.7e9, 39)
    for worst in (0, -1):
        s11 = np.full(39, -25.0)
        s11[worst] = -12.5
        write_table(tmp_path / "s11.txt", ["frequency", "s11_db"], [frequency, s11])
        code, printed = run_post(tmp_path, "s11", monkeypatch, capsys)
        assert code == 0 and printed["max_db"] == pytest.approx(-12.5)


def test_noise_figure_uses_the_corner_temperature(tmp_path, monkeypatch, capsys):
    k, r = measure.BOLTZMANN, 100.0
    for temp in (-40, 85):
        # the amplifier adds as much noise as a 290 K source: 3.01 dB at any source temperature
        density = math.sqrt(4 * k * (temp + 273.15) * r + 4 * k * measure.T0 * r)
        write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [[1.9e9, 1.9e9], [density, density]])
        code, printed = run_post(tmp_path, "noise", monkeypatch, capsys, temp=temp)
        assert code == 0 and printed["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_noise_refuses_an_unknown_temperature(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [[1.9e9, 1.9e9], [2e-9, 2e-9]])
    code, _ = run_post(tmp_path, "noise", monkeypatch, capsys)
    assert code == 1


# loop benches

def test_agc_reads_the_settled_level_at_the_end(tmp_path, monkeypatch, capsys):
    # far below the setpoint for the first 100 ns, then 0.3 dB low to the end
    write_loop_record(tmp_path, "agc.txt", lambda t: np.where(t < 0.1e-6, -30.0, -10.3))
    code, printed = run_post(tmp_path, "agc", monkeypatch, capsys)
    assert code == 0
    assert printed["level_error_db"] == pytest.approx(0.3, abs=0.02)
    assert printed["error_db"] == pytest.approx(-0.3, abs=0.02)


def test_agc_fails_while_the_level_still_drifts(tmp_path, monkeypatch, capsys):
    # 0.5 dB/us still moving at the end: 0.1 dB across the 200 ns window is the limit
    write_loop_record(tmp_path, "agc.txt", lambda t: -10.5 + 0.5e6 * (t - 1e-6))
    code, _ = run_post(tmp_path, "agc", monkeypatch, capsys)
    assert code == 1


SLOW_MARKERS = {"supply": 2.8e-6, "enable": 20e-9}


def slow_tracking(final, start, tau, kick=0.0, supply_bump=0.0, switched=0.8e-6, supply=2.8e-6):
    """Levelled at `start` by the fast loop, then closing in on `final` with tau in slow mode, a
    kick at the switch that decays in 50 ns, and a bump for 30 ns after the supply step."""
    def level(t):
        after = np.clip(t - switched, 0, None)
        closing = np.where(t < switched, start, final + (start - final) * np.exp(-after / tau))
        closing = closing + kick * np.exp(-after / 0.05e-6) * (t >= switched)
        return closing + supply_bump * ((t >= supply + 20e-9) & (t < supply + 50e-9))
    return level


def test_agc_slow_level_from_the_fit_switch_step_and_supply_step(tmp_path, monkeypatch, capsys):
    # closing in from -10.4 on -10.1 dBm with 1.2 us: the mean of the last 200 ns before the supply
    # step reads about 0.06 dB short of the final value
    for bump in (0.3, -0.3):
        write_loop_record(tmp_path, "agc_slow.txt", slow_tracking(-10.1, -10.4, 1.2e-6, kick=0.6, supply_bump=bump),
                          stop=3.2e-6, markers=SLOW_MARKERS)
        code, printed = run_post(tmp_path, "agc_slow", monkeypatch, capsys)
        assert code == 0
        assert printed["level_dbm"] == pytest.approx(-10.1, abs=0.01)
        assert printed["level_error_db"] == pytest.approx(0.1, abs=0.01)
        assert printed["level_mean_dbm"] < -10.14
        assert printed["switch_step_db"] == pytest.approx(0.6, abs=0.05)
        assert printed["supply_step_db"] == pytest.approx(0.3, abs=0.02)


def test_agc_slow_fails_on_a_level_still_ramping(tmp_path, monkeypatch, capsys):
    ramp = lambda t: np.where(t < 0.8e-6, -10.5, -10.5 + 0.3e6 * (t - 0.8e-6))
    write_loop_record(tmp_path, "agc_slow.txt", ramp, stop=3.2e-6, markers=SLOW_MARKERS)
    assert run_post(tmp_path, "agc_slow", monkeypatch, capsys)[0] == 1


def test_agc_slow_fails_without_the_supply_marker(tmp_path, monkeypatch, capsys):
    write_loop_record(tmp_path, "agc_slow.txt", slow_tracking(-10.1, -10.4, 1.2e-6), stop=3.2e-6,
                      markers={"enable": 20e-9})
    assert run_post(tmp_path, "agc_slow", monkeypatch, capsys)[0] == 1


def test_level_error_keeps_its_sign(tmp_path, monkeypatch, capsys):
    for final in (-10.7, -9.6):
        write_loop_record(tmp_path, "level.txt", decay_to(final))
        code, printed = run_post(tmp_path, "level", monkeypatch, capsys)
        assert code == 0 and printed["error_db"] == pytest.approx(final + 10, abs=0.02)


def test_settle_attack_release_and_slow_attack_of_a_known_record(tmp_path, monkeypatch, capsys):
    # 16 dB out, back within 1 dB after tau * ln 16; the time constants differ so a swap shows
    for attack_tau, release_tau, slow_tau in ((0.1e-6, 0.05e-6, 0.3e-6), (0.05e-6, 0.1e-6, 0.25e-6)):
        settle_record(tmp_path, attack_tau, release_tau, slow_tau)
        code, printed = run_post(tmp_path, "settle", monkeypatch, capsys)
        assert code == 0
        assert printed["time_us"] == pytest.approx(1e6 * attack_tau * math.log(16.0), abs=0.01)
        assert printed["release_us"] == pytest.approx(1e6 * release_tau * math.log(16.0), abs=0.01)
        assert printed["slow_time_us"] == pytest.approx(1e6 * slow_tau * math.log(16.0), abs=0.01)
        assert printed["speed_ratio"] == pytest.approx(slow_tau / attack_tau, rel=0.03)
        assert printed["final_dbm"] == pytest.approx(-10.0, abs=0.05)
        assert printed["handover_db"] == pytest.approx(0.0, abs=0.01)


def test_settle_slow_attack_judged_against_its_fitted_final_level(tmp_path, monkeypatch, capsys):
    # the slow level is still 0.29 dB out when the record ends, so a final taken as the last mean
    # would read 1.26 us instead of tau * ln 16
    settle_record(tmp_path, 0.1e-6, 0.05e-6, 0.5e-6)
    code, printed = run_post(tmp_path, "settle", monkeypatch, capsys)
    assert code == 0
    assert printed["slow_time_us"] == pytest.approx(0.5 * math.log(16.0), abs=0.01)
    assert printed["speed_ratio"] == pytest.approx(5.0, abs=0.1)


def test_settle_handover_takes_a_dip_or_a_bump(tmp_path, monkeypatch, capsys):
    # the level leaves -10 dBm by 1.5 dB for 50 ns after the loop takes over at 20 ns, down or up
    for size in (-1.5, 1.5):
        settle_record(tmp_path, 0.1e-6, 0.05e-6, 0.5e-6, dip=(size, 60e-9, 50e-9))
        code, printed = run_post(tmp_path, "settle", monkeypatch, capsys)
        assert code == 0 and printed["handover_db"] == pytest.approx(1.5, abs=0.02)


def test_settle_fails_when_the_loop_never_levels(tmp_path, monkeypatch, capsys):
    write_loop_record(tmp_path, "settle.txt", decay_to(-6.0), stop=4.5e-6, fall=1.6e-6, markers=SETTLE_MARKERS)
    assert run_post(tmp_path, "settle", monkeypatch, capsys)[0] == 1
    settle_record(tmp_path, 0.1e-6, 0.1e-6, 0.5e-6, released_dbm=-14.0)
    assert run_post(tmp_path, "settle", monkeypatch, capsys)[0] == 1
    # the slow attack still outside the band at the end of the record
    settle_record(tmp_path, 0.1e-6, 0.1e-6, 2e-6)
    assert run_post(tmp_path, "settle", monkeypatch, capsys)[0] == 1


def test_settle_fails_without_a_marker_or_with_markers_out_of_order(tmp_path, monkeypatch, capsys):
    write_loop_record(tmp_path, "settle.txt", decay_to(-10.0), stop=4.5e-6, markers=SETTLE_MARKERS)
    assert run_post(tmp_path, "settle", monkeypatch, capsys)[0] == 1
    for missing in SETTLE_MARKERS:
        markers = {name: at for name, at in SETTLE_MARKERS.items() if name != missing}
        write_loop_record(tmp_path, "settle.txt", decay_to(-10.0), stop=4.5e-6, fall=1.6e-6, markers=markers)
        assert run_post(tmp_path, "settle", monkeypatch, capsys)[0] == 1
    write_loop_record(tmp_path, "settle.txt", decay_to(-10.0), stop=4.5e-6, fall=1.6e-6,
                      markers=SETTLE_MARKERS | {"switch": 2.6e-6})
    assert run_post(tmp_path, "settle", monkeypatch, capsys)[0] == 1


def test_level_refuses_a_record_with_two_carriers(tmp_path, monkeypatch, capsys):
    settle_record(tmp_path, 0.1e-6, 0.1e-6, 0.5e-6)
    text = (tmp_path / "settle.txt").read_text().splitlines()
    words = text[-1].split()
    words[3] = "1.900000000000e+09"
    text[-1] = " " + " ".join(words)
    (tmp_path / "settle.txt").write_text("\n".join(text) + "\n")
    code, _ = run_post(tmp_path, "settle", monkeypatch, capsys)
    assert code == 1


def dip(low, at):
    """A flat Vce of 0.3 V with one 4 ns excursion to `low`."""
    return lambda t: np.where(np.abs(t - at) < 2e-9, low, 0.3)


def test_loop_vce_takes_the_highest_npn_first_or_last(tmp_path, monkeypatch, capsys):
    # the pair at the top of the netlist reaches 1.45 V, or the follower at its end, while every
    # other device stays at 1.3 V or below
    for case in ({"xdut.xq1": dip(1.45, 1.2e-6), "xqf": dip(1.2, 1.7e-6)},
                 {"xdut.xq2": dip(1.2, 1.2e-6), "xqf": dip(1.45, 1.7e-6)}):
        write_loop_record(tmp_path, "settle.txt", attack_and_release(0.1e-6, 0.1e-6, slow=2.5e-6, slow_tau=0.5e-6), stop=4.5e-6,
                          fall=1.6e-6, vce=case, markers=SETTLE_MARKERS)
        code, printed = run_post(tmp_path, "settle", monkeypatch, capsys)
        assert code == 0 and printed["vce_max_v"] == pytest.approx(1.45, abs=1e-6)
        write_loop_record(tmp_path, "agc.txt", decay_to(-10.0), vce=case | {"xdut.xmirror.xqm": dip(1.3, 1.5e-6)})
        code, printed = run_post(tmp_path, "agc", monkeypatch, capsys)
        assert code == 0 and printed["vce_max_v"] == pytest.approx(1.45, abs=1e-6)


def test_windup_vce_of_a_known_record(tmp_path, monkeypatch, capsys):
    # the tail mirror, whose emitter is ground, reaches 1.5 V while vctrl sits at its clamp
    write_npn_run(tmp_path)
    time = np.linspace(0, 1.8e-6, 1801)
    write_raw(tmp_path / "npn.raw", npn_record(time, {"xdut.xmirror.xqm": dip(1.5, 0.4e-6)}))
    code, printed = run_post(tmp_path, "windup", monkeypatch, capsys)
    assert code == 0 and printed["vce_max_v"] == pytest.approx(1.5, abs=1e-6)


def test_loop_vce_fails_when_a_device_goes_unread(tmp_path, monkeypatch, capsys):
    # npn.raw without the follower's emitter, or a device added to the netlist whose nets it lacks
    time = np.linspace(0, 1.8e-6, 1801)
    for bench in ("windup", "agc", "settle"):
        if bench == "windup":
            write_npn_run(tmp_path)
        elif bench == "agc":
            write_loop_record(tmp_path, "agc.txt", attack_and_release(0.1e-6, 0.1e-6), stop=2.8e-6, fall=1.6e-6)
            time = np.arange(0, 2.8e-6, 1 / 0.9e9 / 24)
        else:
            write_loop_record(tmp_path, "settle.txt", attack_and_release(0.1e-6, 0.1e-6, slow=2.5e-6, slow_tau=0.5e-6),
                              stop=4.5e-6, fall=1.6e-6, markers=SETTLE_MARKERS)
            time = np.arange(0, 4.5e-6, 1 / 0.9e9 / 24)
        record = npn_record(time)
        write_raw(tmp_path / "npn.raw", record)
        assert run_post(tmp_path, bench, monkeypatch, capsys)[0] == 0
        write_raw(tmp_path / "npn.raw", {name: value for name, value in record.items() if name != "out"})
        assert run_post(tmp_path, bench, monkeypatch, capsys)[0] == 1
        write_raw(tmp_path / "npn.raw", record)
        with (tmp_path / "cells.spice").open("a") as cells:
            cells.write(".subckt clamp c vss\nxqc c ref late vss npn13G2 Nx=1\n.ends clamp\n")
        with (tmp_path / "run.sp").open("a") as run:
            run.write("xclamp vdd 0 clamp\n")
        assert run_post(tmp_path, bench, monkeypatch, capsys)[0] == 1
        (tmp_path / "npn.raw").unlink()
        assert run_post(tmp_path, bench, monkeypatch, capsys)[0] == 1


def test_loop_vce_fails_on_a_truncated_record(tmp_path, monkeypatch, capsys):
    write_loop_record(tmp_path, "agc.txt", decay_to(-10.0))
    blob = (tmp_path / "npn.raw").read_bytes()
    (tmp_path / "npn.raw").write_bytes(blob[:len(blob) // 2])
    assert run_post(tmp_path, "agc", monkeypatch, capsys)[0] == 1
    (tmp_path / "npn.raw").write_bytes(blob.replace(b"No. Points:", b"Points:"))
    assert run_post(tmp_path, "agc", monkeypatch, capsys)[0] == 1


def test_stability_overshoot_of_a_known_ring(tmp_path, monkeypatch, capsys):
    # +2 dB at the step, back to -10 dBm with a 10 % swing past it
    ring = lambda t: np.where(t < 0.8e-6, -10.0, -10.0 + 2.0 * np.exp(-np.clip(t - 0.8e-6, 0, None) / 0.04e-6)
                              * np.cos(2 * np.pi * np.clip(t - 0.8e-6, 0, None) / 0.4e-6))
    write_loop_record(tmp_path, "stability.txt", ring, markers={"enable": 20e-9})
    code, printed = run_post(tmp_path, "stability", monkeypatch, capsys)
    t = np.linspace(0, 1.2e-6, 20001)
    expected = 100 * np.max(-np.exp(-t / 0.04e-6) * np.cos(2 * np.pi * t / 0.4e-6))
    assert code == 0 and printed["overshoot_pct"] == pytest.approx(expected, rel=0.05)


# taps and start-up

def test_taps_margin_on_either_side(tmp_path, monkeypatch, capsys):
    vctrl = np.linspace(0.1, 1.3, 481)
    for centres, margin in (([0.30, 0.50, 0.70, 0.90, 1.10], 0.2), ([0.24, 0.44, 0.64, 0.84, 1.04], 0.14),
                            ([0.36, 0.56, 0.76, 0.96, 1.16], 0.14)):
        tails = [1e-3 * np.exp(-((vctrl - c) / 0.1) ** 2) for c in centres]
        write_table(tmp_path / "taps.txt", ["v(vctrl)", "tail1", "tail2", "tail3", "tail4", "tail5"], [vctrl] + tails)
        code, printed = run_post(tmp_path, "taps", monkeypatch, capsys)
        assert code == 0 and printed["end_margin_mv"] == pytest.approx(1e3 * margin, abs=1.0)


def test_startup_is_timed_from_the_marker(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 4e-6, 4001)
    drop = np.where(time < 1e-6, 0.0, 1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.1e-6))
    write_table(tmp_path / "startup.txt", ["time", "drop", "mark"], [time, drop, (time >= 1e-6).astype(float)])
    code, printed = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0 and printed["time_us"] == pytest.approx(0.1 * math.log(20), abs=0.005)


# vce and iip3

def test_npn_vce_reads_collector_to_emitter(tmp_path, capsys):
    # xq3 in the case has its emitter on ground and its base at o, so it reaches 1.8 V from
    # collector to emitter but only 1.5 V from collector to base
    shutil.copy(CASES / "two_npn.spice", tmp_path / "run.sp")
    shutil.copy(CASES / "two_npn.raw", tmp_path / "vce.raw")
    value, _ = post.npn_vce(tmp_path, "vce.raw", post.every_npn(tmp_path))
    assert value == pytest.approx(1.8)


def write_vce_run(folder, burst, power_up, slow_ramp, vdd=1.89, settled=True):
    """The vce bench's three records, each with one device's Vce waveform, the power-ups ramping
    the supply and bringing vctrl to rest unless settled is false."""
    write_npn_run(folder)
    time = np.linspace(0, 30e-9, 301)
    write_raw(folder / "vce.raw", npn_record(time, burst, vdd=vdd))
    for name, stop, ramp, vce in (("power_up", 3e-6, 0.1e-6, power_up), ("slow_ramp", 5e-6, 1e-6, slow_ramp)):
        time = np.linspace(0, stop, 1001)
        rest = 1.2e-6 + ramp if settled else stop
        vctrl = 0.03 + 0.9 * np.clip(1 - time / rest, 0, None)
        write_raw(folder / f"{name}.raw", npn_record(time, vce, {"vdd": vdd * np.clip(time / ramp, 0, 1), "vctrl": vctrl}))


def test_vce_bench_figures_of_known_records(tmp_path, monkeypatch, capsys):
    # three different peaks on three devices, the netlist's first and last among them, so a record
    # read for another or a device passed over shows
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    cases = (({"xdut.xq1": dip(1.22, 10e-9)}, {"xqf": dip(1.88, 0.2e-6)}, {"xdut.xmirror.xqm": dip(1.6, 1e-6)}),
             ({"xqf": dip(1.22, 10e-9)}, {"xdut.xq1": dip(1.6, 0.2e-6)}, {"xdut.xq2": dip(1.88, 1e-6)}))
    for burst, power_up, slow_ramp in cases:
        write_vce_run(tmp_path, burst, power_up, slow_ramp)
        code, printed = run_post(tmp_path, "vce", monkeypatch, capsys)
        assert code == 0
        assert printed["burst_v"] == pytest.approx(1.22, abs=1e-6)
        assert printed["power_up_v"] == pytest.approx(max(power_up.values())(np.array([0.2e-6, 1e-6])).max(), abs=1e-6)
        assert printed["slow_ramp_v"] == pytest.approx(max(slow_ramp.values())(np.array([0.2e-6, 1e-6])).max(), abs=1e-6)
        assert printed["max_v"] == pytest.approx(1.88, abs=1e-6)


def test_vce_bench_fails_on_a_missing_or_unsettled_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    for record in ("vce.raw", "power_up.raw", "slow_ramp.raw"):
        write_vce_run(tmp_path, {}, {}, {})
        (tmp_path / record).unlink()
        assert run_post(tmp_path, "vce", monkeypatch, capsys)[0] == 1
    write_vce_run(tmp_path, {}, {}, {}, settled=False)
    assert run_post(tmp_path, "vce", monkeypatch, capsys)[0] == 1
    # records whose supply ends at 1.71 V, judged for a 1.89 V run
    write_vce_run(tmp_path, {}, {}, {}, vdd=1.71)
    assert run_post(tmp_path, "vce", monkeypatch, capsys)[0] == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert run_post(tmp_path, "vce", monkeypatch, capsys)[0] == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert run_post(tmp_path, "vce", monkeypatch, capsys)[0] == 1


def test_vce_bench_fails_when_a_record_lacks_a_device(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.89")
    for record in ("vce.raw", "power_up.raw", "slow_ramp.raw"):
        write_vce_run(tmp_path, {}, {}, {})
        data = netlist.read_raw(tmp_path / record)
        write_raw(tmp_path / record, {name: value for name, value in data.items() if name != "xdut.tail"})
        assert run_post(tmp_path, "vce", monkeypatch, capsys)[0] == 1


def test_highest_vce_over_devices_in_both_orders():
    data = {"c": [1.8, 1.8, 1.8], "e1": [0.6, 0.3, 0.5], "e2": [0.5, 0.5, 0.5], "b": [1.0, 1.0, 1.0]}
    devices = [("q1", ["c", "b", "e1"]), ("q2", ["c", "b", "e2"])]
    assert measure.highest_vce(data, devices) == (pytest.approx(1.5), "q1")
    assert measure.highest_vce(data, devices[::-1]) == (pytest.approx(1.5), "q1")
    data["e2"] = [0.5, 0.5, 0.2]
    assert measure.highest_vce(data, devices) == (pytest.approx(1.6), "q2")
    with pytest.raises(measure.MeasureError):
        measure.highest_vce(data, [])


def write_two_tone(folder, lower_im3, upper_im3, pin_dbm=-15.0):
    f1, f2 = 2.70e9, 2.71e9
    time = np.linspace(0, 140e-9, 280001)
    vout = 0.1 * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    vout += lower_im3 * np.sin(2 * np.pi * (2 * f1 - f2) * time) + upper_im3 * np.sin(2 * np.pi * (2 * f2 - f1) * time)
    write_table(folder / "iip3.txt", ["time", "vout", "pin_dbm"], [time, vout, np.full_like(time, pin_dbm)])


def test_iip3_takes_the_worse_product_on_either_side(tmp_path, monkeypatch, capsys):
    # IM3 40 dB below the tone gives an intercept 20 dB above the input tone
    for lower, upper in ((1e-3, 1e-4), (1e-4, 1e-3)):
        write_two_tone(tmp_path, lower, upper)
        code, printed = run_post(tmp_path, "iip3", monkeypatch, capsys)
        assert code == 0 and printed["min_gain_dbm"] == pytest.approx(-15.0 + 20.0, abs=0.05)


# broken inputs

def test_every_post_fails_on_an_empty_run_folder(tmp_path, monkeypatch, capsys):
    for bench in post.BENCHES:
        assert run_post(tmp_path, bench, monkeypatch, capsys, temp=27)[0] == 1
    assert post.main(["nobench"]) == 2
