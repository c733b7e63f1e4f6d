import dataclasses
import fnmatch
import math
import re

import numpy as np

PARAMETERS = {"m": "delvto", "r": "resistance", "c": "capacitance"}  # where the kit puts each kind's draw
DUT = "xdut"
# The special devices of the kit's standard cells draw their mismatch into their model cards (toxe,
# vth0, voff) and not into delvto. Their draws can't be put on the nominal netlist, so they are
# counted and left out.
MODEL_MISMATCH = re.compile(r"sky130_fd_pr__special_")
# ngspice garbles a command line of a few thousand characters: a print holds at most this many.
COMMAND_LENGTH = 800


class MismatchError(RuntimeError):
    """A listing, a reading or a draw that can't be used."""


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    paths: tuple  # instance paths below the detector, with * and ? wildcards (xcore.xfs.xm1)


# DEVICE GROUPS
GROUPS = (
    Group("input_pair", ("xcore.xfs.xm1", "xcore.xfs.xm2")),
    Group("latch_pmos", ("xcore.xl.xmp1", "xcore.xl.xmp2")),
    Group("latch_nmos", ("xcore.xl.xmn1", "xcore.xl.xmn2")),
    Group("release", ("xcore.xl.xmr1", "xcore.xl.xmr2")),
    Group("precharge", ("xcore.xfs.xmpc1", "xcore.xfs.xmpc2")),
    Group("tails", ("xcore.xfs.xmt", "xcore.xl.xmtl")),
    Group("neutralisation", ("xcore.xfs.xmn1", "xcore.xfs.xmn2")),
    Group("divider", ("xdiv.xrt*", "xdiv.xrb*")),
    Group("replica", ("xref.xrt*", "xref.xrb*")),
    Group("filter_caps", ("xdiv.xcf", "xref.xcf")),
    Group("trim_units", ("xcore.xtp.*", "xcore.xtn.*")),
    Group("periphery", ("xck.*", "xsr.*", "xtd.*")),
)

# The plan's offset budget, comparator-referred sigma (V), and the groups each line covers.
BUDGET = (
    ("input pair", 3.2e-3, ("input_pair",)),
    ("divider ratio", 1.8e-3, ("divider",)),
    ("latch referred", 1.5e-3, ("latch_pmos", "latch_nmos", "release")),
    ("precharge and integration-node capacitance", 0.8e-3, ("precharge",)),
    ("trim units", 0.3e-3, ("trim_units",)),
)
BUDGET_RSS = 4.1e-3


@dataclasses.dataclass(frozen=True)
class Device:
    name: str  # as ngspice names it: m.xdut.xcore.xfs.xm1.msky130_fd_pr__nfet_01v8
    model: str

    @property
    def kind(self):
        return self.name[0]

    @property
    def parameter(self):
        return PARAMETERS[self.kind]

    @property
    def path(self):
        """The instance path below the detector (xcore.xfs.xm1), or '' for a device of the bench around it.

        The last level is the kit's own element inside the device's subcircuit (msky130_..., rbody,
        rhead, c1), which the path leaves out.
        """
        levels = self.name.split(".")[1:]
        if len(levels) < 3 or levels[0] != DUT:
            return ""
        return ".".join(levels[1:-1])

    @property
    def transferable(self):
        return not (self.kind == "m" and MODEL_MISMATCH.search(self.model))


def listed_devices(lines):
    """The MOS, resistors and capacitors of an expanded listing (ngspice `listing e`), in order."""
    found, seen = [], set()
    for line in lines:
        match = re.match(r"\s*\d+\s*:\s*([mrc]\.\S+)\s+(.*)$", line, re.I)
        if not match:
            continue
        name, rest = match[1].lower(), match[2].split()
        if name in seen:
            continue
        seen.add(name)
        model = rest[4] if name[0] == "m" and len(rest) > 4 else ""
        found.append(Device(name, model.lower()))
    if not any(device.kind == "m" for device in found):
        raise MismatchError("the listing holds no MOS device: not an expanded listing of the detector")
    return found


def parse_prints(lines, names, parameter_of):
    """{name: value} from the lines of ngspice `print @name[parameter] ...`; every name must be there."""
    values = {}
    for line in lines:
        match = re.match(r"\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match[1].lower()] = float(match[3])
            except ValueError:
                raise MismatchError(f"the reading {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MismatchError(f"ngspice printed no {parameter_of(missing[0])} of {missing[0]} ({len(missing)} missing)")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise MismatchError(f"the reading of {bad[0]} is {values[bad[0]]}")
    return {name: values[name] for name in names}


def read_values(session, devices):
    """{device name: value of its mismatch parameter} in the loaded circuit."""
    values = {}
    by_name = {device.name: device for device in devices}
    chunks, chunk = [], []
    for name in by_name:
        if chunk and len(" ".join(chunk + [name])) + 40 * len(chunk) > COMMAND_LENGTH:
            chunks.append(chunk)
            chunk = []
        chunk.append(name)
    chunks.append(chunk)
    for chunk in chunks:
        lines = session.command("print " + " ".join(f"@{name}[{by_name[name].parameter}]" for name in chunk))
        values.update(parse_prints(lines, chunk, lambda name: by_name[name].parameter))
    return values


def alter_commands(devices, values):
    """The alter commands that set each named device's parameter to a value."""
    by_name = {device.name: device for device in devices}
    commands = []
    for name, value in values.items():
        if name not in by_name:
            raise MismatchError(f"no device {name} in the nominal netlist")
        commands.append(f"alter @{name}[{by_name[name].parameter}] = {value!r}")
    return commands


def apply(session, devices, values):
    for command in alter_commands(devices, values):
        session.command(command)


def offset(session, detector, devices, draws, names, nominal, centre, half):
    """Code 0's threshold (V) with the named devices at their drawn values, minus nominal; the devices
    are set back to their nominal values after it, also when the search fails.

    The search starts at nominal + centre +/- half (no narrower than 0.3 mV) and moves outward where it proves wrong.
    """
    missing = [name for name in names if name not in draws.sample]
    if missing:
        raise MismatchError(f"seed {draws.seed}: {missing[0]} has no draw to apply")
    apply(session, devices, {name: draws.sample[name] for name in names})
    try:
        found = detector.threshold(0, nominal + centre, max(half, 0.3e-3))
    finally:
        apply(session, devices, {name: draws.nominal[name] for name in names})
    return found.above - nominal


@dataclasses.dataclass
class Draws:
    """One sample's draws: the nominal and the sample's value of every device whose value the draw moved."""

    seed: int
    nominal: dict
    sample: dict
    untransferred: list  # devices whose draw lives in their model card

    def deviation(self, name):
        return self.sample[name] - self.nominal[name]


def compare(seed, devices, nominal, sample, tolerance=1e-9):
    """Draws of one sample from the nominal and the sample's readings of the same devices.

    A device is drawn where its values differ by more than tolerance (relative, or absolute for a
    value near zero). Every device must have both readings.
    """
    names = [device.name for device in devices]
    for label, values in (("nominal", nominal), ("sample", sample)):
        missing = [name for name in names if name not in values]
        if missing:
            raise MismatchError(f"seed {seed}: the {label} netlist has no reading of {missing[0]} ({len(missing)} missing)")
    drawn = {}
    for device in devices:
        before, after = nominal[device.name], sample[device.name]
        scale = max(abs(before), abs(after))
        floor = 1e-12 if device.kind == "m" else 0.0
        if abs(after - before) > tolerance * scale + floor:
            drawn[device.name] = (before, after)
    untransferred = [device.name for device in devices if not device.transferable]  # drawn in their model cards
    if not drawn:
        raise MismatchError(f"seed {seed}: no device was drawn; the sample's header switches no mismatch on")
    return Draws(seed, {name: pair[0] for name, pair in drawn.items()}, {name: pair[1] for name, pair in drawn.items()},
                 untransferred)


def members(group, devices):
    """The devices of a group (transferable ones), by instance path."""
    return [device for device in devices if device.transferable and device.path
            and any(fnmatch.fnmatchcase(device.path, pattern) for pattern in group.paths)]


def features(group, devices, draws):
    """The group's regressors for one sample: its draws summed per path pattern and device kind (V, ohm, F)."""
    keys, totals = [], {}
    for pattern in group.paths:
        for kind in PARAMETERS:
            keys.append((pattern, kind))
            totals[(pattern, kind)] = 0.0
    for device in members(group, devices):
        if device.name not in draws.nominal:
            continue
        pattern = next(pattern for pattern in group.paths if fnmatch.fnmatchcase(device.path, pattern))
        deviation = draws.deviation(device.name)
        if device.kind != "m":
            deviation /= draws.nominal[device.name]  # relative for resistors and capacitors
        totals[(pattern, device.kind)] += deviation
    return np.array([totals[key] for key in keys])


class Predictor:
    """A group's offset predicted from its draws by a linear fit over the samples measured so far.

    Until the fit has more samples than regressors (plus three), the prediction is zero with the
    prior half-width.
    """

    def __init__(self, prior, least=0.25e-3, spread=4.0):
        self.prior, self.least, self.spread = prior, least, spread
        self.rows, self.offsets = [], []

    def add(self, row, offset):
        self.rows.append(np.asarray(row, dtype=float))
        self.offsets.append(float(offset))

    def _fit(self):
        matrix = np.array(self.rows)
        used = np.any(matrix != 0, axis=0)
        if len(self.rows) < used.sum() + 3:
            return None, None
        coefficients = np.zeros(matrix.shape[1])
        coefficients[used], *_ = np.linalg.lstsq(matrix[:, used], np.array(self.offsets), rcond=None)
        residual = np.array(self.offsets) - matrix @ coefficients
        return coefficients, float(np.sqrt(np.mean(residual ** 2)))

    def predict(self, row):
        """(centre, half-width) of the bracket (V) for a sample with these regressors."""
        coefficients, rms = self._fit()
        if coefficients is None:
            return 0.0, self.prior
        return float(np.asarray(row, dtype=float) @ coefficients), max(self.spread * rms, self.least)


def sigma(values):
    """The sample standard deviation (n - 1) of a list of offsets; at least two are needed."""
    values = np.asarray(list(values), dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError(f"a sigma needs two or more finite offsets, not {values.tolist()}")
    return float(np.std(values, ddof=1))


def ranked(sigmas):
    """[(name, sigma)] from {name: sigma}, largest first; a tie keeps the given order."""
    order = list(sigmas)
    return sorted(sigmas.items(), key=lambda item: (-item[1], order.index(item[0])))


def rss(values):
    return float(math.sqrt(sum(value * value for value in values)))


def budget_lines(sigmas):
    """[(line, budget, measured)] for each budget line: measured is the RSS of its groups' sigmas
    (None when none of them was measured)."""
    lines = []
    for line, budget, groups in BUDGET:
        known = [sigmas[group] for group in groups if group in sigmas]
        lines.append((line, budget, rss(known) if known else None))
    return lines


def consistency(all_groups, sample_itself, limit=0.1e-3):
    """(difference, met): the all-groups threshold on the nominal netlist minus the mismatch netlist's own."""
    for value in (all_groups, sample_itself):
        if value is None or not math.isfinite(value):
            raise MismatchError(f"a consistency check needs two thresholds, not {all_groups!r} and {sample_itself!r}")
    difference = all_groups - sample_itself
    return difference, abs(difference) <= limit
