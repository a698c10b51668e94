"""Envelopes for the model: the bench's sine and an OFDM-like record."""
import numpy as np

OUT_LOW = 0.4
OUT_HIGH = 1.4
GAIN = 2.0

OFDM_BANDWIDTH = 5e6
OFDM_PAR_DB = 8.0
OFDM_SEED = 20261220
OFDM_RATE = 200e6
SUBCARRIER_SPACING = 15e3


def sine(duration, step, frequency=1e6, start=0.0, hold=0.45):
    """env held at `hold` until `start`, then the sine of the sine bench (0.2 to 0.7 V)."""
    time = np.arange(0.0, duration + step / 2, step)
    envelope = np.full_like(time, hold)
    running = time >= start
    envelope[running] = 0.45 + 0.25 * np.sin(2 * np.pi * frequency * (time[running] - start))
    return time, envelope


def band_limit(signal, rate, bandwidth):
    """Zero every spectral line above `bandwidth` (the record is taken as periodic)."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(signal.size, 1.0 / rate)
    spectrum[frequency > bandwidth] = 0.0
    return np.fft.irfft(spectrum, signal.size)


def par_db(magnitude):
    power = magnitude ** 2
    return 10 * np.log10(power.max() / power.mean())


def power_above(signal, rate, bandwidth):
    """Share of the signal's AC power above `bandwidth`."""
    spectrum = np.abs(np.fft.rfft(signal - signal.mean())) ** 2
    frequency = np.fft.rfftfreq(signal.size, 1.0 / rate)
    return float(spectrum[frequency > bandwidth].sum() / spectrum.sum())


def ofdm_magnitude(duration, rate=OFDM_RATE, bandwidth=OFDM_BANDWIDTH, par=OFDM_PAR_DB,
                   seed=OFDM_SEED, rounds=40):
    """Magnitude of a QPSK multicarrier signal, clipped to `par` and band-limited to `bandwidth`.

    The record is one period of its own spectrum, so it can be repeated without a seam.
    Clipping widens the spectrum and filtering brings the peaks back, so the clip level is
    trimmed over a fixed number of rounds until the filtered magnitude has the wanted PAR.
    """
    samples = int(round(duration * rate))
    rng = np.random.default_rng(seed)
    frequency = np.fft.fftfreq(samples, 1.0 / rate)
    occupied = (np.abs(frequency) <= bandwidth / 2) & (frequency != 0)
    symbols = np.exp(1j * np.pi / 2 * (rng.integers(0, 4, samples) + 0.5))
    spectrum = np.where(occupied, symbols, 0.0)
    baseband = np.fft.ifft(spectrum)
    magnitude = np.abs(baseband) / np.sqrt(np.mean(np.abs(baseband) ** 2))

    target = 10 ** (par / 20)
    clip = target
    shaped = magnitude
    for _ in range(rounds):
        shaped = band_limit(np.minimum(magnitude, clip), rate, bandwidth)
        shaped = np.maximum(shaped, 0.0)
        error = par_db(shaped) - par
        if abs(error) < 0.01:
            break
        clip *= 10 ** (-error / 40)
    return shaped


def ofdm(duration, lead=2e-6, rate=OFDM_RATE, seed=OFDM_SEED):
    """OFDM-like envelope mapped to 0.4 to 1.4 V out, preceded by `lead` of the record's end.

    Returns time, env (volts at the envelope input) and the index where the record starts.
    """
    magnitude = ofdm_magnitude(duration, rate=rate, seed=seed)
    out = OUT_LOW + (OUT_HIGH - OUT_LOW) * magnitude / magnitude.max()
    lead_samples = int(round(lead * rate))
    out = np.concatenate([out[-lead_samples:], out]) if lead_samples else out
    time = np.arange(out.size) / rate
    return time, out / GAIN, lead_samples
