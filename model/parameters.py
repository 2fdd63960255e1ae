"""Parameters of the filter model, as fitted from block simulations, and their file."""
import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

FORMAT = "milan model parameters 1"
CODES = range(16)


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class Ota:
    """Small-signal parameters of one milan_ota, half-circuit figures a side."""
    gm_a: float  # S, signed: current out of outp per volt of inap above vcm
    gm_b: float  # S
    delay_a: float  # s, excess phase of gm_a as a delay
    delay_b: float  # s
    g_out: float  # S
    c_out: float  # F, with the cell's own plates
    g_in_a: float  # S, at each input of pair A
    c_in_a: float  # F
    g_in_b: float  # S
    c_in_b: float  # F
    g_ab: float  # S, into each input of pair A per volt on pair B, of the same sense
    c_ab: float  # F
    g_ba: float  # S, into pair B per volt on pair A
    c_ba: float  # F


@dataclass(frozen=True)
class Noise:
    """Differential input noise of one OTA, referred to pair A: S(f) = white (1 + corner / f)."""
    white: float  # V^2/Hz
    corner: float  # Hz

    def density(self, freq):
        return self.white * (1.0 + self.corner / freq)


@dataclass(frozen=True)
class Characterisation:
    temperature: float  # C
    otas: dict  # trim code to Ota
    elements: dict  # element key to capacitance (F)
    noise: Noise | None = None
    noise_code: int | None = None


@dataclass(frozen=True)
class Parameters:
    corner: str
    characterisations: tuple  # of Characterisation
    sources: dict  # parameter group to the simulation that set it

    def at(self, temperature):
        for item in self.characterisations:
            if abs(item.temperature - temperature) < 1e-9:
                return item
        have = ", ".join(f"{item.temperature:g} C" for item in self.characterisations)
        raise ParameterError(f"no characterisation at {temperature:g} C (have {have})")


def _number(value, where, positive=False, nonzero=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive, not {value:g}")
    if nonzero and value == 0:
        raise ParameterError(f"{where} must not be zero")
    if nonnegative and value < 0:
        raise ParameterError(f"{where} must not be negative, not {value:g}")
    return value


def _need(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    if key not in table:
        raise ParameterError(f"{where} has no {key}")
    return table[key]


OTA_RULES = {"gm_a": "nonzero", "gm_b": "nonzero", "c_out": "positive", "c_in_a": "nonnegative",
             "c_in_b": "nonnegative"}


def _ota(table, where):
    values = {}
    for item in fields(Ota):
        rule = OTA_RULES.get(item.name)
        values[item.name] = _number(_need(table, item.name, where), f"{where}.{item.name}",
                                    **({rule: True} if rule else {}))
    extra = set(table) - set(values)
    if extra:
        raise ParameterError(f"{where} has unknown entries: {', '.join(sorted(extra))}")
    return Ota(**values)


def _characterisation(table, where):
    temperature = _number(_need(table, "temperature", where), f"{where}.temperature")
    otas = {}
    for code, entry in _need(table, "otas", where).items():
        if not code.isdigit() or int(code) not in CODES:
            raise ParameterError(f"{where}.otas has the code {code!r}, not 0 to 15")
        otas[int(code)] = _ota(entry, f"{where}.otas.{code}")
    if not otas:
        raise ParameterError(f"{where}.otas is empty")
    elements = {}
    for key, value in _need(table, "elements", where).items():
        elements[key] = _number(value, f"{where}.elements[{key}]", positive=True)
    noise, noise_code = None, None
    if table.get("noise") is not None:
        entry = table["noise"]
        noise = Noise(_number(_need(entry, "white", f"{where}.noise"), f"{where}.noise.white",
                              positive=True),
                      _number(_need(entry, "corner", f"{where}.noise"), f"{where}.noise.corner",
                              nonnegative=True))
        noise_code = int(_number(_need(entry, "code", f"{where}.noise"), f"{where}.noise.code"))
        if noise_code not in otas:
            raise ParameterError(f"{where}.noise is at code {noise_code}, which has no OTA entry")
    return Characterisation(temperature, otas, elements, noise, noise_code)


def to_table(parameters):
    items = []
    for item in parameters.characterisations:
        entry = {"temperature": item.temperature,
                 "otas": {str(code): asdict(ota) for code, ota in sorted(item.otas.items())},
                 "elements": dict(sorted(item.elements.items()))}
        if item.noise is not None:
            entry["noise"] = {"code": item.noise_code, "white": item.noise.white,
                              "corner": item.noise.corner}
        items.append(entry)
    return {"format": FORMAT, "corner": parameters.corner, "characterisations": items,
            "sources": parameters.sources}


def from_table(table, where="parameters"):
    if not isinstance(table, dict) or table.get("format") != FORMAT:
        raise ParameterError(f"{where} is not a '{FORMAT}' file")
    corner = _need(table, "corner", where)
    items = _need(table, "characterisations", where)
    if not isinstance(items, list) or not items:
        raise ParameterError(f"{where} holds no characterisation")
    sources = _need(table, "sources", where)
    if not isinstance(sources, dict):
        raise ParameterError(f"{where}.sources is not a table")
    return Parameters(str(corner), tuple(_characterisation(item, f"{where}.characterisations[{k}]")
                                         for k, item in enumerate(items)), dict(sources))


def write_parameters(path, parameters):
    Path(path).write_text(json.dumps(to_table(parameters), indent=1) + "\n")


def load_parameters(path):
    """The parameters in a file written by write_parameters, checked entry by entry."""
    path = Path(path)
    if not path.exists():
        raise ParameterError(f"{path} does not exist")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not readable JSON: {error}") from None
    return from_table(table, str(path))
