# Corners of the locked specification

import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "stim_channel.limits.toml"


def locked(limits=LIMITS):
    """Process, temperature and parameters of every corner of the locked limits, in order."""
    with open(limits, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise KeyError(f"no corners in {limits}")
    found = {}
    for entry in entries:
        params = {"vdd": float(entry["vdd"])}
        params.update({key: float(value) for key, value in entry.get("params", {}).items()})
        found[entry["name"]] = {"process": entry["process"], "temp": float(entry["temp"]), "params": params}
    return found
