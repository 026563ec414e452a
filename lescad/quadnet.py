"""Net names inside the copier quad, drawn or not"""

import re

from lescad.spicedata import SimulationError


class QuadNets:
    """Inner net names of the quad in a netlist: hierarchical on the schematic, flat once extracted."""

    def __init__(self, netlist_path, top="xadc.xquad"):
        try:
            with open(netlist_path) as handle:
                text = handle.read().lower()
        except OSError as error:
            raise SimulationError(f"cannot read {netlist_path}: {error}") from error
        match = re.search(r"^\.subckt\s+lescad_quad\s.*?^\.ends", text, re.S | re.M)
        if not match:
            raise SimulationError(f"{netlist_path} defines no lescad_quad")
        # an extracted quad is flat and names x1/n as x1_n
        self.flat = re.search(r"^x\S*\s.*\blescad_copier_[np]\b", match.group(0), re.M) is None
        self.top = top

    def net(self, copier, name):
        separator = "_" if self.flat else "."
        return f"{self.top}.x{copier}{separator}{name}"
