# Liberty data model
from dataclasses import dataclass, field


@dataclass
class Table:
    index_1: list  # input_net_transition, ns
    index_2: list  # total_output_net_capacitance, pF
    values: list  # values[i][j] at index_1[i], index_2[j], ns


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
    arcs: list = field(default_factory=list)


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
