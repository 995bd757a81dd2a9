# Stack matrix: off stacks one to four deep of each device flavour, their stacking factors and node order
import dataclasses
import itertools
import math
from dataclasses import dataclass, field

import pandas as pd

from . import config as configmod
from . import convergence, decks, diffusion, mechanism, pool, results, states
from .devices import FLAVOURS
from .errors import ConfigError
from .modelfile import undefined
from .pool import StudyError

STUDY = "stack"
# The paper's bounds on S_xn, from "Topological Analysis for Leakage Prediction of Digital Circuits",
# section 3.1, reported beside the measured values and never used as pass marks
PAPER_BOUNDS = {2: 1 / 8, 3: 1 / 20, 4: 1 / 45}
PAPER_TEXT = {2: "1/8", 3: "1/20", 4: "1/45"}
PASS, FAIL, NOT_JUDGED = "pass", "fail", "not judged"
# A channel or per-device current under this share of its stack's supply current, or under the [node_order] current,
# lies below the solver's resolution
RELATIVE_RESOLUTION = 1e-5
# A device at the channel end with a drain-source voltage under this limits the channel by that voltage, not by stacking
STARVED_V = 160e-6
SAMPLE_COLUMNS = ["subject", "section", "supply_v", "temp_c", "main_a", "fine_a", "verdict"]
ORDER_COLUMNS = ["subject", "flavour", "depth", "section", "supply_v", "temp_c", "verdict", "i_channel_a",
                 "least_step_v", "steps_v", "reason"]
MECHANISM_COLUMNS = ["subject", "vector", "section", "supply_v", "temp_c", "device", "flavour", "vds_v",
                     *mechanism.TERMS]
PATH_COLUMNS = ["subject", "flavour", "depth", "section", "supply_v", "temp_c", "i_leak_a", "i_channel_a", "channel",
                "i_body_a", "s_n", "s_n_channel", "channel_end_vds_v", "starved", "reason"]


@dataclass(frozen=True)
class Stack:
    flavour: object
    depth: int

    @property
    def subject(self):
        return f"{self.flavour.name}/{self.depth}"

    def vectors(self):
        """Gate levels of every vector, device 1 (the supply side) first, in counting order."""
        return ["".join(bits) for bits in itertools.product("01", repeat=self.depth)]

    @property
    def off_vector(self):
        # An nfet is off with its gate at 0, a pfet with its gate at the supply
        return ("0" if self.flavour.polarity == "n" else "1") * self.depth

    def on_count(self, vector):
        return vector.count("1" if self.flavour.polarity == "n" else "0")

    def leaking(self):
        """Every vector with at least one device off; with all on, the stack conducts from the supply to the rail."""
        return [vector for vector in self.vectors() if self.on_count(vector) < self.depth]


@dataclass
class Instance:
    label: str
    stack: Stack
    vector: str
    lines: list
    probes: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)


def stack_instance(label, stack, vector, supply="sup"):
    """One stack at one gate vector, each outer terminal through its own zero-volt source.

    nfet: top drain at the supply, bottom source and bulk at 0 V. pfet: top source and n-well at the supply,
    bottom drain at 0 V. Node K lies between device K and device K + 1, counted from the supply side. Each device's
    bulk reaches the common bulk through a zero-volt source of its own, so that the common source gives the total
    and each device's share is measured, not summed. supply names the node that feeds the stack and its gates at 1.
    """
    flavour, depth = stack.flavour, stack.depth
    if len(vector) != depth or set(vector) - {"0", "1"}:
        raise ValueError(f"vector {vector!r} is not {depth} gate levels of 0 and 1")
    body = f"{label}_b" if flavour.polarity == "n" else f"{label}_w"
    if flavour.polarity == "n":
        top, bottom = f"{label}_d", f"{label}_s"
        sources = {"i_drain_a": ("drn", supply, top), "i_source_a": ("src", bottom, "0"), "i_bulk_a": ("blk", body, "0")}
        sources.update({f"i_bulk{k}_a": (f"blk{k}", f"{body}{k}", body) for k in range(1, depth + 1)})
    else:
        # The source and the n-well draw through one more source, so that their total is measured and not summed
        top, bottom, feed = f"{label}_s", f"{label}_d", f"{label}_v"
        sources = {"i_supply_a": ("sup", supply, feed), "i_source_a": ("src", feed, top), "i_well_a": ("well", feed, body),
                   "i_drain_a": ("drn", bottom, "0")}
        sources.update({f"i_well{k}_a": (f"well{k}", body, f"{body}{k}") for k in range(1, depth + 1)})
    nodes = [top, *(f"{label}_n{k}" for k in range(1, depth)), bottom]

    lines = [f"* {label}: {stack.subject} vector {vector}"]
    lines += [f"v{label}_{name} {plus} {minus} dc 0" for name, plus, minus in sources.values()]
    for k, level in enumerate(vector):
        drain, source = device_nets(stack, nodes, k + 1)
        gate = supply if level == "1" else "0"

        # Take contacted diffusion at the stack's two ends and shared diffusion on every internal node
        upper = "end" if k == 0 else "internal"
        lower = "end" if k == depth - 1 else "internal"
        places = (upper, lower) if flavour.polarity == "n" else (lower, upper)
        geometry = diffusion.device_geometry(flavour.name, flavour.w, flavour.l, *places)
        lines.append(f"x{label}m{k + 1} {drain} {gate} {source} {body}{k + 1} {flavour.model} w={flavour.w:g} l={flavour.l:g} "
                     f"{geometry.words()}")
    probes = {quantity: f"i(v{label}_{name})" for quantity, (name, _, _) in sources.items()}
    for k in range(1, depth):
        probes[f"v_node{k}_v"] = f"v({label}_n{k})"
    return Instance(label, stack, vector, lines, probes)


def leakage(stack, values):
    """Current from the supply-side terminals only: an nfet's top drain, a pfet's top source and n-well together."""
    if stack.flavour.polarity == "n":
        return values["i_drain_a"]
    return values["i_supply_a"]


def channel(values):
    """Current through the channel, at the stack's source end, whose junction carries no bias."""
    return values["i_source_a"]


def body_quantity(stack, device=None):
    """The bulk current of an nfet stack or the n-well current of a pfet stack, of one device or of all."""
    name = "bulk" if stack.flavour.polarity == "n" else "well"
    return f"i_{name}{device or ''}_a"


def levels(stack, supply, values):
    """Voltages from the supply-side terminal through each internal node to the rail."""
    return [supply, *(values[f"v_node{k}_v"] for k in range(1, stack.depth)), 0.0]


@dataclass(frozen=True)
class Resolution:
    verdict: str
    reason: str


def judge_current(current, floor, voltage, min_step, what, setting):
    """Below resolution when the current is under floor in size, or when the voltage that sets it is under min_step."""
    if abs(current) < floor:
        return Resolution(results.BELOW, f"{what} {current:.3g} A is under {floor:.3g} A")
    if abs(voltage) < min_step:
        return Resolution(results.BELOW, f"{what} is set by {setting} of {voltage:.3g} V, under {min_step:g} V")
    return Resolution(results.RESOLVED, "")


def resolution(stack, supply, values, min_current, min_step):
    """The resolution of the channel current and of each device's bulk or well current at one operating point.

    A current under the larger of min_current and RELATIVE_RESOLUTION of the stack's supply current is below
    resolution. So is the channel current where any device's drain-source step is under min_step, because the
    channel passes every device, and a device's bulk current where both of its junctions lie under min_step from
    the bulk.
    """
    needed = {"i_source_a", body_quantity(stack), *(body_quantity(stack, k) for k in range(1, stack.depth + 1)),
              *(f"v_node{k}_v" for k in range(1, stack.depth))}
    needed.add("i_drain_a" if stack.flavour.polarity == "n" else "i_supply_a")
    missing = sorted(needed - set(values))
    if missing:
        raise ValueError(f"cannot judge the resolution of {stack.subject} without {missing[0]}")
    numbers = [supply, min_current, min_step, *values.values()]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise ValueError(f"cannot judge the resolution of {stack.subject} from {values!r} on {supply!r} V")
    if not supply > 0 or not min_current > 0 or not min_step > 0:
        raise ValueError(f"resolution needs a supply and limits above 0, not {supply!r} V, {min_current!r} A, {min_step!r} V")
    floor = max(min_current, RELATIVE_RESOLUTION * abs(leakage(stack, values)))
    voltages = levels(stack, supply, values)
    steps = [high - low for high, low in zip(voltages, voltages[1:])]
    bulk = 0.0 if stack.flavour.polarity == "n" else supply

    least = min(steps, key=abs)
    judged = {"i_source_a": judge_current(channel(values), floor, least, min_step, "channel current", "a device step")}
    for device in range(1, stack.depth + 1):
        bias = max(voltages[device - 1] - bulk, voltages[device] - bulk, key=abs)
        quantity = body_quantity(stack, device)
        judged[quantity] = judge_current(values[quantity], floor, bias, min_step, f"device {device} current {quantity}",
                                         "a junction bias")
    return judged


def channel_end_vds(stack, supply, values):
    """Drain-source voltage of the device at the channel end: the rail end of an nfet stack, the supply end of a pfet."""
    voltages = levels(stack, supply, values)
    if stack.flavour.polarity == "n":
        return voltages[-2] - voltages[-1]
    return voltages[0] - voltages[1]


def starved(stack, supply, values):
    """Why a stack deeper than one is starved, empty when it is not: its device at the channel end has under STARVED_V
    across it, so the channel current measures that voltage and not stacking."""
    vds = channel_end_vds(stack, supply, values)
    if stack.depth == 1 or not abs(vds) < STARVED_V:
        return ""
    end = "bottom" if stack.flavour.polarity == "n" else "top"
    return f"the {end} device has {vds * 1e6:.4g} uV across it, under {STARVED_V * 1e6:g} uV"


def devices_of(flavour, depths):
    return sum(depth * 2 ** depth for depth in depths)


def check_models(config):
    """Refuse a flavour that some section of the model file does not define, before any deck runs."""
    missing = undefined(config.model_file, config.sections, [FLAVOURS[name].model for name in config.devices])
    if missing:
        section, model = missing[0]
        flavour = next(name for name in config.devices if FLAVOURS[name].model == model)
        raise ConfigError(f"model_file {config.model_file} defines no {model} in section {section}, and devices lists "
                          f"{flavour}", "model_file")


def stack_deck(config, section, name, instances, options=None, once=()):
    points = config.stack_points()
    control, blocks = gated_control(points, instances, once)
    text = decks.render(
        "stack_leakage", section=section, model_file=config.model_file, options=options or config.options,
        legend=decks.legend(points), supply=decks.number(points[0][1]),
        instances="\n".join("\n".join(instance.lines) for instance in instances) + "\n",
        points="\n".join(control))
    return decks.Deck(f"stacks-{section}-{name}", text, decks.block_keys(blocks), config.spiceinit(), blocks)


def gate_probes(instance):
    """(KEY, EXPRESSION) of the gate terms of device 1 of an instance, which the deck's first block prints."""
    path = mechanism.device_path(f"x{instance.label}m1", instance.stack.flavour.model)
    return tuple((f"{instance.label}_m1_{term}_gate", f"{path}[{term}]") for term in mechanism.GATE_TERMS)


def flavour_instances(flavour, depths):
    """Every vector of every stack of one flavour, each a gated instance, with the terms of every all-off device."""
    instances = []
    for depth in depths:
        stack = Stack(flavour, depth)
        for vector in stack.vectors():
            instance = gated(f"s{len(instances)}", stack, vector)
            if vector == stack.off_vector:
                for k in range(1, depth + 1):
                    instance.terms.update(mechanism.term_probes(f"m{k}", f"x{instance.label}m{k}", flavour.model))
            instances.append(instance)
    return instances


def plan(config):
    """Stack decks of every section, one per flavour with its stacks of every depth, each vector powered for its
    own op alone. A flavour's stacks stay in one deck, so that S_n and Xs divide currents of one run, and a flavour
    with more devices than deck.max_devices is refused before any deck runs.

    A deck of every stack of a section powered at once converged at no retry at -40 C. With each vector powered
    alone, one deck per flavour was measured against one deck per stack at tt and -40 C on two workers: 1 of 360
    ops failed at every retry in 89 s, against 2 in 109 s.
    """
    check_models(config)
    for name in config.devices:
        count = devices_of(FLAVOURS[name], config.depths)
        if count > config.max_devices:
            raise ConfigError(f"deck.max_devices = {config.max_devices} is less than the {count} devices of the {name} "
                              f"stacks of depths {', '.join(map(str, config.depths))}", "deck.max_devices")

    planned = []
    for section in config.sections:
        for name in config.devices:
            instances = flavour_instances(FLAVOURS[name], config.depths)
            deck = stack_deck(config, section, name, instances, once=gate_probes(instances[0]))
            planned.append((section, name, instances, deck))
    return planned


@dataclass(frozen=True)
class Order:
    verdict: str
    steps: tuple
    current: float
    reason: str

    @property
    def least_step(self):
        return min(abs(step) for step in self.steps)


def node_order(supply, nodes, current, min_step, min_current):
    """Judge whether node voltages fall from the supply side to the rail side, as in figure 1 of the paper.

    The steps run over the supply terminal, the internal nodes from the supply side, and the rail at 0 V. The order
    is judged where every step is at least min_step in size and the channel current is above min_current; below
    that the solver decides the order, and the stack is not judged.
    """
    numbers = [supply, *nodes, current, min_step, min_current]
    if not nodes or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
        raise ValueError(f"cannot judge node order of {nodes!r} on {supply!r} V at {current!r} A")
    if not supply > 0 or not min_step > 0 or not min_current > 0:
        raise ValueError(f"node order needs a supply and limits above 0, not {supply!r} V, {min_step!r} V, {min_current!r} A")
    levels = [supply, *nodes, 0.0]
    steps = tuple(high - low for high, low in zip(levels, levels[1:]))
    least = min(abs(step) for step in steps)
    if not current > min_current:
        return Order(NOT_JUDGED, steps, current, f"channel current {current:.3g} A is not above {min_current:g} A")
    if least < min_step:
        return Order(NOT_JUDGED, steps, current, f"least step {least:.3g} V is under {min_step:g} V")
    rising = [k for k, step in enumerate(steps) if step < 0]
    if rising:
        names = ["supply", *[f"node{k}" for k in range(1, len(nodes) + 1)], "rail"]
        k = rising[0]
        return Order(FAIL, steps, current, f"{names[k + 1]} lies {-steps[k]:.3g} V above {names[k]}")
    return Order(PASS, steps, current, "every step falls by at least the limit")


def stacking(depth, single, currents):
    """Xs of each vector, n I_1 / I_n, the paper's equation 3 with W_tot = n W, and S_n of the all-off current."""
    if not single > 0:
        raise ValueError(f"the single device draws {single:g} A, so S_n and Xs are undefined")
    for vector, current in currents.items():
        if not current > 0:
            raise ValueError(f"vector {vector} draws {current:g} A, so its Xs is undefined")
    return {vector: depth * single / current for vector, current in currents.items()}


def s_n(single, off_current):
    if not single > 0:
        raise ValueError(f"the single device draws {single:g} A, so S_n is undefined")
    return off_current / single


def channel_factor(single, single_judged, current, judged):
    """S_n of the channel current and its resolution; NaN where either current lies below resolution."""
    if results.BELOW in (single_judged.verdict, judged.verdict):
        return math.nan, results.BELOW
    if not single > 0 or not current > 0:
        raise ValueError(f"the channel carries {single:g} A alone and {current:g} A in the stack, so its S_n is undefined")
    return current / single, results.RESOLVED


def last_retry(options):
    """The options of the pool's last retry of a failed op of a deck at options, as the miss rows give them."""
    text = f".options {options}"
    return decks.described(decks.retry_options(len(decks.RETRIES), decks.deck_option(text, "gmin"),
                                               decks.deck_option(text, "itl1")))


def device_nets(stack, nets, k):
    """Drain and source net of device k (1 from the supply side) among nets, supply side first: an nfet's drain and a
    pfet's source face the supply."""
    upper, lower = nets[k - 1], nets[k]
    return (upper, lower) if stack.flavour.polarity == "n" else (lower, upper)


def terminals(stack):
    """The devices of an all-off stack as the split sees them, on nets named supply, n1 to nK and rail."""
    nets = ["supply", *(f"n{k}" for k in range(1, stack.depth)), "rail"]
    return [mechanism.Terminal(f"m{k}", stack.flavour.polarity, *device_nets(stack, nets, k), False)
            for k in range(1, stack.depth + 1)]


def rail_reading(stack, values):
    """Current at the terminals at 0 V, which by current conservation is the supply reading: an nfet stack's bottom
    source and bulk, a pfet stack's bottom drain."""
    if stack.flavour.polarity == "n":
        return values["i_source_a"] + values["i_bulk_a"]
    return values["i_drain_a"]


def split_stack(stack, supply, values, terms, floor, min_step, what, well_misses):
    """The split of an all-off stack's supply reading by mechanism, its resolution, and the drain-source voltage of
    each device.

    Each device's bulk source is held against its terms where a junction of the device has at least min_step across
    it. An nfet's bulk source sits at 0 V, and one that its terms do not explain is refused. A pfet's n-well source
    sits at the supply, where a source reads in steps of about 2^-58 A (README, section Leakage by mechanism), so one
    past the limit is named in well_misses, by device. The split is held against the rail reading, which is read at
    0 V, within the readings' own share of the cells study, because the terms come from the op's last iterate.
    """
    reading = leakage(stack, values)
    voltages = dict(zip(["supply", *(f"n{k}" for k in range(1, stack.depth)), "rail"], levels(stack, supply, values)))
    devices = terminals(stack)
    bulk_level = 0.0 if stack.flavour.polarity == "n" else supply
    for k, device in enumerate(devices, 1):
        bias = max(abs(voltages[device.drain] - bulk_level), abs(voltages[device.source] - bulk_level))
        if bias < min_step:
            continue
        try:
            mechanism.check_bulk(values[body_quantity(stack, k)], [terms[f"m{k}"]], reading, floor, f"{what}, device {k}")
        except mechanism.MechanismError as error:
            if stack.flavour.polarity == "n":
                raise
            well_misses[k] = error.detail
    totals, crossing = mechanism.split(devices, terms, voltages, "supply")
    mechanism.check_sum(totals, rail_reading(stack, values), floor, what, states.READING_SHARE)
    vds = {device.name: voltages[device.drain] - voltages[device.source] for device in devices}
    verdict = results.BELOW if abs(reading) < floor else results.RESOLVED
    judged = mechanism.judge(totals, reading, verdict, [vds[name] for name in crossing], floor, min_step)
    return totals, judged, vds


def analyse(config, planned, outcomes):
    """The long table of every stack and vector, the node order of every all-off stack deeper than one, and the
    terms of every device of the all-off stacks.

    An op that converged at no retry gives no values, and no ratio is formed from it; orders.attrs["failed_ops"]
    maps its (subject, vector, section, supply, temp) to its failure, and orders.attrs["devices"] holds the terms.
    A gate term that is not 0, an nfet bulk source that its device's terms do not explain, or a split that misses
    its rail reading fails the study; an n-well source past its limit is a named miss (split_stack), which
    orders.attrs["well_misses"] holds.
    """
    limits = configmod.tolerances()["node_order"]
    floor, min_step = limits["min_current_a"], limits["min_step_v"]
    rows, orders, devices, problems, failed_ops, well_misses = [], [], [], [], {}, {}
    for (section, _name, instances, deck), outcome in zip(planned, outcomes):
        # Check the gate terms of the flavour's single device, once per section
        try:
            mechanism.deck_gate(deck, outcome, 1)
        except mechanism.MechanismError as error:
            problems.append(str(error))

        for index, (temp, supply) in enumerate(config.stack_points()):
            def add(subject, vector, quantity, number, resolved=results.UNJUDGED):
                rows.append(results.row(STUDY, subject, vector, section, supply, temp, quantity, number, resolved))

            at = f"{section}, {supply:g} V, {temp:g} C"
            measured, currents, resolutions = {}, {}, {}
            for instance in instances:
                stack, vector = instance.stack, instance.vector

                # Leave out an op that no retry solved
                block = f"p{index}_{instance.label}"
                if block in outcome.failed:
                    failed_ops[stack.subject, vector, section, float(supply), float(temp)] = outcome.failed[block][0]
                    continue

                values = {quantity: outcome.values[f"{instance.label}_{quantity}_p{index}"] for quantity in instance.probes}
                judged = resolution(stack, supply, values, floor, min_step)
                for quantity, value in values.items():
                    add(stack.subject, vector, quantity, value,
                        judged[quantity].verdict if quantity in judged else results.UNJUDGED)
                # Record an all-on stack's supply current as its on current: it conducts, so it has no leakage or Xs
                current = leakage(stack, values)
                if stack.on_count(vector) == stack.depth:
                    add(stack.subject, vector, "i_on_a", current)
                    continue
                add(stack.subject, vector, "i_leak_a", current)
                measured[stack, vector] = values
                resolutions[stack, vector] = judged
                currents.setdefault(stack, {})[vector] = current

                # Split the all-off stack by mechanism
                if not instance.terms:
                    continue
                what = f"{stack.subject} vector {vector} at {at}"
                try:
                    printed = {key: outcome.values[f"{instance.label}_{key}_p{index}"] for key in instance.terms
                               if f"{instance.label}_{key}_p{index}" in outcome.values}
                    terms = {f"m{k}": mechanism.device_terms(printed, f"m{k}", what) for k in range(1, stack.depth + 1)}
                    found = {}
                    totals, split_judged, vds = split_stack(stack, supply, values, terms, floor, min_step, what, found)
                    for k, text in found.items():
                        well_misses[f"miss:stack-well:{stack.subject}/{vector}:{point_name(section, supply, temp)}:m{k}"] = text
                except mechanism.MechanismError as error:
                    problems.append(str(error))
                    continue
                for quantity in mechanism.SPLIT:
                    add(stack.subject, vector, quantity, totals[quantity], split_judged[quantity])
                for k in range(1, stack.depth + 1):
                    devices.append({"subject": stack.subject, "vector": vector, "section": section,
                                    "supply_v": float(supply), "temp_c": float(temp), "device": k,
                                    "flavour": stack.flavour.name, "vds_v": vds[f"m{k}"], **terms[f"m{k}"]})

            for stack, by_vector in currents.items():
                # Judge the node order of an all-off stack
                if stack.depth > 1 and stack.off_vector in by_vector:
                    values = measured[stack, stack.off_vector]
                    nodes = [values[f"v_node{k}_v"] for k in range(1, stack.depth)]
                    order = node_order(supply, nodes, channel(values), min_step, floor)
                    orders.append({"subject": stack.subject, "flavour": stack.flavour.name, "depth": stack.depth,
                                   "section": section, "supply_v": float(supply), "temp_c": float(temp),
                                   "verdict": order.verdict, "i_channel_a": order.current,
                                   "least_step_v": order.least_step,
                                   "steps_v": " ".join(f"{step:.6g}" for step in order.steps), "reason": order.reason})

                # Form no ratio of a flavour whose single device has no value here
                single_stack = Stack(stack.flavour, 1)
                single = currents.get(single_stack, {}).get(single_stack.off_vector)
                if single is None:
                    continue
                # Form no ratio from a supply current under the resolution floor, as a cold pfet_g5v0d10v5 draws
                # a few aA of either sign at -40 C
                formed = {vector: current for vector, current in by_vector.items() if abs(current) >= floor}
                if abs(single) < floor:
                    formed = {}
                try:
                    xs = stacking(stack.depth, single, formed) if formed else {}
                except ValueError as error:
                    problems.append(f"{stack.subject} at {at}: {error}")
                    continue
                for vector in stack.leaking():
                    if vector in xs:
                        add(stack.subject, vector, "xs", xs[vector])
                    elif vector in by_vector:
                        add(stack.subject, vector, "xs", math.nan, results.BELOW)
                if stack.off_vector not in by_vector:
                    continue
                if stack.off_vector not in formed:
                    add(stack.subject, stack.off_vector, "s_n", math.nan, results.BELOW)
                    add(stack.subject, stack.off_vector, "s_n_channel", math.nan, results.BELOW)
                    continue

                values = measured[stack, stack.off_vector]
                single_values = measured[single_stack, single_stack.off_vector]
                try:
                    factor = s_n(single, by_vector[stack.off_vector])
                    channel_s_n, channel_resolved = channel_factor(
                        channel(single_values), resolutions[single_stack, single_stack.off_vector]["i_source_a"],
                        channel(values), resolutions[stack, stack.off_vector]["i_source_a"])
                except ValueError as error:
                    problems.append(f"{stack.subject} at {at}: {error}")
                    continue
                add(stack.subject, stack.off_vector, "s_n", factor)
                add(stack.subject, stack.off_vector, "s_n_channel", channel_s_n, channel_resolved)
    if problems:
        raise StudyError(f"stacks failed {len(problems)} checks:\n  " + "\n  ".join(problems[:40])
                         + (f"\n  and {len(problems) - 40} more" if len(problems) > 40 else ""))
    orders = pd.DataFrame(orders, columns=ORDER_COLUMNS)
    orders.attrs["failed_ops"] = failed_ops
    orders.attrs["well_misses"] = well_misses
    orders.attrs["options"] = config.options
    orders.attrs["devices"] = pd.DataFrame(devices, columns=MECHANISM_COLUMNS)
    frame = results.table(rows)
    frame.attrs["failed_ops"] = failed_ops
    return frame, orders


def failed_ops(orders):
    """{(subject, vector, section, supply, temp): failure} of every op of the matrix that no retry solved."""
    if "failed_ops" not in orders.attrs:
        raise ValueError("the node order table carries no record of the matrix's failed ops")
    return orders.attrs["failed_ops"]


def table_value(table, stack, vector, section, supply, temp, quantity):
    """One value of the long table by key, refusing a key that is missing."""
    key = (stack.subject, vector, section, supply, temp, quantity)
    if key not in table.index:
        raise ValueError(f"the stacks table lacks {quantity} of {stack.subject} at vector {vector}, {section}, "
                         f"{supply:.2f} V, {temp:g} C")
    return float(table[key])


def stack_values(table, stack, vector, section, supply, temp):
    """The probed values of one stack at one vector and operating point, from the long table."""
    return {quantity: table_value(table, stack, vector, section, supply, temp, quantity)
            for quantity in stack_instance("s0", stack, vector).probes}


def current_paths(frame, config):
    """Supply, channel and body currents of every all-off stack with its S_n, channel S_n and the starved check.

    A stack whose all-off op converged in no retry (frame.attrs["failed_ops"], as analyse leaves it) has no row,
    and one whose single device's op did so has no S_n.
    """
    limits = configmod.tolerances()["node_order"]
    failed = frame.attrs.get("failed_ops", {})
    frame = frame[frame.study == STUDY]
    table = frame.set_index(["subject", "vector", "section", "supply_v", "temp_c", "quantity"])["value"]
    rows = []
    for section in config.sections:
        for temp, supply in config.stack_points():
            for name in config.devices:
                single = Stack(FLAVOURS[name], 1)
                lost = (single.subject, single.off_vector, section, float(supply), float(temp)) in failed
                for depth in config.depths:
                    stack = Stack(FLAVOURS[name], depth)
                    if (stack.subject, stack.off_vector, section, float(supply), float(temp)) in failed:
                        continue
                    values = stack_values(table, stack, stack.off_vector, section, supply, temp)
                    judged = resolution(stack, supply, values, limits["min_current_a"], limits["min_step_v"])["i_source_a"]
                    why = starved(stack, supply, values)
                    key = (table, stack, stack.off_vector, section, supply, temp)
                    factors = (math.nan, math.nan) if lost else (table_value(*key, "s_n"), table_value(*key, "s_n_channel"))
                    rows.append({"subject": stack.subject, "flavour": name, "depth": depth, "section": section,
                                 "supply_v": float(supply), "temp_c": float(temp),
                                 "i_leak_a": table_value(*key, "i_leak_a"), "i_channel_a": channel(values),
                                 "channel": judged.verdict, "i_body_a": values[body_quantity(stack)],
                                 "s_n": factors[0], "s_n_channel": factors[1],
                                 "channel_end_vds_v": channel_end_vds(stack, supply, values), "starved": bool(why),
                                 "reason": "; ".join(filter(None, [judged.reason, why]))})
    return pd.DataFrame(rows, columns=PATH_COLUMNS)


def gated(label, stack, vector):
    """A stack instance fed by a supply source of its own, which gated_control switches on for its op alone."""
    instance = stack_instance(label, stack, vector, supply=f"sup_{label}")
    instance.lines.insert(1, f"v{label}_on sup_{label} 0 dc 0")
    return instance


def gated_control(points, instances, once=()):
    """Control lines that run each stack alone at every point, fed by a supply of its own that is switched on for its
    op and off again, and the blocks of the deck. Each block prints the probes and terms of its instance, and the
    first block also the pairs of once, each key as given."""
    lines, blocks = [], []
    for index, (temp, supply) in enumerate(points):
        lines += [f"* p{index}: {temp:g} C, {supply:g} V", f"option temp={decks.number(temp)}",
                  f"alter vsup dc={decks.number(supply)}"]
        for instance in instances:
            lines.append(f"alter v{instance.label}_on dc={decks.number(supply)}")
            probes = [(f"{instance.label}_{quantity}_p{index}", expression)
                      for quantity, expression in {**instance.probes, **instance.terms}.items()]
            if not blocks:
                probes += list(once)
            printing, printed = decks.block(f"p{index}_{instance.label}", probes)
            lines += printing + [f"alter v{instance.label}_on dc=0"]
            blocks.append(printed)
    return lines, tuple(blocks)


def sample_plan(config):
    """Decks at the convergence sample's tight options, one per section and flavour like the matrix's, holding the
    all-off vector of each of the flavour's stacks, each powered for its own op alone.

    A deck of every stack of a section powered at once fell back to a transient operating point at 25 C at these
    options. One deck per section with each stack powered alone left 11 of its 48 ops at tt and -40 C failing at
    its first retry as well, so the sample takes the matrix's layout.
    """
    fine = dataclasses.replace(config, options=convergence.FINE_OPTIONS)
    planned = []
    for section in config.sections:
        for name in config.devices:
            stacks = [Stack(FLAVOURS[name], depth) for depth in config.depths]
            instances = [gated(f"c{k}", stack, stack.off_vector) for k, stack in enumerate(stacks)]
            planned.append((section, instances, stack_deck(fine, section, f"fine-{name}", instances)))
    return planned


def compare_sample(config, frame, sampled, outcomes, failed=None):
    """The all-off leakage of the main decks against the tight-option sample, point by point.

    A sample op that no retry solved has no fine current and fails; a point whose op failed in the main decks
    (in failed) has no main current and is not judged.
    """
    bound = configmod.tolerances()["convergence"]
    failed = failed or {}
    table = frame.set_index(["subject", "vector", "section", "supply_v", "temp_c", "quantity"])["value"]
    rows = []
    for (section, instances, _), outcome in zip(sampled, outcomes):
        for index, (temp, supply) in enumerate(config.stack_points()):
            for instance in instances:
                subject = instance.stack.subject
                key = (subject, instance.vector, section, supply, temp, "i_leak_a")
                if (subject, instance.vector, section, float(supply), float(temp)) in failed:
                    main = math.nan
                elif key in table.index:
                    main = float(table[key])
                else:
                    raise StudyError(f"the main decks lack {subject} at {section}, {supply:g} V, {temp:g} C")

                # Count an op that converged in no retry as a miss of the sample
                if f"p{index}_{instance.label}" in outcome.failed:
                    fine, verdict = math.nan, FAIL
                else:
                    values = {quantity: outcome.values[f"{instance.label}_{quantity}_p{index}"]
                              for quantity in instance.probes}
                    fine = leakage(instance.stack, values)
                    judged = None if math.isnan(main) else convergence.within(main, fine, bound["relative"],
                                                                             bound["floor_a"])
                    verdict = NOT_JUDGED if judged is None else (PASS if judged else FAIL)
                rows.append({"subject": subject, "section": section, "supply_v": float(supply), "temp_c": float(temp),
                             "main_a": main, "fine_a": fine, "verdict": verdict})
    return pd.DataFrame(rows, columns=SAMPLE_COLUMNS)


def run(config, cache=None):
    """The long table, the node order of every all-off stack and the convergence sample, with every deck's outcome.

    An op that converged in no retry is kept out of the tables and named by misses; the node order table carries
    those ops and the terms of every all-off device in its attrs (see analyse).
    """
    planned = plan(config)
    sampled = sample_plan(config)
    decks = [deck for *_, deck in planned] + [deck for *_, deck in sampled]
    outcomes = pool.run_decks(decks, config.workers, cache, label="stacks", keep_failed_ops=True)
    frame, orders = analyse(config, planned, outcomes[:len(planned)])
    sample = compare_sample(config, frame, sampled, outcomes[len(planned):], failed_ops(orders))
    return frame, orders, sample, outcomes


point_name = convergence.point_name


def misses(orders, sample):
    """{pending key: measured figures} of every op of the matrix that converged in no retry, every failed node
    order and every sample point outside its bound or without convergence."""
    found = dict(orders.attrs["well_misses"])
    last = last_retry(orders.attrs["options"])
    for (subject, vector, section, supply, temp), reason in failed_ops(orders).items():
        found[f"miss:stack-op:{subject}/{vector}:{point_name(section, supply, temp)}"] = (
            f"the op converged in no retry down to {last}: {reason}")
    for _, order in orders[orders.verdict == FAIL].iterrows():
        point = point_name(order.section, order.supply_v, order.temp_c)
        found[f"miss:stack-order:{order.subject}:{point}"] = f"node order fails, {order.reason}; steps {order.steps_v} V"
    for _, row in sample[sample.verdict == FAIL].iterrows():
        point = point_name(row.section, row.supply_v, row.temp_c)
        key = f"miss:stack-convergence:{row.subject}:{point}"
        main = ("no value in the matrix, whose op failed" if math.isnan(row.main_a)
                else f"{row.main_a * 1e15:.5g} fA in the matrix")
        if math.isnan(row.fine_a):
            found[key] = (f"{main}, and alone at {convergence.FINE_OPTIONS} the op converged in no retry down to "
                          f"{convergence.last_retry()}")
            continue
        error = abs(row.main_a - row.fine_a) / abs(row.fine_a)
        found[key] = (f"{main} and {row.fine_a * 1e15:.5g} fA alone at {convergence.FINE_OPTIONS}, "
                      f"{error:.2%} apart")
    return found


def femto(value):
    return f"{value * 1e15:10.4g}"


def all_off_rows(config, lost, row):
    """A report line per all-off stack of every flavour and depth, from row, or 'no op' where its op failed."""
    lines = []
    for name in config.devices:
        for depth in config.depths:
            stack = Stack(FLAVOURS[name], depth)
            if (stack.subject, stack.off_vector) in lost:
                lines.append(f"{stack.subject:20} {'no op':>10}")
                continue
            lines.append(row(stack).rstrip())
    return lines


def factor_text(value, resolved, bound, starving=False):
    """S_n as printed: '*' where it is not below the paper's bound, 's' for a starved stack, 'below' below resolution."""
    if resolved == results.BELOW:
        return f" {'below':>8}  "
    mark = ("*" if not value < bound else "") + ("s" if starving else "")
    return f" {value:8.4f}{mark:<2}"


def report(frame, orders, paths, sample, config):
    """Text report per section, supply and temperature."""
    limits = configmod.tolerances()
    lines = ["Stack matrix: S_n is the all-off current of an n-stack over the single device's, and Xs = n I_1 / I_n",
             "of the all-off vector (the paper's equation 3 with W_tot = n W). The supply current is the current from",
             "the supply-side terminals only: an nfet's top drain, a pfet's top source and n-well. The channel current",
             "is the current at the stack's source end (an nfet's bottom source, a pfet's top source), and S_n of the",
             "channel is the channel current of the all-off stack over the single device's. Currents in fA.",
             "The paper's bounds (section 3.1) stand beside the measured S_n; they are reported, not pass marks.",
             f"A channel or per-device current under the larger of {limits['node_order']['min_current_a']:g} A "
             f"and {RELATIVE_RESOLUTION:g} of the stack's supply current,",
             f"or set by a voltage under {limits['node_order']['min_step_v']:g} V, is below resolution: "
             "its raw value is printed and no ratio is formed from it.",
             "An op that converged in no retry gives no values, and no ratio is formed from it (marked 'no op')."]
    failed = failed_ops(orders)
    frame = frame[frame.study == STUDY]
    keys = list(zip(frame.subject, frame.vector, frame.section, frame.supply_v, frame.temp_c, frame.quantity))
    values, resolutions = dict(zip(keys, frame.value)), dict(zip(keys, frame.resolution))
    depths = [depth for depth in config.depths if depth > 1]
    for section in config.sections:
        for temp, supply in config.stack_points():
            lost = {(subject, vector) for subject, vector, *point in failed if tuple(point) == (section, supply, temp)}
            lost_flavours = {subject.split("/")[0] for subject, _ in lost}

            def value(stack, vector, quantity):
                """The value, or None where it is missing because an op of its flavour failed here."""
                key = (stack.subject, vector, section, supply, temp, quantity)
                if key not in values:
                    if stack.flavour.name in lost_flavours:
                        return None
                    raise ValueError(f"the stacks table lacks {quantity} of {stack.subject} at vector {vector}, "
                                     f"{section}, {supply:.2f} V, {temp:g} C")
                return float(values[key])

            def resolved(stack, vector, quantity):
                return resolutions[stack.subject, vector, section, supply, temp, quantity]

            here = paths[(paths.section == section) & (paths.supply_v == supply) & (paths.temp_c == temp)]
            starving = set(here[here.starved.astype(bool)].subject)
            lines += ["", f"== {section}, {supply:.2f} V, {temp:g} C =="]

            # Ops without convergence and what they leave unformed
            if lost:
                lines.append("Ops that converged in no retry, left out of the tables with every ratio that needs them:")
                for subject, vector in sorted(lost):
                    reason = failed[subject, vector, section, supply, temp]
                    depth = int(subject.split("/")[1])
                    stack = Stack(FLAVOURS[subject.split("/")[0]], depth)
                    if depth == 1 and vector == stack.off_vector:
                        unformed = (f"S_n, channel S_n and Xs of every {stack.flavour.name} stack, and its own current "
                                    "paths and split")
                    elif vector == stack.off_vector:
                        unformed = "its S_n, channel S_n, Xs, node order, current paths and split"
                    else:
                        unformed = "its Xs" if stack.on_count(vector) < depth else "its on current"
                    lines.append(f"  {subject} {vector}: {reason}; not formed: {unformed}")
                lines.append("")

            head = f"{'flavour':16} {'I_1':>10}" + "".join(f" {'S_' + str(d):>8}  " for d in depths) \
                + "".join(f" {'chS_' + str(d):>8}  " for d in depths) + "".join(f" {'Xs_' + str(d):>8}" for d in depths)
            lines.append(head.rstrip())
            bounds = "".join(f" {PAPER_TEXT.get(d, '-'):>8}  " for d in depths)
            lines.append((f"{'paper, S below':16} {'':>10}" + bounds + bounds).rstrip())
            for name in config.devices:
                single = Stack(FLAVOURS[name], 1)
                current = value(single, single.off_vector, "i_leak_a")
                text = f"{name:16} " + (f"{'no op':>10}" if current is None else femto(current))
                for quantity in ("s_n", "s_n_channel"):
                    for depth in depths:
                        stack = Stack(FLAVOURS[name], depth)
                        factor = value(stack, stack.off_vector, quantity)
                        text += f" {'no op':>8}  " if factor is None else factor_text(
                            factor, resolved(stack, stack.off_vector, quantity), PAPER_BOUNDS.get(depth, math.inf),
                            quantity == "s_n_channel" and stack.subject in starving)
                for depth in depths:
                    stack = Stack(FLAVOURS[name], depth)
                    xs = value(stack, stack.off_vector, "xs")
                    text += f" {'no op':>8}" if xs is None else f" {xs:8.4g}"
                lines.append(text.rstrip())
            lines.append("* not below the paper's bound   s starved (see below)   below: the channel factor is not formed")

            # Currents of the all-off stacks by path
            depth = max(config.depths)
            lines.append("")
            lines.append("Current paths of the all-off stacks, fA. Body is the nfet bulk into 0 V or the pfet n-well from the")
            lines.append("supply, in all and per device from the supply side; a value marked b is below resolution.")
            lines.append(f"{'all-off stack':20} {'supply':>10} {'channel':>11} {'body':>10}"
                         + "".join(f" {'device ' + str(k):>11}" for k in range(1, depth + 1)))
            def shown(stack, quantity):
                mark = "b" if resolved(stack, stack.off_vector, quantity) == results.BELOW else " "
                return f"{femto(value(stack, stack.off_vector, quantity))}{mark}"

            def path_row(stack):
                return (f"{stack.subject:20} {femto(value(stack, stack.off_vector, 'i_leak_a'))} {shown(stack, 'i_source_a')} "
                        f"{femto(value(stack, stack.off_vector, body_quantity(stack)))}"
                        + "".join(f" {shown(stack, body_quantity(stack, k))}" for k in range(1, stack.depth + 1)))

            lines += all_off_rows(config, lost, path_row)

            # Split of the all-off stacks by mechanism
            lines.append("")
            lines.append("Split of the all-off supply current by mechanism, from BSIM4's terms of each device, fA. The")
            lines.append("channel is the id of the device at the supply; a value marked b is below resolution.")
            lines.append(f"{'all-off stack':20} {'supply':>10}" + "".join(f" {mechanism.NAMES[q]:>11}" for q in mechanism.SPLIT))
            lines += all_off_rows(config, lost, lambda stack: f"{stack.subject:20} "
                                  f"{femto(value(stack, stack.off_vector, 'i_leak_a'))}"
                                  + "".join(f" {shown(stack, quantity)}" for quantity in mechanism.SPLIT))

            # Starved stacks
            lines.append("")
            if starving:
                lines.append(f"Starved stacks: the device at the channel end has under {STARVED_V * 1e6:g} uV across it, "
                             "so its channel S_n measures that voltage, not stacking")
                for _, row in here[here.starved.astype(bool)].iterrows():
                    lines.append(f"  {row.subject:18} {row.reason}")
            else:
                lines.append(f"Starved stacks: none (no device at the channel end has under {STARVED_V * 1e6:g} uV across it)")

            # Node order of the all-off stacks
            at = orders[(orders.section == section) & (orders.supply_v == supply) & (orders.temp_c == temp)]
            lines.append("")
            lines.append(f"Node order of the all-off stacks (steps of at least {limits['node_order']['min_step_v']:g} V "
                         f"and a channel current above {limits['node_order']['min_current_a']:g} A are judged)")
            lines.append(f"{'stack':20} {'verdict':11} {'least step uV':>13} {'channel fA':>10}  steps from the supply side, V")
            for _, order in at.iterrows():
                lines.append(f"{order.subject:20} {order.verdict:11} {order.least_step_v * 1e6:13.4g} {femto(order.i_channel_a)}  {order.steps_v}")
                if order.verdict != PASS:
                    lines.append(f"{'':20} {order.reason}")
            for subject, vector in sorted(lost):
                name, depth = subject.split("/")
                if int(depth) > 1 and vector == Stack(FLAVOURS[name], int(depth)).off_vector:
                    lines.append(f"{subject:20} {'no op':11}")
    bound = limits["convergence"]
    lines += ["", f"Convergence sample: every all-off stack again in one small deck per section at {convergence.FINE_OPTIONS},",
              f"held to {bound['relative']:.1%} where the sample's current is above {bound['floor_a']:g} A",
              f"{'stack':20} {'section':7} {'supply_v':>8} {'temp_c':>6} {'main_fA':>12} {'fine_fA':>12} {'error':>9}  verdict"]
    for _, row in sample.iterrows():
        main = f"{'no op':>12}" if math.isnan(row.main_a) else f"{row.main_a * 1e15:12.5g}"
        if math.isnan(row.fine_a):
            lines.append(f"{row.subject:20} {row.section:7} {row.supply_v:8.2f} {row.temp_c:6g} {main} {'-':>12} {'-':>9}  "
                         f"{row.verdict} (the fine op converged in no retry)")
            continue
        error = abs(row.main_a - row.fine_a) / abs(row.fine_a) if row.fine_a else math.inf
        lines.append(f"{row.subject:20} {row.section:7} {row.supply_v:8.2f} {row.temp_c:6g} {main} "
                     f"{row.fine_a * 1e15:12.5g} {error:9.2e}  {row.verdict}")

    counts = {verdict: int((orders.verdict == verdict).sum()) for verdict in (PASS, FAIL, NOT_JUDGED)}
    lines += ["", f"Node order: {counts[PASS]} pass, {counts[FAIL]} fail, {counts[NOT_JUDGED]} not judged, "
              f"of {len(orders)} all-off stacks"]
    counts = {verdict: int((sample.verdict == verdict).sum()) for verdict in (PASS, FAIL, NOT_JUDGED)}
    lines.append(f"Convergence sample: {counts[PASS]} pass, {counts[FAIL]} fail, {counts[NOT_JUDGED]} not judged, "
                 f"of {len(sample)} points")
    lines.append(f"Ops of the matrix that converged in no retry: {len(failed)}")
    return "\n".join(lines) + "\n"
