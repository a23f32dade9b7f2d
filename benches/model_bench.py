#!/usr/bin/env python3
"""Model bench of ember-mixer"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import ember_model  # noqa: E402
import measure  # noqa: E402

BLOCK_DECKS = ROOT / "benches" / "model"
CONVERSION_DECK = ROOT / "benches" / "conversion.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

CONVERSION_DBM = -30.0
CONVERSION_WINDOW = (3e-9, 5e-9)
MIXING_WINDOW = (2e-9, 3e-9)
DAC_CODES = (0, 31, 32, 63)
FIT_BAND = (0.2e9, 8e9)
FIT_ERROR_DB = 0.2
HOLD_TOLERANCE_V = 2e-3
LO_HOLD_V = 0.3
SOURCE_NOISE_SHARE = math.pi ** 2 / 4


class BenchError(Exception):
    pass


def progress(message):
    print(f"model_bench.py: {message}", file=sys.stderr, flush=True)


def report(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


# Decks

def kit_osdi(header):
    """OSDI folder of the kit whose models the header loads."""
    for line in Path(header).read_text().splitlines():
        found = re.match(r"\s*\.lib\s+(\S+)/models/\S+", line, re.IGNORECASE)
        if found:
            return Path(found.group(1)) / "osdi"
    raise BenchError(f"{header} loads no model library")


def write_spiceinit(folder, header):
    osdi = kit_osdi(header)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI_FILES:
        if not (osdi / name).is_file():
            raise BenchError(f"no {name} in {osdi}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def render_block(template, header, netlist):
    """A block deck with the run's header and netlist in place of its tokens."""
    text = Path(template).read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    left = re.findall(r"\$(?:SIGNOFF_\w+|ROOT)", text)
    if left:
        raise BenchError(f"{template} keeps the tokens {' '.join(sorted(set(left)))}")
    return text


def render_bench(deck, header, netlist, rf_dbm=None):
    """A project bench deck with the header and netlist after its title, as signoff runs it."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if rf_dbm is not None:
        body, count = re.subn(r"^(Xrf\s.*\bdbm=)(-?[0-9.]+)", rf"\g<1>{rf_dbm:g}", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck} has {count} RF source lines with a level, not one")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_deck(folder, name, text):
    """Run one deck with ngspice in folder and return its log."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    progress(f"ngspice {deck.name}")
    before = child_cpu()
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    progress(f"{deck.name} took {child_cpu() - before:.1f} CPU-s")
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {deck.name} exited with {result.returncode}, see {log}")
    if "Transient op" in output:
        raise BenchError(f"{log}: the operating point failed and ngspice fell back to a transient one")
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{log}: {errors[0]}")
    return output


def echoed(log_text, name):
    """The value a deck printed as name = number."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if not found:
        raise BenchError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def read_columns(path, *names):
    try:
        table, data = measure.read_table(str(path))
        return [measure.column(table, data, name) for name in names]
    except ValueError as error:
        raise BenchError(str(error)) from None


def read_sweeps(paths, *names):
    """Columns of sweeps run outward from one operating point, joined in order of the first."""
    parts = [read_columns(path, *names) for path in paths]
    columns = [np.concatenate([part[index] for part in parts]) for index in range(len(names))]
    _, keep = np.unique(columns[0], return_index=True)
    return [column[keep] for column in columns]


# Block figures

def quad_curve(paths, level_v):
    """RF pin voltage and the quad's differential collector current with the LO pair held."""
    vin, iout, held = read_sweeps(paths, "vin", "iout", "held")
    if np.max(np.abs(held - level_v)) > HOLD_TOLERANCE_V:
        raise BenchError(f"the quad sweeps did not hold the mixer loads at {level_v:.4f} V")
    return vin, iout


def held_columns(path):
    """Time, RF pin voltage, quad current and LO at the pair from a held-load transient."""
    time, vin, iout, lo = read_columns(path, "time", "vin", "iout", "lo")
    if not np.all(np.diff(time) > 0):
        raise BenchError(f"{path}: the time column does not rise")
    return time, vin, iout, lo


def held_transconductance(log_text):
    """The quad's DC step current over its pin voltage with the LO pair and the mixer loads held."""
    held_gm = (echoed(log_text, "held_step_a") - echoed(log_text, "held_zero_a")) / echoed(log_text, "held_vin_v")
    if abs(echoed(log_text, "held_level_v") - echoed(log_text, "mixing_level_v")) > HOLD_TOLERANCE_V:
        raise BenchError("the deck did not hold the mixer loads")
    if not held_gm > 0:
        raise BenchError("the held quad shows no DC step")
    return held_gm


def switching_factor(time, vin, iout, held_gm, window):
    """LO-frequency quad current over twice the held step current: 2/pi for a square wave."""
    try:
        switched = abs(measure.tone(time, iout, ember_model.LO_HZ, *window))
        step_v = measure.mean(time, vin, *window)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if not step_v > 0:
        raise BenchError("the DC step across the RF pins is missing")
    return switched / (2 * held_gm * step_v)


def mixing_figures(path, log_text, rf_dbm, gm_dc, quad):
    """Input divider, switching factor and the quad's RF factor from the mixing transient."""
    time, vin, iout, lo = held_columns(path)
    try:
        pin = abs(measure.tone(time, vin, ember_model.RF_HZ, *MIXING_WINDOW))
        product = abs(measure.tone(time, iout, ember_model.RF_HZ - ember_model.LO_HZ, *MIXING_WINDOW))
        lo_peak = abs(measure.tone(time, lo, ember_model.LO_HZ, *MIXING_WINDOW))
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if not pin > 0:
        raise BenchError("the mixing deck's RF tone is missing")

    # normalise by the held quad
    held_gm = held_transconductance(log_text)
    switching = switching_factor(time, vin, iout, held_gm, MIXING_WINDOW)
    divider = pin / ember_model.emf_peak(rf_dbm)
    conversion_gm = product / pin / ember_model.compression(*quad, pin, "quad")
    return {
        "divider": divider,
        "switching": switching,
        "rf_factor": conversion_gm / (switching * gm_dc),
        "held_gm": held_gm,
        "pin_v": pin,
        "lo_v": lo_peak,
    }


def chain_figures(dc_paths, ac_path):
    """Static transfer, mid-band gains and poles of the mixer load, IF stage and followers."""
    vmix, vifa, vout = read_sweeps(dc_paths, "vmix", "vifa", "vout")
    freq, *parts = read_columns(ac_path, "frequency", "zmix_re", "zmix_im", "zifa_re", "zifa_im", "zout_re", "zout_im")
    zmix = parts[0] + 1j * parts[1]
    zifa = parts[2] + 1j * parts[3]
    zout = parts[4] + 1j * parts[5]
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    if np.count_nonzero(band) < 8:
        raise BenchError(f"{ac_path}: too few points between {FIT_BAND[0]:g} Hz and {FIT_BAND[1]:g} Hz")

    fits = {}
    for name, response in (("mix", zmix), ("if", zifa / zmix), ("follower", zout / zifa)):
        try:
            gain, pole, error_db = ember_model.fit_pole(freq[band], np.abs(response[band]), name)
        except (ValueError, RuntimeError) as error:
            raise BenchError(f"{ac_path}: {error}") from None
        if error_db > FIT_ERROR_DB:
            raise BenchError(f"{ac_path}: the {name} pole fits within {error_db:.2f} dB only")
        fits[name] = (gain, pole)
        progress(f"{name} stage: mid-band {gain:.4g}, pole {pole / 1e9:.2f} GHz, fit within {error_db:.3f} dB")
    return {
        "load_ohms": fits["mix"][0] / 2,
        "if_gain": fits["if"][0],
        "follower_gain": fits["follower"][0],
        "poles_hz": [fits["mix"][1], fits["if"][1], fits["follower"][1]],
        "chain_vmix": vmix,
        "chain_vifa": vifa,
        "chain_vout": vout,
        "if_limit_v": float(np.max(np.abs(vifa))),
        "follower_limit_v": float(np.max(np.abs(vout))),
    }


def check_lo_hold(log_text, name):
    """Refuse a block run whose hold current missed the LO pair's bases."""
    held = echoed(log_text, name)
    if held < LO_HOLD_V:
        raise BenchError(f"{name} = {held:.3f} V: the LO pair is not held; the deck names nets of the extracted core")


def dac_levels(log_text):
    """IF output at codes 0, 31, 32 and 63, each from its own operating point."""
    return {str(code): echoed(log_text, f"code_{code}_v") for code in DAC_CODES}


def transistor_gain(path, rf_dbm, window=CONVERSION_WINDOW):
    time, pos, neg = read_columns(path, "time", "if_p", "if_n")
    try:
        phasor = measure.tone(time, pos - neg, ember_model.RF_HZ - ember_model.LO_HZ, *window)
        return measure.available_gain_db(abs(phasor), rf_dbm)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None


# Bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set; signoff runs this bench")
    folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist, os.environ["SIGNOFF_CORNER"]


def run_block(folder, header, netlist, name):
    return run_deck(folder, name, render_block(BLOCK_DECKS / f"{name}.sp", header, netlist))


def switching_path(folder, header, netlist):
    """The quad's DC curve and the mixing figures from the quad and mixing block decks."""
    # sweep the quad
    log = run_block(folder, header, netlist, "quad")
    check_lo_hold(log, "quad_lo_hold_v")
    vin, iout = quad_curve([folder / "quad_up.txt", folder / "quad_down.txt"], echoed(log, "quad_level_v"))
    quad = ember_model.check_curve(vin, iout, "quad")
    gm_dc = ember_model.small_signal_slope(*quad, "quad")
    progress(f"quad: {1e3 * gm_dc:.2f} mS at DC, LO pair held at {echoed(log, 'quad_lo_hold_v'):.3f} V")

    # run the mixing transient
    log = run_block(folder, header, netlist, "mixing")
    check_lo_hold(log, "mixing_lo_hold_v")
    mixing = mixing_figures(folder / "mixing.txt", log, CONVERSION_DBM, gm_dc, quad)
    progress(f"mixing: divider {mixing['divider']:.4f}, switching {mixing['switching']:.4f} "
             f"(2/pi {2 / math.pi:.4f}), RF factor {mixing['rf_factor']:.4f}, "
             f"LO at the pair {mixing['lo_v']:.3f} V peak differential")
    return quad, gm_dc, mixing


def ssb_noise_factor(static_factor, divider_static, divider, rf_factor, switching):
    """SSB noise factor with the static device noise referred through the 28 GHz signal path.

    The source part stays at its square-wave value of pi^2/4, and the device part of the
    static factor grows by the static path's gain over the converting path's gain, squared.
    """
    values = (static_factor, divider_static, divider, rf_factor, switching)
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a noise or path figure is not finite")
    if static_factor < 1:
        raise BenchError(f"static noise factor {static_factor:.4g} is below 1")
    if not min(divider_static, divider, rf_factor, switching) > 0:
        raise BenchError("a path factor of the noise estimate is not positive")
    path = divider * rf_factor * switching / divider_static
    return SOURCE_NOISE_SHARE + (static_factor - 1) / path ** 2


def noise_figures(log_text, mixing):
    """Static and SSB noise figures from the noise deck's log and the mixing figures."""
    nf_static_db = echoed(log_text, "nf_static_db")
    divider_static = echoed(log_text, "divider_static")
    static_factor = 10 ** (nf_static_db / 10)
    factor = ssb_noise_factor(static_factor, divider_static, mixing["divider"], mixing["rf_factor"],
                              mixing["switching"])
    return {
        "nf_static_db": nf_static_db,
        "nf_square_db": nf_static_db + 10 * math.log10(SOURCE_NOISE_SHARE),
        "nf_ssb_db": 10 * math.log10(factor),
        "divider_static": divider_static,
        "out_noise_nv": echoed(log_text, "out_noise_nv"),
    }


def build_parameters(folder, header, netlist, corner):
    """Run the block decks and return the model's parameters."""
    def block(name):
        return run_block(folder, header, netlist, name)

    quad, gm_dc, mixing = switching_path(folder, header, netlist)

    # sweep the IF chain
    check_lo_hold(block("if_chain"), "chain_lo_hold_v")
    chain = chain_figures([folder / "if_up.txt", folder / "if_down.txt"], folder / "if_ac.txt")
    progress(f"IF chain: R_L {chain['load_ohms']:.2f} ohm, IF stage {chain['if_gain']:.4f}, "
             f"followers {chain['follower_gain']:.4f}, limits {chain['if_limit_v']:.3f} V and "
             f"{chain['follower_limit_v']:.3f} V peak differential")

    # step the DAC
    levels = dac_levels(block("dac_step"))

    # take the comparator's band and own noise
    log_comparator = block("comparator")
    enbw_hz = echoed(log_comparator, "comparator_enbw_hz")
    own_mv = 1e3 * echoed(log_comparator, "comparator_noise_v")
    progress(f"comparator: noise bandwidth {enbw_hz / 1e9:.3f} GHz, own noise {own_mv:.3f} mV rms")

    # run the project's noise deck
    noise = noise_figures(run_deck(folder, "noise", render_bench(NOISE_DECK, header, netlist)), mixing)

    return ember_model.Parameters(
        corner=corner,
        divider=mixing["divider"],
        gm_dc=gm_dc,
        switching=mixing["switching"],
        rf_factor=mixing["rf_factor"],
        quad_vin=quad[0].tolist(),
        quad_iout=quad[1].tolist(),
        load_ohms=chain["load_ohms"],
        if_gain=chain["if_gain"],
        follower_gain=chain["follower_gain"],
        poles_hz=chain["poles_hz"],
        chain_vmix=chain["chain_vmix"].tolist(),
        chain_vifa=chain["chain_vifa"].tolist(),
        chain_vout=chain["chain_vout"].tolist(),
        dac_levels_v=levels,
        nf_ssb_db=noise["nf_ssb_db"],
        out_noise_nv=noise["out_noise_nv"],
        comparator_enbw_hz=enbw_hz,
        comparator_noise_mv=own_mv,
    )


def run_bench():
    folder, header, netlist, corner = environment()
    write_spiceinit(folder, header)
    progress(f"corner {corner}, runs in {folder}")

    parameters = build_parameters(folder, header, netlist, corner)
    parameters.save(folder / "model.json")
    model = ember_model.Model(parameters)
    gain = model.gain_db(CONVERSION_DBM)
    dac = model.dac_figures()
    report("gain_db", gain)
    report("p1db_dbm", model.p1db_dbm())
    report("droop_db", model.droop_db())
    report("nf_ssb_db", parameters.nf_ssb_db)
    report("step_mv", dac["step_mv"])
    report("range_mv", dac["range_mv"])
    report("capture_mv", model.capture_mv())
    report("outside_capture_pct", 100 * model.untrimmed_share_outside())
    report("residual_mv", model.residual_mv())
    report("decision_noise_mv", model.decision_noise_mv())

    # compare with the transistors
    run_deck(folder, "conversion", render_bench(CONVERSION_DECK, header, netlist))
    transistors = transistor_gain(folder / "conversion.txt", CONVERSION_DBM)
    report("transistor_gain_db", transistors)
    report("gain_error_db", abs(gain - transistors))

    progress(f"ngspice took {child_cpu():.1f} CPU-s in all")


def run_compression(arguments):
    """Transistor conversion at each RF level against the model's curve."""
    run = Path(arguments.run).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    for path in (header, netlist, run / "model.json"):
        if not path.is_file():
            raise BenchError(f"no file {path}; run the model bench at tt into {run} first")
    model = ember_model.Model(ember_model.Parameters.load(run / "model.json"))
    folder = Path(arguments.work)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, header)

    levels = np.arange(arguments.low, arguments.high + 1e-9, arguments.step)
    rows = []
    for rf_dbm in levels:
        name = f"conversion_{rf_dbm:g}dbm".replace("-", "m").replace(".", "p")
        run_deck(folder, name, render_bench(CONVERSION_DECK, header, netlist, rf_dbm).replace(
            "conversion.txt", f"{name}.txt"))
        transistors = transistor_gain(folder / f"{name}.txt", rf_dbm)
        rows.append((rf_dbm, transistors, model.gain_db(rf_dbm)))
        progress(f"{rf_dbm:g} dBm: transistors {transistors:.3f} dB, model {rows[-1][2]:.3f} dB")
    ember_model.write_csv(arguments.out, ["rf_dbm", "transistor_gain_db", "model_gain_db"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ember-mixer model bench")
    commands = parser.add_subparsers(dest="command")
    sweep = commands.add_parser("compression", help="RF sweep on transistors against the model")
    sweep.add_argument("--run", required=True, help="run folder of the model bench at tt")
    sweep.add_argument("--work", default="build/model/compression", help="folder for the transistor runs")
    sweep.add_argument("--out", default="build/model/compression.csv")
    sweep.add_argument("--low", type=float, default=-35.0)
    sweep.add_argument("--high", type=float, default=-5.0)
    sweep.add_argument("--step", type=float, default=2.5)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "compression":
            run_compression(arguments)
        else:
            run_bench()
    except (BenchError, ember_model.ModelError) as error:
        sys.exit(f"model_bench.py: {error}")


if __name__ == "__main__":
    main()
