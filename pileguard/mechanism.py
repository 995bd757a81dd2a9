# Leakage by mechanism: BSIM4's own terms of every device at the operating point, and the split of a supply
# reading into channel, GIDL, junction and impact-ionisation current
import math
from collections import Counter
from dataclasses import dataclass

import pandas as pd

from . import config as configmod
from . import pool, results, states
from .convergence import point_name
from .pool import StudyError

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
    explain, a gate term that is not 0, or a split that does not sum to its supply reading. detail is the message
    without the place that it names."""

    def __init__(self, what, detail):
        super().__init__(f"{what}: {detail}")
        self.detail = detail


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
            raise MechanismError(what, f"term {key} reads {value!r}, not a finite number")
        checked[key] = float(value)
    return checked


def device_terms(values, name, what):
    """The six terms of device name from values, which holds NAME_TERM keys; a missing term is refused."""
    wanted = {term: f"{name.lower()}_{term}" for term in TERMS}
    missing = [key for key in wanted.values() if key not in values]
    if missing:
        raise MechanismError(what, f"the mechanism deck printed no {missing[0]}")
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
        raise MechanismError(what, f"the bulk check needs a floor above 0, not {floor!r}")
    if not terms:
        raise MechanismError(what, f"no device terms to hold the bulk reading against")
    total = sum(bulk_sum(device) for device in terms)
    apart = abs(numbers["bulk reading"] - total)
    limit = resolution_limit(numbers["supply reading"], numbers["floor"])
    if apart > limit:
        raise MechanismError(what, f"the bulk source reads {reading:.6g} A and its devices' bulk terms sum to "
                             f"{total:.6g} A, {apart:.3g} A apart, past {limit:.3g} A")
    return apart


def deck_gate(deck, outcome, devices):
    """Refuse a deck whose first block does not print the gate terms of its devices, or prints one that is not 0."""
    first, probes = deck.blocks[0]
    gate = {key: outcome.values.get(key) for key, _ in probes if key.endswith("_gate")}
    if first in outcome.failed:
        raise MechanismError(f"deck {deck.name}", "the op of its first block failed, so it printed no gate terms")
    if len(gate) != len(GATE_TERMS) * devices:
        raise MechanismError(f"deck {deck.name}", f"prints {len(gate)} gate terms, not {len(GATE_TERMS) * devices}")
    check_gate(gate, f"deck {deck.name}")


def check_gate(values, what):
    """Refuse any gate term that does not read exactly 0."""
    for key, value in number_check(values, what).items():
        if value != 0:
            raise MechanismError(what, f"gate term {key} reads {value:.6g} A; the sky130 models set igcmod and igbmod "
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


def check_sum(totals, supply_reading, floor, what, share=None):
    """Refuse a split whose terms do not sum to the reading within the resolution limit of the stack matrix, or,
    where share is given, within the larger of floor and share of the larger of the two; the difference."""
    total = sum(totals[quantity] for quantity in SPLIT)
    apart = abs(total - supply_reading)
    limit = resolution_limit(supply_reading, floor) if share is None else max(floor, share * max(abs(total), abs(supply_reading)))
    if apart > limit:
        raise MechanismError(what, f"the split sums to {total:.6g} A and the reading is {supply_reading:.6g} A, "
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
# A bulk source whose nodes sit at the supply reads in steps of 2^-58 A, and in the first runs its reading lay up to
# 1.6e-16 A off its devices' terms whatever reltol and abstol were; with the deck's ground moved to the supply it
# agreed with them within 3e-18 A, while the ground at the supply left every op at -40 C without convergence. So
# the n-well check names each state past the limit as a miss, and the split is held against the rail reading.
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
    states.check_models(config, cells)
    chunks, sizes = states.cell_chunks(config, cells)
    points = config.points()
    models = [model for model, _, _ in sizes]
    planned = []
    for section in config.sections:
        for part, chunk in enumerate(chunks):
            instances = []
            for k, cell in enumerate(chunk):
                slot = states.cell_slot(f"c{k}", cell)
                slot.probes = cell_probes(slot)
                instances += states.slot_states(slot, cell.vectors(), len(instances))
            devices = [states.device_instance(f"r{k}", *size) for k, size in enumerate(sizes)]
            for device, model in zip(devices, models):
                device.probes = reference_probes(device, model)
            instances += devices
            deck = states.leakage_deck(config, section, cells, part, instances, points, name="mechanism",
                                       once=gate_probes(devices, models), template="mechanism")
            planned.append((section, part, instances, points, deck))
    return planned


def net_voltages(cell, vector, supply, values, key):
    """The voltage of every net of a cell's devices in one state: supply and ground ports, inputs at their levels,
    and the output and internal nets as printed."""
    voltages = {"VPWR": supply, "VPB": supply, "VGND": 0.0, "VNB": 0.0, cell.output: values[key("v_out_v")]}
    voltages.update({pin: supply * level for pin, level in cell.levels(vector).items()})
    for net in internal_nets(cell):
        voltages[net] = values[key(f"v_{net.lower()}_v")]
    return voltages


def cell_terminals(cell, vector):
    """The devices of a cell as the split sees them in one state: an nfet is on with its gate at 1, a pfet at 0."""
    levels = cell.levels(vector)
    return [Terminal(device.name, device.polarity, device.drain, device.source,
                     levels[device.gate] == (1 if device.polarity == "n" else 0)) for device in cell.devices]


class Tally:
    """Counts of the checks of the mechanism decks by name, judged and not judged, the failures that stop the study,
    and the named misses of the n-well check."""

    def __init__(self):
        self.judged, self.unjudged, self.problems, self.misses = Counter(), Counter(), [], {}

    def check(self, name, function, *arguments):
        self.judged[name] += 1
        try:
            function(*arguments)
        except MechanismError as error:
            self.problems.append(str(error))

    def skip(self, name):
        self.unjudged[name] += 1


def reference_channels(instances, values, index, at, floor, tally):
    """The channel current of each reference device, by subject, with its resolution; the bulk reading of the nfet
    is held against its terms."""
    channels = {}
    for instance in (i for i in instances if i.kind == "device"):
        def key(quantity, label=instance.label):
            return f"{label}_{quantity}_p{index}"
        terms = device_terms({f"m_{t}": values[key(f"m_{t}")] for t in TERMS}, "m", f"{instance.subject} at {at}")
        if "i_drain_a" in instance.probes:
            tally.check("reference bulk", check_bulk, values[key("i_bulk_a")], [terms], values[key("i_drain_a")], floor,
                        f"reference {instance.subject} at {at}")
        verdict = results.RESOLVED if abs(terms["id"]) >= floor else results.BELOW
        channels[instance.subject] = (terms["id"], verdict)
    return channels


def analyse(config, cells, planned, outcomes):
    """The split rows of every state, the channel's stacking factor and its Table 1, the per-device table, and the
    tally of the checks.

    Where a state is resolved and the junctions of a bulk have at least the [node_order] step across them, its bulk
    reading is held against its devices' bulk terms: a VNB reading off them fails the study, and a VPB reading off
    them is a named miss, because a source at the supply reads in steps of 2^-58 A. The split is held against the
    rail reading, VGND plus VNB, which by current conservation is the supply's current and is read at 0 V, within
    the cells study's reading rule, because the device terms come from the op's last iterate and at 100 C lay up to
    4e-4 of the reading off it in the first runs. The gate terms of each reference device must read 0 in every deck.
    """
    floor = states.reading_floor()
    min_step = configmod.tolerances()["node_order"]["min_step_v"]
    by_name = {cell.name: cell for cell in cells}
    rows, devices = [], []
    tally = Tally()
    for (section, part, instances, points, deck), outcome in zip(planned, outcomes):
        values = outcome.values
        tally.check("gate terms", deck_gate, deck, outcome, sum(instance.kind == "device" for instance in instances))

        for index, (temp, supply) in enumerate(points):
            at = f"{section}, {supply:g} V, {temp:g} C"

            def add(subject, vector, quantity, number, resolution=results.UNJUDGED):
                rows.append(results.row(STUDY, subject, vector, section, supply, temp, quantity, number, resolution))

            channels = reference_channels(instances, values, index, at, floor, tally)
            if part == 0:
                for subject, (current, verdict) in channels.items():
                    add(subject, "0", "i_channel_a", current, verdict)

            # Cell states
            split_of = {}
            for instance in (i for i in instances if i.kind == "cell"):
                cell = by_name[instance.subject]
                what = f"{cell.name} state {instance.vector} at {at}"

                def key(quantity, label=instance.label):
                    return f"{label}_{quantity}_p{index}"
                supply_reading = values[key("i_vpwr_a")] + values[key("i_vpb_a")]
                rail_reading = values[key("i_vgnd_a")] + values[key("i_vnb_a")]
                verdict, _ = states.reading_resolution(supply_reading, rail_reading, floor)
                terms = {device.name: device_terms({f"{device.name.lower()}_{t}": values[key(f"{device.name.lower()}_{t}")]
                                                    for t in TERMS}, device.name, what) for device in cell.devices}
                voltages = net_voltages(cell, instance.vector, supply, values, key)

                # Bulk readings against the devices' terms
                for polarity, port, bulk_net in (("n", "i_vnb_a", "VNB"), ("p", "i_vpb_a", "VPB")):
                    chosen = [d for d in cell.devices if d.polarity == polarity]
                    bias = max(abs(voltages[net] - voltages[bulk_net]) for d in chosen for net in (d.drain, d.source))
                    if verdict != results.RESOLVED or bias < min_step:
                        tally.skip(f"{bulk_net} bulk")
                        continue
                    arguments = (values[key(port)], [terms[d.name] for d in chosen], supply_reading, floor,
                                 f"{what}, {bulk_net}")
                    if polarity == "n":
                        tally.check("VNB bulk", check_bulk, *arguments)
                        continue
                    tally.judged["VPB bulk"] += 1
                    try:
                        check_bulk(*arguments)
                    except MechanismError as error:
                        point = point_name(section, supply, temp)
                        tally.misses[f"miss:bulk-vpb:{cell.name}/{instance.vector}:{point}"] = error.detail

                # Split of the supply's current
                terminals = cell_terminals(cell, instance.vector)
                totals, crossing = split(terminals, terms, voltages, "VPWR")
                if verdict == results.RESOLVED:
                    tally.check("split sum", check_sum, totals, rail_reading, floor, what, states.READING_SHARE)
                else:
                    tally.skip("split sum")
                steps = [voltages[d.drain] - voltages[d.source] for d in cell.devices if d.name in crossing]
                judged = judge(totals, rail_reading, verdict, steps, floor, min_step)
                for quantity in SPLIT:
                    add(cell.name, instance.vector, quantity, totals[quantity], judged[quantity])
                split_of[instance.vector, cell.name] = (totals["i_channel_a"], judged["i_channel_a"])
                for device, terminal in zip(cell.devices, terminals):
                    devices.append({"subject": cell.name, "vector": instance.vector, "section": section,
                                    "supply_v": float(supply), "temp_c": float(temp), "device": device.name,
                                    "flavour": device.flavour, "on": terminal.on, "drain": device.drain,
                                    "source": device.source,
                                    "vds_v": voltages[device.drain] - voltages[device.source], **terms[device.name]})
            rows += channel_table_one(cells, instances, channels, split_of, section, supply, temp, floor, tally)
    if tally.problems:
        count = len(tally.problems)
        raise StudyError(f"the mechanism decks failed {count} checks:\n  " + "\n  ".join(tally.problems[:40])
                         + (f"\n  and {count - 40} more" if count > 40 else ""))
    return results.table(rows), pd.DataFrame(devices, columns=DEVICE_COLUMNS), tally


def channel_table_one(cells, instances, channels, split_of, section, supply, temp, floor, tally):
    """Rows of the stacking factor of the channel current of each cell at one point: Xs per vector and Table 1, from
    the states whose channel current is resolved, against the sum of the reference devices' channel currents."""
    rows = []

    def add(subject, vector, quantity, number, resolution=results.UNJUDGED):
        rows.append(results.row(STUDY, subject, vector, section, supply, temp, quantity, number, resolution))

    names = dict.fromkeys(i.subject for i in instances if i.kind == "cell")
    for cell in (c for c in cells if c.name in names):
        parts = [channels[states.device_subject(d.model, d.w, d.l)] for d in cell.devices]
        reference = sum(current for current, _ in parts)
        reference_verdict = results.RESOLVED if all(v == results.RESOLVED for _, v in parts) else results.BELOW
        add(cell.name, "-", "i_ref_channel_a", reference, reference_verdict)
        currents = {vector: split_of[vector, cell.name] for vector in cell.vectors()}
        resolved = {vector: current for vector, (current, verdict) in currents.items() if verdict == results.RESOLVED}
        if reference_verdict == results.BELOW or not resolved:
            for vector in cell.vectors():
                add(cell.name, vector, "xs_channel", math.nan, results.BELOW)
            for quantity in ("xs_channel_min", "xs_channel_max", "xs_channel_avg"):
                add(cell.name, "-", quantity, math.nan, results.BELOW)
            continue
        try:
            xs, least, greatest, _ = states.stacking(resolved, reference, floor)
        except ValueError as error:
            tally.problems.append(f"{cell.name} at {section}, {supply:g} V, {temp:g} C, channel current: {error}")
            continue
        for vector in cell.vectors():
            if vector in xs:
                add(cell.name, vector, "xs_channel", xs[vector], results.RESOLVED)
            else:
                add(cell.name, vector, "xs_channel", math.nan, results.BELOW)
        add(cell.name, least[0], "xs_channel_min", least[1], results.RESOLVED)
        add(cell.name, greatest[0], "xs_channel_max", greatest[1], results.RESOLVED)
        if len(resolved) == len(currents):
            add(cell.name, "-", "xs_channel_avg", reference / (sum(resolved.values()) / len(resolved)), results.RESOLVED)
        else:
            add(cell.name, "-", "xs_channel_avg", math.nan, results.BELOW)
    return rows


def run(config, cells, cache=None):
    """The split rows, the per-device table, the check counts and every deck's outcome of the cells study's
    mechanism decks."""
    planned = plan(config, cells)
    outcomes = pool.run_decks([deck for *_, deck in planned], config.workers, cache, label="mechanism")
    frame, devices, tally = analyse(config, cells, planned, outcomes)
    return frame, devices, tally, outcomes


# Report

CHANNEL_TABLE = ("xs_channel_min", "xs_channel_max", "xs_channel_avg", "i_ref_channel_a")


def femto(value, resolution=results.RESOLVED):
    mark = "b" if resolution == results.BELOW else " "
    return f"{value * 1e15:10.4g}{mark}"


def report(frame, cells, tally):
    """The checks of the mechanism decks, Table 1 of the channel current, and the split of every state at every
    point."""
    lines = ["Leakage by mechanism: BSIM4's own terms of every device at the cells study's points (mechanism decks).",
             "The channel current is the id of each off device that leads out of the nets joined to VPWR through devices",
             "that are on, the off device nearest the supply. GIDL, junction and impact are the terms of every nfet",
             "diffusion on those nets and of every pfet diffusion off them, which the supply feeds directly; a term on a",
             "net below the off devices is carried by their channel current. The four sum to the state's current.",
             "",
             "Checks, judged and not judged (a state below resolution, or a bulk whose junctions have under the",
             "[node_order] step across them, is not judged):"]
    for name in sorted(set(tally.judged) | set(tally.unjudged)):
        lines.append(f"  {name:16} {tally.judged[name]:5} judged {tally.unjudged[name]:5} not judged")
    lines.append(f"  Every gate term read 0, every VNB reading and every split held their limits. {len(tally.misses)} VPB "
                 "readings lay past the limit and are named in mechanism_misses.txt.")

    # Table 1 of the channel current
    lines += ["", "Stacking factor of the channel current (Table 1 of the paper, on its own quantity): Xs = I_ref / I_channel,",
              "with I_ref the sum of the reference devices' channel currents. n.j. stands where no state's channel",
              "current is resolved.",
              f"{'cell':10} {'section':7} {'supply_v':>8} {'temp_c':>6} {'xs_min':>9} {'vec':>9} {'xs_max':>9} {'vec':>9} "
              f"{'xs_avg':>9} {'i_ref_ch':>10}"]
    for name, section, supply, temp, (low_vector, low), (high_vector, high), average, reference in \
            states.table_one(frame, cells, CHANNEL_TABLE):
        shown = [("-" if vector == states.NOT_JUDGED else (f"tie of {len(vector.split(states.TIE))}"
                                                            if states.TIE in vector else vector))
                 for vector in (low_vector, high_vector)]
        lines.append(f"{name:10} {section:7} {supply:8.2f} {temp:6g} {states.shown(low, 9)} {shown[0]:>9} "
                     f"{states.shown(high, 9)} {shown[1]:>9} {states.shown(average, 9)} {reference * 1e15:10.4g}")

    # Split of every state
    frame = frame[frame.study == STUDY]
    wanted = frame[frame.quantity.isin(["i_leak_a", *SPLIT])]
    table = {key: (value, resolution) for key, value, resolution in
             zip(zip(wanted.subject, wanted.vector, wanted.section, wanted.supply_v, wanted.temp_c, wanted.quantity),
                 wanted.value, wanted.resolution)}
    points = list(dict.fromkeys(zip(wanted.section, wanted.supply_v, wanted.temp_c)))
    lines += ["", "Split of each state's current by mechanism, in fA; b marks a value below resolution."]
    for section, supply, temp in points:
        lines += ["", f"== {section}, {supply:.2f} V, {temp:g} C ==",
                  f"{'cell':10} {'vector':>6} {'supply':>11} {'channel':>11} {'GIDL':>11} {'junction':>11} {'impact':>11}"]
        for cell in cells:
            for vector in cell.vectors():
                def cell_value(quantity):
                    key = (cell.name, vector, section, supply, temp, quantity)
                    if key not in table:
                        raise ValueError(f"the states table lacks {quantity} of {cell.name} at {vector}, {section}, "
                                         f"{supply:.2f} V, {temp:g} C")
                    return femto(*table[key])
                lines.append(f"{cell.name:10} {vector:>6} " + " ".join(cell_value(q) for q in ("i_leak_a", *SPLIT)))
    return "\n".join(lines) + "\n"
