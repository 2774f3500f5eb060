import numpy as np
from scipy.special import erfcinv

from klorx.measure import eye_heights
from klorx.prbs import check_symbols, gray_symbols, prbs7

UI = 100e-12
PERIOD = 127                # symbols of Gray-coded PAM4 PRBS7 before it repeats
LEVELS = (-3, -1, 1, 3)
BOUNDARIES = (-2, 0, 2)         # between the levels each slicer separates, low, middle, high
NO_MEMORY = (0.0, 0.0, 0.0)


def prbs_period():
    return gray_symbols(prbs7(2 * PERIOD))


def q_factor(ber):
    """Gaussian tail factor, about 7.03 at 1e-12."""
    if not 0 < ber < 0.5:
        raise ValueError("error rate must lie between 0 and 0.5")
    return float(np.sqrt(2) * erfcinv(2 * ber))


def check_pulse(t, h):
    t = np.asarray(t, dtype=float)
    h = np.asarray(h, dtype=float)
    if t.ndim != 1 or t.shape != h.shape or len(t) < 4:
        raise ValueError("pulse response needs equal 1-D time and value arrays")
    step = t[1] - t[0]
    if step <= 0 or not np.allclose(np.diff(t), step, rtol=1e-6, atol=0):
        raise ValueError("pulse response needs a uniform time grid")
    if t[0] != 0:
        raise ValueError("pulse response must start at the symbol's start")
    if not np.all(np.isfinite(h)) or np.max(np.abs(h)) == 0:
        raise ValueError("pulse response is empty or not finite")
    ratio = UI / step
    if abs(ratio - round(ratio)) > 1e-6:
        raise ValueError("the time step must divide one UI")
    return t, h, int(round(ratio))


# WAVEFORM OF THE REPEATING PATTERN
class PatternTable:
    """CTLE output around every symbol of the repeating pattern, against the delay from its start.

    values[n, j] is the waveform at delays[j] after symbol n left the transmitter,
    so the row spans from the previous symbol's centre to the next one's.
    """

    def __init__(self, t, h, symbols=None, span=(-1.5 * UI, 1.5 * UI)):
        t, h, per_ui = check_pulse(t, h)
        self.symbols = prbs_period() if symbols is None else check_symbols(symbols)
        self.step = t[1] - t[0]
        peak = int(np.argmax(np.abs(h)))
        first = max(0, peak + int(round(span[0] / self.step)))
        last = peak + int(round(span[1] / self.step))
        if last + per_ui > len(h):
            raise ValueError("pulse response window too short")
        self.index = np.arange(first, last + 1)
        self.delays = self.index * self.step

        # fold the cursors onto the pattern period and convolve circularly
        period = len(self.symbols)
        count = (len(h) - last) // per_ui
        cursors = np.zeros((len(self.index), period))
        for k in range(-(last // per_ui), count):
            where = self.index + k * per_ui
            inside = where >= 0
            cursors[inside, k % period] += h[where[inside]]
        spectrum = np.fft.rfft(cursors, axis=1) * np.fft.rfft(self.symbols)[None, :]
        self.values = np.fft.irfft(spectrum, n=period, axis=1).T

    def previous_sides(self):
        """+1 where the symbol before symbol n lies above slicer i, else -1, shape (3, period)."""
        before = np.roll(self.symbols, 1)
        return np.array([np.where(before > boundary, 1.0, -1.0) for boundary in BOUNDARIES])

    def seen(self, slicer, memory=0.0):
        """The rows as one slicer sees them, moved by its memory toward its previous decision.

        The previous decision is taken as the right one on the symbol before.
        """
        return self.values + memory * self.previous_sides()[slicer][:, None]

    def heights(self, memory=NO_MEMORY):
        """Lower, middle and upper eye heights against delay, shape (3, delays)."""
        out = np.empty((3, len(self.delays)))
        for i in range(3):
            seen = self.seen(i, memory[i])
            upper = seen[self.symbols == LEVELS[i + 1]].min(axis=0)
            lower = seen[self.symbols == LEVELS[i]].max(axis=0)
            out[i] = upper - lower
        return out

    def centre(self, memory=NO_MEMORY):
        """Delay that maximises the smallest eye, and that eye."""
        smallest = self.heights(memory).min(axis=0)
        best = int(np.argmax(smallest))
        return float(self.delays[best]), float(smallest[best])

    def value(self, symbol, delay):
        return float(np.interp(delay, self.delays, self.values[symbol % len(self.symbols)]))

    def crossings(self, centre):
        """Zero crossing of every sign change into symbol n, as a delay from symbol n's start.

        The crossing searched is the one between the centres of symbols n - 1 and n.
        A boundary without a sign change gets NaN. Where the waveform crosses three
        times the middle crossing is kept.
        """
        window = (self.delays >= centre - UI) & (self.delays <= centre)
        delays = self.delays[window]
        out = np.full(len(self.symbols), np.nan)
        for n in range(len(self.symbols)):
            if np.sign(self.symbols[n - 1]) == np.sign(self.symbols[n]):
                continue
            row = self.values[n, window]
            changes = np.nonzero(np.sign(row[:-1]) != np.sign(row[1:]))[0]
            if len(changes) == 0:
                raise ValueError(f"no crossing into symbol {n} between the eye centres")
            k = changes[len(changes) // 2]
            out[n] = delays[k] + (delays[k + 1] - delays[k]) * row[k] / (row[k] - row[k + 1])
        return out


# SAMPLES OF AN ARBITRARY SYMBOL STREAM
def waveform(t, h, symbols, times):
    """CTLE output at the given times for symbols whose ramps start at 0, UI, 2 UI and so on."""
    t, h, _ = check_pulse(t, h)
    symbols = check_symbols(symbols)
    times = np.asarray(times, dtype=float)
    out = np.zeros(times.shape)
    for n, symbol in enumerate(symbols):
        out += symbol * np.interp(times - n * UI, t, h, left=0.0, right=0.0)
    return out


def smallest_eye(t, h, symbols, times, centre):
    """Smallest eye of samples at the given times, each deciding the symbol whose centre is nearest."""
    symbols = check_symbols(symbols)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 16:
        raise ValueError("need at least 16 sampling times")
    index = np.round((times - centre) / UI).astype(int)
    if index.min() < 0 or index.max() >= len(symbols):
        raise ValueError("a sampling time falls outside the symbols sent")
    samples = waveform(t, h, symbols, times)
    return eye_heights(samples, symbols[index])[1]


# EYE WIDTH ESTIMATE
def eye_width(table, noise_rms, jitter_rms, ber=1e-12, jitter_pp=0.0, memory=NO_MEMORY):
    """Width of the smallest eye at the error rate, from the pattern's worst case and Gaussian tails.

    The vertical opening at each delay loses 2 Q sigma of voltage noise. The width
    of the region left open around the centre loses 2 Q sigma of random jitter and
    the peak-to-peak of bounded jitter (jitter_pp). Each slicer sees the eyes with
    its own memory (V, low, middle, high).
    """
    if noise_rms < 0 or jitter_rms < 0 or jitter_pp < 0:
        raise ValueError("noise and jitter must not be negative")
    q = q_factor(ber)
    centre, _ = table.centre(memory)
    opening = table.heights(memory).min(axis=0) - 2 * q * noise_rms
    middle = int(np.argmin(np.abs(table.delays - centre)))
    if opening[middle] <= 0:
        return 0.0
    closed = np.nonzero(opening <= 0)[0]
    left = closed[closed < middle]
    right = closed[closed > middle]
    if len(left) == 0 or len(right) == 0:
        raise ValueError("the eye does not close within the table's span")

    def edge(k_closed, k_open):
        a, b = opening[k_closed], opening[k_open]
        return table.delays[k_closed] + (table.delays[k_open] - table.delays[k_closed]) * a / (a - b)

    width = edge(right[0], right[0] - 1) - edge(left[-1], left[-1] + 1) - 2 * q * jitter_rms - jitter_pp
    return max(0.0, width / UI)
