"""Wire resistance and capacitance per micron from the kit's technology LEF."""
import re
from dataclasses import dataclass
from pathlib import Path

# LEF units: RPERSQ in ohms, CPERSQDIST in pF/um^2, EDGECAPACITANCE in pF/um
PF = 1e-12


class WireError(ValueError):
    pass


@dataclass
class Layer:
    name: str
    width_um: float             # the layer's default (minimum) width
    ohms_per_square: float
    area_pf_per_um2: float
    edge_pf_per_um: float
    source: str

    def capacitance_per_um(self, width_um=None):
        """Farads per micron of a wire: area term over its width plus an edge term on each side."""
        width = self.width_um if width_um is None else width_um
        if not width > 0:
            raise WireError(f"{self.name}: wire width {width} um is not positive")
        return (self.area_pf_per_um2 * width + 2 * self.edge_pf_per_um) * PF

    def resistance_per_um(self, width_um=None):
        width = self.width_um if width_um is None else width_um
        if not width > 0:
            raise WireError(f"{self.name}: wire width {width} um is not positive")
        return self.ohms_per_square / width


def read_layer(path, name):
    """One routing layer of a technology LEF; a missing layer or figure raises."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"technology LEF {path} is missing")
    text = re.sub(r"#[^\n]*", "", path.read_text(errors="replace"))
    match = re.search(rf"^\s*LAYER\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise WireError(f"{path} has no layer {name}")
    body = match.group(1)
    if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
        raise WireError(f"{path}: layer {name} is not a routing layer")

    def figure(pattern, what):
        found = re.findall(rf"^\s*{pattern}\s+([-+0-9.eE]+)\s*;", body, re.M)
        if len(found) != 1:
            raise WireError(f"{path}: layer {name} has {len(found)} {what} statements")
        value = float(found[0])
        if not value > 0:
            raise WireError(f"{path}: layer {name} has {what} {value}, which is not positive")
        return value

    return Layer(name=name, width_um=figure("WIDTH", "WIDTH"), ohms_per_square=figure(r"RESISTANCE\s+RPERSQ", "RPERSQ"),
                 area_pf_per_um2=figure(r"CAPACITANCE\s+CPERSQDIST", "CPERSQDIST"),
                 edge_pf_per_um=figure("EDGECAPACITANCE", "EDGECAPACITANCE"), source=str(path))
