import importlib
import math
import numbers
from dataclasses import dataclass, field


class KagenError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    value: float
    name: str


@dataclass
class Cut:
    """a contact or via level: enclosures are (all round, one direction) rule keys;
    array is (count, rule key) of the wider space in an array of more than count rows and columns"""
    layer: str
    top: str
    size: str
    space: str
    below: dict
    above: tuple
    ohms: dict
    array: tuple = ()


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    w_min: Rule
    l_min: Rule
    w_model: tuple
    l_model: tuple
    thick: bool = False
    native: bool = False
    role: str = ""
    markers: tuple = ()


@dataclass
class Kit:
    name: str
    grid: float
    layers: dict
    labels: dict
    rules: dict
    cuts: list
    metals: list
    devices: dict
    route: str
    roles: dict
    aliases: dict
    extra: dict = field(default_factory=dict)

    def rule(self, key):
        conductor, dot, rest = key.partition(".")
        try:
            return self.rules[self.conductor(conductor) + dot + rest]
        except KeyError:
            raise KagenError(f"kit {self.name} has no rule {key!r}") from None

    def value(self, key):
        return self.rule(key).value

    def nm(self, key):
        return to_nm(self.value(key))

    def layer(self, key):
        try:
            return self.layers[self.aliases.get(key, key)]
        except KeyError:
            raise KagenError(f"kit {self.name} has no layer {key!r}") from None

    def role(self, key):
        """the layer that plays a role (pimplant, nimplant, thick), None where the kit needs none"""
        return self.roles.get(key)

    def conductor(self, name):
        """the kit's own name of a conductor, given it or a name that both kits share (m1 to m5, top)"""
        return self.aliases.get(name, name)

    def device(self, name):
        for recipe in self.devices.values():
            if recipe.role and recipe.role == name:
                return recipe
        try:
            return self.devices[name]
        except KeyError:
            known = ", ".join(sorted(self.devices) + sorted(r.role for r in self.devices.values() if r.role))
            raise KagenError(f"device = {name!r} is not a device of kit {self.name} "
                             f"(rule: the kit table lists its devices; known: {known})") from None

    def cut_above(self, conductor):
        conductor = self.conductor(conductor)
        for cut in self.cuts:
            if conductor in cut.below:
                return cut
        raise KagenError(f"kit {self.name} has no cut above {conductor!r}")

    def on_grid(self, parameter, value):
        """value in um, refused when it is off the manufacturing grid"""
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise KagenError(f"{parameter} = {value!r} is not a finite number")
        steps = value / self.grid
        if abs(steps - round(steps)) > 1e-6:
            rule = self.extra.get("grid_rule", "grid")
            raise KagenError(f"{parameter} = {value} um is off the {self.grid} um grid and would round (rule {rule})")
        return to_nm(value)


def to_nm(value):
    return int(round(value * 1000))


def snap_up(value_nm, grid_nm):
    return int(math.ceil(value_nm / grid_nm)) * grid_nm


def snap_down(value_nm, grid_nm):
    return int(math.floor(value_nm / grid_nm)) * grid_nm


def load(name):
    if not isinstance(name, str) or not name.isidentifier():
        raise KagenError(f"kit = {name!r} is not a kit name")
    try:
        module = importlib.import_module(f"kagen.kits.{name}")
    except ModuleNotFoundError:
        raise KagenError(f"kit = {name!r} is not a kit of kagen (rule: kagen.kits holds one module for each kit)") from None
    return module.KIT
