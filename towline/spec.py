"""Input specification of one LNA."""

import dataclasses
import math
import tomllib
from pathlib import Path

KITS = ("sky130",)


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Field:
    name: str
    unit: str
    low: float
    high: float


# accepted ranges of each input
FIELDS = (
    Field("band_centre_mhz", "MHz", 100.0, 6000.0),
    Field("source_ohm", "ohm", 10.0, 200.0),
    Field("load_ohm", "ohm", 10.0, 200.0),
    Field("supply_v", "V", 1.62, 1.98),
    Field("current_budget_ma", "mA", 0.1, 50.0),
    Field("inductor_q", "", 2.0, 200.0),
    Field("max_inductance_nh", "nH", 0.5, 1000.0),
    Field("max_capacitance_pf", "pF", 0.1, 1000.0),
)


# Two-tone tests put the tones this far either side of the band centre, so the IM3 products lie three
# times as far. A coherent window holds whole periods of both tones and is at least LEAST_WINDOW_S
# long. A band centre on a 0.5 MHz grid keeps it within 2 us.
TONE_OFFSET_MHZ = 5.0
LEAST_WINDOW_S = 200e-9
CENTRE_GRID_MHZ = 0.5


@dataclasses.dataclass(frozen=True)
class Spec:
    kit: str
    band_centre_mhz: float
    source_ohm: float
    load_ohm: float
    supply_v: float
    current_budget_ma: float
    inductor_q: float
    max_inductance_nh: float
    max_capacitance_pf: float
    path: str = ""

    @property
    def omega(self):
        return 2 * math.pi * self.band_centre_mhz * 1e6

    @property
    def centre_hz(self):
        return self.band_centre_mhz * 1e6

    @property
    def tones_hz(self):
        """The two-tone tests' lower and upper tone."""
        return ((self.band_centre_mhz - TONE_OFFSET_MHZ) * 1e6, (self.band_centre_mhz + TONE_OFFSET_MHZ) * 1e6)

    @property
    def window_s(self):
        """The shortest coherent window of the two tones that is at least LEAST_WINDOW_S long."""
        grid = math.gcd(*(round(tone) for tone in self.tones_hz))
        return math.ceil(LEAST_WINDOW_S * grid - 1e-6) / grid


def parse(table, where="specification"):
    known = {"kit", *(field.name for field in FIELDS)}
    if unknown := sorted(set(table) - known):
        raise SpecError(f"{where}: unknown key {unknown[0]!r}")

    if "kit" not in table:
        raise SpecError(f"{where}: missing key 'kit'")
    kit = table["kit"]
    if not isinstance(kit, str):
        raise SpecError(f"{where}: key 'kit' must be a string, not {type(kit).__name__}")
    if kit not in KITS:
        raise SpecError(f"{where}: key 'kit' names an unknown kit {kit!r} (known: {', '.join(KITS)})")

    values = {}
    for field in FIELDS:
        if field.name not in table:
            raise SpecError(f"{where}: missing key {field.name!r}")
        value = table[field.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{where}: key {field.name!r} must be a finite number, not {value!r}")
        if not field.low <= value <= field.high:
            unit = f" {field.unit}" if field.unit else ""
            raise SpecError(f"{where}: key {field.name!r} = {value:g}{unit} is outside {field.low:g} to {field.high:g}{unit}")
        values[field.name] = float(value)

    centre = values["band_centre_mhz"]
    if abs(centre / CENTRE_GRID_MHZ - round(centre / CENTRE_GRID_MHZ)) > 1e-9:
        raise SpecError(f"{where}: key 'band_centre_mhz' = {centre:g} MHz is not a whole multiple of "
                        f"{CENTRE_GRID_MHZ:g} MHz, which keeps the two-tone window within 2 us")

    # The sp bench's Touchstone file names one reference resistance for both ports.
    if values["source_ohm"] != values["load_ohm"]:
        raise SpecError(f"{where}: key 'source_ohm' = {values['source_ohm']:g} ohm must equal key 'load_ohm' = "
                        f"{values['load_ohm']:g} ohm, as the benches take one reference resistance for both ports")
    return Spec(kit=kit, **values)


def load(path, what, error):
    """The table of one TOML input; a missing or garbled file raises error."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such {what} file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def misses(path, keys, error, numbers=()):
    """The [[miss]] entries of a list of misses, each with exactly the keys.

    The keys in numbers hold finite numbers, every other key a non-empty string.
    """
    table = load(path, "list of misses", error)
    if set(table) - {"miss"}:
        raise error(f"{path}: unknown key {sorted(set(table) - {'miss'})[0]}")
    entries = table.get("miss", [])
    wanted = tuple(keys) + tuple(numbers)
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != set(wanted):
            raise error(f"{path}: each [[miss]] needs {', '.join(wanted[:-1])} and {wanted[-1]}, and nothing else")
        for key, value in entry.items():
            if key in numbers:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise error(f"{path}: {key} = {value!r} is not a number")
            elif not (isinstance(value, str) and value):
                raise error(f"{path}: {key} is not a non-empty string")
    return entries


def read(path):
    table = load(path, "specification", SpecError)
    return dataclasses.replace(parse(table, str(path)), path=str(path))
