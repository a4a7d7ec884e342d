from dataclasses import dataclass, field


@dataclass(frozen=True)
class Mos:
    name: str           # instance name without the X prefix, e.g. "MA1"
    model: str          # kit model without prefix, e.g. "nfet_01v8_lvt"
    d: str
    g: str
    s: str
    b: str
    w: float            # finger width, um
    l: float            # length, um

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"


@dataclass(frozen=True)
class Passive:
    name: str           # instance name without the X prefix, e.g. "RZ1"
    model: str          # kit model without prefix, e.g. "res_xhigh_po_1p41"
    pins: tuple         # (kit symbol pin, net) in the kit subcircuit's order
    params: tuple       # (name, value) as the kit symbol writes them

    @property
    def kit_model(self):
        return f"sky130_fd_pr__{self.model}"

    def spice(self):
        nets = " ".join(net for _, net in self.pins)
        values = " ".join(f"{key}={value:g}" for key, value in self.params)
        return f"X{self.name} {nets} {self.kit_model} {values}"


@dataclass
class Instance:
    name: str           # e.g. "XPAIR"
    cell: "Circuit"
    nets: dict          # port of cell -> net


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    passives: list = field(default_factory=list)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for mos in self.devices:
            lines.append(f"X{mos.name} {mos.d} {mos.g} {mos.s} {mos.b} {mos.kit_model} "
                         f"W={mos.w:g} L={mos.l:g} nf=1")
        for passive in self.passives:
            lines.append(passive.spice())
        for inst in self.instances:
            lines.append(f"{inst.name} {' '.join(inst.nets[p] for p in inst.cell.ports)} {inst.cell.name}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
