"""Hand equations of the lowered word line: the charge-shared access level and the chain's DC level."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class HandError(ValueError):
    """A hand equation given an input it cannot use, or a comparison that missed."""


def _number(name: str, value) -> float:
    if value is None:
        raise HandError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HandError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise HandError(f"{name} = {value} is not finite")
    return float(value)


def _positive(name: str, value) -> float:
    number = _number(name, value)
    if number <= 0:
        raise HandError(f"{name} = {number:g} must be positive")
    return number


def access_level(vddp: float, c_res: float, c_wl: float) -> float:
    """Volts on the word line once the rail, charged to VDDP, has shared its charge with it."""
    vddp = _positive("VDDP", vddp)
    c_res = _positive("C_res", c_res)
    c_wl = _positive("C_WL", c_wl)
    return vddp * c_res / (c_res + c_wl)


def reservoir_for(vddp: float, c_wl: float, level: float) -> float:
    """Farads of rail capacitance that land the word line at the level."""
    vddp = _positive("VDDP", vddp)
    c_wl = _positive("C_WL", c_wl)
    level = _positive("level", level)
    if level >= vddp:
        raise HandError(f"level {level:g} V must be under VDDP {vddp:g} V")
    return c_wl * level / (vddp - level)


@dataclass(frozen=True)
class Threshold:
    """V_GS that passes the chain's current, with body effect: vt0 + gamma (sqrt(phi2 + V_SB) - sqrt(phi2))."""

    vt0: float
    gamma: float
    phi2: float

    def __post_init__(self) -> None:
        _number("vt0", self.vt0)
        if _number("gamma", self.gamma) < 0:
            raise HandError(f"gamma = {self.gamma:g} must not be negative")
        _positive("phi2", self.phi2)

    def at(self, vsb: float) -> float:
        return self.vt0 + self.gamma * (math.sqrt(self.phi2 + vsb) - math.sqrt(self.phi2))

    def source_below(self, gate: float) -> float:
        """The source voltage x of a device whose gate sits at `gate` with its bulk at 0 V: the root
        of x = gate - vt(x), in closed form through u = sqrt(phi2 + x)."""
        c = gate - self.vt0 + self.gamma * math.sqrt(self.phi2) + self.phi2
        if c <= 0:
            raise HandError(f"no source level under a gate at {gate:g} V (vt0 {self.vt0:g} V)")
        u = (-self.gamma + math.sqrt(self.gamma ** 2 + 4 * c)) / 2
        return u * u - self.phi2


@dataclass(frozen=True)
class ChainFit:
    """One corner's fit: N1 and the diodes, each at the chain's operating current."""

    corner: str
    current: float
    n1: Threshold
    diode: Threshold


def chain_dc_level(vddp: float, k: int, fit: ChainFit) -> float:
    """VDDP - V_T(N1) - k V_T(diode), each threshold at its own source's bias. N2 is taken as a
    closed switch, because its gate sits at VDDP and it passes only the chain's current."""
    vddp = _positive("VDDP", vddp)
    if isinstance(k, bool) or not isinstance(k, int):
        raise HandError(f"k = {k!r} is not a whole number of diodes")
    if k < 0:
        raise HandError(f"k = {k} diodes must not be negative")
    if not isinstance(fit, ChainFit):
        raise HandError(f"no chain fit given ({fit!r})")
    level = fit.n1.source_below(vddp)
    for _ in range(k):
        if level <= 0:
            break
        level = fit.diode.source_below(level)
    if level <= 0:
        raise HandError(f"the chain of N1 and {k} diode(s) has no headroom at {fit.corner} ({level:g} V)")
    return level


def load_chain_fit(path: Path, corner: str) -> ChainFit:
    """One corner's fit from a chain-fit file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise HandError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path}: {error}") from None
    entry = data.get("corner", {}).get(corner)
    if entry is None:
        raise HandError(f"{path}: no fit for corner {corner!r}")
    try:
        return ChainFit(corner, _positive("current", entry["current_a"]),
                        Threshold(**entry["n1"]), Threshold(**entry["diode"]))
    except (KeyError, TypeError) as error:
        raise HandError(f"{path}: corner {corner!r} lacks a field or has an unknown one ({error})") from None


def compare(name: str, hand, bench, tolerance: float = 0.25) -> float:
    """hand / bench, or HandError when the two differ by more than the tolerance of the bench's value."""
    hand = _number(f"{name} by hand", hand)
    bench = _number(f"{name} from the bench", bench)
    tolerance = _number("tolerance", tolerance)
    if not 0 < tolerance < 1:
        raise HandError(f"tolerance {tolerance:g} must lie between 0 and 1")
    if bench == 0:
        raise HandError(f"{name}: the bench gave 0, so no ratio can be taken (hand {hand:g})")
    ratio = hand / bench
    if abs(hand - bench) > tolerance * abs(bench):
        raise HandError(f"{name}: hand {hand:g} against bench {bench:g}, ratio {ratio:.3f}, "
                        f"outside {1 - tolerance:.2f} to {1 + tolerance:.2f}")
    return ratio
