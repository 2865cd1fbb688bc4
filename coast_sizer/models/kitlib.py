# ==============================================================================
# kitlib.py  mismatch terms and sheet resistance from the kit
# ==============================================================================
import functools
import math
import re
from dataclasses import dataclass

from coast_sizer import kit
from coast_sizer.design import KIT, DesignError, check_kit

MOS_VALUES = "sg13g2_moshv_mismatch.lib"
MOS_MODELS = "sg13g2_moshv_mod_mismatch.lib"
RESISTORS  = "resistors_mod_mismatch.lib"
RES_CORNER = "cornerRES.lib"
HBT_MODELS = "sg13g2_hbt_mod_mismatch.lib"

MOS_DEVICES  = ("sg13_hv_nmos", "sg13_hv_pmos")
RES_SECTIONS = ("typ", "bcs", "wcs")

# Every draw is switched by the instance's mm_ok, one sigma when it is set.
SWITCH      = "(mm_ok!=1?0:1)"
NAME        = r"([A-Za-z_]\w*)"
AREA_SCALED = re.compile(rf"^{NAME}/sqrt\(m\*l\*w\*1e12\)$")


class KitError(DesignError):
    pass


@dataclass(frozen=True)
class MosMismatch:
    device: str
    vt_v_um: float    # threshold sigma times root area
    beta_um: float    # current factor sigma, a fraction, times root area
    dw_um: float      # width sigma, whatever the size
    dl_um: float      # length sigma, whatever the size

    def vt_sigma_v(self, w_um, l_um, m=1):
        return self.vt_v_um / math.sqrt(m * w_um * l_um)

    def beta_sigma(self, w_um, l_um, m=1):
        return self.beta_um / math.sqrt(m * w_um * l_um)


@dataclass(frozen=True)
class RppdMismatch:
    smm_rsh_pct_um: float   # rsh sigma in % for 1 um2
    smm_w_um: float         # width sigma in um for 1 um of length
    smm_l_um: float         # length sigma in um for 1 um of width
    xw_um: float            # width offset

    def sigma(self, w_um, l_um):
        """Relative sigma of one straight rppd."""
        weff = w_um + self.xw_um
        sheet = self.smm_rsh_pct_um / 100 / math.sqrt(weff * l_um)
        width = self.smm_w_um / math.sqrt(l_um) / weff
        length = self.smm_l_um / math.sqrt(weff) / l_um
        return math.sqrt(sheet**2 + width**2 + length**2)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _text(name, kit_name):
    check_kit(kit_name)
    path = kit.model_folder() / name
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


def _statements(path):
    """Lines with continuations joined and comments dropped."""
    status = path.stat()
    return list(_read_statements(path, status.st_mtime_ns, status.st_size))


# The cell equations ask for these terms at every evaluation, so each file is
# parsed once for as long as it stays unchanged.
@functools.lru_cache(maxsize=64)
def _read_statements(path, modified, size):
    statements = []
    for raw in path.read_text(encoding="latin-1").splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return tuple(statements)


def _block(statements, opener, name, closer, where):
    """Statements between '<opener> <name>' and the next closer."""
    inside, block = False, []
    for statement in statements:
        words = statement.lower().split()
        if not inside and words[:2] == [opener, name.lower()]:
            inside = True
            block.append(statement)
        elif inside and words[:1] == [closer]:
            return block
        elif inside:
            block.append(statement)
    raise KitError(f"{where} holds no complete '{opener} {name}'")


def _assignments(statement):
    pairs = re.findall(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)", statement)
    return [(key.lower(), value.strip("'{}").replace(" ", "")) for key, value in pairs]


def _values(statements, key):
    return {value for statement in statements for name, value in _assignments(statement) if name == key}


def _one(statements, key, where):
    values = _values(statements, key)
    if not values:
        raise KitError(f"{where}: no parameter {key}")
    if len(values) > 1:
        raise KitError(f"{where}: parameter {key} has differing values {sorted(values)}")
    return values.pop()


def _number(text, key, where, positive=True):
    try:
        value = float(text)
    except ValueError:
        raise KitError(f"{where}: {key} is not a number: {text!r}") from None
    if not math.isfinite(value) or (positive and not value > 0):
        raise KitError(f"{where}: {key} is not a usable value: {text!r}")
    return value


def _arguments(expression, function, key, where):
    match = re.fullmatch(rf"{function}\((.*)\)", expression, re.IGNORECASE)
    parts = _split(match.group(1)) if match else []
    if len(parts) != 3:
        raise KitError(f"{where}: {key} is not a {function} draw: {expression!r}")
    if parts[2] != SWITCH:
        raise KitError(f"{where}: the draw of {key} is not switched by mm_ok alone: {parts[2]!r}")
    return parts[:2]


def _split(arguments):
    parts, depth, start = [], 0, 0
    for index, character in enumerate(arguments):
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "," and depth == 0:
            parts.append(arguments[start:index])
            start = index + 1
    parts.append(arguments[start:])
    return parts


def _parameter(statements, name, where):
    """A '.param name = value' of the top level."""
    for statement in statements:
        if statement.lower().startswith(".param"):
            for key, value in _assignments(statement):
                if key == name.lower():
                    return _number(value, name, where)
    raise KitError(f"{where}: no parameter {name}")


# ------------------------------------------------------------------------------
# MOS
# ------------------------------------------------------------------------------
def mos_mismatch(device, kit_name=KIT):
    if device not in MOS_DEVICES:
        raise KitError(f"no mismatch terms for {device}; known are {', '.join(MOS_DEVICES)}")
    where = f"{MOS_MODELS} subcircuit {device}"
    block = _block(_statements(_text(MOS_MODELS, kit_name)), ".subckt", device, ".ends", MOS_MODELS)
    inner = [statement for statement in block if statement.split()[0].lower() == "n" + device]
    if not inner:
        raise KitError(f"{where}: no inner device N{device}")

    # The kit draws delvto and factuo over the root of the area in um2 and
    # w and l by an absolute sigma in metres.
    names = {}
    for key, nominal, scaled in (("delvto", "0", True), ("factuo", "1", True), ("w", "w", False), ("l", "l", False)):
        centre, spread = _arguments(_one(inner, key, where), "agauss", key, where)
        match = AREA_SCALED.match(spread) if scaled else re.fullmatch(NAME, spread)
        if centre != nominal or not match:
            raise KitError(f"{where}: {key} is drawn in a form this tool does not know: agauss({centre},{spread})")
        names[key] = match.group(1)

    values = _statements(_text(MOS_VALUES, kit_name))
    terms = {key: _parameter(values, name, MOS_VALUES) for key, name in names.items()}
    return MosMismatch(device=device, vt_v_um=terms["delvto"], beta_um=terms["factuo"],
                       dw_um=terms["w"] * 1e6, dl_um=terms["l"] * 1e6)


# ------------------------------------------------------------------------------
# rppd
# ------------------------------------------------------------------------------
def rppd_mismatch(kit_name=KIT):
    where = f"{RESISTORS} subcircuit rppd"
    block = _block(_statements(_text(RESISTORS, kit_name)), ".subckt", "rppd", ".ends", RESISTORS)

    # smm terms count only as one sigma when each nsmm draw has unit spread.
    for key in ("nsmm_rsh", "nsmm_w", "nsmm_l"):
        centre, spread = _arguments(_one(block, key, where), "gauss", key, where)
        if _number(centre, key, where) * _number(spread, key, where) != 1:
            raise KitError(f"{where}: {key} is not drawn with unit spread: gauss({centre},{spread})")

    models = [statement for statement in block if statement.lower().split()[:1] == [".model"]]
    if len(models) != 1 or "r3_cmc" not in models[0].lower().split()[:3]:
        raise KitError(f"{where}: no single r3_cmc model")
    model = models[:1]

    return RppdMismatch(
        smm_rsh_pct_um=_number(_one(model, "smm_rsh", where), "smm_rsh", where),
        smm_w_um=_number(_one(model, "smm_w", where), "smm_w", where),
        smm_l_um=_number(_one(model, "smm_l", where), "smm_l", where),
        xw_um=_number(_one(model, "xw", where), "xw", where, positive=False),
    )


def rppd_sheet(section="typ", kit_name=KIT):
    """rppd sheet resistance in ohm per square."""
    if section not in RES_SECTIONS:
        raise KitError(f"no resistor section {section}; known are {', '.join(RES_SECTIONS)}")
    library = f"res_{section}"
    block = _block(_statements(_text(RES_CORNER, kit_name)), ".lib", library, ".endl", RES_CORNER)
    return _parameter(block, "rsh_rppd", f"{RES_CORNER} section {library}")


# ------------------------------------------------------------------------------
# npn13G2
# ------------------------------------------------------------------------------
def hbt_area_sigma(device="npn13G2", kit_name=KIT):
    """Relative sigma of the emitter area of one instance."""
    where = f"{HBT_MODELS} subcircuit {device}"
    block = _block(_statements(_text(HBT_MODELS, kit_name)), ".subckt", device, ".ends", HBT_MODELS)

    transistors = [statement for statement in block if statement[:1].lower() == "q"]
    area = _one(transistors, "area", where)
    if not re.fullmatch(NAME, area):
        raise KitError(f"{where}: the transistor area is not a parameter: {area!r}")
    parameters = [statement for statement in block if statement.lower().startswith(".param")]
    centre, spread = _arguments(_one(parameters, area, where), "agauss", area, where)
    if _number(centre, area, where) != 1:
        raise KitError(f"{where}: {area} is not centred on 1: agauss({centre},{spread})")
    return _number(spread, area, where)


# ------------------------------------------------------------------------------
# rppd temperature terms
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class RppdTemperature:
    tc1: float      # 1/K
    tc2: float      # 1/K^2
    tnom_c: float


def rppd_temperature(kit_name=KIT):
    where = f"{RESISTORS} subcircuit rppd"
    block = _block(_statements(_text(RESISTORS, kit_name)), ".subckt", "rppd", ".ends", RESISTORS)
    models = [statement for statement in block if statement.lower().split()[:1] == [".model"]]
    if len(models) != 1:
        raise KitError(f"{where}: no single model")

    # r3_cmc takes TNOM = 27 C unless the model sets it.
    tnom = _values(models, "tnom")
    return RppdTemperature(
        tc1=_number(_one(models, "tc1", where), "tc1", where, positive=False),
        tc2=_number(_one(models, "tc2", where), "tc2", where, positive=False),
        tnom_c=_number(tnom.pop(), "tnom", where, positive=False) if tnom else 27.0,
    )


# ------------------------------------------------------------------------------
# cap_cmim
# ------------------------------------------------------------------------------
CAP_CORNER = "cornerCAP.lib"
CAP_MODELS = "capacitors_mod_mismatch.lib"


@dataclass(frozen=True)
class Mim:
    area_ff_um2: float      # per um2
    fringe_ff_um: float     # per um of perimeter
    sigma_pct_um: float     # relative sigma in % times root area in um


def _product(text, key, where):
    factors = text.split("*")
    value = 1.0
    for factor in factors:
        value *= _number(factor, key, where)
    return value


def mim(section="typ", kit_name=KIT):
    if section not in RES_SECTIONS:
        raise KitError(f"no capacitor section {section}; known are {', '.join(RES_SECTIONS)}")
    library = f"cap_{section}"
    where = f"{CAP_CORNER} section {library}"
    block = _block(_statements(_text(CAP_CORNER, kit_name)), ".lib", library, ".endl", CAP_CORNER)
    carea = [value for statement in block if statement.lower().startswith(".param")
             for key, value in _assignments(statement) if key == "cap_carea"]
    if len(carea) != 1:
        raise KitError(f"{where}: no single cap_carea")

    models_where = f"{CAP_MODELS} model cmim_core"
    statements = _statements(_text(CAP_MODELS, kit_name))
    core = [statement.replace("(", " ").replace(")", " ") for statement in statements
            if statement.lower().startswith(".model cmim_core")]
    if len(core) != 1:
        raise KitError(f"{models_where}: no single model")
    fringe = _number(_one(core, "cjsw", models_where), "cjsw", models_where)

    # The draw is agauss(1, sigma) scaled by the root of the area in um2.
    cell = _block(statements, ".subckt", "cap_cmim", ".ends", CAP_MODELS)
    centre, spread = _arguments(_one(cell, "cap_carea_mm", f"{CAP_MODELS} cap_cmim"), "agauss",
                                "cap_carea_mm", f"{CAP_MODELS} cap_cmim")
    if _number(centre, "cap_carea_mm", CAP_MODELS) != 1:
        raise KitError(f"{CAP_MODELS} cap_cmim: cap_carea_mm is not centred on 1")
    return Mim(area_ff_um2=_product(carea[0], "cap_carea", where) * 1e15,
               fringe_ff_um=fringe * 1e15,
               sigma_pct_um=_number(spread, "cap_carea_mm", CAP_MODELS) * 100)
