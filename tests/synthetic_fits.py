import copy
import json

V_MID = 1.25
BAND_RATIO = 1.06                # frequency ratio of adjacent bands
GAIN_PER_HERTZ = 250e6 / 800e6   # Kvco of 250 MHz/V at 800 MHz, in proportion to frequency
STEP = 0.19                      # V_hi - V_lo


def band_frequency(band, vf):
    """Straight tuning lines: band 10 runs at exactly 800 MHz at V_mid."""
    base = 800e6 * BAND_RATIO ** (band - 10)
    return base * (1 + GAIN_PER_HERTZ * (vf - V_MID))


def record(bands=(5, 6, 7, 8, 9, 10)):
    """A fit file as the model bench writes it, with round values whose trim can be worked by hand."""
    grid = [V_MID + share * STEP / 2 for share in (-1.5, -1, 0, 1, 1.5)]
    return {
        "generated": "by tests/synthetic_fits.py",
        "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
        "f_reference_hz": 50e6,
        "prescaler": 4,
        "kvco_window_cycles": 192,
        "window_floor_v": 0.95,
        "window_ceiling_v": 1.55,
        "v_mid_v": V_MID,
        "v_lo_v": V_MID - STEP / 2,
        "v_hi_v": V_MID + STEP / 2,
        "search": {str(band): band_frequency(band, V_MID) for band in range(16)},
        "curves": {str(band): {"vf_v": grid, "frequency_hz": [band_frequency(band, v) for v in grid]}
                   for band in bands},
        "pump": {"codes": [0, 1, 2, 4, 8, 16, 32, 63],
                 "up_a": [8e-6, 9e-6, 10e-6, 12e-6, 16e-6, 24e-6, 40e-6, 71e-6],
                 "dn_a": [8e-6, 9e-6, 10e-6, 12e-6, 16e-6, 24e-6, 40e-6, 71e-6]},
        "r_ohm": 20e3,
        "c1_f": 32e-12,
        "c2_f": 0.9e-12,
        "atten_gain": 0.5,
        "pole_hz": 26.7e6,
        "reset_pulse_s": 400e-12,
        "leakage_a": 2e-9,
        "ring_start_s": {str(n): 1.5e-9 for n in range(12, 17)},
    }


def write(path, content):
    path.write_text(json.dumps(content) if not isinstance(content, str) else content)
    return path


def changed(base, change):
    """A deep copy of the record with change(copy) applied."""
    altered = copy.deepcopy(base)
    change(altered)
    return altered
