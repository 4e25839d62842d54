import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import loop, noise, spice, waveform
from .resonator import RESONATOR, motional_impedance, phase_slope_q

VTUNE = 0.7
OFFSETS = (1e6, 10e6)

# TRANSIENT
# 2 ps keeps the integration error of the carrier near 0.13 MHz, and the kick starts the motional
# branch near its settled amplitude, so 20 ns of settling is enough.
TRAN_STEP = 2e-12
TRAN_KICK = 4.5e-3
TRAN_SETTLE = 20e-9
TRAN_END = 36e-9
TRAN_DRIFT_MHZ = 0.1
TRAN_CHANGE_PCT = 2.0

# A loop with little excess gain settles its amplitude over tens of nanoseconds, and a loop that
# dies away keeps its frequency, so the motional current must hold between the halves as well. An
# unsettled run is repeated once, kicked at the amplitude that the first run reached and measured later.
TRAN_RETRY_SETTLE = 60e-9
TRAN_RETRY_END = 76e-9

# DRIVEN STAGES
# A 5 ps step reads the port impedance within about 0.1 ohm of a 2 ps run.
DRIVE_STEP = 5e-12
DRIVE_SETTLE = 50e-9
DRIVE_WINDOW = 10e-9
DRIVE_MEASURE = 5e-9
DRIVE_SPAN = 8e6
AMPLITUDE_STEP = 0.02
TAIL_STEP = 100e-6
DRIVE_DRIFT_OHM = 1.0


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


@dataclass
class Transient:
    frequency: float
    current: float  # motional current over the whole window
    early_current: float  # over its first half
    late_current: float  # over its second half
    drift: float

    @property
    def change_pct(self):
        return 100 * abs(self.late_current - self.early_current) / self.late_current

    def settled(self):
        return self.drift <= TRAN_DRIFT_MHZ * 1e6 and self.change_pct <= TRAN_CHANGE_PCT

    def describe(self):
        return f"{self.drift / 1e6:.3f} MHz and {self.change_pct:.2f}% of motional current between halves"


def settle_figures(t, tank, motional, start, stop):
    middle = (start + stop) / 2
    f_tran = waveform.frequency(t, tank, start, stop)
    drift = abs(waveform.frequency(t, tank, middle, stop) - waveform.frequency(t, tank, start, middle))

    def current(first, last):
        crossings = waveform.whole_cycles(t, tank, first, last)
        return abs(waveform.fundamental(t, motional, f_tran, crossings[0], crossings.size - 1))

    return Transient(f_tran, current(start, stop), current(start, middle), current(middle, stop), drift)


def transient(folder, corner, params, kick, settle, end):
    deck = spice.write_deck("transient.sp", folder, corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"],
                            {"step": TRAN_STEP, "t_end": end, "t_save": settle - 2e-9})
    spice.write_params(Path(folder) / "params.spice", {**params, "kick": kick})
    spice.run_ngspice(deck, ["transient.txt"])
    t, (tank, motional) = spice.read_columns(Path(folder) / "transient.txt", 2)
    return settle_figures(t, tank, motional, settle, end)


def settled_transient(run):
    """First settled run of run(kick, settle, end), with the number of retries."""
    first = run(TRAN_KICK, TRAN_SETTLE, TRAN_END)
    if first.settled():
        return first, 0
    second = run(first.late_current, TRAN_RETRY_SETTLE, TRAN_RETRY_END)
    if not second.settled():
        raise loop.LoopError(f"transient not settled: {first.describe()}, "
                             f"then {second.describe()} in the longer run")
    return second, 1


def drive_windows(f_centre, amplitude):
    f_low, f_high = f_centre - DRIVE_SPAN, f_centre + DRIVE_SPAN
    plan = [(f_centre, 1.0, DRIVE_SETTLE), (f_low, 1.0, DRIVE_WINDOW), (f_high, 1.0, DRIVE_WINDOW),
            (f_centre, 1.0, DRIVE_WINDOW), (f_centre, 1 + AMPLITUDE_STEP, DRIVE_WINDOW),
            (f_centre, 1.0, DRIVE_WINDOW)]
    windows, start = [], 0.0
    for f, scale, length in plan:
        windows.append(loop.Window(f, amplitude * scale, start, start + length))
        start += length
    return windows


def driven(folder, corner, params, f_centre, amplitude):
    windows = drive_windows(f_centre, amplitude)
    deck = spice.write_deck("driven.sp", folder, corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"],
                            {"step": DRIVE_STEP, "t_end": windows[-1].stop,
                             "t_save": DRIVE_SETTLE - 2 * DRIVE_MEASURE})
    spice.write_params(Path(folder) / "params.spice", {
        **params, "t_tail": windows[-1].start, "tail_step": TAIL_STEP})
    (Path(folder) / "drive.spice").write_text(
        f"bdrive RES_B mbvd_m i = {loop.drive_expression(windows)}\n")
    spice.run_ngspice(deck, ["driven.txt"])
    t, (v_m, v_b, lt_current) = spice.read_columns(Path(folder) / "driven.txt", 3)

    measured = [loop.port_impedance(t, v_m - v_b, windows, window, DRIVE_MEASURE) for window in windows]
    impedances, rate = loop.drift_corrected([z for z, _ in measured], [time for _, time in measured], 0, 3)
    cg_current = (loop.mean_current(t, lt_current, windows[5], DRIVE_MEASURE)
                    - loop.mean_current(t, lt_current, windows[3], DRIVE_MEASURE))
    port = loop.PortModel(
        frequencies=np.array([windows[1].frequency, windows[3].frequency, windows[2].frequency]),
        impedances=np.array([impedances[1], impedances[3], impedances[2]]),
        amplitude=amplitude,
        per_amp=(impedances[4] - impedances[3]) / (amplitude * AMPLITUDE_STEP),
        per_tail=(impedances[5] - impedances[3]) / TAIL_STEP)
    drift = abs(rate) * (measured[3][1] - measured[0][1])
    return port, cg_current, drift


def small_signal(folder, corner, params, f0):
    deck = spice.write_deck("smallsignal.sp", folder, corner["SIGNOFF_HEADER"], corner["SIGNOFF_NETLIST"],
                            {"ac_points": 81, "ac_start": f0 - 20e6, "ac_stop": f0 + 20e6,
                             "f_noise": f0, "f_noise_end": f0 + 1e3, "fm_1": OFFSETS[0],
                             "fm_1_end": OFFSETS[0] + 1e3, "fm_2": OFFSETS[1],
                             "fm_2_end": OFFSETS[1] + 1e3})
    spice.write_params(Path(folder) / "params.spice", params)
    outputs = ["openloop.txt", "port_noise.txt", "port_density.txt", "bias_noise_1.txt",
               "bias_density_1.txt", "bias_noise_2.txt", "bias_density_2.txt"]
    spice.run_ngspice(deck, outputs)
    folder = Path(folder)

    f, gain = spice.read_complex_columns(folder / "openloop.txt")
    q_loaded = phase_slope_q(f, np.angle(gain), f0)

    port_noise = spice.read_noise_contributions(folder / "port_noise.txt", 1e3)
    _, (port_density,) = spice.read_columns(folder / "port_density.txt", 1)
    bias = []
    for k in (1, 2):
        contributions = spice.read_noise_contributions(folder / f"bias_noise_{k}.txt", 1e3)
        _, (density,) = spice.read_columns(folder / f"bias_density_{k}.txt", 1)
        bias.append((density[0] ** 2, noise.flicker_share(contributions)))
    return q_loaded, port_density[0] ** 2, noise.poly_share(port_noise), bias


def main():
    corner = spice.corner_from_environment()
    folder = Path(corner["SIGNOFF_DIR"])
    temperature = noise.kelvin(float(corner["SIGNOFF_TEMP"]))
    res = RESONATOR
    params = {"vtune": VTUNE, "rs": res.rs, "rm": res.rm, "lm": res.lm, "cm": res.cm, "r0": res.r0,
              "c0": res.c0}

    # TRANSISTOR TRANSIENT
    run, retries = settled_transient(
        lambda kick, settle, end: transient(folder, corner, params, kick, settle, end))
    f_tran, i_tran = run.frequency, run.current
    say("tran_retries", retries)
    say("f_tran_mhz", f_tran / 1e6)
    say("i_tran_ma", i_tran * 1e3)
    say("tran_drift_mhz", run.drift / 1e6)
    say("tran_change_pct", run.change_pct)

    # LOOP BALANCE
    port, cg_current, drive_drift = driven(folder, corner, params, f_tran, i_tran)
    say("drive_drift_ohm", drive_drift)
    if drive_drift > DRIVE_DRIFT_OHM:
        raise loop.LoopError(f"driven run not periodic: {drive_drift:.3f} ohm of drift")
    f_model, i_model = loop.oscillation(port, res=res)
    tune = loop.tune_slope(port, TAIL_STEP, res)
    say("f_model_mhz", f_model / 1e6)
    say("i_model_ma", i_model * 1e3)
    say("f_err_mhz", abs(f_model - f_tran) / 1e6)
    say("cg_step_ua", cg_current * 1e6)
    say("tune_khz_per_ua", tune / 1e9)

    # LEESON
    q_loaded, port_noise, poly, bias = small_signal(folder, corner, params, f_model)
    if poly <= 0:
        raise noise.NoiseError("the poly resistors make no noise at the motional port")
    slope = port.reactance_slope(f_model) + np.imag(
        motional_impedance(f_model + 1e4, res) - motional_impedance(f_model - 1e4, res)) / 2e4
    r_loaded = noise.loaded_resistance(f_model, slope, q_loaded)
    power = noise.loop_power(i_model, r_loaded)
    series_noise = port_noise + 4 * noise.BOLTZMANN * temperature * res.rm
    factor = noise.noise_factor(series_noise, r_loaded, temperature)
    say("q_loaded", q_loaded)
    say("r_loaded_ohm", r_loaded)
    say("power_dbm", 10 * np.log10(power / 1e-3))
    say("noise_factor_db", 10 * np.log10(factor))
    say("poly_noise_pct", 100 * poly)

    # FM TERM AND FLICKER CORNER
    # The flicker part of the M_CG bias noise enters through fc, and its white part through the FM
    # term, so that no noise is counted twice.
    fm_ref = OFFSETS[0]
    white = noise.leeson(fm_ref, f_model, q_loaded, factor, power, temperature)
    floor = noise.leeson(1e12, f_model, q_loaded, factor, power, temperature)
    flicker = noise.fm_term(fm_ref, tune, bias[0][0] * bias[0][1])
    f_corner = noise.flicker_corner(fm_ref, flicker, white - floor)
    say("flicker_corner_khz", f_corner / 1e3)
    for fm, (current_noise, share), name in zip(OFFSETS, bias, ("1m", "10m")):
        leeson_part = noise.leeson(fm, f_model, q_loaded, factor, power, temperature, f_corner)
        fm_part = noise.fm_term(fm, tune, current_noise)
        say(f"bias_noise_{name}_pa", np.sqrt(current_noise) * 1e12)
        say(f"fm_{name}_dbc", noise.dbc(fm_part))
        say(f"leeson_{name}_dbc", noise.dbc(leeson_part))
        say(f"pn_{name}_dbc", noise.dbc(leeson_part + noise.fm_term(fm, tune, current_noise * (1 - share))))

    # CURVE FOR THE DATASHEET
    # The white part of the bias noise is taken between the two offsets on a log scale and held
    # outside them.
    white_noise = [current_noise * (1 - share) for current_noise, share in bias]
    offsets = np.logspace(4, 8, 41)
    slope = np.log(white_noise[1] / white_noise[0]) / np.log(OFFSETS[1] / OFFSETS[0])
    with open(folder / "pn_curve.csv", "w") as handle:
        handle.write("offset_hz,l_dbc_hz\n")
        for fm in offsets:
            ratio = min(max(fm, OFFSETS[0]), OFFSETS[1]) / OFFSETS[0]
            current_noise = white_noise[0] * ratio ** slope
            level = (noise.leeson(fm, f_model, q_loaded, factor, power, temperature, f_corner)
                     + noise.fm_term(fm, tune, current_noise))
            handle.write(f"{fm:.6g},{noise.dbc(level):.4f}\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loop.LoopError, noise.NoiseError, waveform.WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
