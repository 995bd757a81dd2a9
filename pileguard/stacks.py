# Stack matrix: off stacks one to four deep of each device flavour, their stacking factors and node order
import dataclasses
import itertools
import math
from dataclasses import dataclass, field

import pandas as pd

from . import config as configmod
from . import convergence, decks, diffusion, pool, results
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
        # Device k + 1 spans nodes k and k + 1, its drain on the supply side in an nfet stack
        drain, source = (nodes[k], nodes[k + 1]) if flavour.polarity == "n" else (nodes[k + 1], nodes[k])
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


def stack_deck(config, section, part, instances):
    points = config.stack_points()
    control, blocks = decks.control(points, instances)
    text = decks.render(
        "stack_leakage", section=section, model_file=config.model_file, options=config.options,
        legend=decks.legend(points), supply=decks.number(points[0][1]),
        instances="\n".join("\n".join(instance.lines) for instance in instances) + "\n",
        points="\n".join(control))
    return decks.Deck(f"stacks-{section}-{part}", text, decks.block_keys(blocks), config.spiceinit(), blocks)


def plan(config):
    """Stack decks of every section. A flavour's stacks stay in one deck, so that S_n and Xs divide currents
    of one run; decks are filled with whole flavours up to deck.max_devices."""
    check_models(config)
    chunks = [[]]
    used = 0
    for name in config.devices:
        count = devices_of(FLAVOURS[name], config.depths)
        if count > config.max_devices:
            raise ConfigError(f"deck.max_devices = {config.max_devices} is less than the {count} devices of the {name} "
                              f"stacks of depths {', '.join(map(str, config.depths))}", "deck.max_devices")
        if used + count > config.max_devices:
            chunks.append([])
            used = 0
        chunks[-1].append(name)
        used += count

    planned = []
    for section in config.sections:
        for part, names in enumerate(chunks):
            stacks = [Stack(FLAVOURS[name], depth) for name in names for depth in config.depths]
            instances = [stack_instance(f"s{k}", stack, vector)
                         for k, (stack, vector) in enumerate((s, v) for s in stacks for v in s.vectors())]
            planned.append((section, part, instances, stack_deck(config, section, part, instances)))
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


def analyse(config, planned, outcomes):
    """The long table of every stack and vector, and the node order of every all-off stack deeper than one."""
    limits = configmod.tolerances()["node_order"]
    rows, orders, problems = [], [], []
    for (section, _part, instances, _deck), outcome in zip(planned, outcomes):
        for index, (temp, supply) in enumerate(config.stack_points()):
            def add(subject, vector, quantity, number, resolved=results.UNJUDGED):
                rows.append(results.row(STUDY, subject, vector, section, supply, temp, quantity, number, resolved))

            at = f"{section}, {supply:g} V, {temp:g} C"
            measured, currents, resolutions = {}, {}, {}
            for instance in instances:
                values = {quantity: outcome.values[f"{instance.label}_{quantity}_p{index}"] for quantity in instance.probes}
                judged = resolution(instance.stack, supply, values, limits["min_current_a"], limits["min_step_v"])
                for quantity, value in values.items():
                    add(instance.stack.subject, instance.vector, quantity, value,
                        judged[quantity].verdict if quantity in judged else results.UNJUDGED)
                # Record an all-on stack's supply current as its on current: it conducts, so it has no leakage or Xs
                current = leakage(instance.stack, values)
                if instance.stack.on_count(instance.vector) == instance.stack.depth:
                    add(instance.stack.subject, instance.vector, "i_on_a", current)
                    continue
                add(instance.stack.subject, instance.vector, "i_leak_a", current)
                measured[instance.stack, instance.vector] = values
                resolutions[instance.stack, instance.vector] = judged
                currents.setdefault(instance.stack, {})[instance.vector] = current

            for stack, by_vector in currents.items():
                single_stack = Stack(stack.flavour, 1)
                single = currents[single_stack][single_stack.off_vector]
                values = measured[stack, stack.off_vector]
                single_values = measured[single_stack, single_stack.off_vector]
                try:
                    xs = stacking(stack.depth, single, by_vector)
                    factor = s_n(single, by_vector[stack.off_vector])
                    channel_s_n, channel_resolved = channel_factor(
                        channel(single_values), resolutions[single_stack, single_stack.off_vector]["i_source_a"],
                        channel(values), resolutions[stack, stack.off_vector]["i_source_a"])
                except ValueError as error:
                    problems.append(f"{stack.subject} at {at}: {error}")
                    continue
                for vector in stack.leaking():
                    add(stack.subject, vector, "xs", xs[vector])
                add(stack.subject, stack.off_vector, "s_n", factor)
                add(stack.subject, stack.off_vector, "s_n_channel", channel_s_n, channel_resolved)

                if stack.depth > 1:
                    nodes = [values[f"v_node{k}_v"] for k in range(1, stack.depth)]
                    order = node_order(supply, nodes, channel(values), limits["min_step_v"], limits["min_current_a"])
                    orders.append({"subject": stack.subject, "flavour": stack.flavour.name, "depth": stack.depth,
                                   "section": section, "supply_v": float(supply), "temp_c": float(temp),
                                   "verdict": order.verdict, "i_channel_a": order.current,
                                   "least_step_v": order.least_step,
                                   "steps_v": " ".join(f"{step:.6g}" for step in order.steps), "reason": order.reason})
    if problems:
        raise StudyError("stacks failed their checks:\n  " + "\n  ".join(problems))
    return results.table(rows), pd.DataFrame(orders, columns=ORDER_COLUMNS)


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
    """Supply, channel and body currents of every all-off stack with its S_n, channel S_n and the starved check."""
    limits = configmod.tolerances()["node_order"]
    frame = frame[frame.study == STUDY]
    table = frame.set_index(["subject", "vector", "section", "supply_v", "temp_c", "quantity"])["value"]
    rows = []
    for section in config.sections:
        for temp, supply in config.stack_points():
            for name in config.devices:
                for depth in config.depths:
                    stack = Stack(FLAVOURS[name], depth)
                    values = stack_values(table, stack, stack.off_vector, section, supply, temp)
                    judged = resolution(stack, supply, values, limits["min_current_a"], limits["min_step_v"])["i_source_a"]
                    why = starved(stack, supply, values)
                    key = (table, stack, stack.off_vector, section, supply, temp)
                    rows.append({"subject": stack.subject, "flavour": name, "depth": depth, "section": section,
                                 "supply_v": float(supply), "temp_c": float(temp),
                                 "i_leak_a": table_value(*key, "i_leak_a"), "i_channel_a": channel(values),
                                 "channel": judged.verdict, "i_body_a": values[body_quantity(stack)],
                                 "s_n": table_value(*key, "s_n"), "s_n_channel": table_value(*key, "s_n_channel"),
                                 "channel_end_vds_v": channel_end_vds(stack, supply, values), "starved": bool(why),
                                 "reason": "; ".join(filter(None, [judged.reason, why]))})
    return pd.DataFrame(rows, columns=PATH_COLUMNS)


def gated(label, stack, vector):
    """A stack instance fed by a supply source of its own, which gated_control switches on for its op alone."""
    instance = stack_instance(label, stack, vector, supply=f"sup_{label}")
    instance.lines.insert(1, f"v{label}_on sup_{label} 0 dc 0")
    return instance


def gated_control(points, instances):
    """Control lines that run each stack alone at every point, fed by a supply of its own that is switched on for its
    op and off again, and the blocks of the deck."""
    lines, blocks = [], []
    for index, (temp, supply) in enumerate(points):
        lines += [f"* p{index}: {temp:g} C, {supply:g} V", f"option temp={decks.number(temp)}",
                  f"alter vsup dc={decks.number(supply)}"]
        for instance in instances:
            lines.append(f"alter v{instance.label}_on dc={decks.number(supply)}")
            probes = [(f"{instance.label}_{quantity}_p{index}", expression) for quantity, expression in instance.probes.items()]
            printing, printed = decks.block(f"p{index}_{instance.label}", probes)
            lines += printing + [f"alter v{instance.label}_on dc=0"]
            blocks.append(printed)
    return lines, tuple(blocks)


def sample_plan(config):
    """One deck per section at the convergence sample's tight options, holding the all-off vector of every stack.

    Each stack is powered for its own op alone, because at the tight options a deck of every stack powered at once
    fell back to a transient operating point at 25 C once the devices carried their diffusion geometry.
    """
    fine = dataclasses.replace(config, options=convergence.FINE_OPTIONS)
    stacks = [Stack(FLAVOURS[name], depth) for name in config.devices for depth in config.depths]
    points = config.stack_points()
    planned = []
    for section in config.sections:
        instances = [gated(f"c{k}", stack, stack.off_vector) for k, stack in enumerate(stacks)]
        control, blocks = gated_control(points, instances)
        text = decks.render(
            "stack_leakage", section=section, model_file=fine.model_file, options=fine.options,
            legend=decks.legend(points), supply=decks.number(points[0][1]),
            instances="\n".join("\n".join(instance.lines) for instance in instances) + "\n",
            points="\n".join(control))
        deck = decks.Deck(f"stacks-fine-{section}", text, decks.block_keys(blocks), fine.spiceinit(), blocks)
        planned.append((section, instances, deck))
    return planned


def compare_sample(config, frame, sampled, outcomes):
    """The all-off leakage of the main decks against the tight-option sample, point by point."""
    bound = configmod.tolerances()["convergence"]
    table = frame.set_index(["subject", "vector", "section", "supply_v", "temp_c", "quantity"])["value"]
    rows = []
    for (section, instances, _), outcome in zip(sampled, outcomes):
        for index, (temp, supply) in enumerate(config.stack_points()):
            for instance in instances:
                values = {quantity: outcome.values[f"{instance.label}_{quantity}_p{index}"] for quantity in instance.probes}
                key = (instance.stack.subject, instance.vector, section, supply, temp, "i_leak_a")
                if key not in table.index:
                    raise StudyError(f"the main decks lack {instance.stack.subject} at {section}, {supply:g} V, {temp:g} C")
                main, fine = float(table[key]), leakage(instance.stack, values)
                verdict = convergence.within(main, fine, bound["relative"], bound["floor_a"])
                rows.append({"subject": instance.stack.subject, "section": section, "supply_v": float(supply),
                             "temp_c": float(temp), "main_a": main, "fine_a": fine,
                             "verdict": NOT_JUDGED if verdict is None else (PASS if verdict else FAIL)})
    return pd.DataFrame(rows, columns=SAMPLE_COLUMNS)


def run(config, cache=None):
    """The long table, the node order of every all-off stack and the convergence sample, with every deck's outcome."""
    planned = plan(config)
    sampled = sample_plan(config)
    decks = [deck for *_, deck in planned] + [deck for *_, deck in sampled]
    outcomes = pool.run_decks(decks, config.workers, cache, label="stacks")
    frame, orders = analyse(config, planned, outcomes[:len(planned)])
    sample = compare_sample(config, frame, sampled, outcomes[len(planned):])
    return frame, orders, sample, outcomes


point_name = convergence.point_name


def misses(orders, sample):
    """{pending key: measured figures} of every failed node order and every sample point outside its bound."""
    found = {}
    for _, order in orders[orders.verdict == FAIL].iterrows():
        point = point_name(order.section, order.supply_v, order.temp_c)
        found[f"miss:stack-order:{order.subject}:{point}"] = f"node order fails, {order.reason}; steps {order.steps_v} V"
    for _, row in sample[sample.verdict == FAIL].iterrows():
        point = point_name(row.section, row.supply_v, row.temp_c)
        error = abs(row.main_a - row.fine_a) / abs(row.fine_a)
        found[f"miss:stack-convergence:{row.subject}:{point}"] = (
            f"{row.main_a * 1e15:.5g} fA in the matrix and {row.fine_a * 1e15:.5g} fA alone at {convergence.FINE_OPTIONS}, "
            f"{error:.2%} apart")
    return found


def femto(value):
    return f"{value * 1e15:10.4g}"


def factor_text(value, resolved, bound, starving=False):
    """S_n as printed: '*' where it is not below the paper's bound, 's' for a starved stack, 'below' below resolution."""
    if resolved == results.BELOW:
        return f" {'below':>8}  "
    mark = ("*" if not value < bound else "") + ("s" if starving else "")
    return f" {value:8.4f}{mark:<2}"


def report(frame, orders, paths, sample, config):
    """Text report per section, supply and temperature."""
    lines = ["Stack matrix: S_n is the all-off current of an n-stack over the single device's, and Xs = n I_1 / I_n",
             "of the all-off vector (the paper's equation 3 with W_tot = n W). The supply current is the current from",
             "the supply-side terminals only: an nfet's top drain, a pfet's top source and n-well. The channel current",
             "is the current at the stack's source end (an nfet's bottom source, a pfet's top source), and S_n of the",
             "channel is the channel current of the all-off stack over the single device's. Currents in fA.",
             "The paper's bounds (section 3.1) stand beside the measured S_n; they are reported, not pass marks.",
             f"A channel or per-device current under the larger of {configmod.tolerances()['node_order']['min_current_a']:g} A "
             f"and {RELATIVE_RESOLUTION:g} of the stack's supply current,",
             f"or set by a voltage under {configmod.tolerances()['node_order']['min_step_v']:g} V, is below resolution: "
             "its raw value is printed and no ratio is formed from it."]
    limits = configmod.tolerances()
    frame = frame[frame.study == STUDY]
    keys = list(zip(frame.subject, frame.vector, frame.section, frame.supply_v, frame.temp_c, frame.quantity))
    values, resolutions = dict(zip(keys, frame.value)), dict(zip(keys, frame.resolution))
    depths = [depth for depth in config.depths if depth > 1]
    for section in config.sections:
        for temp, supply in config.stack_points():
            def value(stack, vector, quantity):
                return float(values[stack.subject, vector, section, supply, temp, quantity])

            def resolved(stack, vector, quantity):
                return resolutions[stack.subject, vector, section, supply, temp, quantity]

            here = paths[(paths.section == section) & (paths.supply_v == supply) & (paths.temp_c == temp)]
            starving = set(here[here.starved.astype(bool)].subject)
            lines += ["", f"== {section}, {supply:.2f} V, {temp:g} C =="]
            head = f"{'flavour':16} {'I_1':>10}" + "".join(f" {'S_' + str(d):>8}  " for d in depths) \
                + "".join(f" {'chS_' + str(d):>8}  " for d in depths) + "".join(f" {'Xs_' + str(d):>8}" for d in depths)
            lines.append(head.rstrip())
            bounds = "".join(f" {PAPER_TEXT.get(d, '-'):>8}  " for d in depths)
            lines.append((f"{'paper, S below':16} {'':>10}" + bounds + bounds).rstrip())
            for name in config.devices:
                single = Stack(FLAVOURS[name], 1)
                text = f"{name:16} {femto(value(single, single.off_vector, 'i_leak_a'))}"
                for quantity in ("s_n", "s_n_channel"):
                    for depth in depths:
                        stack = Stack(FLAVOURS[name], depth)
                        text += factor_text(value(stack, stack.off_vector, quantity),
                                            resolved(stack, stack.off_vector, quantity),
                                            PAPER_BOUNDS.get(depth, math.inf),
                                            quantity == "s_n_channel" and stack.subject in starving)
                for depth in depths:
                    stack = Stack(FLAVOURS[name], depth)
                    text += f" {value(stack, stack.off_vector, 'xs'):8.4g}"
                lines.append(text.rstrip())
            lines.append("* not below the paper's bound   s starved (see below)   below: the channel factor is not formed")

            # Currents of the all-off stacks by path
            depth = max(config.depths)
            lines.append("")
            lines.append("Current paths of the all-off stacks, fA. Body is the nfet bulk into 0 V or the pfet n-well from the")
            lines.append("supply, in all and per device from the supply side; a value marked b is below resolution.")
            lines.append(f"{'all-off stack':20} {'supply':>10} {'channel':>11} {'body':>10}"
                         + "".join(f" {'device ' + str(k):>11}" for k in range(1, depth + 1)))
            for name in config.devices:
                for depth_here in config.depths:
                    stack = Stack(FLAVOURS[name], depth_here)
                    vector = stack.off_vector

                    def shown(quantity):
                        mark = "b" if resolved(stack, vector, quantity) == results.BELOW else " "
                        return f"{femto(value(stack, vector, quantity))}{mark}"

                    text = (f"{stack.subject:20} {femto(value(stack, vector, 'i_leak_a'))} {shown('i_source_a')} "
                            f"{femto(value(stack, vector, body_quantity(stack)))}")
                    text += "".join(f" {shown(body_quantity(stack, k))}" for k in range(1, depth_here + 1))
                    lines.append(text.rstrip())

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
    bound = limits["convergence"]
    lines += ["", f"Convergence sample: every all-off stack again in one small deck per section at {convergence.FINE_OPTIONS},",
              f"held to {bound['relative']:.1%} where the sample's current is above {bound['floor_a']:g} A",
              f"{'stack':20} {'section':7} {'supply_v':>8} {'temp_c':>6} {'main_fA':>12} {'fine_fA':>12} {'error':>9}  verdict"]
    for _, row in sample.iterrows():
        error = abs(row.main_a - row.fine_a) / abs(row.fine_a) if row.fine_a else math.inf
        lines.append(f"{row.subject:20} {row.section:7} {row.supply_v:8.2f} {row.temp_c:6g} {row.main_a * 1e15:12.5g} "
                     f"{row.fine_a * 1e15:12.5g} {error:9.2e}  {row.verdict}")

    counts = {verdict: int((orders.verdict == verdict).sum()) for verdict in (PASS, FAIL, NOT_JUDGED)}
    lines += ["", f"Node order: {counts[PASS]} pass, {counts[FAIL]} fail, {counts[NOT_JUDGED]} not judged, "
              f"of {len(orders)} all-off stacks"]
    counts = {verdict: int((sample.verdict == verdict).sum()) for verdict in (PASS, FAIL, NOT_JUDGED)}
    lines.append(f"Convergence sample: {counts[PASS]} pass, {counts[FAIL]} fail, {counts[NOT_JUDGED]} not judged, "
                 f"of {len(sample)} points")
    return "\n".join(lines) + "\n"
