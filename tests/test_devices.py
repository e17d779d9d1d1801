import pytest

from thorn_timer import devices, kit


@pytest.mark.parametrize("cls, w, l", [
    (devices.PfetLvt, 0.42, 0.35),
    (devices.NfetLvt, 0.42, 0.15),
    (devices.NfetNative, 0.42, 0.5),
    (devices.NfetNative, 1.0, 0.908),
    (devices.NfetLvt, 1010.0, 20.2),
])
def test_sizes_at_the_edge_of_the_bins_are_taken(pdk_root, cls, w, l):
    device = cls(w=w, l=l)
    assert device.spice("M1", "d", "g", "s", "b").endswith(f"{device.name} w={w:g} l={l:g}")


@pytest.mark.parametrize("cls, w, l", [
    (devices.PfetLvt, 0.42, 0.349),
    (devices.NfetLvt, 0.42, 0.149),
    (devices.NfetNative, 1.0, 0.499),
    (devices.NfetNative, 1.0, 0.909),
    (devices.PfetLvt, 0.419, 0.35),
    (devices.NfetLvt, 0.419, 0.15),
    (devices.NfetNative, 0.419, 0.5),
    (devices.NfetLvt, 1010.5, 0.15),
    (devices.NfetLvt, 1.0, 20.3),
    (devices.NfetLvt, 0.0, 0.15),
])
def test_sizes_just_past_the_bins_are_refused(pdk_root, cls, w, l):
    with pytest.raises(devices.SizeError, match="no model bin holds|must be positive"):
        cls(w=w, l=l)


def test_the_native_device_range_is_read_from_the_kit(pdk_root):
    bins = kit.model_bins("sky130A", "sky130_fd_pr__nfet_03v3_nvt")
    assert min(b.l_min for b in bins) == pytest.approx(0.5)
    assert max(b.l_max for b in bins) == pytest.approx(0.908)


@pytest.mark.parametrize("w, l", [(0.995, 2.0), (2.0, 0.995)])
def test_a_mim_side_under_the_kit_rule_is_refused(pdk_root, w, l):
    with pytest.raises(devices.SizeError, match="least capm side of 1.0 um"):
        devices.MimCap(w=w, l=l)


def test_a_mim_of_the_least_side_is_taken(pdk_root):
    assert devices.MimCap(w=1.0, l=1.0).spice("C1", "top", "bot").startswith("XC1 top bot sky130_fd_pr__cap_mim_m3_1")


@pytest.mark.parametrize("make", [
    lambda: devices.NfetLvt(w=1.0, l=0.15, kit="nokit"),
    lambda: devices.MimCap(w=2.0, l=2.0, kit="nokit"),
])
def test_an_unknown_kit_is_refused(pdk_root, make):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        make()


def test_an_unknown_model_is_refused(pdk_root):
    with pytest.raises(devices.SizeError, match="unknown device 'nfet_01v8_xyz'"):
        devices.make("nfet_01v8_xyz", 1.0, 0.15)


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    kit.model_bins.cache_clear()
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.model_bins("sky130A", "sky130_fd_pr__pfet_01v8_lvt")
    kit.model_bins.cache_clear()


@pytest.mark.parametrize("text, problem", [
    (".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\n.model p.1 pmos\n+ lmin = 3.5e-7 wmin = 4.2e-7 wmax = 1e-6\n.ends sky130_fd_pr__pfet_01v8_lvt\n", "without lmax"),
    (".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\n.model p.1 pmos\n+ lmin = 3.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-6\n", "has no .ends"),
    (".subckt sky130_fd_pr__pfet_01v8_lvt d g s b\n.ends sky130_fd_pr__pfet_01v8_lvt\n", "no binned .model"),
    ("* empty\n", "has no model"),
])
def test_a_garbled_model_file_fails(tmp_path, monkeypatch, text, problem):
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / "models_fet.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.model_bins.cache_clear()
    with pytest.raises(kit.KitError, match=problem):
        devices.PfetLvt(w=0.5, l=0.5)
    kit.model_bins.cache_clear()
