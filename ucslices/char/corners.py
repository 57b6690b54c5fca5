"""Corners of the MCML characterisation, as named in the specification."""

from dataclasses import dataclass

from ..errors import UcslicesError


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25),
    "slow": Corner("slow", "mos_ss", 1.08, 125),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        known = ", ".join(CORNERS)
        raise UcslicesError(f"unknown corner {name!r}, expected one of {known}") from None
