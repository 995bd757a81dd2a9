# Leakage by mechanism: BSIM4's own terms of every device at the operating point, and the split of a supply
# reading into channel, GIDL, junction and impact-ionisation current
import math
from dataclasses import dataclass

from . import results

# BSIM4's terms of a device, by ngspice's names: the channel current (ngspice has no ids, and asking for it loses the
# whole print line), the GIDL at the drain and the GISL at the source, the drain and source junction currents, and the
# impact-ionisation current. ngspice prints them type-normalised: for a pfet in the sense of an nfet.
TERMS = ("id", "igidl", "igisl", "ibd", "ibs", "isub")
# Gate tunnelling terms, which the sky130 models switch off (igcmod = igbmod = 0) and which must read 0
GATE_TERMS = ("igs", "igd", "igb")
# Quantities of the split of a supply reading, in the order that the tables and reports give them
SPLIT = ("i_channel_a", "i_gidl_a", "i_junction_a", "i_impact_a")
NAMES = {"i_channel_a": "channel", "i_gidl_a": "GIDL", "i_junction_a": "junction", "i_impact_a": "impact"}
# A split term under this share of its supply reading, or under the [node_order] current, lies below the solver's
# resolution, as in the stack matrix
RELATIVE_RESOLUTION = 1e-5


class MechanismError(ValueError):
    """A device's terms that fail a check of the mechanism study: a bulk source that its devices' terms do not
    explain, a gate term that is not 0, or a split that does not sum to its supply reading."""


@dataclass(frozen=True)
class Terminal:
    """One device as the split sees it: its polarity, the nets of its drain and source, and whether it is on."""
    name: str
    polarity: str
    drain: str
    source: str
    on: bool


def device_path(instance, model):
    """ngspice's name of the BSIM4 device inside the sky130 subcircuit model that instance (such as xc0.xn0) calls."""
    return f"@m.{instance.lower()}.m{model.lower()}"


def term_probes(name, instance, model, terms=TERMS):
    """{quantity: expression} of each term of one device, the quantity named NAME_TERM."""
    path = device_path(instance, model)
    return {f"{name.lower()}_{term}": f"{path}[{term}]" for term in terms}


def number_check(values, what):
    """The values as floats, refused where one is missing, not a number or not finite."""
    checked = {}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MechanismError(f"{what}: term {key} reads {value!r}, not a finite number")
        checked[key] = float(value)
    return checked


def device_terms(values, name, what):
    """The six terms of device name from values, which holds NAME_TERM keys; a missing term is refused."""
    wanted = {term: f"{name.lower()}_{term}" for term in TERMS}
    missing = [key for key in wanted.values() if key not in values]
    if missing:
        raise MechanismError(f"{what}: the mechanism deck printed no {missing[0]}")
    return number_check({term: values[key] for term, key in wanted.items()}, f"{what}, device {name}")


def bulk_sum(terms):
    """The current from a device's diffusions into its bulk (an nfet's p-well), or from its n-well into its
    diffusions (a pfet's, type-normalised): isub + igidl + igisl - ibd - ibs."""
    return terms["isub"] + terms["igidl"] + terms["igisl"] - terms["ibd"] - terms["ibs"]


def resolution_limit(supply_reading, floor):
    """The resolution of a current beside a supply reading: the larger of floor and RELATIVE_RESOLUTION of it."""
    return max(floor, RELATIVE_RESOLUTION * abs(supply_reading))


def check_bulk(reading, terms, supply_reading, floor, what):
    """Refuse a bulk source whose current differs from the sum of its devices' bulk terms by more than the
    resolution limit of the supply reading. terms is a list of device term maps; returns the difference."""
    numbers = number_check({"bulk reading": reading, "supply reading": supply_reading, "floor": floor}, what)
    if not numbers["floor"] > 0:
        raise MechanismError(f"{what}: the bulk check needs a floor above 0, not {floor!r}")
    if not terms:
        raise MechanismError(f"{what}: no device terms to hold the bulk reading against")
    total = sum(bulk_sum(device) for device in terms)
    apart = abs(numbers["bulk reading"] - total)
    limit = resolution_limit(numbers["supply reading"], numbers["floor"])
    if apart > limit:
        raise MechanismError(f"{what}: the bulk source reads {reading:.6g} A and its devices' bulk terms sum to "
                             f"{total:.6g} A, {apart:.3g} A apart, past {limit:.3g} A")
    return apart


def check_gate(values, what):
    """Refuse any gate term that does not read exactly 0."""
    for key, value in number_check(values, what).items():
        if value != 0:
            raise MechanismError(f"{what}: gate term {key} reads {value:.6g} A; the sky130 models set igcmod and igbmod "
                                 "to 0, so it must read 0")


def reached(terminals, supply_net):
    """The nets joined to supply_net through devices that are on, supply_net among them."""
    nets = {supply_net}
    grown = True
    while grown:
        grown = False
        for device in terminals:
            if device.on and (device.drain in nets) != (device.source in nets):
                nets |= {device.drain, device.source}
                grown = True
    return nets


def mode(device, voltages):
    """+1 where the device conducts from drain to source in the sense of an nfet (BSIM4's forward mode), -1 where
    BSIM4 swaps its drain and source."""
    vds = voltages[device.drain] - voltages[device.source]
    if device.polarity == "p":
        vds = -vds
    return 1 if vds >= 0 else -1


def split(terminals, terms, voltages, supply_net):
    """The supply reading of one state split by mechanism, as {quantity of SPLIT: current}, and the devices whose
    channel it takes.

    The nets joined to the supply through devices that are on form the supply side. The channel current is the id
    of every off device that leads out of the supply side, the off device nearest the supply, with the sign of the
    current leaving it. The other terms are those that the supply feeds directly: the terms of each nfet diffusion
    on the supply side, which run into the p-well, and of each pfet diffusion off it, which the n-well at the supply
    feeds. A term on a net below the off devices is fed by their channel and lies within it. By current
    conservation the four sum to the supply reading. The impact-ionisation current leaves at the drain in BSIM4's
    forward mode and at the source where it swaps them.
    """
    side = reached(terminals, supply_net)
    totals = dict.fromkeys(SPLIT, 0.0)
    crossing = []
    for device in terminals:
        term = terms[device.name]
        forward = mode(device, voltages)
        drain_in, source_in = device.drain in side, device.source in side
        if drain_in != source_in:
            # Current from drain to source for an nfet and from source to drain for a pfet, in BSIM4's forward mode
            flow = term["id"] * forward
            leaves_at_drain = device.polarity == "n"
            out = flow if drain_in == leaves_at_drain else -flow
            totals["i_channel_a"] += out
            crossing.append(device.name)
        fed = (drain_in, source_in) if device.polarity == "n" else (not drain_in, not source_in)
        if fed[0]:
            totals["i_gidl_a"] += term["igidl"]
            totals["i_junction_a"] -= term["ibd"]
            totals["i_impact_a"] += term["isub"] if forward > 0 else 0.0
        if fed[1]:
            totals["i_gidl_a"] += term["igisl"]
            totals["i_junction_a"] -= term["ibs"]
            totals["i_impact_a"] += term["isub"] if forward < 0 else 0.0
    return totals, crossing


def check_sum(totals, supply_reading, floor, what):
    """Refuse a split whose terms do not sum to the supply reading within the resolution limit; the difference."""
    total = sum(totals[quantity] for quantity in SPLIT)
    apart = abs(total - supply_reading)
    limit = resolution_limit(supply_reading, floor)
    if apart > limit:
        raise MechanismError(f"{what}: the split sums to {total:.6g} A and the supply reads {supply_reading:.6g} A, "
                             f"{apart:.3g} A apart, past {limit:.3g} A")
    return apart


def judge(totals, supply_reading, verdict, crossing_steps, floor, min_step):
    """The resolution of each split term: below where the state is below resolution, where the term is under the
    resolution limit of its supply reading, and, for the channel, where an off device that carries it has under
    min_step across it."""
    limit = resolution_limit(supply_reading, floor)
    judged = {}
    for quantity in SPLIT:
        below = verdict == results.BELOW or abs(totals[quantity]) < limit
        if quantity == "i_channel_a" and any(abs(step) < min_step for step in crossing_steps):
            below = True
        judged[quantity] = results.BELOW if below else results.RESOLVED
    return judged


# The cells study

STUDY = "cell"
# Columns of the per-device table of the cells study
DEVICE_COLUMNS = ["subject", "vector", "section", "supply_v", "temp_c", "device", "flavour", "on", "drain", "source",
                  "vds_v", *TERMS]


def internal_nets(cell):
    """The nets of a cell's devices that are none of its ports, in order of first use."""
    nets = [net for device in cell.devices for net in (device.drain, device.source)]
    return [net for net in dict.fromkeys(nets) if net not in cell.ports]


def cell_probes(slot):
    """The probes of a slot in the mechanism deck: its terminal currents, every device's terms, and the voltage of
    every internal net."""
    probes = dict(slot.probes)
    for device in slot.cell.devices:
        probes.update(term_probes(device.name, f"x{slot.label}.{device.name}", device.model))
    for net in internal_nets(slot.cell):
        probes[f"v_{net.lower()}_v"] = f"v(x{slot.label}.{net.lower()})"
    return probes


def reference_probes(device, model):
    """The probes of a reference device of model in the mechanism deck: its terminal currents and its terms."""
    return {**device.probes, **term_probes("m", f"x{device.label}", model)}


def gate_probes(devices, models):
    """(KEY, EXPRESSION) of the gate terms of each reference device, which the deck's first block prints."""
    return tuple((f"{device.label}_m_{term}_gate", f"{device_path(f'x{device.label}', model)}[{term}]")
                 for device, model in zip(devices, models) for term in GATE_TERMS)


def plan(config, cells):
    """(section, part, instances, points, deck) of every mechanism deck: the cells study's states, slots and
    reference devices at its points, each device printed with its terms.

    A written corner lies on the cells study's points (liberty.named_corners refuses one that does not), so these
    decks cover every written corner too.
    """
    from . import states

    states.check_models(config, cells)
    chunks, sizes = states.cell_chunks(config, cells)
    points = config.points()
    planned = []
    for section in config.sections:
        for part, chunk in enumerate(chunks):
            instances = []
            for k, cell in enumerate(chunk):
                slot = states.cell_slot(f"c{k}", cell)
                slot.probes = cell_probes(slot)
                instances += states.slot_states(slot, cell.vectors(), len(instances))
            devices = [states.device_instance(f"r{k}", *size) for k, size in enumerate(sizes)]
            models = [model for model, _, _ in sizes]
            for device, model in zip(devices, models):
                device.probes = reference_probes(device, model)
            instances += devices
            deck = states.leakage_deck(config, section, cells, part, instances, points, name="mechanism",
                                       once=gate_probes(devices, models), template="mechanism")
            planned.append((section, part, instances, points, deck))
    return planned
