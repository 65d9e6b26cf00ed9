import math
import re
from dataclasses import dataclass
from pathlib import Path

try:
    from . import lookup
except ImportError:
    import lookup


class CitationError(ValueError):
    pass


# GRAMMAR
NUMBER = r"\d+(?:\.\d+)?"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
AXES = {"vgs": "vgs", "gm/ID": "gm_id"}
GMID_UNITS = {
    "uA/um": ("id_per_w", 1e-6),
    "V": ("vgs", 1.0),
    "1/V": ("gm_id", 1.0),
    "GHz": ("ft_hz", 1e9),
    "fF/um": ("cgg_per_w", 1e-15),
}
LEAKAGE_UNITS = {"pA": 1e-12, "nA": 1e-9, "uA": 1e-6}
EDGES = {None: "tpd_s", "fall": "tphl_s", "rise": "tplh_s"}

FORMS = {
    "gmid": re.compile(
        rf"gmid (?P<corner>\w+) (?P<device>nmos|pmos) L=(?P<length>{NUMBER}) (?P<axis>vgs|gm/ID)=(?P<at>{NUMBER}): "
        rf"(?P<value>{NUMBER}) (?P<unit>uA/um|V|1/V|GHz|fF/um)"),
    "leakage": re.compile(
        rf"leakage (?P<corner>\w+) (?P<device>nmos|pmos) (?P<width>{NUMBER})/(?P<length>{NUMBER}): "
        rf"(?P<value>{NUMBER}) (?P<unit>pA|nA|uA)"),
    "inverter": re.compile(
        rf"inverter (?P<corner>\w+) FO(?P<fanout>{NUMBER})(?: (?P<edge>fall|rise))?: (?P<value>{NUMBER}) (?P<unit>ps)"),
}


@dataclass(frozen=True)
class Citation:
    text: str
    kind: str
    fields: dict

    @property
    def value(self):
        return float(self.fields["value"])

    @property
    def step(self):
        # Half of this is the rounding that the written figure may carry.
        written = self.fields["value"]
        decimals = len(written.partition(".")[2])
        return 10.0 ** -decimals

    @property
    def device(self):
        return DEVICES.get(self.fields.get("device"))

    @property
    def length(self):
        return float(self.fields["length"]) if "length" in self.fields else None


def parse(text):
    text = text.strip()
    kind = text.split(" ", 1)[0]
    if kind not in FORMS:
        raise CitationError(f"[{text}]: unknown table {kind!r}")
    match = FORMS[kind].fullmatch(text)
    if not match:
        raise CitationError(f"[{text}]: does not read as a {kind} citation")
    citation = Citation(text, kind, {name: value for name, value in match.groupdict().items() if value is not None})
    digits = citation.fields["value"].replace(".", "").lstrip("0")
    if len(digits) not in (2, 3):
        raise CitationError(f"[{text}]: give the figure to 2 or 3 significant digits")
    return citation


# TABLE ENTRIES
def load_tables():
    return {kind: lookup.load_committed(kind) for kind in lookup.FILES}


def entry(citation, tables):
    fields = citation.fields
    corner = fields["corner"]
    try:
        if citation.kind == "gmid":
            column, scale = GMID_UNITS[fields["unit"]]
            at = {AXES[fields["axis"]]: float(fields["at"])}
            value = lookup.gmid(tables["gmid"], citation.device, corner, citation.length, column, **at)
            return value / scale
        if citation.kind == "leakage":
            value = lookup.leakage(tables["leakage"], citation.device, corner, float(fields["width"]),
                                   citation.length, "i_drain_a")
            return abs(value) / LEAKAGE_UNITS[fields["unit"]]
        value = lookup.inverter(tables["inverter"], corner, float(fields["fanout"]), EDGES[fields.get("edge")])
        return value / 1e-12
    except lookup.TableError as error:
        raise CitationError(f"[{citation.text}]: no such entry ({error})") from None


def verify(text, tables):
    citation = parse(text)
    found = entry(citation, tables)
    if abs(found - citation.value) > 0.5 * citation.step * (1 + 1e-9):
        raise CitationError(f"[{text}]: the table gives {found:.4g} {citation.fields['unit']}")
    return citation


# CELLS
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    length: float


def read_device(line):
    words = line.split()
    models = [word for word in words if word in DEVICES.values()]
    if not models:
        return None
    settings = dict(word.split("=", 1) for word in words if "=" in word)
    length = settings.get("l", "")
    if not re.fullmatch(rf"{NUMBER}u", length):
        raise CitationError(f"{words[0]}: cannot read its length {length!r}")
    return Device(words[0], models[0], float(length[:-1]))


def bracketed(line):
    texts = re.findall(r"\[([^\[\]]*)\]", line)
    if line.count("[") != len(texts) or line.count("]") != len(texts):
        raise CitationError(f"unmatched bracket in {line.strip()!r}")
    return texts


# A citation belongs to the devices right below its comment block.
def cell_citations(path):
    path = Path(path)
    if not path.is_file():
        raise CitationError(f"{path}: no such cell")
    lines = path.read_text().splitlines()
    found = []
    index = 0
    while index < len(lines):
        if not lines[index].lstrip().startswith("*"):
            index += 1
            continue
        block = []
        while index < len(lines) and lines[index].lstrip().startswith("*"):
            block.append(index)
            index += 1
        devices = []
        while index < len(lines) and lines[index].strip() and lines[index].lstrip()[0] not in "*.":
            devices.append(lines[index])
            index += 1
        for number in block:
            for text in bracketed(lines[number]):
                found.append((number + 1, text, devices))
    return found


def check_cell(path, tables):
    problems = []
    try:
        citations = cell_citations(path)
    except CitationError as error:
        return [f"{Path(path).name}: {error}"]
    for number, text, lines in citations:
        where = f"{Path(path).name}:{number}"
        try:
            citation = verify(text, tables)
            devices = [device for device in map(read_device, lines) if device]
        except CitationError as error:
            problems.append(f"{where}: {error}")
            continue
        if citation.kind == "inverter":
            continue
        if not any(device.model == citation.device and math.isclose(device.length, citation.length)
                   for device in devices):
            problems.append(f"{where}: [{text}]: no {citation.device} at L = {citation.length:g} um below it")
    return problems
