"""Model bench: block runs fit the Verilog-A model, which is then compared with the transistors."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from yelenv import waves

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "yelenv.osdi"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PERIOD_POINTS = 12
COMPARATOR_FEEDBACK = 2.0
OVERDRIVE = 0.02


class ModelError(Exception):
    """A block run or a fit that cannot give the model's parameters."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def softplus(x):
    return np.logaddexp(0, x)


# Device laws, as in the Verilog-A model

def pair_current(vb, amp, ispec, vt, n, coupling, ut):
    """EKV drain current of the pair averaged over one carrier period."""
    theta = math.pi * (np.arange(PERIOD_POINTS) + 0.5) / PERIOD_POINTS
    vg = np.asarray(vb)[..., None] + coupling * np.asarray(amp)[..., None] / 2 * np.cos(theta)
    return (ispec * softplus((vg - vt) / (2 * n * ut)) ** 2).mean(-1)


def load_current(vav, vdd, ispec, vt, n, ut):
    return ispec * softplus((vdd - vav - vt) / (2 * n * ut)) ** 2


def load_gm(vav, vdd, ispec, vt, n, ut, step=1e-4):
    return float(load_current(vav - step, vdd, ispec, vt, n, ut)
                 - load_current(vav + step, vdd, ispec, vt, n, ut)) / (2 * step)


def comparator_slope(half_window, feedback=COMPARATOR_FEEDBACK):
    """Input gain of the bistable state that puts its folds at +-half_window."""
    s = math.sqrt(1 - 1 / feedback)
    return (feedback * s - math.atanh(s)) / half_window


def comparator_delay(tau, half_window, overdrive, feedback=COMPARATOR_FEEDBACK):
    """Time for the state to cross zero after the input steps overdrive past the upper fold."""
    slope = comparator_slope(half_window, feedback)
    state = -1.0
    for _ in range(200):
        state = math.tanh(-slope * 3 * half_window + feedback * state)
    step = 1e-3
    time = 0.0
    while state < 0:
        if time > 1e3:
            raise ModelError("the comparator state does not cross zero with %g V of overdrive" % overdrive)
        change = math.tanh(slope * (half_window + overdrive) + feedback * state) - state
        state += step * change
        time += step
    return time * tau


# Running decks

def run_deck(name, folder):
    deck = folder / (name + ".sp")
    shutil.copyfile(DECKS / (name + ".sp"), deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
              or "failed" in line.lower()]
    if result.returncode != 0 or failed:
        raise ModelError("ngspice %s.sp in %s failed (status %d): %s"
                         % (name, folder, result.returncode, "; ".join(failed[:3]) or log[-500:]))


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError("%s was not written" % path)
    try:
        data = np.loadtxt(path, comments="*", skiprows=1 if columns else 0, ndmin=2)
    except ValueError as error:
        raise ModelError("%s does not read as numbers (%s)" % (path, error)) from None
    if data.shape[0] < 2 or (columns and data.shape[1] != columns) or not np.all(np.isfinite(data)):
        raise ModelError("%s holds %s, expected rows of %s numbers" % (path, data.shape, columns))
    return data


def read_values(path, names):
    try:
        return waves.read_params(path, names)
    except waves.RecordError as error:
        raise ModelError(str(error)) from None


# Fits

def fit_pair(dc, transient, iav0, vb0, ut):
    """ispec, vt, n and the gate coupling of the pair, near the loop's trajectory."""
    near = (dc[:, 0] > vb0 - 0.25) & (dc[:, 0] < vb0 + 0.05)
    vb_dc, i_dc = dc[near, 0], dc[near, 1]
    kept = (transient[:, 2] > iav0 / 10) & (transient[:, 2] < iav0 * 10)
    vb_rf, amp_rf, i_rf = transient[kept].T
    if len(vb_dc) < 10 or len(vb_rf) < 6 or np.any(i_dc <= 0) or np.any(i_rf <= 0):
        raise ModelError("too few pair points near the operating point to fit")

    def residuals(p):
        ispec, vt, n, coupling = p
        return np.concatenate([
            np.log(pair_current(vb_dc, 0 * vb_dc, ispec, vt, n, coupling, ut) / i_dc),
            np.log(pair_current(vb_rf, amp_rf, ispec, vt, n, coupling, ut) / i_rf),
        ])

    fit = least_squares(residuals, [1e-5, 0.6, 1.4, 0.9], x_scale=[1e-5, 0.1, 0.1, 0.1],
                        bounds=([1e-9, 0.0, 1.0, 0.3], [1e-2, 1.2, 3.0, 1.2]))
    error = float(np.max(np.abs(np.expm1(residuals(fit.x)))))
    return dict(zip(("pair_ispec", "pair_vt", "pair_n", "coupling"), fit.x)), error


def fit_load(dc, vav0, vdd, ut):
    near = np.abs(dc[:, 0] - vav0) < 0.05
    vav, current = dc[near, 0], dc[near, 1]
    if len(vav) < 10:
        raise ModelError("too few load points near the operating point to fit")
    if np.any(current <= 0):
        raise ModelError("the load current is not positive over its sweep")

    def residuals(p):
        return np.log(load_current(vav, vdd, *p, ut) / current)

    fit = least_squares(residuals, [1e-5, 0.6, 1.4], x_scale=[1e-5, 0.1, 0.1],
                        bounds=([1e-9, 0.0, 1.0], [1e-2, 1.5, 3.0]))
    error = float(np.max(np.abs(np.expm1(residuals(fit.x)))))
    return dict(zip(("load_ispec", "load_vt", "load_n"), fit.x)), error


def fit_resistors(rm_dc, short_dc):
    span = rm_dc[-1, 0] - rm_dc[0, 0]
    vav_current = rm_dc[-1, 2] - rm_dc[0, 2]
    vo_current = rm_dc[-1, 1] - rm_dc[0, 1]
    short_current = short_dc[-1, 1] - short_dc[0, 1]
    if span <= 0 or vav_current == 0 or short_current == 0:
        raise ModelError("the RM runs do not move any current")
    rm = abs(span / vav_current)
    conductance = abs(vo_current / span) - 1 / rm
    short = 1 / (abs(short_current / span) - 1 / rm)
    if not (conductance > 0 and short > 0):
        raise ModelError("RM %.4g ohm leaves a negative output conductance or short" % rm)
    return {"rm": rm, "gout": conductance, "rshort": short}


def load_impedance(frequency, rm, gout, gm3, cm, cvo):
    """VO's impedance to a current drawn out of it, with VB held: RM to VAV on CM, M3's gm3
    from VAV, and the output conductance and capacitance of VO to ground."""
    s = 2j * np.pi * frequency
    g = 1 / rm
    return -1 / (g * s * cm / (g + s * cm) + gout + s * cvo + gm3 * g / (g + s * cm))


def fit_load_network(impedance, rm, gm3, start):
    """Output conductance, CM and VO's capacitance from VO's impedance, RM and gm3 held.

    Taken at DC and at a single frequency, these put the peak of VO's response 5 % too
    high, so they are fitted over the whole band. RM and gout trade against each other
    there, so RM keeps its DC value.
    """
    frequency = impedance[:, 0]
    measured = impedance[:, 1] + 1j * impedance[:, 2]
    if np.any(measured == 0):
        raise ModelError("VO's impedance has a zero point")
    names = ("gout", "cm", "cvo")
    scale = np.array([start[name] for name in names])

    def residuals(p):
        gout, cm, cvo = p * scale
        ratio = np.log(load_impedance(frequency, rm, gout, gm3, cm, cvo) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    fit = least_squares(residuals, np.ones(3), bounds=(0.2, 5))
    error = float(np.max(np.abs(residuals(fit.x))))
    return dict(zip(names, fit.x * scale)), error


def fit_amplifier(vav_sweep, vb_sweep, vb0):
    vav, current = vav_sweep[:, 0], vav_sweep[:, 1]

    def residuals(p):
        itail, centre, vlin = p
        return (itail * np.tanh((vav - centre) / vlin) - current) / itail

    span = float(np.max(np.abs(current)))
    fit = least_squares(residuals, [span, float(np.mean(vav)), 0.07],
                        bounds=([span / 10, vav[0], 0.005], [span * 10, vav[-1], 0.5]))
    error = float(np.max(np.abs(residuals(fit.x))))
    slope = np.polyfit(vb_sweep[:, 0], vb_sweep[:, 1], 1)[0]
    if slope >= 0:
        raise ModelError("the error amplifier's output current rises with VB (slope %g S)" % slope)
    itail, centre, vlin = fit.x
    return {"itail": itail, "centre": centre, "vlin": vlin, "rout": -1 / slope, "vb": vb0}, error


def comparator_parameters(runs, tau_delay):
    centre_rx = (runs["rx_up"] + runs["rx_down"]) / 2
    half_window = (runs["rx_up"] - runs["rx_down"]) / 2
    centre_cal = (runs["cal16_up"] + runs["cal16_down"]) / 2
    step = (runs["cal17_up"] + runs["cal17_down"]) / 2 - centre_cal
    if half_window <= 0 or step == 0:
        raise ModelError("the comparator shows no window or no trim step")

    # The search moves the code until the CAL-mode centre is nearest zero, and the reception
    # centre moves by the same step.
    codes = round(-centre_cal / step)
    offset = centre_rx + codes * step
    unit = comparator_delay(1.0, half_window, OVERDRIVE)
    return {"cmp_offset": offset, "cmp_half_window": half_window, "cmp_tau": tau_delay / unit,
            "cmp_step": step, "cmp_codes": codes}


# Model card

CARD_ORDER = (
    ("vdd", "vdd"), ("pair_ispec", "pair_ispec"), ("pair_vt", "pair_vt"), ("pair_n", "pair_n"),
    ("coupling", "coupling"), ("load_ispec", "load_ispec"), ("load_vt", "load_vt"),
    ("load_n", "load_n"), ("rm", "rm"), ("gout", "gout"), ("vo_ref", "vo_ref"), ("cm", "cm"), ("cvo", "cvo"),
    ("rshort", "rshort"), ("amp_centre", "centre"), ("amp_vb", "vb"), ("amp_vlin", "vlin"),
    ("amp_itail", "itail"), ("amp_rout", "rout"), ("amp_vlin_cal", "vlin_cal"),
    ("amp_itail_cal", "itail_cal"), ("amp_rout_cal", "rout_cal"), ("cvb", "cvb"),
    ("cmp_offset", "cmp_offset"), ("cmp_half_window", "cmp_half_window"), ("cmp_tau", "cmp_tau"),
)


def write_card(parameters, temp_c, path):
    lines = ["* yelenv_detector parameters, written by yelenv.model from this corner's block runs",
             ".temp %g" % temp_c, ".model yelenv_fit yelenv_detector"]
    lines += ["+ %s = %.6g" % (name, parameters[key]) for name, key in CARD_ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


# Figures

def transistor_gain(folder):
    names = ("f_carrier_hz", "f_mod_hz", "h", "amp_v", "from_s", "to_s")
    try:
        params = waves.read_params(folder / "gain.params", names)
        record = waves.read_record(folder / "gain.dat", ("vo", "vb"))
        time, vo = waves.carrier_average(record["time"], record["vo"], 1 / params["f_carrier_hz"])
        _, vo = waves.window(time, vo, params["from_s"], params["to_s"], "the gain window")
    except waves.RecordError as error:
        raise ModelError(str(error)) from None
    swing = float(np.max(vo) - np.min(vo))
    return 20 * math.log10(swing / (params["h"] * params["amp_v"] / 2)), params


def iav_deviation(sweep):
    amps, iav = sweep[:, 0], sweep[:, 1]
    reference = iav[np.isclose(amps, 0.2)]
    if len(reference) != 1 or reference[0] <= 0:
        raise ModelError("the model sweep has no single 200 mV point")
    if len(amps) < 10 or amps.min() > 0.05 + 1e-9 or amps.max() < 0.5 - 1e-9:
        raise ModelError("the model sweep does not cover 50 to 500 mV in ten steps")
    return float(100 * np.max(np.abs(iav / reference[0] - 1)))


def fit_all(folder, vdd, temp_c):
    ut = thermal_voltage(temp_c)
    point = read_values(folder / "operating_point.txt", ("vb0", "vav0", "iav0", "vref"))
    capacitance = read_values(folder / "capacitance.txt", ("cvav", "cvo", "cvb"))
    comparator = read_values(folder / "comparator.txt",
                             ("rx_up", "rx_down", "cal16_up", "cal16_down", "cal17_up", "cal17_down",
                              "delay_rise", "delay_fall"))

    pair, pair_error = fit_pair(read_table(folder / "pair_dc.dat", 2),
                                read_table(folder / "pair_tran.txt", None),
                                point["iav0"], point["vb0"], ut)
    load, load_error = fit_load(read_table(folder / "load_dc.dat", 2), point["vav0"], vdd, ut)
    resistors = fit_resistors(read_table(folder / "rm_dc.dat", 3), read_table(folder / "short_dc.dat", 2))
    gm3 = load_gm(point["vav0"], vdd, load["load_ispec"], load["load_vt"], load["load_n"], ut)
    network, network_error = fit_load_network(
        read_table(folder / "load_ac.dat", 3), resistors["rm"], gm3,
        {"gout": resistors["gout"], "cm": capacitance["cvav"], "cvo": capacitance["cvo"]})
    amp, amp_error = fit_amplifier(read_table(folder / "amp_rx_vav.dat", 2),
                                   read_table(folder / "amp_rx_vb.dat", 2), point["vb0"])
    amp_cal, amp_cal_error = fit_amplifier(read_table(folder / "amp_cal_vav.dat", 2),
                                           read_table(folder / "amp_cal_vb.dat", 2), point["vb0"])
    delay = (comparator["delay_rise"] + comparator["delay_fall"]) / 2

    parameters = {"vdd": vdd, "vo_ref": point["vav0"], "cvb": capacitance["cvb"],
                  "itail_cal": amp_cal["itail"], "rout_cal": amp_cal["rout"], "vlin_cal": amp_cal["vlin"]}
    for part in (pair, load, resistors, network, amp, comparator_parameters(comparator, delay)):
        parameters.update(part)
    errors = {"pair": pair_error, "load": load_error, "network": network_error, "amp": amp_error,
              "amp_cal": amp_cal_error}
    return parameters, errors, point, delay


def measure(folder, vdd, temp_c):
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise ModelError("%s is missing (make model builds it)" % OSDI)
    header, netlist, pdk = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"))
    if not header or not netlist or not pdk:
        raise ModelError("SIGNOFF_HEADER, SIGNOFF_NETLIST and PDK_ROOT must be set")
    (folder / "sources.spice").write_text(
        ".include %s\n.include %s\n.include %s\n" % (header, netlist, Path(pdk) / KIT_CELLS))
    (folder / ".spiceinit").write_text("osdi %s\n" % OSDI)

    # block runs
    for name in ("blocks", "load", "pair", "comparator"):
        run_deck(name, folder)
    parameters, errors, point, delay = fit_all(folder, vdd, temp_c)
    write_card(parameters, temp_c, folder / "model_card.spice")

    # model, then the transistors under the gain condition
    run_deck("detector", folder)
    swing = read_values(folder / "detector.txt", ("swing_v",))["swing_v"]
    sweep = read_table(folder / "detector_sweep.txt", None)
    run_deck("gain", folder)
    gain_transistor, gain_params = transistor_gain(folder)

    gain_model = 20 * math.log10(swing / (gain_params["h"] * gain_params["amp_v"] / 2))
    drift = float(np.max(np.abs(sweep[:, 3] - sweep[:, 2])))
    return [
        ("gain_db", gain_model),
        ("gain_transistor_db", gain_transistor),
        ("gain_error_db", abs(gain_model - gain_transistor)),
        ("iav_dev_pct", iav_deviation(sweep)),
        ("iav_50mv_ua", sweep[0, 1] * 1e6),
        ("iav_500mv_ua", sweep[-1, 1] * 1e6),
        ("vb_drift_mv", drift * 1e3),
        ("vb0_v", point["vb0"]),
        ("iav0_ua", point["iav0"] * 1e6),
        ("rm_kohm", parameters["rm"] / 1e3),
        ("cm_pf", parameters["cm"] * 1e12),
        ("cvo_ff", parameters["cvo"] * 1e15),
        ("coupling", parameters["coupling"]),
        ("amp_gain_db", 20 * math.log10(parameters["itail"] / parameters["vlin"] * parameters["rout"])),
        ("half_window_mv", parameters["cmp_half_window"] * 1e3),
        ("offset_mv", parameters["cmp_offset"] * 1e3),
        ("delay_ns", delay * 1e9),
        ("pair_fit_pct", errors["pair"] * 100),
        ("load_fit_pct", errors["load"] * 100),
        ("network_fit_pct", errors["network"] * 100),
        ("amp_fit_pct", max(errors["amp"], errors["amp_cal"]) * 100),
    ]


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        figures = measure(folder, vdd, temp_c)
    except (ModelError, KeyError, IndexError, ValueError) as error:
        print("yelenv.model: %s" % error, file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print("%s = %s" % (name, waves.format_number(value)))


if __name__ == "__main__":
    main()
