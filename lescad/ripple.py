"""Supply-ripple transfers"""

import math
import re

from lescad.spicedata import SimulationError

RAILS = ("vdda", "vssa")


def deviation_pct(transfer, rail):
    """How far a line misses its own rail under a unit ripple on vdda, in % of the ripple.

    A line referred to vdda must follow the ripple, so it deviates by |1 - H|,
    and a line referred to vssa must stay still, so it deviates by |H|. Both
    are complex, so a line that follows in magnitude but lags still deviates.
    """
    if rail not in RAILS:
        raise ValueError(f"a line is referred to vdda or vssa, not {rail!r}")
    transfer = complex(transfer)
    if not (math.isfinite(transfer.real) and math.isfinite(transfer.imag)):
        raise SimulationError(f"transfer {transfer} is not a number")
    return 100 * abs(1 - transfer if rail == "vdda" else transfer)


def echo_lines(label, node):
    """ngspice control lines that print the transfer to a node as 'label = real imag'."""
    return [f"let re_{label} = real(v({node}))",
            f"let im_{label} = imag(v({node}))",
            f"echo \"{label} = $&re_{label} $&im_{label}\""]


def read_transfers(log, labels):
    """The complex transfer of each label, read from the lines that echo_lines prints."""
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    transfers = {}
    for label in labels:
        found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(.*?)\s*$", log, re.M)
        if len(found) != 1:
            raise SimulationError(f"{len(found)} lines give {label} in the ngspice log, expected one")
        parts = found[0].split()
        if len(parts) != 2 or not all(re.fullmatch(number, part) for part in parts):
            raise SimulationError(f"unreadable transfer of {label}: {found[0]!r}")
        transfer = complex(float(parts[0]), float(parts[1]))
        if not (math.isfinite(transfer.real) and math.isfinite(transfer.imag)):
            raise SimulationError(f"transfer of {label} is not a number: {found[0]!r}")
        transfers[label] = transfer
    return transfers


def worst(shares):
    """The (label, share) of the largest share."""
    if not shares:
        raise SimulationError("no share to judge")
    for label, share in shares.items():
        if not math.isfinite(share) or share < 0:
            raise SimulationError(f"share of {label} is {share}")
    label = max(shares, key=lambda key: shares[key])
    return label, shares[label]


def memory_ratio(netlist_text):
    """gm of the fine memory xmf over the coarse memory xmc, from their W/L at equal gate voltage."""
    sizes = {}
    for line in netlist_text.lower().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in ("xmc", "xmf"):
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                sizes[words[0]] = float(values["w"]) / float(values["l"])
            except (KeyError, ValueError) as error:
                raise SimulationError(f"memory {words[0]} has no readable W and L: {line.strip()}") from error
    if set(sizes) != {"xmc", "xmf"}:
        raise SimulationError(f"expected the memories xmc and xmf, found {sorted(sizes)}")
    return sizes["xmf"] / sizes["xmc"]
