"""Post scripts of the benches: read what a deck wrote in $SIGNOFF_DIR and print its figures.

Run as `python3 -m echtap.post BENCH`.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, netlist
from .table import read_table

GAIN_FREQUENCIES = (0.8e9, 1.9e9, 2.7e9)
GAIN_STEP_V = 0.02
SETPOINT_DBM = -10.0
# the slow loop closes in with a time constant near a microsecond, so its final level is fitted over one
SLOW_FIT_WINDOW_S = 1e-6


def at_frequency(columns, frequency, *names):
    rows = np.isclose(columns["frequency"], frequency, rtol=1e-6)
    if not rows.any():
        raise measure.MeasureError(f"no rows at {frequency:g} Hz")
    return [columns[name][rows] for name in names]


def gain(folder):
    columns = read_table(folder / "gain.txt", ("frequency", "s21_db", "vctrl_v"))
    errors = []
    for frequency in GAIN_FREQUENCIES:
        vctrl, s21 = at_frequency(columns, frequency, "vctrl_v", "s21_db")
        order = np.argsort(vctrl)
        error, slope = measure.law_error(vctrl[order], s21[order], step=GAIN_STEP_V)
        errors.append(error)
        if frequency == GAIN_FREQUENCIES[-1]:
            top, bottom, law_slope = float(np.max(s21)), float(np.min(s21)), slope
    return {"max_db": top, "min_db": bottom, "law_error_db": max(errors), "slope_db_per_v": law_slope}


def s11(folder):
    columns = read_table(folder / "s11.txt", ("frequency", "s11_db"))
    return {"max_db": float(np.max(columns["s11_db"]))}


def marked(columns, name="mark"):
    """Time at which one of the deck's marker columns first rises through one half."""
    found = measure.crossings(columns["time"], columns[name], 0.5)
    if not found:
        raise measure.MeasureError(f"the marker {name} never rises")
    return found[0]


def noise(folder):
    columns = read_table(folder / "noise.txt", ("frequency", "inoise_spectrum"))
    if "SIGNOFF_TEMP" not in os.environ:
        raise measure.MeasureError("SIGNOFF_TEMP is not set, so the source temperature is unknown")
    density = float(columns["inoise_spectrum"][0])
    return {"nf_db": measure.noise_figure(density, measure.R_PORT, float(os.environ["SIGNOFF_TEMP"]))}


def every_npn(folder):
    """Every npn13G2 in the run's own netlist: the deck in the run folder, read with all it includes."""
    found = netlist.devices([folder / "run.sp"], "npn13g2")
    if not found:
        raise measure.MeasureError("no npn13G2 in the netlist")
    return found


def npn_vce(folder, record, found):
    """Highest Vce of every npn13G2 in `found` over one raw record, which must hold all their nets."""
    data = netlist.read_raw(folder / record)
    missing = [net for net in netlist.collector_emitter_nets(found) if net not in data]
    if missing:
        lacking = sorted({name for name, nets in found if nets[0] in missing or nets[2] in missing})
        raise measure.MeasureError(f"{record} lacks {', '.join(missing)}, so {len(lacking)} npn13G2 go unread "
                                   f"({', '.join(lacking[:3])}{', ...' if len(lacking) > 3 else ''})")
    value, where = measure.highest_vce(data, found)
    print(f"vce: {record} highest {value:.4f} V at {where}", file=sys.stderr)
    return value, data


def level(folder, name, needed=()):
    """Output level over one carrier period, the carrier being the deck's own column."""
    columns = read_table(folder / name, ("time", "vout", "mark", "v(carrier)") + tuple(needed))
    carrier = columns["v(carrier)"]
    if not np.all(carrier == carrier[0]) or carrier[0] <= 0:
        raise measure.MeasureError("the carrier column is not one positive frequency")
    time, level_db = measure.level_dbm(columns["time"], columns["vout"], float(carrier[0]))
    return time, level_db, marked(columns), columns


def levelled(final, limit_db=1.0):
    """A loop that never reaches the setpoint has no settling time, however still its output is."""
    if abs(final - SETPOINT_DBM) > limit_db:
        raise measure.MeasureError(f"the loop did not level: the output ends at {final:.2f} dBm")


def released_handover(time, level_db, columns, until):
    """Level excursion as the preset's hold lets go of vctrl at the rise of the deck's enable column.

    The level before is the held one, over the 10 ns before the edge, and the level after is the
    loop's, over the 50 ns before `until`.
    """
    edge = marked(columns, "enable")
    # each level spans one carrier period, so the record stops a period before `until`
    until = until - 1 / float(columns["v(carrier)"][0])
    if not time[0] + 10e-9 <= edge < until - 50e-9:
        raise measure.MeasureError("the loop takes over outside the record, or too close to its end")
    held = float(np.mean(level_db[(time >= edge - 10e-9) & (time < edge)]))
    looped = float(np.mean(level_db[(time >= until - 50e-9) & (time < until)]))
    return measure.excursion(time, level_db, edge, until, held, looped)


def settle(folder):
    """Fast-mode attack and release, then the same attack in slow mode.

    The input rises at the marker and falls back at the fall marker; fast goes low at the switch
    marker, and the input rises again at the slow marker.
    """
    time, level_db, step, columns = level(folder, "settle.txt", ("fall", "switch", "slow", "enable"))
    fall, switch, slow = marked(columns, "fall"), marked(columns, "switch"), marked(columns, "slow")
    if not step < fall < switch < slow:
        raise measure.MeasureError("the step, fall, switch and slow step markers are out of order")
    # each level spans one carrier period, so each record stops a period before the next event
    period = 1 / float(columns["v(carrier)"][0])
    attack = time < fall - period
    settle_s, overshoot, final = measure.settling(time[attack], level_db[attack], step)
    levelled(final)
    release = time < switch - period
    release_s, _, released = measure.settling(time[release], level_db[release], fall)
    levelled(released)
    # the slow loop is still closing in at the end of the run, so its final level is a fitted one
    after_slow = time >= slow
    slow_final = measure.fitted_level(time[after_slow], level_db[after_slow], SLOW_FIT_WINDOW_S)
    slow_s, slow_overshoot, _ = measure.settling(time, level_db, slow, final=slow_final)
    levelled(slow_final)
    return {"time_us": settle_s * 1e6, "overshoot_db": overshoot, "final_dbm": final, "release_us": release_s * 1e6,
            "slow_time_us": slow_s * 1e6, "slow_overshoot_db": slow_overshoot, "speed_ratio": slow_s / settle_s,
            "handover_db": released_handover(time, level_db, columns, step),
            "vce_max_v": npn_vce(folder, "npn.raw", every_npn(folder))[0]}


def settled_level(time, level_db, window):
    final, drift = measure.settled_level(time, level_db, window)
    return {"level_error_db": abs(final - SETPOINT_DBM), "error_db": final - SETPOINT_DBM, "level_dbm": final, "drift_db": drift}


def agc(folder):
    time, level_db, _, _ = level(folder, "agc.txt")
    return settled_level(time, level_db, 200e-9) | {"vce_max_v": npn_vce(folder, "npn.raw", every_npn(folder))[0]}


def agc_slow(folder):
    """Level in slow mode, the level's largest step after fast goes low, and its excursion after a
    supply step and the step back.

    The slow loop closes in with a time constant near a microsecond, so the level is the final
    value of an exponential fitted over the microsecond before the supply step.
    """
    time, level_db, switched, columns = level(folder, "agc_slow.txt", ("supply",))
    supply = marked(columns, "supply")
    if supply <= switched + 1.9e-6:
        raise measure.MeasureError("the supply steps less than 1.9 us after fast goes low")
    period = 1 / float(columns["v(carrier)"][0])
    tracking = time < supply - period
    final = measure.fitted_level(time[tracking], level_db[tracking], SLOW_FIT_WINDOW_S)
    figures = {"level_error_db": abs(final - SETPOINT_DBM), "error_db": final - SETPOINT_DBM, "level_dbm": final}
    figures["level_mean_dbm"], figures["drift_db"] = measure.settled_level(time[tracking], level_db[tracking], 200e-9)
    # the last window that closes before the switch, since each window spans one carrier period
    before = level_db[time <= switched - 0.5 * period][-1]
    figures["switch_step_db"] = float(np.max(np.abs(level_db[tracking & (time >= switched)] - before)))
    held = float(np.mean(level_db[(time >= supply - 50e-9) & (time < supply - period)]))
    figures["supply_step_db"] = measure.excursion(time, level_db, supply, time[-1], held, held)
    figures["handover_db"] = released_handover(time, level_db, columns, switched)
    return figures


def level_mismatch(folder):
    """Signed level error of the whole chain, for the mismatch samples."""
    time, level_db, _, _ = level(folder, "level.txt")
    return settled_level(time, level_db, 200e-9)


def windup(folder):
    """Highest Vce of every npn13G2 while the largest input holds vctrl at its top clamp, and after."""
    return {"vce_max_v": npn_vce(folder, "npn.raw", every_npn(folder))[0]}


def stability(folder):
    time, level_db, step, columns = level(folder, "stability.txt", ("enable",))
    levelled(settled_level(time, level_db, 100e-9)["level_dbm"])
    return {"overshoot_pct": measure.overshoot_share(time, level_db, step),
            "handover_db": released_handover(time, level_db, columns, step)}


def taps(folder):
    columns = read_table(folder / "taps.txt", ("v(vctrl)", "tail1", "tail2", "tail3", "tail4", "tail5"))
    tails = [columns[f"tail{k}"] for k in range(1, 6)]
    points = measure.handovers(columns["v(vctrl)"], tails)
    figures = {f"handover{k + 1}_v": value for k, value in enumerate(points)}
    figures["end_margin_mv"] = 1e3 * measure.end_margin(points)
    return figures


def startup(folder):
    columns = read_table(folder / "startup.txt", ("time", "drop", "mark"))
    return {"time_us": 1e6 * measure.settle_to_band(columns["time"], columns["drop"], marked(columns), 0.05, 0.2e-6)}


# the vce bench's records: the burst at the +10 dB point, and the two power-ups
VCE_RECORDS = {"burst_v": "vce.raw", "power_up_v": "power_up.raw", "slow_ramp_v": "slow_ramp.raw"}


def acquired(data, record, vdd, window=0.5e-6, drift_v=0.01):
    """A power-up record must end with the supply at its level and vctrl at rest."""
    time, vctrl = data["time"], data.get("vctrl")
    if vctrl is None or "vdd" not in data:
        raise measure.MeasureError(f"{record} lacks vdd or vctrl")
    if abs(data["vdd"][-1] - vdd) > 0.01 * vdd:
        raise measure.MeasureError(f"{record}: the supply ends at {data['vdd'][-1]:.3f} V, not {vdd:.3f} V")
    final = time >= time[-1] - window
    if time[-1] - time[0] < 2 * window or np.ptp(vctrl[final]) > drift_v:
        raise measure.MeasureError(f"{record}: vctrl still moves over the final {window * 1e6:g} us")


def vce(folder):
    """Highest collector-emitter voltage of every npn13G2 in the bench, over each record and all of them."""
    found = every_npn(folder)
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasureError("SIGNOFF_VDD is not set, so the supply's level is unknown")
    figures = {}
    for name, record in VCE_RECORDS.items():
        figures[name], data = npn_vce(folder, record, found)
        if record != VCE_RECORDS["burst_v"]:
            acquired(data, record, float(os.environ["SIGNOFF_VDD"]))
    return {"max_v": max(figures.values())} | figures


def iip3(folder):
    columns = read_table(folder / "iip3.txt", ("time", "vout", "pin_dbm"))
    f1, f2, record = 2.70e9, 2.71e9, 100e-9
    pin_dbm = float(columns["pin_dbm"][0])
    tones = measure.tone_amplitudes(columns["time"], columns["vout"], (f1, 2 * f1 - f2, f2, 2 * f2 - f1), record)
    return {"min_gain_dbm": measure.worst_iip3_dbm(pin_dbm, tones[0:2], tones[2:4])}


BENCHES = {"gain": gain, "s11": s11, "noise": noise, "settle": settle, "agc": agc, "agc_slow": agc_slow, "level": level_mismatch,
           "stability": stability, "windup": windup, "taps": taps, "startup": startup, "vce": vce, "iip3": iip3}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m echtap.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except (ValueError, OSError, KeyError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
