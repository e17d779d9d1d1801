import dataclasses
import math

import numpy
import pytest
from scipy import optimize

from conftest import CASES, ROOT
from reference import solver
from thorn_timer import description, ngspice
from thorn_timer.engine import ekv, equations, or_node

CORNERS = [
    ngspice.Corner("tt_1v2_27", "tt", 1.2, 27),
    ngspice.Corner("ss_1v0_m40", "ss", 1.0, -40),
    ngspice.Corner("ff_1v4_125", "ff", 1.4, 125),
]
DECKS = CASES / "reference"
INSTANCE = "xnode"
INPUT = "@m.xinput.msky130_fd_pr__nfet_01v8_lvt"
DIODE = "@m.xdiode.msky130_fd_pr__nfet_01v8_lvt"
BIAS_A = 1e-6

# TOLERANCES
# The engine's tau is c_diff / (gm_n + gm_p - gds_n - gds_p) of the root's cross-coupled pair alone, with c_diff
# read at 10 MHz. It leaves out the filter pfets, whose gates and sources sit on o1 and o2, every other
# conductance on the latch nodes, and the capacitance of s1 and s2 behind the degeneration. The reference leaves out the kit's drain and
# source resistances and the 50 ohm body resistors, which ngspice does not report. The figures after each limit
# are what `.venv/bin/python -m pytest tests/test_reference.py -rP` printed: for the tau, on the root's latch with
# its drawn junctions and extracted wiring at the sizes of the sense-amplifier root; for the rest, at commit 534fa27.
TAU_ENGINE = 0.10        # ratios 0.990 to 0.995
TAU_AC = 0.05            # ratios 0.993 to 1.032
TRIP_ENGINE_MV = 5.0     # -3.65 mV to -1.56 mV, where a factor of 2 in current is 20 mV to 32 mV
TRIP_REFERENCE_MV = 0.1  # within 0.0005 mV
STAMP = 0.002            # of the largest entry, within 7.4e-5


def checked(deck, folder):
    """Run a deck; an error that ngspice printed fails it even when it exits with 0."""
    output = ngspice.execute(deck, folder)
    ngspice.check(output)
    return output


@pytest.fixture(scope="module", params=range(3), ids=("tt_1v2_27", "ss_1v0_m40", "ff_1v4_125"))
def latch(request, engine_tree, tmp_path_factory):
    """The root's latch as the engine simulated it, wiring included, and the reference's tau at one corner."""
    corner = engine_tree.corners[request.param]
    folder = tmp_path_factory.mktemp(f"latch_{corner.name}")
    raw = engine_tree.raw[corner.name]
    engine = or_node.derived(raw["tree"], raw["nodes"])

    # the reference runs on the netlist the engine simulated, junctions and extracted wiring included
    subcircuit = solver.read_subcircuit(engine_tree.netlist, "or_root")
    saves = folder / "saves.spice"
    saves.write_text(solver.save_lines(subcircuit, INSTANCE))
    deck = ngspice.bench((DECKS / "or_root_op.sp").read_text(), corner, [engine_tree.netlist, saves])
    checked(deck, folder / "reference")
    vectors = solver.read_raw(folder / "reference" / "or_root_op.raw")
    return engine, subcircuit, vectors, solver.latch_tau_s(subcircuit, INSTANCE, vectors)


@pytest.fixture(scope="module", params=CORNERS, ids=lambda corner: corner.name)
def inverter(request, tmp_path_factory, pdk_root):
    corner = request.param
    folder = tmp_path_factory.mktemp(f"inverter_{corner.name}")
    checked(ngspice.bench((DECKS / "inverter_trip.sp").read_text(), corner), folder)
    return corner, solver.read_raw(folder / "inverter_op.raw"), solver.read_raw(folder / "inverter_sweep.raw")


@pytest.fixture(scope="module")
def device_ac(tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("device_ac")
    text = (DECKS / "device_ac.sp").read_text()
    saves = folder / "saves.spice"
    saves.write_text(solver.save_lines(solver.parse_subcircuit(text, "nfet_under_test"), "xforward")
                     + solver.save_lines(solver.parse_subcircuit(text, "pfet_under_test"), "xreversed"))
    checked(ngspice.bench(text, CORNERS[0], [saves]), folder)
    return folder, text


# DEVICE STAMPS

@pytest.mark.parametrize("kind, instance, prefix, mode", [("nfet", "xforward", "n", 1), ("pfet", "xreversed", "p", -1)],
                         ids=["nfet_forward", "pfet_reversed"])
def test_the_stamps_of_one_device_match_an_ac_run(device_ac, kind, instance, prefix, mode):
    folder, text = device_ac
    circuit = dataclasses.replace(solver.parse_subcircuit(text, f"{kind}_under_test"), ports=())
    op = solver.read_raw(folder / "device_op.raw")
    assert numpy.sign(op.scalar(circuit.devices[0].parameter(instance, "vds"))) == mode
    nodes, conductance, capacitance = solver.nodal_matrices(circuit, instance, op)

    omega = 2 * math.pi * 1e6
    admittance = numpy.zeros((len(nodes), len(nodes)), dtype=complex)
    for column, driven in enumerate(nodes):
        ac = solver.read_raw(folder / f"device_ac_{driven}.raw")
        for row, node in enumerate(nodes):
            admittance[row, column] = -ac.scalar(f"i(v{prefix}{node})")
    conductance_error = numpy.abs(admittance.real - conductance).max() / numpy.abs(conductance).max()
    capacitance_error = numpy.abs(admittance.imag / omega - capacitance).max() / numpy.abs(capacitance).max()
    print(f"stamps against the ac run, of the largest entry: G {conductance_error:.2e}, C {capacitance_error:.2e}")
    assert conductance_error <= STAMP
    assert capacitance_error <= STAMP


# LATCH TAU

def test_the_reference_latch_sits_at_its_metastable_point(latch):
    _, _, vectors, _ = latch
    assert vectors.scalar(f"v({INSTANCE}.o1)") == pytest.approx(vectors.scalar(f"v({INSTANCE}.o2)"), abs=1e-6)


def test_the_engine_tau_matches_the_reference(latch):
    engine, _, _, tau = latch
    print(f"engine tau {engine['tau_equation_ns']:.4f} ns, reference {tau * 1e9:.4f} ns, "
          f"ratio {engine['tau_equation_ns'] / (tau * 1e9):.4f}")
    assert engine["tau_equation_ns"] == pytest.approx(tau * 1e9, rel=TAU_ENGINE)


def test_the_simulated_tau_matches_the_reference(latch):
    engine, _, _, tau = latch
    print(f"simulated tau {engine['tau_ns']:.4f} ns, reference {tau * 1e9:.4f} ns, ratio {engine['tau_ns'] / (tau * 1e9):.4f}")
    assert engine["tau_ns"] == pytest.approx(tau * 1e9, rel=TAU_AC)


def test_the_engine_netlist_is_the_schematic_with_junctions_and_wiring(latch):
    _, subcircuit, _, _ = latch
    schematic = solver.read_subcircuit(ROOT / "build" / "spice" / "or_root.spice", "or_root")

    def drawn(device):
        return (device.name, device.drain, device.gate, device.source, device.bulk, device.model,
                device.settings["w"], device.settings["l"])

    assert subcircuit.ports == schematic.ports
    assert [drawn(device) for device in subcircuit.devices] == [drawn(device) for device in schematic.devices]
    assert all(device.settings.get("ad", 0) > 0 for device in subcircuit.devices)
    assert {"o1", "o2", "g1", "g2"} <= {capacitor.one for capacitor in subcircuit.capacitors}


# TRIP POINT

def reference_trip_v(sweep):
    return solver.trip_point_v(sweep["v(in)"], sweep[f"{INPUT}[id]"], sweep[f"{INPUT}[gm]"], BIAS_A)


def engine_trip_v(corner, sweep):
    return ekv.fit(sweep["v(in)"], sweep[f"{INPUT}[id]"], corner.temp).trip_point_v(BIAS_A)


def test_the_diode_connected_device_carries_the_bias(inverter):
    _, op, _ = inverter
    assert op.scalar(f"{DIODE}[id]") == pytest.approx(BIAS_A, rel=1e-3)


def test_the_reference_trip_point_is_the_diode_voltage(inverter):
    _, op, sweep = inverter
    print(f"reference less diode: {(reference_trip_v(sweep) - op.scalar('v(trip)')) * 1e3:+.4f} mV")
    assert reference_trip_v(sweep) * 1e3 == pytest.approx(op.scalar("v(trip)") * 1e3, abs=TRIP_REFERENCE_MV)


def test_the_engine_trip_point_matches_the_reference(inverter):
    corner, _, sweep = inverter
    print(f"engine less reference: {(engine_trip_v(corner, sweep) - reference_trip_v(sweep)) * 1e3:+.3f} mV")
    assert engine_trip_v(corner, sweep) * 1e3 == pytest.approx(reference_trip_v(sweep) * 1e3, abs=TRIP_ENGINE_MV)


def test_the_engine_trip_point_matches_the_diode_voltage(inverter):
    corner, op, sweep = inverter
    print(f"engine less diode: {(engine_trip_v(corner, sweep) - op.scalar('v(trip)')) * 1e3:+.3f} mV")
    assert engine_trip_v(corner, sweep) * 1e3 == pytest.approx(op.scalar("v(trip)") * 1e3, abs=TRIP_ENGINE_MV)


def test_the_fit_recovers_an_ekv_characteristic():
    gate_v = numpy.arange(0.0, 1.2, 0.01)
    drain_a = [equations.ekv_current_a(gate, 0.45, 1.4, 2.5e-6, 27) for gate in gate_v]
    fit = ekv.fit(gate_v, drain_a, 27)
    assert (fit.threshold_v, fit.slope_factor, fit.specific_a) == pytest.approx((0.45, 1.4, 2.5e-6), rel=1e-6)
    trip_v = optimize.brentq(lambda gate: equations.ekv_current_a(gate, 0.45, 1.4, 2.5e-6, 27) - BIAS_A, 0.0, 1.2,
                             xtol=1e-12)
    assert fit.trip_point_v(BIAS_A) == pytest.approx(trip_v, abs=1e-9)


# READING

RAW = """Title: two points
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(@m.x1.msky130_fd_pr__nfet_01v8_lvt[id])\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e-12
 1\t5.000000000000000e-03
\t2.000000000000000e-12
"""


def test_a_raw_file_is_read(tmp_path):
    (tmp_path / "sweep.raw").write_text(RAW)
    vectors = solver.read_raw(tmp_path / "sweep.raw")
    assert list(vectors["@m.x1.msky130_fd_pr__nfet_01v8_lvt[id]"]) == [1e-12, 2e-12]


def test_a_missing_raw_file_raises(tmp_path):
    with pytest.raises(solver.SolverError, match="no raw file"):
        solver.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("text", ["garbled\x00\x7f text\n", RAW.replace("Values:", "Valeurs:"),
                                  RAW[:RAW.rindex("\t2.0")], RAW.replace(" 1\t5.0", " 7\t5.0"),
                                  RAW.replace("2.000000000000000e-12", "2.0e-12x")],
                         ids=["garbled", "no values", "truncated", "misnumbered", "not a number"])
def test_a_damaged_raw_file_raises(tmp_path, text):
    (tmp_path / "damaged.raw").write_text(text)
    with pytest.raises(solver.SolverError):
        solver.read_raw(tmp_path / "damaged.raw")


def test_a_missing_vector_raises(tmp_path):
    (tmp_path / "sweep.raw").write_text(RAW)
    with pytest.raises(solver.SolverError, match="no vector"):
        solver.read_raw(tmp_path / "sweep.raw")["@m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]"]


def test_an_unparsed_netlist_line_raises():
    text = ".subckt cell a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\nR1 a vss 1k\n.ends cell\n"
    with pytest.raises(solver.SolverError, match="unparsed line"):
        solver.parse_subcircuit(text, "cell")


@pytest.mark.parametrize("value", ["2.5f", "2.5e-15", "0.0025p"])
def test_a_wiring_capacitor_is_read_in_farads(value):
    text = f".subckt cell a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\ncw_a a vss {value}\n.ends cell\n"
    capacitor = solver.parse_subcircuit(text, "cell").capacitors[0]
    assert (capacitor.one, capacitor.other) == ("a", "vss")
    assert capacitor.farads == pytest.approx(2.5e-15)


def test_a_garbled_capacitor_raises():
    text = ".subckt cell a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\ncw_a a vss two\n.ends cell\n"
    with pytest.raises(solver.SolverError, match="unparsed capacitor"):
        solver.parse_subcircuit(text, "cell")


# EIGENVALUES

@pytest.mark.parametrize("matrix", [[[2e9, 1e9], [0.0, 5e9]], [[5e9, 1e9], [0.0, 2e9]]], ids=["rising", "falling"])
def test_the_picker_takes_the_faster_regenerative_mode(matrix):
    assert solver.regenerative_rate(numpy.array(matrix)) == pytest.approx(5e9)


@pytest.mark.parametrize("matrix", [[[-1e9, 0.0], [0.0, -3e9]], [[1e9, -3e9], [3e9, 1e9]]], ids=["decaying", "ringing"])
def test_the_picker_raises_without_a_positive_real_eigenvalue(matrix):
    with pytest.raises(solver.SolverError, match="no positive real eigenvalue"):
        solver.regenerative_rate(numpy.array(matrix))


# REFUSALS

SWEEP_V = numpy.arange(0.0, 0.45, 0.05)
SWEEP_A = 1e-9 * numpy.exp(SWEEP_V / 0.04)   # crosses BIAS_A once, at 0.04 V x ln(1000)
SWEEP_S = SWEEP_A / 0.04


def test_an_exponential_sweep_gives_its_exact_trip_point():
    assert solver.trip_point_v(SWEEP_V, SWEEP_A, SWEEP_S, BIAS_A) == pytest.approx(0.04 * math.log(1000), abs=1e-9)


def test_a_bias_on_the_last_point_is_its_gate_voltage():
    assert solver.trip_point_v(SWEEP_V, SWEEP_A, SWEEP_S, SWEEP_A[-1]) == pytest.approx(SWEEP_V[-1], abs=1e-9)


def dipped(values, at):
    """The sweep's currents with the point at the given index pulled well under the bias."""
    values = values.copy()
    values[at] = 1e-9
    return values


@pytest.mark.parametrize("gate_v, drain_a, transconductance_s, bias_a, words", [
    (SWEEP_V[:1], SWEEP_A[:1], SWEEP_S[:1], BIAS_A, "at least two points"),
    (SWEEP_V, SWEEP_A[:-1], SWEEP_S, BIAS_A, "of equal count"),
    (SWEEP_V, SWEEP_A, SWEEP_S, 0.0, "the bias must be positive"),
    (SWEEP_V, SWEEP_A, SWEEP_S, -BIAS_A, "the bias must be positive"),
    (numpy.r_[SWEEP_V[:4], 0.1, SWEEP_V[5:]], SWEEP_A, SWEEP_S, BIAS_A, "the gate voltage rising"),
    (numpy.r_[SWEEP_V[:4], SWEEP_V[3], SWEEP_V[5:]], SWEEP_A, SWEEP_S, BIAS_A, "the gate voltage rising"),
    (SWEEP_V, SWEEP_A, SWEEP_S, 1e-3, "from 0 V to 0.4 V does not cross 0.001 A once"),
    (SWEEP_V, SWEEP_A, SWEEP_S, SWEEP_A[0], "does not cross 1e-09 A once"),
    (SWEEP_V, dipped(SWEEP_A, 7), SWEEP_S, BIAS_A, "does not cross 1e-06 A once"),
    (SWEEP_V, dipped(SWEEP_A, 8), SWEEP_S, BIAS_A, "does not cross 1e-06 A once"),
    (SWEEP_V, numpy.r_[2e-6, SWEEP_A[1:]], SWEEP_S, BIAS_A, "does not cross 1e-06 A once"),
    (SWEEP_V, numpy.r_[SWEEP_A[:5], 0.0, SWEEP_A[6:]], SWEEP_S, BIAS_A, "id or gm is not positive beside 0.25 V"),
    (SWEEP_V, numpy.r_[SWEEP_A[:5], -1e-9, SWEEP_A[6:]], SWEEP_S, BIAS_A, "id or gm is not positive beside 0.25 V"),
    (SWEEP_V, SWEEP_A, numpy.r_[SWEEP_S[:5], 0.0, SWEEP_S[6:]], BIAS_A, "id or gm is not positive beside 0.25 V"),
    (SWEEP_V, SWEEP_A, numpy.r_[SWEEP_S[:6], -1e-6, SWEEP_S[7:]], BIAS_A, "id or gm is not positive beside 0.25 V"),
    (numpy.r_[SWEEP_V[:4], numpy.nan, SWEEP_V[5:]], SWEEP_A, SWEEP_S, BIAS_A, "finite gate voltages"),
    (SWEEP_V, SWEEP_A, SWEEP_S, numpy.nan, "finite gate voltages"),
], ids=["one point", "unequal counts", "zero bias", "negative bias", "falling gate", "repeated gate",
        "bias over the sweep", "bias on the first point", "crossing twice", "falling back under", "starting over",
        "zero id", "negative id", "zero gm", "negative gm", "nan gate", "nan bias"])
def test_a_trip_point_refuses_a_bad_sweep(gate_v, drain_a, transconductance_s, bias_a, words):
    with pytest.raises(solver.SolverError, match=words):
        solver.trip_point_v(gate_v, drain_a, transconductance_s, bias_a)


def test_a_trip_point_refuses_an_interpolation_with_three_roots():
    # A slope of 20 per step at both ends bends ln(id) into an S that passes ln(bias) three times.
    drain_a = BIAS_A * numpy.exp([-0.5, 0.5])
    with pytest.raises(solver.SolverError, match=r"the interpolation beside 0 V gives the roots \[.*,.*,.*\]"):
        solver.trip_point_v([0.0, 0.1], drain_a, 200 * drain_a, BIAS_A)


LATCH = """.subckt latch vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XM2 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends latch
"""


def latch_vectors(subcircuit, junction_f):
    """An operating point of the cross-coupled pair whose only capacitances are the drain junctions given."""
    items = {}
    for device, capbd in zip(subcircuit.devices, junction_f):
        value = dict.fromkeys(solver.PARAMETERS, 0.0) | {"gm": 1e-4, "gds": 1e-5, "vds": 0.6, "capbd": capbd}
        items |= {device.parameter("xlatch", name): numpy.array([value[name]]) for name in solver.PARAMETERS}
    return solver.Vectors("<test>", "op", items)


def test_a_latch_with_capacitance_on_every_node_gives_its_tau():
    subcircuit = solver.parse_subcircuit(LATCH, "latch")
    tau = solver.latch_tau_s(subcircuit, "xlatch", latch_vectors(subcircuit, (2e-15, 2e-15)))
    assert tau == pytest.approx(2e-15 / (1e-4 - 1e-5), rel=1e-9)


def test_a_wiring_capacitor_adds_to_its_node():
    # 1 fF of junction and 1 fF of wiring on each node give the tau of 2 fF
    subcircuit = solver.parse_subcircuit(LATCH.replace(".ends", "cw_a a vss 1f\ncw_b b vss 1f\n.ends"), "latch")
    tau = solver.latch_tau_s(subcircuit, "xlatch", latch_vectors(subcircuit, (1e-15, 1e-15)))
    assert tau == pytest.approx(2e-15 / (1e-4 - 1e-5), rel=1e-9)


def test_a_latch_node_without_capacitance_raises():
    subcircuit = solver.parse_subcircuit(LATCH, "latch")
    with pytest.raises(solver.SolverError, match="singular, a node carries no capacitance"):
        solver.latch_tau_s(subcircuit, "xlatch", latch_vectors(subcircuit, (2e-15, 0.0)))


def spiral(rate, ratio):
    """A 2x2 matrix with the eigenvalues rate +- j y, where y / |lambda| is the given ratio."""
    imaginary = rate * ratio / math.sqrt(1 - ratio ** 2)
    return numpy.array([[rate, -imaginary], [imaginary, rate]])


def test_an_eigenvalue_just_inside_the_tolerance_is_real():
    assert solver.regenerative_rate(spiral(5e9, 0.5 * solver.REAL_TOLERANCE)) == pytest.approx(5e9)


def test_an_eigenvalue_just_past_the_tolerance_is_refused():
    with pytest.raises(solver.SolverError, match="no positive real eigenvalue"):
        solver.regenerative_rate(spiral(5e9, 2 * solver.REAL_TOLERANCE))


def test_a_slower_real_mode_is_taken_past_a_complex_pair():
    matrix = numpy.zeros((3, 3))
    matrix[:2, :2] = spiral(5e9, 2 * solver.REAL_TOLERANCE)
    matrix[2, 2] = 1e9
    assert solver.regenerative_rate(matrix) == pytest.approx(1e9)
