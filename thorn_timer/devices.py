from dataclasses import dataclass, field

from thorn_timer import kit as kits

PREFIX = "sky130_fd_pr__"


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Mosfet:
    w: float
    l: float
    kit: str = "sky130A"
    model = ""
    polarity = ""
    thick = False
    native = False

    def __post_init__(self):
        if self.w <= 0 or self.l <= 0:
            raise SizeError(f"{self.model}: w and l must be positive, got w = {self.w}, l = {self.l}")
        bins = kits.model_bins(self.kit, self.name)
        if not any(b.holds(self.w, self.l) for b in bins):
            l_low, l_high = min(b.l_min for b in bins), max(b.l_max for b in bins)
            w_low = min(b.w_min for b in bins)
            raise SizeError(f"{self.name}: no model bin holds w = {self.w} um, l = {self.l} um "
                            f"(the kit's bins span l = {l_low:g} to {l_high:g} um, w from {w_low:g} um)")

    @property
    def name(self):
        return PREFIX + self.model

    def spice(self, instance, drain, gate, source, bulk):
        return f"X{instance} {drain} {gate} {source} {bulk} {self.name} w={self.w:g} l={self.l:g}"


@dataclass(frozen=True)
class NfetLvt(Mosfet):
    model = "nfet_01v8_lvt"
    polarity = "n"


@dataclass(frozen=True)
class PfetLvt(Mosfet):
    model = "pfet_01v8_lvt"
    polarity = "p"


@dataclass(frozen=True)
class NfetNative(Mosfet):
    model = "nfet_03v3_nvt"
    polarity = "n"
    thick = True
    native = True


@dataclass(frozen=True)
class MimCap:
    w: float
    l: float
    kit: str = "sky130A"
    model = "cap_mim_m3_1"

    def __post_init__(self):
        if self.kit not in kits.SUPPORTED:
            raise kits.KitError(f"unknown kit {self.kit!r}: thorn-timer knows {', '.join(kits.SUPPORTED)}")
        side = kits.drc_value(self.kit, "capm.1")
        for name, value in (("w", self.w), ("l", self.l)):
            if value < side - 1e-9:
                raise SizeError(f"{self.name}: {name} = {value} um is under the kit's least capm side of {side} um")

    @property
    def name(self):
        return PREFIX + self.model

    def spice(self, instance, top, bottom):
        return f"X{instance} {top} {bottom} {self.name} w={self.w:g} l={self.l:g}"


KINDS = {cls.model: cls for cls in (NfetLvt, PfetLvt, NfetNative, MimCap)}


def make(model, w, l, kit="sky130A"):
    if model not in KINDS:
        raise SizeError(f"unknown device {model!r}: thorn-timer draws {', '.join(sorted(KINDS))}")
    return KINDS[model](w=w, l=l, kit=kit)
