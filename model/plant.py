import json
import math
from dataclasses import dataclass

from model import ModelError
from model.loop_filter import LoopFilter
from model.pump import ChargePump
from model.vco import TuningCurve

# the control range that the figures sweep
SWEEP_LOW_V = 0.3
SWEEP_HIGH_V = 0.9


class PlantError(ModelError):
    def __init__(self, key, problem):
        super().__init__(f"{key}: {problem}")
        self.key = key


@dataclass
class Ilfd:
    band: int
    code: int
    input_hz: float
    lock_low_hz: float
    lock_high_hz: float
    plateau_low: int = None
    plateau_high: int = None


@dataclass
class Plant:
    corner: str
    fref_hz: float
    divide: int
    loop_filter: LoopFilter
    bands: dict
    pump: ChargePump
    icp_table: dict
    ilfd: Ilfd
    ripple_vctrl_v: float
    ripple_fundamental_v: float
    operating_band: int
    operating_vctrl_v: float
    search_hz: dict = None
    monitor: dict = None


def load(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        where = f"line {error.lineno} column {error.colno}"
        raise ModelError(f"{path}: not JSON ({where}: {error.msg})") from None
    try:
        return parse(data)
    except PlantError as error:
        raise ModelError(f"{path}: {error}") from None


def field(data, key, parent=""):
    name = f"{parent}.{key}" if parent else key
    if not isinstance(data, dict):
        raise PlantError(parent or "plant", "is not an object")
    if key not in data:
        raise PlantError(name, "is missing")
    return data[key], name


def number(value, name, low=None, above=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantError(name, f"is not a number ({json.dumps(value)[:40]})")
    value = float(value)
    if not math.isfinite(value):
        raise PlantError(name, f"is not finite ({value})")
    if above is not None and not value > above:
        raise PlantError(name, f"must be above {above:g}, got {value:g}")
    if low is not None and value < low:
        raise PlantError(name, f"must be at least {low:g}, got {value:g}")
    return value


def integer(value, name, low=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlantError(name, f"is not an integer ({json.dumps(value)[:40]})")
    if low is not None and value < low:
        raise PlantError(name, f"must be at least {low}, got {value}")
    return value


def numbers(value, name, length=None, above=None, rising=False):
    if not isinstance(value, list) or not value:
        raise PlantError(name, "is not a list of numbers")
    values = [number(item, f"{name}[{i}]", above=above) for i, item in enumerate(value)]
    if length is not None and len(values) != length:
        raise PlantError(name, f"holds {len(values)} entries where {length} are needed")
    if rising and any(b <= a for a, b in zip(values, values[1:])):
        raise PlantError(name, "does not rise")
    return values


def band_code(key, name):
    if not key.isdigit():
        raise PlantError(name, f"key {key!r} is not a band code")
    return int(key)


def parse(data):
    if not isinstance(data, dict):
        raise PlantError("plant", "is not a JSON object")

    corner, name = field(data, "corner")
    if not isinstance(corner, str) or not corner:
        raise PlantError(name, "is not a corner name")
    fref = number(*field(data, "fref_hz"), above=0.0)
    divide = integer(*field(data, "divide"), low=2)
    if divide % 2:
        raise PlantError("divide", f"must be even (the ILFD halves), got {divide}")

    # filter
    filter_data, _ = field(data, "filter")
    elements = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")
    values = {key: number(*field(filter_data, key, "filter"), above=0.0) for key in elements}
    loop_filter = LoopFilter(**values)

    # tuning curves
    vco, _ = field(data, "vco")
    bands_data, bands_name = field(vco, "bands", "vco")
    if not isinstance(bands_data, dict) or not bands_data:
        raise PlantError(bands_name, "holds no bands")
    bands = {}
    first = None
    for key, curve in bands_data.items():
        band_name = f"{bands_name}.{key}"
        band = band_code(key, bands_name)
        vctrl, vctrl_name = field(curve, "vctrl_v", band_name)
        vctrl = numbers(vctrl, vctrl_name, rising=True)
        if len(vctrl) < 3:
            raise PlantError(vctrl_name, "needs three or more control voltages")
        if first is None:
            first = (key, vctrl)
            if vctrl[0] > SWEEP_LOW_V + 1e-9 or vctrl[-1] < SWEEP_HIGH_V - 1e-9:
                span = f"spans {vctrl[0]:g} to {vctrl[-1]:g} V"
                raise PlantError(vctrl_name, f"{span}, not {SWEEP_LOW_V} to {SWEEP_HIGH_V} V")
        elif vctrl != first[1]:
            raise PlantError(vctrl_name, f"differs from band {first[0]}")
        freq, freq_name = field(curve, "freq_hz", band_name)
        freq = numbers(freq, freq_name, length=len(vctrl), above=0.0)
        if any(b <= a for a, b in zip(freq, freq[1:])):
            raise PlantError(freq_name, "does not rise with vctrl, so the loop's sign would be wrong")
        bands[band] = TuningCurve(vctrl, freq)
    low, high = first[1][0], first[1][-1]

    # detector and pump
    pump_data, _ = field(data, "pump")
    vcp = numbers(*field(pump_data, "vcp_v", "pump"), above=0.0, rising=True)
    phase = numbers(*field(pump_data, "phase_s", "pump"), rising=True)
    if len(phase) < 2:
        raise PlantError("pump.phase_s", "needs two or more phases")
    rows, rows_name = field(pump_data, "charge_c", "pump")
    if not isinstance(rows, list) or len(rows) != len(vcp):
        raise PlantError(rows_name, f"needs one row for each of the {len(vcp)} entries of pump.vcp_v")
    charge = []
    for i, row in enumerate(rows):
        row = numbers(row, f"{rows_name}[{i}]", length=len(phase))
        if row[-1] <= row[0]:
            problem = "does not rise with phase (a late fb must give positive charge)"
            raise PlantError(f"{rows_name}[{i}]", problem)
        charge.append(row)
    codes, codes_name = field(pump_data, "codes", "pump")
    if not isinstance(codes, list) or not codes:
        raise PlantError(codes_name, "is not a list of codes")
    codes = [integer(item, f"{codes_name}[{i}]", low=0) for i, item in enumerate(codes)]
    if len(set(codes)) != len(codes):
        raise PlantError(codes_name, "repeats a code")
    code = integer(*field(pump_data, "code", "pump"), low=0)
    if code not in codes:
        raise PlantError("pump.code", f"{code} is not among pump.codes")
    rows, rows_name = field(pump_data, "current_a", "pump")
    if not isinstance(rows, list) or len(rows) != len(codes):
        raise PlantError(rows_name, f"needs one row for each of the {len(codes)} entries of pump.codes")
    current = [numbers(row, f"{rows_name}[{i}]", length=len(vcp), above=0.0) for i, row in enumerate(rows)]
    pump = ChargePump(code, vcp, phase, charge, codes, current)

    # pump-code table
    table, table_name = field(data, "icp_table")
    if not isinstance(table, dict):
        raise PlantError(table_name, "is not an object")
    icp_table = {}
    for key, value in table.items():
        band = band_code(key, table_name)
        icp_table[band] = integer(value, f"{table_name}.{key}", low=0)
        if icp_table[band] not in codes:
            raise PlantError(f"{table_name}.{key}", f"code {icp_table[band]} is not among pump.codes")
    for band in bands:
        if band not in icp_table:
            raise PlantError(table_name, f"has no entry for band {band}")

    # ilfd
    ilfd_data, _ = field(data, "ilfd")
    ilfd = Ilfd(
        integer(*field(ilfd_data, "band", "ilfd"), low=0),
        integer(*field(ilfd_data, "code", "ilfd"), low=0),
        number(*field(ilfd_data, "input_hz", "ilfd"), above=0.0),
        number(*field(ilfd_data, "lock_low_hz", "ilfd"), above=0.0),
        number(*field(ilfd_data, "lock_high_hz", "ilfd"), above=0.0),
    )
    if ilfd.lock_high_hz <= ilfd.lock_low_hz:
        raise PlantError("ilfd.lock_high_hz", "is not above ilfd.lock_low_hz")
    if "plateau_low" in ilfd_data or "plateau_high" in ilfd_data:
        ilfd.plateau_low = integer(*field(ilfd_data, "plateau_low", "ilfd"), low=0)
        ilfd.plateau_high = integer(*field(ilfd_data, "plateau_high", "ilfd"), low=0)
        if not ilfd.plateau_low <= ilfd.code <= ilfd.plateau_high <= 31:
            problem = f"plateau {ilfd.plateau_low} to {ilfd.plateau_high} must hold code {ilfd.code} and end by 31"
            raise PlantError("ilfd.plateau_high", problem)

    # band search at vref, written by newer model benches
    search_hz = None
    if "search" in data:
        search, _ = field(data, "search")
        search_v = number(*field(search, "vctrl_v", "search"))
        if abs(search_v - 0.6) > 1e-9:
            raise PlantError("search.vctrl_v", f"the band search runs at 0.6 V, not {search_v:g} V")
        probed, probed_name = field(search, "freq_hz", "search")
        if not isinstance(probed, dict) or not probed:
            raise PlantError(probed_name, "holds no bands")
        search_hz = {}
        for key, value in probed.items():
            band = band_code(key, probed_name)
            if band > 15:
                raise PlantError(probed_name, f"band {band} is beyond 15")
            search_hz[band] = number(value, f"{probed_name}.{key}", above=0.0)
        search_hz = dict(sorted(search_hz.items()))

    # ripple and operating point
    ripple, _ = field(data, "ripple")
    ripple_vctrl = number(*field(ripple, "vctrl_v", "ripple"))
    outside = f"V is outside the tuning curves ({low:g} to {high:g} V)"
    if not low <= ripple_vctrl <= high:
        raise PlantError("ripple.vctrl_v", f"{ripple_vctrl:g} {outside}")
    fundamental = number(*field(ripple, "fundamental_v", "ripple"), above=0.0)
    point, _ = field(data, "operating_point")
    operating_band = integer(*field(point, "band", "operating_point"), low=0)
    if operating_band not in bands:
        raise PlantError("operating_point.band", f"band {operating_band} has no tuning curve in vco.bands")
    operating_vctrl = number(*field(point, "vctrl_v", "operating_point"))
    if not low <= operating_vctrl <= high:
        raise PlantError("operating_point.vctrl_v", f"{operating_vctrl:g} {outside}")

    # vctrl_mon's thresholds and the pump's upper rail, when a bench has measured them
    monitor = None
    if "vctrl_mon" in data:
        section, _ = field(data, "vctrl_mon")
        monitor = {key: number(*field(section, key, "vctrl_mon"), above=0.0) for key in ("low_v", "high_v", "rail_v")}
        if not monitor["low_v"] < monitor["high_v"] < monitor["rail_v"]:
            problem = f"thresholds {monitor['low_v']:g} and {monitor['high_v']:g} V must rise to below the rail {monitor['rail_v']:g} V"
            raise PlantError("vctrl_mon", problem)

    return Plant(
        corner, fref, divide, loop_filter, dict(sorted(bands.items())), pump, icp_table, ilfd,
        ripple_vctrl, fundamental, operating_band, operating_vctrl, search_hz, monitor,
    )
