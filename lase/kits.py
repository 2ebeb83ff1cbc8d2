import os
from dataclasses import dataclass, field
from pathlib import Path

from lase.errors import LaseError


@dataclass(frozen=True)
class Supply:
    pin: str
    role: str
    voltage_name: str


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    cell_prefix: str
    models: str
    model_sections: dict
    supplies: tuple
    layout: str
    magicrc: str
    cdl: str
    spice: str
    lef: str
    verilog: str
    netgen_setup: str
    liberty: dict
    nominal_liberty: str
    shipped_liberty: str
    model_temperatures: tuple
    when_style: str
    device_prefix: str = ""
    devices: dict = field(default_factory=dict)
    other_models: tuple = ()
    extra: dict = field(default_factory=dict)

    def root(self) -> Path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LaseError("PDK_ROOT is not set; it must name the folder that holds the process kits")
        path = Path(pdk_root) / self.pdk
        if not path.is_dir():
            raise LaseError(f"kit {self.name}: {path} does not exist")
        return path

    def path(self, relative: str, **names) -> Path:
        path = self.root() / relative.format(**names)
        if not path.exists():
            raise LaseError(f"kit {self.name}: missing file {path}")
        return path

    def full_name(self, cell: str) -> str:
        """The cell's full name. A name with the prefix of another library is refused, not given a second prefix."""
        if cell.startswith(self.cell_prefix):
            return cell
        if "__" in cell:
            raise LaseError(
                f"cell {cell} carries the prefix {cell.split('__')[0]}__, where the cells of kit {self.name} "
                f"are named {self.cell_prefix}NAME"
            )
        return self.cell_prefix + cell

    def short_name(self, cell: str) -> str:
        return cell[len(self.cell_prefix):] if cell.startswith(self.cell_prefix) else cell

    def supply(self, role: str) -> Supply:
        for supply in self.supplies:
            if supply.role == role:
                return supply
        raise LaseError(f"kit {self.name} has no supply of role {role}")

    @property
    def power_pins(self) -> tuple:
        return tuple(s.pin for s in self.supplies)

    def device_model(self, name: str) -> str:
        """The full model name of a device, given with or without the kit's prefix."""
        short = name[len(self.device_prefix):] if name.startswith(self.device_prefix) else name
        if short not in self.devices:
            known = ", ".join(sorted(self.devices))
            raise LaseError(f"kit {self.name} has no device model {name!r}; known models: {known}")
        return self.device_prefix + short

    def polarity(self, model: str) -> str:
        """'n' or 'p' for a device model of the kit."""
        return self.devices[self.short_device(self.device_model(model))]

    def short_device(self, model: str) -> str:
        return model[len(self.device_prefix):] if model.startswith(self.device_prefix) else model

    def model_section(self, process: str) -> str:
        try:
            return self.model_sections[process]
        except KeyError:
            raise LaseError(f"kit {self.name} has no model section for process {process!r}") from None

    def liberty_path(self, corner: str) -> Path:
        try:
            relative = self.liberty[corner]
        except KeyError:
            raise LaseError(f"kit {self.name} ships no Liberty for corner {corner}") from None
        return self.path(relative)

    def shipped_liberty_paths(self) -> list:
        """Every Liberty file that the kit ships for the cell library, whatever its corner."""
        paths = sorted(self.root().glob(self.shipped_liberty))
        if not paths:
            raise LaseError(f"kit {self.name}: no shipped Liberty matches {self.root() / self.shipped_liberty}")
        return paths

    def check_model_temperatures(self, temperatures, requested: float | None = None) -> None:
        """Refuse a temperature outside the range of the kit's models; requested names the corner whose grid reaches it."""
        low, high = self.model_temperatures
        for temperature in temperatures:
            if low <= temperature <= high:
                continue
            subject = f"{temperature:g} C" if requested is None else f"--temp {requested:g}: its grid reaches {temperature:g} C, which"
            raise LaseError(f"{subject} is outside the model temperature range of {self.name}, {low:g} C to {high:g} C")


SKY130_FD_SC_HD = Kit(
    name="sky130_fd_sc_hd",
    pdk="sky130A",
    cell_prefix="sky130_fd_sc_hd__",
    # signoff re-simulates sky130 with libs.tech/combined, so lase loads that library and not the
    # kit's second one, whose leakage differs (manual, Model files).
    models="libs.tech/combined/sky130.lib.spice",
    other_models=("libs.tech/ngspice/sky130.lib.spice",),
    model_sections={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"},
    supplies=(
        Supply("VPWR", "primary_power", "VPWR"),
        Supply("VGND", "primary_ground", "VGND"),
        Supply("VPB", "nwell", "VPB"),
        Supply("VNB", "pwell", "VNB"),
    ),
    layout="libs.ref/sky130_fd_sc_hd/mag/{cell}.mag",
    magicrc="libs.tech/magic/sky130A.magicrc",
    cdl="libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl",
    spice="libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    lef="libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    verilog="libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v",
    netgen_setup="libs.tech/netgen/sky130A_setup.tcl",
    liberty={
        "tt_025C_1v80": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    },
    nominal_liberty="tt_025C_1v80",
    shipped_liberty="libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib",
    # The kit states no temperature range for its models, in the model files or elsewhere in its folder,
    # and ngspice ran the fit decks of three of its models at 400 C without a warning.
    # The range is taken from the kit's own test bench libs.tech/xschem/sky130_tests/tb_bandgap.sch,
    # which runs the models at -40, 27 and 125 C.
    model_temperatures=(-40.0, 125.0),
    when_style="inputs_and_state",
    device_prefix="sky130_fd_pr__",
    devices={
        "nfet_01v8": "n",
        "nfet_01v8_lvt": "n",
        "special_nfet_01v8": "n",
        "pfet_01v8": "p",
        "pfet_01v8_hvt": "p",
        "pfet_01v8_lvt": "p",
    },
)

KITS = {kit.name: kit for kit in (SKY130_FD_SC_HD,)}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise LaseError(f"unknown kit {name!r}; known kits: {known}") from None


def corner_name(process: str, temperature: float, vdd: float) -> str:
    """Corner names in the kit's style, such as tt_025C_1v80 or ss_n40C_1v60."""
    temp = round(temperature)
    if abs(temperature - temp) > 1e-9:
        raise LaseError(f"temperature {temperature} is not a whole number of degrees")
    sign = "n" if temp < 0 else ""
    millivolts = round(vdd * 100)
    if abs(vdd * 100 - millivolts) > 1e-6:
        raise LaseError(f"supply {vdd} V has more than two decimals")
    return f"{process}_{sign}{abs(temp):03d}C_{millivolts // 100}v{millivolts % 100:02d}"
