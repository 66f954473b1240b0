# ==============================================================================
# rhoda_model.py   Behavioural DAC model from block characterisation
# ==============================================================================
"""Behavioural model of RHODA from the characterisation of its own blocks.

Cell i (weight w_i: 1, 2, 4, 8 for the binary cells 0..3, 16 for the unary cells 4..18) gives
into the output that it is steered to

    I_i(V) = i0_i - g_i * V

and each output sits at the voltage of its load carrying the sum of the cells steered to it,

    V_P = R_P( sum_{i on P} I_i(V_P) )        V_N = R_N( sum_{i on N} I_i(V_N) )

where R_P and R_N are the loads' own I-V curves. The trim scales every cell current by the
ratio of the full-scale current at that trim state to the current at the reset state, and the
full-scale current is the base current plus the current of each trim leg that is on.
Over a periodic record, each cell that switches steps at its own delay after the clock edge
and adds its own error area, both taken from single cells switched through the latches.
"""
import numpy as np

CELLS = 19
CODES = 256
WEIGHTS = np.array([1, 2, 4, 8] + [16] * 15)
TRIM_RESET = 16
VREF = 0.25


#---- decoder -------------------------------------------------------------------
def cells_on(code):
    """Which of the 19 cells a code steers to OUTP: binary D0..D3, thermometer of D[7:4]."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..255")
    on = np.zeros(CELLS, dtype=bool)
    for bit in range(4):
        on[bit] = bool(code >> bit & 1)
    on[4:] = np.arange(1, 16) <= code >> 4
    return on


#---- loads ---------------------------------------------------------------------
class Load:
    """A load's I-V curve, voltage at a current by interpolation of the characterised points."""

    def __init__(self, current, voltage):
        current = np.asarray(current, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        order = np.argsort(current)
        self.current, self.voltage = current[order], voltage[order]
        if np.any(np.diff(self.current) <= 0) or np.any(np.diff(self.voltage) <= 0):
            raise ValueError("a load's I-V curve must rise")

    def v(self, current):
        return float(np.interp(current, self.current, self.voltage))

    def r(self):
        """The chord resistance over the characterised range."""
        return (self.voltage[-1] - self.voltage[0]) / (self.current[-1] - self.current[0])


#---- one output ----------------------------------------------------------------
def output_voltage(i0, g, load, scale=1.0):
    """V = R(sum(scale * i0 - g V)), solved by iteration (g R is far below 1)."""
    v = 0.0
    for _ in range(50):
        v_next = load.v(np.sum(scale * i0 - g * v))
        if abs(v_next - v) < 1e-12:
            return v_next
        v = v_next
    raise ArithmeticError("the output voltage did not converge")


def transfer(cells_p, cells_n, load_p, load_n, scale=1.0):
    """V_P, V_N and the differential output at every code.

    cells_p, cells_n: (i0, g) arrays of the 19 cells steered to OUTP and to OUTN."""
    (i0_p, g_p), (i0_n, g_n) = cells_p, cells_n
    v_p = np.empty(CODES)
    v_n = np.empty(CODES)
    for code in range(CODES):
        on = cells_on(code)
        v_p[code] = output_voltage(i0_p[on], g_p[on], load_p, scale)
        v_n[code] = output_voltage(i0_n[~on], g_n[~on], load_n, scale)
    return v_p, v_n, v_p - v_n


#---- trim ----------------------------------------------------------------------
class Trim:
    """Full-scale current against the trim state from the legs alone (2 x code + half step)."""

    LEGS = (1, 2, 4, 8, 16, 32)  # half step, TRIM0 .. TRIM4

    def __init__(self, points):
        self.base = points[0]
        self.leg = {state: points[state] - self.base for state in self.LEGS}
        if not self.base > 0 or min(self.leg.values()) <= 0:
            raise ValueError("a trim leg adds no current: an operating point of the trim is wrong")
        self.reset = self.current(TRIM_RESET, 0)

    def current(self, code, half):
        if not (0 <= code <= 31 and half in (0, 1)):
            raise ValueError(f"trim {code}{'+1/2' if half else ''} is outside 0..31")
        state = 2 * code + half
        return self.base + sum(i for leg, i in self.leg.items() if state & leg)

    def scale(self, code, half):
        return self.current(code, half) / self.reset


#---- calibration ---------------------------------------------------------------
def calibrate(full_scale_p, offset_v, vref=VREF):
    """The calibration search of the logic, replayed with the comparator's offset.

    full_scale_p(code, half) is OUTP at all ones; the comparator is high when OUTP exceeds
    vref + offset_v. Five bits from the reset code down, then the half step rounds the code."""
    code, half = TRIM_RESET, 0
    for step in range(6):
        high = full_scale_p(code, half) > vref + offset_v
        if step < 5:
            if high:
                code &= ~(1 << (4 - step))
            if step < 4:
                code |= 1 << (3 - step)
            else:
                half = 1
        else:
            half = 0
            if not high and code != 31:
                code += 1
    return code


#---- test tone -----------------------------------------------------------------
def tone_codes(cycles=409, samples=4096):
    """A coherent full-scale sine in offset binary."""
    n = np.arange(samples)
    return np.clip(np.round(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / samples)), 0, 255).astype(int)


#---- continuous output over a record -------------------------------------------
def record_spectrum(codes, levels, switching, period):
    """Power of bins 0 .. N/2 of the continuous differential output over one periodic record.

    Each sample's level change is shared among the cells that switch in proportion to their
    signed weights, and each share steps at its cell's own delay, carrying the cell's own error
    area. A step h and an area A at time t add to bin k (omega = 2 pi k / N T)

        c_k += exp(-j omega t) (h / (j omega) + A) / (N T)
    """
    codes = np.asarray(codes)
    n_samples = codes.size
    record = n_samples * period
    times, heights, areas = [], [], []
    previous = int(codes[-1])
    for n, code in enumerate(codes):
        code = int(code)
        before, after = cells_on(previous), cells_on(code)
        moved = np.nonzero(before ^ after)[0]
        if moved.size:
            per_lsb = (levels[code] - levels[previous]) / (code - previous)
            for cell in moved:
                on = bool(after[cell])
                times.append(n * period + switching.delay(cell, on, previous))
                heights.append((WEIGHTS[cell] if on else -WEIGHTS[cell]) * per_lsb)
                areas.append(switching.area(cell, on, previous))
        previous = code
    times, heights, areas = np.array(times), np.array(heights), np.array(areas)
    k = np.arange(1, n_samples // 2 + 1)
    c = np.zeros(k.size, dtype=complex)
    for start in range(0, k.size, 64):
        omega = 2 * np.pi * k[start:start + 64, None] / record
        c[start:start + 64] = np.sum(np.exp(-1j * omega * times) * (heights / (1j * omega) + areas),
                                     axis=1) / record
    return np.concatenate([[0.0], np.abs(c) ** 2])
