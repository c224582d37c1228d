"""Process kits: device limits, fit settings and ngspice deck pieces."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KITS = ROOT / "kits"
FIELD = re.compile(r"\{(\w+)\}")


class KitError(Exception):
    """A kit that is unknown or whose files cannot be used."""


def available():
    return sorted(path.parent.name for path in KITS.glob("*/kit.toml"))


def expand(text):
    """Expand $PDK_ROOT, which defaults to /opt/pdk, and other variables."""
    environment = {"PDK_ROOT": "/opt/pdk", **os.environ}
    return re.sub(r"\$(\w+)", lambda match: environment.get(match.group(1), match.group(0)),
                  text)


@dataclass(frozen=True)
class Kit:
    name: str
    settings: dict

    @property
    def folder(self):
        return KITS / self.name

    @property
    def fit_file(self):
        return self.folder / "fit.json"

    def value(self, section, key):
        try:
            return self.settings[section][key] if section else self.settings[key]
        except KeyError:
            where = f"[{section}] {key}" if section else key
            raise KitError(f"{self.folder / 'kit.toml'}: no {where}") from None

    # Device and supply

    @property
    def model(self):
        return self.value(None, "model")

    @property
    def vsupply(self):
        return float(self.value(None, "vsupply"))

    @property
    def length_range(self):
        return tuple(x * 1e-6 for x in self.value("limits", "length_um"))

    @property
    def finger_width_range(self):
        return tuple(x * 1e-6 for x in self.value("limits", "finger_width_um"))

    @property
    def instance_width_max(self):
        return self.value("limits", "instance_width_max_um") * 1e-6

    @property
    def grid(self):
        return self.value("limits", "grid_um") * 1e-6

    @property
    def finger_width(self):
        return self.value("fit", "finger_width_um") * 1e-6

    # Headroom at the fast hot corner

    @property
    def headroom_temperature(self):
        return self.value("headroom", "temperature_c") + 273.15

    @property
    def headroom_vsupply(self):
        return float(self.value("headroom", "vsupply"))

    @property
    def output_fraction(self):
        return self.settings["headroom"].get("output_fraction_of_vdd")

    @property
    def followers(self):
        """Source followers that lift the cascode node, each by about one Vgs."""
        return int(self.settings["headroom"].get("followers", 0))

    @property
    def cascode_width(self):
        return self.value("headroom", "cascode_width_um") * 1e-6

    @property
    def cascode_length(self):
        return self.value("headroom", "cascode_length_um") * 1e-6

    # ngspice

    def environment(self):
        extra = self.settings["spice"].get("environment", {})
        return {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                "OMP_NUM_THREADS": "1", **extra}

    def spiceinit(self):
        """Text of the .spiceinit that each run folder gets."""
        lines = []
        source = self.settings["spice"].get("spiceinit_file")
        if source:
            path = Path(expand(source))
            if not path.is_file():
                raise KitError(f"{self.name}: no {path}")
            lines.append(path.read_text())
        lines.extend(self.value("spice", "spiceinit"))
        return "\n".join(lines) + "\n"

    def include(self, corner):
        library = Path(expand(self.value("spice", "library_file")))
        if not library.is_file():
            raise KitError(f"{self.name}: no model library {library}")
        return self.value("spice", "include").format(library=expand(self.value("spice",
                                                                              "library")),
                                                     corner=corner)

    def instance(self, name, nets, width, length, fingers):
        """An instance line of the device; width is the total of all fingers."""
        width_um, length_um = width * 1e6, length * 1e6
        finger = width_um / fingers
        geometry = {"width_um": f"{width_um:.6g}", "length_um": f"{length_um:.6g}",
                    "fingers": fingers,
                    "ad": f"{(fingers + 1) // 2 * finger * 0.29:.6g}",
                    "as": f"{(fingers + 2) // 2 * finger * 0.29:.6g}",
                    "pd": f"{2 * ((fingers + 1) // 2) * (finger + 0.29):.6g}",
                    "ps": f"{2 * ((fingers + 2) // 2) * (finger + 0.29):.6g}",
                    "nr": f"{0.29 / width_um:.6g}"}
        return f"{name} {' '.join(nets)} " + self.value("spice", "instance").format(**geometry)

    def device(self, path):
        """ngspice's name of the device inside an instance path such as xa.xm1."""
        return self.value("spice", "device").format(instance=path)

    def expression(self, key, path):
        """An op-value expression of the kit, such as the total gate capacitance."""
        device = self.device(path)
        return FIELD.sub(lambda match: f"@{device}[{match.group(1)}]",
                         self.value("spice", key))

    def saved(self, path):
        return [f"@{self.device(path)}[{name}]" for name in self.value("spice", "parameters")]


def load(name):
    if not re.fullmatch(r"[a-z0-9_]+", name or ""):
        raise KitError(f"unknown kit {name!r}; kits: {', '.join(available())}")
    path = KITS / name / "kit.toml"
    if not path.is_file():
        raise KitError(f"unknown kit {name!r}; kits: {', '.join(available())}")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    if settings.get("name") != name:
        raise KitError(f"{path}: name is {settings.get('name')!r}, not {name!r}")
    return Kit(name, settings)
