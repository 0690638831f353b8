# Liberty data model
import re
from dataclasses import dataclass, field


@dataclass
class Table:
    # Delay tables: input_net_transition (ns) by total_output_net_capacitance (pF).
    # Constraint tables: related_pin_transition (ns) by constrained_pin_transition (ns).
    index_1: list
    index_2: list  # None or [] for a one-dimensional table
    values: list  # values[i][j] at index_1[i], index_2[j], ns; a flat list for one dimension


@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str = None
    sdf_cond: str = None
    # cell_rise, cell_fall, rise_transition, fall_transition
    tables: dict = field(default_factory=dict)


@dataclass
class Constraint:
    related_pin: str
    # setup_rising, hold_rising, recovery_rising, removal_rising, setup_falling, hold_falling, min_pulse_width
    timing_type: str
    # rise_constraint, fall_constraint; one-dimensional for min_pulse_width
    tables: dict = field(default_factory=dict)
    related_output_pin: str = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    related_power_pin: str = None
    related_ground_pin: str = None
    three_state: str = None
    clock: bool = None
    is_pad: bool = None
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class BusType:
    # Liberty type group of base_type array and data_type bit
    name: str
    bit_width: int
    bit_from: int
    bit_to: int
    downto: bool = True

    @property
    def bits(self):
        step = -1 if self.bit_from > self.bit_to else 1
        return list(range(self.bit_from, self.bit_to + step, step))


@dataclass
class Bus:
    name: str
    bus_type: BusType
    direction: str
    related_power_pin: str = None
    related_ground_pin: str = None
    # Member pins named NAME[bit], each with its own capacitance and timing
    pins: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    # A flip-flop's state: {"names": (IQ, IQ_N), "clocked_on": ..., "next_state": ..., "clear": ..., "preset": ...}
    ff: dict = None
    buses: list = field(default_factory=list)
    pad_cell: bool = None
    dont_use: bool = None
    dont_touch: bool = None


@dataclass
class OperatingConditions:
    name: str
    process: float
    voltage: float
    temperature: float


@dataclass
class Library:
    name: str
    # Attributes copied from the kit's header, in the kit's order: (name, value) for a simple
    # attribute, (name, (arg, ...)) for a complex one such as capacitive_load_unit or voltage_map
    header: list
    operating_conditions: OperatingConditions
    cells: list = field(default_factory=list)
    comment: str = None
    bus_types: list = field(default_factory=list)


# Bus checks shared by the reader and the writer
def bus_type_problem(bus_type):
    """What makes a bus type unwritable, or None."""
    numbers = (bus_type.bit_width, bus_type.bit_from, bus_type.bit_to)
    if not all(isinstance(number, int) and not isinstance(number, bool) for number in numbers):
        return f"type {bus_type.name} must give bit_width, bit_from and bit_to as whole numbers, found {numbers}"
    if min(numbers[1:]) < 0:
        return f"type {bus_type.name} has a negative bit in {bus_type.bit_from}..{bus_type.bit_to}"
    if not isinstance(bus_type.downto, bool):
        return f"type {bus_type.name} must give downto as True or False, found {bus_type.downto!r}"
    if bus_type.bit_from != bus_type.bit_to and bus_type.downto != (bus_type.bit_from > bus_type.bit_to):
        return f"type {bus_type.name} runs from {bus_type.bit_from} to {bus_type.bit_to} but has downto {bus_type.downto}"
    if bus_type.bit_width != len(bus_type.bits):
        return (
            f"type {bus_type.name} has bit_width {bus_type.bit_width} but bits "
            f"{bus_type.bit_from}..{bus_type.bit_to} make {len(bus_type.bits)}"
        )
    return None


def member_bit(bus_name, pin_name):
    """The bit a pin named NAME[bit] stands for in bus NAME, or None."""
    match = re.fullmatch(re.escape(bus_name) + r"\[(\d+)\]", pin_name or "")
    return int(match.group(1)) if match else None


def bus_problem(bus):
    """What makes a bus's member pins disagree with its type, or None."""
    bus_type = bus.bus_type
    bits = bus_type.bits
    seen = set()
    for pin in bus.pins:
        bit = member_bit(bus.name, pin.name)
        if bit is None:
            return f"member pin {pin.name} of bus {bus.name} is not named {bus.name}[bit]"
        if bit not in bits:
            return f"member pin {pin.name} lies outside bits {bus_type.bit_from}..{bus_type.bit_to} of type {bus_type.name}"
        if bit in seen:
            return f"bit {bit} of bus {bus.name} appears twice"
        seen.add(bit)
    if len(seen) != bus_type.bit_width:
        missing = ", ".join(str(bit) for bit in bits if bit not in seen)
        return (
            f"bus {bus.name} has {len(seen)} member pins but type {bus_type.name} "
            f"is {bus_type.bit_width} wide; no bit {missing}"
        )
    return None
