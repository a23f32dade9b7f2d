#!/usr/bin/env python3
"""Behavioural model of ember-mixer"""

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_search  # noqa: E402

SOURCE_OHMS = 100.0
LOAD_OHMS = 100.0
RF_HZ = 28e9
LO_HZ = 27e9
IF_HZ = 1e9
FLAT_LOW_HZ = 0.5e9
FLAT_HIGH_HZ = 4e9

# Figures recorded by runs that the block benches do not repeat
UNTRIMMED_SIGMA_MV = 13.8     # make mismatch, tt, extracted core, 200 samples
COMPARATOR_SIGMA_MV = 1.16    # comparator_offset bench, tt, 100 samples, eight cascoded instances a side
SWAP_RESIDUAL_MV = 0.3
LO_RIPPLE_MV = 0.52
SETTLING_MV = 0.2
CAPTURE_SIGMAS = 3.0

DESCRIBING_POINTS = 512
SMALL_FRACTION = 1e-3


class ModelError(ValueError):
    pass


# Source and load

def emf_peak(rf_dbm, source_ohms=SOURCE_OHMS):
    """Open-circuit peak voltage of a source whose available power is rf_dbm."""
    return math.sqrt(8 * source_ohms * 1e-3 * 10 ** (rf_dbm / 10))


def load_dbm(peak_volts, load_ohms=LOAD_OHMS):
    if not peak_volts > 0:
        raise ModelError(f"amplitude {peak_volts:g} V has no power in dBm")
    return 10 * math.log10(peak_volts ** 2 / (2 * load_ohms) / 1e-3)


def conversion_gain_db(divider, transconductance, switching, load_ohms, if_gain, follower_gain,
                       rolloff=1.0, source_ohms=SOURCE_OHMS, out_ohms=LOAD_OHMS):
    """Small-signal available-power gain of the chain.

    The pin voltage is divider times the source EMF, the quad's differential collector
    current is transconductance times the pin voltage, the IF product carries switching
    of it, and each mixer load of load_ohms turns it into the differential IF voltage.
    """
    voltage_ratio = divider * transconductance * switching * load_ohms * if_gain * follower_gain * rolloff
    return 10 * math.log10(4 * source_ohms / out_ohms * voltage_ratio ** 2)


# Static transfers

def check_curve(inputs, outputs, name):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 5:
        raise ModelError(f"{name}: a transfer needs two columns of equal length, five points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError(f"{name}: the transfer holds a NaN or an infinite value")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise ModelError(f"{name}: the input does not rise monotonically")
    if not inputs[0] < 0 < inputs[-1]:
        raise ModelError(f"{name}: the input does not span zero")
    return inputs, outputs


def describing_gain(inputs, outputs, amplitude, name="transfer"):
    """Fundamental of the output for a sine of this peak amplitude at the input, over the amplitude."""
    inputs, outputs = check_curve(inputs, outputs, name)
    reach = min(-inputs[0], inputs[-1])
    if not 0 < amplitude <= reach * (1 + 1e-9):
        raise ModelError(f"{name}: amplitude {amplitude:g} lies outside the swept {reach:g}")
    theta = 2 * np.pi * (np.arange(DESCRIBING_POINTS) + 0.5) / DESCRIBING_POINTS
    response = interpolate.CubicSpline(inputs, outputs)(amplitude * np.cos(theta))
    return 2 * np.mean(response * np.cos(theta)) / amplitude


def small_signal_slope(inputs, outputs, name="transfer"):
    inputs, _ = check_curve(inputs, outputs, name)
    reach = min(-inputs[0], inputs[-1])
    return describing_gain(inputs, outputs, SMALL_FRACTION * reach, name)


def compression(inputs, outputs, amplitude, name="transfer"):
    """Describing gain over the small-signal slope, 1 for a linear transfer."""
    return describing_gain(inputs, outputs, amplitude, name) / small_signal_slope(inputs, outputs, name)


def monotonic(inputs, outputs):
    """A swept transfer as a rising input with one output a point, for a stage that is driven through another."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    order = np.argsort(inputs)
    inputs, keep = np.unique(inputs[order], return_index=True)
    return inputs, outputs[order][keep]


def one_db_input(inputs, outputs, name="transfer"):
    """Input amplitude at which the describing gain is 1 dB under the small-signal slope; None past the sweep."""
    inputs, outputs = check_curve(inputs, outputs, name)
    reach = min(-inputs[0], inputs[-1])

    def loss(amplitude):
        return 20 * math.log10(compression(inputs, outputs, amplitude, name)) + 1

    if loss(reach) > 0:
        return None
    return optimize.brentq(loss, 10 * SMALL_FRACTION * reach, reach, xtol=1e-6)


# IF roll-off

def pole_response(freq, poles_hz):
    response = np.ones_like(np.asarray(freq, dtype=float), dtype=complex)
    for pole in poles_hz:
        response = response / (1 + 1j * np.asarray(freq) / pole)
    return response


def fit_pole(freq, magnitude, name="stage"):
    """Mid-band gain and pole of a one-pole magnitude response."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.size < 4 or freq.shape != magnitude.shape:
        raise ModelError(f"{name}: too few points to fit a pole")
    if not (np.all(np.isfinite(magnitude)) and np.all(magnitude > 0)):
        raise ModelError(f"{name}: the response holds a value that is not positive")

    def log_model(frequency, log_gain, log_pole):
        return log_gain - 0.5 * np.log1p((frequency / np.exp(log_pole)) ** 2)

    start = (math.log(magnitude[0]), math.log(freq[-1]))
    (log_gain, log_pole), _ = optimize.curve_fit(log_model, freq, np.log(magnitude), p0=start)
    error_db = 20 / math.log(10) * np.max(np.abs(log_model(freq, log_gain, log_pole) - np.log(magnitude)))
    return math.exp(log_gain), math.exp(log_pole), float(error_db)


# Switching waveform

def limiter_switching(fundamental):
    """Harmonics of s = tanh(beta sin) / tanh(beta) whose fundamental is the given one.

    Only the fundamental of the switching waveform is measured. The higher harmonics
    of this shape stand in for the others in the spectra.
    """
    if not 0 < fundamental < 4 / math.pi:
        raise ModelError(f"switching fundamental {fundamental:g} is outside 0 to 4/pi")
    theta = 2 * np.pi * np.arange(DESCRIBING_POINTS) / DESCRIBING_POINTS

    def first(beta):
        wave = np.tanh(beta * np.sin(theta)) / np.tanh(beta)
        return 2 * np.mean(wave * np.sin(theta))

    if first(1e-3) >= fundamental:
        beta = 1e-3
        peak = fundamental / first(beta)
    else:
        beta = optimize.brentq(lambda value: first(value) - fundamental, 1e-3, 200)
        peak = 1.0
    return lambda phase: peak * np.tanh(beta * np.sin(phase)) / np.tanh(beta)


# Parameters from the block benches

@dataclass
class Parameters:
    corner: str
    divider: float
    gm_dc: float
    switching: float
    rf_factor: float
    quad_vin: list
    quad_iout: list
    load_ohms: float
    if_gain: float
    follower_gain: float
    poles_hz: list
    chain_vmix: list
    chain_vifa: list
    chain_vout: list
    dac_levels_v: dict
    nf_ssb_db: float
    out_noise_nv: float
    comparator_enbw_hz: float
    comparator_noise_mv: float

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no model parameters at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not a JSON file: {error}") from None
        names = {field.name for field in fields(cls)}
        if not isinstance(data, dict) or set(data) != names:
            raise ModelError(f"{path} does not hold exactly the model's parameters")
        return cls(**data)


class Model:
    def __init__(self, parameters):
        self.p = parameters
        self.quad = check_curve(parameters.quad_vin, parameters.quad_iout, "quad")
        self.chain = check_curve(parameters.chain_vmix, parameters.chain_vout, "IF chain")
        self.if_stage = check_curve(parameters.chain_vmix, parameters.chain_vifa, "IF stage")
        self.followers = check_curve(*monotonic(parameters.chain_vifa, parameters.chain_vout), "followers")
        for name in ("divider", "gm_dc", "switching", "rf_factor", "load_ohms", "if_gain", "follower_gain"):
            value = getattr(parameters, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"parameter {name} = {value!r} is not a positive number")
        if len(parameters.poles_hz) != 3 or not all(pole > 0 for pole in parameters.poles_hz):
            raise ModelError("the IF roll-off needs three positive poles")
        self.transconductance = parameters.gm_dc * parameters.rf_factor

    # gain
    def pin_amplitude(self, rf_dbm):
        return self.p.divider * emf_peak(rf_dbm)

    def if_current(self, rf_dbm):
        amplitude = self.pin_amplitude(rf_dbm)
        return self.transconductance * self.p.switching * amplitude * compression(*self.quad, amplitude, "quad")

    def rolloff(self, if_hz):
        return abs(complex(pole_response(np.array([if_hz]), self.p.poles_hz)[0]))

    def output_amplitude(self, rf_dbm, if_hz=IF_HZ):
        mix = self.p.load_ohms * self.if_current(rf_dbm)
        chain = self.p.if_gain * self.p.follower_gain * compression(*self.chain, mix, "IF chain")
        return chain * mix * self.rolloff(if_hz)

    def gain_db(self, rf_dbm=-30.0, if_hz=IF_HZ):
        return load_dbm(self.output_amplitude(rf_dbm, if_hz)) - rf_dbm

    def small_signal_gain_db(self, if_hz=IF_HZ):
        return conversion_gain_db(self.p.divider, self.transconductance, self.p.switching, self.p.load_ohms,
                                  self.p.if_gain, self.p.follower_gain, self.rolloff(if_hz))

    def p1db_dbm(self, low_dbm=-60.0, high_dbm=-5.0):
        target = self.small_signal_gain_db() - 1

        def loss(rf_dbm):
            return self.gain_db(rf_dbm) - target

        if loss(low_dbm) <= 0 or loss(high_dbm) >= 0:
            raise ModelError(f"no 1 dB compression point between {low_dbm:g} dBm and {high_dbm:g} dBm")
        return optimize.brentq(loss, low_dbm, high_dbm, xtol=1e-3)

    def budget(self, rf_dbm):
        """Each stage's small-signal gain, 1 dB compression input, and input, output and compression at rf_dbm."""
        pins = self.pin_amplitude(rf_dbm)
        mix = self.p.load_ohms * self.if_current(rf_dbm)
        kept_if = compression(*self.if_stage, mix, "IF stage")
        ifa = self.p.if_gain * kept_if * mix
        kept_followers = compression(*self.followers, ifa, "followers")
        out = self.p.follower_gain * kept_followers * ifa
        quad_gain = self.transconductance * self.p.switching * self.p.load_ohms
        stages = [
            ("RF divider", self.p.divider, None, emf_peak(rf_dbm), pins, 1.0),
            ("quad and switching", quad_gain, self.quad, pins, mix, compression(*self.quad, pins, "quad")),
            ("IF stage", self.p.if_gain, self.if_stage, mix, ifa, kept_if),
            ("followers", self.p.follower_gain, self.followers, ifa, out, kept_followers),
        ]
        rows = []
        for name, gain, curve, into, out_of, kept in stages:
            rows.append({"stage": name, "gain": gain, "p1db_input_v": one_db_input(*curve, name) if curve else None,
                         "input_v": into, "output_v": out_of, "compression_db": 20 * math.log10(kept)})
        return rows

    def droop_db(self):
        return abs(20 * math.log10(self.rolloff(FLAT_HIGH_HZ) / self.rolloff(FLAT_LOW_HZ)))

    # offset and trim
    def dac_figures(self):
        levels = {int(code): value for code, value in self.p.dac_levels_v.items()}
        if set(levels) != {0, 31, 32, 63}:
            raise ModelError("the DAC levels need codes 0, 31, 32 and 63")
        zero = (levels[31] + levels[32]) / 2
        mean_step = abs(levels[63] - levels[0]) / 63
        carry_step = abs(levels[32] - levels[31])
        return {
            "step_mv": 1e3 * max(mean_step, carry_step),
            "mean_step_mv": 1e3 * mean_step,
            "range_mv": 1e3 * min(abs(levels[63] - zero), abs(levels[0] - zero)),
        }

    def capture_mv(self):
        dac = self.dac_figures()
        return dac["range_mv"] - dac["step_mv"] - CAPTURE_SIGMAS * COMPARATOR_SIGMA_MV

    def untrimmed_share_outside(self):
        """Share of parts whose untrimmed offset lies outside the capture range."""
        return math.erfc(self.capture_mv() / (UNTRIMMED_SIGMA_MV * math.sqrt(2)))

    def decision_noise_mv(self):
        chain = self.p.out_noise_nv * 1e-6 * math.sqrt(self.p.comparator_enbw_hz)
        return math.hypot(chain, self.p.comparator_noise_mv)

    def residual_mv(self, trials=20000, seed=1):
        """Largest residual of the noiseless search over the capture range, plus the other terms aligned."""
        rng = np.random.default_rng(seed)
        step = self.dac_figures()["step_mv"]
        capture = self.capture_mv()
        offset = np.linspace(-capture, capture, trials)
        comparator = rng.normal(0.0, COMPARATOR_SIGMA_MV, trials)
        left = np.abs(trim_search.residual(offset, comparator, step, 0.0, rng))
        return float(left.max()) + SWAP_RESIDUAL_MV + LO_RIPPLE_MV + SETTLING_MV

    # time-domain chain for spectra
    def scaled(self, curve, gain):
        inputs, outputs = curve
        slope = small_signal_slope(inputs, outputs)
        spline = interpolate.CubicSpline(inputs, outputs)
        centre = spline(0.0)
        reach = min(-inputs[0], inputs[-1])

        def transfer(values):
            if np.max(np.abs(values)) > reach:
                raise ModelError(f"a waveform of {np.max(np.abs(values)):g} leaves the swept {reach:g}")
            return gain / slope * (spline(values) - centre)

        return transfer

    def waveform(self, rf_tones, lo_hz, sample_hz, samples):
        """IF output in volts for RF tones [(dBm, Hz), ...] at the pins, with the LO at lo_hz."""
        t = np.arange(samples) / sample_hz
        pin = np.zeros(samples)
        for rf_dbm, rf_hz in rf_tones:
            pin += self.pin_amplitude(rf_dbm) * np.cos(2 * np.pi * rf_hz * t)
        quad = self.scaled(self.quad, self.transconductance)
        switch = limiter_switching(2 * self.p.switching)
        current = quad(pin) * switch(2 * np.pi * lo_hz * t)

        freq = np.fft.rfftfreq(samples, 1 / sample_hz)
        mix_pole, if_pole, follower_pole = self.p.poles_hz

        def filtered(signal, pole):
            return np.fft.irfft(np.fft.rfft(signal) * pole_response(freq, [pole]), samples)

        # The IF stage and follower share one static transfer, with both their poles after it.
        mix = filtered(self.p.load_ohms * current, mix_pole)
        out = self.scaled(self.chain, self.p.if_gain * self.p.follower_gain)(mix)
        return filtered(filtered(out, if_pole), follower_pole)

    def spectrum(self, rf_tones, lo_hz, sample_hz, samples):
        """Frequencies and levels in dBm into the IF load of every line of the IF output."""
        out = self.waveform(rf_tones, lo_hz, sample_hz, samples)
        peak = np.abs(np.fft.rfft(out)) * 2 / samples
        peak[0] /= 2
        with np.errstate(divide="ignore"):
            level = 10 * np.log10(peak ** 2 / (2 * LOAD_OHMS) / 1e-3)
        return np.fft.rfftfreq(samples, 1 / sample_hz), level


# Long records

def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) + "\n")
    print(f"ember_model: wrote {len(rows)} rows to {path}", flush=True)


def line_level(freq, level, target_hz):
    index = int(np.argmin(np.abs(freq - target_hz)))
    if abs(freq[index] - target_hz) > 1e-6 * target_hz:
        raise ModelError(f"no spectral line at {target_hz:g} Hz")
    return float(level[index])


def run_intermod(model, out, spacing_hz=10e6, sample_hz=1.024e12):
    samples = int(round(sample_hz / spacing_hz))
    low, high = RF_HZ, RF_HZ + spacing_hz
    if_low, if_high = low - LO_HZ, high - LO_HZ
    rows = []
    for tone_dbm in np.arange(-45.0, -9.0, 2.5):
        print(f"ember_model: two tones of {tone_dbm:.1f} dBm", flush=True)
        freq, level = model.spectrum([(tone_dbm, low), (tone_dbm, high)], LO_HZ, sample_hz, samples)
        fundamental = line_level(freq, level, if_low)
        third = max(line_level(freq, level, 2 * if_low - if_high), line_level(freq, level, 2 * if_high - if_low))
        iip3 = tone_dbm + (fundamental - third) / 2
        rows.append((tone_dbm, fundamental, third, iip3))
    write_csv(out, ["rf_dbm_per_tone", "if_dbm_per_tone", "im3_dbm", "iip3_dbm"], rows)
    iip3 = rows[0][3]
    print(f"iip3_dbm = {iip3:.4g}", flush=True)
    return rows


def product_label(freq_hz, rf_hz, lo_hz, largest=7):
    """Lowest-order product m LO + n RF that lands on freq_hz, as text such as 2LO - RF."""
    best = None
    for n in range(-3, 4):
        for m in range(-largest, largest + 1):
            if (m or n) and abs(abs(m * lo_hz + n * rf_hz) - freq_hz) < 1e3:
                order = abs(m) + abs(n)
                if best is None or order < best[0]:
                    best = (order, m, n)
    if best is None:
        return ""
    _, m, n = best
    if m * lo_hz + n * rf_hz < 0:
        m, n = -m, -n
    terms = sorted(((n, "RF"), (m, "LO")), key=lambda term: -term[0])
    text = ""
    for value, name in terms:
        if value == 0:
            continue
        size = "" if abs(value) == 1 else str(abs(value))
        if not text:
            text = f"{'-' if value < 0 else ''}{size}{name}"
        else:
            text += f" {'-' if value < 0 else '+'} {size}{name}"
    return text


def run_if_spectrum(model, out, rf_dbm=-30.0, top_hz=200e9, resolution_hz=10e6, sample_hz=2.048e12):
    samples = int(round(sample_hz / resolution_hz))
    print(f"ember_model: IF spectrum, RF {rf_dbm:g} dBm, {samples} samples", flush=True)
    freq, level = model.spectrum([(rf_dbm, RF_HZ)], LO_HZ, sample_hz, samples)
    rows = []
    for frequency, value in zip(freq, level):
        if frequency > top_hz:
            break
        rows.append((frequency / 1e9, value, product_label(frequency, RF_HZ, LO_HZ) if value > -150 else ""))
    write_csv(out, ["frequency_ghz", "level_dbm", "product"], rows)
    wanted = line_level(freq, level, RF_HZ - LO_HZ)
    spurs = sorted((row for row in rows if row[2] and abs(row[0] - 1) > 1e-6), key=lambda row: -row[1])
    print(f"if_dbm = {wanted:.4g}", flush=True)
    for frequency, value, label in spurs[:5]:
        print(f"ember_model: {label} at {frequency:g} GHz, {value:.1f} dBm ({value - wanted:.1f} dBc)", flush=True)
    return rows


def budget_markdown(model, rf_dbm):
    """The chain budget as a table, amplitudes in volts peak differential."""
    lines = [f"Corner {model.p.corner}, RF {rf_dbm:g} dBm, P1dB {model.p1db_dbm():.2f} dBm, "
             f"small-signal gain {model.small_signal_gain_db():.2f} dB", "",
             "| Stage | Gain | 1 dB compression at its input (V) | Input (V) | Output (V) | Compression (dB) |",
             "|---|---|---|---|---|---|"]
    for row in model.budget(rf_dbm):
        limit = row["p1db_input_v"]
        limit_text = "linear" if row["stage"] == "RF divider" else (f"{limit:.3f}" if limit else "past the sweep")
        lines.append(f"| {row['stage']} | {row['gain']:.3f} | {limit_text} | {row['input_v']:.4f} | "
                     f"{row['output_v']:.4f} | {row['compression_db']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records from the ember-mixer model")
    parser.add_argument("record", choices=["summary", "budget", "intermod", "if-spectrum"])
    parser.add_argument("--rf-dbm", type=float, default=-15.0, help="RF level of the budget table")
    parser.add_argument("--parameters", required=True, help="model.json written by the model bench")
    parser.add_argument("--out", help="CSV file to write")
    arguments = parser.parse_args(argv)
    try:
        model = Model(Parameters.load(arguments.parameters))
        print(f"ember_model: parameters of corner {model.p.corner} from {arguments.parameters}", flush=True)
        if arguments.record == "intermod":
            run_intermod(model, arguments.out or "build/model/intermod.csv")
        elif arguments.record == "if-spectrum":
            run_if_spectrum(model, arguments.out or "build/model/if_spectrum.csv")
        elif arguments.record == "budget":
            print(budget_markdown(model, arguments.rf_dbm))
        else:
            print(f"gain_db = {model.gain_db():.4g}")
            print(f"p1db_dbm = {model.p1db_dbm():.4g}")
    except ModelError as error:
        sys.exit(f"ember_model: {error}")


if __name__ == "__main__":
    main()
