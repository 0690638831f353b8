# Liberty data model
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
    arcs: list = field(default_factory=list)
    constraints: list = field(default_factory=list)


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    # A flip-flop's state: {"names": (IQ, IQ_N), "clocked_on": ..., "next_state": ..., "clear": ..., "preset": ...}
    ff: dict = None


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
