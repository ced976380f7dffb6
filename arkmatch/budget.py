"""Fixed-pattern-noise budget and prediction of a pixel cell."""

import concurrent.futures
import hashlib
import json
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import floor, kit, waves
from .prediction import positive, read_toml, subcircuit

MOS = re.compile(r"^sky130_fd_pr__([np]fet_\w+)$")
MIM = re.compile(r"^sky130_fd_pr__(cap_mim_m3_1)$")
PHOTODIODE = re.compile(r"^sky130_fd_pr__(diode_pw2nd_05v5)$")
SIZE = re.compile(r"(?i)^(w|l|area|perim)=([-+.\deE]+)$")

# Each difference moves one device by this many of its own sigmas, well above the bench's null-run floor
STEP_SIGMAS = 2.0

# A drawn size may differ from the schematic's by the generators' rounding to the layout grid, in um
TOLERANCE = 0.011

# Runs of one ngspice process. The batches are the same on any machine, so a budget is too.
BATCH = 6

# Coefficients of one device, from mismatch/pelgrom.toml: (key, unit of the key in SI)
COEFFICIENT = {"nfet_g5v0d10v5": ("a_vt_single", 1e-3), "pfet_g5v0d10v5": ("a_vt_single", 1e-3),
               "cap_mim_m3_1": ("a_c_single", 1e-2)}

# Stands for each run's own netlist in a deck written once for all runs
PLACEHOLDER = Path("/@CELL@")

# Finished runs, one file each, reused by any later run of the same texts
MEMO = Path("build/predict/memo")

# The rate benches' stop chain, which sits beside them
STOP_CHAIN = "rate_stop.spice"


class BudgetError(Exception):
    """A budget or prediction that can't be made or read."""


@dataclass(frozen=True)
class Element:
    """One varied device of the extracted cell: a transistor's threshold or a capacitor's value."""

    instance: str
    device: str
    kind: str
    w: float
    l: float
    gate: str = None

    @property
    def parameter(self):
        return f"mm_{self.instance.lower()}"

    @property
    def term(self):
        return "threshold" if self.gate else "slope"


@dataclass
class Share:
    element: Element
    sigma: float
    sensitivity: float

    @property
    def share(self):
        return abs(self.sensitivity * self.sigma)


@dataclass
class Budget:
    cell: str
    corner: str
    shares: list
    photocurrent_sigma: float = 0.0
    photodiode_sigma: float = 0.0
    photodiode_sensitivity: float = 0.0
    f_pred: float = 0.0
    core_seconds: float = 0.0
    runs: int = 0
    reused: int = 0

    def term(self, name):
        return math.sqrt(sum(share.share ** 2 for share in self.shares if share.element.term == name))

    @property
    def fpn_pred(self):
        """Quadrature sum of the terms that the kit's Monte Carlo varies."""
        return math.hypot(self.term("slope"), self.term("threshold"))

    @property
    def linear(self):
        return self.term("slope") + self.term("threshold")

    @property
    def stated(self):
        """The photocurrent and photodiode terms, which the benches can't see."""
        return math.hypot(self.photocurrent_sigma, self.photodiode_sigma * self.photodiode_sensitivity)


def coefficients(path):
    """{kind: single-device coefficient in SI (V um, or a fraction um)} from a coefficient file."""
    table = read_toml(path, BudgetError, "can't read the coefficients")
    found = {}
    for kind, (key, unit) in COEFFICIENT.items():
        value = table.get(kind, {}).get(key) if isinstance(table.get(kind), dict) else None
        if not positive(value):
            raise BudgetError(f"{path}: {kind}.{key}: expected a positive number, got {value!r}")
        found[kind] = value * unit
    return found


def sigma(element, table):
    """Pelgrom sigma of one device: V for a threshold, a fraction for a capacitance."""
    return table[element.kind] / math.sqrt(element.w * element.l)


def instances(text):
    """[(name, nets, model, {size: value})] of the subcircuit instances of a netlist."""
    found = []
    for line in floor.logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        sizes = {match[1].lower(): float(match[2]) for word in words if (match := SIZE.match(word))}
        plain = []
        for word in words[1:]:
            if "=" in word:
                break
            plain.append(word)
        found.append((words[0], [net.lower() for net in plain[:-1]], plain[-1] if plain else "", sizes))
    return found


def signature(nets, model):
    """What ties an extracted device to its schematic one, but for its size: model, gate and the other nets."""
    if MOS.match(model):
        return model, nets[1], frozenset((nets[0], nets[2]))
    return model, frozenset(nets)


def same_size(one, other):
    """Whether two sizes agree within the layout grid, on which the generators round a drawn size."""
    return all(abs(one.get(key, 0) - other.get(key, 0)) <= TOLERANCE for key in ("w", "l"))


def elements(extracted, schematic, cell):
    """The transistors and MiM capacitors of the extracted cell, each named after its schematic device.

    Also returns the photodiode's instance, the junction whose cathode is VM, or None. The dark-current mirror's
    reference junction is of the same kind, and is left out.
    """
    named = {}
    for name, nets, model, sizes in instances(subcircuit(schematic, cell)):
        if MOS.match(model) or MIM.match(model):
            named.setdefault(signature(nets, model), []).append((name[1:].lower(), sizes))
    found, photodiode = [], None
    for name, nets, model, sizes in instances(subcircuit(extracted, cell)):
        if PHOTODIODE.match(model):
            if nets[-1].upper() == "VM":
                if photodiode:
                    raise BudgetError(f"the extracted {cell} has two photodiodes on VM, {photodiode} and {name}")
                photodiode = name
            continue
        kind = MOS.match(model) or MIM.match(model)
        if not kind:
            continue
        if "w" not in sizes or "l" not in sizes:
            raise BudgetError(f"{name}: no w and l on the extracted {model}")
        devices = [device for device, drawn in named.get(signature(nets, model), []) if same_size(sizes, drawn)]
        if len(devices) != 1:
            what = "no" if not devices else f"{len(devices)} ({', '.join(devices)})"
            raise BudgetError(f"{name} ({model} {sizes['w']:g}/{sizes['l']:g} on {' '.join(nets)}): {what} schematic devices match")
        gate = nets[1] if MOS.match(model) else None
        found.append(Element(name, devices[0], kind[1], sizes["w"], sizes["l"], gate))
    if not found:
        raise BudgetError(f"the extracted {cell} has no transistor or MiM capacitor of the kit")
    return found, photodiode


def perturbed(text, cell, varied, photodiode=None):
    """The extracted cell with a parameter on every varied device, all of them in every run.

    A transistor's gate gets a series source that raises the magnitude of its threshold by mm_NAME volts. A MiM
    capacitor's width is stretched so that its capacitance grows by the fraction mm_NAME, and so is the photodiode's
    area and perimeter.
    """
    block = subcircuit(text, cell)
    by_name = {element.instance: element for element in varied}
    lines = []
    for line in floor.logical_lines(block):
        words = line.split()
        element = by_name.get(words[0]) if words else None
        if element and element.gate:
            inner, gate = f"mm_gate_{element.instance.lower()}", words[2]
            sign = "" if element.kind.startswith("pfet") else "-"
            words[2] = inner
            line = " ".join(words) + f"\nV{element.parameter} {inner} {gate} {{{sign}{element.parameter}}}"
        elif element:
            grow = "sw_cap_mim_dw*1e6"
            words = [f"w={{(1+{element.parameter})*({element.w:g}+{grow})-{grow}}}" if word.lower().startswith("w=") else word
                     for word in words]
            line = " ".join(words)
        elif photodiode and words and words[0] == photodiode:
            words = [f"{word.split('=')[0]}={{{word.split('=')[1]}*(1+mm_photodiode)}}"
                     if word.lower().startswith(("area=", "perim=")) else word for word in words]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def period_deck(bench, netlist, corner, runs):
    """The rate bench ended at the second rise of VAP, once for each {parameter: value} of runs, in one ngspice.

    Each run covers one whole period, from the end of the first reset, and writes period_N.txt. alterparam and
    reset give each run its values, which spares the kit's start-up of a process per run. Each run takes the bench's
    own window and its stop chain with one period, so the step limits and tolerances are the bench's.
    """
    text = floor.deck(bench, netlist, corner)
    window = re.search(r"(?m)^\s*set\s+tstop\s*=.*$", text)
    if not window:
        raise BudgetError(f"{bench}: no 'set tstop' line for the stop chain")
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, values in enumerate(runs):
        lines += [f"alterparam {name}={value:.9g}" for name, value in values.items()]
        lines += ["reset", "set periods = 1", window[0].strip(), f".include {STOP_CHAIN}",
                  f"wrdata period_{number}.txt v(vdd) v(xdut.vap)", "destroy all"]
    lines.append(".endc")
    control = floor.written_out("\n".join(lines), Path(bench).parent, bench)
    return re.sub(r"(?ms)^\.control\b.*?^\.endc\b", lambda _: control, text)


def period_rate(path):
    """1 / the time between the first two rises of VAP, from a period run's waveforms."""
    found = waves.load(path, ["v(vdd)", "v(xdut.vap)"])
    rises = [when for when, sense in waves.logic_edges(found, "v(xdut.vap)", waves.supply(found)) if sense > 0]
    if len(rises) < 2:
        raise BudgetError(f"{path}: {len(rises)} rises of VAP, so no period")
    return 1 / (rises[1] - rises[0])


def memo_key(deck_text, netlist_text, periods):
    """SHA-256 of a run's deck, netlist and number of periods.

    The deck still holds the placeholder, and neither text names the project's folder, so every copy of the tree
    gets the same key. The key doesn't cover the kit's model files, which the deck names by path alone, nor ngspice
    or the reading of its waveforms, so a change to any of them needs make clean.
    """
    return hashlib.sha256(json.dumps([deck_text, netlist_text, periods]).encode()).hexdigest()


def recall(path, periods):
    """The rates of a finished run from its memo file; a file that can't be read fails rather than run again."""
    try:
        stored = json.loads(path.read_text())
    except OSError as error:
        raise BudgetError(f"{path}: can't read the stored run ({error.strerror})") from None
    except ValueError as error:
        raise BudgetError(f"{path}: the stored run is not valid JSON: {error}") from None
    if not isinstance(stored, dict):
        raise BudgetError(f"{path}: the stored run is not a JSON object")
    for name in ("rates", "core_seconds"):
        if name not in stored:
            raise BudgetError(f"{path}: the stored run has no field {name}")
    rates, count, seconds = stored["rates"], max(periods, 1), stored["core_seconds"]
    if not isinstance(rates, list) or len(rates) != count or not all(positive(rate) for rate in rates):
        raise BudgetError(f"{path}: rates: expected {count} positive numbers, got {rates!r}")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not 0 <= seconds < math.inf:
        raise BudgetError(f"{path}: core_seconds: expected a number of seconds, got {seconds!r}")
    return rates


def remember(path, rates, seconds):
    """Store a finished run's rates and the processor seconds it took."""
    # Write a temporary file and rename it, so that a prediction running beside this one never reads half a file
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.stem, suffix=".part")
        with os.fdopen(handle, "w") as file:
            json.dump({"rates": rates, "core_seconds": seconds}, file)
        os.replace(temporary, path)
    except OSError as error:
        raise BudgetError(f"{path}: can't store the run ({error.strerror})") from None


def simulate(deck_text, netlist_text, folder, periods=0, memo=MEMO):
    """One ngspice process in its own folder. Returns ([rate in Hz], processor seconds, whether it was reused).

    With periods, the deck is a period deck of that many runs; otherwise it is the rate bench. A run whose texts
    match a finished one in memo is not run again, and costs no processor time.
    """
    # Reuse a finished run of the same texts
    stored = Path(memo) / f"{memo_key(deck_text, netlist_text, periods)}.json"
    if stored.exists():
        return recall(stored, periods), 0.0, True

    folder = kit.run_folder(folder)
    (folder / "cell.spice").write_text(netlist_text)
    (folder / "run.sp").write_text(deck_text.replace(str(PLACEHOLDER), str(folder / "cell.spice")))
    try:
        seconds = floor.ngspice(folder)
        if periods:
            rates = [period_rate(folder / f"period_{number}.txt") for number in range(periods)]
        else:
            rates = [waves.rate(waves.load(folder / "rate.txt", waves.MEASURES["rate"][1]))["rate_hz"]]
    except (floor.FloorError, waves.WaveError) as error:
        raise BudgetError(str(error)) from None
    if not rates[0]:
        raise BudgetError(f"{folder}: the rate bench saw no period")
    remember(stored, rates, seconds)
    return rates, seconds, False


def parameters(values):
    return "".join(f".param {name}={value:.9g}\n" for name, value in values.items())


def budget(cell, bench, extracted, schematic, table, corner, folder, jobs=None,
           photocurrent_sigma=0.0, photodiode_sigma=0.0, only=None, memo=MEMO):
    """The budget of one cell at one corner: every device's share, and f_pred from the rate bench itself.

    only names the devices to move, for a partial budget; the netlist still carries every device's source. memo is
    the folder of finished runs.
    """
    varied, photodiode = elements(extracted, schematic, cell)
    if photodiode_sigma and not photodiode:
        raise BudgetError(f"a photodiode sigma is stated, but the extracted {cell} has no photodiode")
    photodiode = photodiode if photodiode_sigma else None
    sigmas = {element.parameter: sigma(element, table) for element in varied}
    if photodiode:
        sigmas["mm_photodiode"] = photodiode_sigma
    text = perturbed(extracted, cell, varied, photodiode)
    zero = {name: 0.0 for name in sigmas}
    if only is not None:
        varied = [element for element in varied if element.device in only]
        if {element.device for element in varied} != set(only):
            raise BudgetError(f"the extracted {cell} lacks {', '.join(sorted(set(only) - {element.device for element in varied}))}")
        sigmas = {element.parameter: sigmas[element.parameter] for element in varied}

    # Move each parameter two sigmas either way, in batches of runs
    moves = [(f"{name}_{label}", {name: sense * STEP_SIGMAS * size}) for name, size in sigmas.items()
             for sense, label in ((1, "up"), (-1, "down"))]
    workers = jobs or os.cpu_count()
    batches = [moves[start:start + BATCH] for start in range(0, len(moves), BATCH)]

    # Run the bench itself on the plain cell for f_pred first, so that a cell that can't run stops at once
    try:
        found, seconds, hit = simulate(floor.deck(bench, PLACEHOLDER, corner), subcircuit(extracted, cell) + "\n",
                                       Path(folder) / "nominal", memo=memo)
    except (BudgetError, floor.FloorError, kit.KitError) as error:
        raise BudgetError(f"{cell} at {corner}, nominal: {error}") from None
    rates = {"nominal": found[0]}
    reused = 1 if hit else 0

    # Run the batches
    plans = {f"batch{number}": (period_deck(bench, PLACEHOLDER, corner, [zero | values for _, values in batch]),
                                parameters(zero) + text, len(batch)) for number, batch in enumerate(batches)}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {key: pool.submit(simulate, deck_text, netlist, Path(folder) / key, periods, memo)
                   for key, (deck_text, netlist, periods) in plans.items()}
        for key, future in futures.items():
            labels = [label for label, _ in batches[int(key[5:])]]
            try:
                found, spent, hit = future.result()
            except (BudgetError, kit.KitError) as error:
                raise BudgetError(f"{cell} at {corner}, {key} ({', '.join(labels)}): {error}") from None
            seconds += spent
            reused += len(found) if hit else 0
            rates |= dict(zip(labels, found))

    def slope(name):
        return (math.log(rates[f"{name}_up"]) - math.log(rates[f"{name}_down"])) / (2 * STEP_SIGMAS * sigmas[name])

    shares = [Share(element, sigmas[element.parameter], slope(element.parameter)) for element in varied]
    return Budget(cell, corner, shares, photocurrent_sigma, photodiode_sigma,
                  slope("mm_photodiode") if photodiode else 0.0, rates["nominal"], seconds, len(rates), reused)


def alone(text, cell, instance):
    """The cell with one instance wrapped in a subcircuit of its own, where the kit's mismatch is switched on.

    The deck sets mismatch_factor to zero, and the wrapper's own .param, which ngspice resolves first inside it,
    sets it back to one, so that only this instance draws its mismatch.
    """
    block = subcircuit(text, cell)
    lines, wrapper = [], None
    for line in floor.logical_lines(block):
        words = line.split()
        if words and words[0] == instance:
            plain = [index for index, word in enumerate(words) if "=" not in word]
            model = plain[-1]
            nets = words[1:model]
            name = f"mm_alone_{instance.lower()}"
            ports = " ".join(f"p{index}" for index in range(len(nets)))
            wrapper = "\n".join([f".subckt {name} {ports}", ".param mismatch_factor=1",
                                  f"X1 {ports} {' '.join(words[model:])}", f".ends {name}"])
            line = " ".join([words[0], *nets, name])
        lines.append(line)
    if wrapper is None:
        raise BudgetError(f"the extracted {cell} has no instance {instance}")
    return wrapper + "\n" + "\n".join(lines) + "\n"


def sample_alone(bench, text, corner, seeds, folder, jobs=None):
    """Rates of the rate bench over mismatch samples in which only the wrapped instance varies."""
    def one(seed):
        header = kit.header(corner, mismatch=True, seed=seed) + ".param mismatch_factor=0\n"
        deck_text = floor.deck(bench, PLACEHOLDER, corner, header)
        return simulate(deck_text, text, Path(folder) / f"sample_{seed}")[0][0]

    with concurrent.futures.ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        return list(pool.map(one, seeds))


def report(found):
    """The budget as text: every device's share, the two terms, their quadrature sum and the linear sum."""
    lines = [f"budget: {found.cell} at {found.corner}, f_pred {found.f_pred:.6g} Hz",
             f"{'device':8s} {'instance':8s} {'kind':16s} {'w/l (um)':>12s} {'sigma':>10s} {'d ln f/dx':>11s} {'share %':>8s}  term"]
    for share in sorted(found.shares, key=lambda share: -share.share):
        element = share.element
        unit = "mV" if element.gate else "%"
        scale = 1e3 if element.gate else 1e2
        per = "/V" if element.gate else ""
        lines.append(f"{element.device:8s} {element.instance:8s} {element.kind:16s} {element.w:5.3g}/{element.l:<6.3g} "
                     f"{share.sigma * scale:7.3f} {unit:2s} {share.sensitivity:8.4f}{per:3s} {share.share * 100:8.4f}  {element.term}")
    lines += [f"slope term       {found.term('slope') * 100:.4f} %",
              f"threshold term   {found.term('threshold') * 100:.4f} %",
              f"quadrature sum   {found.fpn_pred * 100:.4f} %  (fpn_pred)",
              f"linear sum       {found.linear * 100:.4f} %  (the paper's way, an upper bound)",
              f"stated, apart    {found.stated * 100:.4f} %  (photocurrent {found.photocurrent_sigma * 100:g} %, "
              f"photodiode capacitance {found.photodiode_sigma * 100:g} %; the kit's Monte Carlo varies neither)",
              f"cost             {found.core_seconds:.1f} core-seconds in {found.runs} runs, {found.reused} reused"]
    return "\n".join(lines) + "\n"
