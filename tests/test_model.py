"""Behavioural model tests"""

import re

import numpy as np
import pytest
from scipy import optimize, signal

from lias import kit, measure, model

# Set known parameters
# Boost and clamp are off, so the loop is linear about its operating point. The adaptive bias
# is on, so the gate current also depends on the source-gate and source-drain voltages. The
# output conductance leaves the loop a gain near 100, so that its DC error shows well above 0.1 mV.
# The sink and the lift start well above the operating point, so they barely touch the loop.
PARAMETERS = {
    "ratio": 0.75, "divider_resistance": 2.4e5,
    "transconductance": 10e-6, "output_conductance": 1e-7, "offset": 1e-3,
    "sink_current": 2e-6, "source_current": 2e-6, "second_pole": 2e7,
    "gate_rest": 0.6, "supply_share": 0.05, "fit_supply": 1.7,
    "adaptive_growth": 1.5, "adaptive_span": 4e-3, "input_widening": 0.1,
    "clamp_current": 0.0, "small_boost_current": 0.0, "large_boost_current": 0.0,
    "pass_specific_current": 3.7e-3, "pass_threshold": 0.97, "pass_slope": 2.07,
    "pass_dibl": 0.05, "pass_degradation": 0.88,
    "miller_capacitance": 10e-12, "gate_source_capacitance": 0.3e-12, "gate_drain_capacitance": 0.1e-12,
    "wake_delay": 1e-6, "hold_conductance": 1e-3, "rail_width": 0.05,
    "output_sink_offset": 0.04, "output_sink_transconductance": 30e-3, "output_sink_current": 2e-3,
    "output_sink_knee": 2e-3, "lift_offset": 0.023, "lift_transconductance": 0.12e-3, "lift_current": 4e-6,
    "lift_knee": 1.5e-3,
}
TINY_CONDUCTANCE = 1e-12

# Conditions of the deck
SUPPLY = 1.8
REFERENCE = 0.9
LOAD_CAPACITANCE = 1e-9
LOAD = 1e-3
STEP = 10e-6
STEP_TIME = 2e-6
EDGE = 1e-9
STOP = 60e-6
TEMPERATURE = 27.0
THERMAL = 1.380649e-23 * (TEMPERATURE + 273.15) / 1.602176634e-19

# Set the static sink and lift
# The pass device is all but gone, so the current into VOUT is the divider's and the sink's, and
# the current from VIN is the lift's. A stronger output conductance turns the lift into a gate
# rise of up to 0.4 V, well clear of VIN.
STATIC = dict(PARAMETERS, pass_specific_current=1e-15, output_conductance=1e-5, gate_rest=0.9)
STATIC_SWEEP = (1.1, 1.6, 0.0025)

# Functions that schedule events or delays, which the model must not use
EVENT_FUNCTIONS = ("cross", "above", "timer", "initial_step", "final_step", "last_crossing", "transition",
                   "slew", "absdelay", "idtmod", "idt", "laplace_nd", "laplace_np", "laplace_zd", "laplace_zp",
                   "zi_nd", "zi_np", "zi_zd", "zi_zp", "discontinuity", "bound_step")


# Write the model's equations

def card(name, parameters):
    return f".model {name} lias_model\n" + "\n".join(f"+ {key}={value:.12g}" for key, value in parameters.items())


def softplus(value):
    return np.logaddexp(0.0, value)


def pass_currents(parameters, source_gate, source_drain):
    """Pass device current from VIN to VOUT and its saturated current, as the model's EKV expression."""
    slope = parameters["pass_slope"]
    threshold = parameters["pass_threshold"] - parameters["pass_dibl"] * source_drain
    forward = softplus((source_gate - threshold) / (2 * slope * THERMAL))
    reverse = softplus((source_gate - threshold - slope * source_drain) / (2 * slope * THERMAL))
    degradation = 1 + parameters["pass_degradation"] * forward
    specific = parameters["pass_specific_current"]
    return specific * (forward ** 2 - reverse ** 2) / degradation, specific * forward ** 2 / degradation


def pass_current(parameters, source_gate, source_drain):
    return pass_currents(parameters, source_gate, source_drain)[0]


def bias(enable=SUPPLY):
    return 0.5 * (1 + np.tanh((enable - 0.5 * SUPPLY) / (0.05 * SUPPLY)))


def onset(parameters, prefix, vout):
    """Sink or lift current before the enable and the rail, a softplus onset in FB less VREF limited by tanh."""
    knee, limit = parameters[f"{prefix}_knee"], parameters[f"{prefix}_current"]
    rise = knee * softplus((parameters["ratio"] * vout - REFERENCE - parameters[f"{prefix}_offset"]) / knee)
    return limit * np.tanh(rise * parameters[f"{prefix}_transconductance"] / limit)


def output_sink(parameters, vout, enable=SUPPLY):
    """Current that the sink draws from VOUT to VSS."""
    return bias(enable) * onset(parameters, "output_sink", vout) * np.tanh(vout / parameters["rail_width"])


def lift(parameters, vout, gate, enable=SUPPLY):
    """Current that the lift drives from VIN into the gate."""
    return bias(enable) * onset(parameters, "lift", vout) * np.tanh((SUPPLY - gate) / parameters["rail_width"])


def gate_current(parameters, gate, error, vout, enable=SUPPLY):
    """Current leaving the gate node into the amplifier, its output conductance, the lift and the hold, at rest.

    The lift follows FB itself, not the lagged error, so it enters through VOUT.
    """
    _, saturated = pass_currents(parameters, SUPPLY - gate, SUPPLY - vout)
    growth = 1 + parameters["adaptive_growth"] * np.tanh(saturated / parameters["adaptive_span"])
    gain = parameters["transconductance"] * growth / (1 + parameters["input_widening"] * (growth - 1))
    drive = gain * (error + parameters["offset"])
    limit = growth * (parameters["sink_current"] if drive > 0 else parameters["source_current"])
    pull = limit * np.tanh(drive / limit)
    sinking = 0.5 * (1 + np.tanh(pull / 1e-8))
    amplifier = pull * (sinking * np.tanh(gate / parameters["rail_width"])
                        + (1 - sinking) * np.tanh((SUPPLY - gate) / parameters["rail_width"]))
    rest = parameters["gate_rest"] + parameters["supply_share"] * (SUPPLY - parameters["fit_supply"])
    conductance = parameters["output_conductance"] * growth * (gate - rest)
    hold = (1 - bias(enable)) * parameters["hold_conductance"] * (gate - SUPPLY)
    return bias(enable) * (amplifier + conductance) + hold - lift(parameters, vout, gate, enable)


def operating_point(parameters):
    """Solve the static equations for (VOUT, gate)."""

    def residual(values):
        vout, gate = values
        error = REFERENCE - parameters["ratio"] * vout
        output = (pass_current(parameters, SUPPLY - gate, SUPPLY - vout) - LOAD - vout / parameters["divider_resistance"]
                  - output_sink(parameters, vout))
        return [output * 1e3, gate_current(parameters, gate, error, vout) * 1e6]

    solution = optimize.least_squares(residual, [REFERENCE / parameters["ratio"], 0.8], xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if not solution.success or np.max(np.abs(solution.fun)) > 1e-9:
        raise RuntimeError("the static equations have no solution near the start")
    return tuple(solution.x)


def derivative(function, value, step=1e-6):
    return (function(value + step) - function(value - step)) / (2 * step)


def step_system(parameters, vout, gate):
    """Return the linear state space from load current to VOUT about the operating point."""
    error = REFERENCE - parameters["ratio"] * vout
    miller = parameters["miller_capacitance"] + parameters["gate_drain_capacitance"]
    source = parameters["gate_source_capacitance"]
    lag = 1 / (2 * np.pi * parameters["second_pole"])

    # Differentiate the static currents
    by_gate = derivative(lambda value: gate_current(parameters, value, error, vout), gate)
    by_output = derivative(lambda value: gate_current(parameters, gate, error, value), vout)
    by_error = derivative(lambda value: gate_current(parameters, gate, value, vout), error)
    pass_gm = derivative(lambda value: pass_current(parameters, value, SUPPLY - vout), SUPPLY - gate)
    pass_gds = derivative(lambda value: pass_current(parameters, SUPPLY - gate, value), SUPPLY - vout)
    sink_gds = derivative(lambda value: output_sink(parameters, value), vout)

    # Assemble M s' = A s + B i
    mass = np.array([[source + miller, -miller, 0.0],
                     [-miller, LOAD_CAPACITANCE + miller, 0.0],
                     [0.0, 0.0, lag]])
    drive = np.array([[-by_gate, -by_output, -by_error],
                      [-pass_gm, -(pass_gds + sink_gds + 1 / parameters["divider_resistance"]), 0.0],
                      [0.0, -parameters["ratio"], -1.0]])
    load = np.array([[0.0], [-1.0], [0.0]])
    inverse = np.linalg.inv(mass)
    print(f"linearised: a_g {by_gate:.4g} S, a_v {by_output:.4g} S, a_e {by_error:.4g} S, pass gm {pass_gm * 1e3:.4g} mS, "
          f"pass gds {pass_gds * 1e6:.4g} uS")
    return signal.StateSpace(inverse @ drive, inverse @ load, np.array([[0.0, 1.0, 0.0]]), np.zeros((1, 1)))


# Run the model in ngspice

DECK = """* LIAS model against its closed form
{linear}
{ideal}
VIN VIN 0 {supply}
VREF VREF 0 {reference}

* Finite gain, stepped load
NLINEAR VIN 0 VIN VREF VOUT linear
CL VOUT 0 {capacitance}
ILOAD VOUT 0 PWL(0 {load} {start} {load} {end} {stepped})

* Tiny output conductance, steady load
NIDEAL VIN 0 VIN VREF VOUTIDEAL ideal
CLIDEAL VOUTIDEAL 0 {capacitance}
ILOADIDEAL VOUTIDEAL 0 {load}

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.temp {temperature}

.control
* Find the operating point
op
let vout_op = v(vout)
let gate_op = v(nlinear#gate)
let vout_ideal_op = v(voutideal)
print vout_op gate_op vout_ideal_op
tran 1n {stop} 0 2n
write step.raw v(vout)
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; run make model")
    folder = tmp_path_factory.mktemp("model")
    ideal = dict(PARAMETERS, output_conductance=TINY_CONDUCTANCE)
    deck = DECK.format(linear=card("linear", PARAMETERS), ideal=card("ideal", ideal), supply=SUPPLY,
                       reference=REFERENCE, capacitance=LOAD_CAPACITANCE, load=LOAD, start=STEP_TIME,
                       end=STEP_TIME + EDGE, stepped=LOAD + STEP, temperature=TEMPERATURE, stop=STOP)
    print(f"running the model in ngspice in {folder}")
    log = kit.run(deck, folder, "closed_form", osdi=[model.OSDI])
    return kit.values(log), measure.read_raw(folder / "step.raw")


# Check the static output

def test_operating_point_matches_static_equations(run):
    found, _ = run
    vout, gate = operating_point(PARAMETERS)
    print(f"VOUT {found['vout_op']:.7f} V in ngspice, {vout:.7f} V solved; "
          f"gate {found['gate_op']:.7f} V in ngspice, {gate:.7f} V solved")
    assert abs(found["vout_op"] - vout) < 0.1e-3
    assert abs(found["gate_op"] - gate) < 1e-3

    # Check the finite gain shows
    simple = (REFERENCE + PARAMETERS["offset"]) / PARAMETERS["ratio"]
    print(f"finite gain moves VOUT {(vout - simple) * 1e3:.3f} mV from (VREF + offset) / ratio")
    assert abs(vout - simple) > 1e-3


def test_operating_point_high_gain_limit(run):
    found, _ = run
    simple = (REFERENCE + PARAMETERS["offset"]) / PARAMETERS["ratio"]
    vout, _ = operating_point(dict(PARAMETERS, output_conductance=TINY_CONDUCTANCE))
    print(f"VOUT {found['vout_ideal_op']:.7f} V in ngspice with output conductance {TINY_CONDUCTANCE:g} S, "
          f"(VREF + offset) / ratio {simple:.7f} V, solved {vout:.7f} V")
    assert abs(found["vout_ideal_op"] - simple) < 0.1e-3
    assert abs(found["vout_ideal_op"] - vout) < 0.1e-3


# Check the load step

def test_load_step_matches_linear_response(run):
    """Compare a 10 uA load step in ngspice with the model linearised about its operating point.

    The states are the gate g, VOUT v and the lagged error x, all as deviations. With
    Cm = miller + gate-drain and Cgs the gate-source capacitance, the gate node obeys
        (Cgs + Cm) g' - Cm v' = -a_g g - a_v v - a_e x,
    where a_g, a_v and a_e are the central differences of the gate current by the gate, by VOUT
    and by the error. VOUT enters through the adaptive bias, whose saturated pass current has
    its threshold lowered by the source-drain voltage, and through the lift.
    The output node obeys
        (CL + Cm) v' - Cm g' = -gm_p g - (g_ds + g_s + 1/R) v - i,
    with gm_p and g_ds the central differences of the EKV pass current by the source-gate and
    source-drain voltages, g_s that of the sink by VOUT, R the divider and i the load deviation. The second pole
    lags the error, tau x' = -ratio v - x with tau = 1 / (2 pi second_pole).
    Writing these as M s' = A s + B i gives the state space s' = M^-1 A s + M^-1 B i.
    """
    found, plot = run
    vout, gate = operating_point(PARAMETERS)
    system = step_system(PARAMETERS, vout, gate)
    poles = np.linalg.eigvals(system.A)
    print("poles " + ", ".join(f"{pole / (2 * np.pi):.4g} Hz" for pole in sorted(poles, key=abs)))
    assert np.all(poles.real < 0)
    assert 5 / np.min(np.abs(poles.real)) < STOP - STEP_TIME

    # Solve the closed form on a fine grid
    time = np.arange(0, STOP - STEP_TIME, 0.5e-9)
    load = STEP * np.clip(time / EDGE, 0, 1)
    _, response, _ = signal.lsim(system, load, time)

    # Compare with ngspice after the edge
    simulated_time = measure.scale(plot)
    simulated = measure.vector(plot, "vout") - found["vout_op"]
    before = simulated[simulated_time < STEP_TIME]
    expected = np.interp(simulated_time - STEP_TIME, time, response, left=0.0)
    peak = np.max(np.abs(expected))
    error = np.max(np.abs(simulated - expected))
    lowest = np.argmin(simulated)
    print(f"10 uA load step: peak deviation {simulated[lowest] * 1e6:.3f} uV at "
          f"{(simulated_time[lowest] - STEP_TIME) * 1e6:.3f} us in ngspice, closed form {-peak * 1e6:.3f} uV, "
          f"largest difference {error / peak * 100:.2f} % of the peak")
    assert np.max(np.abs(before)) < 0.01 * peak
    assert error < 0.03 * peak
    final = measure.mean_between(simulated_time, simulated, STOP - 2e-6, STOP)
    print(f"settled shift {final * 1e6:.3f} uV in ngspice, closed form {response[-1] * 1e6:.3f} uV")
    assert final == pytest.approx(response[-1], rel=0.03)


# Check the sink and the lift

STATIC_DECK = """* LIAS model sink and lift against their closed form
{card}
VREF VREF 0 {reference}

* Enabled, and with EN low
* Each instance has its own supply and output sense, so the supply current is the lift's and
* the output current is the divider's and the sink's.
VINON VINON 0 {supply}
NON VINON 0 VINON VREF VOUTON static
VSENSEON VOUT VOUTON 0
VINOFF VINOFF 0 {supply}
VENOFF ENOFF 0 0
NOFF VINOFF 0 ENOFF VREF VOUTOFF static
VSENSEOFF VOUT VOUTOFF 0
VOUT VOUT 0 1.2

.options reltol=1e-6 vntol=1e-9 abstol=1e-15
.temp {temperature}

.control
* Sweep VOUT through both onsets and both limits
dc VOUT {start} {stop} {step}
write static.raw i(vsenseon) i(vsenseoff) i(vinon) i(vinoff) v(non#gate) v(noff#gate)
.endc
.end
"""


@pytest.fixture(scope="module")
def static(tmp_path_factory):
    if not model.OSDI.is_file():
        pytest.fail(f"{model.OSDI} is missing; run make model")
    folder = tmp_path_factory.mktemp("static")
    start, stop, step = STATIC_SWEEP
    deck = STATIC_DECK.format(card=card("static", STATIC), reference=REFERENCE, supply=SUPPLY,
                              temperature=TEMPERATURE, start=start, stop=stop, step=step)
    print(f"sweeping VOUT on the model in ngspice in {folder}")
    kit.run(deck, folder, "static", osdi=[model.OSDI])
    plot = measure.read_raw(folder / "static.raw")
    vout = np.asarray(measure.scale(plot), float)
    if vout.size < (stop - start) / step:
        pytest.fail(f"the sweep holds {vout.size} points")
    return vout, plot


def solved_gate(parameters, vout, enable=SUPPLY):
    """Solve the gate's static equation at a forced VOUT."""
    error = REFERENCE - parameters["ratio"] * vout
    return optimize.brentq(lambda gate: gate_current(parameters, gate, error, vout, enable), -0.5, SUPPLY + 0.5,
                           xtol=1e-12)


def test_sink_matches_static_equation(static):
    vout, plot = static
    found = np.asarray(measure.vector(plot, "i(vsenseon)"), float) - vout / STATIC["divider_resistance"]
    expected = output_sink(STATIC, vout)
    error = np.max(np.abs(found - expected))
    middle = int(np.argmin(np.abs(expected - 0.5 * STATIC["output_sink_current"])))
    print(f"sink over {vout.size} points: {expected[-1] * 1e3:.4f} mA at VOUT {vout[-1]:.3f} V, half its limit at "
          f"FB {(STATIC['ratio'] * vout[middle] - REFERENCE) * 1e3:.1f} mV above VREF, largest difference {error * 1e9:.3f} nA")
    assert expected[0] < 1e-9
    assert expected[-1] > 0.9 * STATIC["output_sink_current"]
    assert error < 1e-6 * STATIC["output_sink_current"]


def test_lift_matches_static_equation(static):
    vout, plot = static
    gate = np.array([solved_gate(STATIC, value) for value in vout])
    found_gate = np.asarray(measure.vector(plot, "non#gate"), float)
    found = -np.asarray(measure.vector(plot, "i(vinon)"), float)
    expected = lift(STATIC, vout, gate)

    # Add the hold's leak to the supply current
    # The bias is 2e-9 short of one with EN at VIN, so the hold still passes a few pA.
    hold = (1 - bias()) * STATIC["hold_conductance"] * (SUPPLY - gate)
    error = np.max(np.abs(found - expected - hold))
    print(f"lift over {vout.size} points: {expected[-1] * 1e6:.4f} uA at VOUT {vout[-1]:.3f} V, gate "
          f"{gate[0]:.4f} to {gate[-1]:.4f} V solved, largest difference {error * 1e12:.3f} pA in current and "
          f"{np.max(np.abs(found_gate - gate)) * 1e6:.3f} uV in gate")
    assert expected[0] < 1e-12
    assert expected[-1] > 0.9 * STATIC["lift_current"]
    assert gate[-1] - gate[0] > 0.3
    assert error < 1e-7 * STATIC["lift_current"]
    assert np.max(np.abs(found_gate - gate)) < 1e-5


def test_sink_and_lift_off_with_enable_low(static):
    vout, plot = static
    sink = np.asarray(measure.vector(plot, "i(vsenseoff)"), float) - vout / STATIC["divider_resistance"]
    supply = -np.asarray(measure.vector(plot, "i(vinoff)"), float)
    gate = np.asarray(measure.vector(plot, "noff#gate"), float)
    print(f"EN low: sink at most {np.max(np.abs(sink)) * 1e9:.4f} nA, supply current at most "
          f"{np.max(np.abs(supply)) * 1e9:.4f} nA, gate at least {np.min(gate):.6f} V")
    assert np.max(np.abs(sink - output_sink(STATIC, vout, enable=0.0))) < 1e-12
    assert np.max(np.abs(sink)) < 1e-9
    assert np.max(np.abs(supply)) < 1e-9
    assert np.min(gate) > SUPPLY - 1e-3


# Search the source

def test_source_has_no_event_functions():
    text = model.SOURCE.read_text()
    code = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    print(f"searching {model.SOURCE.name} outside its comments for {len(EVENT_FUNCTIONS)} event functions and @")
    found = [name for name in EVENT_FUNCTIONS if re.search(rf"\b{name}\s*\(", code)]
    found += ["@"] if "@" in code else []
    assert not found, f"event functions in the model: {found}"
    assert re.search(r"\bddt\s*\(", code), "the model holds no ddt, so the search reads the wrong text"
