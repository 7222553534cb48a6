"""Synthetic whole-column records with a known conversion."""
import numpy as np

PERIOD = 20e-9
STEP = 0.25e-9
LSB = 0.977e-3


def make_record(path, reset_gap_lsb=12.5, signal_lsb=102.4, code=None, slope_sign=1.0,
                counts=240, drop_columns=(), truncate_at=None, signal_slope=1.0,
                load_bend=0.0, powerup_pulse=False, start_kick=0.0, count_kick=0.0,
                signal_kick=None, col_follow=0.0):
    time = np.arange(0, counts * PERIOD, STEP)
    count = time / PERIOD
    vstart, col_reset = 1.5 + reset_gap_lsb * LSB, 1.5
    col_signal = col_reset - signal_lsb * LSB
    hold = ((count >= 8) & (count < 16)) | ((count >= 88) & (count < 96))
    run = ((count >= 16) & (count < 80)) | ((count >= 96) & (count < 224))
    if powerup_pulse:
        # a hold pulse and a run passed by the shifters while the supplies ramp
        hold |= (count >= 1) & (count < 2)
        run |= (count >= 3) & (count < 7)
    run_start = np.where(count < 88, 16, 96)
    slope = np.where(count < 88, 1.0, signal_slope) * slope_sign * LSB
    level = np.where(count < 88, col_reset, col_signal)
    # The OTA's input moves by load_bend times the ramp's distance from the column, and the
    # ramp output with it, while the charge on C_int falls by slope a count.
    ideal = vstart - slope * (count - run_start)
    ramp = np.where(run, (ideal + load_bend * level) / (1 + load_bend), vstart)
    # the column follows the ramp by col_follow of their distance while a read runs
    col = level + col_follow * np.where(run, ramp - level, 0.0)
    phase = count - np.floor(count)
    # the switches kick the ramp down for 1 ns, 7 ns into every count of a read
    kick = np.where(count < 88, count_kick, count_kick if signal_kick is None else signal_kick)
    ramp = np.where(run & (phase >= 0.35) & (phase < 0.4), ramp - kick, ramp)
    # the hold-to-run handover swings the ramp start_kick below the column for 2 ns
    kicked = ((count >= 16) & (count < 16.1)) | ((count >= 96) & (count < 96.1))
    if start_kick:
        ramp = np.where(kicked, col - start_kick, ramp)
    virtual_ground = 1.5 - load_bend * (ramp - col)
    # comp_out holds the decision of the count's compare phase
    decision_time = (np.floor(count) + 1 / 3) * PERIOD
    decision_ramp = np.interp(decision_time, time, ramp)
    decision_col = np.interp(decision_time, time, col)
    comp_high = decision_ramp > decision_col
    if code is None:
        ends = np.arange(1, counts) * PERIOD - 0.1e-9
        sampled = np.interp(ends, time, comp_high.astype(float)) > 0.5
        in_reset = (ends > 16 * PERIOD) & (ends <= 80 * PERIOD)
        in_signal = (ends > 96 * PERIOD) & (ends <= 224 * PERIOD)
        code = int(np.sum(sampled & in_signal) - np.sum(sampled & in_reset))
    bits = code & 0xFFF
    valid = (count >= 225) & (count < 226)
    columns = {
        "time": time,
        "col": col,
        "ramp": ramp,
        "vg": virtual_ground,
        "comp": np.where(comp_high, 1.2, 0.0),
        "cmpin": np.where(phase < 1 / 3, 1.2, 0.0),
        "irun": np.where(run, 3.3, 0.0),
        "ihold": np.where(hold, 3.3, 0.0),
        "valid": np.where(valid, 1.2, 0.0),
        "vdda": np.full_like(time, 3.3),
        "vddl": np.full_like(time, 1.2),
    }
    for bit in range(12):
        columns[f"code{bit}"] = np.full_like(time, 1.2 if bits >> bit & 1 else 0.0)
    names = [name for name in columns if name not in drop_columns]
    data = np.column_stack([columns[name] for name in names])
    if truncate_at is not None:
        data = data[: int(truncate_at * PERIOD / STEP)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return code
