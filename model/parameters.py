"""Parameter file of the harmonic-transfer model."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .network import switch_conductances


class ModelError(Exception):
    pass


# accepted ranges, in the file's own units
SCALARS = {
    "flo_hz": (1e6, 10e9),
    "rs_ohm": (1.0, 1e6),
    "rb_ohm": (1.0, 1e15),
    "cp_f": (0.0, 10e-12),
    "gp_s": (-1e-2, 1e-2),
    "gm_noise_v2_per_hz": (0.0, 1e-10),
    "temperature_k": (100.0, 500.0),
}
PER_PHASE = {
    "cbb_f": (1e-15, 1e-6),
}
RESISTANCES = {
    "ron_p_ohm": (1e-4, 1e5),
    "ron_n_ohm": (1e-4, 1e5),
}
PIECE_SIEMENS = (0.0, 1e4)
LENGTH_TOLERANCE = 1e-9
GM_TERMS = {
    "a1": (-1e3, 1e3),
    "a2": (-1e6, 1e6),
    "a3": (-1e6, 1e6),
}
# The switches are given either as ideal (gates, ron_p_ohm, ron_n_ohm) or as measured pieces
IDEAL_KEYS = set(RESISTANCES) | {"gates"}
PIECE_KEYS = {"pieces"}
KEYS = set(SCALARS) | set(PER_PHASE) | {"gm"}


@dataclass(frozen=True)
class Parameters:
    flo: float
    rs: float
    rb: float
    cp: float
    gp: float
    cbb: np.ndarray
    ron_p: np.ndarray | None
    ron_n: np.ndarray | None
    gates: np.ndarray | None
    a1: float
    a2: float
    a3: float
    gm_noise: float
    temperature: float
    pieces: tuple | None = None


def number(value, name, low, high):
    # JSON true and false load as int, so they are turned away by type first
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if not low <= value <= high:
        raise ModelError(f"{name} = {value:g} is outside {low:g} to {high:g}")
    return value


def numbers(value, name, count, low, high):
    if not isinstance(value, list):
        raise ModelError(f"{name} is not a list of {count} values")
    if len(value) != count:
        raise ModelError(f"{name} has {len(value)} values, expected {count}")
    return np.array([number(item, f"{name}[{k}]", low, high) for k, item in enumerate(value)])


def gate_times(value):
    """Four [start, end] pairs in LO periods; a start may be negative and an end past 1."""
    if not isinstance(value, list):
        raise ModelError("gates is not a list of 4 [start, end] pairs")
    if len(value) != 4:
        raise ModelError(f"gates has {len(value)} pairs, expected 4")
    gates = np.array([numbers(pair, f"gates[{k}]", 2, -1.0, 2.0) for k, pair in enumerate(value)])
    for k, (start, end) in enumerate(gates):
        if not 0 < end - start < 1:
            raise ModelError(f"gates[{k}] is on for {end - start:g} periods, expected more than 0 and less than 1")
    return gates


def conductance_pieces(value):
    """Pieces of one LO period from gate 0's rise, each a length in periods and the conductance of
    the p and n switch of every phase, held over the piece. The lengths add up to one period."""
    if not isinstance(value, list) or not value:
        raise ModelError("pieces is not a list of pieces")
    pieces = []
    for index, piece in enumerate(value):
        name = f"pieces[{index}]"
        if not isinstance(piece, dict) or set(piece) != {"length", "p_s", "n_s"}:
            raise ModelError(f"{name} is not an object with length, p_s and n_s")
        length = number(piece["length"], f"{name}.length", 0.0, 1.0)
        if length <= 0:
            raise ModelError(f"{name}.length is not positive")
        p_side = numbers(piece["p_s"], f"{name}.p_s", 4, *PIECE_SIEMENS)
        n_side = numbers(piece["n_s"], f"{name}.n_s", 4, *PIECE_SIEMENS)
        pieces.append((length, switch_conductances(p_side, n_side)))
    total = sum(length for length, _ in pieces)
    if abs(total - 1) > LENGTH_TOLERANCE:
        raise ModelError(f"the pieces add up to {total:.9g} periods, expected 1")
    return tuple(pieces)


def gm_terms(value):
    if not isinstance(value, dict):
        raise ModelError("gm is not an object with a1, a2 and a3")
    unknown = sorted(set(value) - set(GM_TERMS))
    if unknown:
        raise ModelError(f"gm has unknown keys {', '.join(unknown)}")
    terms = {}
    for name, (low, high) in GM_TERMS.items():
        if name not in value:
            raise ModelError(f"gm has no key {name}")
        terms[name] = number(value[name], f"gm.{name}", low, high)
    if terms["a1"] == 0:
        raise ModelError("gm.a1 is zero")
    return terms


def check(values):
    """Parameters from the loaded file, every key required and every value in range."""
    if not isinstance(values, dict):
        raise ModelError("the file does not hold one JSON object")
    switching = PIECE_KEYS if "pieces" in values else IDEAL_KEYS
    missing = sorted((KEYS | switching) - set(values))
    if missing:
        raise ModelError(f"missing keys {', '.join(missing)}")
    unknown = sorted(set(values) - KEYS - switching)
    if unknown:
        raise ModelError(f"unknown keys {', '.join(unknown)}")

    scalars = {name: number(values[name], name, *limits) for name, limits in SCALARS.items()}
    phases = {name: numbers(values[name], name, 4, *limits) for name, limits in PER_PHASE.items()}
    gm = gm_terms(values["gm"])
    if switching is PIECE_KEYS:
        switch = {"ron_p": None, "ron_n": None, "gates": None, "pieces": conductance_pieces(values["pieces"])}
    else:
        resistances = {name: numbers(values[name], name, 4, *limits) for name, limits in RESISTANCES.items()}
        switch = {"ron_p": resistances["ron_p_ohm"], "ron_n": resistances["ron_n_ohm"],
                  "gates": gate_times(values["gates"]), "pieces": None}
    return Parameters(
        flo=scalars["flo_hz"], rs=scalars["rs_ohm"], rb=scalars["rb_ohm"], cp=scalars["cp_f"],
        gp=scalars["gp_s"], cbb=phases["cbb_f"], a1=gm["a1"], a2=gm["a2"], a3=gm["a3"],
        gm_noise=scalars["gm_noise_v2_per_hz"], temperature=scalars["temperature_k"], **switch)


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    try:
        values = json.loads(text)
    except ValueError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return check(values)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None
