# ------------------------------------------------------------------------------------------
# channel_model.py  gain, noise, supply and range of the channel
# ------------------------------------------------------------------------------------------
"""Error-and-noise model of the readout channel, one function for each effect.

Capacitances are in farads, voltages in volts and charges in electrons.
"""

import numpy as np

Q_E = 1.602176634e-19
K_B = 1.380649e-23

TICK = 15.625e-9
ROW_TICKS = 64
ROWS = 4
COLUMNS = 4
FLUSH_TICKS = 8
EXPOSE_TICKS = 28
FRAME_TICKS = FLUSH_TICKS + EXPOSE_TICKS + ROWS * ROW_TICKS
FULL_SCALE_E = 60000

# Placements of the supply deck, in the order its reads take them
PLACEMENTS = ("row_reset", "phi2_end", "phi2_mid", "phir_open")


# ---- conversion gain -----------------------------------------------------------------------
def conversion_gain(c_pix, a_sf, cs, cf, c_sum, a0):
    """Differential output per electron, with the OTA's finite-gain term."""
    return (Q_E / c_pix) * a_sf * (cs / cf) / (1.0 + (cs + cf + c_sum) / (cf * a0))


# ---- noise ---------------------------------------------------------------------------------
def noise_terms(temp_c, c_pix, cs, cf, c_sum, chain_v, gain):
    """Each noise term in electrons rms at the input.

    Four pixel resets (active and dark, at the signal and the reset sample), on each side
    kT Cs/Cf^2 from sampling and kT (Cf + C_sum)/Cf^2 when PHIR opens, and the chain's
    integrated .noise at the output.
    """
    kt = K_B * (temp_c + 273.15)
    return {
        "pixel_ktc": np.sqrt(4.0 * kt * c_pix) / Q_E,
        "sampling_ktc": np.sqrt(2.0 * kt * cs / cf**2) / gain,
        "phir_ktc": np.sqrt(2.0 * kt * (cf + c_sum) / cf**2) / gain,
        "chain": chain_v / gain,
    }


def noise_total(terms):
    return float(np.sqrt(sum(value**2 for value in terms.values())))


# ---- dynamic range -------------------------------------------------------------------------
def dynamic_range_db(noise_e, full_scale_e=FULL_SCALE_E):
    return 20.0 * np.log10(full_scale_e / noise_e)


# ---- supply --------------------------------------------------------------------------------
def read_windows(column):
    """Segment edges of one pixel's read, in ticks from its row's start, with placements.

    The signal sample ends when every CS opens (tick 10). Until PHIR opens before this
    column's transfer its top plates hold, as in the row reset. PHIR then opens at
    b = 18 + 11c, PHI2 runs from b + 1 to b + 7, and the last part of PHI2 answers as a
    step 5 ns before its end does, split from the middle part halfway between the two
    placements.
    """
    b = 18 + 11 * column
    late = b + 7 - 5e-9 / TICK
    split = 0.5 * ((b + 4) + late)
    edges = np.array([10.0, b, b + 1, split, b + 7])
    segments = ("row_reset", "phir_open", "phi2_mid", "phi2_end")
    return edges, segments


def frame_read_times(frames, frame_ticks=FRAME_TICKS):
    """Segment edges of every pixel read of consecutive frames, in seconds.

    The result has shape (frames, rows * columns, 5), in read order.
    """
    read_start = FLUSH_TICKS + EXPOSE_TICKS
    rows = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            edges, _ = read_windows(column)
            rows.append(read_start + row * ROW_TICKS + edges)
    per_frame = np.array(rows) * TICK
    starts = np.arange(frames)[:, None, None] * frame_ticks * TICK
    return starts + per_frame[None, :, :]


def read_errors(vdda, edges, coupling):
    """Output error of each read under a VDDA waveform.

    vdda is a function of time in seconds. coupling maps each placement to the output
    change per volt of a VDDA step there. A step taken in a segment moves the output by
    that segment's coupling.
    """
    _, segments = read_windows(0)
    weights = np.array([coupling[name] for name in segments])
    steps = np.diff(vdda(edges), axis=-1)
    return np.sum(steps * weights, axis=-1)


def step_coupling(steps, step_v):
    """Differential and single-ended coupling of each placement from the supply deck.

    steps maps each placement's number to (differential change, OUTP change) in volts.
    Placements 0 to 3 come in the order of PLACEMENTS. Placements 4 and 6 are the null reads
    of columns 0 and 3, and placement 5 (the edge in column 0's transfer, judged on column 3)
    is not part of the model's kernel yet.
    """
    differential, single = {}, {}
    for number, name in enumerate(PLACEMENTS):
        differential[name] = steps[number][0] / step_v
        single[name] = steps[number][1] / step_v
    return differential, single


def ripple_errors(frequency, amplitude, coupling, frames, vdd=0.0, phase=0.0):
    """Every pixel error of consecutive frames under sinusoidal ripple on VDDA."""
    edges = frame_read_times(frames)

    def vdda(t):
        return vdd + amplitude * np.sin(2.0 * np.pi * frequency * t + phase)

    return read_errors(vdda, edges, coupling)
