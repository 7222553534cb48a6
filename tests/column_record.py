"""Synthetic whole-column records with a known conversion."""
import numpy as np

PERIOD = 20e-9
STEP = 0.25e-9
LSB = 0.977e-3


PRE_RUN = 20
PREAMP_GAIN = 20.0


def make_record(path, reset_gap_lsb=PRE_RUN + 12.5, signal_lsb=102.4, code=None, slope_sign=1.0,
                counts=280, drop_columns=(), truncate_at=None, signal_slope=1.0,
                load_bend=0.0, powerup_pulse=False, start_kick=0.0, count_kick=0.0,
                signal_kick=None, col_follow=0.0, reset_trip=0.0, signal_trip=0.0,
                preamp_sign=1.0, run_on=0):
    per_count = round(PERIOD / STEP)
    index = np.arange(counts * per_count)
    time = index * STEP
    count = index / per_count
    vstart, col_reset = 1.5 + reset_gap_lsb * LSB, 1.5
    col_signal = col_reset - signal_lsb * LSB
    # reset read 16 to 100 and signal read 116 to 264, each opening with the pre-run
    second = 100
    hold = ((count >= 8) & (count < 16)) | ((count >= second + 8) & (count < second + 16))
    run = (((count >= 16) & (count < 16 + PRE_RUN + 64))
           | ((count >= second + 16) & (count < second + 16 + PRE_RUN + 128 + run_on)))
    if powerup_pulse:
        # a hold pulse and a run passed by the shifters while the supplies ramp
        hold |= (count >= 1) & (count < 2)
        run |= (count >= 3) & (count < 7)
    run_start = np.where(count < second, 16, second + 16)
    slope = np.where(count < second, 1.0, signal_slope) * slope_sign * LSB
    level = np.where(count < second, col_reset, col_signal)
    # The OTA's input moves by load_bend times the ramp's distance from the column, and the
    # ramp output with it, while the charge on C_int falls by slope a count.
    ideal = vstart - slope * (count - run_start)
    ramp = np.where(run, (ideal + load_bend * level) / (1 + load_bend), vstart)
    # the column follows the ramp by col_follow of their distance while a read runs
    col = level + col_follow * np.where(run, ramp - level, 0.0)
    phase = (index % per_count) / per_count
    # the switches kick the ramp down for 1 ns, 7 ns into every count of a read
    kick = np.where(count < second, count_kick, count_kick if signal_kick is None else signal_kick)
    ramp = np.where(run & (phase >= 0.35) & (phase < 0.4), ramp - kick, ramp)
    # the hold-to-run handover swings the ramp start_kick below the column for 2 ns
    kicked = ((count >= 16) & (count < 16.1)) | ((count >= second + 16) & (count < second + 16.1))
    if start_kick:
        ramp = np.where(kicked, col - start_kick, ramp)
    virtual_ground = 1.5 - load_bend * (ramp - col)
    # The preamp amplifies ramp minus column, averaged over the compare phase, less the read's
    # trip; comp_out holds the sign of its output at the end of the phase.
    compare = phase < 1 / 3
    counted = np.floor(count)
    distance = np.bincount(counted[compare].astype(int), (ramp - col)[compare], minlength=counts)
    distance /= np.maximum(np.bincount(counted[compare].astype(int), minlength=counts), 1)
    trip = np.where(count < second, reset_trip, signal_trip)
    output = PREAMP_GAIN * (distance[counted.astype(int)] - trip)
    preamp = np.where(compare, output * phase * 3, output)
    comp_high = output > 0
    if code is None:
        # read ahead of the boundary by more than the record's step, as the logic samples
        ends = np.arange(1, counts) * PERIOD - 0.3e-9
        sampled = np.interp(ends, time, comp_high.astype(float)) > 0.5
        in_reset = (ends > (16 + PRE_RUN) * PERIOD) & (ends <= (16 + PRE_RUN + 64) * PERIOD)
        in_signal = ((ends > (second + 16 + PRE_RUN) * PERIOD)
                     & (ends <= (second + 16 + PRE_RUN + 128) * PERIOD))
        code = int(np.sum(sampled & in_signal) - np.sum(sampled & in_reset))
    bits = code & 0xFFF
    valid = (count >= 265) & (count < 266)
    columns = {
        "time": time,
        "col": col,
        "ramp": ramp,
        "vg": virtual_ground,
        "comp": np.where(comp_high, 1.2, 0.0),
        "cmpin": np.where(phase < 1 / 3, 1.2, 0.0),
        "irun": np.where(run, 3.3, 0.0),
        "ihold": np.where(hold, 3.3, 0.0),
        "pre": preamp_sign * preamp,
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
