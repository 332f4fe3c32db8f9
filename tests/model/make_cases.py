"""Writes the model's plant files in tests/cases/: python3 tests/model/make_cases.py"""
import copy
import json
import math
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "cases"
NOTE = "written by tests/model/make_cases.py"
VCTRL = [0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85, 0.95]
PHASES = [-60e-12, -20e-12, 20e-12, 60e-12]


def band_frequency(band, vctrl):
    """A varactor curve with its steepest gain at 0.6 V, bands 58 MHz apart."""
    swing = 108e6 * (1.0 + 0.02 * (band - 8))
    return 5.885e9 + 58e6 * band + swing * math.tanh((vctrl - 0.6) / 0.6)


def operating_vctrl(band, target):
    swing = 108e6 * (1.0 + 0.02 * (band - 8))
    return 0.6 + 0.6 * math.atanh((target - 5.885e9 - 58e6 * band) / swing)


def pump_rows(slopes, zeros, currents):
    """Charge at each swept phase: the small-signal slope about the zero-charge
    phase inside +-20 ps, and the dc current beyond."""
    rows = []
    for slope, zero, current in zip(slopes, zeros, currents):
        inner_low = slope * (PHASES[1] - zero)
        inner_high = slope * (PHASES[2] - zero)
        rows.append([
            inner_low - current * (PHASES[1] - PHASES[0]),
            inner_low,
            inner_high,
            inner_high + current * (PHASES[3] - PHASES[2]),
        ])
    return rows


def typical():
    low = [0.591e-3, 0.662e-3, 0.674e-3]
    high = [1.184e-3, 1.301e-3, 1.325e-3]
    currents = [[a + code / 7.0 * (b - a) for a, b in zip(low, high)] for code in range(8)]
    return {
        "note": NOTE,
        "corner": "typ",
        "fref_hz": 2.0e8,
        "divide": 32,
        "filter": {"r1_ohm": 5600.0, "c1_f": 1.2e-10, "c2_f": 8.0e-13, "r3_ohm": 1000.0, "c3_f": 7.0e-13},
        "vco": {
            "bands": {
                str(band): {"vctrl_v": VCTRL, "freq_hz": [round(band_frequency(band, v), -3) for v in VCTRL]}
                for band in range(16)
            }
        },
        "pump": {
            "code": 3,
            "vcp_v": [0.3, 0.6, 0.9],
            "phase_s": PHASES,
            "charge_c": pump_rows([0.73e-3, 1.2e-3, 1.1e-3], [9.7e-12, 5.6e-12, 2.1e-12], currents[3]),
            "codes": list(range(8)),
            "current_a": currents,
        },
        "icp_table": {str(band): 0 for band in range(16)},
        "ilfd": {"band": 9, "code": 16, "input_hz": 6.4e9, "lock_low_hz": 6.21e9, "lock_high_hz": 6.62e9},
        "ripple": {"vctrl_v": 0.56, "fundamental_v": 1.0e-4},
        "operating_point": {"band": 9, "vctrl_v": round(operating_vctrl(9, 6.4e9), 4)},
    }


def linear():
    """One straight band of 300 MHz/V and a pump of 0.5 mA slope everywhere,
    so that the product is 150 mA MHz/V at every point."""
    slope = 0.5e-3
    plant = typical()
    plant["vco"]["bands"] = {"9": {"vctrl_v": VCTRL, "freq_hz": [6.4e9 + 300e6 * (v - 0.6) for v in VCTRL]}}
    plant["pump"] = {
        "code": 0,
        "vcp_v": [0.3, 0.9],
        "phase_s": [-1e-9, 1e-9],
        "charge_c": [[-slope * 1e-9, slope * 1e-9]] * 2,
        "codes": [0],
        "current_a": [[slope, slope]],
    }
    plant["icp_table"] = {"9": 0}
    plant["ripple"] = {"vctrl_v": 0.6, "fundamental_v": 1.0e-3}
    plant["operating_point"] = {"band": 9, "vctrl_v": 0.6}
    return plant


def dead_zone():
    """The typical plant with no charge at all from -20 to +20 ps."""
    plant = typical()
    currents = plant["pump"]["current_a"][3]
    plant["pump"]["charge_c"] = [[-40e-12 * i, 0.0, 0.0, 40e-12 * i] for i in currents]
    return plant


def broken():
    cases = {}

    plant = typical()
    del plant["filter"]["c3_f"]
    cases["model_missing_key.json"] = plant

    plant = typical()
    plant["vco"]["bands"]["9"]["freq_hz"][3] = float("nan")
    cases["model_nonfinite.json"] = plant

    plant = typical()
    plant["pump"]["charge_c"][1] = plant["pump"]["charge_c"][1][:3]
    cases["model_unequal.json"] = plant

    plant = typical()
    plant["filter"]["c2_f"] = -8.0e-13
    cases["model_negative_cap.json"] = plant

    plant = typical()
    plant["ilfd"]["input_hz"] = 6.7e9
    cases["model_ilfd_unlocked.json"] = plant
    return cases


def texts():
    files = {
        "model_typical.json": typical(),
        "model_linear.json": linear(),
        "model_dead_zone.json": dead_zone(),
    }
    files.update(broken())
    texts = {name: json.dumps(plant, indent=1) + "\n" for name, plant in files.items()}
    whole = texts["model_typical.json"]
    texts["model_garbled.json"] = whole[: len(whole) // 2] + "\n"
    return texts


def main():
    for name, text in texts().items():
        (CASES / name).write_text(text)


if __name__ == "__main__":
    main()
