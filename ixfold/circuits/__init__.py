"""Transistor-level descriptions of the cell families."""

from dataclasses import dataclass, field

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH = 0.13


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    fingers: int = 1
    role: str = "logic"

    @property
    def bulk(self):
        return "VSS" if self.model == NMOS else "VDD"

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 4)


@dataclass
class Circuit:
    name: str
    family: str
    drive: int
    style: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)
    function: str = ""

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def add(self, *devices):
        self.devices.extend(devices)


def pair(name, output, gate, width_n, width_p, fingers=1, role="logic"):
    """Complementary inverter devices."""
    return (
        Device(f"MN{name}", NMOS, output, gate, "VSS", width_n, fingers, role),
        Device(f"MP{name}", PMOS, output, gate, "VDD", width_p, fingers, role),
    )
